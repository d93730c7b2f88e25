"""Writes the waveform cases in this folder (wrdata format). Run: python3 tests/cases/make_cases.py"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent


def square(t, period, duty, low=0.0, high=1.8, delay=0.0, edge=5e-9):
    """Trapezoid square wave: rises at delay + k * period."""
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


def pulses(rises, width, step=4e-9, edge=5e-9):
    """A 0 to 1.8 V pulse train rising at the given times, each pulse `width` long."""
    t = np.arange(0, rises[-1] + 2 * width, step)
    v = np.zeros_like(t)
    for start in rises:
        v = np.maximum(v, 1.8 * (np.clip((t - start) / edge, 0, 1) - np.clip((t - start - width) / edge, 0, 1)))
    return t, v


def write(name, t, *signals, cut=None):
    rows = "".join(" ".join(f"{t[i]:.7e} {v[i]:.5e}" for v in signals) + "\n" for i in range(len(t)))
    text = rows if cut is None else rows[:cut]
    (HERE / name).write_text(text)


def main():
    t = np.arange(0, 20e-6, 4e-9)
    # 1 MHz, 30% duty, rising edge first (starts low)
    write("square_1mhz_duty30_rise_first.txt", t, square(t, 1e-6, 0.3, delay=0.25e-6))
    # the same wave started high, so the first edge is a falling one
    write("square_1mhz_duty30_fall_first.txt", t, square(t, 1e-6, 0.3, delay=-0.1e-6))
    # core-level wave, 0 to 0.35 V, 1.25 MHz, 12% duty
    write("core_1p25mhz_duty12.txt", t, square(t, 0.8e-6, 0.12, high=0.35, delay=0.05e-6))
    # ten periods of 1.0 us then ten of 1.1 us, and the reverse order
    short_long = np.concatenate([np.arange(10) * 1e-6, 10e-6 + np.arange(11) * 1.1e-6])
    long_short = short_long[-1] - short_long[::-1]
    for name, rises in (("periods_short_then_long.txt", short_long), ("periods_long_then_short.txt", long_short)):
        write(name, *pulses(rises + 0.2e-6, 0.4e-6))
    # truncated in the middle of a row, and a garbled row
    write("truncated.txt", t, square(t, 1e-6, 0.5), cut=60000)
    garbled = (HERE / "square_1mhz_duty30_rise_first.txt").read_text().splitlines()
    garbled[2000] = "1.0e-06 ngspice: timestep too small"
    (HERE / "garbled.txt").write_text("\n".join(garbled) + "\n")
    # exponential approach: period from 1.15 us toward 1.0 us with tau 40 us (15% left at the start)
    edges, now = [], 0.0
    while now < 60e-6:
        edges.append(now)
        now += 1e-6 * (1 + 0.15 * np.exp(-now / 40e-6))
    write("drift_exponential.txt", *pulses(np.array(edges) + 0.2e-6, 0.5e-6))
    # a 3 ns glitch after the rising edge at 12 us: one extra edge
    v = square(t, 1e-6, 0.3, delay=0.25e-6)
    v[(t > 12.26e-6) & (t < 12.263e-6)] = 0.0
    write("glitch_extra_edge.txt", t, v)
    # FOUT and SP of the ripple bench: FOUT rises 40 ns before SP falls, SP rises 0.3 periods
    # later, and the record ends 0.2 us after FOUT's last rising edge, before SP's next rise
    period, first = 1.6e-6, 0.3e-6
    t_pair = np.arange(0, first + 12 * period + 0.2e-6, 4e-9)
    fout = square(t_pair, period, 0.4, delay=first)
    sp = 0.35 - square(t_pair, period, 0.3, high=0.35, delay=first + 40e-9)
    write("ripple_pair_cut.txt", t_pair, fout, sp)
    # the same with a 20 ns extra FOUT pulse at 11 us, and with FOUT's pulse at 8.3 us missing
    extra = fout.copy()
    extra[(t_pair > 11.0e-6) & (t_pair < 11.02e-6)] = 1.8
    write("ripple_pair_extra.txt", t_pair, extra, sp)
    missing = fout.copy()
    missing[(t_pair > 8.3e-6 - 10e-9) & (t_pair < 8.3e-6 + 0.7e-6)] = 0.0
    write("ripple_pair_missing.txt", t_pair, missing, sp)
    # a wave that stops halfway
    v = square(t, 1e-6, 0.5)
    v[t > 10.2e-6] = 0.0
    write("stops_halfway.txt", t, v)


if __name__ == "__main__":
    main()
