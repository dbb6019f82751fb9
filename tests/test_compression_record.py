import pytest

from skirl import records

LINES = """level -30 dBm: gain 2.75349 dB, drains 4.08599 dB, gate-source 0.0232501 V, vds 0.932828 V, vdg 0.387259 V, output 0.00927143 V, drift 0.00523353 dB
level -10 dBm: gain 1.84549 dB, drains 3.14644 dB, gate-source 0.247294 V, vds 0.937131 V, vdg 0.514634 V, output 0.0884369 V, drift 2.53111E-05 dB
level 0 dBm: gain -1.02423 dB, drains 0.163462 dB, gate-source 0.924394 V, vds 0.921308 V, vdg 0.767748 V, output 0.238032 V, drift 0.00528753 dB
"""


def test_levels_of_the_deck_with_their_drift():
    levels = records.compression_levels(LINES, "excerpt")
    assert [level[0] for level in levels] == [-30, -10, 0]
    assert levels[1][-1] == pytest.approx(2.53111e-5)
    assert len(levels[0]) == len(records.COMPRESSION_COLUMNS)


def test_levels_that_do_not_rise_fail():
    lines = LINES.splitlines()
    with pytest.raises(records.RecordError, match="rising"):
        records.compression_levels("\n".join([lines[0], lines[2], lines[1]]), "excerpt")


def test_a_line_without_its_drift_is_not_read():
    # the deck before the settled reading printed no drift, and such a log gives no levels
    old = LINES.replace(", drift 0.00523353 dB", "").replace(", drift 2.53111E-05 dB", "").replace(", drift 0.00528753 dB", "")
    with pytest.raises(records.RecordError):
        records.compression_levels(old, "excerpt")
