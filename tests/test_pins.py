import math

import pytest

from skirl import pins

PARAMS = {"SKIRL_GAIN_DB_0_5": "14.092", "SKIRL_SUPPLY_MA_0_5": "2.59808", "SKIRL_PD_UA_0": "0.041796"}
LEVELS = [("0", "0101"), ("1", "0101"), ("x", "0101"), ("0", "01z1")]


def bits(value):
    return pins.struct.pack(">d", value).hex()


def output(gain=14.092, supply=2.59808, known="1"):
    return "\n".join([f"case 0 0 0101 {bits(gain)} {bits(supply)} {known}",
                      f"case 0 1 0101 {bits(-math.inf)} {bits(0.041796 / 1000)} 1",
                      f"case 0 x 0101 {bits(math.nan)} {bits(math.nan)} x",
                      f"case 0 0 01z1 {bits(math.nan)} {bits(math.nan)} x"])


@pytest.fixture
def one_corner(monkeypatch):
    monkeypatch.setattr(pins, "CORNERS", ("typ",))


def test_cases_cover_every_code_and_unknown_pin():
    levels = pins.cases()
    assert len(levels) == len(set(levels)) == 2 * 16 + 2 + 2 * 4 * 2
    assert ("1", "1111") in levels and ("z", "0101") in levels and ("1", "x101") in levels


def test_expected_outputs():
    assert pins.expected(PARAMS, 0, "0", "0101") == (14.092, 2.59808, "1")
    assert pins.expected(PARAMS, 0, "1", "0101") == (-math.inf, 0.041796 / 1000, "1")
    gain, supply, known = pins.expected(PARAMS, 0, "1", "0x01")
    assert math.isnan(gain) and math.isnan(supply) and known == "x"
    with pytest.raises(pins.PinError):
        pins.expected(PARAMS, 0, "0", "0110")


def test_matching_output_has_no_mismatch(one_corner):
    assert pins.mismatches(output(), PARAMS, LEVELS) == 0


@pytest.mark.parametrize("changes", [{"gain": 14.093}, {"supply": math.nan}, {"known": "x"}, {"gain": -math.inf}])
def test_each_wrong_output_counts(one_corner, changes):
    assert pins.mismatches(output(**changes), PARAMS, LEVELS) == 1


def test_unknown_that_reads_a_number_counts(one_corner):
    text = output().replace(f"case 0 x 0101 {bits(math.nan)}", f"case 0 x 0101 {bits(14.092)}")
    assert pins.mismatches(text, PARAMS, LEVELS) == 1


def test_missing_case_counts(one_corner):
    text = "\n".join(output().splitlines()[1:])
    assert pins.mismatches(text, PARAMS, LEVELS) == 1


@pytest.mark.parametrize("text", ["case 0 0 0101 14.092 2.59808 1", "gain 14.092",
                                  ("case 0 0 0101 " + "0" * 16 + " " + "0" * 16 + " 1\n") * 2])
def test_garbled_output_fails(one_corner, text):
    with pytest.raises(pins.PinError):
        pins.mismatches(text, PARAMS, LEVELS)


def test_testbench_drives_each_case_once():
    bench = pins.testbench([("0", "0101"), ("z", "0101")])
    assert bench.count("{pwrdn, trim3, trim2, trim1, trim0} = 5'b00101;") == 1
    assert bench.count("5'bz0101;") == 1
    assert bench.count("$display") == 2 * len(pins.CORNERS)
