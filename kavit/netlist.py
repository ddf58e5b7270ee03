import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RCFILE = ROOT / "xschem" / "xschemrc"
SETTINGS = "set undo_type memory; set top_subckt 1; set lvs_netlist 1"
SIZED = ("W", "L", "nf")


class NetlistError(Exception):
    pass


def check(text, source):
    """Every device line must carry plain numbers for W, L and nf; a failed tcleval leaves '?' or Tcl text."""
    if not re.search(r"^\.subckt\s", text, re.M | re.I):
        raise NetlistError(f"{source}: xschem wrote no .subckt")
    for line in text.splitlines():
        if not re.match(r"^X\S*\s.*\bsky130_fd_pr__", line):
            continue
        values = dict(re.findall(r"\b(\w+)=(\S+)", line))
        for key in SIZED:
            value = values.get(key)
            try:
                float(value)
            except (TypeError, ValueError):
                raise NetlistError(f"{source}: {key}={value} is no number in: {line.strip()}") from None
    if "tcleval" in text:
        raise NetlistError(f"{source}: an attribute was not evaluated; see the netlist for tcleval text")


def check_source(text, source):
    """xschem drops every attribute after an unescaped brace in a quoted value and falls back to the symbol's defaults."""
    for match in re.finditer(r'(\w+)="((?:[^"\\]|\\.)*)"', text):
        if re.search(r"(?<!\\)[{}]", match.group(2)):
            raise NetlistError(f"{source}: {match.group(1)} holds an unescaped brace, write \\{{ and \\}}: "
                               f"{match.group(0)}")


def written_by_xschem(schematic, settings):
    """The text of xschem's netlist of a schematic, run with the given Tcl settings."""
    schematic = Path(schematic).resolve()
    xschem = shutil.which("xschem")
    if not xschem:
        raise NetlistError("xschem is not on PATH")
    if not schematic.is_file():
        raise NetlistError(f"no schematic {schematic}")
    check_source(schematic.read_text(), schematic.name)

    # xschem writes no netlist when $HOME has no .xschem folder
    (Path.home() / ".xschem").mkdir(exist_ok=True)

    with tempfile.TemporaryDirectory() as folder:
        command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE), "-o", folder,
                   "--tcl", settings, str(schematic)]
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if run.returncode != 0:
            raise NetlistError(f"xschem exited with {run.returncode}:\n{run.stdout}{run.stderr}")
        written = Path(folder) / f"{schematic.stem}.spice"
        if not written.is_file() or not written.stat().st_size:
            raise NetlistError(f"xschem wrote no netlist for {schematic}:\n{run.stdout}{run.stderr}")
        text = written.read_text()
    check(text, schematic.name)
    return text


def netlist(schematic, output):
    text = written_by_xschem(schematic, SETTINGS)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return output


def testbench(schematic):
    """xschem's netlist of a testbench: the top as plain deck lines, the cells below it as subcircuits."""
    return written_by_xschem(schematic, "set undo_type memory; set top_subckt 0; set lvs_netlist 0")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m kavit.netlist xschem/CELL.sch OUT.spice", file=sys.stderr)
        return 2
    try:
        netlist(*argv)
    except NetlistError as error:
        print(f"kavit.netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
