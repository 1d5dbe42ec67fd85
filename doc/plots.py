# usage: plots.py DATA_DIR OUTPUT_DIR PLOT ...
# DATA_DIR holds the CSV files that scripts/plots.tcl writes from its runs
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "slow_cold", "fast_hot"]
SIZE = (8, 5)
DPI = 100


def read_rows(data, name):
    with open(os.path.join(data, name + ".csv"), newline="") as handle:
        return list(csv.DictReader(handle))


def by_corner(rows, x, y):
    curves = {}
    for row in rows:
        curve = curves.setdefault(row["corner"], ([], []))
        curve[0].append(float(row[x]))
        curve[1].append(float(row[y]))
    missing = [corner for corner in CORNERS if corner not in curves]
    if missing:
        raise SystemExit("plots.py: no data at " + ", ".join(missing))
    return curves


def finish(figure, axes, output, name):
    for each in axes:
        each.grid(True, color="0.85")
        each.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(output, name + ".png"), dpi=DPI)
    plt.close(figure)


def compression(data, marks, output):
    curves = by_corner(read_rows(data, "compression"), "power_dbm", "gain_db")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        powers, gains = curves[corner]
        p1db = float(marks["p1db_" + corner])
        line, = axes.plot(powers, gains, marker="o", markersize=3, label=f"{corner}, P1dB {p1db:.1f} dBm")
        axes.plot([p1db], [gains[0] - 1.0], marker="x", markersize=9, color=line.get_color())
    axes.set_xlabel("available input power at tx (dBm)")
    axes.set_ylabel("gain tx to ant (dB)")
    axes.set_title("Compression at 2.45 GHz, transmit mode, 1.62 V")
    finish(figure, [axes], output, "compression")


def trim_staircase(data, marks, output):
    curves = by_corner(read_rows(data, "trim_staircase"), "code", "vbias_test_v")
    low, high, target = (float(marks[key]) for key in ("trim_min", "trim_max", "trim_target"))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.axhspan(low, high, color="0.9", label=f"{low:.3f} to {high:.3f} V")
    axes.axhline(target, color="0.4", linestyle="--", linewidth=1, label=f"{target:.2f} V")
    for corner in CORNERS:
        codes, levels = curves[corner]
        axes.step(codes, levels, where="mid", marker="o", markersize=3, label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("vbias_test (V)")
    axes.set_xticks(range(16))
    axes.set_title("Trim staircase at 27 C and 1.62 V")
    finish(figure, [axes], output, "trim_staircase")


def switching(data, marks, output):
    rows = read_rows(data, "switching")
    times = [float(row["time_ns"]) for row in rows]
    levels = [float(row["envelope_db"]) for row in rows]
    band = float(marks["switch_band_db"])
    settled = float(marks["switch_time_ns"])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.axhspan(-band, band, color="0.9", label=f"within {band} dB of final")
    axes.plot(times, levels, label="output envelope")
    axes.axvline(0, color="0.4", linestyle=":", linewidth=1, label="control edge")
    axes.axvline(settled, color="0.4", linestyle="--", linewidth=1, label=f"switched, {settled:.1f} ns")
    axes.set_xlim(-10, 100)
    axes.set_ylim(-6, 2)
    axes.set_xlabel("time after the control edge (ns)")
    axes.set_ylabel("envelope relative to final (dB)")
    axes.set_title("Mode change " + marks["switch_edge"].replace("_", " ") + " at tt, 2.45 GHz")
    finish(figure, [axes], output, "switching")


def sparameters(data, marks, output):
    rows = read_rows(data, "sparameters")
    figure, (loss, isolation) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        picked = [row for row in rows if row["corner"] == corner]
        if not picked:
            raise SystemExit("plots.py: no S-parameters at " + corner)
        frequencies = [float(row["frequency_ghz"]) for row in picked]
        line, = loss.plot(frequencies, [float(row["tx_loss_db"]) for row in picked], label=f"{corner}, tx to ant")
        loss.plot(frequencies, [float(row["rx_loss_db"]) for row in picked], linestyle="--",
                  color=line.get_color(), label=f"{corner}, ant to rx")
        isolation.plot(frequencies, [float(row["isolation_db"]) for row in picked], label=corner)
    for axes in (loss, isolation):
        axes.axvspan(2.4, 2.5, color="0.9")
        axes.set_xlim(0, 6)
        axes.set_xlabel("frequency (GHz)")
    loss.set_ylabel("insertion loss (dB)")
    loss.set_title("Insertion loss, branch model")
    isolation.set_ylabel("isolation tx to rx, transmit (dB)")
    isolation.set_title("Isolation, branch model")
    finish(figure, [loss, isolation], output, "sparameters")


def main():
    if len(sys.argv) < 4:
        raise SystemExit("usage: plots.py DATA_DIR OUTPUT_DIR PLOT ...")
    data, output, names = sys.argv[1], sys.argv[2], sys.argv[3:]
    drawers = {"compression": compression, "trim_staircase": trim_staircase,
               "switching": switching, "sparameters": sparameters}
    unknown = [name for name in names if name not in drawers]
    if unknown:
        raise SystemExit("plots.py: unknown plot " + ", ".join(unknown))
    marks = {row["key"]: row["value"] for row in read_rows(data, "marks")}
    for name in names:
        drawers[name](data, marks, output)
        print(os.path.join(output, name + ".png"))


main()
