import threading
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from lace import cores


def busiest(slots, runs):
    lock = threading.Lock()
    running, most = [0], [0]

    def run():
        with slots.take():
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(0.05)
            with lock:
                running[0] -= 1

    with ThreadPoolExecutor(max_workers=runs) as pool:
        for done in [pool.submit(run) for _ in range(runs)]:
            done.result()
    return most[0]


def test_an_idle_machine_takes_up_to_most():
    assert busiest(cores.Slots(3, cores=8, load=lambda: 1), 6) == 3


@pytest.mark.parametrize("load", [7, 8])
def test_a_busy_machine_takes_one_at_a_time(load):
    assert busiest(cores.Slots(4, cores=8, load=lambda: load), 5) == 1


def test_the_load_is_read_at_each_admission():
    readings = iter([9, 9, 2, 2, 2, 2, 2, 2, 2, 2])
    assert busiest(cores.Slots(2, cores=4, load=lambda: next(readings, 2)), 4) == 2


def test_runnable_count_leaves_out_the_reader(tmp_path):
    path = tmp_path / "loadavg"
    path.write_text("4.85 5.13 4.36 7/1234 5678\n")
    assert cores.runnable(path) == 6


@pytest.mark.parametrize("text", ["", "4.85 5.13 4.36\n", "4.85 5.13 4.36 x/12 5\n"])
def test_garbled_load_fails(tmp_path, text):
    path = tmp_path / "loadavg"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        cores.runnable(path)


def test_a_missing_load_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        cores.runnable(tmp_path / "loadavg")


def test_no_runs_at_all_is_refused():
    with pytest.raises(ValueError):
        cores.Slots(0)
