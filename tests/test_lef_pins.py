import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
MACRO_LEF = ROOT / "build" / "skirl_macro.lef"
TECH_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
MACRO = "skirl_macro"
SUPPLIES = ("vdd", "vss")
SUPPLY_LAYER = "TopMetal2"
SUPPLY_WIDTH = 8.0
DBU_PER_UM = 1000

READ_PINS = """
foreach path {%s} {
    read_lef $path
}
foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
        if {[$master getName] ne "%s"} continue
        puts "size [$master getWidth] [$master getHeight] [join [$master getOrigin]]"
        foreach terminal [$master getMTerms] {
            puts "pin [$terminal getName] [$terminal getSigType] [$terminal getIoType]"
            foreach mpin [$terminal getMPins] {
                foreach box [$mpin getGeometry] {
                    set layer [[$box getTechLayer] getName]
                    puts "port [$terminal getName] $layer [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
                }
            }
        }
    }
}
"""


def readme_pins(path=README):
    """Direction and use of each pin, as the README's pin table gives them."""
    section = re.search(r"(?ms)^## Pins\n(.*?)^## ", path.read_text())
    assert section, f"{path} has no section Pins"
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in section.group(1).splitlines() if line.startswith("|")]
    header = rows[0]
    assert {"Pin", "Direction", "Use"} <= set(header), f"the pin table's header is {header}"
    pin, direction, use = (header.index(name) for name in ("Pin", "Direction", "Use"))
    table = {}
    for cells in rows[2:]:
        for name in cells[pin].split(","):
            table[name.strip()] = (cells[use].upper(), cells[direction].upper())
    return table


def read_lef(path, folder):
    """What the OpenROAD script prints of the macro, read with the kit's tech LEF."""
    program = shutil.which("openroad") or "/usr/local/bin/openroad"
    if not os.access(program, os.X_OK):
        pytest.fail("openroad is not on PATH nor at /usr/local/bin/openroad")
    for lef in (TECH_LEF, path):
        if not lef.is_file():
            pytest.fail(f"{lef} is missing; make lef writes the macro's")
    script = folder / "read_pins.tcl"
    script.write_text(READ_PINS % (f"{{{TECH_LEF}}} {{{path}}}", MACRO))
    done = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(script)],
                          cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    if done.returncode != 0 or not re.search(r"(?m)^pin ", done.stdout):
        pytest.fail(f"openroad read no pins of {MACRO} from {path} (status {done.returncode}):\n"
                    f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def lef_pins(path, folder):
    """Signal type and direction of each pin of the macro, as OpenROAD reads the kit's tech LEF and the LEF given."""
    return {name: (signal, direction) for name, signal, direction in
            re.findall(r"(?m)^pin (\S+) (\S+) (\S+)$", read_lef(path, folder))}


def lef_ports(path, folder):
    """The macro's outline and each pin's port boxes, layer and corners, in database units."""
    text = read_lef(path, folder)
    # the ports keep the LEF's own coordinates, which the origin shifts from the outline
    width, height, x, y = map(int, re.search(r"(?m)^size (\d+) (\d+) (-?\d+) (-?\d+)$", text).groups())
    ports = {}
    for name, layer, *corners in re.findall(r"(?m)^port (\S+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text):
        ports.setdefault(name, []).append((layer, *map(int, corners)))
    return (-x, -y, width - x, height - y), ports


def supply_faults(outline, ports, layer=SUPPLY_LAYER, width=SUPPLY_WIDTH * DBU_PER_UM):
    """What keeps a grid from strapping each supply: a stripe of the layer across the macro and a column of it up
    to the north edge, each at least the width given."""
    west, _, east, north = outline
    faults = []
    for name in SUPPLIES:
        boxes = [(x1, y1, x2, y2) for box_layer, x1, y1, x2, y2 in ports.get(name, []) if box_layer == layer
                 and min(x2 - x1, y2 - y1) >= width]
        if not any(x1 <= west and x2 >= east for x1, _, x2, _ in boxes):
            faults.append(f"{name} has no {layer} stripe across the macro")
        if not any(y2 >= north for _, _, _, y2 in boxes):
            faults.append(f"{name} has no {layer} column to the north edge")
    return faults


def mismatches(expected, found):
    names = sorted(set(expected) | set(found))
    return {name: (expected.get(name), found.get(name)) for name in names if expected.get(name) != found.get(name)}


def hand_lef(path, pins, dropped=()):
    """A macro with one Metal2 square a pin, each written with the use and direction given."""
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {MACRO}", "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;", f"  SIZE {2 * len(pins) + 2} BY 4 ;"]
    for number, (name, (use, direction)) in enumerate(pins.items()):
        lines.append(f"  PIN {name}")
        if "direction" not in dropped:
            lines.append(f"    DIRECTION {direction} ;")
        if "use" not in dropped:
            lines.append(f"    USE {use} ;")
        lines += ["    PORT", "      LAYER Metal2 ;", f"        RECT {2 * number + 1} 1 {2 * number + 2} 2 ;", "    END",
                  f"  END {name}"]
    lines += [f"END {MACRO}", "END LIBRARY"]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def expected():
    return readme_pins()


def test_readme_gives_every_pin(expected):
    assert len(expected) == 15
    assert expected["vdd"] == ("POWER", "INOUT") and expected["vss"] == ("GROUND", "INOUT")


def test_macro_lef_pins_as_the_readme_gives(tmp_path, expected):
    assert mismatches(expected, lef_pins(MACRO_LEF, tmp_path)) == {}


def test_macro_supplies_for_a_grid(tmp_path):
    assert supply_faults(*lef_ports(MACRO_LEF, tmp_path)) == []


# the check on written abstracts

def test_hand_lef_as_the_table_passes(tmp_path, expected):
    assert mismatches(expected, lef_pins(hand_lef(tmp_path / "hand.lef", expected), tmp_path)) == {}


def test_supply_written_as_signal_fails(tmp_path, expected):
    pins = expected | {"vdd": ("SIGNAL", "INOUT")}
    found = lef_pins(hand_lef(tmp_path / "hand.lef", pins), tmp_path)
    assert mismatches(expected, found) == {"vdd": (("POWER", "INOUT"), ("SIGNAL", "INOUT"))}


def test_swapped_directions_fail(tmp_path, expected):
    pins = expected | {"outp": ("ANALOG", "INPUT"), "iref": ("ANALOG", "OUTPUT")}
    found = lef_pins(hand_lef(tmp_path / "hand.lef", pins), tmp_path)
    assert set(mismatches(expected, found)) == {"outp", "iref"}


def test_missing_pin_fails(tmp_path, expected):
    pins = {name: types for name, types in expected.items() if name != "lowgain"}
    found = lef_pins(hand_lef(tmp_path / "hand.lef", pins), tmp_path)
    assert mismatches(expected, found) == {"lowgain": (("SIGNAL", "INPUT"), None)}


def test_pins_without_direction_and_use_read_as_signal_inputs(tmp_path, expected):
    found = lef_pins(hand_lef(tmp_path / "hand.lef", expected, dropped=("direction", "use")), tmp_path)
    assert set(found.values()) == {("SIGNAL", "INPUT")}
    assert set(mismatches(expected, found)) == set(expected) - {"trim3", "trim2", "trim1", "trim0", "pwrdn", "lowgain"}


def test_small_supply_ports_fail(tmp_path, expected):
    faults = supply_faults(*lef_ports(hand_lef(tmp_path / "hand.lef", expected), tmp_path))
    assert faults == [f"{name} has no TopMetal2 {kind}" for name in ("vdd", "vss")
                      for kind in ("stripe across the macro", "column to the north edge")]
