"""Threshold crossings, delays and slews on sampled waveforms."""

import numpy as np


class MeasureError(RuntimeError):
    pass


def crossing(time, value, level, direction, after=None, before=None):
    """First time after `after` that `value` crosses `level` going `direction` ('rise' or 'fall')."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("waveform has no samples or its columns differ in length")
    if not np.all(np.isfinite(value)) or not np.all(np.isfinite(time)):
        raise MeasureError("waveform holds a value that is not a number")

    start = 0 if after is None else int(np.searchsorted(time, after, side="left"))
    start = max(start - 1, 0)
    stop = time.size if before is None else int(np.searchsorted(time, before, side="right"))
    t, v = time[start:stop], value[start:stop]
    if direction == "rise":
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    for k in hits:
        t_cross = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
        if (after is None or t_cross >= after) and (before is None or t_cross <= before):
            return float(t_cross)
    window = f" between {after} and {before}" if (after is not None or before is not None) else ""
    raise MeasureError(f"no {direction} through {level:.4g}{window}")


def delay(time, input_wave, output_wave, vdd, input_edge, output_edge, after=None, before=None,
          input_pct=50.0, output_pct=50.0):
    """Input crossing to the next output crossing, both at their thresholds."""
    t_in = crossing(time, input_wave, vdd * input_pct / 100.0, input_edge, after, before)
    t_out = crossing(time, output_wave, vdd * output_pct / 100.0, output_edge, t_in, before)
    return t_out - t_in


def slew(time, wave, vdd, edge, after=None, before=None, lower_pct=20.0, upper_pct=80.0):
    """Transition time between the lower and upper thresholds, in the edge's own order."""
    low, high = vdd * lower_pct / 100.0, vdd * upper_pct / 100.0
    if edge == "rise":
        t_first = crossing(time, wave, low, "rise", after, before)
        t_second = crossing(time, wave, high, "rise", t_first, before)
    else:
        t_first = crossing(time, wave, high, "fall", after, before)
        t_second = crossing(time, wave, low, "fall", t_first, before)
    return t_second - t_first


def settled(time, wave, vdd, level, at, share=0.1):
    """True where the wave at time `at` lies within `share` of vdd from the rail `level` (0 or 1)."""
    value = float(np.interp(at, time, wave))
    target = vdd if level else 0.0
    return abs(value - target) <= share * vdd


def ramp_length(slew_ns, lower_pct=20.0, upper_pct=80.0):
    """Full-swing length of a straight ramp whose lower-to-upper time is slew_ns."""
    return slew_ns * 100.0 / (upper_pct - lower_pct)
