# ------------------------------------------------------------------------------
# test_bench_noise_match.py    control code of the noise and match benches
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")

# The control code is taken from the testbenches themselves and run around
# stand-ins whose figures are known in closed form, so no kit model is needed.

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def control_code(bench):
    """Text of the code block of a testbench, with xschem's brace escapes undone."""
    text = (ROOT / "benches" / f"{bench}.sch").read_text()
    found = re.search(r'^C \{code_shown\.sym\}.*?value="(.*?)"\}\s*$', text, re.S | re.M)
    assert found, f"benches/{bench}.sch has no code block"
    return found.group(1).replace("\\{", "{").replace("\\}", "}")


def simulate(tmp_path, bench, circuit, temp=27):
    """Figures printed by the bench's control code around a stand-in circuit, and the log."""
    deck = tmp_path / f"{bench}.spice"
    deck.write_text(f"* {bench} stand-in\n{circuit}\n.temp {temp}\n{control_code(bench)}\n.end\n")
    (tmp_path / ".spiceinit").write_text("set numdgt=10\n")
    environment = dict(os.environ, HOME=str(tmp_path))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, timeout=60)
    log = run.stdout + run.stderr
    figures = {}
    for line in log.splitlines():
        if found := FIGURE.match(line.strip()):
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                pass
    return figures, log


def measured(tmp_path, bench, circuit, temp=27):
    """Figures of a run that signoff would keep."""
    figures, log = simulate(tmp_path, bench, circuit, temp)
    assert not voided(log), log
    return figures


def voided(log):
    """True when the log holds a line that makes signoff discard the run."""
    return re.search(r"(?m)^(Error|ERROR|Warning from checkvalid)", log) is not None


def db(value):
    return 20 * math.log10(abs(value))

# ------------------------------------------------------------------------------
# Noise bench
# ------------------------------------------------------------------------------

# The port EMF is amplified by gain into GMP, and a resistor alone on GMN adds
# 4kTR at the circuit temperature. Nothing loads PORT, so the port resistor's
# share is 4 k T0 RS gain^2.
def noise_stand_in(gain, extra_ohm):
    return f"""VRF SRC 0 dc 0 ac 1
RS SRC PORT 50
xdut PORT stand_in
.subckt stand_in port
E1 gmp 0 port 0 {gain}
RN gmn 0 {extra_ohm}
.ends"""


def noise_figure_db(gain, extra_ohm, temp):
    return 10 * math.log10(1 + (temp + 273.15) * extra_ohm / (T0 * RS * gain ** 2))


def extra_for(nf_db, gain, temp=27):
    """Resistance on GMN that gives this noise figure."""
    return (10 ** (nf_db / 10) - 1) * T0 * RS * gain ** 2 / (temp + 273.15)


@pytest.mark.parametrize("temp", [27, 85, -40])
def test_port_resistor_held_at_290_k(tmp_path, temp):
    figures = measured(tmp_path, "noise", noise_stand_in(4.0, 300.0), temp)
    assert figures["port_temp_k"] == pytest.approx(T0, rel=1e-5)
    assert figures["noise_port"] == pytest.approx(4 * BOLTZMANN * T0 * RS * 16.0, rel=1e-5)
    assert figures["noise_port"] == pytest.approx(figures["noise_port_hand"], rel=1e-5)
    assert figures["nf_db"] == pytest.approx(noise_figure_db(4.0, 300.0, temp), abs=1e-4)


def test_gain_is_printed_from_the_port_emf(tmp_path):
    figures = measured(tmp_path, "noise", noise_stand_in(3.0, 100.0))
    assert figures["gain_db"] == pytest.approx(db(3.0), abs=1e-6)


@pytest.mark.parametrize("target, past", [(5.01, True), (4.99, False)])
def test_noise_figure_either_side_of_limit(tmp_path, target, past):
    figures = measured(tmp_path, "noise", noise_stand_in(4.0, extra_for(target, 4.0)))
    assert figures["nf_db"] == pytest.approx(target, abs=1e-4)
    assert (figures["nf_db"] > 5) == past


def test_noise_without_output_net_is_voided(tmp_path):
    circuit = noise_stand_in(4.0, 300.0).replace("RN gmn 0", "RN gmx 0")
    _, log = simulate(tmp_path, "noise", circuit)
    assert voided(log), log

# ------------------------------------------------------------------------------
# Match bench
# ------------------------------------------------------------------------------

def match_stand_in(load):
    return f"VRF SRC 0 dc 0 ac 1\nRS SRC PORT 50\n{load}"


def reflection(impedance):
    return (impedance - RS) / (impedance + RS)


def test_resistive_load(tmp_path):
    figures = measured(tmp_path, "match", match_stand_in("RL PORT 0 75"))
    assert figures["s11_db"] == pytest.approx(db(reflection(75)), abs=1e-6)
    assert figures["zin_re_600"] == pytest.approx(75, rel=1e-6)
    assert figures["zin_im_600"] == pytest.approx(0, abs=1e-6)
    assert figures["f_600_ghz"] == pytest.approx(0.6, rel=1e-9)


def test_capacitive_load_has_negative_reactance(tmp_path):
    load = "RL PORT mid 40\nCL mid 0 10p"
    figures = measured(tmp_path, "match", match_stand_in(load))
    reactance = -1 / (2 * math.pi * 0.6e9 * 10e-12)
    assert figures["zin_re_600"] == pytest.approx(40, rel=1e-6)
    assert figures["zin_im_600"] == pytest.approx(reactance, rel=1e-6)
    assert figures["s11_db_600"] == pytest.approx(db(reflection(complex(40, reactance))), abs=1e-6)


def test_worst_point_at_top_of_band(tmp_path):
    figures = measured(tmp_path, "match", match_stand_in("RL PORT 0 50\nCL PORT 0 2p"))
    admittance = 1 / 50 + 2j * math.pi * 1.2e9 * 2e-12
    assert figures["s11_worst_ghz"] == pytest.approx(1.2, rel=1e-9)
    assert figures["s11_db"] == pytest.approx(db(reflection(1 / admittance)), abs=1e-6)


def test_worst_point_at_bottom_of_band(tmp_path):
    load = "RL PORT mid 50\nCL mid 0 20p"
    figures = measured(tmp_path, "match", match_stand_in(load))
    impedance = 50 - 1j / (2 * math.pi * 0.3e9 * 20e-12)
    assert figures["s11_worst_ghz"] == pytest.approx(0.3, rel=1e-9)
    assert figures["s11_db"] == pytest.approx(db(reflection(impedance)), abs=1e-6)


def test_worst_point_inside_band(tmp_path):
    # a series resonance at 0.75 GHz shunts the port
    load = "RL PORT 0 50\nRB PORT a 5\nLB a b 10n\nCB b 0 4.5p"
    figures = measured(tmp_path, "match", match_stand_in(load))

    def value(frequency):
        omega = 2 * math.pi * frequency
        branch = 5 + 1j * omega * 10e-9 + 1 / (1j * omega * 4.5e-12)
        return db(reflection(1 / (1 / 50 + 1 / branch)))

    points = [0.3e9 + 30e6 * index for index in range(31)]
    worst = max(points, key=value)
    assert 0.3e9 < worst < 1.2e9
    assert figures["s11_worst_ghz"] == pytest.approx(worst / 1e9, rel=1e-9)
    assert figures["s11_db"] == pytest.approx(value(worst), abs=1e-6)


@pytest.mark.parametrize("ohm, past", [(96.3, True), (96.2, False)])
def test_s11_either_side_of_limit(tmp_path, ohm, past):
    figures = measured(tmp_path, "match", match_stand_in(f"RL PORT 0 {ohm}"))
    assert figures["s11_db"] == pytest.approx(db(reflection(ohm)), abs=1e-6)
    assert (figures["s11_db"] > -10) == past


def test_match_without_port_net_is_voided(tmp_path):
    circuit = "VRF SRC 0 dc 0 ac 1\nRS SRC PRT 50\nRL PRT 0 50"
    _, log = simulate(tmp_path, "match", circuit)
    assert voided(log), log
