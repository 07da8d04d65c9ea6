import os

import numpy as np
import pytest

from tileclk import spice
from tileclk.spice import SimulationError, read_wrdata


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows) + "\n")
    return path


def test_pairs_of_columns(tmp_path):
    rows = [(t, 2 * t, t, -t) for t in (0.0, 1e-12, 2e-12)]
    t, a, b = read_wrdata(write(tmp_path / "w.txt", rows))
    assert np.allclose(a, 2 * t) and np.allclose(b, -t)


def test_repeated_time_keeps_later_sample(tmp_path):
    rows = [(0.0, 0.0), (1e-12, 0.1), (1e-12, 0.2), (2e-12, 0.3)]
    t, v = read_wrdata(write(tmp_path / "w.txt", rows))
    assert list(t) == [0.0, 1e-12, 2e-12]
    assert list(v) == [0.0, 0.2, 0.3]


@pytest.mark.parametrize("text", ["", "0 1 2\n1 2 3\n", "0 1\nx y\n", "0 nan\n1 2\n", "1 0\n0 1\n"])
def test_bad_tables_fail(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("nice", [0, 5])
def test_run_takes_the_priority_asked(tmp_path, monkeypatch, nice):
    # a stand-in ngspice that prints its own niceness
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text("#!/bin/sh\necho niceness $(nice)\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    base = os.getpriority(os.PRIO_PROCESS, 0)
    text, _ = spice.run("* deck\n.end\n", "deck", tmp_path / "run", nice=nice)
    assert f"niceness {base + nice}" in text


def test_progress_after_status_text(tmp_path, monkeypatch):
    # a stand-in ngspice whose progress echo follows carriage-return status text
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text("#!/bin/sh\nprintf 'Reference value :  1e-09\\rReference value :  2e-09\\r"
                    "progress: 25 ns of 350 ns\\nprogress: 50 ns of 350 ns\\nno progress here\\n'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    seen = []
    spice.run("* deck\n.end\n", "deck", tmp_path / "run", progress=seen.append)
    assert seen == ["progress: 25 ns of 350 ns", "progress: 50 ns of 350 ns"]
