"""Phase margins of an integrator's opamp from its loop gains, with the checks that let them count."""
import argparse
import os
import sys

import numpy as np

from model.waveform import WaveformError, read_wrdata, require, window

CODES = ("0", "7")
KICK = 5e-9
TAIL_STEP = 100e-9
TAIL_WINDOWS = 4
OP_LIMIT_MV = 50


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
    """'decays', 'grows' or 'undecided', from the opened network's answer to a small kick, with the
    deviation in the last window over the largest in the first 100 ns."""
    settled = window(time, 0, 0.9 * KICK)
    base = float(np.mean(response[settled]))
    deviation = np.abs(response - base)
    early = float(np.max(deviation[window(time, KICK, KICK + 100e-9)]))
    if early <= 0:
        raise WaveformError(f"{path}: {name} does not answer the kick")

    # a slow stable pole leaves a tail that is still large but shrinks from window to window
    edges = time[-1] - TAIL_STEP * np.arange(TAIL_WINDOWS, -1, -1)
    if edges[0] < KICK + 100e-9:
        raise WaveformError(f"{path}: {name} is too short to judge its tail")
    tail = [float(np.max(deviation[window(time, a, b)])) for a, b in zip(edges[:-1], edges[1:])]
    late = tail[-1] / early
    shrinks = all(b < a for a, b in zip(tail[:-1], tail[1:]))
    swells = all(b > a for a, b in zip(tail[:-1], tail[1:]))
    if late >= 1 or swells:
        return "grows", late
    if shrinks or late <= 1e-3:
        return "decays", late
    return "undecided", late


def worst_crossing(frequency, gain):
    """Least phase margin over every 0 dB crossing, with its frequency; None when there is none."""
    magnitude = np.log(np.abs(gain))
    found = None
    for k in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        value = gain[k] + share * (gain[k + 1] - gain[k])
        margin = 180 - abs(np.degrees(np.angle(value)))
        if found is None or margin < found[1]:
            found = (frequency[k] * (frequency[k + 1] / frequency[k]) ** share, margin)
    return found


def operating_point(folder, code):
    """The integrators' differential outputs in mV, which must sit in their linear range."""
    path = os.path.join(folder, f"op{code}.dat")
    vectors = read_wrdata(path)
    require(vectors, ("x1d", "x2d"), path)
    for name in ("x1d", "x2d"):
        value = float(vectors[name][0])
        if abs(value) > OP_LIMIT_MV:
            raise WaveformError(f"{path}: {name} is {value:.4g} mV at code {code}, beyond {OP_LIMIT_MV} mV, "
                                "so the loop gains were not taken in the linear operating point")


def figures(folder):
    lines, result = [], {}
    for code in CODES:
        operating_point(folder, code)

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

    common, faults = [], []
    for code in CODES:
        path = os.path.join(folder, f"cm{code}.dat")
        frequency, cut = loop_gain(read_wrdata(path), f"cm{code}", path)
        path = os.path.join(folder, f"cj{code}.dat")
        joined = loop_gain(read_wrdata(path), f"cj{code}", path)[1]
        if joined.size != cut.size:
            raise WaveformError(f"{path}: not on the frequencies of cm{code}")
        path = os.path.join(folder, f"open{code}.dat")
        kicked = read_wrdata(path)
        require(kicked, ("time", f"open{code}"), path)
        verdict, ratio = opened_network(kicked["time"], kicked[f"open{code}"], f"open{code}", path)
        lines.append(f"common mode, code {code}: opened network {verdict} "
                     f"(last 100 ns at {ratio:.3g} of the first 100 ns)")
        if verdict == "grows":
            faults.append(f"code {code}: the opened common-mode network grows after a kick, "
                          "so it has a right-half-plane pole")
        elif verdict != "decays":
            faults.append(f"code {code}: the opened common-mode network neither grows nor decays "
                          "within the record")
        for label, gain in (("cut", cut), ("injection", joined)):
            found = worst_crossing(frequency, gain)
            turns = encirclements(gain)
            margin = "no 0 dB crossing" if found is None else \
                f"worst crossing {found[0] / 1e6:.4g} MHz, margin {found[1]:.4g} deg"
            lines.append(f"  {label}: {margin}, {turns} net crossings left of -1")
            if found is None:
                faults.append(f"code {code}: the {label} loop gain never crosses 0 dB")
            elif turns != 0:
                faults.append(f"code {code}: the {label} loop gain encircles -1")
            else:
                common.append(found)
    if faults:
        lines.append("common-mode margin not counted")
        return lines, result, faults
    worst = min(common, key=lambda found: found[1])
    result["pm_cm_deg"] = worst[1]
    result["ugf_cm_mhz"] = worst[0] / 1e6
    return lines, result, []


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give --folder or set SIGNOFF_DIR")
    try:
        lines, result, faults = figures(folder)
    except WaveformError as error:
        print(f"stability_post: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    for fault in faults:
        print(f"stability_post: {fault}", file=sys.stderr)
    return 1 if faults else 0

if __name__ == "__main__":
    sys.exit(main())
