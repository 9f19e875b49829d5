"""Waveforms written by ngspice's wrdata (wr_singlescale, wr_vecnames)."""

import numpy as np


class WaveformError(ValueError):
    pass


class Waveforms:
    def __init__(self, time, columns):
        self.time = time
        self.columns = columns

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise WaveformError(f"no vector {name} in the waveform file") from None


def read(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    if not header or header[0].lower() != "time":
        raise WaveformError(f"{path}: no 'time' header line")
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise WaveformError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f"{path}: a field is not a number") from None
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header) if index}
    return Waveforms(time, columns)


def crossings(time, values, level, edge="rise", start=None, stop=None):
    """Interpolated times at which values cross level on the given edge."""
    if edge not in ("rise", "fall"):
        raise WaveformError(f"unknown edge {edge}")
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times < stop]
    return times


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise WaveformError(f"time {when:g} lies outside the waveform")
    return float(np.interp(when, time, values))


def mean_over(time, values, start, stop):
    """Time average of values from start to stop (trapezoidal on the simulator's points)."""
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveformError(f"window {start:g}..{stop:g} lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))
