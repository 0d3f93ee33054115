"""Sizing of the shunt-feedback TIA by Danilov and Polonnikov, "Structural Methods
for Increasing the Speed of Operational Amplifiers", equations (1) and (4) to (8).

Angular frequencies are in rad/s, everything else in SI units.
"""

import cmath
import math
from dataclasses import dataclass

# below this |1 - 4/k1| the roots of Eq. (1) are taken as coincident
DOUBLE_ROOT = 1e-9
SAMPLES = 20000
BISECTIONS = 80


class SizingError(ValueError):
    pass


def feedback_capacitance(w1, r2, c0):
    """Eq. (4): the Cfb that puts the C0 pole at four times w_co."""
    return (2 / (w1 * r2)) * (1 + math.sqrt(1 + w1 * c0 * r2))


def crossover(w1, r2, c0):
    """Eq. (5)."""
    return w1 / (2 * (1 + math.sqrt(1 + w1 * c0 * r2)))


def settling_single_pole(w_co, delta):
    """Eq. (6), and Eq. (8) with w_co = w_p1 / 8: ln(1/delta) / w_co."""
    return math.log(1 / delta) / w_co


def second_pole_limit(w1, r2, c0):
    """Eq. (7): the least w_p1 for which Eq. (5) and (6) hold."""
    return 8 * crossover(w1, r2, c0)


def input_pole(w1, cfb, c0):
    """w_p = w1 Cfb / (Cfb + C0), the pole that C0 leaves in the loop."""
    return w1 * cfb / (cfb + c0)


def step_response(t, w_co, k1):
    """Eq. (1): a(t) of the two-pole loop, for any k1 > 0."""
    if k1 <= 0 or w_co <= 0:
        raise SizingError("k1 and w_co must be positive")
    if t < 0:
        return 0.0
    discriminant = 1 - 4 / k1
    if abs(discriminant) < DOUBLE_ROOT:
        x = w_co * t
        return 1 - (1 + 2 * x) * math.exp(-2 * x)
    root = cmath.sqrt(discriminant)
    s1 = -w_co * k1 / 2 * (1 + root)
    s2 = -w_co * k1 / 2 * (1 - root)
    h1 = -s2 / (s2 - s1)
    h2 = s1 / (s2 - s1)
    value = 1 + h1 * cmath.exp(s1 * t) + h2 * cmath.exp(s2 * t)
    return value.real


def _error_bound_end(w_co, k1, delta):
    """A time after which |a(t) - 1| stays below delta."""
    discriminant = 1 - 4 / k1
    if abs(discriminant) < DOUBLE_ROOT:
        # (1 + 2x) exp(-2x) < exp(-x) for x > 1.26
        return max(2.0, math.log(1 / delta)) / w_co
    root = cmath.sqrt(discriminant)
    s1 = -w_co * k1 / 2 * (1 + root)
    s2 = -w_co * k1 / 2 * (1 - root)
    weight = abs(s2 / (s2 - s1)) + abs(s1 / (s2 - s1))
    slowest = max(s1.real, s2.real)
    return math.log(weight / delta) / -slowest


def last_crossing(times, errors, delta):
    """Index of the last sample whose error lies outside the band, or None."""
    last = None
    for index, error in enumerate(errors):
        if abs(error) > delta:
            last = index
    if last is not None and last == len(errors) - 1:
        raise SizingError("the error is outside the band at the end of the window")
    return last


def settling_time(w_co, k1, delta):
    """Time of the last exit of a(t) from the band 1 +- delta (Eq. (1))."""
    if not 0 < delta < 1:
        raise SizingError("delta must lie between 0 and 1")
    end = _error_bound_end(w_co, k1, delta) * 1.05
    discriminant = 1 - 4 / k1
    count = SAMPLES
    if discriminant < -DOUBLE_ROOT:
        ringing = w_co * k1 / 2 * math.sqrt(-discriminant)
        count = max(count, int(end * ringing / (2 * math.pi) * 200))
    times = [end * k / count for k in range(count + 1)]
    errors = [step_response(t, w_co, k1) - 1 for t in times]
    last = last_crossing(times, errors, delta)
    if last is None:
        return 0.0
    low, high = times[last], times[last + 1]
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if abs(step_response(middle, w_co, k1) - 1) > delta:
            low = middle
        else:
            high = middle
    return high


def overshoot(k1):
    """Peak overshoot of a(t) as a fraction: zero at and above critical damping."""
    if k1 <= 0:
        raise SizingError("k1 must be positive")
    if k1 >= 4:
        return 0.0
    zeta = math.sqrt(k1) / 2
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


def bandwidth_3db(w_co, w_p):
    """-3 dB frequency of w_co w_p / (s^2 + w_p s + w_co w_p), rad/s."""
    product = w_co * w_p
    b = w_p ** 2 - 2 * product
    root = math.sqrt(b * b + 4 * product ** 2)
    # the second form avoids cancellation when w_p is far above w_co
    x = (root - b) / 2 if b <= 0 else 2 * product ** 2 / (b + root)
    return math.sqrt(x)


# C0 within this fraction of a bound of its allowed range counts as on it; without --fp1, C0 lies exactly on
# the lower bound, where rounding can put it a few parts in 1e16 outside
BOUND_TOLERANCE = 1e-9


@dataclass
class TiaSizing:
    c0: float
    r2: float
    f1: float
    delta: float
    fp1: float
    fp1_assumed: bool
    eq8: bool
    cfb: float
    f_co: float
    w_p: float
    k1: float
    tau_eq6: float
    tau_eq1: float
    f_3db: float
    c0_min: float
    c0_max: float
    r1: float = None
    t0: float = None
    f_co_plain: float = None
    tau_plain: float = None

    @property
    def improvement(self):
        return None if self.tau_plain is None else self.tau_plain / self.tau_eq6

    def broken_c0_bound(self):
        """'lower' or 'upper' where C0 lies outside its allowed range c0_min to c0_max, else None."""
        if self.c0 < self.c0_min * (1 - BOUND_TOLERANCE):
            return "lower"
        if self.c0 > self.c0_max * (1 + BOUND_TOLERANCE):
            return "upper"
        return None


def size_tia(c0, r2, f1, fp1=None, delta=1e-3, r1=None):
    """Cfb, w_co, k1 and settling of the TIA for C0, R2 and A1's f1 (and f_p1)."""
    for name, value in (("c0", c0), ("r2", r2), ("f1", f1)):
        if not value > 0 or not math.isfinite(value):
            raise SizingError(f"{name} must be a positive number")
    if fp1 is not None and not (fp1 > 0 and math.isfinite(fp1)):
        raise SizingError("fp1 must be a positive number")
    if r1 is not None and not (r1 > 0 and math.isfinite(r1)):
        raise SizingError("r1 must be a positive number")
    if not 0 < delta < 1:
        raise SizingError("delta must lie between 0 and 1")

    w1 = 2 * math.pi * f1
    limit = second_pole_limit(w1, r2, c0)
    assumed = fp1 is None
    w_p1 = limit if assumed else 2 * math.pi * fp1
    eq8 = w_p1 < limit
    if eq8:
        cfb = 8 / (w_p1 * r2)
        w_co = w_p1 / 8
    else:
        cfb = feedback_capacitance(w1, r2, c0)
        w_co = crossover(w1, r2, c0)
    w_p = input_pole(w1, cfb, c0)
    k1 = w_p / w_co
    result = TiaSizing(
        c0=c0, r2=r2, f1=f1, delta=delta, fp1=w_p1 / (2 * math.pi), fp1_assumed=assumed, eq8=eq8,
        cfb=cfb, f_co=w_co / (2 * math.pi), w_p=w_p, k1=k1,
        tau_eq6=settling_single_pole(w_co, delta), tau_eq1=settling_time(w_co, k1, delta),
        f_3db=bandwidth_3db(w_co, w_p) / (2 * math.pi),
        c0_min=cfb * (2 * w1 / w_p1 - 1), c0_max=2 * c0,
    )
    if r1 is not None:
        # the ordinary amplifier without Cfb: w_co = w_p / 4 with w_p = 1 / T0
        t0 = c0 * r1 * r2 / (r1 + r2)
        result.r1, result.t0 = r1, t0
        result.f_co_plain = 1 / (4 * t0) / (2 * math.pi)
        result.tau_plain = settling_single_pole(1 / (4 * t0), delta)
    return result
