"""The main job's progress lines, on a small RC deck."""

import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from full_loop import with_progress  # noqa: E402
from tileclk import spice  # noqa: E402

DECK = """* rc
v1 a 0 pulse(0 1 0 10p 10p 1n 2n)
r1 a b 1k
c1 b 0 100f
.tran 1p 100n
.control
run
wrdata out.txt v(b)
.endc
.end
"""


def test_every_stop_point_prints_through_a_shell():
    lines = with_progress(DECK, 0.0, 100e-9).splitlines()
    stops = [index for index, line in enumerate(lines) if line.startswith("stop when")]
    assert len(stops) == 3
    for index in stops:
        assert lines[index + 2].startswith("shell echo progress:")
    assert not any(line.startswith("echo progress") for line in lines)


def test_progress_lines_reach_the_bench(tmp_path):
    seen = []
    spice.run(with_progress(DECK, 0.0, 100e-9), "rc", tmp_path, outputs=["out.txt"], tstop=100e-9,
              progress=seen.append)
    assert seen == ["progress: 25 ns of 100 ns", "progress: 50 ns of 100 ns", "progress: 75 ns of 100 ns"]
