# ------------------------------------------------------------------------------
# test_lopath.py    tests of the LO path post-processing
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from hokvane.bench import lopath
from hokvane.values import NUMBER

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lopath"

SETUP = {"flo_hz": 1e9, "vddlo_v": 0.9, "threshold_v": 0.4, "periods": 10}
STEP  = 1e-12
STOP  = 12e-9
EDGE  = 40e-12

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

@dataclass
class Shape:
    gap_rising:  float = 20e-12    # LON falls before LOP rises
    gap_falling: float = 20e-12    # LOP falls before LON rises
    high_p:      float = 1.2
    high_n:      float = 1.2
    overshoot:   float = 0.05
    low_p:       float = 0.0
    idd:         float = 2e-3
    x_p:         float = 1.3
    x_n:         float = 1.3
    stop:        float = STOP


def phase(time, rises, falls, high, low=0.0, overshoot=0.0):
    """Trapezoid pulses crossing the threshold at the given times, with a
    short overshoot early in each high level."""
    level = SETUP["threshold_v"]
    points = [(-1e-9, low)]
    for rise, fall in zip(rises, falls):
        start = rise - (level - low) / (high - low) * EDGE
        points += [(start, low), (start + EDGE, high)]
        if overshoot:
            points += [(start + EDGE + 5e-12, high + overshoot),
                       (start + EDGE + 15e-12, high + overshoot), (start + EDGE + 20e-12, high)]
        start = fall - (high - level) / (high - low) * EDGE
        points += [(start, high), (start + EDGE, low)]
    times, values = zip(*points)
    return np.interp(time, times, values)


def waveforms(shape):
    period = 1 / SETUP["flo_hz"]
    time = STEP * np.arange(int(round(shape.stop / STEP)) + 1)
    starts = period * np.arange(-1, int(shape.stop / period) + 2)
    lop_rise = starts + 100e-12
    lop_fall = lop_rise + period / 2 - 20e-12
    lon_rise = lop_fall + shape.gap_falling
    lon_fall = lop_rise + period - shape.gap_rising
    return time, {
        "v(lop)":        phase(time, lop_rise, lop_fall, shape.high_p, shape.low_p, shape.overshoot),
        "v(lon)":        phase(time, lon_rise, lon_fall, shape.high_n, 0.0, shape.overshoot),
        "v(vddlo)":      np.full_like(time, SETUP["vddlo_v"]),
        "i(vddlo)":      -(shape.idd + 0.8e-3 * np.sin(2 * np.pi * SETUP["flo_hz"] * time + 0.3)),
        "v(xdut.xbp.x)": np.full_like(time, shape.x_p),
        "v(xdut.xbn.x)": np.full_like(time, shape.x_n),
    }


def write_raw(path, names, values, points=None, data=None):
    """A binary raw file in ngspice's layout."""
    kinds = {"t": "time", "v": "voltage", "i": "current"}
    lines = [f"\t{index}\t{name}\t{kinds[name[0]]}" for index, name in enumerate(names)]
    header = ["Title: * lopath case", "Date: none", "Plotname: Transient Analysis",
              "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points or values.shape[0]}", "Variables:"] + lines + ["Binary:"]
    body = data if data is not None else values.astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + body)


def write_record(path, shape, drop=(), change=None):
    time, vectors = waveforms(shape)
    if change:
        change(time, vectors)
    names = ["time"] + [name for name in vectors if name not in drop]
    write_raw(path, names, np.column_stack([time] + [vectors[name] for name in names[1:]]))


def write_setup(folder, **changes):
    values = dict(SETUP, **changes)
    text = "".join(f"{name} = {value:.6e}\n" for name, value in values.items())
    (folder / lopath.SETUP).write_text(text)


def run_folder(folder, d40=Shape(), d60=Shape(), cells="cells.spice", **setup):
    shutil.copy(CASES / "run.sp", folder / "run.sp")
    shutil.copy(CASES / cells, folder / "cells.spice")
    write_setup(folder, **setup)
    write_record(folder / lopath.RECORDS[40], d40)
    write_record(folder / lopath.RECORDS[60], d60)
    return folder


def figures(folder, **shapes):
    return lopath.run(run_folder(folder, **shapes))[0]


def high_times_apart(difference):
    """LOP high for longer than LON by difference, LON rising that much later."""
    return Shape(gap_falling=Shape.gap_falling + difference)

# ------------------------------------------------------------------------------
# Figures at their limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gap", [5.05e-12, 4.95e-12])
def test_gap_near_5_ps(tmp_path, gap):
    shape = Shape(gap_rising=gap, gap_falling=gap)
    found = figures(tmp_path, d40=shape, d60=shape)
    assert found["nonoverlap_ps"] == pytest.approx(gap * 1e12, abs=1e-6)
    assert (found["nonoverlap_ps"] >= 5) == (gap > 5e-12)


def test_overlap_is_negative(tmp_path):
    shape = Shape(gap_rising=-12e-12, gap_falling=30e-12)
    found = figures(tmp_path, d40=shape, d60=shape)
    assert found["nonoverlap_ps"] == pytest.approx(-12, abs=1e-6)


@pytest.mark.parametrize("boost", [0.2505, 0.2495])
def test_boost_near_250_mv(tmp_path, boost):
    high = SETUP["vddlo_v"] + boost
    shape = Shape(high_p=high, high_n=high)
    found = figures(tmp_path, d40=shape, d60=shape)
    assert found["boost_mv"] == pytest.approx(boost * 1e3, abs=1e-6)
    assert (found["boost_mv"] >= 250) == (boost > 0.25)
    # the overshoot lies outside the middle half of the pulse
    assert found["high_max_v"] == pytest.approx(high + Shape.overshoot, abs=1e-9)


@pytest.mark.parametrize("bias", [0.2995, 0.3005])
def test_forward_bias_near_300_mv(tmp_path, bias, capsys):
    folder = run_folder(tmp_path, d60=Shape(low_p=-bias))
    assert lopath.main([str(folder)]) == 0
    out, err = capsys.readouterr()
    found = dict(line.split(" = ") for line in out.splitlines())
    assert float(found["forward_margin_mv"]) == pytest.approx(300 - bias * 1e3, abs=1e-3)
    assert "drain junction of xdut.xbp.xmn at 60 % duty" in err


@pytest.mark.parametrize("current", [2.995e-3, 3.005e-3])
def test_current_near_3_ma(tmp_path, current):
    shape = Shape(idd=current)
    found = figures(tmp_path, d40=shape, d60=shape)
    assert found["idd_ma"] == pytest.approx(current * 1e3, abs=1e-6)
    assert (found["idd_ma"] <= 3) == (current < 3e-3)


@pytest.mark.parametrize("difference", [7.65e-12, 7.75e-12, -7.65e-12, -7.75e-12])
def test_high_time_difference_near_7_7_ps(tmp_path, difference):
    shape = high_times_apart(difference)
    found = figures(tmp_path, d40=shape, d60=shape)
    assert found["high_time_difference_ps"] == pytest.approx(abs(difference) * 1e12, abs=1e-6)
    assert found["high_time_difference_d40_ps"] == pytest.approx(difference * 1e12, abs=1e-6)
    assert found["high_time_difference_d60_ps"] == pytest.approx(difference * 1e12, abs=1e-6)
    assert (found["high_time_difference_ps"] <= 7.7) == (abs(difference) < 7.7e-12)

# ------------------------------------------------------------------------------
# Least and greatest from either side
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rising, falling", [(8e-12, 14e-12), (14e-12, 8e-12)])
def test_smaller_edge_gap_taken(tmp_path, rising, falling):
    shape = Shape(gap_rising=rising, gap_falling=falling)
    found = figures(tmp_path, d40=shape, d60=shape)
    assert found["nonoverlap_ps"] == pytest.approx(8, abs=1e-6)


@pytest.mark.parametrize("high_p, high_n", [(1.16, 1.21), (1.21, 1.16)])
def test_lower_phase_taken(tmp_path, high_p, high_n):
    shape = Shape(high_p=high_p, high_n=high_n)
    found = figures(tmp_path, d40=shape, d60=shape)
    assert found["boost_mv"] == pytest.approx(260, abs=1e-6)


@pytest.mark.parametrize("worse", [40, 60])
def test_worse_duty_taken(tmp_path, worse):
    good = Shape()
    bad = Shape(gap_rising=6e-12, high_p=1.17, high_n=1.18, overshoot=0.08, idd=2.6e-3,
                x_p=1.28, x_n=1.27, low_p=-0.05)
    shapes = {"d40": bad, "d60": good} if worse == 40 else {"d40": good, "d60": bad}
    found = figures(tmp_path, **shapes)
    better = 100 - worse
    assert found["nonoverlap_ps"] == pytest.approx(6, abs=1e-6)
    assert found[f"nonoverlap_d{worse}_ps"] == pytest.approx(6, abs=1e-6)
    assert found[f"nonoverlap_d{better}_ps"] == pytest.approx(20, abs=1e-6)
    assert found["boost_mv"] == pytest.approx(270, abs=1e-6)
    assert found[f"boost_d{worse}_mv"] == pytest.approx(270, abs=1e-6)
    assert found[f"boost_d{better}_mv"] == pytest.approx(300, abs=1e-6)
    assert found["high_max_v"] == pytest.approx(1.26, abs=1e-9)
    assert found["idd_ma"] == pytest.approx(2.6, abs=1e-6)
    assert found["x_low_p_mv"] == pytest.approx(380, abs=1e-6)
    assert found["x_low_n_mv"] == pytest.approx(370, abs=1e-6)
    assert found["forward_margin_mv"] == pytest.approx(250, abs=1e-6)


@pytest.mark.parametrize("worse", [40, 60])
def test_larger_high_time_difference_taken(tmp_path, worse):
    better = 100 - worse
    shapes = {f"d{worse}": high_times_apart(-9e-12), f"d{better}": high_times_apart(3e-12)}
    found = figures(tmp_path, **shapes)
    assert found["high_time_difference_ps"] == pytest.approx(9, abs=1e-6)
    assert found[f"high_time_difference_d{worse}_ps"] == pytest.approx(-9, abs=1e-6)
    assert found[f"high_time_difference_d{better}_ps"] == pytest.approx(3, abs=1e-6)


def test_figures_printed(tmp_path, capsys):
    folder = run_folder(tmp_path)
    assert lopath.main([str(folder)]) == 0
    out, err = capsys.readouterr()
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert names == ["nonoverlap_ps", "boost_mv", "high_max_v", "forward_margin_mv", "idd_ma",
                     "x_low_p_mv", "x_low_n_mv", "high_time_difference_ps",
                     "nonoverlap_d40_ps", "nonoverlap_d60_ps", "boost_d40_mv", "boost_d60_mv",
                     "high_time_difference_d40_ps", "high_time_difference_d60_ps"]
    assert all(NUMBER.match(line.split(" = ")[1]) for line in out.splitlines())
    assert err.startswith("lopath: 40 % duty")

# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def fails(folder, says):
    with pytest.raises(lopath.BenchError, match=says):
        lopath.run(folder)


def test_missing_raw_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / lopath.RECORDS[60]).unlink()
    fails(folder, "no raw file")


def test_garbled_raw_fails(tmp_path):
    folder = run_folder(tmp_path)
    shutil.copy(CASES / "garbled.raw", folder / lopath.RECORDS[40])
    fails(folder, "garbled variable line")


def test_truncated_raw_fails(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / lopath.RECORDS[40]
    path.write_bytes(path.read_bytes()[:-12])
    fails(folder, "bytes of data")


def test_non_finite_raw_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_record(folder / lopath.RECORDS[60], Shape(),
                 change=lambda time, vectors: vectors["v(lon)"].__setitem__(9000, np.nan))
    fails(folder, "non-finite")


@pytest.mark.parametrize("name", ["v(lop)", "v(lon)", "v(vddlo)", "i(vddlo)",
                                  "v(xdut.xbp.x)", "v(xdut.xbn.x)"])
def test_missing_vector_fails(tmp_path, name):
    folder = run_folder(tmp_path)
    write_record(folder / lopath.RECORDS[60], Shape(), drop=[name])
    fails(folder, re.escape(f"no vector {name}"))


def test_short_record_fails(tmp_path):
    folder = run_folder(tmp_path, d40=Shape(stop=10.5e-9))
    fails(folder, "shorter than the 11 LO periods")


def coarse_record(folder, every):
    time, vectors = waveforms(Shape())
    keep = np.arange(0, len(time), every)
    names = list(vectors)
    write_raw(folder / lopath.RECORDS[40], ["time"] + names,
              np.column_stack([time[keep]] + [vectors[name][keep] for name in names]))


def test_coarse_step_fails(tmp_path):
    folder = run_folder(tmp_path)
    coarse_record(folder, 5)
    fails(folder, "time step of 5.0000 ps")


def test_step_at_its_limit_is_read(tmp_path):
    folder = run_folder(tmp_path)
    coarse_record(folder, 4)
    assert "nonoverlap_ps" in lopath.run(folder)[0]


def test_stuck_phase_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_record(folder / lopath.RECORDS[40], Shape(),
                 change=lambda time, vectors: vectors["v(lon)"].fill(1.2))
    fails(folder, "0 rising crossings of v\\(lon\\)")


def test_glitch_fails(tmp_path):
    def glitch(time, vectors):
        vectors["v(lop)"][(time > 10.8e-9) & (time < 10.81e-9)] = 0.6
    folder = run_folder(tmp_path)
    write_record(folder / lopath.RECORDS[40], Shape(), change=glitch)
    fails(folder, "expected the LO period")


def test_missing_crossing_fails(tmp_path):
    def held(time, vectors):
        vectors["v(lon)"][time > 10.9e-9] = 1.2
    folder = run_folder(tmp_path)
    write_record(folder / lopath.RECORDS[60], Shape(), change=held)
    fails(folder, "v\\(lop\\) rises 1020.00 ps from the nearest fall of v\\(lon\\)")


def test_phases_in_step_fail(tmp_path):
    def same(time, vectors):
        vectors["v(lon)"] = vectors["v(lop)"].copy()
    folder = run_folder(tmp_path)
    write_record(folder / lopath.RECORDS[40], Shape(), change=same)
    fails(folder, "more than a quarter period")


def test_supply_off_setup_fails(tmp_path):
    folder = run_folder(tmp_path, vddlo_v=0.81)
    fails(folder, "expected vddlo_v = 0.81 V")


def test_missing_setup_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / lopath.SETUP).unlink()
    fails(folder, "no setup file")


@pytest.mark.parametrize("text, says", [("flo_hz = 1e9\nvddlo_v = 0.9\nperiods = 10\n",
                                         "no value for threshold_v"),
                                        ("flo_hz = 1e9\nvddlo_v = 0.9 V\n", "expected 'name = number'"),
                                        ("flo_hz = 1e9\nvddlo_v = 0.9\nthreshold_v = 0.4\n"
                                         "periods = 2.5\n", "whole number")])
def test_garbled_setup_fails(tmp_path, text, says):
    folder = run_folder(tmp_path)
    (folder / lopath.SETUP).write_text(text)
    fails(folder, says)


def test_unsaved_device_node_fails(tmp_path):
    folder = run_folder(tmp_path, cells="unsaved_node.spice")
    fails(folder, "xdut.xbp.xmk has node xdut.xbp.mid, which is not in the raw file")


def test_unknown_element_fails(tmp_path):
    folder = run_folder(tmp_path, cells="unknown_element.spice")
    fails(folder, "element D1 not understood")


def test_devices_inside_dut_only(tmp_path):
    name, devices = lopath.read_devices(run_folder(tmp_path))
    assert name == "xdut"
    assert sorted(device.name for device in devices) == [
        "xdut.xbn.xmn", "xdut.xbn.xmp", "xdut.xbp.xmn", "xdut.xbp.xmp", "xdut.xmi"]
    pmos = next(device for device in devices if device.name == "xdut.xbp.xmp")
    assert pmos.nodes == {"d": "lop", "g": "lo2", "s": "xdut.xbp.x", "b": "xdut.xbp.x"}
    assert pmos.polarity == -1


def test_missing_cells_fail(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "cells.spice").unlink()
    fails(folder, "included by .*run.sp, missing")


def test_failure_exits_non_zero(tmp_path, capsys):
    folder = run_folder(tmp_path)
    (folder / lopath.RECORDS[40]).unlink()
    assert lopath.main([str(folder)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "lopath:" in err and "no raw file" in err

# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def test_ngspice_record(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, which the bench needs")
    shutil.copy(CASES / "ideal.spice", tmp_path)
    result = subprocess.run(["ngspice", "-b", "ideal.spice"], cwd=tmp_path, capture_output=True,
                            text=True, env=dict(os.environ, HOME=str(tmp_path)))
    assert result.returncode == 0, result.stdout + result.stderr
    shutil.copy(CASES / "run.sp", tmp_path / "run.sp")
    shutil.copy(CASES / "cells.spice", tmp_path / "cells.spice")
    write_setup(tmp_path)
    found = lopath.run(tmp_path)[0]
    assert found["nonoverlap_ps"] == pytest.approx(15, abs=1e-3)
    assert found["boost_mv"] == pytest.approx(300, abs=1e-3)
    assert found["idd_ma"] == pytest.approx(3, abs=1e-6)
    assert found["x_low_p_mv"] == pytest.approx(400, abs=1e-3)
    assert found["high_time_difference_ps"] == pytest.approx(0, abs=1e-3)
