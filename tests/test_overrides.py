"""benches/spice.py: the margins study's and the crossings' overrides of a corner."""
import argparse
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402


@pytest.fixture(autouse=True)
def clean_env(monkeypatch):
    for k in (spice.OVERRIDE_ENV, "SIGNOFF_HEADER"):
        monkeypatch.delenv(k, raising=False)
    yield
    import os
    os.environ.pop(spice.OVERRIDE_ENV, None)  # apply_override_args writes it directly


def parse(argv, temp=False):
    p = argparse.ArgumentParser()
    p.add_argument("--corner", default="tt")
    spice.add_override_args(p, temp=temp)
    a = p.parse_args(argv)
    spice.apply_override_args(a)
    return a


def test_no_override_leaves_the_corner():
    parse(["--corner", "ss"])
    cv = spice.corner_values("ss")
    assert cv["wire"] == 2.0 and cv["temp"] == 105.0 and cv["vdd"] == 0.665


def test_wire_override_comes_after_the_corner_in_the_header():
    parse(["--corner", "ss", "--wire", "1"])
    head = spice.header_text("ss").splitlines()
    assert spice.corner_values("ss")["wire"] == 1.0
    assert head.index(".param wire=1") > head.index(".param wire=2.0")


def test_crossing_sets_temperature_and_supply():
    parse(["--corner", "ff", "--crossing", "ff_hot_lowv"])
    cv = spice.corner_values("ff")
    assert cv["temp"] == 105.0 and cv["vdd"] == 0.665 and cv["cscale"] == 0.8
    head = spice.header_text("ff").splitlines()
    assert head[-2:] == [".temp 105", ".param vdd=0.665"]


def test_explicit_temperature_of_a_bench_wins_over_the_crossing():
    parse(["--corner", "ss", "--crossing", "ss_cold"])
    head = spice.header_text("ss", temp=25)
    assert ".temp 25" in head and ".temp -40" not in head


def test_temp_option_for_a_bench_without_one():
    parse(["--corner", "ss", "--temp", "-40"], temp=True)
    assert spice.corner_values("ss")["temp"] == -40.0


def test_crossing_on_the_wrong_corner_fails():
    with pytest.raises(spice.SpiceError):
        parse(["--corner", "tt", "--crossing", "ss_cold"])


def test_garbled_override_fails(monkeypatch):
    monkeypatch.setenv(spice.OVERRIDE_ENV, "wire=two")
    with pytest.raises(spice.SpiceError):
        spice.corner_values("tt")
    monkeypatch.setenv(spice.OVERRIDE_ENV, "avt=0.05")
    with pytest.raises(spice.SpiceError):
        spice.corner_values("tt")


def test_override_under_signoff_fails(monkeypatch, tmp_path):
    h = tmp_path / "header.sp"
    h.write_text(".param wire=1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(h))
    monkeypatch.setenv(spice.OVERRIDE_ENV, "wire=2")
    with pytest.raises(spice.SpiceError):
        spice.header_text("tt")


def test_run_folder_carries_the_tag(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv(spice.OVERRIDE_ENV, "temp=-40,wire=2")
    assert spice.override_tag() == "temp-40_wire2"
