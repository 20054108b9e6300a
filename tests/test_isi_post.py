import numpy as np
import pytest

from model import isi_post
from model.waveform import WaveformError

PERIOD = isi_post.PERIOD
STEP = 2e-12
UNIT_CURRENT = 17.9e-6
RAMP = 100e-12


def ramp(time, start, length):
    return np.clip((time - start) / length, 0.0, 1.0)


def synthetic(rise_delay=300e-12, fall_delay=300e-12, codes=isi_post.CODES, vddd=1.2, offset=2e-6):
    """Clock, register outputs and DAC current of an ideal DAC whose units turn on and off with given delays."""
    clocks = len(codes) + 1
    time = np.arange(0, clocks * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    clock = vddd * (ramp(phase, 0, 50e-12) - ramp(phase, PERIOD / 2, 50e-12))
    vectors = {"time": time, "clk": clock, "vddd": np.full_like(time, vddd)}
    current = np.full_like(time, offset)
    for unit in range(isi_post.UNITS):
        bit = np.zeros_like(time)
        share = np.full_like(time, -UNIT_CURRENT if codes[0] <= unit else UNIT_CURRENT)
        level = codes[0] > unit
        bit += vddd * level
        for clock_index, code in enumerate(codes[1:], start=1):
            high = code > unit
            if high == level:
                continue
            edge = clock_index * PERIOD + PERIOD / 2 + 25e-12
            sign = 1 if high else -1
            bit += sign * vddd * ramp(time, edge + 250e-12, 50e-12)
            delay = rise_delay if high else fall_delay
            share += sign * 2 * UNIT_CURRENT * ramp(time, edge + delay - RAMP / 2, RAMP)
            level = high
        vectors[f"d{unit}"] = bit
        current += share
    vectors["idiff"] = current
    return vectors


def test_matched_edges_leave_no_transition_term():
    result = isi_post.figures(synthetic())
    assert result["isi_pct"] == pytest.approx(0, abs=2e-4)
    assert result["unit_fc"] == pytest.approx(1e15 * 2 * UNIT_CURRENT * PERIOD, rel=1e-4)
    assert result["delay_rise_ps"] == pytest.approx(300, abs=0.5)
    assert result["delay_fall_ps"] == pytest.approx(300, abs=0.5)


def test_late_falling_unit_is_known():
    result = isi_post.figures(synthetic(rise_delay=300e-12, fall_delay=320e-12))
    expected = 100 * 20e-12 / (2 * PERIOD)
    assert result["isi_pct"] == pytest.approx(expected, rel=1e-3)
    assert result["isi_signed_pct"] == pytest.approx(expected, rel=1e-3)
    assert result["residual_pct"] < 1e-3
    assert result["delay_fall_ps"] - result["delay_rise_ps"] == pytest.approx(20, abs=0.5)


def test_late_rising_unit_changes_the_sign():
    result = isi_post.figures(synthetic(rise_delay=330e-12, fall_delay=300e-12))
    assert result["isi_signed_pct"] == pytest.approx(-100 * 30e-12 / (2 * PERIOD), rel=1e-3)


def test_fit_recovers_known_coefficients():
    codes = np.array(isi_post.CODES, dtype=float)
    steps = np.abs(np.diff(codes))
    charges = 0.3 * codes[:-1] + 0.7 * codes[1:] - 0.2 + 0.004 * steps
    (a, b, c, eps), residual = isi_post.fit(charges, codes)
    assert (a, b, c, eps) == pytest.approx((0.3, 0.7, -0.2, 0.004), abs=1e-9)
    assert np.max(np.abs(residual)) < 1e-9


def test_constant_steps_cannot_be_fitted():
    codes = np.array([0, 1, 2, 3, 4, 5, 6, 7], dtype=float)
    with pytest.raises(WaveformError, match="separate"):
        isi_post.fit(np.ones(7), codes)


def test_register_that_misses_a_code_is_refused():
    vectors = synthetic()
    late = vectors["time"] > 20 * PERIOD
    vectors["d6"] = np.where(late, 0.0, vectors["d6"])
    with pytest.raises(WaveformError, match="clock"):
        isi_post.figures(vectors)


def test_short_record_is_refused():
    vectors = {name: values[: len(values) // 2] for name, values in synthetic().items()}
    with pytest.raises(WaveformError, match="rising clock edges"):
        isi_post.figures(vectors)


def test_missing_vector_is_refused():
    vectors = synthetic()
    del vectors["idiff"]
    with pytest.raises(WaveformError, match="idiff"):
        isi_post.figures(vectors)


def test_garbled_and_missing_files_exit_nonzero(tmp_path, capsys):
    assert isi_post.main(["--data", "tests/cases/garbled_isi.dat"]) == 1
    assert isi_post.main(["--data", str(tmp_path / "absent.dat")]) == 1
    assert "isi_pct" not in capsys.readouterr().out


def test_sources_follow_the_codes():
    text = isi_post.sources(codes=(3, 4, 2))
    lines = text.replace("\n+ ", " ").splitlines()
    assert lines[3] == "vq3 q3s 0 pwl(0 0 {e(1)} 0 {e(1)+tr} {vddd} {e(2)} {vddd} {e(2)+tr} 0)"
    assert lines[1] == "vq1 q1s 0 pwl(0 {vddd})"
    assert len(lines) == isi_post.UNITS


def test_deck_carries_the_sources_of_the_code_list():
    deck = open("benches/dac_isi.sp").read()
    assert isi_post.sources() in deck
