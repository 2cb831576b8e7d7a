"""Behavioural Whalock loop, one step a reference cycle."""

import dataclasses
import math

import numpy as np

from whalock import gain

BANDS = 16
TRIM_CODES = 32
PAIR_WINDOW_S = 50e-12
WINDOW_V = (0.6, 1.2)
SEARCH_V = 0.65

# phase grid of one frame, over two reference periods so that a late ring still finds its Nth edge
GRID = 512


class ModelError(ValueError):
    pass


@dataclasses.dataclass
class Parameters:
    tuning_v: np.ndarray            # control voltages of the tuning table
    tuning_hz: np.ndarray           # ring frequency, one row a band (0 is the fastest)
    pump_v: np.ndarray              # control voltages of the pump table
    pump_a: np.ndarray              # mean of up and down current
    capacitance_f: float            # everything on vctrl
    trim_delay_s: np.ndarray        # reference trim delay at each code
    last_cycle_offset_s: float      # e[k] at lock with trim code 0
    eldet_offset_s: float           # early flips at d0 - r0 equal to this
    mux_skew_s: float               # d0 - r0 with the ring free-running
    bias_tau_s: float               # ring bias after a vctrl change
    wake_tau_s: float               # ring bias after bias_en rises
    preset_tau_s: float
    leakage_a: float                # off vctrl in standby, positive discharges it
    pump_up_a: np.ndarray = None    # up and down apart, on pump_v; the mean where not given
    pump_down_a: np.ndarray = None
    pfd_path_s: float = 0.0         # p at the PFD minus the ring's lateness, at trim code 0
    pump_zero_s: float = 0.0        # p at which a comparison leaves vctrl where it was
    launch_advance_s: float = 0.0   # lead of a launch from park over a later injection
    fast_offset_s: float = 0.0      # fast reads 1 while p is below this
    inwin_early_s: float = 30e-12   # inwin holds p from minus this
    inwin_late_s: float = 30e-12    # up to this
    pair_half_width_s: float = PAIR_WINDOW_S    # pairwin holds d0 - r0 within this either way
    # latest d0 - r0 that the select still injects, in ring periods: the injected pulse on r0 is
    # T/2 less the lateness, and the ring drops one shorter than about a quarter period (select
    # bench, 0.24 to 0.26 over the three corners at N = 12 and 15)
    capture_periods: float = 0.24
    # e[k] less r0 - d0 at an injected edge: the injected edge can reach clk_out later than a natural
    # edge that crosses mid-rail at the same time; the free-running skew where not measured
    injection_gap_s: float = None
    gain_ratio: np.ndarray = dataclasses.field(default_factory=lambda: np.array(
        [gain.multiplier(code) for code in range(gain.GAIN_CODES)]))   # pump current over that at code 3
    pulse_gain: float = 1.0         # pump charge of a short pulse over the DC table's at the same vctrl
    search_v: float = SEARCH_V
    vdd: float = 1.8
    source: str = ""

    @classmethod
    def typical(cls):
        # The first loop's schematic at tt, from the model bench's block runs: bands of 366 to
        # 999 MHz over the window, 29 to 71 uA of pump current, 1.03 pF on vctrl, and a ring bias
        # whose frequency tail settles with 9 ns after a vctrl step and 12 ns after bias_en.
        tuning = np.array([
            [838.2, 873.2, 958.2, 993.7, 998.7], [772.2, 805.3, 885.4, 918.9, 923.6],
            [715.8, 747.1, 822.9, 854.5, 858.9], [666.8, 696.6, 768.3, 798.2, 802.4],
            [624.2, 652.5, 720.6, 748.9, 752.9], [586.6, 613.5, 678.3, 705.2, 708.9],
            [553.2, 578.9, 640.6, 666.2, 669.8], [523.5, 548.1, 607.0, 631.4, 634.8],
            [496.7, 520.3, 576.6, 599.9, 603.2], [472.6, 495.2, 549.2, 571.5, 574.7],
            [450.7, 472.4, 524.2, 545.6, 548.6], [430.7, 451.6, 501.4, 521.9, 524.8],
            [412.5, 432.6, 480.5, 500.3, 503.0], [395.6, 415.1, 461.3, 480.3, 483.0],
            [380.2, 399.0, 443.5, 461.9, 464.5], [365.9, 384.0, 427.1, 444.8, 447.3],
        ]) * 1e6
        return cls(
            tuning_v=np.array([0.6, 0.65, 0.9, 1.15, 1.2]),
            tuning_hz=tuning,
            pump_v=np.array([0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2]),
            pump_a=np.array([12.3, 17.6, 29.4, 41.9, 53.6, 63.9, 71.4]) * 1e-6,
            capacitance_f=1.034e-12,
            trim_delay_s=219e-12 + 5.15e-12 * np.arange(TRIM_CODES),
            last_cycle_offset_s=90e-12,
            eldet_offset_s=-0.08e-12,
            mux_skew_s=1.35e-12,
            bias_tau_s=9.2e-9,
            wake_tau_s=12.1e-9,
            preset_tau_s=40e-9,
            leakage_a=2e-12,
            source="first loop, schematic, tt",
        )

    def slopes(self, band):
        """df/dvctrl at each tuning point of a band."""
        return gain.slopes(self.tuning_v, self.tuning_hz[band])

    def _hermite(self, band, vctrl):
        return gain.hermite(self.tuning_v, self.tuning_hz[band], vctrl)

    def frequency(self, band, vctrl):
        """Ring frequency of a band, never negative.

        Below the table the ring follows vtoi's current as a power law, matched in value and slope
        at the table's end, because vtoi keeps some current near 0 V. Above it the curve goes on straight.
        """
        low_v, high_v = self.tuning_v[0], self.tuning_v[-1]
        low_f, high_f = self.tuning_hz[band][0], self.tuning_hz[band][-1]
        end_slopes = self.slopes(band)[[0, -1]]
        vctrl = np.asarray(vctrl, dtype=float)

        icp = np.interp(np.minimum(vctrl, low_v), self.pump_v, self.pump_a)
        icp_low = np.interp(low_v, self.pump_v, self.pump_a)
        icp_slope = (np.interp(low_v + 0.01, self.pump_v, self.pump_a) - icp_low) / 0.01
        power = end_slopes[0] / low_f * icp_low / icp_slope if icp_slope > 0 else 1.0
        low = low_f * (np.maximum(icp, 0.0) / icp_low) ** power
        high = high_f + end_slopes[1] * (vctrl - high_v)
        inside = self._hermite(band, vctrl)[0]
        hertz = np.where(vctrl < low_v, low, np.where(vctrl > high_v, high, inside))
        return np.maximum(hertz, 0.0)

    def kf(self, band, vctrl):
        """Fractional tuning gain (df/dvctrl)/f inside the tuning table."""
        return float(gain.kf(self.tuning_v, self.tuning_hz[band], vctrl))

    def icp(self, vctrl):
        return float(np.interp(vctrl, self.pump_v, self.pump_a))

    def pump(self, vctrl, up):
        """Current of the up or the down source alone."""
        table = self.pump_up_a if up else self.pump_down_a
        return float(np.interp(vctrl, self.pump_v, self.pump_a if table is None else table))

    def pump_scale(self, code=gain.GAIN_RESET):
        """Pump charge at a gain code over the DC table's."""
        if not 0 <= int(code) < gain.GAIN_CODES:
            raise ModelError(f"gain code {code} is outside 0 to {gain.GAIN_CODES - 1}")
        return float(self.gain_ratio[int(code)]) * self.pulse_gain

    def g(self, band, vctrl, reference_hz=50e6, code=gain.GAIN_RESET):
        icp = self.icp(vctrl) * self.pump_scale(code)
        return float(gain.loop_gain(icp, self.kf(band, vctrl), self.capacitance_f, reference_hz))

    def trim_shift(self, code):
        return float(self.trim_delay_s[code] - self.trim_delay_s[0])

    def injection_gap(self):
        return self.mux_skew_s if self.injection_gap_s is None else self.injection_gap_s


def fit(measurements):
    """Parameters from the block measurements of one corner (see whalock.fit)."""
    try:
        tuning_v = _array(measurements["tuning_v"], "tuning_v", 1)
        tuning_hz = _array(measurements["tuning_hz"], "tuning_hz", 2)
        pump_v = _array(measurements["pump_v"], "pump_v", 1)
        pump_a = _array(measurements["pump_a"], "pump_a", 1)
        trim = _array(measurements["trim_delay_s"], "trim_delay_s", 1)
        sources = {name: _array(measurements.get(name, pump_a), name, 1) for name in ("pump_up_a", "pump_down_a")}
        scalars = {name: _scalar(measurements[name], name) for name in (
            "capacitance_f", "eldet_offset_s", "mux_skew_s", "bias_tau_s", "wake_tau_s", "last_cycle_offset_s",
            "pfd_path_s", "pump_zero_s", "launch_advance_s",
            "fast_offset_s", "inwin_early_s", "inwin_late_s", "pair_half_width_s")}
    except KeyError as missing:
        raise ModelError(f"measurement {missing} is missing") from None

    if tuning_hz.shape != (BANDS, tuning_v.size) or tuning_v.size < 3:
        raise ModelError(f"tuning table is {tuning_hz.shape}, not {BANDS} bands by {tuning_v.size} voltages")
    if np.any(np.diff(tuning_v) <= 0) or np.any(np.diff(pump_v) <= 0):
        raise ModelError("control voltages must increase")
    inside = (pump_v >= WINDOW_V[0]) & (pump_v <= WINDOW_V[1])
    if np.any(tuning_hz <= 0) or pump_a.size != pump_v.size or np.any(pump_a < 0) or np.any(pump_a[inside] <= 0):
        raise ModelError("ring frequencies and pump currents must be positive, one a voltage")
    if any(table.shape != pump_a.shape or np.any(table < 0) for table in sources.values()):
        raise ModelError("up and down currents must be given at every pump voltage")
    if trim.size != TRIM_CODES or np.any(np.diff(trim) <= 0):
        raise ModelError("trim delay must rise with the code over all 32 codes")
    for name in ("capacitance_f", "bias_tau_s", "wake_tau_s", "inwin_early_s", "inwin_late_s", "pair_half_width_s"):
        if scalars[name] <= 0:
            raise ModelError(f"{name} must be positive")
    if not -scalars["inwin_early_s"] < scalars["fast_offset_s"] < scalars["inwin_late_s"]:
        raise ModelError("fast must flip inside inwin")

    # the gain legs as drawn, and the DC table's current in a pulse, unless measured
    typical = Parameters.typical()
    ratios = typical.gain_ratio
    if measurements.get("gain_ratio") is not None:
        ratios = _array(measurements["gain_ratio"], "gain_ratio", 1)
        if ratios.size != gain.GAIN_CODES or np.any(ratios <= 0) or np.any(np.diff(ratios) <= 0):
            raise ModelError(f"gain_ratio must rise over all {gain.GAIN_CODES} codes")
    pulse_gain = typical.pulse_gain
    pulse = [measurements.get(name) for name in ("pulse_slope_v_per_s", "pulse_v")]
    if any(value is not None for value in pulse):
        if any(value is None for value in pulse):
            raise ModelError("the pulse slope needs both pulse_slope_v_per_s and pulse_v")
        slope, volts = (_scalar(value, name) for value, name in zip(pulse, ("pulse_slope_v_per_s", "pulse_v")))
        icp = float(np.interp(volts, pump_v, pump_a))
        if slope <= 0 or icp <= 0:
            raise ModelError("the pulse slope and the pump current at pulse_v must be positive")
        pulse_gain = slope * scalars["capacitance_f"] / icp

    # The select's capture range comes from the select bench's phase sweep, which the fit does not
    # run, so the typical value stands unless it is given. Preset and leakage are typical values.
    capture = _scalar(measurements.get("capture_periods", typical.capture_periods), "capture_periods")
    if not 0 < capture < 0.5:
        raise ModelError("capture_periods must lie between 0 and half a ring period")
    gap = measurements.get("injection_gap_s")
    if gap is not None:
        gap = _scalar(gap, "injection_gap_s")

    return dataclasses.replace(
        typical,
        tuning_v=tuning_v, tuning_hz=tuning_hz, pump_v=pump_v, pump_a=pump_a,
        trim_delay_s=trim, **scalars, **sources, gain_ratio=ratios, pulse_gain=pulse_gain, capture_periods=capture,
        injection_gap_s=gap,
        vdd=_scalar(measurements.get("vdd", typical.vdd), "vdd"),
        source=str(measurements.get("source", "block benches")),
    )


def _array(values, name, dimensions):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not numeric") from None
    if array.ndim != dimensions or array.size < 2 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} is garbled")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not a number")
    return number


# loop figures

def sampled_loop(g, p0, cycles):
    """p[k] of the first-order sampled loop from p[0] = p0."""
    p = [p0]
    for _ in range(cycles - 1):
        p.append((1 - g) * p[-1])
    return np.array(p)


def bandwidth_hz(g, reference_hz=50e6):
    """-3 dB bandwidth of the sampled loop H(z) = g / (z - (1 - g)).

    A loop whose response stays above -3 dB up to half the reference rate gives that rate.
    """
    g = _scalar(g, "loop gain")
    if not 0 < g < 2:
        raise ModelError(f"loop gain {g} is outside the stable range 0 to 2")
    cosine = (1 + (1 - g) ** 2 - 2 * g ** 2) / (2 * (1 - g)) if g != 1 else -math.inf
    if cosine <= -1 or g > 1:
        return reference_hz / 2
    return math.acos(cosine) * reference_hz / (2 * math.pi)


def decay_g(errors, cycles=12):
    """g of p[k+1] = (1 - g) p[k], least squares over the first cycles of a response."""
    e = _response(errors, cycles, "response")
    energy = float(np.dot(e[:-1], e[:-1]))
    if energy == 0:
        raise ModelError("a response of zeros has no decay")
    return 1 - float(np.dot(e[1:], e[:-1])) / energy


def model_error_pct(model, transistor, fit_cycles=12, compare_cycles=20):
    """Worse of the fitted-g difference and the largest e[k] difference over the peak, in percent.

    model and transistor map each wake run's name to its e[k] from the waking frame on,
    and must name the same runs.
    """
    if not isinstance(model, dict) or not isinstance(transistor, dict) or not transistor:
        raise ModelError("model and transistor responses must be given by run name")
    if set(model) != set(transistor):
        raise ModelError(f"runs differ: {sorted(model)} against {sorted(transistor)}")

    worst = 0.0
    for name in transistor:
        g_model = decay_g(model[name], fit_cycles)
        g_tran = decay_g(transistor[name], fit_cycles)
        worst = max(worst, 100 * abs(g_model - g_tran) / abs(g_tran))

        e_model = _response(model[name], compare_cycles, name)
        e_tran = _response(transistor[name], compare_cycles, name)
        peak = float(np.max(np.abs(e_tran)))
        if peak == 0:
            raise ModelError(f"{name}: the transistor response is all zeros")
        worst = max(worst, 100 * float(np.max(np.abs(e_model - e_tran))) / peak)
    return worst


def _response(values, cycles, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < cycles:
        raise ModelError(f"{name} needs {cycles} cycles, got {array.size if array.ndim == 1 else array.shape}")
    array = array[:cycles]
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not a number")
    return array


def lock_vctrl(parameters, band, hertz):
    """Control voltage at which a band runs at hertz, within the tuning table."""
    volts = np.linspace(parameters.tuning_v[0], parameters.tuning_v[-1], 2001)
    curve = parameters.frequency(band, volts)
    if not curve.min() <= hertz <= curve.max():
        raise ModelError(f"band {band} spans {curve.min() / 1e6:.0f} to {curve.max() / 1e6:.0f} MHz,"
                         f" not {hertz / 1e6:.0f} MHz")
    return float(np.interp(hertz, curve, volts))


def wake_response(parameters, n, band, trim, ring_error, cycles=20, parked=5, reference_hz=50e6,
                  gain_code=gain.GAIN_RESET):
    """e[k] from the waking frame on, after standby entered in lock and a reference step.

    ring_error is the ring's frequency error against the stepped reference (+0.02 for a ring
    2% fast). The wake follows the logic: bias_en two cycles ahead of the launch, and the
    pump from the first comparison after it.
    """
    locked = lock_vctrl(parameters, band, n * reference_hz)
    plant = Plant(parameters, reference_hz, vctrl_v=locked)
    plant.bias_on = 1.0
    controls = dict(band=band, trim=trim, gain=gain_code, n=n, bias_en=True, pump_en=True, preset=False,
                    park=False, out_en=True)
    for _ in range(4):
        plant.step(controls)

    controls.update(bias_en=False, pump_en=False, park=True)
    for _ in range(parked):
        plant.step(controls)
    plant.reference_hz = reference_hz / (1 + ring_error)

    controls.update(bias_en=True)
    for _ in range(2):
        plant.step(controls)
    controls.update(park=False, pump_en=True)
    return np.array([plant.step(controls)["error_s"] for _ in range(cycles)])


# plant

class Plant:
    """The analog core as the logic sees it, stepped once a reference cycle."""

    def __init__(self, parameters, reference_hz=50e6, vctrl_v=None):
        self.parameters = parameters
        self.reference_hz = reference_hz
        self.speed = 1.0
        self.vctrl_v = parameters.search_v if vctrl_v is None else float(vctrl_v)
        self.bias_v = self.vctrl_v      # vctrl as the ring's bias follows it
        self.bias_on = 0.0              # fraction of the ring current that bias_en has brought up
        self.state = "parked"           # parked, running, or missed (free-running to the next edge)
        self.held = {}                  # lock window outputs of the missed frame, held until its next capture
        self.cycle = 0

    def step(self, controls):
        parameters = self.parameters
        band = int(controls["band"])
        trim = int(controls["trim"])
        n = int(controls["n"])
        scale = parameters.pump_scale(controls.get("gain", gain.GAIN_RESET))
        bias_en = bool(controls["bias_en"])
        pump_en = bool(controls["pump_en"])
        preset = bool(controls["preset"])
        park = bool(controls["park"])
        if not (0 <= band < BANDS and 0 <= trim < TRIM_CODES and 2 <= n <= 31):
            raise ModelError(f"codes out of range: band {band}, trim {trim}, n {n}")
        period = 1 / self.reference_hz
        trim_shift = parameters.trim_shift(trim)

        decisions = {"fast": False, "inwin": False, "early": False, "pairwin": False,
                     "vctrl_v": self.vctrl_v, "error_s": math.nan, "phase_s": math.nan, "count": 0}

        # ring phase over this reference cycle and the next
        time, cycles, hertz = self._phase(band, bias_en, 2 * period)

        pulse = 0.0
        if park:
            self.state = "parked"
        elif self.state == "missed":
            # Free-running from the missed injection to the edge that ends this cycle, which
            # relaunches the ring. ref_gate passed its one edge in the missed frame, so the PFD
            # sees nothing here, and the lock window keeps what it captured then.
            decisions.update(self.held)
            decisions["count"] = int(np.interp(period, time, cycles))
            decisions["early"] = parameters.mux_skew_s > parameters.eldet_offset_s
            self.state = "running"
        else:
            launched = self.state == "parked"
            self.state = "running"
            natural = self._crossing(time, cycles, n) - (parameters.launch_advance_s if launched else 0.0)
            p = natural - period - trim_shift + parameters.pfd_path_s
            error = parameters.last_cycle_offset_s - trim_shift - p
            # d0 - r0, which the detector pair sees: how late the ring's own edge is at the mux
            late = parameters.injection_gap() - error
            decisions["phase_s"] = min(p, 2 * period)
            decisions.update(self._pfd_pair(p))
            if math.isinf(natural) or late > parameters.capture_periods * period / n:
                # A ring later than the capture range misses the injection and runs on to the next
                # edge. The PFD still compares this reference edge with the Nth ring edge, and it is
                # cleared at the frame's end, so the up pulse never outlasts a period.
                decisions["count"] = int(np.interp(period, time, cycles))
                decisions["early"] = parameters.mux_skew_s > parameters.eldet_offset_s
                self.held = {name: decisions[name] for name in ("fast", "inwin", "pairwin")}
                self.state = "missed"
                pulse = min(p, period) - parameters.pump_zero_s
            else:
                decisions.update(
                    count=n,
                    error_s=error,
                    early=late > parameters.eldet_offset_s,
                    pairwin=abs(late) <= parameters.pair_half_width_s,
                )
                pulse = p - parameters.pump_zero_s

        # the ring's bias follows vctrl and bias_en over this cycle
        self._settle_bias(bias_en, period)

        # charge on the loop capacitor
        if pump_en and not park:
            self.vctrl_v += scale * parameters.pump(self.vctrl_v, pulse > 0) * pulse / parameters.capacitance_f
        if preset:
            self.vctrl_v += (parameters.search_v - self.vctrl_v) * (1 - math.exp(-period / parameters.preset_tau_s))
        if not (pump_en or preset):
            self.vctrl_v -= parameters.leakage_a * period / parameters.capacitance_f
        self.vctrl_v = min(max(self.vctrl_v, 0.0), parameters.vdd)

        self.cycle += 1
        return decisions

    def _pfd_pair(self, p):
        """fast and inwin of the lock window for the PFD pair's skew p = fb - ref."""
        parameters = self.parameters
        return {"fast": bool(p < parameters.fast_offset_s),
                "inwin": bool(-parameters.inwin_early_s <= p <= parameters.inwin_late_s)}

    def _phase(self, band, bias_en, span):
        """Ring cycles since launch on a time grid, with the bias relaxing toward vctrl and bias_en."""
        parameters = self.parameters
        time = np.linspace(0, span, GRID)
        bias_v = self.vctrl_v + (self.bias_v - self.vctrl_v) * np.exp(-time / parameters.bias_tau_s)
        target = 1.0 if bias_en else 0.0
        bias_on = target + (self.bias_on - target) * np.exp(-time / parameters.wake_tau_s)
        hertz = self.speed * bias_on * parameters.frequency(band, bias_v)
        cycles = np.concatenate([[0.0], np.cumsum((hertz[1:] + hertz[:-1]) / 2 * np.diff(time))])
        return time, cycles, hertz

    @staticmethod
    def _crossing(time, cycles, n):
        if cycles[-1] < n:
            return math.inf
        index = int(np.searchsorted(cycles, n))
        return float(np.interp(n, cycles[index - 1:index + 1], time[index - 1:index + 1]))

    def _settle_bias(self, bias_en, period):
        parameters = self.parameters
        self.bias_v = self.vctrl_v + (self.bias_v - self.vctrl_v) * math.exp(-period / parameters.bias_tau_s)
        target = 1.0 if bias_en else 0.0
        self.bias_on = target + (self.bias_on - target) * math.exp(-period / parameters.wake_tau_s)
