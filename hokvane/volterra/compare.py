# ------------------------------------------------------------------------------
# compare.py    Volterra model against the two-tone bench over CS bias
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from hokvane.volterra import ModelError
from hokvane.volterra.run import best_bias, read_values, study

CORNERS      = ("typical", "slow")
PRESENT_IBCS = 115e-6
BIAS_AIM_V   = 0.020        # model's best VBCS against the bench's
IIP3_AIM_DB  = 1.0          # model's IIP3 against the bench's at the present bias

# signoff names each run folder after its corner and the --at values
BENCH_FOLDER = re.compile(r"^(?P<corner>[a-z_]+)_frf_(?P<frf>[0-9.e+]+)_ibcs_(?P<ibcs>[0-9.]+)u$")

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def bench_points(folder, corner):
    """(ibcs, vbcs, iip3_dbm) of each two-tone run of one corner, by CS bias."""
    points = []
    for run in sorted(Path(folder).iterdir()):
        found = BENCH_FOLDER.match(run.name)
        if not found or found["corner"] != corner:
            continue
        figures = read_values(run / "post.log", ["iip3_dbm"])
        printed = re.search(r"^vbcs_v = (\S+)$", (run / "run.log").read_text(), re.M)
        if not printed:
            raise ModelError(f"{run}: the deck printed no vbcs_v")
        points.append((float(found["ibcs"]) * 1e-6, float(printed[1]), figures["iip3_dbm"]))
    if not points:
        raise ModelError(f"{folder}: no two-tone runs at {corner}")
    return sorted(points)


def model_points(folder):
    figures, nominal, sweep, shifts = study(folder)
    points = sorted((point.op["ibcs_a"], point.op["vbcs"], point.figures["iip3_dbm"])
                    for point in sweep)
    return figures, points, shifts

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def compare(model_folder, bench_folder):
    rows = {}
    for corner in CORNERS:
        figures, model, shifts = model_points(Path(model_folder) / corner)
        bench = bench_points(bench_folder, corner)
        present = [iip3 for ibcs, _, iip3 in bench if abs(ibcs - PRESENT_IBCS) < 1e-9]
        if len(present) != 1:
            raise ModelError(f"{bench_folder}: no single two-tone run at {PRESENT_IBCS * 1e6:g} uA "
                             f"at {corner}")
        bench_vbcs, bench_iip3 = best_bias([(vbcs, iip3) for _, vbcs, iip3 in bench])
        rows[corner] = {
            "model": model, "bench": bench, "shifts": shifts,
            "vbcs": figures["vbcs_v"],
            "model_best_vbcs": figures["best_vbcs_v"],
            "bench_best_vbcs": bench_vbcs,
            "model_iip3": figures["iip3_model_dbm"],
            "bench_iip3": present[0],
        }
    return rows


def report(rows):
    lines = ["corner   VBCS now  best VBCS model  bench   diff    IIP3 now model  bench   diff"]
    misses = []
    for corner, row in rows.items():
        bias = row["model_best_vbcs"] - row["bench_best_vbcs"]
        iip3 = row["model_iip3"] - row["bench_iip3"]
        lines.append(f"{corner:<8} {row['vbcs']:.4f}    {row['model_best_vbcs']:.4f}           "
                     f"{row['bench_best_vbcs']:.4f}  {bias * 1e3:+5.1f} mV  "
                     f"{row['model_iip3']:+7.2f} dBm     {row['bench_iip3']:+6.2f}  {iip3:+5.2f} dB")
        if abs(bias) > BIAS_AIM_V:
            misses.append(f"{corner}: best VBCS {bias * 1e3:+.1f} mV off the bench's, aim "
                          f"{BIAS_AIM_V * 1e3:.0f} mV")
        if abs(iip3) > IIP3_AIM_DB:
            misses.append(f"{corner}: IIP3 {iip3:+.2f} dB off the bench's, aim {IIP3_AIM_DB:g} dB")
    lines += [f"miss: {miss}" for miss in misses] or ["every comparison within its aim"]
    return lines


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    colours = {"typical": "tab:blue", "slow": "tab:red"}
    for corner, row in rows.items():
        axes.plot([v for _, v, _ in row["model"]], [i for _, _, i in row["model"]], "-",
                  color=colours[corner], label=f"model, {corner}")
        axes.plot([v for _, v, _ in row["bench"]], [i for _, _, i in row["bench"]], "o",
                  color=colours[corner], label=f"two-tone bench, {corner}")
        axes.axvline(row["vbcs"], color=colours[corner], linestyle=":", linewidth=1)
    axes.axhline(-8, color="black", linewidth=0.8)
    axes.set_xlabel("CS gate bias VBCS (V)")
    axes.set_ylabel("IIP3 at the 50 ohm port (dBm)")
    axes.set_xlim(0.43, 0.68)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, metadata={
        "Description": "Generated by python3 -m hokvane.volterra.compare from the runs of "
                       "make study-volterra"})

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hokvane.volterra.compare",
        description="Volterra model against the two-tone bench over the CS gate bias")
    parser.add_argument("model", help="run folders of the sweep deck, one per corner")
    parser.add_argument("bench", help="run folders of the two-tone bench")
    parser.add_argument("--plot", help="write IIP3 against VBCS to this PNG file")
    args = parser.parse_args(argv)
    try:
        rows = compare(args.model, args.bench)
    except (ModelError, OSError, ValueError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    for corner, row in rows.items():
        print(f"{corner}: ibcs_ua vbcs_v iip3_model_dbm | ibcs_ua vbcs_v iip3_bench_dbm")
        for ibcs, vbcs, iip3 in row["model"]:
            print(f"  model {ibcs * 1e6:7.2f} {vbcs:.4f} {iip3:8.3f}")
        for ibcs, vbcs, iip3 in row["bench"]:
            print(f"  bench {ibcs * 1e6:7.2f} {vbcs:.4f} {iip3:8.3f}")
    print("\n".join(report(rows)))
    if args.plot:
        plot(rows, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
