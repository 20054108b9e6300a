"""Inter-symbol interference of the DAC, fitted from the charge of each clock of the dac_isi bench."""
import argparse
import sys
import textwrap

import numpy as np

from model.waveform import WaveformError, read_wrdata, require, run_post

PERIOD = 1 / 128e6
UNITS = 7
SETTLE = 4
SAMPLE_PHASE = 0.95

# the first SETTLE codes are not fitted
CODES = (3, 4, 4, 3,
         7, 5, 5, 7, 4, 6, 6, 1, 0, 2, 2, 6, 7, 0, 3, 6, 1, 6, 0, 3, 6, 2, 2, 2, 5, 2, 7, 3,
         3, 4, 4, 4, 4, 7, 6, 6, 5, 4, 2, 7, 3, 1, 6, 1, 6, 4, 0, 0, 3, 0, 1, 4, 7, 3, 6, 7,
         6, 5, 3, 4, 2, 3, 3, 1)


def sources(codes=CODES):
    """PWL sources of the latch outputs q0 to q6, one code a clock, for the deck."""
    lines = []
    for unit in range(UNITS):
        previous = codes[0] > unit
        points = ["0", "{vddd}" if previous else "0"]
        for clock, code in enumerate(codes[1:], start=1):
            high = code > unit
            if high != previous:
                points += [f"{{e({clock})}}", "{vddd}" if previous else "0",
                           f"{{e({clock})+tr}}", "{vddd}" if high else "0"]
                previous = high
        text = f"vq{unit} q{unit}s 0 pwl(" + " ".join(points) + ")"
        lines.append("\n+ ".join(textwrap.wrap(text, 100)))
    return "\n".join(lines)


def crossings(time, values, level, rising):
    """Times where values cross level in one direction, by linear interpolation."""
    below = values < level
    if rising:
        found = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        found = np.nonzero(~below[:-1] & below[1:])[0]
    fraction = (level - values[found]) / (values[found + 1] - values[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def integral(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(v, t))


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def fit(charges, codes):
    """Least squares of Q[n] = a v[n-1] + b v[n] + c + eps s[n]; returns a, b, c, eps and the residuals."""
    previous, present = codes[:-1], codes[1:]
    steps = np.abs(present - previous)
    design = np.column_stack([previous, present, np.ones(len(present)), steps])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise WaveformError("the code sequence cannot separate the transition term")
    solution, _, _, _ = np.linalg.lstsq(design, charges, rcond=None)
    return solution, charges - design @ solution


def figures(vectors, path="dac_isi", codes=CODES, settle=SETTLE):
    bits = [f"d{k}" for k in range(UNITS)]
    require(vectors, ["time", "clk", "vddd", "idiff"] + bits, path)
    time = vectors["time"]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    half = 0.5 * float(np.median(vectors["vddd"]))
    rises = crossings(time, vectors["clk"], half, True)
    falls = crossings(time, vectors["clk"], half, False)
    clocks = len(codes)
    if len(rises) < clocks + 1:
        raise WaveformError(f"{path}: {len(rises)} rising clock edges, {clocks + 1} needed")
    rises = rises[:clocks + 1]
    if np.any(np.abs(np.diff(rises) / PERIOD - 1) > 0.01):
        raise WaveformError(f"{path}: the clock is not at {1 / PERIOD / 1e6:g} MHz")

    # register output at the end of each clock
    instants = rises[:-1] + SAMPLE_PHASE * PERIOD
    ones = np.array([np.interp(instants, time, vectors[bit]) > half for bit in bits])
    if np.any(ones[1:] & ~ones[:-1]):
        raise WaveformError(f"{path}: the register output is not a thermometer code")
    seen = ones.sum(axis=0)
    wrong = np.nonzero(seen != np.asarray(codes))[0]
    if len(wrong):
        clock = wrong[0]
        raise WaveformError(f"{path}: clock {clock} carries code {seen[clock]}, not {codes[clock]}")

    current = vectors["idiff"]
    charges = np.array([integral(time, current, rises[n], rises[n + 1]) for n in range(settle, clocks)])
    (a, b, c, eps), residual = fit(charges, seen[settle - 1:].astype(float))
    unit = a + b
    if unit == 0:
        raise WaveformError(f"{path}: the charge does not follow the code")

    # single steps, falling clock edge to half the step
    delays = {True: [], False: []}
    for n in range(settle, clocks):
        step = seen[n] - seen[n - 1]
        if abs(step) != 1:
            continue
        edge = falls[(falls > rises[n]) & (falls < rises[n + 1])]
        if len(edge) != 1:
            raise WaveformError(f"{path}: no falling clock edge in clock {n}")
        edge = edge[0]
        before = mean(time, current, edge - 1.0e-9, edge - 0.1e-9)
        after = mean(time, current, rises[n + 1] - 1.0e-9, rises[n + 1] - 0.1e-9)
        inside = (time >= edge) & (time <= rises[n + 1])
        found = crossings(time[inside], current[inside], 0.5 * (before + after), after > before)
        if len(found) == 0:
            raise WaveformError(f"{path}: the current never crosses half its step in clock {n}")
        delays[bool(step > 0)].append(found[0] - edge)
    if not delays[True] or not delays[False]:
        raise WaveformError(f"{path}: the sequence needs a single step up and a single step down")

    return {
        "isi_pct": 100 * abs(eps / unit),
        "isi_signed_pct": 100 * eps / abs(unit),
        "residual_pct": 100 * float(np.sqrt(np.mean(residual ** 2))) / abs(unit),
        "unit_fc": 1e15 * abs(unit),
        "delay_rise_ps": 1e12 * float(np.mean(delays[True])),
        "delay_fall_ps": 1e12 * float(np.mean(delays[False])),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", help="wrdata file (default $SIGNOFF_DIR/dac_isi.dat)")
    parser.add_argument("--sources", action="store_true", help="print the deck's latch sources and stop")
    args = parser.parse_args(argv)
    if args.sources:
        print(sources())
        return 0
    return run_post("isi_post", parser, args, "dac_isi.dat",
                    lambda path: figures(read_wrdata(path), path), digits=5)


if __name__ == "__main__":
    sys.exit(main())
