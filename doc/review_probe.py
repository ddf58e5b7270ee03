"""Image of a held, interleaved 6-bit waveform, read from its integral and from 64 points per Ts."""

import numpy as np

SAMPLE_PERIOD = 4e-9
RECORD = 20                 # samples, four periods of the 2/5 fs pattern
TAU = 30e-12                # 200 ohm and 150 fF
FINE_STEP = 0.02e-12

n = np.arange(RECORD)
# sub-DAC A holds the even samples and B the odd ones
codes = np.round(31.5 + 31.5 * np.sin(2 * np.pi * 0.4 * n + 0.3))
period = RECORD * SAMPLE_PERIOD


def waveform(t, delay=0.0, gain_error=0.0):
    """`delay` moves every A-to-B edge; `gain_error` is B's gain over A's, less one."""
    starts = n * SAMPLE_PERIOD + np.where(n % 2 == 1, delay, 0.0)
    gains = np.where(n % 2 == 1, 1 + gain_error / 2, 1 - gain_error / 2)
    held = (codes - 31.5) * gains
    local = t % period
    slot = np.searchsorted(starts, local, side="right") - 1
    slot = np.where(slot < 0, RECORD - 1, slot)
    since = (local - starts[slot]) % period
    return held[slot] - (held[slot] - held[slot - 1]) * np.exp(-since / TAU)


def image_dbc(t, y):
    fs = 1 / SAMPLE_PERIOD
    amplitude = lambda f: abs(np.sum(y * np.exp(-2j * np.pi * f * t)))
    return 20 * np.log10(amplitude(0.1 * fs) / amplitude(0.4 * fs))


def main():
    fine = np.arange(0, period, FINE_STEP)
    print("case                         integral   64/Ts at grid offsets 0, 0.25, 0.5, 0.75, 0.9")
    for label, delay, gain in (("A-to-B edges 32 ps late", 32e-12, 0.0),
                               ("A-to-B edges 40 ps late", 40e-12, 0.0),
                               ("CK at 49 % duty", -80e-12, 0.0),
                               ("A and B 2 % apart", 0.0, 0.02),
                               ("A and B 1/63 apart", 0.0, 1 / 63)):
        exact = image_dbc(fine, waveform(fine, delay, gain))
        grid = [image_dbc(t, waveform(t, delay, gain))
                for t in ((np.arange(RECORD * 64) + offset) * SAMPLE_PERIOD / 64
                          for offset in (0, 0.25, 0.5, 0.75, 0.9))]
        print(f"{label:28s} {exact:8.2f}   " + " ".join(f"{value:7.2f}" for value in grid))


if __name__ == "__main__":
    main()
