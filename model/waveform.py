import os
import sys

import numpy as np


class WaveformError(Exception):
    pass


def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    if not header or not rows:
        raise WaveformError(f"{path} holds no data")
    if any(len(row) != len(header) for row in rows):
        raise WaveformError(f"{path}: a row does not have {len(header)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    return {name: table[:, k] for k, name in enumerate(header)}


def require(vectors, names, path):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise WaveformError(f"{path}: missing vectors {', '.join(missing)}")


def window(time, start, stop):
    if time[0] > start or time[-1] < stop:
        raise WaveformError(
            f"record {time[0]:.4g} to {time[-1]:.4g} s does not cover {start:.4g} to {stop:.4g} s")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time does not increase")
    return (time >= start) & (time <= stop)


def tone_amplitude(samples, cycles):
    """Peak amplitude of a coherent tone with `cycles` periods in the record."""
    count = len(samples)
    if cycles <= 0 or cycles >= count / 2:
        raise WaveformError(f"{cycles} cycles cannot be resolved in {count} samples")
    phase = np.exp(-2j * np.pi * cycles * np.arange(count) / count)
    return 2 * abs(np.dot(samples, phase)) / count


def uniform_samples(time, values, start, period, count):
    instants = start + period * np.arange(count)
    window(time, instants[0], instants[-1])
    return np.interp(instants, time, values)


def peak(time, values, start, stop):
    inside = window(time, start, stop)
    return float(np.max(np.abs(values[inside])))


def average(time, values, start, stop):
    """Time average by the trapezoid rule over the simulator's own time points."""
    inside = window(time, start, stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(v, t) / (stop - start))


def run_post(program, parser, args, default_name, compute, digits=6):
    """Common end of the post scripts: find the data, print the figures, exit 1 on bad data."""
    path = args.data
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("give --data or set SIGNOFF_DIR")
        path = os.path.join(folder, default_name)
    try:
        result = compute(path)
    except WaveformError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.{digits}g}")
    return 0
