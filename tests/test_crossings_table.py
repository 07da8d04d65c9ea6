"""Tests of the crossings table on made-up runs with known figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import crossings_table as ct  # noqa: E402

CONFIG = """
[[spec]]
name = "reach_high"
figure = "osc.reach_high_ghz"
min = 4.2
unit = "GHz"

[[spec]]
name = "vint_leak"
figure = "vpre.vint_leak_na"
max = 1
unit = "nA"

[[spec]]
name = "lock"
figure = "loop.lock_ns"
max = 300
"""

HEADER = """* {corner}
.include /opt/pdk/asap7/models/ngspice/7nm_{model}.pm
.temp {temp:.1f}
.param vdd={vdd}
.param res_scale={passives}
.param cap_scale={passives}
.param wire_scale=1.0
"""

LOGS = {
    "osc": "f_low_ghz = 1.5\nreach_high_ghz = 3.637\ncpu_s = 150.0\n",
    "bias": "start_ns = 515.2\npower_uw = 72.5\ncpu_s = 86.0\n",
    "thcp": "# N=16 set 0 ps\noffset_n16_ps = -4.00\noffset_n8_ps = 6.00\ncpu_s = 900\n",
    "vpre": "vint_leak_na = 0.5\ncpu_s = 150\n",
    "divider": "first_div_ck = 8\nswitch_ok = 0\ncpu_s = 70\n",
    "buffers": "ref_duty_err_pct = 0.03\ncpu_s = 4\n",
}

VALUES = "row,where,value,unit,netlist\ntileclk:spec:reach_high,ss,3.637,GHz,schematic\n" \
         "tileclk:spec:vint_leak,ss,0.5,nA,schematic\n"


def make_runs(root, values=VALUES, logs=LOGS):
    (root / "commit").write_text("0123456789abcdef0123456789abcdef01234567\n")
    (root / "dirty").write_text("")
    for crossing in ct.CROSSINGS:
        spec = root / crossing.name / "spec"
        spec.mkdir(parents=True)
        if values is not None:
            (spec / "values.csv").write_text(values)
        for bench, log in logs.items():
            run = spec / bench / f"{crossing.corner}_settings"
            run.mkdir(parents=True)
            (run / "command.log").write_text(log)
            (run / "header.spice").write_text(HEADER.format(corner=crossing.corner, model=crossing.corner.upper(),
                                                            temp=crossing.temp, vdd=crossing.vdd,
                                                            passives=crossing.passives))
    config = root / "tileclk.toml"
    config.write_text(CONFIG)
    return [config]


def line_of(text, label):
    figures = text.split("## Misses")[0]
    found = [line for line in figures.splitlines() if f"| {label} |" in line]
    assert len(found) == 1, label
    return found[0]


def test_rows_and_block_figures(tmp_path):
    text = ct.table(tmp_path, make_runs(tmp_path))
    assert "commit 0123456," in text
    assert line_of(text, "reach_high").count("**3.637, misses**") == 4
    assert "at least 4.2 GHz" in line_of(text, "reach_high")
    assert line_of(text, "vint_leak").count("| 0.5") == 4
    assert "lock" not in [cell.strip() for cell in text.split("|")]

    # a block budget on the size of a figure, both signs
    assert line_of(text, "THCP zero offset at N = 16, no mismatch").count("| -4 ") == 4
    assert line_of(text, "THCP zero offset at N = 8, no mismatch").count("**6, misses**") == 4
    assert line_of(text, "bias power").count("**72.5, misses**") == 4
    assert line_of(text, "no short DIV period when N = 16 changes to 8").count("**0, misses**") == 4
    assert line_of(text, "CK cycles to the first DIV edge at N = 16").count("| 8 ") == 4


def test_row_missing_from_values_reads_not_measured(tmp_path):
    values = "row,where,value,unit,netlist\ntileclk:spec:reach_high,ss,,GHz,schematic\n"
    logs = dict(LOGS, osc="bias_unit_ua = 11.7\nosc: no band reaches 4 GHz\n")
    text = ct.table(tmp_path, make_runs(tmp_path, values, logs))
    assert line_of(text, "reach_high").count("not measured (osc: no band reaches 4 GHz)") == 4
    assert "| osc | not measured |" in text


def test_bench_without_a_figure_gives_its_name(tmp_path):
    text = ct.table(tmp_path, make_runs(tmp_path))
    assert "not measured (the thcp bench printed no offset_mismatch_worst_n16_ps)" in text


def test_missing_values_fails(tmp_path):
    with pytest.raises(ct.CrossingError, match="missing"):
        ct.table(tmp_path, make_runs(tmp_path, values=None))


@pytest.mark.parametrize("values", [
    "",
    "row,value\ntileclk:spec:reach_high,3.6\n",
    "row,where,value,unit,netlist\ntileclk:spec:reach_high,ss,3.6x,GHz,schematic\n",
    "row,where,value,unit,netlist\ntileclk:spec:reach_high,ss,3.6\n",
    "row,where,value,unit,netlist\ntileclk:spec:reach_high,ss,nan,GHz,schematic\n",
])
def test_garbled_values_fails(tmp_path, values):
    with pytest.raises(ct.CrossingError):
        ct.table(tmp_path, make_runs(tmp_path, values))


def test_garbled_figure_line_fails(tmp_path):
    logs = dict(LOGS, bias="start_ns = 5x15\ncpu_s = 86.0\n")
    with pytest.raises(ct.CrossingError, match="not a number"):
        ct.table(tmp_path, make_runs(tmp_path, logs=logs))


def test_run_at_other_settings_fails(tmp_path):
    config = make_runs(tmp_path)
    header = next((tmp_path / "ss_cold" / "spec" / "bias").glob("*/header.spice"))
    header.write_text(header.read_text().replace(".temp 0.0", ".temp 100.0"))
    with pytest.raises(ct.CrossingError, match="temp"):
        ct.table(tmp_path, config)


def test_missing_commit_fails(tmp_path):
    config = make_runs(tmp_path)
    (tmp_path / "commit").unlink()
    with pytest.raises(ct.CrossingError, match="commit"):
        ct.table(tmp_path, config)


def test_misses_listed_once_a_crossing(tmp_path):
    text = ct.table(tmp_path, make_runs(tmp_path))
    misses = text.split("## Misses")[1].split("## CPU time")[0]
    assert misses.count("| reach_high | 3.637 | at least 4.2 GHz |") == 4
    assert misses.count("| THCP zero offset at N = 8, no mismatch | 6 | within ±5 ps |") == 4
    assert "vint_leak" not in misses
    assert "N = 16, no mismatch" not in misses
