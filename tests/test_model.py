import numpy as np
import pytest

from gridos import model


def linear_charge(capacitance, inputs=(0.0, 0.45, 0.9), slope=0.5):
    """A varactor whose capacitance grows linearly with the input: Q = C(vin) * V."""
    volts = np.linspace(0.0, 0.35, 36)
    vin = np.array(inputs)
    charge = np.array([capacitance * (1 + slope * x) * volts for x in vin])
    return model.Charge(vin, 0.9 + 0.4 * vin, volts, charge)


def ring(current, c_par, t_rest, charge, tops=(0.28, 0.28)):
    """Ring points that a known current, C_par and delay would give."""
    points = []
    for vin, v_top in zip((0.0, 0.9), tops):
        charge_time = (charge.at(vin, v_top) + c_par * v_top) / current
        points.append(model.RingPoint(vin, charge_time + t_rest, charge_time, v_top))
    return points


def test_linear_charge_constant_current_gives_the_period_exactly():
    charge = linear_charge(50e-15)
    period = model.Period(current=40e-9, c_par=30e-15, t_rest=200e-9)
    q_mid = 50e-15 * 1.225 * 0.28
    expected = 1 / ((q_mid + 30e-15 * 0.28) / 40e-9 + 200e-9)
    assert period.frequency(charge.at(0.45, 0.28), 0.28) == pytest.approx(expected, rel=1e-9)
    # a factor of 2 in the current, or C_par taken with the wrong sign, is far outside
    assert model.Period(80e-9, 30e-15, 200e-9).frequency(q_mid, 0.28) > 1.3 * expected
    assert model.Period(40e-9, -30e-15, 200e-9).frequency(q_mid, 0.28) > 1.1 * expected


def test_fit_returns_the_terms_that_made_the_ring():
    charge = linear_charge(50e-15)
    # the two ends need different levels for C_par to be separable from the charge
    points = ring(40e-9, 30e-15, 200e-9, charge, tops=(0.28, 0.26))
    period = model.fit(points, charge)
    assert period.current == pytest.approx(40e-9, rel=1e-6)
    assert period.c_par == pytest.approx(30e-15, rel=1e-6)
    assert period.t_rest == pytest.approx(200e-9, rel=1e-6)
    frequency = model.predict(period, charge, points, 0.45)
    assert frequency == pytest.approx(1 / ((charge.at(0.45, 0.27) + 30e-15 * 0.27) / 40e-9 + 200e-9), rel=1e-6)


def test_fit_refuses_a_charge_that_does_not_follow_the_period():
    charge = linear_charge(50e-15)
    points = ring(40e-9, 30e-15, 200e-9, charge)
    # the larger charge with the shorter charge phase: the current would come out negative
    points[0], points[1] = (model.RingPoint(0.0, points[1].period, points[1].charge_time, 0.28),
                            model.RingPoint(0.9, points[0].period, points[0].charge_time, 0.28))
    with pytest.raises(model.ModelError, match="not positive"):
        model.fit(points, charge)


@pytest.mark.parametrize("values, key", [
    ({"ss": -3.0, "ff": 1.5}, "ss"),
    ({"ff": 1.5, "ss": -3.0}, "ss"),
    ({"sf": 0.5, "fs": 4.2}, "fs"),
    ({"fs": 4.2, "sf": 0.5}, "fs"),
])
def test_worst_corner_in_either_order(values, key):
    assert model.worst(values)[0] == key


def test_agreement_is_symmetric_in_sign_and_scaled():
    assert model.agreement_pct(1.05e6, 1.0e6) == pytest.approx(5.0)
    assert model.agreement_pct(0.95e6, 1.0e6) == pytest.approx(5.0)
    assert model.agreement_pct(2.0e6, 1.0e6) == pytest.approx(100.0)


def test_bench_output_is_read_by_name():
    text = "ignored line\nf_khz_0 = 866.2\n  charge_ns_0 = 659.9 \nother = 1\n"
    assert model.read_figures(text, ["f_khz_0", "charge_ns_0"]) == {"f_khz_0": 866.2, "charge_ns_0": 659.9}


def test_missing_bench_figure_fails():
    with pytest.raises(model.ModelError, match="missing.*charge_ns_0"):
        model.read_figures("f_khz_0 = 866.2\n", ["f_khz_0", "charge_ns_0"])


@pytest.mark.parametrize("value", ["8.66e2.1", "nan", "inf", "--"])
def test_garbled_bench_figure_fails(value):
    with pytest.raises(model.ModelError):
        model.read_figures(f"f_khz_0 = {value}\n", ["f_khz_0"])


def test_charge_outside_the_table_fails():
    charge = linear_charge(50e-15)
    with pytest.raises(model.ModelError, match="outside"):
        charge.at(1.2, 0.2)
    with pytest.raises(model.ModelError, match="outside"):
        charge.at(0.45, 0.5)


def test_missing_charge_record_fails(tmp_path):
    with pytest.raises(Exception, match="no waveform file"):
        model.read_charge(tmp_path / "charge.txt", [0.0, 0.9])


def test_truncated_charge_record_fails(tmp_path):
    path = tmp_path / "charge.txt"
    path.write_text("0 0 0 0.9 0 -1e-9 0 1.3 0 -2e-9\n1e-9 0 1e-9 0.9 1e-9")
    with pytest.raises(Exception, match="truncated"):
        model.read_charge(path, [0.0, 0.9])


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model.ModelError, match="run through signoff"):
        model.environment()


def test_charge_window_from_a_raised_start():
    charge = linear_charge(50e-15)
    # Q = C * V, so a window is C times the swing, whatever the start
    assert charge.window(0.0, 0.1, 0.3) == pytest.approx(50e-15 * 0.2, rel=1e-9)
    assert charge.window(0.9, -0.002, 0.3) == pytest.approx(50e-15 * 1.45 * 0.3, rel=1e-9)
    period = model.Period(current=40e-9, c_par=30e-15, t_rest=200e-9)
    points = [model.RingPoint(0.0, 0, 0, 0.3, 0.1), model.RingPoint(0.9, 0, 0, 0.3, 0.1)]
    expected = 1 / ((50e-15 * 1.225 * 0.2 + 30e-15 * 0.2) / 40e-9 + 200e-9)
    assert model.predict(period, charge, points, 0.45) == pytest.approx(expected, rel=1e-9)


def test_run_without_the_startup_file_fails():
    with pytest.raises(model.ModelError, match="start-up file"):
        model.check_started("mid", "\nNote: No compatibility mode selected!\n\nCircuit: mid\n")
    model.check_started("mid", "\nNote: Compatibility modes selected: hs a\n\nCircuit: mid\n")


def test_startup_file_is_written_whole(tmp_path):
    model.write_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == model.SPICEINIT
    assert [path.name for path in tmp_path.iterdir()] == [".spiceinit"]
