import numpy as np
import pytest

from skirl import model

KT0 = 4 * model.BOLTZMANN * model.T0
POINTS = len(model.FREQUENCIES)
AMPLITUDES = np.array(model.AMPLITUDES)


def flat(value, codes=1):
    return np.full((codes, POINTS), value, dtype=complex)


def matched_stage(monkeypatch, drain_noise=0.0, buffer_noise=0.0, compression=None, y12=0.0, coil=0.0):
    """A common-gate stage with gm of 1/50 S and a 500 ohm tank, matched while y12 and the coil are zero."""
    monkeypatch.setattr(model, "BLOCK_CAPACITANCE", 1e6)
    if compression is None:
        compression = (np.ones(len(model.AMPLITUDES)), np.ones(len(model.AMPLITUDES)))
    blocks = model.Blocks(
        temperature=model.T0,
        pair_current=np.array([1e-3]),
        y11=flat(0.02), y12=flat(y12), y21=flat(-0.02), y22=flat(0),
        drain_noise=np.full((1, POINTS), drain_noise), source_noise=np.full((1, POINTS), drain_noise),
        boost=np.full((1, POINTS), 1.0), compression={0: compression},
        tank=np.full(POINTS, 500.0, dtype=complex), coil=np.full(POINTS, coil, dtype=complex),
        follower=np.full(POINTS, 0.8, dtype=complex), buffer_input=np.zeros(POINTS, dtype=complex),
        buffer_noise=np.full(POINTS, buffer_noise))
    return model.Stage(blocks, 0)


def test_matched_stage_gain(monkeypatch):
    stage = matched_stage(monkeypatch)
    # port to source 1, source to drain 0.02 x 500 = 10, buffer 0.8
    assert np.allclose(stage.gain_db(), 20 * np.log10(8.0), atol=1e-6)
    assert np.allclose(stage.source_stepup(), 1.0)


def test_s11_of_a_known_mismatch(monkeypatch):
    # 100 ohm at the node against 50 ohm reflects a third
    stage = matched_stage(monkeypatch)
    stage.input_admittance = np.full(POINTS, 0.01, dtype=complex)
    assert np.allclose(stage.s11_db(), 20 * np.log10(1 / 3))


# nodes s and d, port voltage vp behind a coil of j100 ohm, y12 of -1 mS
# d: y21 vs + (y22 + 1/500) vd = 0, so vd = 0.02/0.002 vs = 10 vs
# s: (vp - vs)/(j100) = y11 vs + y12 vd = (0.02 - 0.001 x 10) vs = 0.01 vs, so vp = (1 + j) vs
# with y12 dropped vp = (1 + 2j) vs, and with its sign flipped vp = (1 + 3j) vs
def test_gain_with_drain_feedback(monkeypatch):
    stage = matched_stage(monkeypatch, y12=-1e-3, coil=100j)
    # vd/vp = 10/(1 + j) = 5 - 5j, and the buffer's 0.8 gives 4 - 4j
    assert np.allclose(stage.gain(), 4 - 4j, atol=1e-9)
    assert np.allclose(stage.gain_db(), 20 * np.log10(4 * np.sqrt(2)), atol=1e-9)
    assert np.allclose(stage.source_stepup(), 0.5 - 0.5j, atol=1e-12)


def test_s11_with_drain_feedback(monkeypatch):
    # the node is vs/(0.01 vs) = 100 ohm, so the port sees 100 + j100 ohm against 50 ohm
    # (50 + j100)/(150 + j100) has |G|^2 = (2500 + 10000)/(22500 + 10000) = 5/13
    stage = matched_stage(monkeypatch, y12=-1e-3, coil=100j)
    assert np.allclose(stage.s11_db(), 10 * np.log10(5 / 13), atol=1e-9)

    # without the coil the port sees the 100 ohm node alone, which reflects a third
    stage = matched_stage(monkeypatch, y12=-1e-3)
    assert np.allclose(stage.s11_db(), 20 * np.log10(1 / 3), atol=1e-9)


def test_matched_stage_noise_figure(monkeypatch):
    # drain noise 4kT gamma gm with gamma 2/3 gives F = 1 + gamma + 4 Rs / R_L = 1 + 2/3 + 0.4
    stage = matched_stage(monkeypatch, drain_noise=KT0 * 2 / 3 * 0.02)
    lines = stage.noise_lines()
    source = lines["source"][0]
    assert lines["pair"][0] / source == pytest.approx(2 / 3, rel=1e-9)
    assert lines["tank"][0] / source == pytest.approx(0.4, rel=1e-9)
    assert lines["r1"][0] == pytest.approx(0, abs=1e-30)
    assert stage.noise_figure_db()[0] == pytest.approx(10 * np.log10(1 + 2 / 3 + 0.4), abs=1e-9)


def test_buffer_noise_adds_at_the_output(monkeypatch):
    # source noise at the output is 4kT0 50 times the gain from emf, 4 squared
    stage = matched_stage(monkeypatch, buffer_noise=KT0 * 50 * 16)
    assert stage.noise_figure_db()[0] == pytest.approx(10 * np.log10(1 + 0.4 + 1), abs=1e-9)


def test_p1db_of_a_known_output_compression(monkeypatch):
    # output falls as 1/sqrt(1 + (a/k)^2), taken relative to the first amplitude a0
    knee = 0.1
    fine = np.linspace(model.AMPLITUDES[0], model.AMPLITUDES[-1], 20001)
    monkeypatch.setattr(model, "AMPLITUDES", tuple(fine))
    output = np.sqrt((1 + (fine[0] / knee) ** 2) / (1 + (fine / knee) ** 2))
    stage = matched_stage(monkeypatch, compression=(np.ones(fine.size), output))
    amplitude = knee * np.sqrt(10 ** 0.1 * (1 + (fine[0] / knee) ** 2) - 1)
    # no coil, so the port carries the source-node swing
    expected = 10 * np.log10((2 * amplitude) ** 2 / 200 / 1e-3)
    assert stage.p1db_dbm() == pytest.approx(expected, abs=0.001)


def tones(output_tone=1.0, output_product=(0, 0), drain_product=(0, 0), source_product=(0, 0)):
    def lines(tone, products):
        return np.array([tone, tone, *products], dtype=complex)
    return model.Tones(node=lines(0.01, (0, 0)), drain=lines(0, drain_product), output=lines(output_tone, output_product),
                       source=lines(0, source_product), common=0j, bias=0j)


def test_intercept_of_a_known_product(monkeypatch):
    # with the node matched the port carries the source swing, and the intercept is Pin + (Pout - Pim3)/2
    stage = matched_stage(monkeypatch)
    both = tones(output_tone=0.1, output_product=(1e-5, 1e-6))
    stage.blocks.twotone = {0: {"held": both, "placed": both}}
    swing = stage.tone_amplitudes()[0]
    assert swing == pytest.approx(np.sqrt(2 * 100 * 1e-6) / 2)
    pin = 10 * np.log10((2 * swing) ** 2 / 200 / 1e-3)
    assert stage.intercepts_dbm() == pytest.approx([pin + 40, pin + 50])
    assert stage.iip3_dbm() == pytest.approx(pin + 40)
    assert stage.stronger_product() == 0


def test_product_terms_split_the_runs(monkeypatch):
    stage = matched_stage(monkeypatch)
    held = tones(output_product=(3e-6, 3e-6), drain_product=(2e-6, 2e-6))
    placed = tones(output_product=(5e-6, 5e-6), source_product=(1e-8, 1e-8))
    stage.blocks.twotone = {0: {"held": held, "placed": placed}}
    terms = stage.product_terms()
    # follower 0.8 on the drain's product
    assert terms["pair"] == pytest.approx([1.6e-6, 1.6e-6])
    assert terms["buffer"] == pytest.approx([1.4e-6, 1.4e-6])
    assert terms["source_cm"] == pytest.approx([2e-6, 2e-6])
    # the node's 1/50 + 1/50 S carries the current, the drain takes 10 times its swing and the follower 0.8 of that
    assert terms["source_feedback"] == pytest.approx([2e-6, 2e-6])
    assert sum(terms.values()) == pytest.approx([7e-6, 7e-6])


def test_missing_twotone_run_fails(monkeypatch):
    stage = matched_stage(monkeypatch)
    with pytest.raises(model.ModelError, match="two-tone block bench was not run at code 0"):
        stage.iip3_dbm()


CORE_TEXT = """y11r 0 1 2 3
y11r 1 4 5 6
"""


def test_parse_reads_rows():
    rows = model.parse(CORE_TEXT, "y11r", [0, 1], 3, "core")
    assert rows.tolist() == [[1, 2, 3], [4, 5, 6]]


@pytest.mark.parametrize("text, problem", [
    ("y11r 0 1 2 3\n", r"no y11r for \[1\]"),
    ("y11r 0 1 2 3\ny11r 1 4 5\n", "other than 3"),
    ("y11r 0 1 2 3\ny11r 1 4 x 6\n", "unreadable"),
    ("y11r 0 1 2 3\ny11r 1 4 nan 6\n", "not finite"),
    ("y11r 0 1 2 3\ny11r 0 1 2 3\ny11r 1 4 5 6\n", "twice"),
    ("", "no y11r"),
])
def test_parse_fails_on_missing_or_garbled_output(text, problem):
    with pytest.raises(model.ModelError, match=problem):
        model.parse(text, "y11r", [0, 1], 3, "core")


def test_amplitudes_must_all_be_there():
    lines = "".join(f"drain {amplitude} {amplitude * 5}\n" for amplitude in model.AMPLITUDES)
    assert np.allclose(model.parse_amplitudes(lines, "drain"), 1.0)
    with pytest.raises(model.ModelError, match="amplitudes"):
        model.parse_amplitudes(lines.split("\n", 1)[1], "drain")
    with pytest.raises(model.ModelError, match="positive"):
        rows = lines.splitlines()
        rows[3] = f"drain {model.AMPLITUDES[3]} -1"
        model.parse_amplitudes("\n".join(rows), "drain")


def test_failed_deck_fails(tmp_path):
    with pytest.raises(model.ModelError, match="ngspice failed"):
        model.run_deck(tmp_path, "broken", "broken deck\nr1 1 0 {undefined_parameter}\n.op\n.end\n")


# top level

TOP_LEVEL = {
    "xlap": "xlap inp lsp skirl_coil l=1.5n q=10", "xlan": "xlan inn lsn skirl_coil l=1.5n q=10",
    "xltp": "xltp vdd ldp skirl_coil l=7n q=12", "xltn": "xltn vdd ldn skirl_coil l=7n q=12",
    "rleadsp": "rleadsp lsp sp 0.2", "rleadsn": "rleadsn lsn sn 0.2",
    "rleaddp": "rleaddp ldp dp 0.08", "rleaddn": "rleaddn ldn dn 0.08",
    "cwlp": "cwlp ldp vss 10f", "cwln": "cwln ldn vss 10f",
    "cwop": "cwop outp vss 20f", "cwon": "cwon outn vss 20f",
}


def top_level_from(monkeypatch, tmp_path, **lines):
    (tmp_path / "cells").mkdir()
    text = {**TOP_LEVEL, **lines}
    (tmp_path / "cells" / "skirl.spice").write_text(
        ".subckt skirl inp inn outp outn vdd vss\n" + "\n".join(line for line in text.values() if line) + "\n.ends\n")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    return model.top_level()


def test_top_level_equal_sides(monkeypatch, tmp_path):
    assert top_level_from(monkeypatch, tmp_path) == {
        "la": "1.5n", "qa": "10", "lt": "7n", "qt": "12", "source_lead": "0.2", "drain_lead": "0.08",
        "coil_wire": "10f", "mixer_wire": "20f"}


def test_top_level_leads_give_their_mean(monkeypatch, tmp_path):
    values = top_level_from(monkeypatch, tmp_path, rleadsp="rleadsp lsp sp 0.1878", rleadsn="rleadsn lsn sn 0.2709",
                            rleaddn="rleaddn ldn dn 0.09")
    assert float(values["source_lead"]) == pytest.approx(0.22935)
    assert float(values["drain_lead"]) == pytest.approx(0.085)


@pytest.mark.parametrize("lines", [{"xlan": "xlan inn lsn skirl_coil l=1.6n q=10"},
                                   {"xltp": "xltp vdd ldp skirl_coil l=7n q=11"},
                                   {"cwon": "cwon outn vss 25f"},
                                   {"rleadsn": "rleadsn lsn sn 0.2m"}])
def test_top_level_unequal_sides_fail(monkeypatch, tmp_path, lines):
    with pytest.raises(model.ModelError, match="gives"):
        top_level_from(monkeypatch, tmp_path, **lines)


@pytest.mark.parametrize("name", ["xlap", "rleaddn", "cwlp"])
def test_top_level_missing_line_fails(monkeypatch, tmp_path, name):
    with pytest.raises(model.ModelError, match="no .* line on both sides"):
        top_level_from(monkeypatch, tmp_path, **{name: ""})
