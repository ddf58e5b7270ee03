"""Operating points of nfet_01v8 devices and stacks, simulated on the kit's models."""

from dataclasses import dataclass

from kavit import spice

DIFF_LENGTH = 0.29      # um, source or drain diffusion past the gate, for junction areas
SERVO_CAP = 1e3         # F, holds a servoed gate still in AC
PROBES = ("vgs", "vth", "vdsat", "gm", "gds", "id", "gmbs")


@dataclass
class Point:
    vgs: float
    vth: float
    vdsat: float
    gm: float
    gds: float
    current: float
    gmbs: float

    @property
    def overdrive(self):
        return self.vgs - self.vth

    @property
    def gm_over_id(self):
        return self.gm / self.current


def geometry(width, length, fingers=1):
    if width <= 0 or length <= 0:
        raise ValueError(f"device size must be positive, got W={width} L={length}")
    if fingers < 1 or int(fingers) != fingers:
        raise ValueError(f"fingers must be a positive integer, got {fingers}")
    area = width * DIFF_LENGTH
    perimeter = 2 * (width / fingers + DIFF_LENGTH) * fingers
    return (f"w={width:.4g} l={length:.4g} nf={fingers} ad={area:.4g} as={area:.4g} "
            f"pd={perimeter:.4g} ps={perimeter:.4g}")


def header(title, corner_name):
    process, vdd, temp = spice.corner(corner_name)
    return [title, spice.library_line(process), f".temp {temp}", f".param vdd={vdd}"]


def probes(instance, tag):
    device = spice.device_name(instance)
    return [f"let {name}_{tag} = {device}[{name}]" for name in PROBES]


def read_point(figures, tag):
    return Point(*(figures[f"{name}_{tag}"] for name in PROBES))


def bias_points(devices, current, drain_volts, corner_name, folder):
    """Each (W, L) device sinks `current` at `drain_volts`; its gate is servoed to it."""
    lines = header("device operating points", corner_name)
    control = []
    for index, (width, length) in enumerate(devices):
        lines += [f"Vd{index} d{index} 0 {drain_volts}",
                  f"X{index} d{index} g{index} 0 0 {spice.NFET} {geometry(width, length)}",
                  f"I{index} 0 g{index} {current}",
                  f"F{index} g{index} 0 Vd{index} -1"]
        control += probes(f"X{index}", index)
    names = [f"{name}_{index}" for index in range(len(devices))
             for name in PROBES]
    lines += [".control", "set num_threads=1", "op", *control, *[f"print {name}" for name in names],
              ".endc", ".end"]
    figures = spice.run("\n".join(lines) + "\n", folder, expect=names)
    return [read_point(figures, index) for index in range(len(devices))]


def stack(unit, cascode, current, node_volts, drain_volts, corner_name, folder, weight=1):
    """A unit source under its cascode, drain held at `drain_volts`.

    The unit gate is servoed to the current and the cascode gate to hold the
    node between them at `node_volts`, as the low-voltage cascode bias does.
    Returns both operating points and the output impedance at 1 Hz and 10 MHz.
    """
    lines = header("unit source stack", corner_name)
    unit_w, unit_l = unit
    cascode_w, cascode_l = cascode
    lines += [f"Vd d 0 {drain_volts} ac 1",
              f"Xcas d vbc x 0 {spice.NFET} {geometry(cascode_w * weight, cascode_l)}",
              f"Xunit x vbn 0 0 {spice.NFET} {geometry(unit_w, unit_l)} m={weight}",
              f"I1 0 vbn {current * weight}",
              f"F1 vbn 0 Vd -1",
              f"Cbn vbn 0 {SERVO_CAP}",
              f"Vxref xref 0 {node_volts}",
              "Ecas vbcs 0 xref x 1000",
              "Rcas vbcs vbc 1meg",
              f"Cbc vbc 0 {SERVO_CAP}"]
    names = [f"{name}_{tag}" for tag in ("unit", "cas") for name in PROBES]
    names += ["vx", "vbn", "vbc"]
    lines += [".control", "set num_threads=1", "op",
              *probes("Xunit", "unit"), *probes("Xcas", "cas"),
              "let vx = v(x)", "let vbn = v(vbn)", "let vbc = v(vbc)",
              *[f"print {name}" for name in names],
              "ac lin 1 1 1", "let ro_dc = 1 / mag(i(vd))", "print ro_dc",
              "ac lin 1 10meg 10meg", "let z_10meg = 1 / mag(i(vd))", "print z_10meg",
              ".endc", ".end"]
    names += ["ro_dc", "z_10meg"]
    figures = spice.run("\n".join(lines) + "\n", folder, expect=names)
    return (read_point(figures, "unit"), read_point(figures, "cas"),
            {name: figures[name] for name in ("vx", "vbn", "vbc", "ro_dc", "z_10meg")})
