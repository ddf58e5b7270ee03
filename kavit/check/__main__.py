import importlib
import sys

CHECKS = ("guard_ring",)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in CHECKS:
        print(f"usage: python -m kavit.check CHECK ...; checks are {', '.join(CHECKS)}", file=sys.stderr)
        return 2
    module = importlib.import_module(f"kavit.check.{argv[0]}")
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
