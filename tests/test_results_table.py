import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "results_table.py"
SPUR_RUN = "loop bench, whole transistor loop from the preset codes, schematic"


def table(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def values(path, records):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},,schematic\n"
                                                               for row, where, value in records))
    return path


def test_one_argument_table_is_unchanged(tmp_path):
    nominal = values(tmp_path / "nominal.csv", [("spur", "tt", "-59.7"), ("spur", "ff", "-48.3")])
    result = table(nominal)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "| Row | Limit | tt | ss | ff | Run |"
    assert f"| spur | ≤ -35 dBc | -59.7 | not measured | -48.3 | {SPUR_RUN} |" in lines
    assert not any("2×" in line for line in lines)


def test_doubled_run_adds_figure_and_margin(tmp_path):
    nominal = values(tmp_path / "nominal.csv", [("spur", "tt", "-59.7"), ("kp_low", "tt", "0.149")])
    doubled = values(tmp_path / "doubled.csv", [("spur", "tt wire_scale=2.0", "-48.1"),
                                                ("spur", "ff wire_scale=2.0", "-31.5"),
                                                ("kp_low", "tt wire_scale=2.0", "0.1390")])
    result = table(nominal, doubled)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "| Row | Limit | tt | ss | ff | Margin at 2× wires | Run |"
    assert (f"| spur | ≤ -35 dBc | -59.7 | not measured | not measured | "
            f"tt −48.1 dBc (13.1), ss no value, ff −31.5 dBc (−3.5) | {SPUR_RUN} |") in lines
    kp = next(line for line in lines if line.startswith("| kp_low |"))
    assert "tt 0.1390 (0.0120), ss no value, ff no value" in kp
    power = next(line for line in lines if line.startswith("| power |"))
    assert "| tt no value |" in power


def test_doubled_row_left_out_of_values_is_read_from_its_log(tmp_path):
    nominal = values(tmp_path / "nominal.csv", [("spur", "tt", "-59.7")])
    spec = tmp_path / "margins" / "spec"
    spec.mkdir(parents=True)
    doubled = values(spec / "values.csv", [("range_low", "tt wire_scale=2.0", "0.7366")])
    log = spec / "loop" / "tt_wire_scale_2.0" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("lock_ns = 149.00\nspur_dbc = -50.73\ncpu_s = 1585.7\n")
    result = table(nominal, doubled)
    assert result.returncode == 0, result.stderr
    spur = next(line for line in result.stdout.splitlines() if line.startswith("| spur |"))
    assert "tt −50.73 dBc (15.73), ss no value, ff no value" in spur


def test_doubled_run_read_at_one_wire_scale_fails(tmp_path):
    nominal = values(tmp_path / "nominal.csv", [("spur", "tt", "-59.7")])
    result = table(nominal, nominal)
    assert result.returncode != 0
    assert "wire_scale 1" in result.stderr


def test_garbled_or_missing_doubled_run_fails(tmp_path):
    nominal = values(tmp_path / "nominal.csv", [("spur", "tt", "-59.7")])
    garbled = tmp_path / "doubled.csv"
    garbled.write_text("row,where,value\nspur,tt wire_scale=2.0,low\n")
    for path in (garbled, tmp_path / "absent.csv"):
        result = table(nominal, path)
        assert result.returncode != 0
        assert result.stdout == "" or "Margin" not in result.stdout
