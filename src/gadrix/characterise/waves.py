"""Crossings, slews and charges on sampled waveforms."""

from __future__ import annotations

import numpy as np


class MeasureError(Exception):
    pass


def crossing(time: np.ndarray, value: np.ndarray, level: float, rising: bool, after: float = 0.0) -> float:
    """First time after `after` at which the wave crosses `level` in the given sense."""
    start = int(np.searchsorted(time, after))
    if start > 0:
        start -= 1
    t, v = time[start:], value[start:] - level
    if rising:
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    hits = hits[t[hits + 1] > after]
    if hits.size == 0:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.4g} V after {after:.4g} s")
    k = hits[0]
    return float(t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def delay(time, source, target, vdd: float, source_rising: bool, target_rising: bool, after: float,
          threshold: float = 0.5) -> float:
    start = crossing(time, source, threshold * vdd, source_rising, after)
    return crossing(time, target, threshold * vdd, target_rising, start) - start


def slew(time, value, vdd: float, rising: bool, after: float, lower: float = 0.2, upper: float = 0.8) -> float:
    if rising:
        first = crossing(time, value, lower * vdd, True, after)
        return crossing(time, value, upper * vdd, True, first) - first
    first = crossing(time, value, upper * vdd, False, after)
    return crossing(time, value, lower * vdd, False, first) - first


def fallen(time: np.ndarray, value: np.ndarray, fraction: float, after: float) -> float:
    """Time after which the wave, counted in the sense it has at `after`, stays below `fraction` of that level.

    A swing to the other sense counts as fallen, so that charge coupled back through the device does not hold
    the wave up.
    """
    start = level_at(time, value, after)
    if start == 0:
        raise MeasureError(f"the wave is zero at {after:.4g} s, so it cannot fall to a fraction of it")
    inside = time >= after
    t, share = time[inside], value[inside] / start
    if share[-1] >= fraction:
        raise MeasureError(f"the wave is still {share[-1]:.3g} of its level at the end of the run")
    above = np.nonzero(share >= fraction)[0]
    if above.size == 0:
        return after
    k = above[-1]
    return float(t[k] + (share[k] - fraction) * (t[k + 1] - t[k]) / (share[k] - share[k + 1]))


def integral(time: np.ndarray, value: np.ndarray, start: float, stop: float) -> float:
    """Trapezoidal integral of a sampled wave over [start, stop], with the ends interpolated."""
    stop = clamp(time, stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def level_at(time: np.ndarray, value: np.ndarray, at: float) -> float:
    at = clamp(time, at)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the run")
    return float(np.interp(at, time, value))


def clamp(time: np.ndarray, at: float) -> float:
    # ngspice may end a hair short of the stop time it was given
    if time[-1] < at <= time[-1] * (1 + 1e-3):
        return float(time[-1])
    return at
