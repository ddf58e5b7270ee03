import re
import shlex
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kavit import pdk
from kavit.check import guard_ring
from kavit.layout import CELLS, amux, clock_buffer, dac, dac_core, driver_strip, load
from kavit.netlist import netlist
from shared import labels, patched_module, read_back, says_test_bug, trace_net, under

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "kavit_dac.sch"
CONFIG = ROOT / "signoff" / "kavit_dac.toml"
MAKEFILE = ROOT / "Makefile"
PATCH = ROOT / "tests" / "faults" / "nwell_ring_gap.patch"
DVDD_CELLS = (driver_strip.NAME, "kavit_switch_driver", clock_buffer.NAME)
ANALOG = (dac_core.NAME, amux.NAME, load.NAME)

CONDUCTORS = {"li": pdk.LI, "met1": pdk.MET1, "met2": pdk.MET2, "met3": pdk.MET3}
CUTS = [(pdk.MCON, "li", "met1"), (pdk.VIA1, "met1", "met2"), (pdk.VIA2, "met2", "met3")]
LABEL_LAYERS = {pdk.MET1_LABEL: "met1", pdk.MET2_LABEL: "met2", pdk.MET3_LABEL: "met3"}
EDGE = 1000  # nm, the farthest a pin's label may sit from its edge
BUS_PIN = re.compile(r"^C \{(?:ipin|opin|iopin)\.sym\}.*\blab=([^\s}]+)", re.M)


class Block:
    """A written block: its conductors and cuts at every depth, its own shapes, labels and placements."""

    def __init__(self, path):
        self.path = path
        self.layout, self.top = read_back(path)
        merged = lambda layer: db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer))).merged()
        self.layers = {key: merged(layer) for key, layer in CONDUCTORS.items()}
        self.cuts = [(merged(layer), lower, upper) for layer, lower, upper in CUTS]
        self.own = {key: db.Region(self.top.shapes(self.layout.layer(*layer))).merged()
                    for key, layer in CONDUCTORS.items()}
        self.own_cuts = [(db.Region(self.top.shapes(self.layout.layer(*layer))), lower, upper)
                         for layer, lower, upper in CUTS]
        self.texts = []
        for layer, conductor in LABEL_LAYERS.items():
            for shape in self.top.shapes(self.layout.layer(*layer)).each():
                if shape.is_text():
                    self.texts.append((shape.text.string, conductor, shape.text.trans.disp))
        self.outline = db.Region(self.top.shapes(self.layout.layer(*pdk.BOUNDARY))).bbox()
        self.placed = {}
        for instance in self.top.each_inst():
            self.placed.setdefault(instance.cell.name, []).append(instance)
        self.nets = {}

    def at_edge(self, port):
        """(text, conductor, point) of the port's labels."""
        return [text for text in self.texts if text[0] == port]

    def net(self, port):
        if port not in self.nets:
            seeds = {}
            for _, conductor, point in self.at_edge(port):
                seeds.setdefault(conductor, []).append(point)
            self.nets[port] = trace_net(self.layers, self.cuts, seeds)
        return self.nets[port]

    def box(self, name):
        boxes = [instance.bbox() for instance in self.placed[name]]
        assert len(boxes) == 1, name
        return boxes[0]

    def analog(self):
        region = db.Box()
        for name in ANALOG:
            region += self.box(name)
        return region

    def axis(self):
        core = self.box(dac_core.NAME)
        return (core.bottom + core.top) // 2

    def own_route(self, conductor, point, window):
        """The block's own metal of one net inside window, traced through its own cuts from point."""
        layers = {key: region & db.Region(window) for key, region in self.own.items()}
        return trace_net(layers, self.own_cuts, {conductor: [point]})


def um(box):
    return tuple(value / 1000 for value in (box.left, box.bottom, box.right, box.top))


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    return Block(dac.write(tmp_path_factory.mktemp("dac") / "kavit_dac.gds"))


# PORTS
def expand(pin):
    """DA_T[6:0] as DA_T[6] ... DA_T[0]; a plain name as itself."""
    match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", pin)
    if not match:
        return [pin]
    name, high, low = match.group(1), int(match.group(2)), int(match.group(3))
    step = -1 if high >= low else 1
    return [f"{name}[{bit}]" for bit in range(high, low + step, step)]


def test_expand_reads_buses_both_ways():
    assert expand("DA_T[2:0]") == ["DA_T[2]", "DA_T[1]", "DA_T[0]"]
    assert expand("X[0:1]") == ["X[0]", "X[1]"]
    assert expand("CK") == ["CK"]


def test_schematic_pins_are_the_ports_in_order():
    pins = [bit for pin in BUS_PIN.findall(SCHEMATIC.read_text()) for bit in expand(pin)]
    assert pins == list(dac.PORTS)


def test_netlist_subckt_follows_the_port_order(tmp_path):
    if not shutil.which("xschem"):
        pytest.fail("xschem is not on PATH")
    text = netlist(SCHEMATIC, tmp_path / "kavit_dac.spice").read_text().replace("\n+", " ")
    line = re.search(r"^\.subckt kavit_dac (.*)$", text, re.M).group(1).split()
    assert line == list(dac.PORTS)


def test_data_pins_follow_the_drivers():
    assert dac.data_pin("A", "8_0") == "DA_T[0]"
    assert dac.data_pin("B", "8_6") == "DB_T[6]"
    assert [dac.data_pin("A", cell) for cell in ("4", "2", "1")] == ["DA_B[2]", "DA_B[1]", "DA_B[0]"]
    with pytest.raises(KeyError):
        dac.data_pin("A", "16")


def test_every_port_labelled_on_its_own_metal(block):
    assert sorted({text for text, _, _ in block.texts}) == sorted(dac.PORTS)
    for text, conductor, point in block.texts:
        assert not under(block.own[conductor], point).is_empty(), text


@pytest.mark.parametrize("port", dac.PORTS)
def test_pins_sit_on_the_block_edges(block, port):
    box = block.outline
    if port.startswith("DA_") or port in ("CK", "VSS"):
        side = "bottom"
    elif port.startswith("DB_"):
        side = "top"
    elif port in ("OUTP", "OUTN", "AVDD"):
        side = "right"
    else:
        side = "left"
    distance = {"bottom": lambda point: point.y - box.bottom, "top": lambda point: box.top - point.y,
                "left": lambda point: point.x - box.left, "right": lambda point: box.right - point.x}[side]
    assert any(0 <= distance(point) < EDGE for _, _, point in block.at_edge(port)), (port, side)


def test_data_pins_of_a_and_b_mirror_each_other(block):
    axis = block.axis()
    for cell in dac.CELLS:
        (_, _, low), = block.at_edge(dac.data_pin("A", cell))
        (_, _, high), = block.at_edge(dac.data_pin("B", cell))
        assert (low.x, low.y + high.y) == (high.x, 2 * axis), cell


def test_no_two_port_nets_are_joined(block):
    nets = {port: block.net(port) for port in dac.PORTS}
    for port, net in nets.items():
        assert not net["met1"].is_empty() or not net["met2"].is_empty() or not net["met3"].is_empty(), port
        for other, other_net in nets.items():
            if other <= port:
                continue
            for conductor, region in net.items():
                assert (region & other_net[conductor]).is_empty(), f"{port} and {other} share {conductor}"


# LINES AND PHASES
def window_between(block, left, right):
    return db.Box(left, block.outline.bottom, right, block.outline.top)


def line_routes(block):
    core, mux = block.box(dac_core.NAME), block.box(amux.NAME)
    window = window_between(block, core.right, mux.left)
    core_cell = block.layout.cell(dac_core.NAME)
    instance, = block.placed[dac_core.NAME]
    found = {}
    for line in ("A_P", "A_N", "B_P", "B_N"):
        point = instance.trans * db.Point(labels(block.layout, core_cell, pdk.MET3_LABEL)[line])
        found[line] = block.own_route("met3", db.Point(core.right + 50, point.y), window)
    return found


def test_line_routes_mirror_each_other_with_equal_metal(block):
    routes = line_routes(block)
    mirror = db.Trans(db.Trans.M0, 0, 2 * block.axis())
    for line in ("P", "N"):
        a, b = routes[f"A_{line}"], routes[f"B_{line}"]
        for conductor in ("met2", "met3"):
            assert not a[conductor].is_empty(), (line, conductor)
            assert (a[conductor].transformed(mirror) ^ b[conductor]).is_empty(), (line, conductor)
            assert a[conductor].area() == b[conductor].area() and a[conductor].perimeter() == b[conductor].perimeter()
        assert a["met3"].bbox().top < block.axis() < b["met3"].bbox().bottom, line
        assert a["li"].is_empty() and a["met1"].is_empty(), line


def test_line_routes_carry_a_milliampere(block):
    densities = {"met2": amux.MET2_CURRENT_DENSITY, "met3": amux.MET3_CURRENT_DENSITY}
    for line, route in line_routes(block).items():
        for conductor, density in densities.items():
            narrowest = round(dac.LINE_CURRENT / density / pdk.DBU)
            assert route[conductor].width_check(narrowest).is_empty(), (line, conductor)
        window = route["met2"].bbox() & route["met3"].bbox()
        cuts = block.own_cuts[2][0] & db.Region(window) & route["met2"] & route["met3"]
        assert cuts.count() * amux.VIA2_CURRENT >= dac.LINE_CURRENT, line


def phase_routes(block):
    mux, buffer = block.box(amux.NAME), block.box(clock_buffer.NAME)
    window = db.Box(mux.left, buffer.top, mux.right, mux.bottom)
    mux_cell = block.layout.cell(amux.NAME)
    instance, = block.placed[amux.NAME]
    found = {}
    for phase in ("PHA", "PHB"):
        point = instance.trans * db.Point(labels(block.layout, mux_cell, pdk.MET3_LABEL)[phase])
        found[phase] = block.own_route("met3", db.Point(point.x, mux.bottom - 50), window)
    return found


def test_phase_routes_carry_the_same_metal_on_each_layer(block):
    routes = phase_routes(block)
    for conductor in CONDUCTORS:
        a, b = routes["PHA"][conductor], routes["PHB"][conductor]
        assert a.area() == b.area() and a.perimeter() == b.perimeter(), conductor
    for phase, route in routes.items():
        assert not route["met2"].is_empty() and not route["met3"].is_empty(), phase
        assert route["met3"].bbox().height() > 10 * route["met3"].bbox().width(), phase


def test_phase_routes_run_side_by_side_as_mirror_images(block):
    routes = phase_routes(block)
    a, b = routes["PHA"]["met3"].bbox(), routes["PHB"]["met3"].bbox()
    assert (a.bottom, a.top) == (b.bottom, b.top)
    gap = b.left - a.right if a.right < b.left else a.left - b.right
    assert 0 < gap <= 2 * round(pdk.MET3_SPACE / pdk.DBU)
    middle = (a.left + b.right) // 2 if a.right < b.left else (b.left + a.right) // 2
    mirror = db.Trans(db.Trans.M90, 2 * middle, 0)
    for conductor in ("met2", "met3"):
        assert (routes["PHA"][conductor].transformed(mirror) ^ routes["PHB"][conductor]).is_empty(), conductor


# FLOORPLAN
def test_core_amux_and_loads_share_the_axis(block):
    axis = block.axis()
    for name in (amux.NAME, load.NAME):
        box = block.box(name)
        assert box.bottom + box.top == 2 * axis, name
    assert block.box(amux.NAME).left >= block.box(dac_core.NAME).right
    assert block.box(load.NAME).left >= block.box(amux.NAME).right


def test_strips_mirror_each_other_about_the_axis(block):
    strips = block.placed[driver_strip.NAME]
    assert len(strips) == 2
    below, above = sorted(strips, key=lambda instance: instance.bbox().bottom)
    assert not below.trans.is_mirror() and above.trans.is_mirror()
    assert below.bbox().bottom + above.bbox().top == 2 * block.axis()
    assert below.bbox().top < block.box(dac_core.NAME).bottom and above.bbox().bottom > block.box(dac_core.NAME).top


def test_strips_and_buffer_lie_outside_the_nwell_ring(block):
    well = db.Region(block.top.shapes(block.layout.layer(*pdk.NWELL))).merged()
    assert well.count() == 1
    ring = well.bbox()
    assert ring.contains(block.analog().p1) and ring.contains(block.analog().p2)
    for name in (driver_strip.NAME, clock_buffer.NAME):
        for instance in block.placed[name]:
            assert not instance.bbox().overlaps(ring), name


def test_the_analog_part_holds_no_dvdd_cell(block):
    for name in ANALOG:
        cell = block.layout.cell(name)
        names = {block.layout.cell(index).name for index in cell.called_cells()}
        assert not names & set(DVDD_CELLS), name


# RINGS
def test_nwell_ring_passes_the_ring_check(block):
    result = guard_ring.check(block.path, dac.NAME, "nwell", "AVDD", um(block.analog()), DVDD_CELLS)
    assert result.ok, result.failed
    drivers = 2 + 2 * len(dac.CELLS) + 1
    assert any(text.startswith("dvdd: instances") and f"found: {drivers}," in text for text in result.passed)


def test_ptap_ring_passes_the_ring_check(block):
    result = guard_ring.check(block.path, dac.NAME, "ptap", "VSS", um(block.analog()))
    assert result.ok, result.failed


def test_nwell_ring_check_fails_when_a_cell_inside_is_named_dvdd(block):
    result = guard_ring.check(block.path, dac.NAME, "nwell", "AVDD", um(block.analog()), ("kavit_switch_pair_w8",))
    assert any(text.startswith("dvdd: kavit_switch_pair_w8") for text in result.failed)


def test_ring_check_command_takes_a_negative_box_after_a_space(block):
    around = ",".join(f"{value:g}" for value in um(block.analog()))
    assert around.startswith("-")
    assert guard_ring.main([str(block.path), "--cell", dac.NAME, "--kind", "ptap", "--net", "VSS",
                            "--around", around]) == 0


def test_ring_check_command_takes_a_negative_box_after_an_equals_sign(block):
    around = ",".join(f"{value:g}" for value in um(block.analog()))
    assert guard_ring.main([str(block.path), "--cell", dac.NAME, "--kind", "ptap", "--net", "VSS",
                            f"--around={around}"]) == 0


def fault():
    config = tomllib.loads(CONFIG.read_text())
    found, = [entry for entry in config["fault"] if entry["name"] == "nwell_ring_gap"]
    return found


def options(words):
    """{option: value} of a command line that writes --name value or --name=value."""
    found, index = {}, 0
    while index < len(words):
        word = words[index]
        if "=" in word:
            name, value = word.split("=", 1)
            found[name] = value
        else:
            found[word] = words[index + 1]
            index += 1
        index += 1
    return found


def test_options_read_both_forms():
    assert options(["--a", "1", "--b=-2,3"]) == {"--a": "1", "--b": "-2,3"}


def test_fault_command_checks_the_analog_region(block):
    entry = fault()
    words = shlex.split(entry["command"])
    assert words[:5] == [".venv/bin/python", "-m", "kavit.check", "guard_ring", "build/gds/kavit_dac.gds"]
    values = options(words[5:])
    assert tuple(float(value) for value in values["--around"].split(",")) == um(block.analog())
    assert (values["--cell"], values["--kind"], values["--net"]) == (dac.NAME, "nwell", "AVDD")
    assert tuple(values["--dvdd-cells"].split(",")) == DVDD_CELLS
    assert (entry["patch"], entry["build"], entry["says"]) == ("tests/faults/nwell_ring_gap.patch", "make build",
                                                              "widest gap")


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    """The block generator with tests/faults/nwell_ring_gap.patch applied to a copy of it."""
    return patched_module(tmp_path_factory.mktemp("fault"), "kavit/layout/dac.py", PATCH, "patched_dac")


def test_patch_says_it_is_a_test_bug():
    assert says_test_bug(PATCH)


def test_patched_block_fails_the_nwell_ring_check(tmp_path, block, patched):
    path = patched.write(tmp_path / "kavit_dac.gds")
    result = guard_ring.check(path, dac.NAME, "nwell", "AVDD", um(block.analog()), DVDD_CELLS)
    assert not result.ok
    assert any(fault()["says"] in text for text in result.failed)


# HELPERS
def test_cuts_fill_a_box_and_fail_one_short():
    size, space, end = 150, 170, 85
    box = db.Box(0, 0, 2 * size + space + 2 * end, size + 2 * end)
    shapes = dac.Shapes()
    assert dac.cuts(shapes, pdk.VIA1, box, size, space, end, needed=2) == 2
    with pytest.raises(ValueError, match="2 cuts fit"):
        dac.cuts(shapes, pdk.VIA1, box, size, space, end, needed=3)
    with pytest.raises(ValueError, match="0 cuts fit"):
        dac.cuts(shapes, pdk.VIA1, box.enlarged(0, -1), size, space, end, needed=1)


def test_across_finds_the_span_and_fails_off_metal():
    region = db.Region(db.Box(0, 0, 1000, 200)) + db.Region(db.Box(400, 0, 600, 900))
    assert dac.across(region, db.Point(100, 100), True) == (0, 1000)
    assert dac.across(region, db.Point(500, 500), False) == (0, 900)
    with pytest.raises(ValueError, match="no metal"):
        dac.across(region, db.Point(2000, 100), True)


def test_count_rounds_up():
    assert dac.count(1.0, 0.48) == 3
    assert dac.count(0.96, 0.48) == 2


# REGISTRY
def test_cell_is_registered_with_capacitance_only():
    assert CELLS[dac.NAME] is dac
    config = tomllib.loads(CONFIG.read_text())
    assert dac.NAME in config["library"]["cells"]
    assert dac.NAME not in {cell["name"] for cell in config.get("cell", [])}
    cells = re.search(r"^CELLS := (.*)$", MAKEFILE.read_text(), re.M).group(1).split()
    assert dac.NAME in cells
    assert re.search(r"^\$\(BUILD\)/netlist/kavit_dac\.spice:", MAKEFILE.read_text(), re.M)
