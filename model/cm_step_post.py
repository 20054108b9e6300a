"""Overshoot and settling of the integrators' output common mode after a common-mode input step."""
import argparse
import sys

import numpy as np

from model.waveform import WaveformError, read_wrdata, require, run_post, window

STEP_TIME = 50e-9
TOLERANCE = 0.01
OUTPUTS = ("x1cm0", "x2cm0", "x1cm7", "x2cm7")
DIFFERENTIAL = ("x1dm0", "x2dm0")
DIFFERENTIAL_LIMIT = 0.05


def response(time, values, step):
    """Swing past the settled value in percent of the input step, settling time in ns to 1 % of it,
    and the static shift in mV."""
    final = float(np.mean(values[window(time, time[-1] - 100e-9, time[-1])]))
    before = float(np.mean(values[window(time, STEP_TIME - 20e-9, STEP_TIME)]))
    after = time >= STEP_TIME
    early = window(time, STEP_TIME, STEP_TIME + 30e-9)
    direction = np.sign(values[early][np.argmax(np.abs(values[early] - before))] - before)
    overshoot = 100 * max(float(np.max(direction * (values[after] - final))), 0.0) / step
    deviation = values[after] - final
    outside = np.nonzero(np.abs(deviation) > TOLERANCE * step)[0]
    if len(outside) and time[after][outside[-1]] > time[-1] - 100e-9:
        raise WaveformError("output common mode still moving in the last 100 ns of the record")
    settling = 0.0 if len(outside) == 0 else float(time[after][outside[-1] + 1] - STEP_TIME)
    return overshoot, 1e9 * settling, 1e3 * (final - before)


def figures(path):
    vectors = read_wrdata(path)
    require(vectors, ("time", "incm") + OUTPUTS + DIFFERENTIAL, path)
    time = vectors["time"]
    for name in DIFFERENTIAL:
        level = float(np.mean(vectors[name][window(time, STEP_TIME - 20e-9, STEP_TIME)]))
        if abs(level) > DIFFERENTIAL_LIMIT:
            raise WaveformError(f"{path}: {name} sits at {1e3 * level:.4g} mV before the step, so the "
                                "integrators are not in their linear operating point")
    step = float(np.mean(vectors["incm"][window(time, time[-1] - 100e-9, time[-1])])
                 - np.mean(vectors["incm"][window(time, 0, STEP_TIME)]))
    if step < 0.04:
        raise WaveformError(f"{path}: the input common mode moved {1e3 * step:.3g} mV, not 50 mV")
    worst_overshoot, worst_settling = 0.0, 0.0
    for name in OUTPUTS:
        overshoot, settling, shift = response(time, vectors[name], step)
        print(f"{name}: past its settled value by {overshoot:.3g} % of the step, within "
              f"{1e3 * TOLERANCE * step:.3g} mV of it after {settling:.4g} ns, static shift {shift:.3g} mV")
        worst_overshoot = max(worst_overshoot, overshoot)
        worst_settling = max(worst_settling, settling)
    return {"overshoot_pct": worst_overshoot, "settling_ns": worst_settling}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", help="wrdata file (default $SIGNOFF_DIR/cm_step.dat)")
    args = parser.parse_args(argv)
    return run_post("cm_step_post", parser, args, "cm_step.dat", figures, digits=4)


if __name__ == "__main__":
    sys.exit(main())
