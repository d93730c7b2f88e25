"""Datasheet plots from the model records (make model) and the last signoff run's waveforms.

Usage: python3 -m gridos.plots. Writes doc/plots/f_vs_input.png and doc/plots/dose_budget.png.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from gridos import measure, model  # noqa: E402

TUNING = Path("build/signoff/gridos/spec/tuning")
CORNERS = ["tt", "ss_cold", "ff_hot", "sf", "fs"]


def transistor_steps(corner):
    """Input steps of the tuning bench at a corner, extracted core, or none where it did not run."""
    steps = sorted((TUNING / corner).glob("tuning_*.txt"))
    points = []
    for path in steps:
        t, (v,) = measure.read_waveform(path)
        points.append((int(path.stem.split("_")[1]) / 1000, measure.oscillation(t, v, periods=10).frequency / 1e3))
    return sorted(points)


def own_conditions(records, corner):
    """The record at the corner's own temperature and rails (ss_cold and ff_hot also have 27 C ones)."""
    at_corner = [record for record in records.values() if record["corner"] == corner]
    if not at_corner:
        raise model.ModelError(f"no model record at {corner}")
    return max(at_corner, key=lambda record: abs(record["temp"] - 27))


def frequency_plot(records):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        record = own_conditions(records, corner)
        axes.plot(record["vin"], [f / 1e3 for f in record["f_hz"]], color=color, label=f"{corner} (model)")
        try:
            points = transistor_steps(corner)
        except measure.WaveformError:
            points = []
        if points:
            axes.plot(*zip(*points), "o", color=color, markersize=3)
    axes.set_yscale("log")
    axes.set_xlabel("sensor input (V)")
    axes.set_ylabel("FOUT (kHz)")
    axes.set_title("Frequency against input (lines model, dots extracted core)", fontsize=9)
    axes.grid(True, which="both", alpha=0.4)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig("doc/plots/f_vs_input.png", dpi=80)


def budget_plot(records):
    terms, _, _ = model.budget(records)
    names = list(terms)
    figure, axes = plt.subplots(figsize=(5, 2.8))
    axes.barh(names, [abs(terms[name]) for name in names], color="C0")
    axes.set_xscale("log")
    axes.set_xlabel("dose error before calibration (Gy, model)")
    axes.grid(True, axis="x", which="both", alpha=0.4)
    figure.tight_layout()
    figure.savefig("doc/plots/dose_budget.png", dpi=80)


def main():
    try:
        records = model.load_records(Path("build/model"))
    except model.ModelError as error:
        sys.exit(f"plots: {error}")
    Path("doc/plots").mkdir(parents=True, exist_ok=True)
    frequency_plot(records)
    budget_plot(records)


if __name__ == "__main__":
    main()
