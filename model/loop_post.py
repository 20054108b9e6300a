"""Figures of the whole-modulator benches from the waveforms that the deck writes."""
import argparse
import sys

import numpy as np

from model import spectrum
from model.waveform import (WaveformError, average, peak, read_wrdata, require, run_post, tone_amplitude,
                            uniform_samples)

CLOCK = 128e6
FULL_SCALE = 0.5
UNITS = 7
SETTLE = 32
RECORD = 256
SAMPLE_PHASE = 0.95
INPUT_SAMPLES = 16
PINS = ("vdd", "vddd", "refp", "refn", "ibias", "clk")
BAND = 4e6


def dac_levels(time, bits, start, count, period=1 / CLOCK, phase=SAMPLE_PHASE, threshold=None):
    """DAC level of each clock in volts of differential input, from the thermometer bits."""
    instants = start + period * (np.arange(count) + phase)
    ones = np.zeros(count)
    for bit in bits:
        high = threshold if threshold is not None else 0.5 * (np.max(bit) + np.min(bit))
        ones += np.interp(instants, time, bit) > high
    return FULL_SCALE * (2 * ones - UNITS) / UNITS


def coherent_tone(tone, clocks, prime=False):
    """The tone on the nearest whole bin of a record of `clocks`, on a prime bin if asked."""
    target = tone * clocks / CLOCK
    if target < 1:
        raise WaveformError(f"{tone:g} Hz makes less than one cycle in {clocks} clocks")
    candidates = range(max(2, int(target) - 50), int(target) + 52)
    if prime:
        candidates = [k for k in candidates if all(k % d for d in range(2, int(k ** 0.5) + 1))]
    else:
        candidates = [max(1, int(round(target)))]
    return min(candidates, key=lambda k: (abs(k - target), k)) * CLOCK / clocks


def figures(vectors, tone, path="waveforms", clocks=RECORD, settle=SETTLE):
    period = 1 / CLOCK
    start = settle * period
    stop = start + clocks * period
    cycles = tone * clocks * period
    if abs(cycles - round(cycles)) > 1e-6:
        raise WaveformError(f"{tone:g} Hz is not coherent with {clocks} clocks")
    cycles = int(round(cycles))

    bits = [f"dout{k}" for k in range(UNITS)]
    supplies = [f"{kind}_{pin}" for pin in PINS for kind in ("v", "i")]
    require(vectors, ["time", "inp", "inn", "x1p", "x1n", "x2p", "x2n", "vddd"] + bits + supplies, path)
    time = vectors["time"]

    vddd = average(time, vectors["vddd"], start, stop)
    levels = dac_levels(time, [vectors[b] for b in bits], start, clocks, threshold=vddd / 2)
    output = tone_amplitude(levels, cycles)

    count = clocks * INPUT_SAMPLES
    differential = vectors["inp"] - vectors["inn"]
    pins = uniform_samples(time, differential, start, period / INPUT_SAMPLES, count)
    source = tone_amplitude(pins, cycles)
    if source <= 0 or output <= 0:
        raise WaveformError("no tone at the input or the output")

    result = {
        "input_peak_v": source,
        "output_peak_v": output,
        "tone_error_db": abs(20 * np.log10(output / source)),
        "int1_swing_fs": peak(time, vectors["x1p"] - vectors["x1n"], start, stop) / FULL_SCALE,
        "int2_swing_fs": peak(time, vectors["x2p"] - vectors["x2n"], start, stop) / FULL_SCALE,
    }
    delivered = sum(vectors[f"v_{pin}"] * vectors[f"i_{pin}"] for pin in PINS)
    result["power_mw"] = 1e3 * average(time, delivered, start, stop)
    return result


def record_figures(vectors, tone, clocks, path="waveforms"):
    """Figures of a long record: the loop bench's, then the spectrum of the DAC levels in full-scale units."""
    result = figures(vectors, tone, path, clocks)
    start = SETTLE / CLOCK
    vddd = average(vectors["time"], vectors["vddd"], start, start + clocks / CLOCK)
    levels = dac_levels(vectors["time"], [vectors[f"dout{k}"] for k in range(UNITS)], start, clocks,
                        threshold=vddd / 2)
    try:
        result.update(spectrum.analyse(levels / FULL_SCALE, tone, CLOCK, BAND))
    except spectrum.SpectrumError as error:
        raise WaveformError(f"{path}: {error}") from None
    return result


def startup_figures(vectors, tone, clocks, path="waveforms", ramp=1e-6, tail=256, tolerance=0.01, window=16):
    """Start-up of the whole loop from zero: when the power, averaged over windows of `window` clocks, and the
    integrators settle, and the loop bench's figures over the last `tail` clocks."""
    period = 1 / CLOCK
    if clocks * period < ramp + 2 * tail * period:
        raise WaveformError(f"{clocks} clocks leave too little after the {ramp * 1e6:g} us ramp")
    supplies = [f"{kind}_{pin}" for pin in PINS for kind in ("v", "i")]
    require(vectors, ["time", "x1p", "x1n", "x2p", "x2n"] + supplies, path)
    time = vectors["time"]

    delivered = sum(vectors[f"v_{pin}"] * vectors[f"i_{pin}"] for pin in PINS)
    # ngspice's first saved point can lie a fraction of a picosecond after zero
    edges = time[0] + np.arange(0, clocks + 1, window) * period
    per_window = np.array([average(time, delivered, a, b) for a, b in zip(edges[:-1], edges[1:])])
    final = per_window[-(tail // window):].mean()
    away = np.flatnonzero(np.abs(per_window - final) > tolerance * abs(final))
    settle = edges[away[-1] + 1] if away.size else 0.0

    swing = np.maximum(np.abs(vectors["x1p"] - vectors["x1n"]), np.abs(vectors["x2p"] - vectors["x2n"]))
    over = time[swing > 0.4 * FULL_SCALE]

    result = {f"final_{name}": value for name, value in figures(vectors, tone, path, tail, clocks - tail).items()}
    result["power_settle_us"] = max(settle - ramp, 0.0) * 1e6
    result["swing_settle_us"] = max((over[-1] if over.size else 0.0) - ramp, 0.0) * 1e6
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tone", type=float, required=True, help="input tone in Hz")
    parser.add_argument("--data", help="wrdata file (default $SIGNOFF_DIR/loop.dat)")
    args = parser.parse_args(argv)
    return run_post("loop_post", parser, args, "loop.dat",
                    lambda path: figures(read_wrdata(path), args.tone, path))

if __name__ == "__main__":
    sys.exit(main())
