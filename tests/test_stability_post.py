import numpy as np
import pytest

from model import stability_post
from model.waveform import WaveformError


def one_pole_loop(gain=100.0, pole=1e6, second=None):
    frequency = np.logspace(4, 10, 601)
    s = 2j * np.pi * frequency
    loop = gain / (1 + s / (2 * np.pi * pole))
    if second:
        loop = loop / (1 + s / (2 * np.pi * second))
    return frequency, loop


def test_one_pole_margin_is_ninety():
    frequency, loop = one_pole_loop()
    ugf, margin = stability_post.crossover(frequency, loop)
    assert ugf == pytest.approx(100e6, rel=0.01)
    assert margin == pytest.approx(90, abs=1)


def test_second_pole_at_crossover_leaves_45():
    frequency, loop = one_pole_loop(gain=1e3, pole=1e5, second=1e8)
    assert stability_post.crossover(frequency, loop)[1] == pytest.approx(52, abs=1)


def test_no_crossing_gives_none():
    frequency, loop = one_pole_loop(gain=0.5)
    assert stability_post.crossover(frequency, loop) is None


def test_loop_through_minus_one_is_counted():
    frequency = np.logspace(6, 9, 301)
    phase = np.linspace(0, -2 * np.pi, frequency.size)
    assert stability_post.encirclements(3 * np.exp(1j * phase)) == 1
    assert stability_post.encirclements(0.5 * np.exp(1j * phase)) == 0


@pytest.mark.parametrize("rate, verdict", [(-2e7, "decays"), (2e7, "grows"), (-1e6, "undecided")])
def test_opened_network_verdicts(rate, verdict):
    time = np.linspace(0, 1e-6, 5001)
    response = np.where(time > stability_post.KICK, 1e-6 * np.exp(rate * (time - 5e-9)), 0.0) + 0.5
    assert stability_post.opened_network(time, response, "open0", "case")[0] == verdict


def test_opened_network_without_answer_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(WaveformError):
        stability_post.opened_network(time, np.full(time.size, 0.5), "open0", "case")
