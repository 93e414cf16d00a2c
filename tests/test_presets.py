"""The preset table's digest and the loop bench's check of a row (benches/presets.py)."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import presets  # noqa: E402
import spice  # noqa: E402

BAND, TRIM, VCTRL = 6, 63, 0.4441672


@pytest.fixture
def fixed_conditions(monkeypatch):
    """The corner's conditions without the kit: the models' and cells' digests as fixed strings."""
    def conditions(corner):
        return {"corner": corner, "temp": 25.0, "vdd": 0.7, "wire": 2.0, "models": "fixed",
                "models_sha256": "0" * 64, "kit_cells_sha256": "1" * 64, "step": "3p"}
    monkeypatch.setattr(presets, "conditions", conditions)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv(spice.OVERRIDE_ENV, raising=False)


def blocks_text() -> str:
    return "".join((ROOT / "analog" / f"{b}.sp").read_text() + "\n" for b in spice.BLOCKS)


def one_fin_more(text: str) -> str:
    """The first device with nfin=K in the ring gets K + 1 fins."""
    start = text.index(".subckt ring")
    m = re.compile(r"nfin=(\d+)").search(text, start)
    return text[:m.start()] + f"nfin={int(m.group(1)) + 1}" + text[m.end():]


def made_row(path: Path) -> None:
    whole, parts = presets.digest("tt", BAND, TRIM, VCTRL)
    row = {"band": BAND, "trim": TRIM, "lock_vctrl": VCTRL, "trim0_lock_vctrl": 0.4435,
           "error_slope": -2.1e-8, "charge_slope": -3.0e-12, "lock_error_ps": -21.5,
           "spe_untrim_ps": 23.3, "digest": whole, **parts, "made_by": "test"}
    presets.write_row("tt", row, path)


def test_signoff_netlist_gives_the_same_digest(fixed_conditions, monkeypatch, tmp_path):
    own = presets.netlist_digest()
    joined = tmp_path / "netlist.sp"
    joined.write_text("* the eight blocks in one file\n" + blocks_text())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(joined))
    assert presets.netlist_digest() == own


def test_include_lines_do_not_move_the_digest_but_a_parameter_does(fixed_conditions, monkeypatch,
                                                                    tmp_path):
    own = presets.netlist_digest()
    joined = tmp_path / "netlist.sp"
    joined.write_text(".include /some/models.pm\n.option seed=1\n" + blocks_text() + ".end\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(joined))
    assert presets.netlist_digest() == own
    joined.write_text(".param cscale=1.1\n" + blocks_text())
    assert presets.netlist_digest() != own


def test_comments_do_not_move_the_digest(fixed_conditions, monkeypatch, tmp_path):
    own = presets.netlist_digest()
    text = blocks_text().replace("\n.subckt ring", "\n* a new comment\n.subckt ring", 1)
    text = text.replace(" $ ", "  $ another comment, ", 1)
    joined = tmp_path / "netlist.sp"
    joined.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(joined))
    assert presets.netlist_digest() == own


def test_one_fin_changed_is_refused(fixed_conditions, monkeypatch, tmp_path):
    table = tmp_path / "presets.toml"
    made_row(table)
    row, whole, _ = presets.checked_row("tt", table)
    assert (row["band"], row["trim"], row["lock_vctrl"]) == (BAND, TRIM, VCTRL)

    changed = tmp_path / "netlist.sp"
    changed.write_text(one_fin_more(blocks_text()))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(changed))
    with pytest.raises(presets.PresetError, match="changed: netlists"):
        presets.checked_row("tt", table)


def test_one_fin_changes_the_digest(fixed_conditions, monkeypatch, tmp_path):
    own = presets.digest("tt", BAND, TRIM, VCTRL)
    changed = tmp_path / "netlist.sp"
    changed.write_text(one_fin_more(blocks_text()))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(changed))
    other = presets.digest("tt", BAND, TRIM, VCTRL)
    assert other[0] != own[0]
    assert other[1]["netlists"] != own[1]["netlists"]
    assert other[1]["decks"] == own[1]["decks"]


def test_row_values_and_conditions_are_in_the_digest(fixed_conditions, monkeypatch):
    own = presets.digest("tt", BAND, TRIM, VCTRL)[0]
    assert presets.digest("tt", BAND, TRIM - 1, VCTRL)[0] != own
    assert presets.digest("tt", BAND, TRIM, VCTRL + 1e-6)[0] != own
    assert presets.digest("tt", BAND + 1, TRIM, VCTRL)[0] != own
    monkeypatch.setattr(presets, "conditions", lambda corner: {"corner": corner, "wire": 1.0})
    assert presets.digest("tt", BAND, TRIM, VCTRL)[0] != own


def test_missing_row_is_refused(fixed_conditions, tmp_path):
    table = tmp_path / "presets.toml"
    with pytest.raises(presets.PresetError, match="no row for tt"):
        presets.checked_row("tt", table)
    made_row(table)
    with pytest.raises(presets.PresetError, match="no row for ss"):
        presets.checked_row("ss", table)


def test_garbled_rows_are_refused(fixed_conditions, tmp_path):
    table = tmp_path / "presets.toml"
    made_row(table)
    text = table.read_text()
    table.write_text(text.replace("trim = 63", "trim = \"63\""))
    with pytest.raises(presets.PresetError, match="trim is missing or not int"):
        presets.checked_row("tt", table)
    table.write_text(re.sub(r"^band = .*\n", "", text, flags=re.MULTILINE))
    with pytest.raises(presets.PresetError, match="band is missing"):
        presets.checked_row("tt", table)
    table.write_text(text.replace("[tt]", "[tt"))
    with pytest.raises(presets.PresetError, match="can't be read"):
        presets.checked_row("tt", table)


def test_stale_digest_is_refused(fixed_conditions, tmp_path):
    table = tmp_path / "presets.toml"
    made_row(table)
    text = table.read_text()
    m = re.search(r'^digest = "([0-9a-f]+)"', text, re.MULTILINE)
    table.write_text(text.replace(m.group(1), "f" * 64))
    with pytest.raises(presets.PresetError, match="does not match"):
        presets.checked_row("tt", table)


def test_rows_of_other_corners_are_kept(fixed_conditions, tmp_path):
    table = tmp_path / "presets.toml"
    made_row(table)
    row = presets.read_table(table)["tt"]
    presets.write_row("ss", dict(row, band=4), table)
    got = presets.read_table(table)
    assert got["tt"]["band"] == BAND and got["ss"]["band"] == 4
    assert table.read_text().startswith("# Preset band")


def test_the_bench_stops_on_a_missing_row(fixed_conditions, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(presets, "TABLE", tmp_path / "presets.toml")
    monkeypatch.setattr(spice, "rundir_for", lambda name: tmp_path / name)
    monkeypatch.setattr(sys, "argv", ["loop.py", "--corner", "tt"])
    assert loop.main() == 1
    err = capsys.readouterr().err
    assert "no row for tt" in err
