import pytest

from sultrio.measure import error_pct, on_resistance, worst_abs


def test_pull_up_branch_sinking_current():
    # tester sinks 10 mA through a PU branch, so the drain sits below the rail
    assert on_resistance(1.8, 1.753, 10e-3) == pytest.approx(4.7, rel=1e-9)


def test_pull_down_branch_sourcing_current():
    assert on_resistance(0.070, 0.0, 10e-3) == pytest.approx(7.0, rel=1e-9)


def test_reversed_current_raises():
    with pytest.raises(ValueError, match="check the current direction"):
        on_resistance(1.8, 1.753, -10e-3)
    with pytest.raises(ValueError, match="check the current direction"):
        on_resistance(1.753, 1.8, 10e-3)


@pytest.mark.parametrize("current", [0.0, 1e-9, -1e-7])
def test_tiny_current_raises(current):
    with pytest.raises(ValueError, match="below"):
        on_resistance(1.8, 1.753, current)


def test_missing_reading_raises():
    with pytest.raises(ValueError, match="v_low is not finite"):
        on_resistance(1.8, float("nan"), 10e-3)
    with pytest.raises(ValueError, match="current is missing"):
        on_resistance(1.8, 1.753, None)


def test_error_is_signed():
    assert error_pct(4.935, 4.7) == pytest.approx(5.0, rel=1e-9)
    assert error_pct(4.465, 4.7) == pytest.approx(-5.0, rel=1e-9)
    assert error_pct(9.4, 4.7) == pytest.approx(100.0, rel=1e-9)


def test_error_against_zero_reference_raises():
    with pytest.raises(ValueError, match="reference is zero"):
        error_pct(4.7, 0.0)


@pytest.mark.parametrize("errors, expected", [
    ({"pu1": -12.0, "pd1": 3.0, "pu2": 8.0}, ("pu1", -12.0)),
    ({"pu1": 3.0, "pd1": 8.0, "pd3": -12.0}, ("pd3", -12.0)),
    ({"pu1": 12.0, "pd1": -3.0, "pd3": -8.0}, ("pu1", 12.0)),
    ({"pu1": -3.0, "pd1": 8.0, "pd3": 12.0}, ("pd3", 12.0)),
    ({"pd2": 0.5}, ("pd2", 0.5)),
])
def test_worst_abs_in_either_order(errors, expected):
    assert worst_abs(errors) == expected


def test_worst_abs_of_nothing_or_garbage_raises():
    with pytest.raises(ValueError, match="no values"):
        worst_abs({})
    with pytest.raises(ValueError, match="pd2 is not finite"):
        worst_abs({"pu1": 3.0, "pd2": float("nan")})


def test_sense_reading_end_to_end():
    # read through the sense path against the direct simulation, one branch 6% high
    direct = {"pu1": 4.70, "pd1": 4.40, "pu2": 4.72}
    sensed = {
        "pu1": on_resistance(1.8, 1.8 - 0.0470, 10e-3),
        "pd1": on_resistance(0.04664, 0.0, 10e-3),
        "pu2": on_resistance(1.8, 1.8 - 0.0475, 10e-3),
    }
    errors = {name: error_pct(sensed[name], direct[name]) for name in direct}
    name, value = worst_abs(errors)
    assert name == "pd1"
    assert value == pytest.approx(6.0, rel=1e-6)


def test_signed_reading_of_a_wrong_tap_is_a_result():
    # a tap on a node at the rail reads a few microvolts past it
    assert on_resistance(1.8, 1.80004, 0.01, signed=True) == pytest.approx(-0.004)
    with pytest.raises(ValueError, match="resistance reads"):
        on_resistance(1.8, 1.80004, 0.01)
    with pytest.raises(ValueError, match="below"):
        on_resistance(1.8, 1.7, 1e-9, signed=True)
