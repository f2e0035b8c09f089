import pytest

from model import trim


def ptat(scale=1.0):
    return {celsius: scale * (celsius + 273.15) for celsius in trim.CHECK_CELSIUS}


def test_ideal_ptat_reads_true():
    error = trim.errors(ptat(3.0), ())
    assert all(abs(value) < 1e-9 for value in error.values())


def test_gain_trim_removes_scale():
    assert trim.errors(ptat(1.0), ()) == pytest.approx(trim.errors(ptat(7.5), ()), abs=1e-9)


def test_known_error_at_125c():
    readings = ptat()
    readings[125.0] *= 1.02
    error = trim.errors(readings, ())
    assert error[125.0] == pytest.approx(398.15 * 0.02, rel=1e-9)
    assert error[27.0] == 0.0


def test_correction_sign():
    # c1 > 0 reads higher above 27 C and lower below it
    readings = ptat()
    error = trim.errors(readings, (0.1,))
    assert error[125.0] > 0 > error[-30.0]


def test_worst_keeps_sign_in_either_order():
    assert trim.worst([-1.5, 1.0]) == -1.5
    assert trim.worst([1.0, -1.5]) == -1.5
    assert trim.worst([0.2, -0.1]) == 0.2
    assert trim.worst([-0.1, 0.2]) == 0.2


def readings_for(coefficients, temperatures):
    # invert the correction by bisection, so the readings read true with it
    readings = {}
    for celsius in temperatures:
        low, high = 0.5, 1.6
        for _ in range(200):
            middle = 0.5 * (low + high)
            if trim.temperature(middle, coefficients) < celsius:
                low = middle
            else:
                high = middle
        readings[celsius] = 1e4 * middle
    return readings


def test_fit_recovers_known_coefficients():
    coefficients = (0.04, -0.12, 0.3)
    readings = readings_for(coefficients, (-30.0, 27.0, 55.0, 85.0, 125.0))
    assert trim.fit(readings) == pytest.approx(coefficients, abs=1e-6)


def test_fit_with_two_checkpoints_is_quadratic():
    coefficients = (0.04, -0.12)
    readings = readings_for(coefficients, (-30.0, 27.0, 125.0))
    assert trim.fit(readings) == pytest.approx(coefficients, abs=1e-6)


def test_fit_with_one_checkpoint_fails():
    with pytest.raises(ValueError):
        trim.fit({27.0: 1.0, 125.0: 1.3})


def test_no_trim_point_fails():
    with pytest.raises(ValueError):
        trim.errors({-30.0: 1.0, 125.0: 2.0}, ())


def test_committed_correction_loads():
    for quantity in ("frequency", "current"):
        coefficients = trim.load_correction(quantity)
        assert 2 <= len(coefficients) <= 3
        assert all(abs(c) < 1 for c in coefficients)
