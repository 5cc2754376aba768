"""The datasheet's curves, drawn from the run folders of one signoff run of signoff/gigtune.toml.
usage: python3 -m gigtune.datasheet RUN_SPEC_FOLDER OUT_FOLDER"""

import csv
import shutil
import sys
from pathlib import Path

import numpy as np

from gigtune import bench

CORNERS = ("tt", "ss", "ff")
SUPPLIES = (1.5, 2.0, 2.5)
WINDOW_DBM = (11.0, 13.0)
COLOURS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}


class DatasheetError(RuntimeError):
    pass


def read_csv(path):
    """Columns of a CSV that the model bench wrote, as float arrays."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError:
        raise DatasheetError(f"{path} can't be read") from None
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}
    except (TypeError, ValueError):
        raise DatasheetError(f"{path} holds a value that is not a number") from None


def loop_figures(spec, corner, vdd):
    """Figures that the loop bench printed at one corner and supply."""
    log = Path(spec) / "loop" / f"{corner}_vdd_{vdd:.1f}" / "command.log"
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    found = bench.values(log.read_text())
    for name in ("pout_dbm", "eff_pct"):
        if name not in found:
            raise DatasheetError(f"{log} has no {name}")
    return found


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot as plt

    return plt


def power_against_store(spec, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.axhspan(*WINDOW_DBM, color="0.9", label="window")
    for corner in CORNERS:
        burst = read_csv(Path(spec) / "model" / corner / "burst.csv")
        axis.plot(burst["vstore"], burst["pout_dbm"], color=COLOURS[corner], linewidth=1, label=f"{corner}, model burst")
        points = [loop_figures(spec, corner, vdd)["pout_dbm"] for vdd in SUPPLIES]
        axis.plot(SUPPLIES, points, "o", color=COLOURS[corner], label=f"{corner}, closed loop (transistors)")
    axis.set_xlabel("store voltage (V)")
    axis.set_ylabel("load power (dBm)")
    axis.set_xlim(2.55, 1.45)
    axis.set_ylim(9.5, 14)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def power_per_code(spec, path, corner="tt"):
    plt = pyplot()
    tables = read_csv(Path(spec) / "model" / corner / "tables.csv")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for vdd, colour in zip(SUPPLIES, ("tab:green", "tab:blue", "tab:red")):
        pick = np.isclose(tables["vdd"], vdd)
        if pick.sum() != 8:
            raise DatasheetError(f"the {corner} tables have {pick.sum()} codes at {vdd:g} V")
        axis.plot(tables["code"][pick], tables["dbm"][pick], "o", color=colour, label=f"{vdd:g} V, transistors")
        axis.plot(tables["code"][pick], tables["model_dbm"][pick], "-", color=colour, linewidth=1, label=f"{vdd:g} V, model")
    axis.axhspan(*WINDOW_DBM, color="0.9")
    axis.set_xlabel("code")
    axis.set_ylabel("load power in open loop (dBm)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def efficiency_against_store(spec, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        burst = read_csv(Path(spec) / "model" / corner / "burst.csv")
        watts = 1e-3 * 10 ** (burst["pout_dbm"] / 10)
        axis.plot(burst["vstore"], 100 * watts / (burst["vstore"] * burst["istore"]), color=COLOURS[corner], linewidth=1,
                  label=f"{corner}, model burst")
        points = [loop_figures(spec, corner, vdd)["eff_pct"] for vdd in SUPPLIES]
        axis.plot(SUPPLIES, points, "o", color=COLOURS[corner], label=f"{corner}, closed loop (transistors)")
    axis.set_xlabel("store voltage (V)")
    axis.set_ylabel("load power over store power (%)")
    axis.set_xlim(2.55, 1.45)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    spec, out = Path(argv[1]), Path(argv[2])
    try:
        power_against_store(spec, out / "datasheet_power.png")
        power_per_code(spec, out / "datasheet_codes.png")
        efficiency_against_store(spec, out / "datasheet_efficiency.png")
        wakeup = spec / "loop" / "tt_vdd_2.0" / "wakeup.png"
        if not wakeup.is_file():
            raise DatasheetError(f"{wakeup} is missing")
        shutil.copyfile(wakeup, out / "datasheet_wakeup.png")
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main(sys.argv)
