"""Settling and crossing times"""

import numpy as np

from measure.waveform import MeasureError


def checked_record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time has {t.size} samples and the signal {v.size}")
    if t.size < 2:
        raise MeasureError(f"record of {t.size} sample(s) is too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("record holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def _interpolate_time(t, v, k, level):
    fraction = (level - v[k]) / (v[k + 1] - v[k])
    return t[k] + fraction * (t[k + 1] - t[k])


def window_entry(t, v, low, high):
    """Return the earliest time after which low <= v <= high to the end of the record."""
    t, v = checked_record(t, v)
    if not low < high:
        raise MeasureError(f"window {low} to {high} is empty")
    outside = (v < low) | (v > high)
    if outside[-1]:
        raise MeasureError(f"record ends at {v[-1]:.6g}, outside {low:.6g} to {high:.6g}")

    # Find the last sample outside and the edge it crossed
    indices = np.flatnonzero(outside)
    if indices.size == 0:
        return float(t[0])
    k = indices[-1]
    edge = low if v[k] < low else high
    return float(_interpolate_time(t, v, k, edge))


def settle_time(t, v, band, final=None):
    """Return the earliest time after which |v - final| <= band to the end of the record."""
    t, v = checked_record(t, v)
    if not band > 0:
        raise MeasureError(f"band {band} is not positive")
    if final is None:
        final = v[-1]
    if abs(v[-1] - final) > band:
        raise MeasureError(
            f"last sample {v[-1]:.6g} is outside {final:.6g} +- {band:.3g}"
        )
    return window_entry(t, v, final - band, final + band)


def first_rise(t, v, threshold):
    """Return the time of the first upward crossing of threshold."""
    t, v = checked_record(t, v)
    crossings = _upward_crossings(v, threshold)
    if crossings.size == 0:
        raise MeasureError(f"signal never rises through {threshold:.6g}")
    return float(_interpolate_time(t, v, crossings[0], threshold))


def rises(t, v, threshold):
    """Return whether the signal ever rises through threshold."""
    t, v = checked_record(t, v)
    return bool(_upward_crossings(v, threshold).size)


def _upward_crossings(v, threshold):
    return np.flatnonzero((v[:-1] < threshold) & (v[1:] >= threshold))
