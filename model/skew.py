# Tap skew and jitter laws
import math

import numpy as np
from scipy import stats


def tap_times(cell_delays):
    """Tap times from tap 0 for rows of cell delays: tap m is the sum of cells 1 to m."""
    delays = np.atleast_2d(np.asarray(cell_delays, dtype=float))
    if delays.shape[1] < 2:
        raise ValueError("need at least two cells a line")
    if not np.all(np.isfinite(delays)):
        raise ValueError("cell delays contain NaN or infinity")
    zero = np.zeros((delays.shape[0], 1))
    return np.hstack([zero, np.cumsum(delays, axis=1)])


def corrected_errors(times):
    """Error of every tap once the line is scaled onto its own last tap, as the loop locks it.

    times holds tap 0 to tap M from tap 0, one line a row. Tap m's error is t_m - (m / M) t_M, so
    the loop's correction of the whole line delay leaves only the spread along it.
    """
    times = np.asarray(times, dtype=float)
    single = times.ndim == 1
    times = np.atleast_2d(times)
    if times.shape[1] < 3:
        raise ValueError("need the times of tap 0 to tap M, M at least 2")
    if not np.all(np.isfinite(times)):
        raise ValueError("tap times contain NaN or infinity")
    if np.any(np.diff(times, axis=1) <= 0):
        raise ValueError("tap times do not increase along the line")
    cells = times.shape[1] - 1
    errors = times - times[:, :1] - np.arange(cells + 1) / cells * (times[:, -1:] - times[:, :1])
    return errors[0] if single else errors


def skew_rms(period, sigma_e, tap, cells):
    """sigma_m = Ts sigma_e sqrt(m (M - m) / M^3), for independent cells of Ts/M (1 + e)."""
    if not 0 <= tap <= cells:
        raise ValueError(f"tap {tap} is not on a line of {cells} cells")
    return period * sigma_e * math.sqrt(tap * (cells - tap) / cells ** 3)


def jitter_rms(sigma_cell, tap):
    """Timing noise of tap m behind the reference edge that restarts the line: sigma sqrt(m)."""
    if tap < 0:
        raise ValueError(f"tap {tap} is negative")
    return sigma_cell * math.sqrt(tap)


def rms_interval(count, level):
    """Factors on a measured rms that bound the true rms at level, two-sided, from count zero-mean samples."""
    if count < 2:
        raise ValueError("an rms interval needs at least two samples")
    low = stats.chi2.ppf((1 - level) / 2, count)
    high = stats.chi2.ppf((1 + level) / 2, count)
    return math.sqrt(count / high), math.sqrt(count / low)


def rms_upper_bound(rms, count, level=0.90):
    """One-sided upper bound of the true rms at level, from the rms of count zero-mean samples."""
    if count < 2:
        raise ValueError("an rms bound needs at least two samples")
    return rms * math.sqrt(count / stats.chi2.ppf(1 - level, count))


def agrees(measured_rms, predicted_rms, count, level=0.999):
    """Whether an rms from count zero-mean samples is consistent with a predicted rms at level."""
    low, high = rms_interval(count, level)
    return measured_rms * low <= predicted_rms <= measured_rms * high
