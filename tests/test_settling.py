import math

import numpy as np
import pytest

from sultrio.measure import cycle_means, settling

F = 305e6
RELEASE = 30e-9
STOP = 240e-9
FINAL0 = STOP - 24 / F


def record(response, ripple=0.02):
    t = np.linspace(0, STOP, 48001)
    after = np.clip(t - RELEASE, 0, None)
    v = 0.9 + response(after) + ripple * np.sin(2 * np.pi * F * t)
    return t, v


def second_order(step, zeta, f_n):
    w_n = 2 * np.pi * f_n
    w_d = w_n * math.sqrt(1 - zeta**2)

    def response(after):
        decay = np.exp(-zeta * w_n * after)
        return step * (1 - decay * (np.cos(w_d * after) + zeta * w_n / w_d * np.sin(w_d * after)))
    return response


def test_cycle_means_remove_ripple():
    t = np.arange(0, 20e-9, 1e-12)
    centres, means = cycle_means(t, 0.5 + 0.3 * np.sin(2 * np.pi * F * t), F, 1e-9, 19e-9)
    assert len(centres) == 5
    assert np.allclose(means, 0.5, atol=1e-6)
    assert centres[0] == pytest.approx(1e-9 + 0.5 / F)


@pytest.mark.parametrize("step", [0.1, -0.1])
def test_second_order_overshoot_either_direction(step):
    zeta = 0.5
    t, v = record(second_order(step, zeta, 10e6))
    result = settling(t, v, RELEASE, F, FINAL0, STOP, 1e-3, 0.01)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    assert result["overshoot_pct"] == pytest.approx(expected, abs=0.5)
    assert result["step"] == pytest.approx(step, abs=2e-3)
    assert result["final"] == pytest.approx(0.9 + step, abs=2e-3)


@pytest.mark.parametrize("step", [0.1, -0.1])
def test_first_order_settles_without_overshoot(step):
    tau = 20e-9
    t, v = record(lambda after: step * (1 - np.exp(-after / tau)))
    result = settling(t, v, RELEASE, F, FINAL0, STOP, 1e-3, 0.01)
    assert result["overshoot_pct"] == pytest.approx(0, abs=0.1)
    boundary = tau * math.log(abs(step) / 1e-3)
    assert boundary - 1 / F <= result["settle_s"] <= boundary + 1 / F


def test_small_step_is_judged_against_the_floor():
    # a 2 mV step that overshoots by 1 mV reads 10% of the 10 mV floor, not 50%
    t, v = record(lambda after: 0.002 + 0.001 * np.exp(-after / 60e-9) * np.sin(after / 20e-9) * 1.6,
                  ripple=0)
    result = settling(t, v, RELEASE, F, FINAL0, STOP, 1e-3, 0.01)
    assert 5 < result["overshoot_pct"] < 11


def test_settled_record_gives_zero_time():
    t, v = record(lambda after: 0 * after)
    result = settling(t, v, RELEASE, F, FINAL0, STOP, 1e-3, 0.01)
    assert result["settle_s"] == 0
    assert result["overshoot_pct"] == pytest.approx(0, abs=1e-3)


def test_release_at_record_start_fails():
    t, v = record(lambda after: 0 * after)
    with pytest.raises(ValueError, match="outside the record"):
        settling(t, v, 1e-9, F, FINAL0, STOP, 1e-3, 0.01)


def test_release_inside_final_window_fails():
    t, v = record(lambda after: 0 * after)
    with pytest.raises(ValueError, match="not before"):
        settling(t, v, FINAL0 + 1e-9, F, FINAL0, STOP, 1e-3, 0.01)


def test_garbled_inputs_fail():
    t, v = record(lambda after: 0 * after)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        settling(t, bad, RELEASE, F, FINAL0, STOP, 1e-3, 0.01)
    with pytest.raises(ValueError, match="shape"):
        settling(t, v[:-1], RELEASE, F, FINAL0, STOP, 1e-3, 0.01)
    with pytest.raises(ValueError, match="no whole period"):
        cycle_means(t, v, F, 10e-9, 11e-9)
    with pytest.raises(ValueError, match="band"):
        settling(t, v, RELEASE, F, FINAL0, STOP, 0, 0.01)
