"""Tests of the ngspice runner's deadlock watch"""

import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import jonto_spice  # noqa: E402


def test_a_busy_run_ends_with_its_exit_code(tmp_path):
    busy = [sys.executable, "-c", "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass\nraise SystemExit(3)"]
    with open(tmp_path / "log", "w") as log:
        code = jonto_spice.run_watched(busy, str(tmp_path), log, polls=3, seconds=0.1)
    assert code == 3


def test_a_run_that_uses_no_cpu_is_stopped(tmp_path):
    with open(tmp_path / "log", "w") as log:
        code = jonto_spice.run_watched(["sleep", "30"], str(tmp_path), log, polls=3, seconds=0.1)
    assert code is None


def test_cpu_ticks_of_a_gone_process_is_none():
    assert jonto_spice.cpu_ticks(2 ** 22 + 12345) is None
