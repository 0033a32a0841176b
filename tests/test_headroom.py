# ------------------------------------------------------------------------------
# test_headroom.py    tests of the VDS over VDSAT reader
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from hokvane.bench import headroom

ROOT = Path(__file__).resolve().parents[1]
SLOW = ROOT / "tests" / "cases" / "headroom" / "slow" / headroom.FILE


def values():
    return headroom.read(SLOW)


def write(path, table):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in table.items()))


def sim_folder(tmp_path, corners):
    """A signoff sim output folder with one oppoint run per corner."""
    for corner, table in corners.items():
        write(tmp_path / "spec" / "oppoint" / corner / headroom.FILE, table)
    return tmp_path


def with_mn3(table, vds):
    changed = dict(table)
    changed["vds_mn3"] = vds
    return changed


def run(*args, env=None):
    return subprocess.run([sys.executable, "-m", "hokvane.bench.headroom", *args],
                          capture_output=True, text=True, cwd=ROOT, env=env)

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_headroom_is_vds_less_vdsat_in_mv():
    rooms = headroom.headroom_mv(values())
    assert rooms["mn3"] == pytest.approx((0.21857920758 - 0.16612120608) * 1e3)
    assert rooms["mp_p"] == pytest.approx((0.52282864221 - 0.22882920497) * 1e3)


def test_least_of_the_slow_case_is_mn3():
    assert headroom.least(headroom.headroom_mv(values()))[0] == "mn3"


def test_least_in_both_orders():
    assert headroom.least({"a": 80.0, "b": 60.0}) == ("b", 60.0)
    assert headroom.least({"a": 60.0, "b": 80.0}) == ("a", 60.0)


def test_least_of_nothing_fails():
    with pytest.raises(headroom.HeadroomError):
        headroom.least({})

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_table_just_under_the_aim_exits_1(tmp_path):
    base = values()
    under = with_mn3(base, base["vdss_mn3"] + 0.0499)
    folder = sim_folder(tmp_path, {"slow": under})
    result = run("--table", str(folder))
    assert result.returncode == 1
    assert "under the aim" in result.stdout
    assert "least at slow: 49.9 mV, mn3" in result.stdout


def test_table_just_over_the_aim_exits_0(tmp_path):
    base = values()
    over = with_mn3(base, base["vdss_mn3"] + 0.0501)
    folder = sim_folder(tmp_path, {"slow": over})
    result = run("--table", str(folder))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "under the aim" not in result.stdout


def test_table_names_the_worst_corner_in_both_orders(tmp_path):
    base = values()
    low = with_mn3(base, base["vdss_mn3"] + 0.060)
    high = with_mn3(base, base["vdss_mn3"] + 0.090)
    for first, second, worst in (("a_corner", "b_corner", "b_corner"),
                                 ("b_corner", "a_corner", "a_corner")):
        folder = tmp_path / first
        sim_folder(folder, {first: high, second: low})
        lines, under = headroom.table(folder)
        assert under == []
        assert lines[-1] == f"least of all: 60.0 mV, mn3 at {worst}"


def test_table_without_runs_fails(tmp_path):
    result = run("--table", str(tmp_path))
    assert result.returncode == 2
    assert "no oppoint runs" in result.stderr


def test_missing_file_fails(tmp_path):
    (tmp_path / "spec" / "oppoint" / "slow").mkdir(parents=True)
    result = run("--table", str(tmp_path))
    assert result.returncode == 2
    assert "no operating-point file" in result.stderr


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "spec" / "oppoint" / "slow" / headroom.FILE
    path.parent.mkdir(parents=True)
    path.write_text(SLOW.read_text().replace("vds_mn3 = ", "vds_mn3 = x"))
    result = run("--table", str(tmp_path))
    assert result.returncode == 2
    assert "expected 'name = number'" in result.stderr


def test_missing_device_fails(tmp_path):
    table = values()
    del table["vdss_mp1"]
    write(tmp_path / headroom.FILE, table)
    result = run(str(tmp_path))
    assert result.returncode == 2
    assert "no value for vdss_mp1" in result.stderr

# ------------------------------------------------------------------------------
# Post script of one run
# ------------------------------------------------------------------------------

def test_post_prints_every_device_and_the_least(tmp_path):
    write(tmp_path / headroom.FILE, values())
    result = run(env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len([line for line in lines if line.startswith("headroom_")]) == len(headroom.DEVICES) + 1
    assert "headroom_least_mv = 52.458" in result.stdout
    assert lines[-1] == "least headroom: mn3 (hk_bias, MN3)"


def test_post_without_a_folder_fails():
    result = run(env={"PATH": ""})
    assert result.returncode == 2

# ------------------------------------------------------------------------------
# Hand figure of VDSAT
# ------------------------------------------------------------------------------

def test_hand_vdsat_of_mn3_at_slow_is_near_the_printed():
    printed, figure = headroom.hand(values())
    assert printed == pytest.approx(166.12, abs=0.01)
    assert figure == pytest.approx(185.9, abs=0.5)
    assert 0.8 < figure / printed < 1.25


def test_hand_vdsat_grows_with_overdrive():
    low = headroom.hand_vdsat(0.060, 3.83336e-4, 2.82731e-5, 85)
    high = headroom.hand_vdsat(0.100, 3.83336e-4, 2.82731e-5, 85)
    assert low == pytest.approx(0.1672, abs=0.0005)
    assert high == pytest.approx(0.2064, abs=0.0005)


def test_hand_vdsat_without_a_fit_fails():
    # gm/ID of 40 /V at 85 C is beyond weak inversion with n >= 1
    with pytest.raises(headroom.HeadroomError):
        headroom.hand_vdsat(0.08, 1.2e-3, 3e-5, 85)


def test_hand_vdsat_refuses_zero_current():
    with pytest.raises(headroom.HeadroomError):
        headroom.hand_vdsat(0.08, 4e-4, 0.0, 85)
