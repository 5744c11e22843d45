"""Tone phasors, compression and settling."""

import numpy as np

from measure import MeasureError

SAMPLES_PER_PERIOD = 64


def resample(time, value, start, stop, frequency):
    """Put a record on a uniform grid of whole periods between start and stop."""
    if start < time[0] or stop > time[-1] + 1e-18:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    periods = int(round((stop - start) * frequency))
    if periods < 1 or abs((stop - start) * frequency - periods) > 1e-6:
        raise MeasureError("window is not a whole number of periods")
    grid = start + np.arange(periods * SAMPLES_PER_PERIOD) / (SAMPLES_PER_PERIOD * frequency)
    return grid, np.interp(grid, time, value)


def phasor(time, value, start, stop, frequency):
    """Return the complex peak amplitude of the tone over whole periods."""
    grid, samples = resample(time, value, start, stop, frequency)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def mean_value(time, value, start, stop, frequency):
    """Return the mean over whole periods."""
    _, samples = resample(time, value, start, stop, frequency)
    return float(np.mean(samples))


def dbm(watts):
    """Convert watts to dBm; a non-positive power has no level."""
    watts = np.asarray(watts, dtype=float)
    if np.any(watts <= 0):
        raise MeasureError("a power is zero or negative, so it has no dBm value")
    return 10.0 * np.log10(watts) + 30.0


def level_windows(step_start, level_count, hold, frequency, periods=10):
    """Return the (start, stop) of the last whole periods of each level."""
    windows = []
    for level in range(level_count):
        stop = step_start + (level + 1) * hold
        windows.append((stop - periods / frequency, stop))
    return windows


def halves(window):
    """Split a window of whole periods into its two halves."""
    start, stop = window
    middle = 0.5 * (start + stop)
    return (start, middle), (middle, stop)


def settle_check(power_halves, current_halves, power_db=0.05, current_fraction=0.01):
    """Raise when a level's output power or a DC current moved between halves.

    power_halves holds (first, second) output power in watts per level and
    current_halves maps each supply to its (first, second) DC current per level.
    """
    problems = []
    for level, (first, second) in enumerate(power_halves):
        move = abs(10.0 * np.log10(second / first))
        if move > power_db:
            problems.append(f"level {level + 1}: output power moved {move:.3f} dB")
    for name, pairs in current_halves.items():
        for level, (first, second) in enumerate(pairs):
            reference = max(abs(first), abs(second))
            if reference > 0 and abs(second - first) > current_fraction * reference:
                problems.append(
                    f"level {level + 1}: {name} DC current moved "
                    f"{100 * abs(second - first) / reference:.2f} %")
    if problems:
        raise MeasureError("unsettled: " + "; ".join(problems))


def compression(pin_dbm, pout_dbm, require_reach=True, require_saturation=True, flat_slope=0.1):
    """Find the 1 dB point and saturation of a rising power sweep.

    Return a dict with the small-signal gain, the input and output 1 dB points,
    Psat (the highest output power of the sweep), the index of the Psat level
    and the index of the first level past the 1 dB point. With
    require_saturation the sweep must end on a level whose output rises less
    than flat_slope dB per dB of drive, and with require_reach it must run at
    least 6 dB past the input 1 dB point.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.shape != pout.shape or pin.size < 4:
        raise MeasureError("a sweep needs at least four matching input and output levels")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("input levels do not rise")
    gain = pout - pin
    small_signal = gain[0]
    if np.max(gain[:2]) - np.min(gain[:2]) > 0.2:
        raise MeasureError("the first two levels differ by over 0.2 dB in gain, so they are not small signal")
    below = np.nonzero(gain <= small_signal - 1.0)[0]
    if below.size == 0:
        raise MeasureError("the sweep never compresses by 1 dB")
    last = below[0]
    if last == 0:
        raise MeasureError("the first level is already compressed")
    input_point = crossing(pin, gain - (small_signal - 1.0), last)
    fraction = (input_point - pin[last - 1]) / (pin[last] - pin[last - 1])
    output_point = input_point + small_signal - 1.0
    reach = input_point + 6.0
    if require_reach and pin[-1] < reach - 1e-9:
        raise MeasureError(
            f"the sweep ends at {pin[-1]:.2f} dBm, short of 6 dB past the input 1 dB point ({reach:.2f} dBm)")
    slope = (pout[-1] - pout[-2]) / (pin[-1] - pin[-2])
    if require_saturation and slope >= flat_slope:
        raise MeasureError(
            f"the output still rises {slope:.3f} dB per dB at the last level, so the sweep has not saturated")
    saturation_level = int(np.argmax(pout))
    # Include the interpolated point in case the sweep tops out at the 1 dB point
    saturation = max(float(pout[saturation_level]), output_point)
    return {
        "gain_db": float(small_signal),
        "ip1db_dbm": float(input_point),
        "op1db_dbm": float(output_point),
        "psat_dbm": saturation,
        "gap_db": saturation - output_point,
        "last_level": saturation_level,
        "final_slope": float(slope),
        "fraction": float(fraction),
        "index": int(last),
    }


def crossing(scale, values, index):
    """Return where values falls through zero between index - 1 and index.

    A cubic through up to four neighbouring levels follows the bend of the
    compression curve; linear interpolation between levels 1.6 dB apart is
    off by several hundredths of a dB.
    """
    low = max(0, index - 2)
    high = min(len(scale), index + 2)
    order = min(3, high - low - 1)
    fit = np.polyfit(scale[low:high], values[low:high], order)
    left, right = scale[index - 1], scale[index]
    if np.polyval(fit, left) < 0 or np.polyval(fit, right) > 0:
        return left + values[index - 1] / (values[index - 1] - values[index]) * (right - left)
    for _ in range(60):
        middle = 0.5 * (left + right)
        if np.polyval(fit, middle) > 0:
            left = middle
        else:
            right = middle
    return 0.5 * (left + right)


def at_point(values, index, fraction):
    """Interpolate a per-level figure at the 1 dB point."""
    values = np.asarray(values, dtype=float)
    return float(values[index - 1] + fraction * (values[index] - values[index - 1]))


def level_at_power(pout_dbm, target_dbm, last_level):
    """Return the fractional level where the output power first reaches target."""
    pout = np.asarray(pout_dbm, dtype=float)[: last_level + 1]
    above = np.nonzero(pout >= target_dbm)[0]
    if above.size == 0:
        raise MeasureError(f"the output never reaches {target_dbm:.2f} dBm")
    index = above[0]
    if index == 0:
        raise MeasureError(f"the first level is already above {target_dbm:.2f} dBm")
    fraction = (target_dbm - pout[index - 1]) / (pout[index] - pout[index - 1])
    return index, float(fraction)


def worst(values, sense):
    """Pick the worst of several values: 'low' is the least, 'high' the largest."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("nothing to pick the worst from")
    if sense == "low":
        return min(values)
    if sense == "high":
        return max(values)
    raise MeasureError(f"unknown sense {sense}")


def farther_from_one(values):
    """Pick the ratio farther from 1 on a log scale."""
    values = [float(value) for value in values]
    if not values or min(values) <= 0:
        raise MeasureError("ratios must be positive")
    return max(values, key=lambda value: abs(np.log(value)))
