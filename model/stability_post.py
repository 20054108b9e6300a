"""Phase margins of an integrator's opamp from its loop gains, with the checks that let them count."""
import argparse
import os
import sys

import numpy as np

from model.waveform import WaveformError, read_wrdata, require, window

CODES = ("0", "7")
KICK = 5e-9


def loop_gain(vectors, name, path):
    require(vectors, ("frequency", f"{name}_re", f"{name}_im"), path)
    frequency = vectors["frequency"]
    if np.any(np.diff(frequency) <= 0):
        raise WaveformError(f"{path}: frequency does not increase")
    return frequency, vectors[f"{name}_re"] + 1j * vectors[f"{name}_im"]


def crossover(frequency, gain):
    """Last fall through 0 dB and the phase margin there; None when the gain never reaches 0 dB."""
    magnitude = np.abs(gain)
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0:
        return None
    k = falls[-1]
    share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    value = gain[k] + share * (gain[k + 1] - gain[k])
    ugf = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
    return ugf, 180 - abs(np.degrees(np.angle(value)))


def encirclements(gain):
    """Net crossings of the real axis left of -1, upward counted positive (clockwise about -1)."""
    count = 0
    for a, b in zip(gain[:-1], gain[1:]):
        if (a.imag < 0) == (b.imag < 0) or a.imag == b.imag:
            continue
        share = a.imag / (a.imag - b.imag)
        if a.real + share * (b.real - a.real) < -1:
            count += 1 if b.imag > a.imag else -1
    return count


def opened_network(time, response, name, path):
    """'decays', 'grows' or an undecided reason, from the opened network's answer to a small kick."""
    settled = window(time, 0, 0.9 * KICK)
    base = float(np.mean(response[settled]))
    deviation = np.abs(response - base)
    early = float(np.max(deviation[window(time, KICK, KICK + 100e-9)]))
    late = float(np.max(deviation[window(time, time[-1] - 200e-9, time[-1])]))
    if early <= 0:
        raise WaveformError(f"{path}: {name} does not answer the kick")
    if late <= 0.1 * early:
        return "decays", late / early
    if late >= early:
        return "grows", late / early
    return "undecided", late / early


def figures(folder):
    lines, result = [], {}

    differential = []
    for code in CODES:
        path = os.path.join(folder, f"dm{code}.dat")
        frequency, gain = loop_gain(read_wrdata(path), f"dm{code}", path)
        found = crossover(frequency, gain)
        if found is None:
            raise WaveformError(f"{path}: differential loop gain at code {code} never reaches 0 dB")
        turns = encirclements(gain)
        lines.append(f"differential, code {code}: crossover {found[0] / 1e6:.4g} MHz, margin {found[1]:.4g} deg, "
                     f"{turns} net crossings left of -1")
        if turns != 0:
            raise WaveformError(f"{path}: differential loop at code {code} encircles -1")
        differential.append(found)
    result["pm_diff_deg"] = min(margin for _, margin in differential)
    result["ugf_diff_mhz"] = min(ugf for ugf, _ in differential) / 1e6

    common, countable = [], True
    for code in CODES:
        path = os.path.join(folder, f"cm{code}.dat")
        frequency, gain = loop_gain(read_wrdata(path), f"cm{code}", path)
        found = crossover(frequency, gain)
        turns = encirclements(gain)
        path = os.path.join(folder, f"open{code}.dat")
        kicked = read_wrdata(path)
        require(kicked, ("time", f"open{code}"), path)
        verdict, ratio = opened_network(kicked["time"], kicked[f"open{code}"], f"open{code}", path)
        margin = "no 0 dB crossing" if found is None else \
            f"crossover {found[0] / 1e6:.4g} MHz, margin {found[1]:.4g} deg"
        lines.append(f"common mode, code {code}: {margin}, {turns} net crossings left of -1; "
                     f"opened network {verdict} (last 200 ns at {ratio:.3g} of the first 100 ns)")
        if verdict != "decays" or found is None or turns != 0:
            countable = False
        else:
            common.append(found)
    if countable:
        result["pm_cm_deg"] = min(margin for _, margin in common)
        result["ugf_cm_mhz"] = min(ugf for ugf, _ in common) / 1e6
    else:
        lines.append("common-mode margin not counted: the opened network is not shown free of "
                     "right-half-plane poles, or the loop gain encircles -1")
    return lines, result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give --folder or set SIGNOFF_DIR")
    try:
        lines, result = figures(folder)
    except WaveformError as error:
        print(f"stability_post: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
