import math
import shutil
import subprocess
from dataclasses import replace

import pytest

from olaprimkit import sizing
from olaprimkit.sizing import (SizingError, last_crossing, overshoot, settling_time, size_tia,
                               step_response)

TWO_PI = 2 * math.pi


def test_specification_values():
    result = size_tia(10e-12, 20e3, 400e6)
    assert result.cfb == pytest.approx(0.93e-12, abs=0.005e-12)
    assert result.f_co == pytest.approx(8.5e6, abs=0.05e6)
    assert result.tau_eq6 == pytest.approx(129e-9, abs=0.5e-9)
    assert result.k1 == pytest.approx(4, rel=1e-9)
    assert result.f_3db == pytest.approx(1.287 * result.f_co, rel=1e-3)
    assert result.fp1_assumed and not result.eq8
    assert result.c0_min == pytest.approx(10e-12, rel=1e-9)
    assert result.c0_max == pytest.approx(20e-12, rel=1e-12)


def test_paper_worked_example():
    result = size_tia(30e-12, 10e3, 800e6, delta=1e-4, r1=10e3)
    assert result.cfb == pytest.approx(1.59e-12, abs=0.005e-12)
    assert result.f_co == pytest.approx(10.04e6, abs=0.005e6)
    assert result.tau_eq6 == pytest.approx(146e-9, abs=0.5e-9)
    assert result.t0 == pytest.approx(150e-9, rel=1e-12)
    # the paper quotes about 6 us (40 T0) and 0.28 MHz; the exact figures are 36.8 T0 and 0.265 MHz
    assert result.tau_plain == pytest.approx(6e-6, rel=0.10)
    assert 35 < result.tau_plain / result.t0 < 40
    assert result.f_co_plain == pytest.approx(0.28e6, rel=0.06)
    assert result.improvement == pytest.approx(38, rel=0.02)


def test_settling_ratio_of_critical_damping_to_one_pole():
    delta = 1e-4
    ratio = math.log(1 / delta) / settling_time(1.0, 4, delta)
    assert ratio == pytest.approx(1.57, abs=0.005)
    # (1 + 2x) exp(-2x) = 1e-4 at x = 5.88
    assert settling_time(1.0, 4, delta) == pytest.approx(5.878, abs=0.002)


def test_double_root_form_at_four():
    for x in (0.1, 1.0, 3.0):
        assert step_response(x, 1.0, 4) == pytest.approx(1 - (1 + 2 * x) * math.exp(-2 * x), rel=1e-12)


@pytest.mark.parametrize("t", [0.05, 0.5, 1.0, 2.5, 6.0])
def test_response_is_continuous_across_four(t):
    below = step_response(t, 1.0, 4 - 1e-6)
    at = step_response(t, 1.0, 4)
    above = step_response(t, 1.0, 4 + 1e-6)
    assert abs(below - at) < 1e-6 and abs(above - at) < 1e-6
    assert settling_time(1.0, 4 - 1e-6, 1e-3) == pytest.approx(settling_time(1.0, 4, 1e-3), rel=1e-5)
    assert settling_time(1.0, 4 + 1e-6, 1e-3) == pytest.approx(settling_time(1.0, 4, 1e-3), rel=1e-5)


def test_overshoot_appears_below_four():
    assert overshoot(4) == 0 and overshoot(4.01) == 0
    assert 0 < overshoot(3.99) < 1e-3
    assert overshoot(2) == pytest.approx(math.exp(-math.pi), rel=1e-9)
    peak = max(step_response(t / 100, 1.0, 2) for t in range(1, 1000))
    assert peak - 1 == pytest.approx(overshoot(2), rel=1e-3)


def test_settling_grows_below_two():
    single = math.log(1e3)
    near = [settling_time(1.0, k1, 1e-3) for k1 in (1.9, 2.0, 2.1)]
    assert near[0] > near[1] > near[2]
    assert near[0] > single
    assert settling_time(1.0, 1.0, 1e-3) > 1.5 * near[1]


def test_settling_is_the_last_crossing():
    times = [0, 1, 2, 3, 4, 5]
    assert last_crossing(times, [-1, 0.5, 0.0, -0.2, 0.0, 0.0], 0.1) == 3
    assert last_crossing(times, [-1, -0.2, 0.0, 0.5, 0.0, 0.0], 0.1) == 3
    assert last_crossing(times, [-1, 0.0, 0.0, 0.0, 0.0, 0.0], 0.1) == 0
    assert last_crossing(times, [0, 0, 0, 0, 0, 0], 0.1) is None
    with pytest.raises(SizingError):
        last_crossing(times, [-1, 0, 0, 0, 0, 0.5], 0.1)
    # a ringing loop leaves the band late, after its first entry
    first_entry = next(t / 1000 for t in range(1, 20000) if abs(step_response(t / 1000, 1.0, 1.0) - 1) <= 1e-3)
    assert settling_time(1.0, 1.0, 1e-3) > 3 * first_entry


@pytest.mark.parametrize("delta", [1e-12, 0.999999])
def test_delta_just_inside_range(delta):
    assert size_tia(10e-12, 20e3, 400e6, delta=delta).tau_eq6 > 0


@pytest.mark.parametrize("delta", [0, 1, -1e-3, 1.000001])
def test_delta_outside_range(delta):
    with pytest.raises(SizingError):
        size_tia(10e-12, 20e3, 400e6, delta=delta)


def test_second_pole_either_side_of_eq7():
    limit = 8 * size_tia(10e-12, 20e3, 400e6).f_co
    above = size_tia(10e-12, 20e3, 400e6, fp1=limit * 1.001)
    below = size_tia(10e-12, 20e3, 400e6, fp1=limit * 0.999)
    assert not above.eq8 and below.eq8
    assert above.f_co == pytest.approx(limit / 8, rel=1e-12)
    assert below.f_co == pytest.approx(limit * 0.999 / 8, rel=1e-12)
    assert below.cfb * below.r2 == pytest.approx(8 / (TWO_PI * limit * 0.999), rel=1e-12)
    assert below.tau_eq6 == pytest.approx(8 / (TWO_PI * limit * 0.999) * math.log(1e3), rel=1e-12)
    # either way w_co is the smaller of Eq. (5) and w_p1 / 8
    assert above.f_co < below.f_co * 1.01 and below.f_co < above.f_co
    assert not size_tia(10e-12, 20e3, 400e6, fp1=limit * 10).eq8
    assert size_tia(10e-12, 20e3, 400e6, fp1=limit / 10).f_co == pytest.approx(limit / 80, rel=1e-12)


@pytest.mark.parametrize("field", ["c0", "r2", "f1"])
@pytest.mark.parametrize("value", [0, -1.0, float("nan"), float("inf")])
def test_bad_values_refused(field, value):
    args = {"c0": 10e-12, "r2": 20e3, "f1": 400e6}
    args[field] = value
    with pytest.raises(SizingError):
        size_tia(**args)


def test_bandwidth_at_critical_damping():
    assert sizing.bandwidth_3db(1.0, 4.0) == pytest.approx(2 * math.sqrt(math.sqrt(2) - 1), rel=1e-12)
    assert sizing.bandwidth_3db(1.0, 1e6) == pytest.approx(1.0, rel=1e-5)


def test_bandwidth_of_a_far_second_pole_is_w_co():
    assert sizing.bandwidth_3db(1.0, 1e12) == pytest.approx(1.0, rel=1e-9)
    assert sizing.bandwidth_3db(0.39, 2.4e9) == pytest.approx(0.39, rel=1e-9)


def test_second_pole_of_half_a_hertz_is_taken():
    """A legal input that puts the loop far under Eq. (8)."""
    result = size_tia(10e-12, 20e3, 400e6, fp1=0.5)
    assert result.eq8 and not result.fp1_assumed
    assert result.f_co == pytest.approx(0.5 / 8, rel=1e-12)
    assert result.cfb == pytest.approx(8 / (TWO_PI * 0.5 * 20e3), rel=1e-12)
    assert result.f_3db == pytest.approx(result.f_co, rel=1e-6)
    assert result.broken_c0_bound() == "lower"


@pytest.mark.parametrize("value", [0, -0.5, float("nan"), float("inf")])
def test_bad_second_pole_refused(value):
    with pytest.raises(SizingError, match="fp1"):
        size_tia(10e-12, 20e3, 400e6, fp1=value)


def test_t0_of_the_paper_example():
    # T0 = C0 R1 R2 / (R1 + R2) = 30 pF x 5 kOhm
    result = size_tia(30e-12, 10e3, 800e6, delta=1e-4, r1=10e3)
    assert result.t0 == pytest.approx(150e-9, rel=1e-12)
    assert result.f_co_plain == pytest.approx(1 / (4 * 150e-9) / TWO_PI, rel=1e-12)


def test_c0_bounds_just_past_and_just_inside():
    limit = 8 * size_tia(10e-12, 20e3, 400e6).f_co
    # without fp1, C0 lies on the lower bound
    assert size_tia(10e-12, 20e3, 400e6).broken_c0_bound() is None
    assert size_tia(10e-12, 20e3, 400e6, fp1=limit * (1 - 1e-6)).broken_c0_bound() == "lower"
    assert size_tia(10e-12, 20e3, 400e6, fp1=limit * (1 + 1e-6)).broken_c0_bound() is None
    # size_tia sets the upper bound at 2 C0, so only a changed result can lie above it
    result = size_tia(10e-12, 20e3, 400e6, fp1=limit * 2)
    assert replace(result, c0=result.c0_max * (1 + 1e-6)).broken_c0_bound() == "upper"
    assert replace(result, c0=result.c0_max * (1 - 1e-6)).broken_c0_bound() is None


def test_step_response_against_ngspice(tmp_path):
    """An ideal RLC two-pole loop in ngspice against Eq. (1) at one point and in settling time."""
    assert shutil.which("ngspice"), "ngspice is needed"
    deck = tmp_path / "two_pole.sp"
    shutil.copy(__file__.replace("test_sizing.py", "two_pole/two_pole.sp"), deck)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    rows = []
    for line in (tmp_path / "two_pole.txt").read_text().splitlines():
        time_text, value_text = line.split()
        rows.append((float(time_text), float(value_text)))
    assert len(rows) > 1000
    w_co = TWO_PI * 8.5316e6
    at = min(rows, key=lambda row: abs(row[0] - 40e-9))
    assert at[1] == pytest.approx(step_response(at[0], w_co, 4), abs=2e-3)
    outside = [t for t, v in rows if abs(v - 1) > 1e-3]
    assert outside[-1] == pytest.approx(settling_time(w_co, 4, 1e-3), rel=0.01)
    assert outside[-1] == pytest.approx(86.1e-9, rel=0.01)
