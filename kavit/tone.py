import math
import sys
from pathlib import Path

from kavit import spice

PERIOD = 5              # samples in the code pattern at fout = 2/5 fs
CYCLES = 2              # tone cycles in one pattern period
MIDSCALE = 31.5
AMPLITUDE = 31.5        # codes, full scale
PHASE = 38.5            # degrees
RECORD = 10             # samples measured after the warm-up
LSB_MV = 400 / 63       # differential output, code 0 to 63 is 400 mV
CELLS = ("T[6]", "T[5]", "T[4]", "T[3]", "T[2]", "T[1]", "T[0]", "B[2]", "B[1]", "B[0]")


class PatternError(ValueError):
    pass


def values(amplitude=AMPLITUDE, phase=PHASE):
    """The unrounded codes of one pattern period."""
    return [MIDSCALE + amplitude * math.sin(2 * math.pi * CYCLES * n / PERIOD + math.radians(phase)) for n in range(PERIOD)]


def tie_margin(amplitude=AMPLITUDE, phase=PHASE):
    """Least distance, in codes, from any unrounded code of the pattern to a half-code tie."""
    return min(abs(value - math.floor(value) - 0.5) for value in values(amplitude, phase))


def codes(amplitude=AMPLITUDE, phase=PHASE):
    found = values(amplitude, phase)
    if min(found) < -0.5 or max(found) > 63.5:
        raise PatternError(f"the pattern leaves the codes 0 to 63: {found}")
    if tie_margin(amplitude, phase) < 0.05:
        raise PatternError(f"a code of the pattern sits within 0.05 of a half-code tie: {found}")
    return [int(math.floor(value + 0.5)) for value in found]


def bits(code):
    """The ten data lines of one sub-DAC for a code, in port order: seven thermometer lines, then the LSBs."""
    if not isinstance(code, int) or not 0 <= code <= 63:
        raise PatternError(f"no 6-bit code: {code!r}")
    return [int(code >> 3 > k) for k in range(6, -1, -1)] + [code >> k & 1 for k in (2, 1, 0)]


def code_of(lines):
    """The code that ten data lines in port order carry; the thermometer lines must be a thermometer."""
    lines = list(lines)
    if len(lines) != len(CELLS) or any(bit not in (0, 1) for bit in lines):
        raise PatternError(f"not ten data bits: {lines}")
    thermometer = lines[6::-1]
    if thermometer != sorted(thermometer, reverse=True):
        raise PatternError(f"the lines T[0] to T[6] are no thermometer: {thermometer}")
    return 8 * sum(thermometer) + 4 * lines[7] + 2 * lines[8] + lines[9]


def sample_codes(pattern, first=-2, count=RECORD):
    """{sample n: code} from sample `first` to the end of the record, the pattern continued before sample 0."""
    return {n: pattern[n % PERIOD] for n in range(first, count)}


def sources(pattern):
    """The PWL data sources of both sub-DACs, as deck lines.

    A plays the even samples and B the odd ones. Each line changes in the middle of the sample
    before its own, at t0 + (n - 1/2) ts, with edges of `edge`. Until then a line holds the code
    that the pattern gives its sub-DAC before the record (n = -2 for A, -1 for B), so that the
    operating point and a warm-up of one or two samples continue the pattern.
    """
    if len(pattern) != PERIOD:
        raise PatternError(f"a pattern of {len(pattern)} codes, not {PERIOD}")
    every = sample_codes(pattern)
    lines = []
    for side, parity, start in (("a", 0, -2), ("b", 1, -1)):
        played = [n for n in range(0, RECORD) if n % 2 == parity]
        for index, cell in enumerate(CELLS):
            node = f"d{side}_{cell[0].lower()}{cell[2]}"
            level = bits(every[start])[index]
            points = [f"0 {'{vdd}' if level else 0}"]
            for n in played:
                new = bits(every[n])[index]
                if new != level:
                    at = f"t0{n - 0.5:+g}*ts"
                    points += [f"{{{at}-edge/2}} {'{vdd}' if level else 0}", f"{{{at}+edge/2}} {'{vdd}' if new else 0}"]
                    level = new
            lines.append(f"V{node} {node} 0 pwl(" + " ".join(points) + ")")
    return lines


# RUN FIGURES
FIGURES = ("avdd_ma", "dvdd_ma", *(f"out{n}_mv" for n in range(RECORD)))


def figures(text):
    """The supply currents and the ten outputs that one run's log prints, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = spice.FIGURE.match(line)
        if match and match[1].lower() in FIGURES:
            name = match[1].lower()
            if name in found:
                raise PatternError(f"{name} is printed twice")
            found[name] = float(match[2])
    if missing := [name for name in FIGURES if name not in found]:
        raise PatternError(f"the log prints no {', '.join(missing)}")
    return found


def changes(base, other):
    """How far a run's figures move from a base run's: supplies in uA, output in uV and LSB at its worst sample."""
    moved = {n: 1000 * (other[f"out{n}_mv"] - base[f"out{n}_mv"]) for n in range(RECORD)}
    worst = max(moved, key=lambda n: abs(moved[n]))
    return {"avdd_ua": 1000 * (other["avdd_ma"] - base["avdd_ma"]),
            "dvdd_ua": 1000 * (other["dvdd_ma"] - base["dvdd_ma"]),
            "out_uv": moved[worst],
            "out_lsb": moved[worst] / (1000 * LSB_MV),
            "sample": worst}


def full_scale_mv(found, pattern):
    """Output swing from code 0 to 63, from the line through the samples of the highest and the lowest code."""
    every = sample_codes(pattern, first=0)
    high = max(every, key=every.get)
    low = min(every, key=every.get)
    if every[high] == every[low]:
        raise PatternError("the pattern holds one code only")
    return 63 * (found[f"out{high}_mv"] - found[f"out{low}_mv"]) / (every[high] - every[low])


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise PatternError(f"no log {path}")
    return figures(path.read_text(errors="replace"))


def main(argv):
    if not argv:
        pattern = codes()
        print(f"* Codes {' '.join(map(str, pattern))}, nearest half-code tie {tie_margin():.3f} away")
        print("\n".join(sources(pattern)))
        return 0
    if len(argv) == 3 and argv[0] == "compare":
        try:
            base, other = read_log(argv[1]), read_log(argv[2])
        except PatternError as error:
            print(f"tone: FAIL, {error}")
            return 1
        moved = changes(base, other)
        print(f"full_scale_mv = {full_scale_mv(other, codes()):.4f}")
        for name in ("avdd_ua", "dvdd_ua", "out_uv", "out_lsb"):
            print(f"{name} = {moved[name]:.4f}")
        print(f"worst_sample = {moved['sample']}")
        return 0
    print("usage: python -m kavit.tone [compare BASE_LOG OTHER_LOG]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
