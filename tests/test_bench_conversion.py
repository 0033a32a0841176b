# ------------------------------------------------------------------------------
# test_bench_conversion.py    LO leakage lines of the conversion bench
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
DECK   = ROOT / "build" / "benches" / "conversion.spice"
CASES  = ROOT / "tests" / "cases" / "conversion"
FIGURE = re.compile(r"^([a-z_0-9]+)\s+=\s+(\S+)")

TRAN      = "tran 10p 100n 0 10p"
EDGE_S    = 20e-12
FIGURES   = {"gain_db", "feedthrough_db", "stage_gm_db", "stage_cm_db", "stage_switch_db",
             "lo_leakage_dbm"}
INTEGRALS = {"ifc", "ifs", "ftc", "fts", "rfc", "rfs", "gmc", "gms", "xc", "xs", "loc", "los"}

# The control block is taken from the netlisted deck (make benches) and run
# around sources on the bench's net names, so no kit model is needed.

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def control_block():
    """Top-level code block of the netlisted deck."""
    assert DECK.is_file(), f"{DECK} is missing, run make benches"
    text = DECK.read_text()
    found = re.search(r"^\*\*\*\* begin user architecture code\n(.*?)"
                      r"^\*\*\*\* end user architecture code", text, re.S | re.M)
    assert found, f"{DECK} holds no code block"
    assert ".control" in found.group(1), f"{DECK}: first code block has no control lines"
    return found.group(1)


def schematic_block():
    text = (ROOT / "benches" / "conversion.sch").read_text()
    found = re.search(r'^C \{code_shown\.sym\}.*?value="(.*?)"\}\s*$', text, re.S | re.M)
    assert found, "benches/conversion.sch has no code block"
    return found.group(1).replace("\\{", "{").replace("\\}", "}")


def dbm_to_volts(dbm):
    """Peak voltage that delivers this power into 50 ohm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def simulate(tmp_path, port, frf=6e8, control=None, **values):
    """Figures printed around the stand-in and one port case, the exit status and the log."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    params = "".join(f".param {name}={value!r}\n" for name, value in values.items())
    deck = tmp_path / "conversion.spice"
    deck.write_text("* conversion stand-in\n"
                    + (CASES / "stand_in.cir").read_text()
                    + (CASES / port).read_text()
                    + (control or control_block())
                    + params
                    + f".param frf={frf!r}\n.end\n")
    (tmp_path / ".spiceinit").write_text("set numdgt=10\n")
    environment = dict(os.environ, HOME=str(tmp_path))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    figures = {}
    for line in log.splitlines():
        if found := FIGURE.match(line.strip()):
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                pass
    return figures, run.returncode, log


def voided(log):
    """True when the log holds a line that makes signoff discard the run."""
    return re.search(r"(?m)^(Error|ERROR|Warning from checkvalid)", log) is not None


def leakage(tmp_path, port, frf=6e8, **values):
    figures, status, log = simulate(tmp_path, port, frf, **values)
    assert status == 0 and not voided(log), log
    assert math.isfinite(figures["lo_leakage_dbm"]), log
    return figures["lo_leakage_dbm"]


def refused(tmp_path, port, says, frf=6e8, control=None, **values):
    figures, status, log = simulate(tmp_path, port, frf, control, **values)
    assert status != 0 or voided(log), log
    assert "lo_leakage_dbm" not in figures, log
    assert says in log, log
    return figures

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_holds_the_schematic_control_block():
    assert control_block().strip() == schematic_block().strip()


def test_every_figure_printed(tmp_path):
    figures, status, log = simulate(tmp_path, "port_tones.cir", a_lo=dbm_to_volts(-60))
    assert status == 0 and not voided(log), log
    assert set(figures) == FIGURES | INTEGRALS

# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frf", [3e8, 6e8, 9e8, 1.2e9])
@pytest.mark.parametrize("phase", [0, 115])
def test_known_tone(tmp_path, frf, phase):
    value = leakage(tmp_path, "port_tones.cir", frf, a_lo=dbm_to_volts(-60), phase_lo=phase)
    assert value == pytest.approx(-60, abs=0.05)


@pytest.mark.parametrize("lo_dbm, rf_dbm", [(-60, -30), (-30, -60)])
def test_flo_tone_followed_beside_frf_tone(tmp_path, lo_dbm, rf_dbm):
    value = leakage(tmp_path, "port_tones.cir", a_lo=dbm_to_volts(lo_dbm),
                    a_rf=dbm_to_volts(rf_dbm), phase_rf=30)
    assert value == pytest.approx(lo_dbm, abs=0.05)


def test_lo_harmonics_and_offset_left_out(tmp_path):
    value = leakage(tmp_path, "port_tones.cir", a_lo=dbm_to_volts(-70), a_dc=0.3,
                    a_lo2=dbm_to_volts(-40), a_lo3=dbm_to_volts(-35), a_rf=dbm_to_volts(-40))
    assert value == pytest.approx(-70, abs=0.05)


# The fundamental of a 50 % trapezoid from 0 to A is 2A/pi, less by the sinc
# of its edges.
@pytest.mark.parametrize("frf", [3e8, 1.2e9])
def test_square_wave_fundamental(tmp_path, frf):
    flo = frf - 20e6
    amplitude = 2e-3
    edge = math.pi * flo * EDGE_S
    fundamental = 2 * amplitude / math.pi * math.sin(edge) / edge
    expected = 10 * math.log10(fundamental ** 2 / (2 * 50) / 1e-3)
    value = leakage(tmp_path, "port_square.cir", frf, a_lo=amplitude, a_rf=dbm_to_volts(-40))
    assert value == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("target", [-60.01, -59.99])
def test_either_side_of_limit(tmp_path, target):
    value = leakage(tmp_path, "port_tones.cir", a_lo=dbm_to_volts(target), a_rf=dbm_to_volts(-40))
    assert value == pytest.approx(target, abs=2e-3)
    assert (value > -60) == (target > -60)

# ------------------------------------------------------------------------------
# Refused runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frf", [6.1e8, 6e8 + 1e3])
def test_frf_off_grid(tmp_path, frf):
    figures = refused(tmp_path, "port_tones.cir", "frf off the 20 MHz grid", frf,
                      a_lo=dbm_to_volts(-60))
    assert not figures.keys() & FIGURES


def test_short_record(tmp_path):
    control = control_block()
    assert control.count(TRAN) == 1
    short = control.replace(TRAN, "tran 10p 99n 0 10p")
    figures = refused(tmp_path, "port_tones.cir", "transient ends before the window",
                      control=short, a_lo=dbm_to_volts(-60))
    assert not figures.keys() & FIGURES


def test_missing_port(tmp_path):
    refused(tmp_path, "no_port.cir", "v(port)")


def test_dead_port(tmp_path):
    refused(tmp_path, "dead_port.cir", "no signal at flo on PORT")
