import numpy as np
import pytest

from model import loop_post
from model.waveform import WaveformError, average, peak, tone_amplitude

PERIOD = 1 / loop_post.CLOCK
STEPS = 32


QUIET_PINS = {"vdd": (1.2, 0.0), "vddd": (1.2, 0.0), "refp": (0.85, 0.0), "refn": (0.35, 0.0), "ibias": (0.5, 0.0),
              "clk": (0.6, 0.0)}


def synthetic(tone=1e6, amplitude=0.354, x1=(0.1, -0.05), square=True, vddd=1.2, currents=QUIET_PINS,
              record=loop_post.RECORD):
    """Waveforms of an ideal modulator record: a sine at the pins and a square wave out of the DAC."""
    clocks = loop_post.SETTLE + record + 2
    time = np.arange(clocks * STEPS + 1) * PERIOD / STEPS
    sine = amplitude * np.sin(2 * np.pi * tone * time)
    clock_index = np.floor(time / PERIOD - 0.5).astype(int)
    cycle_clocks = int(round(1 / (tone * PERIOD)))
    high = (clock_index % cycle_clocks) < cycle_clocks // 2
    vectors = {"time": time, "inp": 0.6 + sine / 2, "inn": 0.6 - sine / 2, "vddd": np.full_like(time, vddd)}
    for k in range(7):
        vectors[f"dout{k}"] = np.where(high, vddd, 0.0) if square else np.full_like(time, vddd * (k < 4))
    positive, negative = x1
    bump = np.where(time % (4 * PERIOD) < 2 * PERIOD, positive, negative)
    vectors["x1p"] = 0.6 + bump / 2
    vectors["x1n"] = 0.6 - bump / 2
    vectors["x2p"] = 0.6 + bump / 4
    vectors["x2n"] = 0.6 - bump / 4
    for pin, (volts, amps) in currents.items():
        vectors[f"v_{pin}"] = np.full_like(time, volts)
        vectors[f"i_{pin}"] = np.full_like(time, amps)
    return vectors


def test_square_wave_fundamental_is_known():
    result = loop_post.figures(synthetic(), 1e6)
    samples_per_cycle = 128
    expected = 0.5 * (4 / samples_per_cycle) / np.sin(np.pi / samples_per_cycle)
    assert result["output_peak_v"] == pytest.approx(expected, rel=1e-3)
    assert result["input_peak_v"] == pytest.approx(0.354, rel=1e-3)
    assert result["tone_error_db"] == pytest.approx(20 * np.log10(expected / 0.354), abs=0.01)


def test_tone_error_counts_gain_and_loss_alike():
    expected = 0.5 * (4 / 128) / np.sin(np.pi / 128)
    loss = loop_post.figures(synthetic(amplitude=0.8), 1e6)
    gain = loop_post.figures(synthetic(amplitude=0.3), 1e6)
    assert loss["tone_error_db"] == pytest.approx(20 * np.log10(0.8 / expected), abs=0.01)
    assert gain["tone_error_db"] == pytest.approx(20 * np.log10(expected / 0.3), abs=0.01)


def test_band_edge_tone():
    result = loop_post.figures(synthetic(tone=4e6), 4e6)
    expected = 0.5 * (4 / 32) / np.sin(np.pi / 32)
    assert result["output_peak_v"] == pytest.approx(expected, rel=1e-3)


def test_swing_takes_the_larger_side_in_both_orders():
    first = loop_post.figures(synthetic(x1=(0.3, -0.1)), 1e6)
    second = loop_post.figures(synthetic(x1=(0.1, -0.3)), 1e6)
    assert first["int1_swing_fs"] == pytest.approx(0.6)
    assert second["int1_swing_fs"] == pytest.approx(0.6)
    assert first["int2_swing_fs"] == pytest.approx(0.3)


def test_power_counts_every_pin_with_its_sign():
    currents = {"vdd": (1.2, 2e-3), "vddd": (1.2, 0.5e-3), "refp": (0.85, 0.2e-3),
                "refn": (0.35, -0.1e-3), "ibias": (0.5, 1e-5), "clk": (0.6, 0.3e-3)}
    result = loop_post.figures(synthetic(currents=currents), 1e6)
    expected = 1.2 * 2 + 1.2 * 0.5 + 0.85 * 0.2 - 0.35 * 0.1 + 0.5 * 0.01 + 0.6 * 0.3
    assert result["power_mw"] == pytest.approx(expected, rel=1e-9)


def test_dac_levels_follow_the_ones_count():
    vectors = synthetic(square=False)
    levels = loop_post.dac_levels(vectors["time"], [vectors[f"dout{k}"] for k in range(7)],
                                  0.0, 10, threshold=0.6)
    assert np.allclose(levels, 0.5 * (2 * 4 - 7) / 7)


def test_tone_amplitude_rejects_other_bins():
    n = np.arange(256)
    samples = 0.25 * np.cos(2 * np.pi * 2 * n / 256) + 0.1 * np.sin(2 * np.pi * 5 * n / 256)
    assert tone_amplitude(samples, 2) == pytest.approx(0.25)
    assert tone_amplitude(samples, 5) == pytest.approx(0.1)


def test_peak_and_average_helpers():
    time = np.linspace(0, 1, 11)
    values = np.array([0, 1, -3, 2, 0, 0, 0, 0, 0, 0, 0], dtype=float)
    assert peak(time, values, 0, 1) == 3
    assert average(time, np.full(11, 2.0), 0.05, 0.95) == pytest.approx(2.0)


def test_incoherent_tone_is_refused():
    with pytest.raises(WaveformError):
        loop_post.figures(synthetic(), 1.1e6)


def test_short_record_is_refused():
    vectors = synthetic()
    cut = vectors["time"] < 200 * PERIOD
    with pytest.raises(WaveformError, match="does not cover"):
        loop_post.figures({name: value[cut] for name, value in vectors.items()}, 1e6)


@pytest.mark.parametrize("name", ["dout3", "i_refn", "i_clk"])
def test_missing_vector_is_refused(name):
    vectors = synthetic()
    del vectors[name]
    with pytest.raises(WaveformError, match=name):
        loop_post.figures(vectors, 1e6)


@pytest.mark.parametrize("case", ["garbled_loop.dat", "short_row_loop.dat", "absent_loop.dat"])
def test_bad_files_exit_nonzero(case, capsys):
    status = loop_post.main(["--tone", "1e6", "--data", f"tests/cases/{case}"])
    assert status == 1
    assert "loop_post:" in capsys.readouterr().err


def test_missing_folder_is_an_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        loop_post.main(["--tone", "1e6"])
    assert stop.value.code != 0


def test_written_file_round_trip(tmp_path, capsys):
    vectors = synthetic()
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    path = tmp_path / "loop.dat"
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.12e")
    assert loop_post.main(["--tone", "1e6", "--data", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["input_peak_v"]) == pytest.approx(0.354, rel=1e-3)


def test_coherent_tone_on_whole_and_prime_bins():
    assert loop_post.coherent_tone(1e6, 256) == 1e6
    assert loop_post.coherent_tone(4e6, 256) == 4e6
    assert loop_post.coherent_tone(1e6, 2048, prime=True) == pytest.approx(17 * 128e6 / 2048)
    assert loop_post.coherent_tone(1e6, 16384, prime=True) == pytest.approx(127 * 128e6 / 16384)
    with pytest.raises(WaveformError):
        loop_post.coherent_tone(1e3, 256)


def test_record_spectrum_of_a_square_wave():
    tone = 128e6 / 256
    result = loop_post.record_figures(synthetic(tone=tone, record=2048), tone, 2048)
    # a sampled square wave of +-1 at 256 clocks a cycle: harmonics fall as sin(pi/256)/sin(k pi/256)
    assert result["tone_dbfs"] == pytest.approx(20 * np.log10(4 / 256 / np.sin(np.pi / 256)), abs=0.01)
    assert result["h3_dbc"] == pytest.approx(20 * np.log10(np.sin(np.pi / 256) / np.sin(3 * np.pi / 256)),
                                             abs=0.05)
    assert result["h2_dbc"] < -100
    assert result["sndr_db"] < result["snr_db"]


def test_startup_settling_of_power_and_swing():
    record = 1024
    vectors = synthetic(record=record - loop_post.SETTLE - 2)
    time = vectors["time"]
    # power settles as exp(-(t - 1 us) / 0.5 us) after the ramp: 1 % is reached 2.3 us after it
    vectors["i_vdd"] = 1e-3 * (1 + np.where(time > 1e-6, np.exp(-(time - 1e-6) / 0.5e-6), 1.0))
    vectors["v_vdd"] = np.full_like(time, 1.2)
    wide = (time > 1.5e-6) & (time < 2.5e-6)
    vectors["x2p"] = np.where(wide, 0.9, vectors["x2p"])
    result = loop_post.startup_figures(vectors, 1e6, record)
    window = 16 / loop_post.CLOCK * 1e6
    assert result["power_settle_us"] == pytest.approx(0.5 * np.log(100), abs=window)
    assert result["swing_settle_us"] == pytest.approx(1.5, abs=0.01)
    assert result["final_power_mw"] == pytest.approx(1.2, rel=1e-3)


def test_startup_record_starting_after_zero():
    record = 1024
    vectors = synthetic(record=record - loop_post.SETTLE - 2)
    vectors["time"] = vectors["time"] + 5e-13
    result = loop_post.startup_figures(vectors, 1e6, record)
    assert result["power_settle_us"] == 0.0


def test_startup_needs_a_long_enough_run():
    with pytest.raises(WaveformError, match="too little"):
        loop_post.startup_figures(synthetic(), 1e6, 300)
