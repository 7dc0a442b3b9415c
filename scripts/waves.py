"""Waveform reading"""

import math

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")

    names = [name.lower() for name in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise WaveformError(f"{path} has no header of distinct vector names")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path} line {number} is not numeric") from error

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path} holds values that are not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path} has time running backwards")
    return {name: table[:, column] for column, name in enumerate(names)}


def vector(waves, name):
    key = name.lower()
    if key not in waves:
        raise WaveformError(f"vector {name} is missing")
    return waves[key]


def crossings(time, values, level, direction):
    """Times where values cross level, rising (+1) or falling (-1), interpolated."""
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = values[index], values[index + 1]
    fraction = (level - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise WaveformError(f"time {instant:.4g} s lies outside the waveform")
    return float(np.interp(instant, time, values))


def average(time, values, start, stop):
    """Time average of values from start to stop, by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    span_time = np.concatenate(([start], time[inside], [stop]))
    span_values = np.concatenate(
        ([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))
    return float(np.trapezoid(span_values, span_time) / (stop - start))


def report(body, *arguments):
    """Run a report body and turn a waveform error into a message and exit status 1."""
    try:
        body(*arguments)
    except WaveformError as error:
        print(f"error: {error}")
        return 1
    return 0


def figure(name, value, digits=4):
    """Print one figure in the form the benches use."""
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        raise WaveformError(f"figure {name} has no value")
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {int(value)}")
    else:
        print(f"{name} = {value:.{digits}g}")
