# ------------------------------------------------------------------------------
# test_dsbnoise.py    tests of the transient DSB noise bench
# ------------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hokvane.bench import dsbnoise

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "dsbnoise"

STEP   = dsbnoise.STEP_S
RECORD = dsbnoise.SETTLE_S + 4 * dsbnoise.WINDOW_S

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def white(density, stop=RECORD, step=STEP, seed=5, jitter=0.0):
    """(time, value) of white noise of one-sided density on a grid of the step,
    held for each step; time points may be moved by a fraction of the step."""
    rng = np.random.default_rng(seed)
    count = int(round(stop / step)) + 1
    time = step * np.arange(count)
    if jitter:
        time[1:-1] += rng.uniform(-jitter, jitter, count - 2) * step
    value = rng.normal(0, math.sqrt(density / (2 * step)), count)
    return time, value


def write_raw(path, names, values, points=None, data=None, flags="real"):
    """A binary raw file in ngspice's layout."""
    lines = [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
             for index, name in enumerate(names)]
    header = ["Title: * dsbnoise case", "Date: none", "Plotname: Transient Analysis",
              f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {points or values.shape[0]}", "Variables:"] + lines + ["Binary:"]
    body = data if data is not None else values.astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + body)
    return path


def write_run(folder, run, time, output, port=None):
    port = np.zeros_like(time) if port is None else port
    values = np.column_stack((time, output / 2, -output / 2, port))
    return write_raw(folder / f"dsbnoise_{run}.raw", ["time", "v(ifp)", "v(ifn)", "v(pn)"], values)


def element(name, kind="mos", nodes=("a", "b"), gate="", polarity=0):
    return dsbnoise.Element(name, kind, nodes, gate, polarity)


def vectors(found, load=0.0):
    """Noise vectors of one .noise point: element -> output density in V2/Hz."""
    result = {}
    for name, value in found.items():
        result[name] = math.sqrt(value)
    result["onoise_rif"] = math.sqrt(load)
    result["onoise_spectrum"] = math.sqrt(sum(found.values()) + load)
    return result


def simulator():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, which the bench needs")

# ------------------------------------------------------------------------------
# Density
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("jitter", [0.0, 0.4])
def test_white_density_recovered(jitter):
    density = 3e-17
    time, value = white(density, jitter=jitter)
    found, error = dsbnoise.density(time, value)
    assert abs(found - density) < 3 * error
    bins = 4 * np.count_nonzero((np.fft.rfftfreq(int(round(dsbnoise.WINDOW_S / STEP)), STEP)
                                 >= dsbnoise.BAND_HZ[0]) &
                                (np.fft.rfftfreq(int(round(dsbnoise.WINDOW_S / STEP)), STEP)
                                 <= dsbnoise.BAND_HZ[1]))
    assert 0.5 < error / (density / math.sqrt(bins)) < 2


def test_density_scales_with_power():
    time, value = white(1e-16)
    low, _ = dsbnoise.density(time, value)
    high, _ = dsbnoise.density(time, 3 * value)
    assert high == pytest.approx(9 * low, rel=1e-9)


def test_tone_outside_band_is_not_read():
    time, value = white(1e-16)
    tone = 1e-3 * np.cos(2 * np.pi * 580e6 * time) + 2e-4
    clean, error = dsbnoise.density(time, value)
    assert dsbnoise.density(time, value + tone)[0] == pytest.approx(clean, abs=0.01 * error)


@pytest.mark.parametrize("rest, port", [(2e-17, 1e-17), (1e-17, 2e-17)])
def test_unequal_densities(rest, port):
    stop = dsbnoise.SETTLE_S + 16 * dsbnoise.WINDOW_S
    time, port_noise = white(port, stop=stop, seed=11)
    _, rest_noise = white(rest, stop=stop, seed=12)
    figures = dsbnoise.noise_figure((time, port_noise + rest_noise), (time, port_noise))
    expected = 10 * math.log10(1 + rest / port)
    assert abs(figures["nf_dsb_db"] - expected) < 3 * figures["nf_dsb_error_db"]
    assert abs(figures["nf_dsb_plain_db"] - expected) < 3 * figures["nf_dsb_plain_error_db"]
    assert figures["density_port"] == pytest.approx(port, rel=0.2)
    assert figures["density_all"] == pytest.approx(port + rest, rel=0.2)


def test_difference_holds_less_spread_than_plain_ratio():
    time, port_noise = white(1e-17, seed=21)
    _, rest_noise = white(1e-17, seed=22)
    figures = dsbnoise.noise_figure((time, port_noise + rest_noise), (time, port_noise))
    assert figures["nf_dsb_error_db"] < figures["nf_dsb_plain_error_db"]


def test_records_on_other_time_points():
    time, port_noise = white(1e-17, seed=31)
    _, rest_noise = white(1e-17, seed=32)
    moved = time.copy()
    moved[1:-1] += 0.3 * STEP
    every = np.interp(moved, time, port_noise + rest_noise)
    figures = dsbnoise.noise_figure((moved, every), (time, port_noise))
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(2), abs=0.5)


def test_no_port_noise_fails():
    time, rest_noise = white(1e-17)
    with pytest.raises(dsbnoise.BenchError, match="no density in the denominator"):
        dsbnoise.noise_figure((time, rest_noise), (time, np.zeros_like(time)))

# ------------------------------------------------------------------------------
# Record limits
# ------------------------------------------------------------------------------

def test_record_of_least_windows():
    stop = dsbnoise.SETTLE_S + dsbnoise.MIN_WINDOWS * dsbnoise.WINDOW_S
    time, value = white(1e-17, stop=stop)
    _, found = dsbnoise.periodograms(time, value, dsbnoise.SETTLE_S, dsbnoise.WINDOW_S)
    assert len(found) == dsbnoise.MIN_WINDOWS


def test_record_too_short_for_resolution():
    stop = dsbnoise.SETTLE_S + dsbnoise.MIN_WINDOWS * dsbnoise.WINDOW_S - 2 * STEP
    time, value = white(1e-17, stop=stop)
    with pytest.raises(dsbnoise.BenchError, match="at least 2 are needed for 2 MHz resolution"):
        dsbnoise.density(time, value)


def test_record_starting_after_settling_fails():
    time, value = white(1e-17)
    with pytest.raises(dsbnoise.BenchError, match="record starts at"):
        dsbnoise.density(time + 2 * dsbnoise.SETTLE_S, value)


def test_band_above_half_sample_rate_fails():
    time, value = white(1e-17)
    with pytest.raises(dsbnoise.BenchError, match="above half the sample rate"):
        dsbnoise.density(time, value, band=(10e6, 0.6 / STEP))


def test_band_narrower_than_sub_bands_fails():
    time, value = white(1e-17)
    with pytest.raises(dsbnoise.BenchError, match="bins of 2 MHz in the band"):
        dsbnoise.density(time, value, band=(19e6, 21e6))

# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def test_raw_round_trip(tmp_path):
    time, value = white(1e-17, stop=dsbnoise.SETTLE_S + 3 * dsbnoise.WINDOW_S)
    write_run(tmp_path, "all", time, value)
    found_time, found = dsbnoise.record(tmp_path, "all")
    assert np.array_equal(found_time, time)
    assert np.allclose(found, value, rtol=0, atol=1e-18)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(dsbnoise.BenchError, match="no raw file"):
        dsbnoise.record(tmp_path, "all")


@pytest.mark.parametrize("case, says", [("garbled.raw", "2 variables listed of 4"),
                                        ("ascii.raw", "not a binary raw file")])
def test_garbled_raw_fails(tmp_path, case, says):
    shutil.copy(CASES / case, tmp_path / "dsbnoise_all.raw")
    with pytest.raises(dsbnoise.BenchError, match=says):
        dsbnoise.record(tmp_path, "all")


def test_truncated_raw_fails(tmp_path):
    values = np.zeros((10, 4))
    write_raw(tmp_path / "dsbnoise_all.raw", ["time", "v(ifp)", "v(ifn)", "v(pn)"], values,
              data=values.astype("<f8").tobytes()[:-8])
    with pytest.raises(dsbnoise.BenchError, match="bytes of data"):
        dsbnoise.record(tmp_path, "all")


def test_complex_raw_fails(tmp_path):
    values = np.zeros((10, 4))
    write_raw(tmp_path / "dsbnoise_all.raw", ["time", "v(ifp)", "v(ifn)", "v(pn)"], values,
              flags="complex")
    with pytest.raises(dsbnoise.BenchError, match="expected real"):
        dsbnoise.record(tmp_path, "all")


def test_raw_without_output_fails(tmp_path):
    values = np.zeros((10, 2))
    values[:, 0] = np.arange(10)
    write_raw(tmp_path / "dsbnoise_all.raw", ["time", "v(ifp)"], values)
    with pytest.raises(dsbnoise.BenchError, match="no v\\(ifn\\)"):
        dsbnoise.record(tmp_path, "all")


def test_non_finite_raw_fails(tmp_path):
    values = np.zeros((10, 4))
    values[:, 0] = np.arange(10)
    values[4, 1] = np.nan
    write_raw(tmp_path / "dsbnoise_all.raw", ["time", "v(ifp)", "v(ifn)", "v(pn)"], values)
    with pytest.raises(dsbnoise.BenchError, match="non-finite"):
        dsbnoise.record(tmp_path, "all")


def test_same_port_noise(tmp_path):
    step = dsbnoise.noise_step(6e8)
    time, port = white(1e-17, stop=20 * step, step=step / 5)
    write_run(tmp_path, "all", time, port, port)
    write_run(tmp_path, "port", time, port, port)
    dsbnoise.same_port_noise(tmp_path, ["all", "port"], step, 20 * step)
    write_run(tmp_path, "port", time, port, np.roll(port, 5))
    with pytest.raises(dsbnoise.BenchError, match="drew different port noise"):
        dsbnoise.same_port_noise(tmp_path, ["all", "port"], step, 20 * step)


def test_transient_short_of_stop_fails():
    with pytest.raises(dsbnoise.BenchError, match="before 1100.000 ns"):
        dsbnoise.check_stop(np.linspace(0, 1e-6, 11), 1.1e-6, "all")

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_flat_elements():
    elements = dsbnoise.read_elements(CASES / "flat.spice", CASES / "bench.spice")
    found = {element.name: element for element in elements}
    assert set(found) == {"xdut.x0", "xdut.x1", "xdut.x2", "xdut.x3", "xdut.x4",
                          "xdut.r0", "xdut.r1", "xdut.r2"}
    assert found["xdut.x1"].nodes == ("xdut.ifp__label7xt11__joined10",
                                      "xdut.xp__a_14995_15118t30__joined11")
    assert (found["xdut.x1"].gate, found["xdut.x1"].polarity) == ("lop", 1)
    assert (found["xdut.x2"].gate, found["xdut.x2"].polarity) == ("lon", -1)
    assert found["xdut.x2"].nodes == ("ifp", "xdut.xp")
    assert not found["xdut.x4"].switch
    assert found["xdut.x0"].kind == "rppd"
    assert found["xdut.r0"].nodes == ("ifp", "xdut.ifp__label7xt11__joined10")


def test_hierarchical_elements():
    elements = dsbnoise.read_elements(CASES / "hierarchical.spice", CASES / "bench.spice")
    found = {element.name: element for element in elements}
    assert set(found) == {"xdut.x1.xmm2", "xdut.x1.x8.xrr1", "xdut.x7.xmmn1",
                          "xdut.x7.xmmn3", "xdut.x7.xmmp1"}
    assert found["xdut.x1.xmm2"].nodes == ("xdut.gmp", "0")
    assert found["xdut.x1.x8.xrr1"].nodes == ("vdd", "xdut.gmp")
    assert (found["xdut.x7.xmmn3"].gate, found["xdut.x7.xmmn3"].polarity) == ("lon", 1)


@pytest.mark.parametrize("case, says", [("unknown_element.spice", "element D0 not understood"),
                                        ("unknown_cell.spice", "instance of cap_rfcmim"),
                                        ("no_switch.spice", "has its gate on lop or lon")])
def test_netlist_faults(case, says):
    with pytest.raises(dsbnoise.BenchError, match=says):
        dsbnoise.read_elements(CASES / case, CASES / "bench.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(dsbnoise.BenchError, match="no netlist"):
        dsbnoise.read_elements(tmp_path / "cells.spice", CASES / "bench.spice")


@pytest.mark.parametrize("gate, polarity, side", [("lop", 1, "a"), ("lon", 1, "b"),
                                                  ("lop", -1, "b"), ("lon", -1, "a")])
def test_switch_sized_where_it_conducts(gate, polarity, side):
    assert dsbnoise.on_orientation(element("xdut.s", gate=gate, polarity=polarity)) == side

# ------------------------------------------------------------------------------
# Shares and sizing
# ------------------------------------------------------------------------------

ELEMENTS = [element("xdut.x1"), element("xdut.x2", kind="res"), element("xdut.x3", kind="rppd")]


def test_shares_add_kit_devices_and_leave_out_load():
    found = {"onoise_n.xdut.x1.nsg13_lv_nmos": 4e-18, "onoise_r.xdut.x2": 1e-18,
             "onoise_n.xdut.x3.nr1": 2e-18, "onoise_rs": 3e-18}
    noise = vectors(found, load=5e-18)
    noise["onoise_n.xdut.x1.nsg13_lv_nmos_idid"] = math.sqrt(3e-18)
    noise["onoise_n.xdut.x3.nr1_body thermal noise"] = math.sqrt(2e-18)
    core, shares = dsbnoise.shares(noise, ELEMENTS)
    assert core == pytest.approx(10e-18)
    assert shares == pytest.approx({"xdut.x1": 4e-18, "xdut.x2": 1e-18, "xdut.x3": 2e-18,
                                    "rs": 3e-18})


def test_unknown_noise_vector_fails():
    noise = vectors({"onoise_rs": 1e-18, "onoise_n.xdut.x9.nsg13_lv_nmos": 1e-18})
    with pytest.raises(dsbnoise.BenchError, match="belongs to no element"):
        dsbnoise.shares(noise, ELEMENTS)


def test_shares_short_of_total_fail():
    noise = vectors({"onoise_rs": 1e-18, "onoise_n.xdut.x1.nsg13_lv_nmos": 1e-18})
    noise["onoise_spectrum"] *= 1.01
    with pytest.raises(dsbnoise.BenchError, match="in onoise_spectrum"):
        dsbnoise.shares(noise, ELEMENTS)


def test_shares_without_port_fail():
    with pytest.raises(dsbnoise.BenchError, match="no noise of the port resistor"):
        dsbnoise.shares(vectors({"onoise_n.xdut.x1.nsg13_lv_nmos": 1e-18}), ELEMENTS)


@pytest.mark.parametrize("share, chosen", [(1.01, True), (0.99, False)])
def test_threshold(share, chosen):
    core = 100.0
    found = {"xdut.x1": share * dsbnoise.SHARE_PERCENT, "xdut.x2": 50.0, "rs": 40.0}
    runs = {("a", "rf"): (core, found), ("a", "if"): (core, {"rs": 100.0})}
    assert ("xdut.x1" in dsbnoise.select(runs)) == chosen
    assert "rs" not in dsbnoise.select(runs)


@pytest.mark.parametrize("first, second", [(0.2, 0.01), (0.01, 0.2)])
def test_threshold_in_either_run(first, second):
    runs = {("a", "rf"): (1.0, {"xdut.x1": first}), ("b", "if"): (1.0, {"xdut.x1": second})}
    assert dsbnoise.select(runs, threshold=10) == ["xdut.x1"]


def test_density_from_transfer():
    switch = element("xdut.s", gate="lon", polarity=1)
    runs = {(side, band): (1e-16, {"xdut.x1": 4e-18, "xdut.s": 9e-18})
            for side in "ab" for band in ("rf", "if")}
    transfers = {("xdut.x1", "a", "rf"): 20.0, ("xdut.x1", "a", "if"): 10.0,
                 ("xdut.s", "b", "rf"): 30.0, ("xdut.s", "b", "if"): 30.0}
    sources = dsbnoise.densities([element("xdut.x1"), switch], runs, transfers)
    assert sources[0].density == pytest.approx(1e-20)
    assert sources[0].density_if == pytest.approx(4e-20)
    assert sources[1].orientation == "b"
    assert sources[1].density == pytest.approx(1e-20)
    assert sources[0].share_percent == pytest.approx(4)


@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_element_sized_where_its_share_is_larger(first, second):
    runs = {("a", "rf"): (1.0, {"xdut.x1": first}), ("b", "rf"): (1.0, {"xdut.x1": second})}
    side = "a" if first > second else "b"
    assert dsbnoise.on_orientation(element("xdut.x1"), runs) == side


@pytest.mark.parametrize("first, second", [(5.0, 3.0), (3.0, 5.0)])
def test_largest_source_checked(first, second):
    sources = [dsbnoise.Source(element("xdut.x1"), "a", first, 1e-22, 1e-22),
               dsbnoise.Source(element("xdut.x2"), "a", second, 1e-22, 1e-22),
               dsbnoise.Source(element("xdut.s", gate="lon", polarity=1), "b", 9.0, 1e-22, 1e-22)]
    expected = "xdut.x1" if first > second else "xdut.x2"
    assert dsbnoise.largest_source(sources).element.name == expected


@pytest.mark.parametrize("element_ratio, port_ratio", [(1.08, 0.95), (0.95, 1.08)])
def test_sizing_error_takes_the_worse(element_ratio, port_ratio):
    assert dsbnoise.sizing_error(element_ratio, port_ratio) == pytest.approx(8)


def test_dead_transfer_fails():
    runs = {(side, band): (1e-16, {"xdut.x1": 4e-18}) for side in "ab" for band in ("rf", "if")}
    transfers = {("xdut.x1", "a", "rf"): 0.0, ("xdut.x1", "a", "if"): 10.0}
    with pytest.raises(dsbnoise.BenchError, match="reaches the output with"):
        dsbnoise.densities([element("xdut.x1")], runs, transfers)


def test_missing_transfer_fails():
    runs = {(side, band): (1e-16, {"xdut.x1": 4e-18}) for side in "ab" for band in ("rf", "if")}
    with pytest.raises(dsbnoise.BenchError, match="no transfer of xdut.x1"):
        dsbnoise.densities([element("xdut.x1")], runs, {("xdut.x1", "a", "rf"): 1.0})


def test_garbled_transfer_fails():
    with pytest.raises(dsbnoise.BenchError, match="garbled line"):
        dsbnoise.read_transfers("z_4_a_rf = 1.0\n", [element("xdut.x1")])

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_sources_in_the_deck():
    sources = [dsbnoise.Source(element("xdut.x1", nodes=("xdut.d", "xdut.s")), "a", 5.0, 1e-22, 1e-22),
               dsbnoise.Source(element("xdut.x2", nodes=("ifp", "xdut.xp"), gate="lon", polarity=-1),
                               "a", 3.0, 2e-22, 2e-22)]
    text = dsbnoise.transient_deck("* case", "port", "h.spice", "n.spice", "body", sources, 6e8,
                                   0.9, lambda source: 0, 1e-6)
    assert "VN0 dsbn0 0 dc 0 trrandom(2 {noise_step} {noise_step/2} {sqrt(1.000000e-22/(2*noise_step))} 0)" in text
    assert "GN0 xdut.d xdut.s dsbn0 0 0" in text
    assert "BN1 ifp xdut.xp I = 0*v(dsbn1)*(1-v(lon)/0.9)" in text
    assert f"alterparam noise_step = {dsbnoise.noise_step(6e8):.9e}" in text
    assert "tran 2e-11 1e-06 0 2e-11" in text


def test_noise_step_lies_off_the_lo_edges():
    flo = 6e8 - dsbnoise.IF_HZ
    step = dsbnoise.noise_step(6e8)
    changes = step / 2 + step * np.arange(200)
    edges = np.concatenate([k / (2 * flo) + np.array([0, 20e-12]) for k in range(40)])
    assert np.abs(changes[:, None] - edges[None, :]).min() > 20e-12 * 1.2

# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

TRRANDOM = """* trrandom density
.option seed=1
.param noise_step=95.8p
V1 a 0 dc 0 trrandom(2 {{noise_step}} {{noise_step/2}} {{sqrt({density}/(2*noise_step))}} 0)
R1 a 0 1k
.control
set filetype=binary
tran 20p {stop} 0 20p
write dsbnoise_all.raw v(a)
.endc
.end
"""


def run_trrandom(folder, density, stop):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text(TRRANDOM.format(density=density, stop=stop))
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, HOME=str(folder)))
    assert result.returncode == 0, result.stdout + result.stderr
    names, values = dsbnoise.read_raw(folder / "dsbnoise_all.raw")
    return values[:, 0], values[:, names.index("v(a)")]


def test_trrandom_density_and_seed(tmp_path):
    simulator()
    density = 4e-17
    stop = dsbnoise.SETTLE_S + 8 * dsbnoise.WINDOW_S
    time, value = run_trrandom(tmp_path / "first", density, stop)
    found, error = dsbnoise.density(time, value, band=(10e6, 100e6))
    # held values fall by sinc^2, under 0.1 % up to 100 MHz
    assert abs(found - density) < 3 * error
    assert error < 0.07 * density
    again, repeated = run_trrandom(tmp_path / "second", density, stop)
    assert np.array_equal(again, time) and np.array_equal(repeated, value)

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def command(environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    return subprocess.run([sys.executable, "-m", "hokvane.bench.dsbnoise"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_command_without_signoff_fails():
    result = command({})
    assert result.returncode != 0
    assert "SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_FRF not set" in result.stderr
    assert result.stdout == ""


def test_command_without_netlist_fails(tmp_path):
    result = command({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
                      "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "0.9",
                      "SIGNOFF_FRF": "600000000.0"})
    assert result.returncode != 0
    assert "no netlist" in result.stderr
    assert "nf_dsb_db" not in result.stdout
