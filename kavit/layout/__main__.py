import sys

from kavit.layout import CELLS


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m kavit.layout CELL OUT.gds", file=sys.stderr)
        return 2
    name, path = argv
    if name not in CELLS:
        print(f"kavit.layout: no generator for {name}; cells are {', '.join(sorted(CELLS))}", file=sys.stderr)
        return 2
    try:
        CELLS[name].write(path)
    except ValueError as error:
        print(f"kavit.layout: {name}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
