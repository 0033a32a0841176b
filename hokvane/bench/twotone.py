# ------------------------------------------------------------------------------
# twotone.py    IIP3 from the two-tone bench waveform
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from hokvane.values import read_values

# ------------------------------------------------------------------------------
# Files and limits
# ------------------------------------------------------------------------------

WAVEFORM = "twotone_vout.txt"
SETUP    = "twotone_setup.txt"
COLUMNS  = ["time", "vout"]
KEYS     = ["pin_dbm", "tone1_hz", "tone2_hz", "window_start_s", "window_s"]

MIN_WINDOW_START_S   = 200e-9   # settling of the CS gate coupling
MIN_STEPS_PER_PERIOD = 36       # at the highest frequency read
PERIOD_TOLERANCE     = 1e-6     # cycles per window off an integer
FLOOR_MARGIN_DB      = 20       # least IM3 above the floor
RESOLUTION           = 1e-12    # arithmetic floor, of the larger tone
QUIET_LINES          = range(21, 51)

# The floor is read at tone1 - k * spacing for the k above. Only products of
# order 43 and more fall there, so those lines hold the numerical residue and
# what is left of the settling.


class BenchError(Exception):
    pass

# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read_setup(path):
    return read_values(path, KEYS, BenchError, absent="no setup file")


def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no waveform file")
    with path.open() as stream:
        header = stream.readline().split()
        if not header:
            raise BenchError(f"{path}: empty waveform file")
        if header != COLUMNS:
            raise BenchError(f"{path}: header {header}, expected {COLUMNS}")
        try:
            data = np.loadtxt(stream, ndmin=2, comments=None)
        except ValueError as error:
            raise BenchError(f"{path}: unreadable data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected a waveform of {len(COLUMNS)} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: non-finite values in the waveform")
    time, vout = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return time, vout

# ------------------------------------------------------------------------------
# Tone amplitudes
# ------------------------------------------------------------------------------

def window_samples(time, value, start, length):
    """Samples inside the window, with both ends interpolated onto its edges."""
    stop = start + length
    inside = (time > start) & (time < stop)
    edges = np.concatenate(([start], time[inside], [stop]))
    return edges, np.interp(edges, time, value)


def tone_amplitude(time, value, frequency):
    """Peak amplitude at one frequency, by trapezoid integrals over the whole window."""
    length = time[-1] - time[0]
    product = value * np.exp(-2j * np.pi * frequency * time)
    integral = np.sum((product[1:] + product[:-1]) * np.diff(time)) / 2
    return 2 * abs(integral) / length

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def frequencies(setup):
    tone1, tone2 = setup["tone1_hz"], setup["tone2_hz"]
    return {
        "tone1":     tone1,
        "tone2":     tone2,
        "im3_lower": 2 * tone1 - tone2,
        "im3_upper": 2 * tone2 - tone1,
    }


def check_window(time, setup, lines):
    start, length = setup["window_start_s"], setup["window_s"]
    if length <= 0:
        raise BenchError(f"window of {length:g} s")
    if start < MIN_WINDOW_START_S:
        raise BenchError(f"window starts at {start * 1e9:.3f} ns, before "
                         f"{MIN_WINDOW_START_S * 1e9:.0f} ns of settling")
    if time[0] > start or time[-1] < start + length:
        raise BenchError(f"waveform from {time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns "
                         f"does not cover the window from {start * 1e9:.4f} to "
                         f"{(start + length) * 1e9:.4f} ns")

    tone1, tone2 = setup["tone1_hz"], setup["tone2_hz"]
    if not 0 < max(QUIET_LINES) * (tone2 - tone1) < tone1:
        raise BenchError(f"tones at {tone1:g} and {tone2:g} Hz, expected 0 < tone1 < tone2 "
                         f"and tone1 above {max(QUIET_LINES)} spacings")
    for name, frequency in lines.items():
        cycles = frequency * length
        if abs(cycles - round(cycles)) > PERIOD_TOLERANCE:
            raise BenchError(f"{name} at {frequency:.12g} Hz makes {cycles:.9f} cycles "
                             f"in the window, not a whole number")

    inside = (time >= start) & (time <= start + length)
    steps = np.diff(time[inside]) if np.count_nonzero(inside) > 1 else np.array([length])
    largest = 1 / (MIN_STEPS_PER_PERIOD * max(lines.values()))
    if steps.max() > largest:
        raise BenchError(f"time step of {steps.max() * 1e12:.3f} ps in the window, "
                         f"above {largest * 1e12:.3f} ps ({MIN_STEPS_PER_PERIOD} per period "
                         f"at {max(lines.values()):.6g} Hz)")


def measure(time, vout, setup):
    lines = frequencies(setup)
    check_window(time, setup, lines)
    edges, value = window_samples(time, vout, setup["window_start_s"], setup["window_s"])
    amplitude = {name: tone_amplitude(edges, value, frequency)
                 for name, frequency in lines.items()}
    spacing = setup["tone2_hz"] - setup["tone1_hz"]
    quiet = [setup["tone1_hz"] - k * spacing for k in QUIET_LINES]
    residue = [tone_amplitude(edges, value, frequency) for frequency in quiet]
    floor = math.sqrt(sum(level ** 2 for level in residue) / len(residue))
    floor = max(floor, RESOLUTION * max(amplitude["tone1"], amplitude["tone2"]))
    for name in ("im3_lower", "im3_upper"):
        if not amplitude[name] >= floor * 10 ** (FLOOR_MARGIN_DB / 20):
            raise BenchError(f"{name} at {lines[name]:.9g} Hz is {amplitude[name]:.4g} V, "
                             f"less than {FLOOR_MARGIN_DB} dB above the floor of {floor:.4g} V")

    pin = setup["pin_dbm"]
    lower = pin + 10 * math.log10(amplitude["tone1"] / amplitude["im3_lower"])
    upper = pin + 10 * math.log10(amplitude["tone2"] / amplitude["im3_upper"])
    return {
        "iip3_dbm":       min(lower, upper),
        "iip3_lower_dbm": lower,
        "iip3_upper_dbm": upper,
        "tone1_mv":       amplitude["tone1"] * 1e3,
        "tone2_mv":       amplitude["tone2"] * 1e3,
        "im3_lower_uv":   amplitude["im3_lower"] * 1e6,
        "im3_upper_uv":   amplitude["im3_upper"] * 1e6,
        "floor_uv":       floor * 1e6,
    }


def run(folder):
    folder = Path(folder)
    setup = read_setup(folder / SETUP)
    time, vout = read_waveform(folder / WAVEFORM)
    return measure(time, vout, setup)

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hokvane.bench.twotone",
        description="IIP3 from the waveform that the twotone deck writes")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the deck (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    if not args.folder:
        print("twotone: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = run(args.folder)
    except (BenchError, OSError, UnicodeDecodeError) as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
