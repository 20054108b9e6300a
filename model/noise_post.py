"""Input-referred front-end noise from an ngspice .noise run, in total and by block."""
import argparse
import sys

import numpy as np

from model.spice_raw import read_ascii_raw
from model.waveform import WaveformError, run_post

BAND = (1e3, 4e6)
BLOCKS = (
    ("network", "xint1.xnetwork."),
    ("opamp1", "xint1.xamp."),
    ("opamp1", "xint1.xsense."),
    ("dac", "xdac."),
)


def band_average(frequency, density_squared, band=BAND):
    """Power average over the band on a linear frequency axis, by the trapezoid rule."""
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise WaveformError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.interp(grid, frequency, density_squared)
    return float(np.trapezoid(values, grid) / (high - low))


def generators(vectors):
    """Output noise vectors of single generators: a device's total is left out where its parts are listed."""
    names = sorted(name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum")
    leaves = []
    for k, name in enumerate(names):
        following = names[k + 1] if k + 1 < len(names) else ""
        if not (following.startswith(name + "_") or following.startswith(name + " ")):
            leaves.append(name)
    return leaves


def block_of(name):
    path = name[len("onoise_"):]
    path = path.split(".", 1)[1] if path[:2] in ("n.", "r.", "c.", "m.", "q.") else path
    for block, prefix in BLOCKS:
        if path.startswith(prefix):
            return block
    return "other"


def figures(vectors, path="noise"):
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise WaveformError(f"{path}: missing vector {name}")
    frequency = vectors["frequency"][0]
    total_in = vectors["inoise_spectrum"][0]
    gain = vectors["onoise_spectrum"][0] / total_in
    result = {"vn_avg_nv": 1e9 * np.sqrt(band_average(frequency, total_in ** 2))}

    parts = {block: 0.0 for block, _ in BLOCKS}
    parts["other"] = 0.0
    names = generators(vectors)
    if not names:
        raise WaveformError(f"{path}: no noise generators listed; run .noise with a summary count")
    for name in names:
        for density in vectors[name]:
            parts[block_of(name)] += band_average(frequency, (density / gain) ** 2)
    listed = 1e9 * np.sqrt(sum(parts.values()))
    if abs(listed / result["vn_avg_nv"] - 1) > 0.01:
        raise WaveformError(f"{path}: the generators add to {listed:.3g} nV, not the total")
    for block, power in parts.items():
        result[f"vn_{block}_nv"] = 1e9 * np.sqrt(power)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", help="ASCII raw file (default $SIGNOFF_DIR/noise.raw)")
    args = parser.parse_args(argv)
    return run_post("noise_post", parser, args, "noise.raw",
                    lambda path: figures(read_ascii_raw(path), path), digits=5)

if __name__ == "__main__":
    sys.exit(main())
