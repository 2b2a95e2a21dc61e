# Waveform measurements
import math
import pathlib
from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    pass


def _series(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D series, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name}: {array.size} values, need at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or infinity")
    return array


def _increasing(name, values, minimum=1):
    array = _series(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name}: not strictly increasing")
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}: not finite")
    return number


def read_wrdata(path, names):
    path = pathlib.Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines()
                 if line.strip() and not line.startswith("#")]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: no header or fewer than two data rows")

    # Locate the requested columns
    header = [token.lower() for token in lines[0]]
    if header[0] != "time":
        raise MeasureError(f"{path}: first column is {lines[0][0]!r}, not time")
    if isinstance(names, str):
        names = [names]
    columns = {}
    for name in ["time", *names]:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name!r} (have {' '.join(lines[0])})")
        columns[name] = header.index(name.lower())

    # Parse the rows
    rows = []
    for row, fields in enumerate(lines[1:], start=1):
        if len(fields) != len(header):
            raise MeasureError(f"{path}: row {row} has {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: row {row} has a non-numeric field") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: contains NaN or infinity")

    # Drop repeated time points
    # ngspice can write a breakpoint twice with the same time, so the last copy is kept.
    time = table[:, 0]
    keep = np.append(np.diff(time) != 0, True)
    table = table[keep]
    _increasing(f"{path}: time", table[:, 0], minimum=2)

    return {name: table[:, index].copy() for name, index in columns.items()}


def crossings(time, signal, level, edge):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = _increasing("time", time, minimum=2)
    signal = _series("signal", signal, minimum=2)
    if signal.size != time.size:
        raise MeasureError(f"signal has {signal.size} points, time has {time.size}")

    # Find sign changes of signal - level
    offset = signal - _number("level", level)
    high = offset >= 0
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    # Interpolate inside each step
    fraction = offset[index] / (offset[index] - offset[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(ref_edges, fb_edges):
    ref = _increasing("tap 0 edges", ref_edges, minimum=3)
    fb = _increasing("tap 8 edges", fb_edges, minimum=2)

    # Build a window around every tap 0 edge
    # The windows run from midpoint to midpoint rather than from edge to edge, because an
    # error that changes sign leaves one tap 0 interval with two tap 8 edges and the next with none.
    middle = (ref[:-1] + ref[1:]) / 2
    lower = middle
    upper = np.append(middle[1:], ref[-1] + (ref[-1] - ref[-2]) / 2)

    # Pair each tap 0 edge after the first with one tap 8 edge
    # Only the last window may be empty, where the run ends before its tap 8 edge arrives.
    errors = []
    last = ref.size - 2
    for index, (target, low, high) in enumerate(zip(ref[1:], lower, upper)):
        inside = fb[(fb > low) & (fb <= high)]
        if inside.size > 1:
            raise MeasureError(f"{inside.size} tap 8 edges near the tap 0 edge at {target:.4e} s")
        if inside.size == 0:
            if index < last:
                raise MeasureError(f"no tap 8 edge near the tap 0 edge at {target:.4e} s "
                                   f"({last - index} tap 0 edges follow)")
            break
        errors.append(inside[0] - target)

    if len(errors) < 2:
        raise MeasureError(f"only {len(errors)} phase errors could be paired")
    return np.array(errors)


class Settling(NamedTuple):
    a: float
    settled: float
    lock: int
    remaining: float
    fitted: tuple


def _median_slope(x, y):
    i, j = np.triu_indices(x.size, k=1)
    return float(np.median((y[j] - y[i]) / (x[j] - x[i])))


def settling(errors, tolerance, first=0, floor=0.2e-12):
    """Decay, extrapolated settled value and lock count of a phase step.

    The decay ratio is the median slope of the log of successive differences over the decaying
    part, so neither the settled value nor a stray comparison biases it. The settled value and
    the decay left after the last comparison come from a fit of settled + A ratio^k over the tail.
    """
    errors = _series("errors", errors, minimum=5)
    tolerance = _number("tolerance", tolerance)
    floor = _number("floor", floor)
    first = int(first)
    if tolerance <= 0 or floor <= 0:
        raise MeasureError("tolerance and floor must be positive")
    if not 0 <= first <= errors.size - 4:
        raise MeasureError(f"first comparison {first} leaves fewer than four of {errors.size}")

    # Take the decaying part of the differences
    # It runs from the first difference used until one falls under the floor or breaks the sign
    # pattern, which alternates for a ringing loop.
    steps = np.diff(errors)
    head = steps[first:]
    big = np.flatnonzero(np.abs(head) > floor)
    pairs = [head[k + 1] / head[k] for k in big[:6] if k + 1 < head.size and abs(head[k + 1]) > floor]
    if len(pairs) < 2:
        raise MeasureError("not settled: fewer than three phase differences above "
                           f"{floor * 1e12:.2f} ps to fit a decay")
    sign = 1.0 if np.median(pairs) >= 0 else -1.0
    count = 1
    while (count < head.size and abs(head[count]) > floor
           and np.sign(head[count]) == sign * np.sign(head[count - 1])):
        count += 1
    if count < 3:
        raise MeasureError(f"only {count} decaying phase differences from comparison {first}")

    # Fit the ratio of successive differences
    index = np.arange(count, dtype=float)
    ratio = sign * math.exp(_median_slope(index, np.log(np.abs(head[:count]))))
    if not -1 < ratio < 0.999:
        raise MeasureError(f"not settled: the phase differences do not decay (ratio {ratio:.4f})")
    a = 1 - ratio

    # Extrapolate the settled value from the tail
    # The tail fit carries a linear drift beside the decay, so a phase that keeps moving
    # counts as decay still to come and never passes as settled.
    size = errors.size
    width = min(size - first, max(8, math.ceil(3 / a)))
    cycles = np.arange(size - width, size, dtype=float)
    basis = np.column_stack([np.ones(width), ratio ** (cycles - first), cycles - (size - 1)])
    (settled, amplitude, drift), *_ = np.linalg.lstsq(basis, errors[size - width:], rcond=None)
    remaining = abs(amplitude) * abs(ratio) ** (size - 1 - first) + abs(drift) * abs(ratio) / a

    # Count to the last comparison outside the tolerance
    outside = np.flatnonzero(np.abs(errors - settled) > tolerance)
    lock = int(outside[-1]) + 1 if outside.size else 0
    return Settling(float(a), float(settled), lock, float(remaining), (first, first + count))


def require_settled(result, limit):
    limit = _number("limit", limit)
    if not result.remaining <= limit:
        raise MeasureError(f"not settled: {result.remaining * 1e12:.2f} ps of decay predicted after "
                           f"the last comparison, over {limit * 1e12:.2f} ps")
    return result


def bandwidth_ratio(a):
    a = _number("a", a)
    if not 0 < a < 1:
        raise MeasureError(f"per-cycle fraction {a} is outside (0, 1)")
    return math.log(1 / (1 - a)) / (2 * math.pi)


def duty_cycles(rises, falls, start, count):
    rises = _increasing("rises", rises, minimum=2)
    falls = _increasing("falls", falls)
    start = _number("start", start)
    count = int(count)
    if count < 1:
        raise MeasureError(f"count must be at least 1, not {count}")

    # Take count whole periods from the first rise at or after start
    first = int(np.searchsorted(rises, start, side="left"))
    if first + count >= rises.size:
        raise MeasureError(f"{count} periods after {start:.4e} s need {count + 1} rises, "
                           f"have {rises.size - first}")

    duties = []
    for rise, next_rise in zip(rises[first:first + count], rises[first + 1:first + count + 1]):
        between = falls[(falls > rise) & (falls < next_rise)]
        if between.size != 1:
            raise MeasureError(f"{between.size} falls between the rises at {rise:.4e} s "
                               f"and {next_rise:.4e} s")
        duties.append((between[0] - rise) / (next_rise - rise))
    return np.array(duties)


def duty_error_pct(duties):
    duties = _series("duties", duties)
    if np.any((duties <= 0) | (duties >= 1)):
        raise MeasureError("a duty cycle lies outside (0, 1)")
    return float(np.max(np.abs(duties - 0.5)) * 100)


def average_power(time, voltage, current, start, stop):
    time = _increasing("time", time, minimum=2)
    if np.ndim(voltage) == 0:
        voltage = np.full(time.size, _number("voltage", voltage))
    voltage = _series("voltage", voltage, minimum=2)
    current = _series("current", current, minimum=2)
    if voltage.size != time.size or current.size != time.size:
        raise MeasureError(f"voltage, current and time lengths differ "
                           f"({voltage.size}, {current.size}, {time.size})")
    start, stop = _number("start", start), _number("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4e}..{stop:.4e} s is empty or outside "
                           f"{time[0]:.4e}..{time[-1]:.4e} s")

    # Integrate delivered power over the window
    # A source current is negative while the source delivers power, hence the sign.
    power = -voltage * current
    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, power)], power[inside],
                             [np.interp(stop, time, power)]))
    energy = np.sum(np.diff(window) * (values[1:] + values[:-1]) / 2)
    return float(energy / (stop - start))


def worst(values, key=abs):
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")
    keys = [key(value) for value in values]

    # Reject NaN, which max() would pass over silently
    if any(item != item for item in keys):
        raise MeasureError("a value is NaN")
    return values[keys.index(max(keys))]


def count_cycles(times, start, stop):
    times = _increasing("edge times", times)
    start, stop = _number("start", start), _number("stop", stop)
    if stop < start:
        raise MeasureError(f"stop {stop:.4e} s is before start {start:.4e} s")
    return int(np.searchsorted(times, stop, side="left") - np.searchsorted(times, start, side="left"))
