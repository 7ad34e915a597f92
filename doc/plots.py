#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

SOURCE_NOTE = "made by doc/plots.py from the {bench} bench at {corner} (schematic)"


def run_folder(config, bench, corner, whole=False):
    run = config if whole else f"{config}.sim.{bench}"
    folder = ROOT / "build" / "signoff" / run / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"no {bench} run at {corner} in {folder}: run `make sim BENCH={bench} CORNER={corner}` first")
    return folder


def read_csv(path):
    if not path.exists():
        raise SystemExit(f"{path} is missing")
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def tuning_curves(folder, corner, out):
    rows = read_csv(folder / "bands.csv")
    codes = np.array([int(row["code"]) for row in rows])
    low = np.array([float(row["f_ghz_at_0.25"]) for row in rows])
    high = np.array([float(row["f_ghz_at_0.45"]) for row in rows])
    figure, axes = plt.subplots(figsize=(6, 4))
    for code, f_low, f_high in zip(codes, low, high):
        axes.plot([0.25, 0.45], [f_low, f_high], color="tab:blue", linewidth=0.8)
    for target in (3.0, 4.0, 5.0):
        axes.axhline(target, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"Coarse bands 0 to {codes.max()}, trim at mid-range")
    figure.text(0.01, 0.01, SOURCE_NOTE.format(bench="dline", corner=corner), fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def lock_transient(folder, corner, out):
    rows = read_csv(folder / "injections.csv")
    # The ten-cycle run continues the settling run.
    errors = np.array([float(row["error_ps"]) for row in rows if row["error_ps"]]
                      + [float(row["ten_cycle_error_ps"]) for row in rows if row.get("ten_cycle_error_ps")])
    model = np.array([float(row["model_error_ps"]) for row in rows if row.get("model_error_ps")])
    waves = measure.read_raw(folder / "loop_settle.raw", ["v(vctrl)"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=False)
    top.plot(waves["time"] * 1e9, waves["v(vctrl)"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_xlabel("time (ns)")
    bottom.plot(np.arange(1, len(errors) + 1), errors, marker="o", markersize=3, linewidth=0.8, label="transistors")
    if len(model):
        bottom.plot(np.arange(1, len(model) + 1), model, marker="x", markersize=3, linewidth=0.8, label="model")
        bottom.legend(fontsize=7)
    bottom.axhline(0, color="grey", linewidth=0.6)
    bottom.set_xlabel("injection")
    bottom.set_ylabel("phase error (ps)")
    top.set_title("Lock from restart, N = 16 (settling run)")
    figure.text(0.01, 0.01, SOURCE_NOTE.format(bench="loop", corner=corner), fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def phase_noise(folder, corner, out):
    rows = read_csv(folder / "phase_noise.csv")
    frequency = np.array([float(row["frequency_hz"]) for row in rows])
    sources = [name[:-len("_s2_per_hz")] for name in rows[0] if name.endswith("_s2_per_hz")]
    # L(f) of the 4 GHz clock from the edge-time PSD, S_phi = (2 pi f0)^2 S_x and L = S_phi / 2
    carrier = 4e9
    figure, axes = plt.subplots(figsize=(6, 4))
    total = np.zeros_like(frequency)
    for name in sources:
        psd = np.array([float(row[f"{name}_s2_per_hz"]) for row in rows])
        total += psd
        axes.semilogx(frequency, 10 * np.log10((2 * np.pi * carrier) ** 2 * np.maximum(psd, 1e-40) / 2),
                      linewidth=0.9, label=name)
    axes.semilogx(frequency, 10 * np.log10((2 * np.pi * carrier) ** 2 * total / 2), color="black",
                  linewidth=1.2, label="sum")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at 4 GHz (dBc/Hz)")
    axes.set_title(f"Phase noise of the fabric clock by source, {corner}")
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    figure.text(0.01, 0.01, f"made by doc/plots.py from the model bench at {corner} (model, from .noise and "
                "impulse-sensitivity runs)", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the bench runs left under build/.")
    parser.add_argument("--config", default="onefold")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--whole", action="store_true", help="read a whole signoff run instead of signoff sim runs")
    arguments = parser.parse_args()
    out = ROOT / "doc" / "plots"
    out.mkdir(exist_ok=True)
    tuning_curves(run_folder(arguments.config, "dline", arguments.corner, arguments.whole), arguments.corner,
                  out / f"tuning_{arguments.corner}.png")
    lock_transient(run_folder(arguments.config, "loop", arguments.corner, arguments.whole), arguments.corner,
                   out / f"lock_{arguments.corner}.png")
    phase_noise(run_folder(arguments.config, "model", arguments.corner, arguments.whole), arguments.corner,
                out / f"phase_noise_{arguments.corner}.png")


if __name__ == "__main__":
    main()
