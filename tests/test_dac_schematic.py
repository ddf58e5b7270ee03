import re
import subprocess
import sys
from pathlib import Path

import pytest

from kavit import spice
from kavit.layout import amux, clock_buffer, dac_core, driver_strip, load, subdac
from shared import schematic_pins

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "kavit_dac.sch"
SYMBOL = ROOT / "xschem" / "kavit_dac.sym"
CORE_SCHEMATIC = ROOT / "xschem" / "kavit_dac_core.sch"
CORE_SYMBOL = ROOT / "xschem" / "kavit_dac_core.sym"
BUS_PIN = re.compile(r"^C \{(?:ipin|opin|iopin)\.sym\}.*\blab=([\w\[\]:]+)\}", re.M)
SYMBOL_PIN = re.compile(r"^B 5 .*\{name=([\w\[\]:]+) ", re.M)

# PORTS
PINS = ("AVDD", "DVDD", "VSS", "IREF", "CK", "DA_T[6:0]", "DA_B[2:0]", "DB_T[6:0]", "DB_B[2:0]", "OUTP", "OUTN")


def expand(pin):
    match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", pin)
    if not match:
        return [pin]
    name, high, low = match.group(1), int(match.group(2)), int(match.group(3))
    return [f"{name}[{bit}]" for bit in range(high, low - 1, -1)]


PORTS = tuple(bit for pin in PINS for bit in expand(pin))
DATA = tuple(port for port in PORTS if port.startswith(("DA_", "DB_")))

# Data bit of each cell, the same for both sub-DACs
BITS = {f"8_{k}": f"T[{k}]" for k in range(7)} | {"4": "B[2]", "2": "B[1]", "1": "B[0]"}
WEIGHTS = dict(subdac.ROW)

# OPERATING POINT
UNITS = 63
FULL_SCALE_V = 0.2      # a sub-DAC's 1 mA into 200 ohm
IREF_A = 2 * 1e-3 / UNITS

# Half the change that losing the weight-1 cell makes (3.2 mV), so that a missing cell of any weight
# or a cell on the wrong line lands outside. The schematic read 199.83 mV at code 63 and every
# one-cell code within 0.2 mV of its ideal value at tt
TOLERANCE_V = 1.5e-3


def node(port):
    """The deck's node for a block port: DA_T[6] is da_t6."""
    return re.sub(r"[\[\]]", "", port).lower()


def case(name, clock, a_cells, b_cells):
    """A named operating point: CK high or low and the cells of A and of B whose data bit is 1."""
    return name, clock, frozenset(a_cells), frozenset(b_cells)


def expected(clock, a_cells, b_cells):
    """OUTP - OUTN when the sub-DAC on the output steers its set cells to N and the rest to P."""
    cells = a_cells if clock else b_cells
    steered = sum(WEIGHTS[cell] for cell in cells)
    return FULL_SCALE_V * (2 * steered - UNITS) / UNITS


ALL = frozenset(WEIGHTS)
NONE = frozenset()
CASES = [case("a_full", True, ALL, NONE), case("a_zero", True, NONE, ALL),
         case("b_full", False, NONE, ALL), case("b_zero", False, ALL, NONE)]
# One cell of the sub-DAC on the output, the other sub-DAC at the opposite code
CASES += [case(f"a_cell{cell}", True, {cell}, ALL) for cell in WEIGHTS]
CASES += [case(f"b_cell{cell}", False, ALL, {cell}) for cell in WEIGHTS]
NAMES = [name for name, *_ in CASES]


def deck(netlist_path, cases, corner="tt"):
    """One ngspice deck that solves an operating point for each case and prints OUTP - OUTN under its name."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise spice.SpiceError(f"no netlist {netlist_path}")
    text = netlist_path.read_text().replace("\n+ ", " ")
    header = re.search(r"^\.subckt kavit_dac (.*)$", text, re.M)
    if not header:
        raise spice.SpiceError(f"{netlist_path} holds no .subckt kavit_dac")
    if tuple(header.group(1).split()) != PORTS:
        raise spice.SpiceError(f"{netlist_path}: kavit_dac's ports are {header.group(1)}, not the block's order")
    process, vdd, temperature = spice.corner(corner)

    lines = ["kavit_dac schematic: operating points through both sub-DACs and the AMUX",
             spice.library_line(process), f".include {netlist_path.resolve()}", f".temp {temperature}",
             f"Vavdd avdd 0 {vdd}", f"Vdvdd dvdd 0 {vdd}", f"Iref avdd iref {IREF_A}", "Vck ck 0 0"]
    lines += [f"V{node(port)} {node(port)} 0 0" for port in DATA]
    nodes = {"AVDD": "avdd", "DVDD": "dvdd", "VSS": "0", "IREF": "iref", "CK": "ck", "OUTP": "outp", "OUTN": "outn"}
    lines.append("Xdac " + " ".join(nodes.get(port, node(port)) for port in PORTS) + " kavit_dac")

    lines += [".control", "set num_threads=1"]
    for name, clock, a_cells, b_cells in cases:
        lines.append(f"alter vck dc = {vdd if clock else 0}")
        for side, cells in (("A", a_cells), ("B", b_cells)):
            for cell, bit in BITS.items():
                lines.append(f"alter v{node(f'D{side}_{bit}')} dc = {vdd if cell in cells else 0}")
        lines += ["op", f"let {name} = v(outp) - v(outn)", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def assert_output(name, value, target):
    assert abs(value - target) <= TOLERANCE_V, f"{name}: OUTP - OUTN {value * 1e3:.2f} mV, expected {target * 1e3:.2f} mV"


@pytest.fixture(scope="module")
def netlisted(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "kavit_dac.spice"
    subprocess.run([sys.executable, "-m", "kavit.netlist", str(SCHEMATIC), str(path)], cwd=ROOT, check=True)
    return path


@pytest.fixture(scope="module")
def points(netlisted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("op")
    return spice.run(deck(netlisted, CASES), folder, expect=NAMES)


# PORTS
def test_schematic_pins_are_the_block_ports_in_order():
    assert BUS_PIN.findall(SCHEMATIC.read_text()) == list(PINS)


def test_symbol_carries_the_block_ports_in_order():
    assert SYMBOL_PIN.findall(SYMBOL.read_text()) == list(PINS)


def test_top_subckt_line_is_the_port_order(netlisted):
    lines = netlisted.read_text().replace("\n+ ", " ").splitlines()
    [header] = [line for line in lines if line.startswith(".subckt kavit_dac ")]
    assert header == ".subckt kavit_dac " + " ".join(PORTS)
    assert PORTS[5:12] == tuple(f"DA_T[{bit}]" for bit in range(6, -1, -1))


def prerequisites(target):
    """The files a rule of the Makefile lists for target, continuation lines joined."""
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    match = re.search(rf"^\$\(BUILD\)/{re.escape(target)}:(.*)$", text, re.M)
    assert match, f"the Makefile has no rule for {target}"
    return set(match.group(1).split())


def test_makefile_lists_every_schematic_and_symbol_the_netlist_reads(netlisted):
    read = set(re.findall(r"^\*\* s(?:ym|ch)_path: .*/(xschem/\S+)$", netlisted.read_text(), re.M))
    read.discard("xschem/kavit_dac.sch")
    assert read and read <= prerequisites("netlist/kavit_dac.spice"), read - prerequisites("netlist/kavit_dac.spice")


def test_core_symbol_carries_the_core_ports():
    assert SYMBOL_PIN.findall(CORE_SYMBOL.read_text()) == schematic_pins(CORE_SCHEMATIC) == list(dac_core.PORTS)


# CONNECTIVITY
def top_instances(netlisted):
    text = netlisted.read_text().replace("\n+ ", " ")
    body = text.split(".subckt kavit_dac ", 1)[1].split(".ends", 1)[0]
    return {parts[0]: parts[1:] for parts in (line.split() for line in body.splitlines()[1:])
            if parts and parts[0][0] in "xX"}


def strip_nets(side):
    return ([f"D{side}_{BITS[cell]}" for cell in driver_strip.CELLS]
            + [f"{side}{cell}_{gate}" for cell in driver_strip.CELLS for gate in ("GP", "GN")]
            + ["DVDD", "VSS", driver_strip.NAME])


def test_every_cell_on_its_nets(netlisted):
    instances = top_instances(netlisted)
    assert instances == {
        "xcore": list(dac_core.PORTS) + [dac_core.NAME],
        "XA": strip_nets("A"),
        "XB": strip_nets("B"),
        "xamux": list(amux.PORTS) + [amux.NAME],
        "xbuffer": list(clock_buffer.PORTS) + [clock_buffer.NAME],
        "xload": list(load.PORTS) + [load.NAME],
    }


def test_strips_and_buffer_on_dvdd_core_and_loads_on_avdd(netlisted):
    instances = top_instances(netlisted)
    for name in ("XA", "XB", "xbuffer"):
        assert "DVDD" in instances[name] and "AVDD" not in instances[name], name
    for name in ("xcore", "xload"):
        assert "AVDD" in instances[name] and "DVDD" not in instances[name], name


# OPERATING POINTS
@pytest.mark.parametrize("name", ["a_full", "b_full"])
def test_full_code_gives_plus_full_scale(points, name):
    assert_output(name, points[name], FULL_SCALE_V)


@pytest.mark.parametrize("name", ["a_zero", "b_zero"])
def test_code_zero_gives_minus_full_scale(points, name):
    assert_output(name, points[name], -FULL_SCALE_V)


@pytest.mark.parametrize("name, clock, a_cells, b_cells", [item for item in CASES if "_cell" in item[0]],
                         ids=[name for name in NAMES if "_cell" in name])
def test_each_data_bit_steers_its_own_weight(points, name, clock, a_cells, b_cells):
    assert_output(name, points[name.lower()], expected(clock, a_cells, b_cells))


def test_clock_low_hands_the_output_to_b(points):
    # The same codes on both sub-DACs give opposite outputs in the two clock states
    assert points["a_full"] == pytest.approx(-points["b_zero"], abs=TOLERANCE_V)
    assert points["b_full"] > FULL_SCALE_V / 2 and points["b_zero"] < -FULL_SCALE_V / 2


# CHECK AND DECK
@pytest.mark.parametrize("offset", [TOLERANCE_V + 1e-5, -TOLERANCE_V - 1e-5])
def test_output_just_past_the_tolerance_fails(offset):
    with pytest.raises(AssertionError, match="a_full: OUTP - OUTN"):
        assert_output("a_full", FULL_SCALE_V + offset, FULL_SCALE_V)


@pytest.mark.parametrize("offset", [TOLERANCE_V - 1e-5, -TOLERANCE_V + 1e-5])
def test_output_just_inside_the_tolerance_passes(offset):
    assert_output("a_full", FULL_SCALE_V + offset, FULL_SCALE_V)


def test_expected_output_by_hand():
    assert expected(True, ALL, NONE) == pytest.approx(0.2)
    assert expected(False, ALL, NONE) == pytest.approx(-0.2)
    assert expected(True, {"8_3"}, ALL) == pytest.approx(0.2 * (16 - 63) / 63)
    assert expected(False, ALL, {"1"}) == pytest.approx(0.2 * (2 - 63) / 63)


def test_deck_needs_the_netlist(tmp_path):
    with pytest.raises(spice.SpiceError, match="no netlist"):
        deck(tmp_path / "absent.spice", CASES)


def test_deck_needs_the_block(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt kavit_amux " + " ".join(amux.PORTS) + "\n.ends\n")
    with pytest.raises(spice.SpiceError, match="holds no .subckt kavit_dac"):
        deck(other, CASES)


def test_deck_refuses_ports_out_of_order(tmp_path):
    swapped = list(PORTS)
    swapped[-2:] = swapped[-1], swapped[-2]
    other = tmp_path / "swapped.spice"
    other.write_text(".subckt kavit_dac " + " ".join(swapped) + "\n.ends\n")
    with pytest.raises(spice.SpiceError, match="not the block's order"):
        deck(other, CASES)


def test_deck_refuses_an_unknown_corner(netlisted):
    with pytest.raises(ValueError, match="unknown corner"):
        deck(netlisted, CASES, corner="nokit")
