import re

import pytest

from tests.cases import rule_layouts

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
PLACE = re.compile(r"(?m)^(\w+) violation at (\w+) x = (\S+) y = (\S+)$")

SPACE_FIGURES = ["metal1_wide", "metal1_very_wide", "metal2_wide", "metal2_very_wide", "metal3_wide",
                 "metal3_very_wide", "metal4_wide", "metal4_very_wide", "metal5_wide", "metal5_very_wide",
                 "topmetal2_wide"]


@pytest.fixture
def rules(module):
    def run(path, *arguments):
        done = module("layout.rules", str(path), *arguments)
        figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
        places = [(rule, layer, float(x), float(y)) for rule, layer, x, y in PLACE.findall(done.stdout)]
        return done, figures, places
    return run


def space_counts(figures):
    return {name: figures[f"{name}_space_violations"] for name in SPACE_FIGURES}


# clean layout

def test_clean_layout_passes(tmp_path, rules):
    done, figures, places = rules(rule_layouts.clean(tmp_path / "clean.gds"), "--cell", "skirl_core")

    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["lu_b_violations"] == 0 and figures["violations"] == 0
    assert figures["lu_b_max_distance_um"] == pytest.approx(15.0, abs=0.03)
    assert set(space_counts(figures).values()) == {0}
    assert places == []


def test_single_top_cell_needs_no_name(tmp_path, rules):
    done, figures, _ = rules(rule_layouts.clean(tmp_path / "clean.gds"))
    assert done.returncode == 0 and figures["violations"] == 0


# latch-up tie distance

@pytest.mark.parametrize("gap, fails", [(25.0, True), (15.0, False), (18.95, False), (19.05, True)])
def test_nplus_distance_to_tie(tmp_path, rules, gap, fails):
    done, figures, places = rules(rule_layouts.tie_gap(tmp_path / "gap.gds", gap))

    assert done.returncode == (1 if fails else 0), done.stdout + done.stderr
    assert figures["lu_b_violations"] == (1 if fails else 0)
    assert figures["lu_b_max_distance_um"] == pytest.approx(gap + 1.0, abs=0.03)
    assert set(space_counts(figures).values()) == {0}
    assert [place[:2] for place in places] == ([("lu_b", "Activ")] if fails else [])


@pytest.mark.parametrize("gap, fails", [(13.0, False), (14.0, True)])
def test_diagonal_distance_is_euclidean(tmp_path, rules, gap, fails):
    done, figures, _ = rules(rule_layouts.tie_diagonal(tmp_path / "diagonal.gds", gap))
    assert done.returncode == (1 if fails else 0), done.stdout + done.stderr
    assert figures["lu_b_max_distance_um"] == pytest.approx((gap + 1.0) * 2 ** 0.5, abs=0.03)


def test_far_end_of_long_strip_fails(tmp_path, rules):
    done, figures, places = rules(rule_layouts.strip_from_tie(tmp_path / "strip.gds", 2.0, 25.0))

    assert done.returncode == 1
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_max_distance_um"] == pytest.approx(25.0, abs=0.03)
    (rule, layer, x, y), = places
    assert (rule, layer) == ("lu_b", "Activ")
    assert 21.0 < x < 26.0 and 0.0 < y < 1.0


def test_tie_in_child_cell_counts(tmp_path, rules):
    done, figures, _ = rules(rule_layouts.tie_in_child(tmp_path / "child.gds", 15.0))
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["lu_b_max_distance_um"] == pytest.approx(16.0, abs=0.03)


@pytest.mark.parametrize("layer", ["NWell", "pSD", "nSD.block", "PWell.block"])
def test_covered_activ_is_not_nplus(tmp_path, rules, layer):
    done, figures, _ = rules(rule_layouts.nplus_in(tmp_path / "covered.gds", layer, 25.0))
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["lu_b_violations"] == 0


@pytest.mark.parametrize("case", ["tie_in_nwell", "tie_without_psd"])
def test_false_tie_does_not_count(tmp_path, rules, case):
    done, figures, _ = rules(getattr(rule_layouts, case)(tmp_path / f"{case}.gds", 5.0))
    assert done.returncode == 1
    assert figures["lu_b_violations"] >= 1
    assert figures["lu_b_max_distance_um"] == float("inf")


# wide-metal spacing

SPACING_CASES = [
    # limits
    ("Metal1", 0.5, 5.0, 0.21, "metal1_wide"),
    ("Metal1", 0.5, 5.0, 0.23, None),
    ("Metal3", 0.5, 5.0, 0.23, "metal3_wide"),
    ("Metal3", 0.5, 5.0, 0.25, None),
    ("Metal2", 12.0, 20.0, 0.59, "metal2_very_wide"),
    ("Metal2", 12.0, 20.0, 0.61, None),
    ("TopMetal2", 6.0, 60.0, 4.99, "topmetal2_wide"),
    ("TopMetal2", 6.0, 60.0, 5.01, None),
    ("Metal1", 12.0, 20.0, 0.59, "metal1_very_wide"),
    ("Metal3", 12.0, 20.0, 0.59, "metal3_very_wide"),
    ("Metal4", 0.5, 5.0, 0.23, "metal4_wide"),
    ("Metal5", 0.5, 5.0, 0.23, "metal5_wide"),
    # line width
    ("Metal1", 0.30, 5.0, 0.2, None),
    ("Metal1", 0.32, 5.0, 0.2, "metal1_wide"),
    ("Metal2", 0.39, 5.0, 0.22, None),
    ("Metal2", 0.41, 5.0, 0.22, "metal2_wide"),
    ("Metal4", 9.9, 20.0, 0.5, None),
    ("Metal4", 10.1, 20.0, 0.5, "metal4_very_wide"),
    ("TopMetal2", 4.9, 60.0, 4.0, None),
    ("TopMetal2", 5.1, 60.0, 4.0, "topmetal2_wide"),
    # parallel run
    ("Metal1", 0.5, 0.9, 0.2, None),
    ("Metal1", 0.5, 1.1, 0.2, "metal1_wide"),
    ("Metal5", 12.0, 9.0, 0.5, None),
    ("Metal5", 12.0, 11.0, 0.5, "metal5_very_wide"),
    ("TopMetal2", 6.0, 45.0, 4.0, None),
    ("TopMetal2", 6.0, 55.0, 4.0, "topmetal2_wide"),
    # narrow lines at their own spacing
    ("Metal1", 0.16, 5.0, 0.18, None),
    ("Metal2", 0.2, 5.0, 0.21, None),
    ("Metal5", 0.2, 5.0, 0.21, None),
    # a pair that is fine on Metal1 but not on Metal2
    ("Metal2", 0.5, 5.0, 0.23, "metal2_wide"),
]


@pytest.mark.parametrize("layer, width, run, space, flagged", SPACING_CASES)
def test_wide_line_spacing(tmp_path, rules, layer, width, run, space, flagged):
    done, figures, places = rules(rule_layouts.line_pair(tmp_path / "pair.gds", layer, width, space, run))

    assert done.returncode == (1 if flagged else 0), done.stdout + done.stderr
    expected = {name: (1 if name == flagged else 0) for name in SPACE_FIGURES}
    assert space_counts(figures) == expected
    assert figures["lu_b_violations"] == 0
    if flagged:
        (rule, found_layer, x, y), = places
        assert (rule, found_layer) == (flagged, layer)
        assert run < x < 2 * run and width < y < width + space


def test_one_wide_line_is_enough(tmp_path, rules):
    path = rule_layouts.line_pair(tmp_path / "pair.gds", "Metal1", 0.5, 0.2, 5.0, second_width=0.16)
    done, figures, _ = rules(path)
    assert done.returncode == 1
    assert figures["metal1_wide_space_violations"] == 1


# layouts that cannot be checked

@pytest.mark.parametrize("case", ["truncated", "garbled", "empty", "other_layers_only", "two_tops"])
def test_unreadable_layout_fails(tmp_path, rules, case):
    done, figures, _ = rules(getattr(rule_layouts, case)(tmp_path / f"{case}.gds"))
    assert done.returncode == 2, done.stdout + done.stderr
    assert figures == {}
    assert done.stderr.startswith("error:")


def test_missing_cell_fails(tmp_path, rules):
    done, figures, _ = rules(rule_layouts.clean(tmp_path / "clean.gds"), "--cell", "nocell")
    assert done.returncode == 2 and figures == {}
    assert "nocell" in done.stderr


def test_missing_file_fails(tmp_path, rules):
    done, figures, _ = rules(tmp_path / "absent.gds", "--cell", "skirl_core")
    assert done.returncode == 2 and figures == {}


def test_named_cell_among_several(tmp_path, rules):
    done, figures, _ = rules(rule_layouts.two_tops(tmp_path / "two.gds"), "--cell", "second")
    assert done.returncode == 0 and figures["violations"] == 0
