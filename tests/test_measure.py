"""Frequency, duty and settling extraction on waveforms of known answer (tests/cases)."""
from pathlib import Path

import numpy as np
import pytest

from gridos import measure
from gridos.measure import WaveformError

CASES = Path(__file__).parent / "cases"


def load(name):
    t, (v,) = measure.read_waveform(CASES / name)
    return t, v


@pytest.mark.parametrize("name", ["square_1mhz_duty30_rise_first.txt", "square_1mhz_duty30_fall_first.txt"])
def test_square_wave_frequency_and_duty(name):
    t, v = load(name)
    result = measure.oscillation(t, v, periods=10, rail=1.8)
    assert result.frequency == pytest.approx(1e6, rel=1e-3)
    assert result.duty == pytest.approx(0.30, abs=0.01)
    assert result.swing == pytest.approx(1.0, abs=0.01)


def test_core_level_wave():
    t, v = load("core_1p25mhz_duty12.txt")
    result = measure.oscillation(t, v, periods=10, rail=0.35)
    assert result.frequency == pytest.approx(1.25e6, rel=1e-3)
    assert result.duty == pytest.approx(0.12, abs=0.01)


def test_swapped_polarity_reads_the_complement_duty():
    t, v = load("square_1mhz_duty30_rise_first.txt")
    result = measure.oscillation(t, 1.8 - v, periods=10)
    assert result.duty == pytest.approx(0.70, abs=0.01)


@pytest.mark.parametrize("name", ["periods_short_then_long.txt", "periods_long_then_short.txt"])
def test_worst_shift_either_order(name):
    t, v = load(name)
    rising = measure.edges(t, v).rising
    periods = np.diff(rising)
    assert sorted({round(p * 1e7) for p in periods}) == [10, 11]
    worst = measure.worst_shift(periods, 1e-6)
    assert worst == pytest.approx(1 / 1.1 - 1, abs=1e-3)


def test_truncated_file_fails():
    with pytest.raises(WaveformError, match="truncated"):
        measure.read_waveform(CASES / "truncated.txt")


def test_garbled_file_fails():
    with pytest.raises(WaveformError):
        measure.read_waveform(CASES / "garbled.txt")


def test_row_cut_short_fails(tmp_path):
    rows = (CASES / "square_1mhz_duty30_rise_first.txt").read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(rows[:100] + [rows[100].split()[0]]) + "\n")
    with pytest.raises(WaveformError, match="columns"):
        measure.read_waveform(tmp_path / "cut.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no waveform"):
        measure.read_waveform(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(WaveformError, match="too short"):
        measure.read_waveform(tmp_path / "empty.txt")


def test_exponential_drift_reads_unsettled():
    t, v = load("drift_exponential.txt")
    rising = measure.edges(t, v).rising
    assert measure.settle_time(rising, 1e-6, tolerance=0.003) is None
    assert measure.drifting(np.diff(rising)[-20:], tolerance=0.003)


def test_settled_wave_reads_settled():
    t, v = load("square_1mhz_duty30_rise_first.txt")
    rising = measure.edges(t, v).rising
    assert measure.settle_time(rising, 1e-6, tolerance=0.003) == pytest.approx(rising[0])
    assert not measure.drifting(np.diff(rising))


def test_settle_time_of_the_drift_against_a_loose_tolerance():
    t, v = load("drift_exponential.txt")
    rising = measure.edges(t, v).rising
    # period error 0.15 exp(-t / 40 us) falls under 3% at t = 40 us * ln 5 = 64 us, past the record;
    # under 5% at 40 us * ln 3 = 44 us
    assert measure.settle_time(rising, 1e-6, tolerance=0.03) is None
    assert measure.settle_time(rising, 1e-6, tolerance=0.05) == pytest.approx(44e-6, abs=1.5e-6)


def test_wave_that_stops_fails():
    t, v = load("stops_halfway.txt")
    with pytest.raises(WaveformError, match="stopped|rising edges"):
        measure.oscillation(t, v, periods=5)


def test_flat_signal_fails():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(WaveformError, match="swing"):
        measure.oscillation(t, np.full_like(t, 0.35), periods=2)


def test_factor_of_two_is_caught():
    t, v = load("square_1mhz_duty30_rise_first.txt")
    result = measure.oscillation(t[::2], v[::2], periods=5)
    assert result.frequency != pytest.approx(2e6, rel=0.1)
    assert result.frequency != pytest.approx(0.5e6, rel=0.1)


def test_extra_edge_fails():
    t, v = load("glitch_extra_edge.txt")
    with pytest.raises(WaveformError, match="extra or missing edge"):
        measure.oscillation(t, v, periods=10)


def pair(name):
    t, (fout, sp) = measure.read_waveform(CASES / name, signals=2)
    return t, fout, sp


def test_edge_errors_pair_fout_with_sp_falling_at_the_record_end():
    t, fout, sp = pair("ripple_pair_cut.txt")
    window = measure.edges(t, fout).rising[1:]
    assert measure.edge_errors(t, fout, sp, window, 0.8e-6) == 0


@pytest.mark.parametrize("name", ["ripple_pair_extra.txt", "ripple_pair_missing.txt"])
def test_edge_errors_count_an_extra_or_a_missing_pulse(name):
    t, fout, sp = pair("ripple_pair_cut.txt")
    window = measure.edges(t, fout).rising[1:]
    t, fout, sp = pair(name)
    assert measure.edge_errors(t, fout, sp, window, 0.8e-6) == 1


def test_edge_errors_fail_without_the_window_in_the_record():
    t, fout, sp = pair("ripple_pair_cut.txt")
    window = measure.edges(t, fout).rising[1:]
    with pytest.raises(WaveformError, match="does not hold"):
        measure.edge_errors(t, fout, sp, window[-1:], 0.8e-6)
