"""Datasheet plots from the last signoff run's waveforms (build/signoff/gridos/spec).

Usage: python3 -m gridos.plots. Writes doc/plots/tuning_tt.png, frequency against input at tt.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from gridos import measure  # noqa: E402

RUN = Path("build/signoff/gridos/spec/tuning/tt")


def main():
    steps = sorted(RUN.glob("tuning_*.txt"))
    if not steps:
        sys.exit(f"plots: no tuning waveforms in {RUN}; run make check first")
    volts, frequency = [], []
    for path in steps:
        t, (v,) = measure.read_waveform(path)
        volts.append(int(path.stem.split("_")[1]) / 1000)
        frequency.append(measure.oscillation(t, v, periods=10).frequency / 1e3)
    Path("doc/plots").mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(volts, frequency, "o-")
    axes.set_xlabel("sensor input (V)")
    axes.set_ylabel("FOUT (kHz)")
    axes.set_title("Frequency against input, tt, extracted core")
    axes.grid(True)
    figure.tight_layout()
    figure.savefig("doc/plots/tuning_tt.png", dpi=80)


if __name__ == "__main__":
    main()
