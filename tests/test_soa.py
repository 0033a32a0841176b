# ------------------------------------------------------------------------------
# test_soa.py    tests of the safe-operating scan
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hokvane.bench import soa

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "soa"
BENCH = ROOT / "build" / "benches" / "soa.spice"

RATINGS = {
    "sg13_lv_nmos": {"vgs": 1.6, "vgd": 1.6, "vgb": 1.6, "vds": 1.5, "vdb": 1.6, "vsb": 1.6},
    "sg13_lv_pmos": {"vgs": 1.6, "vgd": 1.6, "vgb": 1.6, "vds": 1.5, "vdb": 1.6, "vsb": 1.6},
}

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def device(name, d, g, s, b, model="sg13_lv_nmos"):
    return soa.Device(name, model, {"d": d, "g": g, "s": s, "b": b})


def waveform(nodes, points=201, stop=1e-9):
    """Names and data of a run: each node is a constant or a function of time."""
    time = np.linspace(0, stop, points)
    names = ["time"] + [soa.vector(node) for node in nodes]
    columns = [time]
    for value in nodes.values():
        columns.append(value(time) if callable(value) else np.full(points, float(value)))
    return names, np.column_stack(columns)


def write_raw(path, names, values, variable_lines=None, points=None, data=None):
    """A binary raw file in ngspice's layout."""
    lines = variable_lines or [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
                               for index, name in enumerate(names)]
    header = ["Title: * soa case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or values.shape[0]}",
              "Variables:"] + lines + ["Binary:"]
    body = data if data is not None else values.astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + body)
    return path


def figures(text):
    found = {}
    for line in text.splitlines():
        if match := FIGURE.match(line.strip()):
            found[match.group(1)] = float(match.group(2))
    return found


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / soa.KIT).is_dir():
        pytest.fail("PDK_ROOT does not hold the kit, which the scan needs")
    return Path(root)


def simulator():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, which the scan needs")
    if not BENCH.is_file():
        pytest.fail(f"{BENCH} is missing; run make benches first")


def header(path, vdd, corner="tt"):
    """A signoff-style header at the typical corner with its own VDD."""
    models = kit_root() / soa.KIT / soa.MODEL_FOLDER
    libraries = [("cornerMOSlv.lib", f"mos_{corner}"), ("cornerMOShv.lib", f"mos_{corner}"),
                 ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
                 ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
    text = "* typical\n" + "".join(f".lib {models / name} {section}\n" for name, section in libraries)
    path.write_text(text + f".option seed=1\n.temp 27\n.param vdd={vdd}\n")
    return path


def cell_netlist(bench_text, path):
    """The bench deck's own copy of the core, every subcircuit but the balun."""
    blocks = re.findall(r"^(\.subckt (\S+).*?^\.ends\b.*?)$", bench_text, re.M | re.S)
    kept = [block for block, name in blocks if name.lower() != "balun"]
    assert any(block.startswith(f".subckt {soa.CELL} ") for block in kept)
    path.write_text("* cells of the soa bench\n" + "\n".join(kept) + "\n")
    return path

# ------------------------------------------------------------------------------
# Ratings
# ------------------------------------------------------------------------------

def test_ratings_of_the_kit():
    ratings = soa.read_ratings(root=kit_root())
    assert ratings == RATINGS


def test_ratings_take_header_and_least_model():
    ratings = soa.ratings_from(CASES / "library.lib", CASES / "parameters.lib")
    assert ratings["sg13_lv_nmos"] == {"vgs": 1.55, "vgd": 1.6, "vgb": 1.6, "vds": 1.5,
                                       "vdb": 1.6, "vsb": 1.6}
    assert ratings["sg13_lv_pmos"] == {"vgs": 1.6, "vgd": 1.6, "vgb": 1.6, "vds": 1.4,
                                       "vdb": 1.7, "vsb": 1.6}


def test_missing_rating_fails():
    with pytest.raises(soa.ScanError, match="no VSB_MAX in case_lv_pmos"):
        soa.ratings_from(CASES / "library.lib", CASES / "no_vsb_max.lib")


def test_missing_header_fails():
    with pytest.raises(soa.ScanError, match="no stated maximum drain-source voltage"):
        soa.ratings_from(CASES / "library.lib", CASES / "no_header.lib")


def test_missing_library_fails(tmp_path):
    with pytest.raises(soa.ScanError, match="no MOS parameter library"):
        soa.ratings_from(CASES / "library.lib", tmp_path / "parameters.lib")


def test_wrong_kit_fails():
    with pytest.raises(soa.ScanError, match="no such kit"):
        soa.read_ratings("nokit", root=kit_root())

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_mv", [1.0, -1.0])
def test_margin_around_rating(offset_mv):
    drain = 1.5 + offset_mv * 1e-3
    devices = [device("xdut.x1", "xdut.d", "0", "0", "0")]
    run = waveform({"xdut.d": lambda t: drain * np.sin(2e9 * np.pi * t)})
    margins = soa.scan(devices, {"rf": run}, RATINGS)
    least = margins[0]
    assert (least.device, least.pair) == ("xdut.x1", "vds")
    assert least.margin_mv == pytest.approx(-offset_mv, abs=1e-6)
    assert (least.margin_mv >= 0) == (offset_mv < 0)


@pytest.mark.parametrize("first, second", [(1.2, 1.3), (1.3, 1.2)])
def test_worse_device_is_picked(first, second):
    devices = [device("xdut.xa", "xdut.a", "0", "0", "0"),
               device("xdut.xb", "vdd", "xdut.b", "xdut.b", "vdd", model="sg13_lv_pmos")]
    run = waveform({"xdut.a": first, "xdut.b": 1.0 - second, "vdd": 1.0})
    margins = soa.scan(devices, {"rf": run}, RATINGS)
    assert margins[0].device == ("xdut.xa" if first > second else "xdut.xb")
    assert margins[0].pair == "vds"
    assert margins[0].worst_v == pytest.approx(max(first, second), abs=1e-12)
    other = soa.least_by_device(margins)[1]
    assert other.pair == "vds"
    assert other.worst_v == pytest.approx(min(first, second), abs=1e-12)


@pytest.mark.parametrize("first, second", [(0.9, 1.1), (1.1, 0.9)])
def test_worse_run_is_named(first, second):
    devices = [device("xdut.x1", "xdut.d", "0", "0", "0")]
    runs = {"rf0g6": waveform({"xdut.d": first}), "rf1g2": waveform({"xdut.d": second})}
    least = soa.scan(devices, runs, RATINGS)[0]
    assert least.run == ("rf0g6" if first > second else "rf1g2")
    assert least.margin_mv == pytest.approx((1.5 - max(first, second)) * 1e3)


def test_negative_terminal_voltage_counts():
    devices = [device("xdut.x1", "xdut.d", "xdut.g", "xdut.s", "0")]
    run = waveform({"xdut.d": -0.3, "xdut.g": 0.2, "xdut.s": 1.35})
    margins = {margin.pair: margin for margin in soa.scan(devices, {"rf": run}, RATINGS)}
    assert margins["vds"].worst_v == pytest.approx(1.65)
    assert margins["vds"].margin_mv == pytest.approx(-150)
    assert margins["vsb"].worst_v == pytest.approx(1.35)


def test_device_missing_from_waveform():
    devices = [device("xdut.x1", "xdut.d", "xdut.g", "0", "0")]
    run = waveform({"xdut.d": 0.5})
    with pytest.raises(soa.ScanError, match="xdut.x1 has node xdut.g, which is not in the waveform"):
        soa.scan(devices, {"rf": run}, RATINGS)


def test_device_without_rating():
    devices = [device("xdut.x1", "xdut.d", "0", "0", "0", model="sg13_hv_nmos")]
    with pytest.raises(soa.ScanError, match="no rating for sg13_hv_nmos"):
        soa.scan(devices, {"rf": waveform({"xdut.d": 0.5})}, RATINGS)


# Design review finding 14: VDS is rated 1.5 V by the header of the kit's
# model file, not the 1.6 V of VDS_MAX. The pull-down NMOS of a booster
# carries the boosted LON as VDS, and the IF dummy PMOS of the quad carries
# IFP under VSS against VDD. VDD and VDDLO are 0.99 V, and the other devices
# of the case stay under their ratings.
@pytest.mark.parametrize("booster_v, dummy_v", [(1.51, 1.49), (1.49, 1.51)])
def test_vds_just_over_its_rating_fails(tmp_path, booster_v, dummy_v):
    ratings = soa.read_ratings(root=kit_root())
    devices, passives = soa.read_devices(CASES / "frontend.spice", CASES / "frontend_bench.spice",
                                         "hk_frontend", ratings)
    supply = 0.99
    levels = {"vdd": supply, "vddlo": supply, "ifp": supply - dummy_v,
              "xdut.xcore.xp": supply - dummy_v, "xdut.xlo.ph1": supply,
              "xdut.xlo.x1.x": supply, "xdut.lon": booster_v, "xdut.xlo.x2.x": booster_v}
    nodes = [name[2:-1] for name in soa.saved(devices, passives, ("vdd", "vddlo"))]
    assert set(levels) <= set(nodes)
    names, values = waveform({node: levels.get(node, 0.0) for node in nodes})
    run = soa.read_waveform(write_raw(tmp_path / "soa_rf1g2.raw", names, values))
    margins = soa.scan(devices, {"rf1g2": run}, ratings)

    by_device = {margin.device: margin for margin in soa.least_by_device(margins, len(devices))}
    booster, dummy = by_device["xdut.xlo.x2.xmn1"], by_device["xdut.xcore.xmdp1"]
    assert (booster.pair, dummy.pair) == ("vds", "vds")
    assert booster.margin_mv == pytest.approx((1.5 - booster_v) * 1e3, abs=1e-6)
    assert dummy.margin_mv == pytest.approx((1.5 - dummy_v) * 1e3, abs=1e-6)
    failing = booster if booster_v > dummy_v else dummy
    assert margins[0].device == failing.device
    assert margins[0].margin_mv == pytest.approx(-10, abs=1e-6)
    assert margins[0].margin_mv < 0 < soa.least_by_device(margins)[1].margin_mv


def test_least_by_device_lists_each_device_once():
    devices = [device("xdut.xa", "xdut.a", "xdut.a", "0", "0"),
               device("xdut.xb", "xdut.b", "0", "0", "0")]
    run = waveform({"xdut.a": 1.0, "xdut.b": 0.5})
    shown = soa.least_by_device(soa.scan(devices, {"rf": run}, RATINGS))
    assert [margin.device for margin in shown] == ["xdut.xa", "xdut.xb"]

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_flat_netlist():
    devices, passives = soa.read_devices(CASES / "flat.spice", CASES / "bench.spice", soa.CELL,
                                         RATINGS)
    assert [(d.name, d.model) for d in devices] == [("xdut.x1", "sg13_lv_nmos"),
                                                   ("xdut.x2", "sg13_lv_pmos")]
    assert devices[0].nodes == {"d": "xdut.ifp__label7xt11__joined10",
                                "g": "xdut.lop__label1xt4",
                                "s": "xdut.xp__a_14995_15118t30__joined11",
                                "b": "xdut.vss__label9xt645__joined12"}
    assert devices[1].nodes == {"d": "ifp", "g": "lon", "s": "xdut.xp",
                                "b": "xdut.vdd__label10xt16"}
    assert devices[1].params["m"] == "20"
    assert [(p.name, p.model) for p in passives] == [("xdut.x0", "rppd"), ("xdut.x3", "cap_cmim")]


def test_hierarchical_netlist():
    devices, passives = soa.read_devices(CASES / "hierarchical.spice", CASES / "bench.spice",
                                         soa.CELL, RATINGS)
    nodes = {d.name: d.nodes for d in devices}
    assert nodes == {
        "xdut.x1.xmn1": {"d": "xdut.xp", "g": "lop", "s": "ifp", "b": "0"},
        "xdut.x1.xmp1": {"d": "xdut.xp", "g": "lon", "s": "ifp", "b": "vdd"},
        "xdut.x2.xmn1": {"d": "xdut.xn", "g": "lon", "s": "ifn", "b": "0"},
        "xdut.x2.xmp1": {"d": "xdut.xn", "g": "lop", "s": "ifn", "b": "vdd"},
        "xdut.xmb":     {"d": "ibcg", "g": "ibcg", "s": "0", "b": "0"},
    }
    assert [(p.name, p.model) for p in passives] == [("xdut.x3.xr1", "rppd"),
                                                    ("xdut.xc1", "cap_cmim")]


def test_frontend_netlist_reaches_the_lo_path():
    devices, passives = soa.read_devices(CASES / "frontend.spice", CASES / "frontend_bench.spice",
                                         "hk_frontend", RATINGS)
    nodes = {d.name: d.nodes for d in devices}
    assert nodes["xdut.xcore.xmn1"] == {"d": "xdut.xcore.xp", "g": "xdut.lop", "s": "ifp", "b": "0"}
    assert nodes["xdut.xlo.x2.xmb"] == {"d": "xdut.xlo.x2.x", "g": "xdut.lon", "s": "vddlo",
                                        "b": "xdut.xlo.x2.x"}
    assert len(devices) == 9
    assert [(p.name, p.model) for p in passives] == [("xdut.xlo.xrf1", "rhigh"),
                                                    ("xdut.xlo.x1.xcb", "cap_cmim"),
                                                    ("xdut.xlo.x2.xcb", "cap_cmim")]
    vectors = soa.saved(devices, passives, ("vdd", "vddlo"))
    assert "v(vddlo)" in vectors and "v(vdd)" in vectors
    assert not any("xrf1" in vector for vector in vectors)


def test_rhigh_holds_no_rating():
    passives = [soa.Device("xdut.xr", "rhigh", {0: "a", 1: "b", 2: "0"}, {"w": "0.5e-6"}),
                soa.Device("xdut.xc", "cap_cmim", {0: "a", 1: "0"}, {})]
    run = waveform({"a": 3.0, "b": -3.0})
    found = soa.passive_margins(passives, {"rf": run})
    assert set(found) == {"cmim"}
    assert found["cmim"][0] == pytest.approx(soa.CMIM_BREAKDOWN_V - 3.0)


def test_saved_vectors_are_the_device_nodes():
    devices, passives = soa.read_devices(CASES / "hierarchical.spice", CASES / "bench.spice",
                                         soa.CELL, RATINGS)
    vectors = soa.saved(devices, passives)
    assert "v(xdut.xp)" in vectors and "v(lop)" in vectors and "v(vdd)" in vectors
    assert "v(0)" not in vectors
    assert "i(@n.xdut.x3.xr1.nr1[ibody])" in vectors
    assert len(vectors) == len(set(vectors))


@pytest.mark.parametrize("case, says", [
    ("garbled_device.spice", "X2 has 3 nodes for sg13_lv_pmos, expected 4"),
    ("unknown_cell.spice", "instance of cap_rfcmim"),
    ("unknown_element.spice", "element D0 not understood"),
])
def test_unresolved_device_fails(case, says):
    with pytest.raises(soa.ScanError, match=re.escape(says)):
        soa.read_devices(CASES / case, CASES / "bench.spice", soa.CELL, RATINGS)


def test_empty_cell_fails():
    with pytest.raises(soa.ScanError, match="xdut.xlo is an empty hk_lo_path"):
        soa.read_devices(CASES / "empty_cell.spice", CASES / "frontend_bench.spice", "hk_frontend",
                         RATINGS)


def test_netlist_without_cell_fails():
    with pytest.raises(soa.ScanError, match="no .subckt hk_other"):
        soa.read_devices(CASES / "flat.spice", CASES / "bench.spice", "hk_other", RATINGS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(soa.ScanError, match="no netlist"):
        soa.read_devices(tmp_path / "cells.spice", CASES / "bench.spice", soa.CELL, RATINGS)

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_bench_body_drops_the_cell_copy():
    title, body = soa.bench_body((CASES / "bench.spice").read_text(), soa.CELL, "bench")
    assert title == "* soa case bench"
    assert ".subckt balun" in body
    assert "hk_switch_half" not in body and ".subckt hk_downconverter" not in body
    assert "xdut RFP" in body and ".end\n" not in body + "\n"


def test_bench_with_control_fails():
    with pytest.raises(soa.ScanError, match="holds a .control block"):
        soa.bench_body((CASES / "bench_control.spice").read_text(), soa.CELL, "bench")


def test_deck_settings():
    text = soa.deck("* title", "body", Path("/h.spice"), Path("/n.spice"),
                    ["v(xdut.xp)", "i(@n.xdut.x3.xr1.nr1[ibody])"], "rf1g2", 1.2e9, 10e-12)
    lines = text.splitlines()
    assert lines[0] == "* title, run rf1g2"
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert ".save v(xdut.xp)" in lines and ".save @n.xdut.x3.xr1.nr1[ibody]" in lines
    assert "set num_threads=1" in lines and "alterparam frf = 1.2e+09" in lines
    assert lines.index("option klu") < lines.index("tran 1e-11 5e-07 0 1e-11")
    assert "write soa_rf1g2.raw" in lines

# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_waveform_round_trip(tmp_path):
    names, values = waveform({"xdut.d": lambda t: 1e9 * t, "vdd": 0.9})
    read_names, read_values = soa.read_waveform(write_raw(tmp_path / "run.raw", names, values))
    assert read_names == names
    assert np.array_equal(read_values, values)


def test_missing_waveform(tmp_path):
    with pytest.raises(soa.ScanError, match="no waveform file"):
        soa.read_waveform(tmp_path / "soa_rf0g6.raw")


def test_garbled_variable_line(tmp_path):
    names, values = waveform({"xdut.d": 0.5})
    lines = ["\t0\ttime\ttime", "\t1 v(xdut.d) voltage extra"]
    with pytest.raises(soa.ScanError, match="garbled variable line"):
        soa.read_waveform(write_raw(tmp_path / "run.raw", names, values, variable_lines=lines))


def test_garbled_point_count(tmp_path):
    names, values = waveform({"xdut.d": 0.5})
    with pytest.raises(soa.ScanError, match="garbled variable or point count"):
        soa.read_waveform(write_raw(tmp_path / "run.raw", names, values, points="2o1"))


def test_truncated_waveform(tmp_path):
    names, values = waveform({"xdut.d": 0.5})
    data = values.astype("<f8").tobytes()[:-8]
    with pytest.raises(soa.ScanError, match="bytes of data"):
        soa.read_waveform(write_raw(tmp_path / "run.raw", names, values, data=data))


def test_ascii_waveform_is_refused(tmp_path):
    (tmp_path / "run.raw").write_text("Title: x\nFlags: real\nValues:\n0 0\n")
    with pytest.raises(soa.ScanError, match="not a binary raw file"):
        soa.read_waveform(tmp_path / "run.raw")


def test_run_checks_supply_and_step():
    names, values = waveform({"vdd": lambda t: np.minimum(t / soa.RAMP_S, 1) * 0.99},
                             points=5001, stop=soa.STOP_S)
    soa.check_run(names, values, 0.99, 1e-10, "run")
    with pytest.raises(soa.ScanError, match="expected a ramp from 0 V to 0.9 V"):
        soa.check_run(names, values, 0.9, 1e-10, "run")
    with pytest.raises(soa.ScanError, match="time step of 100.000 ps, above 10 ps"):
        soa.check_run(names, values, 0.99, 10e-12, "run")
    with pytest.raises(soa.ScanError, match="expected 0 to"):
        soa.check_run(names, values[:-10], 0.99, 1e-10, "run")


def test_run_checks_every_supply():
    def ramp(time):
        return np.minimum(time / soa.RAMP_S, 1) * 0.99

    names, values = waveform({"vdd": ramp, "vddlo": ramp}, points=5001, stop=soa.STOP_S)
    soa.check_run(names, values, 0.99, 1e-10, "run", supplies=("vdd", "vddlo"))
    names, values = waveform({"vdd": ramp, "vddlo": 0.99}, points=5001, stop=soa.STOP_S)
    soa.check_run(names, values, 0.99, 1e-10, "run")
    with pytest.raises(soa.ScanError, match="VDDLO from 0.9900 V"):
        soa.check_run(names, values, 0.99, 1e-10, "run", supplies=("vdd", "vddlo"))
    names, values = waveform({"vdd": ramp}, points=5001, stop=soa.STOP_S)
    with pytest.raises(soa.ScanError, match=r"no v\(vddlo\)"):
        soa.check_run(names, values, 0.99, 1e-10, "run", supplies=("vdd", "vddlo"))

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def command(environment, *args):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    return subprocess.run([sys.executable, "-m", "hokvane.bench.soa", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=900)


def test_command_without_signoff_environment():
    result = command({})
    assert result.returncode != 0
    assert "SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD not set" in result.stderr
    assert result.stdout == ""


def test_command_fails_when_simulation_fails(tmp_path):
    simulator()
    (tmp_path / "header.spice").write_text(".lib /nonexistent/cornerMOSlv.lib mos_tt\n"
                                           ".param vdd=0.9\n")
    netlist = cell_netlist(BENCH.read_text(), tmp_path / "cells.spice")
    result = command({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                      "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "0.9"})
    assert result.returncode != 0
    assert "run rf0g6" in result.stderr
    assert "margin_mv" not in result.stdout

# ------------------------------------------------------------------------------
# Simulated runs
# ------------------------------------------------------------------------------

# Hand figure. With the RF source off, the IF nodes settle at the mixer
# common mode VCM = VDD/6 of the divider (five units over one), which takes
# about 800 ns because the ring common mode follows the CS gate coupling. The
# dummy PMOS MDP1 of the quad has its drain on IFP and gate, source and bulk on
# VDD, so VDS = VDD/6 - VDD = -0.75 V at 0.9 V. The NMOS switch MN1 (XP to IFP,
# gate LOP) has VGS = VDD - VCM = +0.75 V while LOP is high, and VDS near 0.
def test_scan_matches_hand_figure(tmp_path):
    simulator()
    vdd = 0.9
    bench = tmp_path / "soa.spice"
    bench.write_text(BENCH.read_text().replace("pin_dbm=0", "pin_dbm=-200"))
    netlist = cell_netlist(bench.read_text(), tmp_path / "cells.spice")
    ratings = soa.read_ratings(root=kit_root())
    devices, passives = soa.read_devices(netlist, bench, soa.CELL, ratings)
    title, body = soa.bench_body(bench.read_text(), soa.CELL, bench)
    stop, step = 800e-9, 40e-12
    text = soa.deck(title, body, header(tmp_path / "header.spice", vdd), netlist,
                    soa.saved(devices, passives), "hand", 0.6e9, step, stop)
    raw = soa.simulate(tmp_path, "hand", text, soa.KIT, kit_root() / soa.KIT)
    names, values = soa.read_waveform(raw)
    soa.check_run(names, values, vdd, step, raw, stop)

    settled = values[:, 0] > stop - 50e-9
    by_name = {d.name: d for d in devices}
    dummy, switch = by_name["xdut.x7.xmdp1"], by_name["xdut.x7.xmn1"]

    def pair(dev, first, second):
        return (soa.column(names, values, dev.nodes[first], dev.name, "hand")
                - soa.column(names, values, dev.nodes[second], dev.name, "hand"))

    assert pair(dummy, "d", "s")[settled].mean() == pytest.approx(-5 / 6 * vdd, abs=3e-3)
    window = {(m.device, m.pair): m
              for m in soa.scan(devices, {"hand": (names, values[settled])}, ratings)}
    assert window[(dummy.name, "vds")].worst_v == pytest.approx(5 / 6 * vdd, abs=3e-3)
    whole = {(m.device, m.pair): m for m in soa.scan(devices, {"hand": (names, values)}, ratings)}
    assert whole[(dummy.name, "vds")].worst_v >= window[(dummy.name, "vds")].worst_v

    lo = soa.column(names, values, "lop", switch.name, "hand")
    high = settled & (lo > vdd - 1e-6)
    assert np.count_nonzero(high) > 100
    assert pair(switch, "g", "s")[high].mean() == pytest.approx(5 / 6 * vdd, abs=3e-3)
    assert np.abs(pair(switch, "d", "s")[high]).mean() < 2e-3


# A clock booster of the next release could take the LO and supply to 1.8 V.
# The copy of the bench runs at that VDD and the margin must go negative.
def test_boosted_supply_goes_negative(tmp_path):
    simulator()
    netlist = cell_netlist(BENCH.read_text(), tmp_path / "cells.spice")
    result = command({"SIGNOFF_DIR": str(tmp_path),
                      "SIGNOFF_HEADER": str(header(tmp_path / "header.spice", 1.8)),
                      "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["devices"] == 26
    assert printed["margin_mv"] < 0
    assert re.search(r"soa: least margin -\d+\.\d mV, xdut\.\S+ v[gdsb]{2} in run rf\dg\d",
                     result.stdout)
