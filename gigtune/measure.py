"""Figures taken from simulated waveforms: power, harmonics, settling, stress, the trim and the bank law."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("a waveform needs at least two time points")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    out = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != t.shape:
            raise MeasureError(f"signal has {signal.size} points against {t.size} times")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal holds nan or inf")
        out.append(signal)
    return (t, *out)


def _slice(t, signal, start, stop):
    """The waveform on [start, stop], with both ends interpolated in."""
    if not t[0] <= start < stop <= t[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the run {t[0]:g}..{t[-1]:g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return times, np.interp(times, t, signal)


def mean(t, signal, start, stop):
    t, signal = _checked(t, signal)
    times, values = _slice(t, signal, start, stop)
    return np.trapezoid(values, times) / (stop - start)


def power(t, v_load, r_load, start, stop):
    """Mean power in watts into a resistor r_load that carries the differential voltage v_load."""
    if r_load <= 0:
        raise MeasureError("the load must be a positive resistance")
    t, v_load = _checked(t, v_load)
    times, values = _slice(t, v_load, start, stop)
    return np.trapezoid(values**2, times) / (stop - start) / r_load


def dbm(watts):
    watts = np.asarray(watts, dtype=float)
    if np.any(watts <= 0):
        raise MeasureError("power must be positive to give dBm")
    return 10 * np.log10(watts / 1e-3)


def power_track(t, v_load, r_load, window, start, stop):
    """Power in consecutive windows of the given length from start to stop: (window starts, window ends, watts)."""
    if window <= 0 or stop - start < window:
        raise MeasureError("the track needs at least one whole window")
    count = int(np.floor((stop - start) / window + 1e-9))
    starts = start + window * np.arange(count)
    ends = starts + window
    watts = np.array([power(t, v_load, r_load, a, b) for a, b in zip(starts, ends)])
    return starts, ends, watts


def harmonic_dbc(t, v, f0, start, stop, order=3):
    """Level of the given harmonic against the fundamental, in dBc, over a whole number of carrier periods."""
    t, v = _checked(t, v)
    periods = int(np.floor((stop - start) * f0 + 1e-6))
    if periods < 1:
        raise MeasureError("the window holds less than one carrier period")
    stop = start + periods / f0
    samples = 64 * order * periods
    times = start + np.arange(samples) * (stop - start) / samples
    values = np.interp(times, t, v)
    if times[-1] > t[-1] or times[0] < t[0]:
        raise MeasureError("harmonic window lies outside the run")

    def amplitude(frequency):
        return abs(2 * np.mean(values * np.exp(-2j * np.pi * frequency * times)))

    fundamental = amplitude(f0)
    if fundamental <= 0:
        raise MeasureError("no fundamental in the window")
    return 20 * np.log10(max(amplitude(order * f0), 1e-30) / fundamental)


def settle_time(starts, ends, level, low, high, release):
    """Time from release until the level stays inside [low, high] to the last window.

    The settling instant is the start of the first window of the final run of windows that lie
    inside. A track whose last window lies outside has not settled, and that is an error.
    """
    starts, ends, level = (np.asarray(x, dtype=float) for x in (starts, ends, level))
    if not (starts.size == ends.size == level.size) or starts.size == 0:
        raise MeasureError("settling needs a track of windows")
    if low >= high:
        raise MeasureError("the window must have low < high")
    inside = (level >= low) & (level <= high)
    if not inside[-1]:
        raise MeasureError(f"the level ends outside {low}..{high}: {level[-1]:.3f}")
    outside = np.flatnonzero(~inside)
    first = outside[-1] + 1 if outside.size else 0
    return max(starts[first] - release, 0.0)


def code_track(en_volts, threshold):
    """The binary code from the enable waveforms, bit 0 first."""
    bits = [np.asarray(v, dtype=float) > threshold for v in en_volts]
    if not bits:
        raise MeasureError("no enable waveform")
    return sum(bit.astype(int) << index for index, bit in enumerate(bits))


def holds_code(t, codes, since, top, asks_up):
    """1 when an up-only loop has settled: no code change since the given time, and either the top
    code is reached or the comparator no longer asks for a step; else 0."""
    t, codes = _checked(t, codes)
    if not t[0] <= since < t[-1]:
        raise MeasureError("the quiet window lies outside the run")
    final = codes[-1]
    quiet = bool(np.all(codes[t >= since] == final))
    return int(quiet and (final == top or not asks_up))


def worst_span(spans):
    """The largest voltage across any terminal pair.

    spans maps a pair of nodes to the (highest, lowest) voltage of the first node over the second
    during the run. Returns (volts, pair); a pair with a missing or non-finite extreme is an error.
    """
    worst = (-1.0, None)
    for pair, extremes in spans.items():
        try:
            highest, lowest = (float(value) for value in extremes)
        except (TypeError, ValueError):
            raise MeasureError(f"pair {pair} lacks its highest and lowest voltage") from None
        if not (np.isfinite(highest) and np.isfinite(lowest)) or lowest > highest:
            raise MeasureError(f"pair {pair}: extremes {highest}, {lowest} make no sense")
        span = max(abs(highest), abs(lowest))
        if span > worst[0]:
            worst = (span, pair)
    if worst[1] is None:
        raise MeasureError("no terminal pair to judge")
    return worst


def line_level(low, high, target, reach=0.25):
    """Detector voltage at the target power on the line through two (power dBm, detector) points.

    The target may lie beyond either point by at most reach times the step between them.
    """
    (p_low, d_low), (p_high, d_high) = low, high
    step = p_high - p_low
    if not np.all(np.isfinite([p_low, d_low, p_high, d_high, target])):
        raise MeasureError("a point or the target is nan or inf")
    if step <= 0:
        raise MeasureError("the upper code gives no more power than the lower one")
    share = (target - p_low) / step
    if not -reach <= share <= 1 + reach:
        raise MeasureError(f"target {target} dBm lies too far outside {p_low:.2f}..{p_high:.2f} dBm")
    return d_low + share * (d_high - d_low)


def settle_code(power_dbm, detector, reference):
    """The code an up-only loop stops at: the first whose detector voltage reaches the reference (else the top)."""
    detector = np.asarray(detector, dtype=float)
    reached = np.flatnonzero(detector >= reference)
    code = int(reached[0]) if reached.size else detector.size - 1
    return code, float(np.asarray(power_dbm, dtype=float)[code])


def line_through(x0, y0, x1, y1, y):
    """x at which the straight line through (x0, y0) and (x1, y1) reaches y."""
    if y1 == y0:
        raise MeasureError("the two points have the same level, so the line gives no answer")
    return x0 + (y - y0) * (x1 - x0) / (y1 - y0)


def flip_point(levels, decisions):
    """The level at which a comparator's decision changes, halfway between the two decisions around it.

    levels holds the input difference at each decision of a monotonic ramp, and decisions the
    comparator's answers. Exactly one change is allowed, and it may not fall on the first decision.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.size < 2 or decisions.shape != levels.shape:
        raise MeasureError("a flip needs a decision for every level, and at least two")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("a ramp level is nan or inf")
    steps = np.diff(levels)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("the ramp is not monotonic")
    if decisions.dtype != bool:
        raise MeasureError("decisions must be true or false")
    changes = np.flatnonzero(decisions[1:] != decisions[:-1])
    if changes.size != 1:
        raise MeasureError(f"the decision changes {changes.size} times along the ramp, not once")
    after = changes[0] + 1
    return 0.5 * (levels[after - 1] + levels[after])


def bracket(power_dbm, target):
    """The two codes around the target power in a table whose power rises with the code."""
    power_dbm = np.asarray(power_dbm, dtype=float)
    if np.any(np.diff(power_dbm) <= 0):
        raise MeasureError("power does not rise with the code, so the table cannot be read")
    if not power_dbm[0] <= target <= power_dbm[-1]:
        raise MeasureError(f"target {target} dBm lies outside the table {power_dbm[0]:.2f}..{power_dbm[-1]:.2f} dBm")
    upper = min(max(int(np.searchsorted(power_dbm, target)), 1), power_dbm.size - 1)
    return upper - 1, upper


def binary_law(capacitance):
    """Fit of a binary bank to C(code) = C(0) + code * LSB, with the LSB from the end codes.

    capacitance holds C for codes 0 to 2**n - 1 in order. Returns (lsb, law error, step error),
    the errors in LSB: the largest distance of a code from its line, and the largest distance of
    one code's step from one LSB.
    """
    capacitance = np.asarray(capacitance, dtype=float)
    if capacitance.ndim != 1 or capacitance.size < 2 or capacitance.size & (capacitance.size - 1):
        raise MeasureError(f"a binary bank needs 2**n codes, not {capacitance.size}")
    if not np.all(np.isfinite(capacitance)):
        raise MeasureError("a capacitance is nan or inf")
    top = capacitance.size - 1
    lsb = (capacitance[-1] - capacitance[0]) / top
    if lsb <= 0:
        raise MeasureError("the top code has no more capacitance than code 0")
    codes = np.arange(capacitance.size)
    law = np.max(np.abs(capacitance - capacitance[0] - codes * lsb)) / lsb
    step = np.max(np.abs(np.diff(capacitance) - lsb)) / lsb
    return lsb, law, step


def bank_figures(found, sides=("p", "n"), codes=8):
    """Law figures of a two-sided bank from the printed capacitances cap_<side>_ff_<code>.

    Returns the worst law and step errors of both sides in LSB, the largest P-N difference at any
    code in LSB of the mean side, and each side's LSB and code 0 in fF.
    """
    table = {}
    for side in sides:
        try:
            table[side] = [found[f"cap_{side}_ff_{code}"] for code in range(codes)]
        except KeyError as error:
            raise MeasureError(f"no capacitance {error} in the bench's output") from None
    figures = {}
    lsbs = []
    for side, values in table.items():
        lsb, law, step = binary_law(values)
        lsbs.append(lsb)
        figures[f"lsb_{side}_ff"] = lsb
        figures[f"c000_{side}_ff"] = values[0]
        figures["law_err_lsb"] = max(figures.get("law_err_lsb", 0.0), law)
        figures["step_err_lsb"] = max(figures.get("step_err_lsb", 0.0), step)
    if len(sides) == 2:
        difference = np.abs(np.subtract(*(table[side] for side in sides)))
        figures["pn_mismatch_lsb"] = float(np.max(difference) / np.mean(lsbs))
    return figures
