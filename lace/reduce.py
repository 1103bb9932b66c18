"""A lighter copy of Magic's extraction of one cell, for the long benches."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SMALL_FARADS = 0.1e-15
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
EXTENSIVE = ("w", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


class Device:
    """One kit device: instance name, nets, model and parameters in their order."""

    def __init__(self, name, nets, model, parameters):
        self.name, self.nets, self.model, self.parameters = name, list(nets), model, dict(parameters)

    @classmethod
    def parse(cls, line):
        words = line.split()
        split = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if split < 3:
            raise NetlistError(f"no nets and model in: {line}")
        parameters = {}
        for word in words[split:]:
            key, _, value = word.partition("=")
            if not value:
                raise NetlistError(f"unreadable parameter {word} in: {line}")
            parameters[key.lower()] = value
        return cls(words[0], words[1:split - 1], words[split - 1], parameters)

    def is_transistor(self):
        return len(self.nets) == 4 and "w" in self.parameters and "l" in self.parameters

    def value(self, key, default=None):
        if key not in self.parameters:
            if default is None:
                raise NetlistError(f"{self.name} has no {key}")
            return default
        return number(self.parameters[key])

    def fingers(self):
        return round(self.value("nf", 1.0))

    def parallel_key(self):
        """Devices with equal keys are one transistor drawn in parts: gate, body, the channel's two nets in
        either order, model, and every parameter but the ones that add up, with the finger width."""
        drain, gate, source, body = self.nets
        rest = tuple(sorted((key, value) for key, value in self.parameters.items() if key not in EXTENSIVE + ("nf",)))
        finger = round(self.value("w") / self.fingers(), 6)
        return (frozenset((drain, source)), gate, body, self.model, rest, finger)

    def line(self):
        words = [self.name, *self.nets, self.model] + [f"{key}={value}" for key, value in self.parameters.items()]
        return " ".join(words)


class Capacitor:

    def __init__(self, name, first, second, farads):
        self.name, self.first, self.second, self.farads = name, first, second, farads

    @classmethod
    def parse(cls, line):
        words = line.split()
        if len(words) != 4:
            raise NetlistError(f"expected a name, two nets and a value in: {line}")
        return cls(words[0], words[1], words[2], number(words[3]))

    def line(self):
        return f"{self.name} {self.first} {self.second} {self.farads:.6g}"


class Cell:

    def __init__(self, header, ports, devices, capacitors, comments):
        self.header, self.ports, self.devices, self.capacitors, self.comments = header, ports, devices, capacitors, comments

    @classmethod
    def parse(cls, text):
        lines = []
        for raw in text.split("\n"):
            if raw.startswith("+"):
                if not lines:
                    raise NetlistError("a continuation line opens the file")
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        header, devices, capacitors, comments, ended = None, [], [], [], False
        for line in lines:
            stripped = line.strip()
            lowered = stripped.lower()
            if not stripped:
                continue
            if stripped.startswith("*"):
                comments.append(stripped)
            elif lowered.startswith(".subckt"):
                if header is not None:
                    raise NetlistError("more than one subcircuit")
                header = stripped
            elif lowered.startswith(".ends"):
                ended = True
            elif header is None or ended:
                raise NetlistError(f"outside the subcircuit: {stripped}")
            elif lowered[0] == "x":
                devices.append(Device.parse(stripped))
            elif lowered[0] == "c":
                capacitors.append(Capacitor.parse(stripped))
            else:
                raise NetlistError(f"unexpected line: {stripped}")
        if header is None or not ended:
            raise NetlistError("no complete .subckt")
        words = [word for word in header.split()[2:] if "=" not in word]
        return cls(header, words, devices, capacitors, comments)

    def text(self, note):
        lines = [f"* {note}", self.header] + [device.line() for device in self.devices]
        lines += [capacitor.line() for capacitor in self.capacitors]
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def farads(self):
        return sum(capacitor.farads for capacitor in self.capacitors)


def drop_shorted(devices):
    """Devices with every terminal on one net carry no current and load nothing."""
    kept = [device for device in devices if len(set(device.nets)) > 1]
    return kept, len(devices) - len(kept)


def merge_parallel(devices):
    """Transistor parts on the same four nets with the same length and finger width become one
    device with nf parts, oriented as the first part met."""
    groups = defaultdict(list)
    order = []
    for device in devices:
        if not device.is_transistor():
            order.append(device)
            continue
        key = device.parallel_key()
        if key not in groups:
            order.append(key)
        groups[key].append(device)
    merged = []
    for entry in order:
        if isinstance(entry, Device):
            merged.append(entry)
            continue
        parts = groups[entry]
        first = parts[0]
        if len(parts) == 1:
            merged.append(first)
            continue
        drain = first.nets[0]
        totals = dict.fromkeys(EXTENSIVE, 0.0)
        for part in parts:
            flipped = part.nets[0] != drain
            totals["w"] += part.value("w")
            totals["pd"] += part.value("ps" if flipped else "pd", 0.0)
            totals["ps"] += part.value("pd" if flipped else "ps", 0.0)
            totals["ad"] += part.value("as" if flipped else "ad", 0.0)
            totals["as"] += part.value("ad" if flipped else "as", 0.0)
        parameters = dict(first.parameters)
        for key, total in totals.items():
            if key in parameters or total:
                parameters[key] = f"{total:.6g}"
        parameters["nf"] = str(sum(part.fingers() for part in parts))
        merged.append(Device(first.name, first.nets, first.model, parameters))
    return merged, len(devices) - len(merged)


def lump_small(capacitors, ground, ports, limit=SMALL_FARADS):
    """Capacitors between one pair of nets are added into one, and only then held against the limit. A
    pair of internal nets under it is moved to ground at both ends, so each net keeps its load. A pair
    that touches a port stays in place, because every copy of the cell adds its own to the same outside
    net, and a small piece can add up to a coupling that matters."""
    pieces = defaultdict(float)
    for capacitor in capacitors:
        if capacitor.first != capacitor.second:
            pieces[tuple(sorted((capacitor.first, capacitor.second)))] += capacitor.farads
    totals = defaultdict(float)
    moved = 0
    for (first, second), farads in pieces.items():
        if farads < limit and first not in ports and second not in ports:
            moved += 1
            totals[tuple(sorted((first, ground)))] += farads
            totals[tuple(sorted((second, ground)))] += farads
        else:
            totals[(first, second)] += farads
    lumped = [Capacitor(f"Cw{index}", first, second, farads) for index, ((first, second), farads) in enumerate(sorted(totals.items()))]
    return lumped, moved


def reduce(text, ground, limit=SMALL_FARADS):
    cell = Cell.parse(text)
    if ground not in cell.ports:
        raise NetlistError(f"ground net {ground} is not a port of the cell")
    before = {"devices": len(cell.devices), "capacitors": len(cell.capacitors), "farads": cell.farads()}
    devices, shorted = drop_shorted(cell.devices)
    devices, joined = merge_parallel(devices)
    capacitors, moved = lump_small(cell.capacitors, ground, set(cell.ports), limit)
    reduced = Cell(cell.header, cell.ports, devices, capacitors, cell.comments)
    summary = before | {"shorted": shorted, "joined": joined, "moved": moved, "kept_devices": len(devices),
                        "kept_capacitors": len(capacitors), "kept_farads": reduced.farads()}
    return reduced, summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="drop shorted dummies, join parallel parts and lump small "
                                                 "capacitors between internal nets in an extracted subcircuit")
    parser.add_argument("extracted", help="Magic's netlist of one cell")
    parser.add_argument("reduced", help="the netlist to write")
    parser.add_argument("--ground", default="vss", help="net that takes the small capacitors")
    parser.add_argument("--limit", type=float, default=SMALL_FARADS,
                        help="smallest total between two internal nets kept in place, in farads")
    arguments = parser.parse_args(argv)
    source = Path(arguments.extracted)
    try:
        if not source.is_file():
            raise NetlistError(f"{source}: no such file")
        reduced, summary = reduce(source.read_text(), arguments.ground, arguments.limit)
    except NetlistError as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    origin = next((comment.lstrip("* ") for comment in reduced.comments), source.name)
    note = f"{origin}, reduced by lace.reduce: do not edit"
    Path(arguments.reduced).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.reduced).write_text(reduced.text(note))
    print(f"devices: {summary['devices']} -> {summary['kept_devices']} ({summary['shorted']} shorted dropped, "
          f"{summary['joined']} parts joined)")
    print(f"capacitors: {summary['capacitors']} -> {summary['kept_capacitors']} ({summary['moved']} pairs of internal "
          f"nets under {arguments.limit * 1e15:g} fF moved to {arguments.ground}), "
          f"{summary['farads'] * 1e15:.2f} fF -> {summary['kept_farads'] * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
