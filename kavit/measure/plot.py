import argparse
import sys
from pathlib import Path

from kavit.measure import RecordError
from kavit.measure import static


def plot(record, png, title):
    """DNL and INL of both sub-DACs from a static bench's DC record, one panel each."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    outputs = static.transfer(static.read_record(record))
    figure, (dnl_axes, inl_axes) = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
    for side, marker in zip(static.SIDES, ("o", "s")):
        full, dnl, inl = static.linearity(outputs[side])
        dnl_axes.plot(range(1, static.CODES), dnl, marker=marker, markersize=3, linewidth=0.8,
                      label=f"sub-DAC {side} ({full * 1e3:.2f} mV full scale)")
        inl_axes.plot(range(static.CODES), inl, marker=marker, markersize=3, linewidth=0.8, label=f"sub-DAC {side}")
    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    for axes in (dnl_axes, inl_axes):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8)
    dnl_axes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=120)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kavit.measure.plot",
                                     description="DNL and INL of a static bench record as a PNG")
    parser.add_argument("record", type=Path, help="static_dc.txt of one run")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)
    try:
        plot(arguments.record, arguments.png, arguments.title)
    except RecordError as error:
        print(f"kavit.measure.plot: {error}", file=sys.stderr)
        return 1
    except ImportError:
        print("kavit.measure.plot: matplotlib is not installed (pip install -e .[plot])", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
