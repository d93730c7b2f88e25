"""Frequency, duty and settling from a simulated waveform.

A waveform is the text that ngspice's wrdata writes: one row per time point, each signal
as a pair of columns (time, value). Every reader here fails with WaveformError rather
than return a figure from a record that cannot carry one.
"""
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """The record is missing, garbled, too short, or does not oscillate to its end."""


@dataclass
class Edges:
    rising: np.ndarray
    falling: np.ndarray
    low: float
    high: float


@dataclass
class Result:
    frequency: float
    period: float
    duty: float
    swing: float
    periods: np.ndarray
    rising: np.ndarray


def read_waveform(path, signals=1):
    """Time and values of a wrdata file: returns (t, [v0, v1, ...])."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform file")
    rows = []
    width = 2 * signals
    text = path.read_text(errors="replace")
    if text and not text.endswith("\n"):
        raise WaveformError(f"{path}: the last row has no line end (truncated)")
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != width:
            raise WaveformError(f"{path}:{number}: {len(words)} columns where {width} were expected (truncated or garbled)")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {line.strip()[:60]!r}") from None
    if len(rows) < 3:
        raise WaveformError(f"{path}: {len(rows)} rows, too short to measure")
    data = np.array(rows)
    t = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    for k in range(1, signals):
        if not np.allclose(data[:, 2 * k], t, rtol=0, atol=1e-15):
            raise WaveformError(f"{path}: signal {k} is on another time axis")
    return t, [data[:, 2 * k + 1] for k in range(signals)]


def _crossing_times(t, v, level, rising):
    """Times where v crosses level in one direction, by linear interpolation."""
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def edges(t, v, low=None, high=None, hysteresis=0.1):
    """Rising and falling edges at the middle of the swing, with hysteresis as a share of it.

    An edge counts only once the signal has passed the far band, so ringing near the
    middle cannot add an edge.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    low = float(np.percentile(v, 1)) if low is None else low
    high = float(np.percentile(v, 99)) if high is None else high
    if not high > low:
        raise WaveformError("the signal does not swing")
    middle = (low + high) / 2
    band = hysteresis * (high - low) / 2
    rising, falling = [], []
    state = None
    last = 0
    for index in range(len(v)):
        if v[index] > middle + band and state != "high":
            if state == "low":
                rising.append(_crossing_times(t[last:index + 1], v[last:index + 1], middle, True)[-1])
            state, last = "high", index
        elif v[index] < middle - band and state != "low":
            if state == "high":
                falling.append(_crossing_times(t[last:index + 1], v[last:index + 1], middle, False)[-1])
            state, last = "low", index
        elif state == "high" and v[index] >= middle:
            last = index
        elif state == "low" and v[index] <= middle:
            last = index
    return Edges(np.array(rising), np.array(falling), low, high)


def oscillation(t, v, periods=10, low=None, high=None, rail=None):
    """Frequency, duty and swing over the last `periods` whole periods of a record.

    Fails when there are fewer edges than that, or when the last edge lies more than
    two periods before the record's end (the oscillator stopped).
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    found = edges(t, v, low, high)
    rising = found.rising
    if len(rising) < periods + 1:
        raise WaveformError(f"{len(rising)} rising edges, {periods + 1} needed")
    window = rising[-(periods + 1):]
    spans = np.diff(window)
    period = float(np.mean(spans))
    typical = float(np.median(spans))
    if np.any(np.abs(spans / typical - 1) > 0.25):
        raise WaveformError(f"periods from {1e6 * spans.min():.3g} to {1e6 * spans.max():.3g} us: an extra or missing edge")
    if t[-1] - max(rising[-1], found.falling[-1] if len(found.falling) else rising[-1]) > 2 * period:
        raise WaveformError(f"no edge in the last {1e6 * (t[-1] - rising[-1]):.3g} us: the oscillation stopped")
    inside = found.falling[(found.falling > window[0]) & (found.falling < window[-1])]
    high_time = 0.0
    for start, stop in zip(window[:-1], window[1:]):
        fall = inside[(inside > start) & (inside < stop)]
        if len(fall) != 1:
            raise WaveformError("edges out of order: not one falling edge in each period")
        high_time += fall[0] - start
    # settled levels, so edge overshoot does not count as swing
    mask = (t >= window[0]) & (t <= window[-1])
    middle = (found.low + found.high) / 2
    inside_v = v[mask]
    swing = float(np.median(inside_v[inside_v > middle]) - np.median(inside_v[inside_v <= middle]))
    if rail is not None:
        swing = swing / rail
    return Result(1 / period, period, high_time / (window[-1] - window[0]), swing, spans, window)


def edge_errors(t, out, core, window, late):
    """Output rising edges against the core edges that make them, over the same window.

    The level shifter's output rises as SN rises, so each FOUT rising edge pairs with a falling
    edge of SP (SN's complement), a few tens of ns away. Both are counted from late before the
    window's first edge to late after its last; while the record ends less than late after that
    last edge, the edge is dropped from the window, so a core edge that the record's end cut off
    does not count as an error.
    """
    t = np.asarray(t, float)
    ends = list(window)
    while ends and ends[-1] + late > t[-1]:
        ends.pop()
    if len(ends) < 2 or ends[0] - late < t[0]:
        raise WaveformError("the record does not hold the window's edges with their pairs")
    start, stop = ends[0] - late, ends[-1] + late
    out_edges = edges(t, out).rising
    core_edges = edges(t, core).falling
    counted_out = int(np.sum((out_edges >= start) & (out_edges <= stop)))
    counted_core = int(np.sum((core_edges >= start) & (core_edges <= stop)))
    return abs(counted_out - counted_core)


def settle_time(rising, reference_period, tolerance=0.03, start=0.0):
    """Time from start until every later period lies within tolerance of the reference.

    Per-period comparison with a reference that started settled (the same deck's second
    converter) and fresh edges to the end of the record; returns None when the last
    period is still out, so a drift cannot pass as settled.
    """
    rising = np.asarray(rising, float)
    if len(rising) < 3:
        raise WaveformError(f"{len(rising)} rising edges, too few to judge settling")
    periods = np.diff(rising)
    error = np.abs(periods / reference_period - 1)
    if error[-1] > tolerance:
        return None
    bad = np.nonzero(error > tolerance)[0]
    settled_from = rising[bad[-1] + 1] if len(bad) else rising[0]
    return max(0.0, settled_from - start)


def drifting(periods, tolerance=0.003):
    """True when the per-period frequency still moves: the linear trend over the record,
    carried over the record's length, exceeds the tolerance."""
    periods = np.asarray(periods, float)
    if len(periods) < 4:
        raise WaveformError(f"{len(periods)} periods, too few to judge a trend")
    frequency = 1 / periods
    time = np.cumsum(periods)
    slope = np.polyfit(time, frequency, 1)[0]
    return abs(slope * (time[-1] - time[0])) > tolerance * np.mean(frequency)


def count_edges(t, v, low=None, high=None):
    """Number of rising edges, for missing- or extra-edge checks against a reference."""
    return len(edges(t, v, low, high).rising)


def worst_shift(periods, reference_period):
    """Largest per-period frequency shift against a reference, signed as measured."""
    periods = np.asarray(periods, float)
    if len(periods) == 0:
        raise WaveformError("no periods to compare")
    shift = reference_period / periods - 1
    return float(shift[np.argmax(np.abs(shift))])
