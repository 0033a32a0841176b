# ------------------------------------------------------------------------------
# test_twotone.py    tests of the two-tone post-processing
# ------------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hokvane.bench import twotone

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "twotone"

SETUP = {
    "pin_dbm":        -30.0,
    "tone1_hz":       600e6,
    "tone2_hz":       601e6,
    "window_start_s": 300e-9,
    "window_s":       1e-6,
}

# output amplitudes in V
LEVELS = {
    "tone1":     0.0794,
    "tone2":     0.0793,
    "im3_lower": 176e-6,
    "im3_upper": 130e-6,
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def waveform(time, levels, setup):
    """Tones with unrelated phases, plus DC, beat, IM5 and second-harmonic lines."""
    lines = twotone.frequencies(setup)
    tone1, tone2 = setup["tone1_hz"], setup["tone2_hz"]
    extra = {
        0.0:                   1.2e-3,
        tone2 - tone1:         3.0e-3,
        3 * tone1 - 2 * tone2: 8e-6,
        3 * tone2 - 2 * tone1: 6e-6,
        2 * tone1:             2e-4,
        tone1 + tone2:         4e-4,
    }
    spacing = tone2 - tone1
    for k in twotone.QUIET_LINES:
        extra[tone1 - k * spacing] = levels.get("floor", 0.0)
    value = np.zeros_like(time)
    for index, (name, frequency) in enumerate(lines.items()):
        value += levels[name] * np.cos(2 * np.pi * frequency * time + 0.7 * index + 0.3)
    for index, (frequency, level) in enumerate(extra.items()):
        value += level * np.cos(2 * np.pi * frequency * time + 1.1 * index)
    return value


def write_case(folder, levels=LEVELS, step=10e-12, jitter=0.0, span=None, **changes):
    setup = dict(SETUP, **changes)
    start, stop = span or (setup["window_start_s"] - 10e-9,
                           setup["window_start_s"] + setup["window_s"] + 10e-9)
    count = int(round((stop - start) / step)) + 1
    time = np.linspace(start, stop, count)
    if jitter:
        rng = np.random.default_rng(7)
        time[1:-1] += rng.uniform(-jitter, jitter, count - 2) * step
    folder.mkdir(parents=True, exist_ok=True)
    data = np.column_stack((time, waveform(time, levels, setup)))
    np.savetxt(folder / twotone.WAVEFORM, data, fmt="%.15e", header="time vout", comments=" ")
    text = "".join(f"{name} = {value:.15e}\n" for name, value in setup.items())
    (folder / twotone.SETUP).write_text(text)
    return setup


def expected_iip3(pin, tone, im3):
    return pin + 10 * math.log10(tone / im3)


def fails(folder, capsys, says):
    status = twotone.main([str(folder)])
    out, err = capsys.readouterr()
    assert status != 0
    assert "iip3" not in out
    assert says in err
    return err

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step, jitter", [(10e-12, 0.0), (8e-12, 0.4)])
def test_amplitudes_recovered(tmp_path, step, jitter):
    write_case(tmp_path, step=step, jitter=jitter)
    figures = twotone.run(tmp_path)
    assert figures["tone1_mv"] == pytest.approx(LEVELS["tone1"] * 1e3, rel=1e-3)
    assert figures["tone2_mv"] == pytest.approx(LEVELS["tone2"] * 1e3, rel=1e-3)
    assert figures["im3_lower_uv"] == pytest.approx(LEVELS["im3_lower"] * 1e6, rel=1e-3)
    assert figures["im3_upper_uv"] == pytest.approx(LEVELS["im3_upper"] * 1e6, rel=1e-3)


def test_window_is_independent_of_start(tmp_path):
    write_case(tmp_path / "early", window_start_s=300e-9)
    write_case(tmp_path / "late", window_start_s=412.5e-9)
    early = twotone.run(tmp_path / "early")
    late = twotone.run(tmp_path / "late")
    for name in early.keys() - {"floor_uv"}:
        assert late[name] == pytest.approx(early[name], rel=1e-4)


@pytest.mark.parametrize("lower, upper", [(176e-6, 130e-6), (130e-6, 176e-6)])
def test_worse_side_is_picked(tmp_path, lower, upper):
    levels = dict(LEVELS, im3_lower=lower, im3_upper=upper)
    write_case(tmp_path, levels=levels)
    figures = twotone.run(tmp_path)
    lower_iip3 = expected_iip3(-30, LEVELS["tone1"], lower)
    upper_iip3 = expected_iip3(-30, LEVELS["tone2"], upper)
    assert figures["iip3_lower_dbm"] == pytest.approx(lower_iip3, abs=0.01)
    assert figures["iip3_upper_dbm"] == pytest.approx(upper_iip3, abs=0.01)
    assert figures["iip3_dbm"] == min(figures["iip3_lower_dbm"], figures["iip3_upper_dbm"])
    assert figures["iip3_dbm"] == pytest.approx(min(lower_iip3, upper_iip3), abs=0.01)


@pytest.mark.parametrize("target", [-8.01, -7.99])
def test_iip3_around_row_limit(tmp_path, capsys, target):
    im3 = LEVELS["tone1"] / 10 ** ((target + 30) / 10)
    levels = dict(LEVELS, tone2=LEVELS["tone1"], im3_lower=im3, im3_upper=im3 / 2)
    write_case(tmp_path, levels=levels)
    assert twotone.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines())
    value = float(printed["iip3_dbm"])
    assert value == pytest.approx(target, abs=2e-3)
    assert (value >= -8) == (target >= -8)


def test_pin_shifts_iip3(tmp_path):
    write_case(tmp_path / "a", pin_dbm=-30)
    write_case(tmp_path / "b", pin_dbm=-25)
    shift = twotone.run(tmp_path / "b")["iip3_dbm"] - twotone.run(tmp_path / "a")["iip3_dbm"]
    assert shift == pytest.approx(5, abs=1e-9)

# ------------------------------------------------------------------------------
# Window limits
# ------------------------------------------------------------------------------

def test_window_start_at_settling_limit(tmp_path, capsys):
    write_case(tmp_path / "good", window_start_s=200e-9)
    assert twotone.run(tmp_path / "good")["iip3_dbm"] < 0
    write_case(tmp_path / "bad", window_start_s=199e-9)
    fails(tmp_path / "bad", capsys, "before 200 ns of settling")


def test_step_at_limit(tmp_path, capsys):
    largest = 1 / (twotone.MIN_STEPS_PER_PERIOD * 602e6)
    write_case(tmp_path / "good", step=0.99 * largest)
    assert twotone.run(tmp_path / "good")["tone1_mv"] > 0
    write_case(tmp_path / "bad", step=1.01 * largest)
    fails(tmp_path / "bad", capsys, "time step of")


def test_waveform_short_of_window(tmp_path, capsys):
    write_case(tmp_path, span=(290e-9, 1300e-9 - 1e-12))
    fails(tmp_path, capsys, "does not cover the window")


def test_waveform_starting_inside_window(tmp_path, capsys):
    write_case(tmp_path, span=(300e-9 + 1e-12, 1310e-9))
    fails(tmp_path, capsys, "does not cover the window")


def test_tone_off_whole_cycles(tmp_path, capsys):
    # the upper IM3 line moves twice as far as tone2
    write_case(tmp_path / "good", tone2_hz=601e6 + 0.45)
    assert twotone.run(tmp_path / "good")["iip3_dbm"] < 0
    write_case(tmp_path / "bad", tone2_hz=601e6 + 0.55)
    fails(tmp_path / "bad", capsys, "im3_upper at 602000001.1 Hz")


def test_tones_in_wrong_order(tmp_path, capsys):
    write_case(tmp_path, tone1_hz=601e6, tone2_hz=600e6)
    fails(tmp_path, capsys, "expected 0 < tone1 < tone2")


@pytest.mark.parametrize("side", ["im3_lower", "im3_upper"])
def test_missing_im3(tmp_path, capsys, side):
    write_case(tmp_path, levels=dict(LEVELS, **{side: 0.0}))
    fails(tmp_path, capsys, f"{side} at")


@pytest.mark.parametrize("side", ["im3_lower", "im3_upper"])
def test_im3_at_floor_limit(tmp_path, capsys, side):
    floor = 1e-6
    least = floor * 10 ** (twotone.FLOOR_MARGIN_DB / 20)
    write_case(tmp_path / "good", levels=dict(LEVELS, floor=floor, **{side: 1.01 * least}))
    figures = twotone.run(tmp_path / "good")
    assert figures["floor_uv"] == pytest.approx(1.0, rel=1e-3)
    write_case(tmp_path / "bad", levels=dict(LEVELS, floor=floor, **{side: 0.99 * least}))
    fails(tmp_path / "bad", capsys, "dB above the floor")

# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

def copy_case(folder, vout=None, setup="setup.txt"):
    folder.mkdir(parents=True, exist_ok=True)
    if vout:
        shutil.copy(CASES / vout, folder / twotone.WAVEFORM)
    if setup:
        shutil.copy(CASES / setup, folder / twotone.SETUP)
    return folder


def test_missing_waveform(tmp_path, capsys):
    fails(copy_case(tmp_path), capsys, "no waveform file")


def test_missing_setup(tmp_path, capsys):
    write_case(tmp_path)
    (tmp_path / twotone.SETUP).unlink()
    fails(tmp_path, capsys, "no setup file")


def test_empty_waveform(tmp_path, capsys):
    fails(copy_case(tmp_path, "empty_vout.txt"), capsys, "empty waveform file")


def test_garbled_waveform(tmp_path, capsys):
    fails(copy_case(tmp_path, "garbled_vout.txt"), capsys, "unreadable data")


def test_truncated_waveform(tmp_path, capsys):
    fails(copy_case(tmp_path, "truncated_vout.txt"), capsys, "unreadable data")


def test_binary_waveform(tmp_path, capsys):
    write_case(tmp_path)
    (tmp_path / twotone.WAVEFORM).write_bytes(b" time vout\n\xff\xfe\x00\x81\n")
    fails(tmp_path, capsys, "twotone:")


def test_garbled_setup(tmp_path, capsys):
    write_case(tmp_path)
    shutil.copy(CASES / "garbled_setup.txt", tmp_path / twotone.SETUP)
    fails(tmp_path, capsys, "expected 'name = number'")


def test_setup_without_tone(tmp_path, capsys):
    write_case(tmp_path)
    shutil.copy(CASES / "short_setup.txt", tmp_path / twotone.SETUP)
    fails(tmp_path, capsys, "no value for tone2_hz")


def test_wrong_vector(tmp_path, capsys):
    write_case(tmp_path)
    path = tmp_path / twotone.WAVEFORM
    path.write_text(path.read_text().replace("vout", "v(ifp)", 1))
    fails(tmp_path, capsys, "header")


def test_non_finite_sample(tmp_path, capsys):
    write_case(tmp_path)
    path = tmp_path / twotone.WAVEFORM
    lines = path.read_text().splitlines()
    lines[500] = lines[500].split()[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    fails(tmp_path, capsys, "non-finite")


def test_time_not_increasing(tmp_path, capsys):
    write_case(tmp_path)
    path = tmp_path / twotone.WAVEFORM
    lines = path.read_text().splitlines()
    lines[500], lines[501] = lines[501], lines[500]
    path.write_text("\n".join(lines) + "\n")
    fails(tmp_path, capsys, "time does not increase")

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def post(folder=None, environment=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(environment or {})
    command = [sys.executable, "-m", "hokvane.bench.twotone"] + ([str(folder)] if folder else [])
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def test_post_reads_signoff_dir(tmp_path):
    write_case(tmp_path)
    result = post(environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"iip3_dbm", "iip3_lower_dbm", "iip3_upper_dbm", "tone1_mv",
                            "tone2_mv", "im3_lower_uv", "im3_upper_uv", "floor_uv"}
    assert float(printed["iip3_dbm"]) == pytest.approx(
        expected_iip3(-30, LEVELS["tone1"], LEVELS["im3_lower"]), abs=0.01)


def test_post_without_folder_fails():
    result = post()
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""


def test_post_on_empty_folder_fails(tmp_path):
    result = post(environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "no setup file" in result.stderr
    assert result.stdout == ""
