import math
import types

import pytest

from lazslope.method import MethodError, exact, published, solve

# The Wilson-simple sensor of Table 3.1 (NTC column) at 300 K in SI units, with kµn of relation (2.9) rounded
THESIS = {"vtn": 0.82, "k_vtn": -1.5e-3 / 0.82, "k_vtnvtn": -(1.5e-3 / 0.82) ** 2, "k_mun": -6.0521e-3,
          "k_munmun": 0.0177e-3, "k_m": 0.21411e-3, "k_mm": 0.0, "k_r1": -2.84e-3, "k_r1r1": 7.36e-6, "m": 2.0,
          "r1": 80e3, "a1": 0.2, "mu_n_cox": 388e-4 * 3.45e-13 / 11e-7 * 1e4}


def line(root, rising):
    """A predictor whose dQ/dT is a straight line in x through zero at root."""
    def predictor(inputs):
        change = inputs["x"] - root
        return types.SimpleNamespace(dq_dt=change if rising else -change, x=inputs["x"])
    return predictor


@pytest.mark.parametrize("rising", [True, False])
def test_finds_a_known_root_in_both_directions(rising):
    value, prediction = solve.flat_slope(line(3.3, rising), {"x": 0.0, "y": 1.0}, "x", 0.0, 8.0)
    assert value == pytest.approx(3.3, rel=1e-11)
    assert prediction.x == value


def test_finds_a_root_at_an_end():
    value, _ = solve.flat_slope(line(8.0, True), {"x": 0.0}, "x", 0.0, 8.0)
    assert value == 8.0


def test_finds_the_flat_slope_of_the_exact_wilson_widlar_in_r1():
    # dQ/dT falls through zero between 1 MΩ and 10 MΩ at the thesis' point
    assert exact.wilson_widlar({**THESIS, "r1": 1e6}).dq_dt > 0 > exact.wilson_widlar({**THESIS, "r1": 1e7}).dq_dt
    value, prediction = solve.flat_slope(exact.wilson_widlar, THESIS, "r1", 1e6, 1e7)
    assert 1e6 < value < 1e7
    assert abs(prediction.dq_dt) < 1e-9 * abs(exact.wilson_widlar({**THESIS, "r1": 1e6}).dq_dt)
    below = exact.wilson_widlar({**THESIS, "r1": value * (1 - 1e-6)}).dq_dt
    above = exact.wilson_widlar({**THESIS, "r1": value * (1 + 1e-6)}).dq_dt
    assert below > 0 > above


@pytest.mark.parametrize("rising", [True, False])
def test_a_bracket_without_a_sign_change_fails_with_both_values(rising):
    with pytest.raises(MethodError, match=r"does not change sign between x = 4 and 8: it is ([+-])0\.7 V/K\^2 at the "
                                          r"one end and \1(4\.7) V/K\^2 at the other"):
        solve.flat_slope(line(3.3, rising), {"x": 0.0}, "x", 4.0, 8.0)


def test_the_published_wilson_widlar_has_no_flat_slope_in_r1():
    with pytest.raises(MethodError, match=r"dQ/dT does not change sign between r1 = 10000 and 1e\+07: it is -"):
        solve.flat_slope(published.wilson_widlar, THESIS, "r1", 1e4, 1e7)


def test_a_name_that_is_not_an_input_fails():
    with pytest.raises(MethodError, match="r2 is not an input of the design"):
        solve.flat_slope(exact.wilson_widlar, THESIS, "r2", 1e6, 1e7)


@pytest.mark.parametrize("low, high", [(1e7, 1e6), (1e6, 1e6)])
def test_a_bracket_that_does_not_rise_fails(low, high):
    with pytest.raises(MethodError, match="the bracket for r1 must rise"):
        solve.flat_slope(exact.wilson_widlar, THESIS, "r1", low, high)


@pytest.mark.parametrize("end", [math.nan, math.inf, "1e7", True, None])
def test_a_garbled_bracket_end_fails(end):
    with pytest.raises(MethodError, match="is not a finite real number"):
        solve.flat_slope(exact.wilson_widlar, THESIS, "r1", 1e6, end)


def test_a_failure_of_the_predictor_names_the_value():
    with pytest.raises(MethodError, match=r"at r1 = 0: input r1 is 0.0 but must be positive"):
        solve.flat_slope(exact.wilson_widlar, THESIS, "r1", 0.0, 1e7)


def test_the_step_count_is_a_limit():
    calls = []

    def counted(inputs):
        calls.append(inputs["x"])
        return line(3.3, True)(inputs)

    solve.flat_slope(counted, {"x": 0.0}, "x", 0.0, 8.0, tolerance=1e-6)
    needed = len(calls) - 2
    assert solve.flat_slope(line(3.3, True), {"x": 0.0}, "x", 0.0, 8.0, tolerance=1e-6, steps=needed)
    with pytest.raises(MethodError, match=rf"was not found to a relative 1e-06 in {needed - 1} halvings"):
        solve.flat_slope(line(3.3, True), {"x": 0.0}, "x", 0.0, 8.0, tolerance=1e-6, steps=needed - 1)


def test_the_inputs_are_left_as_they_were():
    inputs = dict(THESIS)
    solve.flat_slope(exact.wilson_widlar, inputs, "r1", 1e6, 1e7)
    assert inputs == THESIS
