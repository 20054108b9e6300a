import numpy as np
import pytest

from model import spectrum

CLOCK = 128e6
COUNT = 2048
TONE_BIN = 17
TONE = TONE_BIN * CLOCK / COUNT


def record(amplitude=0.5, noise=0.0, harmonics=(), seed=7):
    n = np.arange(COUNT)
    values = amplitude * np.sin(2 * np.pi * TONE_BIN * n / COUNT + 0.3)
    for order, dbc in harmonics:
        values += amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * order * TONE_BIN * n / COUNT + 1.1)
    return values + noise * np.random.default_rng(seed).standard_normal(COUNT)


def test_tone_level_is_known():
    assert spectrum.analyse(record(0.5, 1e-5), TONE, CLOCK, 4e6)["tone_dbfs"] == pytest.approx(20 * np.log10(0.5),
                                                                                                 abs=0.01)


def test_white_noise_gives_the_expected_snr_and_band_levels():
    sigma = 1e-3
    runs = [spectrum.analyse(record(0.5, sigma, seed=seed), TONE, CLOCK, 4e6) for seed in range(16)]

    def mean_db(name, sign=1):
        return sign * 10 * np.log10(np.mean([10 ** (sign * figures[name] / 10) for figures in runs]))

    # bins 3 to 64, less the tone's lobe and the second and third harmonics' (fourth and fifth lie out of band)
    counted = 62 - 3 - 2 * 3
    tone_power = 0.5 ** 2 / 2
    per_bin = 2 * sigma ** 2 / COUNT
    assert -mean_db("snr_db", -1) == pytest.approx(10 * np.log10(counted * per_bin / tone_power), abs=0.4)
    for name in ("noise_0.2_0.5mhz_db", "noise_1.3_1.9mhz_db", "noise_3.1_3.9mhz_db"):
        assert mean_db(name) == pytest.approx(10 * np.log10(per_bin / tone_power), abs=1.0)


@pytest.mark.parametrize("h2, h3", [(-60, -80), (-80, -60)])
def test_harmonics_are_read_in_both_orders(h2, h3):
    figures = spectrum.analyse(record(0.5, 1e-7, [(2, h2), (3, h3)]), TONE, CLOCK, 4e6)
    assert figures["h2_dbc"] == pytest.approx(h2, abs=0.05)
    assert figures["h3_dbc"] == pytest.approx(h3, abs=0.05)
    distortion = 10 * np.log10(10 ** (h2 / 10) + 10 ** (h3 / 10))
    assert figures["sndr_db"] == pytest.approx(-distortion, abs=0.05)
    assert figures["snr_db"] > 100


def test_noise_in_one_band_only_shows_there():
    n = np.arange(COUNT)
    shaped = record(0.5, 1e-7) + 1e-4 * np.sin(2 * np.pi * 55 * n / COUNT)
    figures = spectrum.analyse(shaped, TONE, CLOCK, 4e6)
    assert figures["noise_3.1_3.9mhz_db"] > figures["noise_0.2_0.5mhz_db"] + 40


def test_band_edge_tone_is_accepted():
    n = np.arange(COUNT)
    edge = 0.5 * np.sin(2 * np.pi * 64 * n / COUNT) + 1e-6 * np.random.default_rng(1).standard_normal(COUNT)
    assert spectrum.analyse(edge, 4e6, CLOCK, 4e6)["tone_dbfs"] == pytest.approx(20 * np.log10(0.5), abs=0.01)


@pytest.mark.parametrize("values, tone", [
    (record(), TONE * 1.01),
    (record()[:40], TONE),
    (np.concatenate([record()[:-1], [np.nan]]), TONE),
    (record(), 5e6),
    (np.zeros(COUNT), TONE),
])
def test_bad_records_are_refused(values, tone):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(values, tone, CLOCK, 4e6)
