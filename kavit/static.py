import sys
from pathlib import Path

from kavit import netlist
from kavit.tone import CELLS, bits

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "tb_static.sch"
DECK = ROOT / "benches" / "static.sp"
COMMAND = "python -m kavit.static"
TITLE = ("static: every code of sub-DAC A with CK high and of B with CK low, then AC from AVDD at 10 MHz "
         "at codes 0, 32 and 63 of each")

GRAY = (0, 1, 3, 2, 6, 7, 5, 4)  # the three LSBs, one line changing a step
PSRR_CODES = (0, 32, 63)
PSRR_HZ = 10e6
SIDES = ("a", "b")
NODES = {side: [f"d{side}_{cell[0].lower()}{cell[2]}" for cell in CELLS] for side in SIDES}


def order():
    """The codes of one sub-DAC in the order the sweep plays them.

    The LSBs run through the Gray sequence forwards under an even number of thermometer lines and
    backwards under an odd one, so that every step of the sweep changes exactly one data line.
    """
    codes = []
    for group in range(8):
        lsbs = GRAY if group % 2 == 0 else GRAY[::-1]
        codes += [8 * group + lsb for lsb in lsbs]
    return codes


def states():
    """(CK high, A's code, B's code) of every sweep state: A's sweep, then B's.

    Each sub-DAC holds the code it ends on, or starts from, while the other one sweeps, so
    the step from A's sweep to B's changes only CK.
    """
    codes = order()
    return [(True, code, codes[0]) for code in codes] + [(False, codes[-1], code) for code in codes]


def psrr_states():
    """The sweep states of codes 0, 32 and 63, A's first."""
    found = []
    for high in (True, False):
        for code in PSRR_CODES:
            found += [index for index, (ck, a, b) in enumerate(states()) if ck == high and (a if high else b) == code]
    return found


def levels(values):
    """A B-source expression that is `vdd` times each value at sweep states 0, 1, 2 ..., as a
    pwl of the state voltage with points only where the level changes."""
    points = [(0, values[0])]
    for state in range(1, len(values)):
        if values[state] != values[state - 1]:
            points += [(state - 1, values[state - 1]), (state, values[state])]
    points.append((len(values) - 1, values[-1]))
    points = [point for index, point in enumerate(points) if index == 0 or point[0] != points[index - 1][0]]
    return r"\{vdd\}*pwl(v(state)," + ",".join(f"{state},{value}" for state, value in points) + ")"


def line_values():
    """{node: level of the node at every state} for CK and the twenty data lines."""
    every = states()
    found = {"ck": [int(ck) for ck, _, _ in every]}
    for position, side in enumerate(SIDES):
        for index, node in enumerate(NODES[side]):
            found[node] = [bits(state[1 + position])[index] for state in every]
    return found


# SCHEMATIC
CONTROL = r"""* Signoff reads the kit in ngspice's HSPICE compatibility, under which .dc solves every point
* from scratch. Reading a second, one-line circuit in ngspice's own mode turns that off, so the
* sweep starts each code from the solution of the one before; setcirc 2 returns to this circuit
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set ngbehavior=a
circbyline compat
circbyline Rcompat compat 0 1
circbyline .end
setcirc 2
dc vstate 0 {last} 1
let out = v(outp) - v(outn)
wrdata static_dc.txt v(ck) {lines} out
let iref_v = vecmax(v(iref))
let iref_margin_v = vecmin(v(avdd) - v(iref))
print iref_v iref_margin_v
foreach state {psrr}
  alter vstate dc = $state
  ac lin 1 {hz:g} {hz:g}
  let state = $state
  let out = v(outp) - v(outn)
  wrdata static_ac.txt state v(avdd) out
  set appendwrite
end
rusage totiter
.endc"""

OPTIONS = r"""* A 10 Gohm shunt on every node took a fifth off the sweep's iterations and moved no figure by
* more than 0.0001 LSB or 0.003 dB. With reltol 1e-4 the sweep reads within 0.0001 LSB of one that
* solves every code from scratch, where the default read 0.001 LSB off, for a tenth more iterations.
* Bypass took a quarter off the run. The operating points go straight to gmin stepping, since most
* of them missed the first hundred iterations
.options klu
.options rshunt=1e10 reltol=1e-4 bypass=1 noopiter
.param iunit=\{1m/63\}"""


def component(symbol, x, y, attributes, rotation=0):
    return f"C {{{symbol}}} {x} {y} {rotation} 0 {{{attributes}}}"


def label(x, y, name, index):
    return component("lab_pin.sym", x, y, f"name=l{index} sig_type=std_logic lab={name}")


def source(symbol, name, x, y, plus, minus, attributes, labels):
    """A two-pin source at (x, y) with its pins labelled plus (top) and minus (bottom)."""
    labels.append(label(x, y - 30, plus, len(labels) + 1))
    labels.append(label(x, y + 30, minus, len(labels) + 1))
    return component(symbol, x, y, f"name={name} {attributes}")


def schematic():
    """The testbench as xschem text: the block's symbol with labels on its pins, the bench's sources and the commands."""
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{Generated by {COMMAND}, which also writes benches/static.sp from it.}} -700 -560 0 0 0.4 0.4 {{}}",
             "T {States 0 to 63 play sub-DAC A with CK high, 64 to 127 sub-DAC B with CK low, one data line a step.} "
             "-700 -520 0 0 0.4 0.4 {}"]
    labels = []

    # DUT
    lines.append(component("kavit_dac.sym", 0, 0, "name=xdac"))
    pins = [(-40, -160, "avdd"), (40, -160, "dvdd"), (0, 160, "0"), (-140, -100, "iref"), (-140, -60, "ck"),
            (-140, -20, ",".join(NODES["a"][:7])), (-140, 20, ",".join(NODES["a"][7:])),
            (-140, 60, ",".join(NODES["b"][:7])), (-140, 100, ",".join(NODES["b"][7:])),
            (140, -20, "outp"), (140, 20, "outn")]
    for x, y, name in pins:
        labels.append(label(x, y, name, len(labels) + 1))

    # SUPPLIES AND REFERENCE
    lines.append(source("vsource.sym", "Vavdd", -400, -300, "avdd", "0", r"value=" + '"dc \\{vdd\\} ac 1"', labels))
    lines.append(source("vsource.sym", "Vdvdd", -300, -300, "dvdd", "0", r"value=\{vdd\}", labels))
    lines.append(source("isource.sym", "Iref", -200, -300, "avdd", "iref", r"value=\{2*iunit\}", labels))

    # CODES
    lines.append(source("vsource.sym", "Vstate", -600, -300, "state", "0", "value=0", labels))
    values = line_values()
    for index, node in enumerate(["ck", *NODES["a"], *NODES["b"]]):
        x, y = -600 - 100 * (index % 7), -100 + 120 * (index // 7)
        lines.append(source("bsource.sym", f"B{node}", x, y, node, "0",
                            f'VAR=V FUNC="{levels(values[node])}" m=1', labels))

    # COMMANDS
    control = CONTROL.format(last=len(states()) - 1, lines=" ".join(f"v({node})" for side in SIDES for node in NODES[side]),
                             psrr=" ".join(str(state) for state in psrr_states()), hz=PSRR_HZ)
    control = control.replace("{", r"\{").replace("}", r"\}")
    lines.append(component("code_shown.sym", 200, -400, f'name=options only_toplevel=false value="{OPTIONS}"'))
    lines.append(component("code_shown.sym", 200, -250, f'name=control only_toplevel=false value="{control}"'))
    return "\n".join(lines + labels) + "\n"


# DECK
def deck(text):
    """The deck from xschem's netlist of the testbench: the title, the generated note, then the netlist
    without xschem's path comments, which name the folder it ran in."""
    kept = [line for line in text.splitlines() if not line.startswith(("** sch_path:", "** sym_path:"))]
    head = [TITLE, f"* Generated by {COMMAND} from xschem/tb_static.sch through xschem; do not edit"]
    return "\n".join(head + kept).rstrip("\n") + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print(f"usage: {COMMAND}", file=sys.stderr)
        return 2
    SCHEMATIC.write_text(schematic())
    try:
        text = netlist.testbench(SCHEMATIC)
    except netlist.NetlistError as error:
        print(f"kavit.static: {error}", file=sys.stderr)
        return 1
    DECK.write_text(deck(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
