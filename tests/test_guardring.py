# ------------------------------------------------------------------------------
# test_guardring.py    guard-ring check on layouts drawn into tmp_path
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from hokvane.guardring import check_layout
from cases import guardring_cases as cases

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def run(tmp_path, draw, *args, distance=10.0, name="case.gds"):
    path = tmp_path / name
    draw(path, *args)
    return check_layout(path, distance)


def only_finding(result):
    assert result.ran, result.lines
    assert len(result.findings) == 1, result.lines
    return result.findings[0]

# ------------------------------------------------------------------------------
# Clean cells
# ------------------------------------------------------------------------------

def test_clean_nmos_passes(tmp_path):
    result = run(tmp_path, cases.nmos_cell)
    assert result.passed and result.exit_code == 0, result.lines
    assert result.gates == 1 and result.bodies == 0
    assert result.lines[-1].startswith("PASS NMOS_RING: 1 gates and 0 rppd bodies enclosed, "
                                       "worst distance ")


def test_clean_pmos_in_ntap_ring_passes(tmp_path):
    result = run(tmp_path, cases.pmos_cell)
    assert result.passed, result.lines
    assert [d.kind for d in result.devices] == ["pmos"]


def test_shapes_without_devices_pass(tmp_path):
    result = run(tmp_path, cases.no_device)
    assert result.passed, result.lines
    assert result.lines == ["PASS RING_ONLY: no gate or rppd body, nothing to enclose"]

# ------------------------------------------------------------------------------
# Broken rings
# ------------------------------------------------------------------------------

NO_PTAP = "FAIL NMOS_RING: nmos gate at (3.00, 3.00) um has no closed ptap ring"


def test_ring_removed_fails(tmp_path):
    result = run(tmp_path, cases.nmos_cell, False)
    assert only_finding(result) == NO_PTAP
    assert result.exit_code == 1


def test_ring_with_gap_fails(tmp_path):
    assert only_finding(run(tmp_path, cases.nmos_gap)) == NO_PTAP


def test_ring_without_contacts_on_one_side_fails(tmp_path):
    draw = lambda p: cases.nmos_cell(p, no_contacts_side="right")
    assert only_finding(run(tmp_path, draw)) == NO_PTAP


def test_ring_without_metal1_on_one_side_fails(tmp_path):
    draw = lambda p: cases.nmos_cell(p, no_metal_side="right")
    assert only_finding(run(tmp_path, draw)) == NO_PTAP


def test_ntap_ring_around_nmos_fails(tmp_path):
    draw = lambda p: cases.nmos_cell(p, kind="ntap", well="ring")
    assert only_finding(run(tmp_path, draw)) == NO_PTAP + " (only an ntap ring encloses it)"


def test_ptap_ring_around_pmos_fails(tmp_path):
    result = run(tmp_path, cases.pmos_cell, "ptap")
    assert only_finding(result) == ("FAIL PMOS_RING: pmos gate at (3.00, 3.00) um has no "
                                    "closed ntap ring (only a ptap ring encloses it)")

# ------------------------------------------------------------------------------
# Distance
# ------------------------------------------------------------------------------

def test_ring_just_beyond_distance_fails(tmp_path):
    result = run(tmp_path, cases.nmos_at_distance, 10.05)
    assert only_finding(result) == ("FAIL NMOS_FAR: nmos gate at (0.00, 9.05) um is "
                                    "10.050 um from its ptap ring, beyond 10 um")
    assert result.worst_distance == pytest.approx(10.05, abs=1e-3)


def test_ring_just_inside_distance_passes(tmp_path):
    result = run(tmp_path, cases.nmos_at_distance, 9.95)
    assert result.passed, result.lines
    assert result.worst_distance == pytest.approx(9.95, abs=1e-3)


def test_distance_option_is_honoured(tmp_path):
    result = run(tmp_path, cases.nmos_at_distance, 9.95, distance=9.9)
    assert "beyond 9.9 um" in only_finding(result)


def test_nearest_of_several_rings_counts(tmp_path):
    alone = run(tmp_path, cases.nmos_cell, name="alone.gds")
    nested = run(tmp_path, cases.nested_rings, name="nested.gds")
    assert nested.passed, nested.lines
    assert nested.worst_distance == pytest.approx(alone.worst_distance, abs=1e-6)
    assert nested.worst_distance < 3.0


@pytest.mark.parametrize("far_first", [False, True])
def test_worst_distance_is_the_larger_gate(tmp_path, far_first):
    result = run(tmp_path, cases.two_gates, far_first)
    assert result.passed and result.gates == 2, result.lines
    assert result.worst_distance == pytest.approx(cases.TWO_GATES_WORST_UM, abs=1e-3)


def test_hand_distance_to_reflex_corner(tmp_path):
    # The gate's far corner (8, 9) um is 5.0 um from the ring's reflex corner at (5, 5) um.
    # A Manhattan metric would give 7 and a squared one 25.
    result = run(tmp_path, cases.hand_distance)
    assert result.passed, result.lines
    assert result.worst_distance == pytest.approx(cases.HAND_DISTANCE_UM, rel=0.01)

# ------------------------------------------------------------------------------
# rppd
# ------------------------------------------------------------------------------

def test_rppd_without_ring_fails(tmp_path):
    result = run(tmp_path, cases.rppd_cell, False)
    # body without its contact heads
    assert only_finding(result) == ("FAIL RPPD_RING: rppd body at (0.50, 2.00) um "
                                    "has no closed ptap ring")


def test_rppd_with_ptap_ring_passes(tmp_path):
    result = run(tmp_path, cases.rppd_cell)
    assert result.passed and result.bodies == 1 and result.gates == 0, result.lines
    assert result.worst_distance == pytest.approx(2.5, abs=1e-3)

# ------------------------------------------------------------------------------
# Files that cannot be checked
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("draw, reason", [
    (None, "no such file"),
    (cases.garbled, "unreadable GDS"),
    (cases.two_tops, "2 top cells"),
    (cases.empty_top, "has no shapes"),
])
def test_cant_run(tmp_path, draw, reason):
    path = tmp_path / "bad.gds"
    if draw is not None:
        draw(path)
    result = check_layout(path, 10.0)
    assert not result.ran and not result.passed and result.exit_code == 2
    assert len(result.lines) == 1
    assert result.lines[0].startswith(f"ERROR {path}: ") and reason in result.lines[0]


def test_truncated_gds_cant_run(tmp_path):
    good = Path(cases.nmos_cell(tmp_path / "good.gds"))
    bad = tmp_path / "truncated.gds"
    bad.write_bytes(good.read_bytes()[: good.stat().st_size // 2])
    assert check_layout(bad, 10.0).exit_code == 2

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def cli(*args):
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", "hokvane.guardring", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def test_cli_exit_codes(tmp_path):
    clean = cases.nmos_cell(tmp_path / "clean.gds")
    bare = cases.nmos_cell(tmp_path / "bare.gds", ring=False)
    missing = tmp_path / "missing.gds"

    done = cli(clean)
    assert done.returncode == 0 and done.stdout.startswith("PASS NMOS_RING: 1 gates"), done
    done = cli(clean, bare)
    assert done.returncode == 1 and NO_PTAP + "\n" in done.stdout, done
    done = cli(clean, bare, missing)
    assert done.returncode == 2 and f"ERROR {missing}: no such file" in done.stdout, done
    done = cli("--distance", "2.0", clean)
    assert done.returncode == 1 and "beyond 2 um" in done.stdout, done
