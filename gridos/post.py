"""Figures from the waveforms that a bench wrote into its run folder ($SIGNOFF_DIR).

Usage: python3 -m gridos.post BENCH. Prints `name = number` lines; exits 1 with the
reason when a waveform is missing, garbled, stopped or unsettled.
"""
import os
import sys
from pathlib import Path

import numpy as np

from gridos import measure

PERIODS = 10


def folder():
    place = os.environ.get("SIGNOFF_DIR")
    if not place:
        raise measure.WaveformError("SIGNOFF_DIR is not set: run through signoff")
    return Path(place)


def rail():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def show(name, value):
    print(f"{name} = {value:.6g}")


def oscillation(name, periods=PERIODS, rail_volts=None):
    t, (v,) = measure.read_waveform(folder() / name)
    return measure.oscillation(t, v, periods=periods, rail=rail_volts)


def mid():
    result = oscillation("mid_fout.txt", rail_volts=rail())
    if measure.drifting(result.periods, tolerance=0.003):
        raise measure.WaveformError("the last ten periods still drift by more than 0.3%")
    show("swing_pct", 100 * result.swing)
    show("f_khz", result.frequency / 1e3)
    show("duty_pct", 100 * result.duty)


def tuning():
    points = sorted(folder().glob("tuning_*.txt"))
    if len(points) < 10:
        raise measure.WaveformError(f"{len(points)} input steps found, at least 10 needed")
    steps = []
    for path in points:
        volts = int(path.stem.split("_")[1]) / 1000
        t, (v,) = measure.read_waveform(path)
        steps.append((volts, measure.oscillation(t, v, periods=PERIODS).frequency))
    # the staircase runs from 0.9 V down to 0
    steps.sort(key=lambda step: -step[0])
    volts = np.array([step[0] for step in steps])
    frequency = np.array([step[1] for step in steps])
    change = frequency[-1] - frequency[0]
    if change == 0:
        raise measure.WaveformError("the same frequency at both input ends")
    deltas = np.diff(frequency)
    reversals = int(np.sum(deltas * np.sign(change) <= 0))
    line = frequency[0] + change * (volts - volts[0]) / (volts[-1] - volts[0])
    inl = np.max(np.abs(frequency - line)) / abs(change)
    for step_volts, step_frequency in steps:
        show(f"f_{int(round(step_volts * 1000)):03d}mv_khz", step_frequency / 1e3)
    show("span_khz", abs(change) / 1e3)
    show("reversals", reversals)
    show("inl_pct", 100 * inl)


def startup():
    worst = 0.0
    for end in ("0", "0p9"):
        t, (ref,) = measure.read_waveform(folder() / f"startup_ref_{end}.txt")
        reference = measure.oscillation(t, ref, periods=PERIODS)
        t, (v,) = measure.read_waveform(folder() / f"startup_{end}.txt")
        rising = measure.edges(t, v).rising
        enable = float(os.environ.get("GRIDOS_ENABLE_S", "10e-6"))
        rising = rising[rising > enable]
        settle = measure.settle_time(rising, reference.period, tolerance=0.03, start=enable)
        if settle is None:
            show(f"settle_{end}_us", 1e6 * (t[-1] - enable))
            raise measure.WaveformError(f"input {end}: not within 3% of the settled converter by the end of the run")
        show(f"settle_{end}_us", 1e6 * settle)
        worst = max(worst, settle)
    show("settle_us", 1e6 * worst)


def ripple():
    t, (clean,) = measure.read_waveform(folder() / "ripple_ref.txt")
    reference = measure.oscillation(t, clean, periods=PERIODS)
    t, (fout, core) = measure.read_waveform(folder() / "ripple_fout.txt", signals=2)
    result = measure.oscillation(t, fout, periods=PERIODS)
    # each FOUT rising edge must pair with one falling edge of SP in the same window
    errors = measure.edge_errors(t, fout, core, result.rising, reference.period / 2)
    show("shift_pct", 100 * abs(result.frequency / reference.frequency - 1))
    show("edge_errors", errors)


def railstep():
    t, (low,) = measure.read_waveform(folder() / "railstep_low.txt")
    t2, (high,) = measure.read_waveform(folder() / "railstep_high.txt")
    before = measure.oscillation(t, low, periods=PERIODS)
    after = measure.oscillation(t2, high, periods=PERIODS)
    show("f_low_khz", before.frequency / 1e3)
    show("f_high_khz", after.frequency / 1e3)
    show("shift_pct", 100 * abs(after.frequency / before.frequency - 1))


BENCHES = {"mid": mid, "tuning": tuning, "startup": startup, "ripple": ripple, "railstep": railstep}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m gridos.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except measure.WaveformError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
