import numpy as np
import pytest

from model import ideal_loop, spectrum

CLOCK = 128e6
AMPLITUDE = 10 ** (-3 / 20)


def test_coefficients_for_half_a_clock_and_the_built_delay():
    half = ideal_loop.coefficients(0.5)
    assert half["c1"] == pytest.approx(8 / 3)
    assert half["k0"] == pytest.approx(0.875)
    assert half["b3"] == pytest.approx(1 + 0.875 - 0.1 * 8 / 3)
    assert ideal_loop.coefficients(0.56)["k0"] == pytest.approx(0.9968, abs=1e-4)


@pytest.mark.parametrize("tau", [0.56, 0.66])
def test_sampled_loop_filter_is_that_of_the_ntf(monkeypatch, tau):
    forced = [0, 1, 0, 0, 0, 0, 0, 0]
    seen = []

    def record_input(value, thresholds):
        seen.append(value)
        return forced[len(seen) - 1]

    monkeypatch.setattr(ideal_loop, "quantize", record_input)
    ideal_loop.Loop(**ideal_loop.coefficients(tau)).run(lambda t: 0.0, len(forced))
    # NTF = (1 - z^-1)^2 needs a loop filter of (2 z^-1 - z^-2) / (1 - z^-1)^2, negated
    assert np.allclose(seen, [0, 0, -2, -3, -4, -5, -6, -7], atol=1e-9)


def test_quantizer_levels_and_thresholds():
    thresholds = ideal_loop.nominal_thresholds()
    assert ideal_loop.quantize(-5.0, thresholds) == -1
    assert ideal_loop.quantize(0.01, thresholds) == pytest.approx(1 / 7)
    assert ideal_loop.quantize(-0.01, thresholds) == pytest.approx(-1 / 7)
    assert ideal_loop.quantize(0.6, thresholds) == pytest.approx(5 / 7)


def test_ideal_loop_against_the_closed_form_and_a_sampled_reference():
    clocks, tone_bin = 8192, 67
    tone = tone_bin * CLOCK / clocks
    loop = ideal_loop.Loop(**ideal_loop.coefficients(0.56))
    levels, peak1, peak2 = loop.run(ideal_loop.sine(AMPLITUDE, tone, CLOCK), clocks + 64)
    sqnr = spectrum.analyse(levels[64:], tone, CLOCK, 4e6)["snr_db"]

    # second-order shaping of a uniform error of one 2/7 step over an oversampling ratio of 16
    closed = 10 * np.log10(AMPLITUDE ** 2 / 2 / ((2 / 7) ** 2 / 12 * np.pi ** 4 / 5 / 16 ** 5))
    assert sqnr == pytest.approx(closed, abs=1.5)

    previous = [0.0, 0.0]
    sampled = []
    for n in range(clocks + 64):
        wanted = AMPLITUDE * np.sin(2 * np.pi * tone / CLOCK * n) - 2 * previous[0] + previous[1]
        level = ideal_loop.quantize(wanted, ideal_loop.nominal_thresholds())
        previous = [level - wanted, previous[0]]
        sampled.append(level)
    reference = spectrum.analyse(np.array(sampled[64:]), tone, CLOCK, 4e6)["snr_db"]
    assert sqnr == pytest.approx(reference, abs=1.5)
    assert 0.2 < peak1 < 0.35 and 0.08 < peak2 < 0.2


def test_front_end_pole_delays_the_decision():
    quick = ideal_loop.Loop(**ideal_loop.coefficients(0.56))
    slow = ideal_loop.Loop(**ideal_loop.coefficients(0.56), pole=0.3)
    stimulus = ideal_loop.sine(AMPLITUDE, 2e6, CLOCK)
    assert not np.array_equal(quick.run(stimulus, 200)[0], slow.run(stimulus, 200)[0])


def test_delay_outside_one_clock_is_refused():
    with pytest.raises(ValueError):
        ideal_loop.Loop(tau=1.2).run(lambda t: 0.0, 4)
