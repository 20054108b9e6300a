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
