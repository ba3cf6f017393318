"""OTA measurements."""

import math
from typing import NamedTuple

import numpy as np

from .errors import Error

# The first AC point must sit this far below the unity-gain frequency to count as DC.
DC_SPAN = 100.0

# A step figure counts only when the step lies this close to its intended size.
STEP_TOLERANCE = 0.05
TAIL_DECADE = 10.0


class MeasureError(Error, ValueError):
    pass


class Verdict(NamedTuple):
    passed: bool
    message: str


def _response(freq, h):
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or h.ndim != 1:
        raise MeasureError("frequency and response must be one-dimensional")
    if freq.size == 0 or h.size == 0:
        raise MeasureError("empty frequency response")
    if freq.size != h.size:
        raise MeasureError(f"{freq.size} frequencies against {h.size} response points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise MeasureError("frequency response holds non-finite values")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and strictly increasing")
    if np.any(h == 0):
        raise MeasureError("response magnitude is zero, so it has no dB value")
    return freq, h


def _unity_crossing(freq, h):
    """Return (index, log10 f) of the first fall of |h| through 1."""
    db = 20 * np.log10(np.abs(h))
    falls = np.nonzero((db[:-1] >= 0) & (db[1:] < 0))[0]
    if falls.size == 0:
        if np.all(db >= 0):
            raise MeasureError(f"|h| stays at or above 1 up to {freq[-1]:.4g} Hz")
        if np.all(db < 0):
            raise MeasureError(f"|h| stays below 1 from {freq[0]:.4g} Hz")
        raise MeasureError("|h| never falls through 1")
    index = int(falls[0])

    # interpolate in log f and dB
    x = np.log10(freq[index:index + 2])
    y = db[index:index + 2]
    return index, x[0] + (0 - y[0]) * (x[1] - x[0]) / (y[1] - y[0])


def unity_gain_frequency(freq, h):
    freq, h = _response(freq, h)
    _, log_unity = _unity_crossing(freq, h)
    return float(10 ** log_unity)


def dc_gain_db(freq, h):
    """Return the gain in dB at the lowest frequency.

    The first point must lie more than 100x below the unity-gain frequency.
    A response that never reaches 1 within the sweep uses the top of the
    sweep as a lower bound on the unity-gain frequency.
    """
    freq, h = _response(freq, h)
    magnitude = np.abs(h)
    if np.all(magnitude >= 1):
        unity = freq[-1]
    else:
        unity = unity_gain_frequency(freq, h)
    if freq[0] * DC_SPAN > unity:
        raise MeasureError(
            f"first point {freq[0]:.4g} Hz is not {DC_SPAN:g}x below the unity-gain frequency {unity:.4g} Hz"
        )
    return float(20 * np.log10(magnitude[0]))


def phase_margin(freq, loop_gain):
    """Return 180 degrees plus the unwrapped loop phase at the unity-gain frequency."""
    freq, loop_gain = _response(freq, loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # reject an inverted loop
    if abs(phase[0]) >= 90:
        raise MeasureError(
            f"loop phase starts at {phase[0]:.1f} degrees, so the loop gain is not positive at DC"
        )

    # interpolate phase at the crossing
    index, log_unity = _unity_crossing(freq, loop_gain)
    x = np.log10(freq[index:index + 2])
    y = phase[index:index + 2]
    at_unity = y[0] + (log_unity - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    return float(180 + at_unity)


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError("time and waveform must be one-dimensional")
    if t.size == 0 or v.size == 0:
        raise MeasureError("empty waveform")
    if t.size != v.size:
        raise MeasureError(f"{t.size} time points against {v.size} samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def settling_time(t, v, final, band, start):
    """Return the time after start at which v last leaves final +/- band.

    The exit is interpolated linearly between samples. A waveform that never
    leaves the band after start settles in 0.
    """
    t, v = _waveform(t, v)
    for name, value in (("final", final), ("band", band), ("start", start)):
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} is undecided: {value}")
    if band <= 0:
        raise MeasureError(f"band must be positive, got {band}")
    if not t[0] <= start <= t[-1]:
        raise MeasureError(f"start {start:.4g} lies outside the waveform {t[0]:.4g} to {t[-1]:.4g}")

    # trim the waveform to start
    later = t > start
    v_start = np.interp(start, t, v)
    t = np.concatenate(([start], t[later]))
    v = np.concatenate(([v_start], v[later]))

    outside = np.abs(v - final) > band
    if outside[-1]:
        raise MeasureError(
            f"waveform is still {v[-1] - final:+.4g} from its final value at {t[-1]:.4g}, outside the band {band:.4g}"
        )
    if not np.any(outside):
        return 0.0

    # interpolate the last exit
    last = int(np.nonzero(outside)[0][-1])
    edge = final + math.copysign(band, v[last] - final)
    if t[last + 1] == t[last]:
        crossing = t[last]
    else:
        crossing = t[last] + (edge - v[last]) * (t[last + 1] - t[last]) / (v[last + 1] - v[last])
    return float(crossing - start)


class StepResponse(NamedTuple):
    settle: float
    tail: float
    size: float


def _step(t, v, before, edge, end):
    """(t, v, final value at end, size from before to end) of one step, with its times checked."""
    for name, value in (("before", before), ("edge", edge), ("end", end)):
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} is undecided: {value}")
    if not before <= edge < end:
        raise MeasureError(f"times out of order: before {before:.4g}, edge {edge:.4g}, end {end:.4g}")
    t, v = _waveform(t, v)
    if not (t[0] <= before and end <= t[-1]):
        raise MeasureError(f"step from {before:.4g} to {end:.4g} lies outside the waveform {t[0]:.4g} to {t[-1]:.4g}")
    final = float(np.interp(end, t, v))
    return t, v, final, final - float(np.interp(before, t, v))


def step_response(t, v, before, edge, end, intended, band):
    """Settling time, tail time constant and size of one step of v.

    The step runs from v at before to v at end, which is its final value.
    Settling is counted from edge to the last exit from final +/- band. The
    tail time constant is the time taken by the last decade of error,
    (settle at band - settle at 10 band) / ln 10, so a slow doublet shows
    even where the step settles in time. A step that is not within 5 % of
    intended, a dead output among them, raises MeasureError.
    """
    if intended is None or not math.isfinite(intended):
        raise MeasureError(f"intended is undecided: {intended}")
    if intended == 0:
        raise MeasureError("the intended step is zero")
    t, v, final, size = _step(t, v, before, edge, end)

    # check the step against its intended size
    if abs(size - intended) > STEP_TOLERANCE * abs(intended):
        raise MeasureError(f"step of {size:+.4g} is not within {STEP_TOLERANCE:.0%} of the intended {intended:+.4g}")

    # settle to the band and to ten times the band
    window = t <= end
    settle = settling_time(t[window], v[window], final, band, edge)
    coarse = settling_time(t[window], v[window], final, TAIL_DECADE * band, edge)
    return StepResponse(settle, (settle - coarse) / math.log(TAIL_DECADE), size)


def overshoot(t, v, before, edge, end):
    """Overshoot of one step of v as a fraction of its size.

    The step runs from v at before to v at end, its final value, and the
    overshoot is the largest excursion past the final value after edge, in
    the direction of the step. A step that never passes its final value gives 0.
    """
    t, v, final, size = _step(t, v, before, edge, end)
    if size == 0:
        raise MeasureError("the waveform does not step")
    window = (t >= edge) & (t <= end)
    beyond = np.max(math.copysign(1.0, size) * (v[window] - final)) if np.any(window) else 0.0
    return max(0.0, float(beyond)) / abs(size)


def saturation_margin(devices):
    """Return (device, margin) for the device with the least |vds| - |vdsat| in volts."""
    if not devices:
        raise MeasureError("no devices given")
    margins = {}
    for name, pair in devices.items():
        try:
            vds, vdsat = pair
        except (TypeError, ValueError):
            raise MeasureError(f"{name}: expected (vds, vdsat), got {pair!r}") from None
        if vds is None or vdsat is None or not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise MeasureError(f"{name}: undecided operating point vds={vds} vdsat={vdsat}")
        margins[name] = abs(vds) - abs(vdsat)
    return worst(margins, "min")


def worst(values, sense):
    """Return (corner, value) with the least value for sense "min" or the greatest for "max"."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', got {sense!r}")
    if not values:
        raise MeasureError("no values given")
    for corner, value in values.items():
        if value is None or math.isnan(value):
            raise MeasureError(f"{corner}: undecided value {value}")
    pick = min if sense == "min" else max
    corner = pick(values, key=values.get)
    return corner, values[corner]


def check(name, value, minimum=None, maximum=None):
    """Return a Verdict for value against inclusive limits. NaN or None fails."""
    if minimum is None and maximum is None:
        raise ValueError(f"{name}: no limit given")
    limits = []
    if minimum is not None:
        limits.append(f"min {minimum:g}")
    if maximum is not None:
        limits.append(f"max {maximum:g}")
    limits = ", ".join(limits)

    # fail an undecided value
    try:
        number = float(value)
    except (TypeError, ValueError):
        return Verdict(False, f"{name} = {value!r} is undecided ({limits}) FAIL")
    if math.isnan(number):
        return Verdict(False, f"{name} = {value} is undecided ({limits}) FAIL")

    passed = (minimum is None or number >= minimum) and (maximum is None or number <= maximum)
    state = "pass" if passed else "FAIL"
    return Verdict(passed, f"{name} = {number:.6g} ({limits}) {state}")


# MDAC figures

def gain_line(inputs, outputs):
    """(slope, intercept) of the least-squares line through the (input, output) pairs."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape:
        raise MeasureError(f"{inputs.size} inputs against {outputs.size} outputs")
    if inputs.size < 2:
        raise MeasureError("a line needs at least two points")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise MeasureError("gain points hold non-finite values")
    if np.ptp(inputs) == 0:
        raise MeasureError("every input is the same, so the line has no slope")
    slope, intercept = np.polyfit(inputs, outputs, 1)
    return float(slope), float(intercept)


def gain_error_pct(inputs, outputs, nominal=4.0):
    """Signed gain error in percent: the least-squares slope over nominal, minus 1."""
    slope, _ = gain_line(inputs, outputs)
    return 100.0 * (slope / nominal - 1.0)


def harmonic_bin(tone, harmonic, count):
    """FFT bin of a harmonic of a coherent tone, folded into 0 to count / 2."""
    folded = (harmonic * tone) % count
    return count - folded if folded > count // 2 else folded


def hd3_dbc(samples, tone):
    """Third harmonic of coherent samples in dBc, with the tone in FFT bin tone.

    The samples must hold a whole number of tone periods, so no window is
    used. The tone bin must be the largest bin after DC, and the third
    harmonic must fold onto a bin of its own.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise MeasureError(f"{samples.size} samples are too few for an HD3 figure")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("samples hold non-finite values")
    count = samples.size
    if not 0 < tone < count / 2 or math.gcd(int(tone), count) != 1:
        raise MeasureError(f"tone bin {tone} is not coherent with {count} samples")
    third = harmonic_bin(tone, 3, count)
    if third in (0, tone):
        raise MeasureError(f"the third harmonic of bin {tone} folds onto bin {third}")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    if spectrum[tone] == 0 or int(np.argmax(spectrum[1:])) + 1 != tone:
        raise MeasureError(f"the largest bin is {int(np.argmax(spectrum[1:])) + 1}, not the tone bin {tone}")
    if spectrum[third] == 0:
        return -math.inf
    return float(20 * math.log10(spectrum[third] / spectrum[tone]))


def sample_at_edges(t, values, clock, level=0.5):
    """Values at each rising crossing of clock through level, interpolated in time."""
    t, clock = _waveform(t, clock)
    values = np.asarray(values, dtype=float)
    if values.shape != t.shape or not np.all(np.isfinite(values)):
        raise MeasureError("sampled waveform does not match its time points")
    rising = np.nonzero((clock[:-1] < level) & (clock[1:] >= level))[0]
    if rising.size == 0:
        raise MeasureError("the sampling clock never rises")
    instants = t[rising] + (level - clock[rising]) * (t[rising + 1] - t[rising]) / (clock[rising + 1] - clock[rising])
    return instants, np.interp(instants, t, values)
