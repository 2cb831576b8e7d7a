"""Loop gain of the sampled MDLL, p[k+1] = (1 - g) p[k] with g = Icp Tref Kf / C."""

import numpy as np

REFERENCE_HZ = 50e6

# pump multiplier: two fixed units and binary legs of 1, 2, 4 and 8 units, so code 3 is x1
GAIN_CODES = 16
GAIN_RESET = 3
FIXED_UNITS = 2


class GainError(ValueError):
    pass


def multiplier(code):
    """Pump current at a gain code over that at the reset code, as the legs are drawn."""
    if not 0 <= int(code) < GAIN_CODES:
        raise GainError(f"gain code {code} is outside 0 to {GAIN_CODES - 1}")
    return (FIXED_UNITS + int(code)) / (FIXED_UNITS + GAIN_RESET)


def _table(volts, hertz):
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if volts.ndim != 1 or volts.size < 3 or hertz.shape != volts.shape:
        raise GainError("Kf needs three or more control voltages with a frequency each")
    if np.any(np.diff(volts) <= 0) or not np.all(np.isfinite(hertz)) or np.any(hertz <= 0):
        raise GainError("control voltages must increase and frequencies be positive")
    return volts, hertz


def slopes(volts, hertz):
    """df/dvctrl at each tuning point, from the parabola through it and its neighbours."""
    volts, hertz = _table(volts, hertz)
    result = np.empty(volts.size)
    for index in range(volts.size):
        middle = min(max(index, 1), volts.size - 2)
        parabola = np.polyfit(volts[middle - 1:middle + 2], hertz[middle - 1:middle + 2], 2)
        result[index] = np.polyval(np.polyder(parabola), volts[index])
    return result


def hermite(volts, hertz, vctrl):
    """Frequency and df/dvctrl on the cubic Hermite curve through the tuning points."""
    volts, hertz = _table(volts, hertz)
    derivative = slopes(volts, hertz)
    vctrl = np.clip(np.asarray(vctrl, dtype=float), volts[0], volts[-1])
    index = np.clip(np.searchsorted(volts, vctrl) - 1, 0, volts.size - 2)
    width = volts[index + 1] - volts[index]
    t = (vctrl - volts[index]) / width
    f0, f1 = hertz[index], hertz[index + 1]
    d0, d1 = derivative[index] * width, derivative[index + 1] * width
    value = ((2 * t ** 3 - 3 * t ** 2 + 1) * f0 + (t ** 3 - 2 * t ** 2 + t) * d0
             + (-2 * t ** 3 + 3 * t ** 2) * f1 + (t ** 3 - t ** 2) * d1)
    slope = ((6 * t ** 2 - 6 * t) * f0 + (3 * t ** 2 - 4 * t + 1) * d0
             + (-6 * t ** 2 + 6 * t) * f1 + (3 * t ** 2 - 2 * t) * d1) / width
    return value, slope


def kf(volts, hertz, vctrl):
    """Fractional tuning gain (df/dvctrl)/f in 1/V, anywhere inside the tuning table."""
    value, slope = hermite(volts, hertz, vctrl)
    return slope / value


def loop_gain(icp_a, kf_per_v, capacitance_f, reference_hz=REFERENCE_HZ):
    """g from the pump's charge per second of skew (A), Kf (1/V) and everything on vctrl (F)."""
    icp_a = np.asarray(icp_a, dtype=float)
    kf_per_v = np.asarray(kf_per_v, dtype=float)
    if icp_a.shape != kf_per_v.shape or not np.all(np.isfinite(icp_a * kf_per_v)):
        raise GainError("pump current and Kf must be equal arrays of numbers")
    if not capacitance_f > 0 or not reference_hz > 0:
        raise GainError("capacitance and reference frequency must be positive")
    return icp_a * kf_per_v / (reference_hz * capacitance_f)


def frames_to_flip(g, swing=14, remaining=4):
    """Frames after a trim step of swing codes until a response of (1 - g)^k crosses remaining codes."""
    if not 0 < g < 1:
        raise GainError(f"loop gain {g} is outside 0 to 1")
    return float(np.log(swing / remaining) / -np.log(1 - g))


# the calibration keeps the code whose step response flips eldet in frame 4 or 5 after the step
CALIBRATED_FRAMES = (4, 5)


def calibrated_window(frames=CALIBRATED_FRAMES, swing=14, remaining=4):
    """Range of g over which a flip is seen in one of the given frames after the trim step.

    A flip in frame k means (1 - g)^k <= remaining / swing < (1 - g)^(k - 1).
    """
    fraction = remaining / swing
    low, high = min(frames), max(frames)
    return 1 - fraction ** (1 / high), 1 - fraction ** (1 / (low - 1))
