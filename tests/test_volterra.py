# ------------------------------------------------------------------------------
# test_volterra.py    tests of the Volterra model of the transconductor half
# ------------------------------------------------------------------------------

import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from hokvane.volterra import ModelError, compare, device, run
from hokvane.volterra.device import Taylor, fit, terms
from hokvane.volterra.kernels import (
    RS, ZOUT_HALF, ZOUT_PORT, Admittances, Half, Kernels, Network, iip3_dbm, two_tone,
)

# coefficients of the size met in the core at the typical corner
M1 = {(1, 0): -0.0187, (0, 1): 0.00108, (2, 0): 0.104, (1, 1): -0.0103, (0, 2): -0.00022,
      (3, 0): -0.242, (2, 1): 0.0158, (1, 2): 0.0037, (0, 3): 3.0e-5}
M2 = {(1, 0): 0.0315, (0, 1): 0.00247, (2, 0): 0.140, (1, 1): 0.0208, (0, 2): -0.00097,
      (3, 0): 0.183, (2, 1): 0.0565, (1, 2): -0.0207, (0, 3): 0.00214}
M3 = {key: value / 6 for key, value in M2.items()}
MP = {(0, 1): 0.00011, (0, 2): 0.00012, (0, 3): 0.00018}

TONE1, TONE2 = 600e6, 601e6
Y0, Y1, YL, T2, T3, X2 = 0.004, 1 / 300, 1 / 300, 0.8, 0.95, 0.05


class FlatNetwork(Network):
    """The same real admittances at every frequency, so the kernels are Taylor coefficients.

    The common-mode part of V1 reaches the gate of M2 through X2, as through VBCS.
    """
    def at(self, frequency, even=False):
        return Admittances(*self.values[0.0])._replace(x2=X2 if even else 0.0)


def flat_half(even_source):
    network = FlatNetwork({0.0: Admittances(Y0, Y1, YL, T2, T3)}, rs=RS, even_source=even_source)
    return Half(Taylor(M1), Taylor(M2), Taylor(M3), Taylor(MP), network)


def poly(coefficients, x, y):
    return Taylor(coefficients).current(x, y)

# ------------------------------------------------------------------------------
# Reference: the memoryless circuit solved by Newton
# ------------------------------------------------------------------------------

def solve_pair(emf_half):
    """Both halves behind the ideal balun, whose centre tap holds V0P + V0N at 0."""
    def equations(unknown):
        v0, v1p, v1n, outp, outn = unknown
        i1p = poly(M1, v0, v1p - v0)
        i1n = poly(M1, -v0, v1n + v0)
        jp, jn = Y0 * v0 - i1p, -Y0 * v0 - i1n
        shared = X2 * (v1p + v1n) / 2
        return np.array([
            v0 - emf_half + RS / 2 * (jp - jn),
            Y1 * v1p + i1p,
            Y1 * v1n + i1n,
            YL * outp + poly(M2, T2 * v0 + shared, outp) + poly(M3, T3 * v1p, outp)
            + poly(MP, 0, outp),
            YL * outn + poly(M2, -T2 * v0 + shared, outn) + poly(M3, T3 * v1n, outn)
            + poly(MP, 0, outn),
        ])
    return newton(equations, 5)[3]


def solve_single(emf):
    """One half driven alone through Rs, so every order sees Rs."""
    def equations(unknown):
        v0, v1, out = unknown
        i1 = poly(M1, v0, v1 - v0)
        return np.array([
            Y0 * v0 - i1 + (v0 - emf) / RS,
            Y1 * v1 + i1,
            YL * out + poly(M2, T2 * v0, out) + poly(M3, T3 * v1, out) + poly(MP, 0, out),
        ])
    return newton(equations, 3)[2]


def newton(equations, size):
    unknown = np.zeros(size)
    for _ in range(50):
        value = equations(unknown)
        jacobian = np.empty((size, size))
        for column in range(size):
            step = np.zeros(size)
            step[column] = 1e-7
            jacobian[:, column] = (equations(unknown + step) - equations(unknown - step)) / 2e-7
        change = np.linalg.solve(jacobian, -value)
        unknown += change
        if np.max(np.abs(change)) < 1e-15:
            break
    return unknown


def taylor_of(solve, amplitude=2e-3, points=41, degree=9):
    emf = np.linspace(-amplitude, amplitude, points)
    output = np.array([solve(value) for value in emf])
    scaled = np.polynomial.polynomial.polyfit(emf / amplitude, output, degree)
    return [scaled[k] / amplitude ** k for k in range(4)]

# ------------------------------------------------------------------------------
# Kernels
# ------------------------------------------------------------------------------

def test_unit_intercept_one_half_and_port():
    assert iip3_dbm(1.0, -1 / 3, ZOUT_HALF) == pytest.approx(10.0, abs=1e-9)
    assert iip3_dbm(1.0, -1 / 3, ZOUT_PORT) == pytest.approx(10 + 10 * math.log10(2), abs=1e-9)
    assert iip3_dbm(1.0, -1 / 3, ZOUT_PORT) == pytest.approx(13.01, abs=0.005)


def test_intercept_without_distortion_fails():
    with pytest.raises(ModelError):
        iip3_dbm(1.0, 0.0)
    with pytest.raises(ModelError):
        iip3_dbm(0.0, 1.0)


def test_kernels_match_the_balanced_pair():
    reference = taylor_of(solve_pair)
    kernels = Kernels(flat_half(even_source=0.0))
    assert kernels.first(TONE1).k.real == pytest.approx(reference[1], rel=1e-6)
    assert kernels.second(TONE1, -TONE2).k.real == pytest.approx(reference[2], rel=1e-4)
    assert kernels.third(TONE1, TONE1, -TONE2).k.real == pytest.approx(reference[3], rel=1e-4)


def test_kernels_match_a_single_half_with_rs_at_every_order():
    reference = taylor_of(solve_single)
    kernels = Kernels(flat_half(even_source=RS))
    assert kernels.first(TONE1).k.real == pytest.approx(reference[1], rel=1e-6)
    assert kernels.second(TONE1, -TONE2).k.real == pytest.approx(reference[2], rel=1e-4)
    assert kernels.third(TONE1, TONE1, -TONE2).k.real == pytest.approx(reference[3], rel=1e-4)


def test_second_order_source_moves_the_intercept():
    shorted = two_tone(flat_half(0.0), TONE1, TONE2)["iip3_dbm"]
    resistive = two_tone(flat_half(RS), TONE1, TONE2)["iip3_dbm"]
    assert abs(shorted - resistive) > 0.1


def test_missing_network_frequency_fails():
    network = Network({TONE1: Admittances(Y0, Y1, YL, T2, T3)})
    half = Half(Taylor(M1), Taylor(M2), Taylor(M3), Taylor(MP), network)
    with pytest.raises(ModelError, match="no network admittances"):
        two_tone(half, TONE1, TONE2)


def test_negative_frequency_is_the_conjugate():
    admittances = Admittances(1 + 2j, 3 - 1j, 0.5j, 0.9 + 0.1j, 1.0)
    network = Network({TONE1: admittances})
    assert network.at(-TONE1) == Admittances(*(np.conj(value) for value in admittances))

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def grid(half_window=0.025, step=0.0025):
    axis = np.arange(-half_window, half_window + step / 2, step)
    x, y = np.meshgrid(axis, axis, indexing="ij")
    return x.ravel(), y.ravel()


def test_fit_recovers_a_known_cubic():
    x, y = grid()
    taylor = fit(x, y, 1.2e-3 + poly(M2, x, y))
    for key, value in M2.items():
        assert taylor[key] == pytest.approx(value, rel=1e-6, abs=1e-12)


def test_fit_keeps_third_order_clear_of_fifth_order_terms():
    x, y = grid()
    current = 1.2e-3 + poly(M2, x, y) + 0.5 * x ** 4 + 2.0 * x ** 5 - 0.3 * x ** 2 * y ** 3
    taylor = fit(x, y, current)
    assert taylor[3, 0] == pytest.approx(M2[3, 0], rel=1e-6)
    assert taylor[1, 2] == pytest.approx(M2[1, 2], rel=1e-6)


def test_fit_residue_just_past_the_limit_fails():
    x, y = grid()
    current = 1.2e-3 + poly(M2, x, y)
    span = np.max(np.abs(current - np.mean(current)))
    pattern = np.where(np.arange(x.size) % 2, 1.0, -1.0)
    # a checkerboard is far from any smooth polynomial, so nearly all of it is misfit
    fit(x, y, current + 0.9 * device.MAX_RESIDUE * span * pattern)
    with pytest.raises(ModelError, match="misfit"):
        fit(x, y, current + 1.2 * device.MAX_RESIDUE * span * pattern)


def test_fit_with_too_few_points_fails():
    x, y = grid()
    chosen = np.random.default_rng(1).permutation(x.size)
    count = len(terms(device.FIT_DEGREE))
    few = chosen[:count]
    fit(x[few], y[few], poly(M2, x[few], y[few]) + 1e-3)
    fewer = chosen[:count - 1]
    with pytest.raises(ModelError, match="sweep points"):
        fit(x[fewer], y[fewer], poly(M2, x[fewer], y[fewer]) + 1e-3)


def test_fit_of_non_finite_values_fails():
    x, y = grid()
    current = poly(M2, x, y)
    current[7] = np.nan
    with pytest.raises(ModelError, match="non-finite"):
        fit(x, y, current)

# ------------------------------------------------------------------------------
# Best bias
# ------------------------------------------------------------------------------

PEAK = [(0.50, -3.0), (0.52, -1.0), (0.54, 2.0), (0.56, 1.0), (0.58, -4.0), (0.60, -9.0)]


def test_best_bias_in_either_order():
    ascending = run.best_bias(PEAK)
    descending = run.best_bias(list(reversed(PEAK)))
    assert ascending == descending
    assert 0.54 < ascending[0] < 0.56
    assert ascending[1] >= 2.0


def test_best_bias_follows_the_larger_neighbour():
    lower = run.best_bias([(0.50, -3.0), (0.52, 1.5), (0.54, 2.0), (0.56, 1.0), (0.58, -4.0)])
    upper = run.best_bias([(0.50, -3.0), (0.52, 1.0), (0.54, 2.0), (0.56, 1.5), (0.58, -4.0)])
    assert lower[0] < 0.54 < upper[0]


def test_best_bias_with_one_point_too_few_fails():
    run.best_bias(PEAK[:5])
    with pytest.raises(ModelError, match="bias points"):
        run.best_bias(PEAK[1:5])


def test_best_bias_at_the_edge_fails():
    with pytest.raises(ModelError, match="edge"):
        run.best_bias([(0.50, 5.0)] + PEAK[1:])
    with pytest.raises(ModelError, match="edge"):
        run.best_bias(PEAK[:-1] + [(0.60, 5.0)])

# ------------------------------------------------------------------------------
# Files of the sweep deck
# ------------------------------------------------------------------------------

HALF_WINDOW, STEP = 0.025, 0.0025
BIAS = {"v0": 0.0, "v1": 0.53, "vg2": 0.555, "vg3": 0.555, "vgm": 0.32, "vbp": 0.30}
CURRENT = {"m1": 1.2e-3, "m2": 2.5e-3, "m3": 4.1e-4, "mp": -9.6e-4}
FREQUENCIES = [1e6, TONE1, TONE2, 2 * TONE1 - TONE2, 2 * TONE2 - TONE1, 2 * TONE1, 2 * TONE2]
EVEN = [1e6, 2 * TONE1, 2 * TONE2]
GATE_GM_M1 = -M1[1, 0] - 0.002


def admittances(frequency):
    """A plausible network: capacitive nodes, and a Cc-Rb high pass at each gate."""
    s = 2j * math.pi * frequency
    coupling = s * 2e-12 * 2e4 / (1 + s * 2.8e-12 * 2e4)
    return Admittances(s * 1.5e-12, 1 / 300 + s * 0.4e-12, 1 / 300 + s * 1.2e-12,
                       coupling, 1.05 * coupling)


def even_admittances(frequency):
    """Common mode: VBCS passes a little of V1 to the gate of M2."""
    base = admittances(frequency)
    return base._replace(y0=0.0, t2=0.0, x2=0.04 * base.t3, yl=base.yl + 1e-4)


def chosen_half():
    network = Network({f: admittances(f) for f in FREQUENCIES},
                      even_values={f: even_admittances(f) for f in EVEN})
    return Half(Taylor(M1), Taylor(M2), Taylor(M3), Taylor(MP), network)


def write_sweep(path, name, centre):
    axis = np.arange(-HALF_WINDOW, HALF_WINDOW + STEP / 2, STEP)
    lines = []
    for dy in axis:
        lines.append(" v-sweep vx vy idrain")
        for dx in axis:
            x, y = centre[0] + dx, centre[1] + dy
            coefficients = {"m1": M1, "m2": M2, "m3": M3, "mp": MP}[name]
            # M1 is swept in source and drain, and its polynomial is in V0 and VDS
            current = CURRENT[name] + poly(coefficients, dx, dy - dx if name == "m1" else dy)
            lines.append(f" {dx:.15e} {x:.15e} {y:.15e} {current:.15e}")
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, tag="nominal", **changes):
    folder.mkdir(parents=True, exist_ok=True)
    setup = {"frf": TONE1, "spacing": TONE2 - TONE1, "ibcs_ref": 150e-6, "bias_points": 0,
             "half_window": HALF_WINDOW, "grid_step": STEP, "perturb": 0, "delta_vt": 1e-3}
    (folder / run.SETUP).write_text("".join(f"{k} = {v:.15e}\n" for k, v in setup.items()))
    op = dict(BIAS, vdd_v=0.9, ibcs_a=150e-6, vbcs=0.555, vbcg=0.517, shift=0.0,
              id_m1=CURRENT["m1"], gm_m1=GATE_GM_M1, gmb_m1=0.002, gds_m1=M1[0, 1],
              gm_m2=M2[1, 0], gds_m2=M2[0, 1], gm_m3=M3[1, 0], gds_m3=M3[0, 1], gds_mp=MP[0, 1])
    op.update(changes)
    (folder / f"volterra_op_{tag}.txt").write_text(
        "".join(f"{k} = {v:.15e}\n" for k, v in op.items() if v is not None))
    for name, centre in (("m1", ("v0", "v1")), ("m2", ("vg2", "vgm")),
                         ("m3", ("vg3", "vgm")), ("mp", ("vbp", "vgm"))):
        write_sweep(folder / f"volterra_{name}_{tag}.txt", name, (BIAS[centre[0]], BIAS[centre[1]]))

    kernels = Kernels(chosen_half())
    lines = []
    for frequency in FREQUENCIES:
        node = kernels.first(frequency)
        network = admittances(frequency)
        v0, v1, gm = (value * run.HALF_EMF for value in node)
        values = [v0, v1, network.t2 * v0, network.t3 * v1, gm]
        lines.append(" frequency v0 v0 v1 v1 g2 g2 g3 g3 gm gm")
        lines.append(f" {frequency:.15e} " + " ".join(f"{v.real:.15e} {v.imag:.15e}" for v in values))
    (folder / f"volterra_ac_{tag}.txt").write_text("\n".join(lines) + "\n")

    # common mode: 1 V on the CG gate, V0 held by the balun
    lines = []
    output_conductance = M2[0, 1] + M3[0, 1] + MP[0, 1]
    for frequency in EVEN:
        network = even_admittances(frequency)
        v1 = -GATE_GM_M1 / (network.y1 + M1[0, 1])
        g2, g3 = network.x2 * v1, network.t3 * v1
        gm = -(M2[1, 0] * g2 + M3[1, 0] * g3) / (network.yl + output_conductance)
        values = [1.0 + 0j, 0j, v1, g2, g3, gm]
        lines.append(" frequency vg vg v0 v0 v1 v1 g2 g2 g3 g3 gm gm")
        lines.append(f" {frequency:.15e} " + " ".join(f"{v.real:.15e} {v.imag:.15e}" for v in values))
    (folder / f"volterra_acc_{tag}.txt").write_text("\n".join(lines) + "\n")
    return folder


def load(folder, tag="nominal"):
    setup = run.read_values(folder / run.SETUP, run.SETUP_KEYS)
    return run.model_point(folder, setup, tag)


def test_files_give_back_the_network_and_the_intercept(tmp_path):
    point = load(write_run(tmp_path))
    for frequency in FREQUENCIES:
        for found, chosen in zip(point.half.network.at(frequency), admittances(frequency)):
            assert found == pytest.approx(chosen, rel=1e-6, abs=1e-12)
    for frequency in EVEN:
        found = point.half.network.at(frequency, even=True)
        chosen = even_admittances(frequency)
        for name in ("y1", "yl", "t3", "x2"):
            assert getattr(found, name) == pytest.approx(getattr(chosen, name), rel=1e-6)
    expected = two_tone(chosen_half(), TONE1, TONE2)["iip3_dbm"]
    assert point.figures["iip3_dbm"] == pytest.approx(expected, abs=1e-3)


def test_no_second_order_voltage_at_v0(tmp_path):
    point = load(write_run(tmp_path))
    kernels = Kernels(point.half)
    for pair in ((TONE1, -TONE2), (TONE1, TONE1), (TONE2, TONE2)):
        a2 = kernels.second(*pair).a
        assert abs(a2) == 0, (f"second-order voltage at V0 is {abs(a2):.3g} V per V2 at "
                              f"{sum(pair):.6g} Hz, expected 0 behind the balun's "
                              f"common-mode short")
    assert abs(kernels.second(TONE1, -TONE2).b) > 0


def test_sweep_with_one_point_too_few_fails(tmp_path):
    folder = write_run(tmp_path)
    path = folder / "volterra_m2_nominal.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-23]) + "\n")
    with pytest.raises(ModelError, match="values of vy, expected 21"):
        load(folder)


def test_garbled_sweep_fails(tmp_path):
    folder = write_run(tmp_path)
    path = folder / "volterra_m3_nominal.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="volterra_m3_nominal.txt:41"):
        load(folder)


def test_missing_sweep_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / "volterra_mp_nominal.txt").unlink()
    with pytest.raises(ModelError, match="missing"):
        load(folder)


def test_missing_operating_point_value_fails(tmp_path):
    folder = write_run(tmp_path, vgm=None)
    with pytest.raises(ModelError, match="no value for vgm"):
        load(folder)


def test_empty_ac_file_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / "volterra_ac_nominal.txt").write_text("")
    with pytest.raises(ModelError, match="no data"):
        load(folder)


def test_fit_against_operating_point_just_past_tolerance(tmp_path):
    load(write_run(tmp_path / "inside", gm_m2=M2[1, 0] * (1 + 0.9 * run.FIT_TOLERANCE)))
    with pytest.raises(ModelError, match="fitted gm of M2"):
        load(write_run(tmp_path / "outside", gm_m2=M2[1, 0] * (1 + 1.1 * run.FIT_TOLERANCE)))


def test_command_line_without_files_fails(tmp_path, capsys):
    assert run.main([str(tmp_path / "nothing")]) == 1
    assert "volterra:" in capsys.readouterr().err

# ------------------------------------------------------------------------------
# Pelgrom sigma from the kit
# ------------------------------------------------------------------------------

def test_sigma_of_the_cs_replica_from_the_kit():
    sigma = run.pelgrom_sigma("nmos", 12e-6, 0.13e-6)
    assert sigma == pytest.approx(3.9e-3 / math.sqrt(12 * 0.13), rel=1e-9)


def test_sigma_without_the_library_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        run.pelgrom_sigma("nmos", 12e-6, 0.13e-6, pdk_root=tmp_path)


def test_sigma_from_a_garbled_library_fails(tmp_path):
    library = tmp_path / run.MISMATCH_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(".param sg13g2_lv_nmos_delvto_mm  = three\n")
    with pytest.raises(ModelError, match="no sg13g2_lv_nmos_delvto_mm"):
        run.pelgrom_sigma("nmos", 12e-6, 0.13e-6, pdk_root=tmp_path)


def move_v0(folder, ratio):
    """Every common-mode line gets V0 at ratio times the size of V1."""
    path = folder / "volterra_acc_nominal.txt"
    lines = path.read_text().splitlines()
    for index in range(1, len(lines), 2):
        fields = lines[index].split()
        fields[3] = f"{ratio * math.hypot(float(fields[5]), float(fields[6])):.15e}"
        lines[index] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def test_common_mode_drive_that_moves_v0_just_past_the_limit_fails(tmp_path):
    folder = write_run(tmp_path)
    move_v0(folder, 1.01 * run.EVEN_V0_LIMIT)
    with pytest.raises(ModelError, match="V0 moves"):
        load(folder)


def test_common_mode_drive_that_moves_v0_just_inside_the_limit_is_read(tmp_path):
    folder = write_run(tmp_path)
    move_v0(folder, 0.99 * run.EVEN_V0_LIMIT)
    assert math.isfinite(load(folder).figures["iip3_dbm"])


def test_missing_common_mode_file_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / "volterra_acc_nominal.txt").unlink()
    with pytest.raises(ModelError, match="volterra_acc_nominal.txt: missing"):
        load(folder)

# ------------------------------------------------------------------------------
# Comparison with the two-tone bench
# ------------------------------------------------------------------------------


def write_bench_run(folder, corner, ibcs_ua, vbcs, iip3, printed=True):
    run_folder = folder / f"{corner}_frf_6e+08_ibcs_{ibcs_ua:g}u"
    run_folder.mkdir(parents=True)
    (run_folder / "post.log").write_text(f"iip3_dbm = {iip3}\n")
    log = "Circuit: twotone\n" + (f"vbcs_v = {vbcs}\n" if printed else "")
    (run_folder / "run.log").write_text(log)


def test_bench_points_sorted_by_bias(tmp_path):
    write_bench_run(tmp_path, "slow", 150, 0.56, -5.0)
    write_bench_run(tmp_path, "slow", 40, 0.47, -2.0)
    write_bench_run(tmp_path, "typical", 40, 0.46, -1.0)
    points = compare.bench_points(tmp_path, "slow")
    assert [round(ibcs * 1e6) for ibcs, _, _ in points] == [40, 150]
    assert points[0][1:] == (0.47, -2.0)


def test_bench_run_without_printed_bias_fails(tmp_path):
    write_bench_run(tmp_path, "slow", 120, 0.54, -3.0, printed=False)
    with pytest.raises(ModelError, match="vbcs_v"):
        compare.bench_points(tmp_path, "slow")


def test_bench_run_with_garbled_figure_fails(tmp_path):
    write_bench_run(tmp_path, "slow", 120, 0.54, "nan-ish")
    with pytest.raises(ModelError):
        compare.bench_points(tmp_path, "slow")


def test_bench_without_runs_at_the_corner_fails(tmp_path):
    write_bench_run(tmp_path, "typical", 120, 0.54, -3.0)
    with pytest.raises(ModelError, match="no two-tone runs"):
        compare.bench_points(tmp_path, "slow")


def comparison_row(model_best, bench_best, model_iip3, bench_iip3):
    return {"vbcs": 0.54, "model_best_vbcs": model_best, "bench_best_vbcs": bench_best,
            "model_iip3": model_iip3, "bench_iip3": bench_iip3}


@pytest.mark.parametrize("model_best, bench_best", [(0.5201, 0.5000), (0.5000, 0.5201)])
def test_bias_just_past_the_aim_is_a_miss_in_either_sense(model_best, bench_best):
    lines = compare.report({"slow": comparison_row(model_best, bench_best, -3.0, -3.0)})
    assert any(line.startswith("miss: slow: best VBCS") for line in lines)


def test_bias_just_inside_the_aim_is_no_miss():
    lines = compare.report({"slow": comparison_row(0.5199, 0.5000, -3.0, -3.0)})
    assert lines[-1] == "every comparison within its aim"


@pytest.mark.parametrize("model_iip3, bench_iip3", [(-3.0, -4.01), (-4.01, -3.0)])
def test_iip3_just_past_the_aim_is_a_miss_in_either_sense(model_iip3, bench_iip3):
    lines = compare.report({"typical": comparison_row(0.52, 0.52, model_iip3, bench_iip3)})
    assert any(line.startswith("miss: typical: IIP3") for line in lines)


def test_iip3_just_inside_the_aim_is_no_miss():
    lines = compare.report({"typical": comparison_row(0.52, 0.52, -3.0, -3.99)})
    assert lines[-1] == "every comparison within its aim"


def test_comparison_without_a_run_at_the_present_bias_fails(tmp_path, monkeypatch):
    for corner in compare.CORNERS:
        for ibcs, vbcs, iip3 in ((40, 0.47, -6.0), (80, 0.50, -2.0), (150, 0.56, -5.0)):
            write_bench_run(tmp_path / "bench", corner, ibcs, vbcs, iip3)
    model = ({"vbcs_v": 0.54, "best_vbcs_v": 0.52, "iip3_model_dbm": -3.0}, [], {})
    monkeypatch.setattr(compare, "model_points", lambda folder: model)
    with pytest.raises(ModelError, match="no single two-tone run at 115 uA"):
        compare.compare(tmp_path / "model", tmp_path / "bench")


def test_sweep_on_odd_half_steps_keeps_every_point():
    setup = {"half_window": 0.025, "grid_step": 0.0025}
    path = Path(__file__).resolve().parent / "cases" / "volterra" / "half_step_grid.txt"
    table = run.read_sweep(path, setup)
    assert table["idrain"].size == 21 * 21
