import pytest

from conftest import CASES
from skirl import view, views

NAMES = [name for name, _ in view.QUANTITIES]


def sides(**changes):
    transistors = dict.fromkeys(NAMES, 1.0)
    transistors.update(gain_db=14.3, gain_low_db=14.4, gain_high_db=14.1, s11_db=-21.6, nf_db=5.3,
                       supply_ma=2.68, pd_ua=0.0411)
    other = dict(transistors)
    other.update(changes)
    return transistors, other


def test_differences_in_db_and_percent():
    transistors, other = sides(gain_db=14.0, s11_db=-24.6, supply_ma=2.814, pd_ua=0.0411 * 0.9)
    result = view.compare(transistors, other)
    assert result["gain_error_db"] == pytest.approx(0.3)
    assert result["s11_error_db"] == pytest.approx(3.0)
    assert result["supply_error_pct"] == pytest.approx(5.0)
    assert result["pd_error_pct"] == pytest.approx(10.0)
    assert result["nf_error_db"] == 0
    assert result["transistors_gain_db"] == 14.3 and result["view_gain_db"] == 14.0


def test_differences_do_not_depend_on_the_order():
    # unequal values in both orders give the same dB error, and the percentage is of the transistors' figure
    low, high = sides(gain_db=14.8, supply_ma=3.0)
    forward = view.compare(low, high)
    backward = view.compare(high, low)
    assert forward["gain_error_db"] == pytest.approx(0.5) == pytest.approx(backward["gain_error_db"])
    assert forward["supply_error_pct"] == pytest.approx(100 * 0.32 / 2.68)
    assert backward["supply_error_pct"] == pytest.approx(100 * 0.32 / 3.0)
    assert backward["view_gain_db"] == 14.3 and backward["transistors_gain_db"] == 14.8


def test_fitted_intercept_of_each_table():
    # the view is held to the intercept of its own table, read from the committed parameter file
    params = views.read_params(view.PARAMS.read_text())
    for corner in view.CORNERS:
        for lowgain in (0, 1):
            name = f"SKIRL_VA_IIP3_DBM_{views.table_index(corner, lowgain)}"
            assert view.fitted_intercept(corner, lowgain) == float(params[name])


def test_no_table_for_an_unknown_corner():
    with pytest.raises(view.ViewBenchError, match="typical"):
        view.fitted_intercept("typical", 0)


def test_missing_figure_fails():
    transistors, other = sides()
    del other["nf_db"]
    with pytest.raises(view.ViewBenchError, match="nf_db"):
        view.compare(transistors, other)


def test_no_current_gives_no_percentage():
    transistors, other = sides()
    transistors["pd_ua"] = 0.0
    with pytest.raises(view.ViewBenchError, match="pd_ua"):
        view.compare(transistors, other)


def test_figures_of_a_small_signal_log():
    text = (CASES / "view_small_excerpt.log").read_text()
    figures = view.small_figures(text, "excerpt")
    assert figures["gain_db"] == pytest.approx(14.2949)
    assert figures["gain_low_db"] == 14.3643 and figures["gain_high_db"] == 14.1033
    # the worst match is the highest reflection, here at the upper edge
    assert figures["s11_db"] == -21.5829
    assert figures["supply_ma"] == 2.67992 and figures["nf_db"] == 5.312 and figures["pd_ua"] == 0.0411345
    assert view.trim_code(text, "excerpt") == 6


def test_worst_match_in_either_order():
    text = (CASES / "view_small_excerpt.log").read_text()
    values = "-21.5829 -21.9047 -22.2365 -22.5767 -22.923 -23.2725 -23.6211 -23.9639 -24.295"
    reversed_text = "\n".join(f"band_s11 {values}" if line.startswith("band_s11") else line
                              for line in text.splitlines())
    assert view.small_figures(reversed_text, "excerpt")["s11_db"] == -21.5829


@pytest.mark.parametrize("change", [
    ("band_gain 14.3643", "band_gain"),
    ("nf_db 5.312", "nf_db nan"),
    ("pd_ua 0.0411345", "pd_ua 0.0411345\npd_ua 0.05"),
    ("supply_ma 2.67992", "supply_ma 2.67992V"),
    ("nf_db 5.312", ""),
])
def test_garbled_logs_fail(change):
    text = (CASES / "view_small_excerpt.log").read_text().replace(*change)
    with pytest.raises(view.ViewBenchError):
        view.small_figures(text, "excerpt")


@pytest.mark.parametrize("line", ["", "trim_code = 6.5", "trim_code = 16", "trim_code = 6\ntrim_code = 7"])
def test_bad_trim_code_fails(line):
    with pytest.raises(view.ViewBenchError):
        view.trim_code(line, "log")


def test_view_deck_runs_at_the_given_code():
    text = view.deck_text("view", "small", "header.spice", "cells.spice", "slow_cold", 9)
    assert "corner=2" in text and "alterparam code = 9" in text and "pre_osdi" in text
    assert "trim.inc" not in text and "cells.spice" not in text
    transistors = view.deck_text("transistors", "twotone", "header.spice", "cells.spice", "typ")
    assert "trim.inc" in transistors and "cells.spice" in transistors and "skirl_view" not in transistors


def test_unknown_corner_fails():
    with pytest.raises(view.ViewBenchError, match="corner"):
        view.measure("folder", "header.spice", "cells.spice", "nominal")
