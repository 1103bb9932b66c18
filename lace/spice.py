import os
import re
import subprocess
import tempfile
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27},
    "ss": {"process": "ss", "vdd": 1.62, "temp": -40, "res": "high"},
    "ff": {"process": "ff", "vdd": 1.98, "temp": 85, "res": "low"},
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.exists():
        raise RuntimeError(f"no kit models at {path}")
    return path


def run(deck, folder=None, timeout=1800):
    """Run one ngspice deck in batch mode on one thread and return its log."""
    folder = Path(folder or tempfile.mkdtemp(prefix="lace_"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", log):
        raise RuntimeError(f"ngspice failed in {folder}: see run.log")
    return log


def read_columns(path, names):
    """Read a wrdata file, which repeats the scale before every vector."""
    rows = [[float(word) for word in line.split()] for line in Path(path).read_text().split("\n") if line.strip()]
    if not rows or len(rows[0]) != 2 * len(names):
        raise ValueError(f"{path}: expected {2 * len(names)} columns")
    return {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(names)} | {"scale": [row[0] for row in rows]}


def standalone(deck_path, corner="tt", vdd=None, temp=None, res=None):
    """A signoff-style deck made runnable by hand: the kit's models, the corner, and every cell in cells/."""
    from . import ROOT
    settings = CORNERS[corner]
    included = []
    title, _, body = _inlined(Path(deck_path).resolve(), included).partition("\n")
    section, res = settings["process"], res or settings.get("res")
    lines = [title] + (_passive_corner(section, res) if res else [f".lib {kit_library()} {section}"])
    lines += [f".temp {temp if temp is not None else settings['temp']}",
              f".param vdd={vdd if vdd is not None else settings['vdd']}"]
    lines += [f".include {path}" for path in sorted((ROOT / "cells").glob("*.spice")) if path not in included]
    return "\n".join(lines) + "\n" + body.replace("$ROOT", str(ROOT))


def _inlined(path, included):
    """The file with its own .include lines replaced by the files' text, as sign-off reads a deck."""
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r"""\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match and not match[1].startswith("/"):
            other = (path.parent / match[1]).resolve()
            included.append(other)
            lines.append(_inlined(other, included))
        else:
            lines.append(line)
    return "\n".join(lines)


def _passive_corner(section, res):
    """The process section with its resistor and capacitor corner swapped, as the sign-off header does."""
    library = kit_library()
    text = library.read_text()
    match = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    lines = []
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            lines.append(f".lib {library.parent / words[1]} {words[2]}")
        elif line.startswith(".include "):
            lines.append(f".include {library.parent / words[1]}")
        elif line.startswith("."):
            lines.append(line)
    text = "\n".join(lines)
    return text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{res}").replace(
        "res_typical__cap_typical", f"res_{res}__cap_{res}").split("\n")


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="run a bench deck by hand at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--res", choices=["low", "high"])
    parser.add_argument("--folder")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or Path("build/hand") / f"{Path(arguments.deck).stem}_{arguments.corner}")
    log = run(standalone(arguments.deck, arguments.corner, arguments.vdd, arguments.temp, arguments.res), folder)
    print(log)


if __name__ == "__main__":
    main()
