"""Model curves at every corner: plots and the record in doc/model_curves.md."""
import argparse
import csv
import os
import re
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import inl  # noqa: E402
import runner  # noqa: E402

CODES = (1023, 512, 256, 128, 64)
SOURCE = "model on the extracted array, points from the transistors"


def figures(path):
    """Every 'name = number' line of a log."""
    values = {}
    if os.path.isfile(path):
        with open(path) as handle:
            for line in handle:
                match = re.match(r"^(\w+) = (\S+)$", line.strip())
                if match:
                    try:
                        values[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    return values


def failure(corner, folder):
    """Why a corner's run gave no result, from the signoff output."""
    path = os.path.join(folder, f"{corner}.log")
    if not os.path.isfile(path):
        return "no run"
    with open(path) as handle:
        for line in handle:
            if line.startswith(f"model {corner}:"):
                return line.strip()[len(f"model {corner}:"):].strip()
    return "no err_db printed"


def read_corner(folder, corner):
    run = os.path.join(folder, corner)
    result = {"corner": corner}
    try:
        result["curve"] = runner.read_table(os.path.join(run, "model_curve.csv"))
    except runner.ModelError as error:
        result["error"] = str(error)
        return result
    amplitudes = [result["curve"][code]["amplitude"] for code in range(1024)]
    result["inl"] = inl.endpoint_inl(amplitudes)
    result["figures"] = figures(os.path.join(run, "command.log"))
    points = os.path.join(run, "model_points.csv")
    if os.path.isfile(points):
        with open(points, newline="") as handle:
            result["points"] = {int(row["code"]): row for row in csv.DictReader(handle)}
    if "err_db" not in result["figures"] or "points" not in result:
        result["error"] = failure(corner, folder)
    return result


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        # The page and plots of an earlier run are this script's own output, not a change to the design.
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                ":!doc/model_curves.md", ":!doc/plots"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown revision"
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def against_code(made, curve_value, point_column, ylabel, title, path):
    """One curve a corner over codes 1 to 1023, with the transistor points as circles."""
    codes = list(range(1, 1024))
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    for result in made:
        line, = axis.plot(codes, [curve_value(result, code) for code in codes], linewidth=0.8, label=result["corner"])
        if "points" in result:
            axis.plot(list(result["points"]), [float(row[point_column]) for row in result["points"].values()], "o",
                      color=line.get_color(), markersize=4, fillstyle="none")
    axis.set_xscale("log")
    axis.set_xlabel("code")
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot(results, out):
    made = [result for result in results if "curve" in result]
    if not made:
        return []

    # output power and phase against code
    against_code(made, lambda result, code: result["curve"][code]["power_dbm"], "tx_dbm",
                 "output power (dBm), 50 ohm", f"AM-AM: {SOURCE} (circles)", os.path.join(out, "model_am_am.png"))
    against_code(made, lambda result, code: result["curve"][code]["phase_deg"] - result["curve"][1023]["phase_deg"],
                 "tx_deg", "output phase from code 1023 (deg)", f"AM-PM: {SOURCE} (circles)",
                 os.path.join(out, "model_am_pm.png"))

    # system efficiency of the transistors at the five codes; the model has no DC power
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=90)
    for result in made:
        if "points" in result and "tx_efficiency_pct" in next(iter(result["points"].values())):
            codes = sorted(result["points"])
            axis.plot(codes, [float(result["points"][code]["tx_efficiency_pct"]) for code in codes], "o-",
                      linewidth=0.8, markersize=4, fillstyle="none", label=result["corner"])
    axis.set_xscale("log")
    axis.set_xlabel("code")
    axis.set_ylabel("system efficiency (%)")
    axis.set_title("System efficiency against code: transistors of the model bench (the model has no DC power)",
                   fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "model_efficiency.png"))
    plt.close(figure)

    # envelope INL against code
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=90)
    for result in made:
        axis.plot(range(1024), result["inl"], linewidth=0.8, label=result["corner"])
    axis.set_xlabel("code")
    axis.set_ylabel("envelope INL (LSB)")
    axis.set_title("Envelope INL, endpoint fit: model on the extracted array, no mismatch", fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "model_inl.png"))
    plt.close(figure)
    return ["model_am_am.png", "model_am_pm.png", "model_efficiency.png", "model_inl.png"]


def record(results, plots, path):
    lines = ["# Model curves", "",
             "The real-number model (model/scpa_model.sv) gives the envelope amplitude, output power and output "
             "phase at every code. Its parameters come from the blocks at each corner: the array from its "
             "extracted layout, the slices, testsw and top_pin from their schematics, and the network from its "
             "netlist. The model bench compares it with one transient of the transistors (core, pins with "
             "protection and network, the array extracted) at codes 1023, 512, 256, 128 and 64. The row "
             "model_agreement holds the worst power error to 0.3 dB.", "",
             f"This page and its plots are written by doc/plots/model_curves.py from `make model-curves`, which ran "
             f"`signoff sim signoff/scpa.toml model --corner C` at each corner below on {revision()}. "
             "Every curve comes from the model and every point from the transistors of the same run.", "",
             "## Agreement", "",
             "| Corner | Worst power error (dB) | Model INL, no mismatch (LSB) | Phase at 64, model (deg) "
             "| Phase at 64, transistors (deg) | Result |",
             "| --- | --- | --- | --- | --- | --- |"]
    for result in results:
        values = result.get("figures", {})
        if "error" in result:
            lines.append(f"| {result['corner']} |  |  |  |  | failed: {result['error']} |")
            continue
        verdict = "met" if values["err_db"] <= 0.3 else "missed"
        lines.append(f"| {result['corner']} | {values['err_db']:.3f} | {inl.worst(result['inl']):.2f} "
                     f"| {values.get('model_phase_64_deg', float('nan')):.2f} "
                     f"| {values.get('tx_phase_64_deg', float('nan')):.2f} | {verdict} |")
    lines += ["", "## Output power", "",
              "| Corner | " + " | ".join(f"{code}, model | {code}, transistors" for code in CODES) + " |",
              "| --- |" + " --- |" * (2 * len(CODES))]
    for result in results:
        if "error" in result:
            continue
        values = result["figures"]
        cells = []
        for code in CODES:
            cells += [f"{values.get(f'model_power_{code}_dbm', float('nan')):.3f}",
                      f"{values.get(f'tx_power_{code}_dbm', float('nan')):.3f}"]
        lines.append(f"| {result['corner']} | " + " | ".join(cells) + " |")
    lines += ["", "Powers are in dBm into 50 ohm.", "",
              "## System efficiency", "",
              "The model gives no DC power, so the efficiency comes from the transistors alone: output power over "
              "the power from VDD (receiver, slices and switches) in each code's window of the same transient.", "",
              "| Corner | " + " | ".join(f"{code} (%)" for code in CODES) + " |",
              "| --- |" + " --- |" * len(CODES)]
    for result in results:
        if "error" in result:
            continue
        values = result["figures"]
        lines.append(f"| {result['corner']} | "
                     + " | ".join(f"{values.get(f'tx_efficiency_{code}_pct', float('nan')):.2f}" for code in CODES)
                     + " |")
    lines.append("")
    if plots:
        lines += ["## Plots", ""]
        lines += [f"![{name[:-4]}](plots/{name})" for name in plots]
        lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="build/model_curves, one folder a corner")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--out", default=HERE)
    parser.add_argument("--record", default=os.path.join(ROOT, "doc", "model_curves.md"))
    args = parser.parse_args(argv)
    results = [read_corner(args.folder, corner) for corner in args.corners]
    for result in results:
        print(f"{result['corner']}: " + (f"failed: {result['error']}" if "error" in result
                                         else f"err_db = {result['figures']['err_db']:.4f}"))
    plots = plot(results, args.out)
    for name in plots:
        print(f"wrote {name}")
    record(results, plots, args.record)
    print(f"wrote {args.record}")
    if any("error" in result for result in results):
        sys.exit(1)


if __name__ == "__main__":
    main()
