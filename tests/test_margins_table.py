import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import margins_table as table  # noqa: E402

SPUR = {"name": "spur", "figure": "loop.spur_dbc", "max": -35, "unit": "dBc"}
BANDWIDTH = {"name": "bw_low", "figure": "model.bw_min_mhz", "min": 5, "unit": "MHz"}
KP = {"name": "kp_low", "figure": "model.kp_min", "min": 0.127}

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25

[[spec]]
name = "spur"
figure = "loop.spur_dbc"
max = -35
unit = "dBc"

[[spec]]
name = "bw_low"
figure = "model.bw_min_mhz"
min = 5
unit = "MHz"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 12
unit = "mW"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "route_clean"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
reason = "flow"
"""

PROJECT = """
include = "signoff/tileclk.limits.toml"
[[bench]]
name = "loop"
command = "true"
[[bench]]
name = "model"
command = "true"
"""


def write_values(path, records, header="row,where,value,unit,netlist"):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header + "\n" + "".join(f"{row},{where},{value},,schematic\n" for row, where, value in records))
    return path


def write_log(spec, bench, corner, text):
    path = table.log_path(spec, bench, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def fake_run(tmp_path):
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "tileclk.limits.toml").write_text(LIMITS)
    (root / "signoff" / "tileclk.toml").write_text(PROJECT)
    run = tmp_path / "margins"
    spec = run / "spec"
    values = write_values(spec / "values.csv", [
        ("spur", "ff wire_scale=2.0", "-31.5"),
        ("bw_low", "tt wire_scale=2.0", "7.25"), ("bw_low", "ff wire_scale=2.0", "4.80"),
        ("power", "tt wire_scale=2.0", "2.61"), ("osc_dummy", "ff wire_scale=2.0", "4.5"),
    ])
    for corner in table.CORNERS:
        write_log(spec, "loop", corner, "spur_dbc = -48.1\ncpu_s = 100.0\n" if corner != "ss" else
                  "band = 3\nloop bench: no band reaches 4 GHz at the upper inner preset\n")
        write_log(spec, "model", corner, "bw_min_mhz = 7.25\ncpu_s = 20.5\n" if corner != "ss" else
                  "model bench failed: no band reaches 4 GHz at the upper inner preset\n")
        for bench, name, *_ in table.BLOCK_FIGURES:
            path = table.log_path(spec, bench, corner)
            path.parent.mkdir(parents=True, exist_ok=True)
            with open(path, "a") as handle:
                handle.write(f"{name} = 1.5\n")
    (run / "run.txt").write_text("commit = abc1234\nstarted = 2026-12-23 00:13 UTC\nwall_s = 5400\nstatus = 0\n")
    return root, values


# margin arithmetic

def test_margin_of_a_max_row_is_limit_less_figure():
    assert table.margin(SPUR, "-48.1") == pytest.approx(13.1)
    assert table.margin(SPUR, "-31.5") == pytest.approx(-3.5)
    assert table.margin_text(SPUR, "-48.1") == "13.1"
    assert table.margin_text(SPUR, "-31.5") == "−3.5"


def test_margin_of_a_min_row_is_figure_less_limit():
    assert table.margin(BANDWIDTH, "7.25") == pytest.approx(2.25)
    assert table.margin(BANDWIDTH, "4.8") == pytest.approx(-0.2)
    assert table.margin_text(KP, "0.0961") == "−0.0309"
    assert table.margin_text(KP, "0.149") == "0.022"


def test_margin_of_a_window_is_its_tighter_side():
    window = {"name": "reset", "min": 15, "max": 30}
    assert table.margin(window, "28") == pytest.approx(2)
    assert table.margin(window, "14") == pytest.approx(-1)


def test_short_cell_carries_unit_and_margin():
    assert table.short_cell(SPUR, "-48.1") == "−48.1 dBc (13.1)"
    assert table.short_cell(KP, "0.1490") == "0.1490 (0.0220)"


# values.csv

def test_values_are_read_by_row_and_corner(tmp_path):
    path = write_values(tmp_path / "values.csv", [("spur", "ss wire_scale=2.0", "-40.2"), ("lock", "tt wire_scale=2.0", "")])
    assert table.read_values(path, 2.0) == {("spur", "ss"): "-40.2"}


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(table.TableError, match="no such file"):
        table.read_values(tmp_path / "values.csv", 2.0)


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit,netlist\n",
    "name,corner,figure\nspur,tt,-40\n",
    "row,where,value,unit,netlist\nspur,tt wire_scale=2.0,about -40,dBc,schematic\n",
    "row,where,value,unit,netlist\nspur,tt wire_scale=2.0,nan,dBc,schematic\n",
    "row,where,value,unit,netlist\nspur,hot wire_scale=2.0,-40,dBc,schematic\n",
    "row,where,value,unit,netlist\nspur,tt wire_scale=2.0\n",
])
def test_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(table.TableError):
        table.read_values(path, 2.0)


def test_values_of_another_wire_scale_fail(tmp_path):
    path = write_values(tmp_path / "values.csv", [("spur", "tt", "-40.2")])
    with pytest.raises(table.TableError, match="wire_scale 1"):
        table.read_values(path, 2.0)
    assert table.read_values(path, 1.0) == {("spur", "tt"): "-40.2"}


# reasons

def test_row_without_value_gives_the_bench_reason(tmp_path):
    write_log(tmp_path, "loop", "ss", "band = 3\nloop bench: no band reaches 4 GHz at the upper inner preset\n")
    assert table.reason(tmp_path, {"loop"}, "loop.spur_dbc", "ss") == \
        "loop bench: no band reaches 4 GHz at the upper inner preset"


def test_reason_names_a_figure_the_bench_did_not_print(tmp_path):
    write_log(tmp_path, "loop", "tt", "lock_ns = 180\ncpu_s = 10\n")
    assert "without printing spur_dbc" in table.reason(tmp_path, {"loop"}, "loop.spur_dbc", "tt")


def test_reason_for_a_bench_not_built(tmp_path):
    assert table.reason(tmp_path, {"loop"}, "flow.route_violations", "tt") == "no flow bench is built"


def test_missing_log_fails(tmp_path):
    with pytest.raises(table.TableError, match="no log"):
        table.reason(tmp_path, {"loop"}, "loop.spur_dbc", "ff")


# the document

def test_document_rows_margins_and_reasons(tmp_path):
    root, values = fake_run(tmp_path)
    text = table.document(values, root=root)
    lines = text.splitlines()
    assert "commit abc1234" in lines[2] and "2026-12-23 00:13 UTC" in lines[2]
    assert "| spur | tt | ≤ −35 dBc | −48.1 dBc | 13.1 | bench log |" in lines
    assert "| spur | ff | ≤ −35 dBc | −31.5 dBc | −3.5 | values.csv |" in lines
    assert "| bw_low | ff | ≥ 5 MHz | 4.80 MHz | −0.20 | values.csv |" in lines
    assert ("| spur | ss | ≤ −35 dBc | no value: loop bench: no band reaches 4 GHz at the upper inner preset | none "
            "| bench log |") in lines
    assert "| route_clean | tt | ≤ 0 | no value: no flow bench is built | none | configuration |" in lines
    assert not any(line.startswith("| power | ss") for line in lines)
    assert ("Of 8 rows and corners, 3 meet their limit at 2×, 2 miss it and 3 have no value. "
            "The misses are spur at ff and bw_low at ff.") in lines
    assert "90.0 minutes of wall time" in text
    assert f"{(100 + 100 + 20.5 + 20.5) / 60:.1f} CPU minutes" in text


def test_document_with_the_nominal_run(tmp_path):
    root, values = fake_run(tmp_path)
    nominal = write_values(tmp_path / "nominal.csv", [("spur", "tt", "-59.7")])
    lines = table.document(values, nominal, root=root).splitlines()
    assert "| spur | tt | ≤ −35 dBc | −59.7 | −48.1 dBc | 13.1 | bench log |" in lines
    assert "| spur | ff | ≤ −35 dBc | no value | −31.5 dBc | −3.5 | values.csv |" in lines


def test_block_figures_against_their_budgets(tmp_path):
    root, values = fake_run(tmp_path)
    lines = table.document(values, root=root).splitlines()
    duty = next(line for line in lines if "ref_duty_err_pct" in line)
    assert duty.endswith("| 1.5 (−0.5) | 1.5 (−0.5) | 1.5 (−0.5) |")
    reset = next(line for line in lines if "reset_min_ps" in line)
    assert reset.endswith("| 1.5 (−13.5) | 1.5 (−13.5) | 1.5 (−13.5) |")
    offset = next(line for line in lines if "offset_n16_ps" in line)
    assert offset.endswith("| 1.5 (3.50) | 1.5 (3.50) | 1.5 (3.50) |")


def test_garbled_figure_in_a_log_fails(tmp_path):
    root, values = fake_run(tmp_path)
    write_log(values.parent, "loop", "tt", "spur_dbc = low\n")
    with pytest.raises(table.TableError, match="not a number"):
        table.document(values, root=root)


def test_document_without_run_record_fails(tmp_path):
    root, values = fake_run(tmp_path)
    (values.parent.parent / "run.txt").unlink()
    with pytest.raises(table.TableError, match="run record"):
        table.document(values, root=root)
