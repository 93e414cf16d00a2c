"""doc/results.py: the README's results table from a sign-off run's table.md and values.csv."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import results as R  # noqa: E402

CASES = ROOT / "tests" / "cases" / "results"


def lines(spec: Path = CASES):
    return R.table(R.spec_rows(CASES / "limits.toml"), R.read_table(spec / "table.md"),
                   R.read_values(spec / "values.csv"))


def test_known_table():
    out = lines()
    assert out[2] == ("| spe_locked (ps) | at most 3 | 8.4 | no value | 0.6 ... 2.5 (2 values) "
                      "| **not met** | transistors (settling run: ring and counter behavioural) |")
    assert out[3] == ("| power (mW) | at most 6 | 0.876 |  |  | met "
                      "| transistors (settling run: ring and counter behavioural) |")


def test_range_in_both_orders(tmp_path):
    for a, b in (("2.5", "0.6"), ("0.6", "2.5")):
        (tmp_path / "table.md").write_text((CASES / "table.md").read_text())
        (tmp_path / "values.csv").write_text(
            "row,where,value,unit,netlist\n"
            f"spe_locked,ff,{a},ps,x\nspe_locked,ff,{b},ps,x\npower,tt,1,mW,x\n")
        assert "0.6 ... 2.5 (2 values)" in lines(tmp_path)[2]


def test_missing_values_fail(tmp_path):
    shutil.copy(CASES / "table.md", tmp_path / "table.md")
    with pytest.raises(R.ResultsError):
        lines(tmp_path)


def test_garbled_value_fails(tmp_path):
    shutil.copy(CASES / "table.md", tmp_path / "table.md")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nspe_locked,tt,8.4ps,ps,x\n")
    with pytest.raises(R.ResultsError):
        lines(tmp_path)


def test_rows_out_of_order_fail(tmp_path):
    t = (CASES / "table.md").read_text().splitlines()
    (tmp_path / "table.md").write_text("\n".join(t[:2] + [t[3], t[2]]) + "\n")
    shutil.copy(CASES / "values.csv", tmp_path / "values.csv")
    with pytest.raises(R.ResultsError):
        lines(tmp_path)


def test_place_without_corner_fails(tmp_path):
    shutil.copy(CASES / "table.md", tmp_path / "table.md")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nspe_locked,,8.4,ps,x\n")
    with pytest.raises(R.ResultsError):
        lines(tmp_path)


def test_temperatures_each_with_its_own():
    assert R.cell([("tt temp=-40", 1.14), ("tt temp=105", 1.43)]) == "1.14 / 1.43 (-40 / 105 °C)"


def table_in(folder):
    return R.table(R.spec_rows(CASES / "limits.toml"), R.read_table(folder / "table.md"),
                   R.read_values(folder / "values.csv"), folder)


def test_row_left_out_reads_the_bench_log(tmp_path):
    shutil.copy(CASES / "table.md", tmp_path / "table.md")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\npower,tt,0.876,mW,x\n")
    (tmp_path / "loop" / "tt").mkdir(parents=True)
    (tmp_path / "loop" / "tt" / "command.log").write_text("# x\nspe_ps = 8.3935\nspe_psx = 1\n")
    out = table_in(tmp_path)
    assert out[2].startswith("| spe_locked (ps) | at most 3 | 8.393 (its log) | no value | no value |")


def test_garbled_log_line_fails(tmp_path):
    (tmp_path / "loop" / "ff").mkdir(parents=True)
    (tmp_path / "loop" / "ff" / "command.log").write_text("spe_ps = 2.5 ps\n")
    with pytest.raises(R.ResultsError):
        R.log_value(tmp_path, "loop.spe_ps", "ff")


def test_nan_in_the_log_is_no_value(tmp_path):
    shutil.copy(CASES / "table.md", tmp_path / "table.md")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\npower,tt,0.876,mW,x\n")
    (tmp_path / "loop" / "tt").mkdir(parents=True)
    (tmp_path / "loop" / "tt" / "command.log").write_text("spe_ps = nan\n")
    out = table_in(tmp_path)
    assert out[2].startswith("| spe_locked (ps) | at most 3 | no value |")
