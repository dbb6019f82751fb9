import pytest

from skirl import noiseshare, rawfile
from conftest import CASES


def shares_of(folder, deck):
    return noiseshare.shares(folder / "noise.raw", [CASES / deck])


def test_parallel_resistors(ngspice):
    results = shares_of(ngspice("noise_shares.cir", "noise.raw"), "noise_shares.cir")
    assert results["share_source"] == pytest.approx(4 / 11, rel=1e-3)
    assert results["share_r1"] == pytest.approx(4 / 11, rel=1e-3)
    assert results["share_damping"] == pytest.approx(2 / 11, rel=1e-3)
    assert results["share_gate_feeds"] == pytest.approx(1 / 11, rel=1e-3)
    assert results["share_rsil"] == pytest.approx(4 / 11, rel=1e-3)
    assert results["share_rppd"] == pytest.approx(2 / 11, rel=1e-3)
    assert results["share_rhigh"] == pytest.approx(1 / 11, rel=1e-3)
    assert results["share_listed"] == pytest.approx(1.0, rel=1e-3)
    assert results["share_pair"] == 0
    assert results["poly_noise"] == 1


def test_silent_poly_resistor(ngspice):
    results = shares_of(ngspice("noise_shares_quiet.cir", "noise.raw"), "noise_shares_quiet.cir")
    assert results["share_rhigh"] == 0
    assert results["share_source"] == pytest.approx(4 / 10, rel=1e-3)
    assert results["poly_noise"] == 0


def test_parts_and_repeats_are_left_out():
    names = ["frequency", "onoise_spectrum", "inoise_spectrum", "onoise_rsourcep",
             "onoise_n.xdut.xcore.x0.nsg13_lv_nmos", "onoise_n.xdut.xcore.x0.nsg13_lv_nmos_flicker",
             "onoise_n.xdut.xcore.x0.nsg13_lv_nmos_flicker#2", "onoise_n.xdut.xbuf.xrsp.nr1",
             "onoise_n.xdut.xbuf.xrsp.nr1_body thermal noise", "onoise_r.xdut.xlap.r1"]
    assert noiseshare.device_paths(names) == {
        "onoise_rsourcep": ["rsourcep"],
        "onoise_n.xdut.xcore.x0.nsg13_lv_nmos": ["xdut", "xcore", "x0"],
        "onoise_n.xdut.xbuf.xrsp.nr1": ["xdut", "xbuf", "xrsp"],
        "onoise_r.xdut.xlap.r1": ["xdut", "xlap"],
    }


def test_extracted_pair_either_way_round():
    netlist = noiseshare.Netlist()
    netlist.read(""".subckt skirl_core sp sn dp dn gp gn vb vss
X17 sn gn dn vss sg13_lv_nmos w=6u l=0.2u
X26 dp gp sp vss sg13_lv_nmos w=6u l=0.2u
X5 vbr dv vdd vdd sg13_lv_pmos w=2u l=1u
X4 gn vb vss rhigh l=4u w=0.5u
.ends skirl_core
.subckt skirl sp sn dp dn vss
xcore sp sn dp dn gp gn vb vss skirl_core
.ends skirl
xdut sp sn dp dn 0 skirl
""")
    for name, expected in (("x17", "pair"), ("x26", "pair"), ("x5", "core_bias"), ("x4", "gate_feeds")):
        kind, nets, chain = netlist.device(["xdut", "xcore", name])
        assert noiseshare.group(kind, nets, chain, name) == expected
    with pytest.raises(ValueError, match="no instance xdut.xcore.x99"):
        netlist.device(["xdut", "xcore", "x99"])


def test_extracted_macro_by_nets_alone():
    netlist = noiseshare.Netlist()
    netlist.read(""".subckt skirl_macro sp sn dp dn outp outn vdd vss
X0 dn n1 sn vss sg13_lv_nmos w=6u l=0.2u
X1 sp vss vss rsil l=31u w=0.5u
X2 n1 n2 vss rhigh l=4u w=0.5u
X3 vdd n3 outp vss sg13_lv_nmos w=10u l=0.13u
X4 outp n4 vss vss sg13_lv_nmos w=4.75u l=0.5u
X5 dp n3 vss rppd l=0.27u w=4u
X6 vdd n5 vss rsil l=35.5u w=0.5u
X7 n5 dp vss rppd l=0.92u w=2u
X8 n4 n6 vss rhigh l=30u w=0.5u
X9 n7 n8 vss rsil l=31u w=0.5u
X10 dp vss cap_cmim w=18.6u l=18.6u
X11 dn n4 cap_cmim w=4u l=4u
X12 n1 sp cap_cmim w=28u l=28u
X13 n2 n2 vdd vdd sg13_lv_pmos w=8u l=1u
C0 dp vss 1f
.ends skirl_macro
.subckt skirl_coil a b
l1 a mid 1n
r1 mid b 1
.ends skirl_coil
.subckt skirl inp outp vdd vss
xlap inp lsp skirl_coil
xltp vdd ldp skirl_coil
rleadsp lsp sp 0.1
xmacro sp sn dp dn outp outn vdd vss skirl_macro
.ends skirl
xdut inp outp vdd 0 skirl
""")
    expected = {"x0": "pair", "x1": "r1", "x2": "gate_feeds", "x3": "followers", "x4": "sinks", "x5": "stoppers",
                "x6": "damping", "x7": "damping", "x8": "stoppers", "x9": "core_bias", "x10": "tank_caps",
                "x11": "other", "x12": "core_caps", "x13": "core_bias", "c0": "other"}
    body = netlist.subcircuits["skirl_macro"]
    for name, group in expected.items():
        kind, nets, chain = netlist.device(["xdut", "xmacro", name])
        assert noiseshare.group(kind, nets, chain, name, body) == group, name
    for path, group in ((["xdut", "xlap"], "input_coils"), (["xdut", "xltp"], "tank_coils"),
                        (["xdut", "rleadsp"], "leads")):
        kind, nets, chain = netlist.device(path)
        assert noiseshare.group(kind, nets, chain, path[-1]) == group, path


def test_names_listed_twice():
    header = ("Title: t\nDate: d\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
              "No. Variables: 3\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n"
              "\t1\tonoise_a\tnoise\n\t2\tonoise_a\tnoise\nValues:\n 0\t1e9\n\t1e-9\n\t2e-9\n")
    with pytest.raises(rawfile.RawFileError, match="listed twice"):
        rawfile.read_plot(header.encode(), 0, "case")
    plot, _ = rawfile.read_plot(header.encode(), 0, "case", duplicates=True)
    assert plot.vector("onoise_a")[0] == pytest.approx(1e-9)
    assert plot.vector("onoise_a#2")[0] == pytest.approx(2e-9)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        noiseshare.shares(tmp_path / "noise.raw", [CASES / "noise_shares.cir"])


def test_truncated_raw_file_fails(ngspice, tmp_path):
    folder = ngspice("noise_shares.cir", "noise.raw")
    data = (folder / "noise.raw").read_bytes()
    (folder / "noise.raw").write_bytes(data[: len(data) // 2])
    with pytest.raises(rawfile.RawFileError):
        shares_of(folder, "noise_shares.cir")


def test_command_fails_without_output(module, tmp_path):
    done = module("skirl.noiseshare", str(tmp_path / "noise.raw"), "--netlists", str(CASES / "noise_shares.cir"))
    assert done.returncode != 0
    assert "noiseshare:" in done.stderr
