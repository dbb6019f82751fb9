import re
import sys

import pytest

from skirl import records

VERSIONS = "Python 3.10.12\nngspice 43\nklayout 0.30.3\nmagic 8.3.589\n"


@pytest.fixture
def fresh():
    records.provenance.cache_clear()
    yield
    records.provenance.cache_clear()


def answer(text, status=0):
    return [sys.executable, "-c", f"import sys; print({text!r}); sys.exit({status})"]


@pytest.fixture
def tools(monkeypatch, tmp_path, fresh):
    kit = tmp_path / records.KIT
    kit.mkdir()
    (kit / "versions.txt").write_text(VERSIONS + "ihp-sg13g2 0.2.1\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(records, "tree_state", lambda: ("abc1234", ""))
    chosen = [("ngspice", answer("** ngspice-45 : Circuit level simulation program"), records.TOOLS[0][2]),
              ("Magic", answer("8.3.629"), records.TOOLS[1][2]),
              ("Netgen", answer("Netgen 1.5.321 compiled on Thu Jan  1"), records.TOOLS[2][2]),
              ("KLayout", answer("KLayout 0.30.8"), records.TOOLS[3][2]),
              ("signoff", answer("signoff 1.6c"), records.TOOLS[4][2])]
    monkeypatch.setattr(records, "TOOLS", tuple(chosen))
    return chosen


def test_line_names_commit_kit_and_tools(tools):
    line = records.provenance()
    assert re.fullmatch(r"Made on \d{4}-\d\d-\d\d at commit abc1234, kit ihp-sg13g2 0\.2\.1, ngspice 45, "
                        r"Magic 8\.3\.629, Netgen 1\.5\.321, KLayout 0\.30\.8 \(Python module [\d.]+\), "
                        r"signoff 1\.6c\.", line), line


def test_uncommitted_changes_are_named(tools, monkeypatch):
    monkeypatch.setattr(records, "tree_state", lambda: ("abc1234", " M cells/skirl_core.spice"))
    assert " at commit abc1234 with uncommitted changes, kit " in records.provenance()


def test_line_stands_under_the_title(tools):
    assert records.heading("Gain against supply") == ["# Gain against supply", "", records.provenance(), ""]


@pytest.mark.parametrize("command, words", [
    (["no-such-tool-here", "--version"], "cannot ask Magic"),
    (answer("8.3.629", status=1), "status 1"),
    (answer("Magic"), "gave no version of Magic"),
])
def test_a_tool_that_cannot_be_asked_fails(tools, monkeypatch, command, words):
    tools[1] = ("Magic", command, tools[1][2])
    monkeypatch.setattr(records, "TOOLS", tuple(tools))
    with pytest.raises(records.RecordError, match=words):
        records.provenance()


def test_kit_without_a_revision_is_named_by_its_files(tools, tmp_path):
    kit = tmp_path / records.KIT
    (kit / "versions.txt").write_text(VERSIONS)
    models = kit / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "a.lib").write_text("one")
    first = records.kit_revision(kit)
    (models / "a.lib").write_text("two")
    assert re.fullmatch(r"\(no revision stated; its 1 model and rule files hash to [0-9a-f]{12}\)", first), first
    assert records.kit_revision(kit) != first


def test_kit_without_a_revision_or_files_fails(tools, tmp_path):
    (tmp_path / records.KIT / "versions.txt").write_text(VERSIONS)
    with pytest.raises(records.RecordError, match="states no revision of the kit"):
        records.provenance()

def test_kit_without_versions_file_fails(tools, tmp_path):
    (tmp_path / records.KIT / "versions.txt").unlink()
    with pytest.raises(records.RecordError, match="cannot read the kit's revision"):
        records.provenance()


def test_unset_kit_root_fails(tools, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(records.RecordError, match="PDK_ROOT is not set"):
        records.provenance()


@pytest.mark.parametrize("name, command, pattern", records.TOOLS)
def test_installed_tools_answer(name, command, pattern):
    assert re.fullmatch(r"\d[\w.]*", records.ask(command, pattern, name))


def test_tree_state_is_the_checkout():
    commit, _ = records.tree_state()
    assert re.fullmatch(r"[0-9a-f]{4,40}", commit)
