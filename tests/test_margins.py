"""measure.margins: figure lines of a bench's output and the margin of a value to a row's limits."""
import pytest

from measure import MeasureError
from measure.margins import margin, parse_figures, worst


def test_figure_lines_are_read_in_order_and_comments_skipped():
    text = "# bw 9 MHz\nbw_mhz = 10.5\nnot a figure\nbw_mhz = 9.25\nspe_ps = -1.5e-1\n"
    got = parse_figures(text)
    assert got == {"bw_mhz": [10.5, 9.25], "spe_ps": [-0.15]}


def test_garbled_figure_line_fails():
    with pytest.raises(MeasureError):
        parse_figures("spe_ps = 1.2\npower_mw = abc\n")


def test_nan_figure_fails():
    with pytest.raises(MeasureError):
        parse_figures("spe_ps = nan\n")


def test_output_without_figures_fails():
    with pytest.raises(MeasureError):
        parse_figures("# loop bench failed\n")
    with pytest.raises(MeasureError):
        parse_figures("")


def test_margin_to_an_upper_limit():
    assert margin(1.0, None, 3.0) == pytest.approx(2.0)
    assert margin(4.5, None, 3.0) == pytest.approx(-1.5)


def test_margin_to_a_lower_limit():
    assert margin(9.0, 5.0, None) == pytest.approx(4.0)
    assert margin(4.0, 5.0, None) == pytest.approx(-1.0)


def test_margin_in_a_window_is_the_nearer_end():
    assert margin(10.0, 8.0, 25.0) == pytest.approx(2.0)
    assert margin(24.0, 8.0, 25.0) == pytest.approx(1.0)


def test_margin_needs_a_limit():
    with pytest.raises(MeasureError):
        margin(1.0, None, None)


def test_worst_picks_the_least_margin_in_both_orders():
    assert worst([10.0, 9.0, 11.0], 8.0, 25.0) == (9.0, pytest.approx(1.0))
    assert worst([11.0, 9.0, 10.0], 8.0, 25.0) == (9.0, pytest.approx(1.0))
    assert worst([-33.0, -40.0], None, -32.0) == (-33.0, pytest.approx(1.0))
    assert worst([-40.0, -33.0], None, -32.0) == (-33.0, pytest.approx(1.0))


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([], 0.0, None)
