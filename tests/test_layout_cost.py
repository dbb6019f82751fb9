import pytest

from conftest import CASES, ROOT
from skirl import layout_cost
from skirl.records import RecordError

CONFIG = CASES / "layout_cost.toml"
GAIN = [figure for figure in layout_cost.FIGURES if figure[1] == "gain"][:2]


def outputs(extracted=None):
    return {("schematic", "gain"): (CASES / "sim_gain_schematic.txt").read_text(),
            ("extracted", "gain"): extracted or (CASES / "sim_gain_extracted.txt").read_text()}


def test_table_side_by_side():
    lines = layout_cost.table(CONFIG, outputs(), GAIN)
    assert lines[0] == "| figure | corner | schematic | extracted | extracted - schematic |"
    assert lines[2:] == [
        "| gain (dB) | typ | 14.38 | 14.26 | -0.12 |",
        "| gain (dB) | slow_hot | 13.80 | 13.66 | -0.15 |",
        "| gain at 2.40 GHz (dB) | slow_hot | 13.76 | 14.03 | +0.26 |",
    ]


def test_corners_of_the_rows():
    assert layout_cost.judged_corners(CONFIG, "gain", "gain_db") == ["typ", "slow_hot"]
    assert layout_cost.judged_corners(CONFIG, "gain", "gain_low_db") == ["slow_hot"]
    with pytest.raises(RecordError, match="at no corner"):
        layout_cost.judged_corners(CONFIG, "gain", "buffer_db")


def test_every_key_figure_is_judged():
    corners = layout_cost.bench_corners(ROOT / "signoff" / "skirl.toml")
    assert set(corners) == {bench for _, bench, _, _, _ in layout_cost.FIGURES}
    assert corners["noise"] == ["slow_hot"]
    assert "typ" in corners["tone"]


def test_runs_options():
    words = layout_cost.options("trim", ["typ", "slow_hot"], "schematic")
    assert words[:4] == ["--corner", "typ,slow_hot", "--samples", "0"] and words[-1] == "--schematic"
    assert "--schematic" not in layout_cost.options("trim", ["typ"], "extracted")


@pytest.mark.parametrize("old, new, words", [
    (" gain_low_db=14.025,", "", "no gain_low_db of gain slow_hot, extracted"),
    ("gain_db=13.657", "gain_db=none", "unreadable figure gain_db=none"),
    ("gain slow_hot: trim_code=5", "gain typical: trim_code=5", "no figures of gain slow_hot"),
])
def test_missing_figure_fails(old, new, words):
    text = (CASES / "sim_gain_extracted.txt").read_text()
    assert old in text
    with pytest.raises(RecordError, match=words):
        layout_cost.table(CONFIG, outputs(text.replace(old, new)), GAIN)


def test_failed_run_fails():
    broken = ("gain typ: trim_code=4, gain_db=14.258, gain_low_db=14.271\n"
              "gain slow_hot: ngspice stopped: timestep too small; see build/signoff/x/run.log\n")
    with pytest.raises(RecordError, match="unreadable figure"):
        layout_cost.table(CONFIG, outputs(broken), GAIN)


def test_missed_rows_are_listed():
    text = (CASES / "sim_gain_extracted.txt").read_text().replace("row band_high, met", "row band_high, missed")
    assert layout_cost.missed(outputs(text)) == [
        "extracted: row band_high, missed on the schematic: 13.18173 dB (at least 13) at slow_hot; "
        "2 values from 13.182 to 14.11"]
