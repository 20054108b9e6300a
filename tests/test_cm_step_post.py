import numpy as np
import pytest

from model import cm_step_post
from model.waveform import WaveformError


def damped_step(shift=0.004, ring=0.003, tau=10e-9, period=30e-9, end=650e-9):
    time = np.linspace(0, end, 6501)
    after = time - cm_step_post.STEP_TIME
    wave = np.where(after > 0, shift + ring * np.exp(-after / tau) * np.sin(2 * np.pi * after / period), 0.0)
    return time, 0.6 + wave


def test_swing_past_the_settled_value():
    time, values = damped_step()
    overshoot, settling, shift = cm_step_post.response(time, values, 0.05)
    assert shift == pytest.approx(4.0, abs=0.01)
    assert 0 < overshoot < 6
    assert 5 < settling < 30


def test_still_moving_at_the_end_fails():
    time, values = damped_step(tau=400e-9)
    with pytest.raises(WaveformError):
        cm_step_post.response(time, values, 0.05)


def write_record(path, rings, x2=0.0004):
    time, _ = damped_step()
    incm = np.where(time > cm_step_post.STEP_TIME, 0.65, 0.6)
    columns = [time, incm] + [damped_step(ring=ring)[1] for ring in rings]
    columns += [np.full(time.size, 0.007), np.full(time.size, x2)]
    names = ["time", "incm", *cm_step_post.OUTPUTS, *cm_step_post.DIFFERENTIAL]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


@pytest.mark.parametrize("rings", [(0.001, 0.003, 0.001, 0.001), (0.001, 0.001, 0.001, 0.003)])
def test_worst_output_counts(tmp_path, rings):
    path = tmp_path / "cm_step.dat"
    write_record(path, rings)
    worst = cm_step_post.figures(str(path))
    time, values = damped_step(ring=0.003)
    assert worst["overshoot_pct"] == pytest.approx(cm_step_post.response(time, values, 0.05)[0], rel=0.01)


@pytest.mark.parametrize("x2", [-0.8156, 0.8156])
def test_saturated_integrator_fails(tmp_path, x2):
    path = tmp_path / "cm_step.dat"
    write_record(path, (0.001, 0.001, 0.001, 0.001), x2=x2)
    with pytest.raises(WaveformError, match="x2dm0"):
        cm_step_post.figures(str(path))
