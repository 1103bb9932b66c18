"""Admission of a command bench's own ngspice runs while the machine has a core to spare."""

import contextlib
import os
import threading
from pathlib import Path

LOAD_FILE = Path("/proc/loadavg")
POLL_SECONDS = 0.2


def runnable(path=LOAD_FILE):
    """Processes running or ready to run, from the fourth field of /proc/loadavg, less the reader."""
    try:
        fields = Path(path).read_text().split()
        return int(fields[3].split("/")[0]) - 1
    except (OSError, IndexError, ValueError) as error:
        raise RuntimeError(f"{path}: no count of runnable processes ({error})") from None


class Slots:
    """Up to most runs at once, and a second or later one only while two cores or more are idle,
    so that a bench run among others in sign-off keeps to about one core."""

    def __init__(self, most, cores=None, load=runnable):
        if most < 1:
            raise ValueError("at least one run must be allowed")
        self.most = most
        self.cores = cores or len(os.sched_getaffinity(0))
        self.load = load
        self.running = 0
        self.changed = threading.Condition()

    def _admits(self):
        return self.running == 0 or (self.running < self.most and self.load() <= self.cores - 2)

    @contextlib.contextmanager
    def take(self):
        with self.changed:
            while not self._admits():
                self.changed.wait(POLL_SECONDS)
            self.running += 1
        try:
            yield
        finally:
            with self.changed:
                self.running -= 1
                self.changed.notify_all()
