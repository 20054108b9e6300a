"""Spectrum figures of a modulator record: SNDR, SNR, harmonics and the noise by band."""
import numpy as np

LOBE = 1
DC_BINS = 3
HARMONICS = range(2, 6)
BANDS_MHZ = ((0.2, 0.5), (1.3, 1.9), (3.1, 3.9))


class SpectrumError(Exception):
    pass


def power_spectrum(record):
    """One-sided power per bin with a Hann window, scaled so that a tone's lobe sums to A^2/2."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 64:
        raise SpectrumError(f"a record of {record.size} samples is too short for a spectrum")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds a value that is not a number")
    count = len(record)
    window = np.hanning(count + 1)[:count]
    spectrum = np.fft.rfft((record - record.mean()) * window)
    return 2 * np.abs(spectrum) ** 2 / (count * np.sum(window ** 2))


def _alias(bin_index, count):
    folded = bin_index % count
    return min(folded, count - folded)


def analyse(record, tone_hz, clock_hz, band_hz, bands_mhz=BANDS_MHZ):
    """Figures of a coherent record: the tone must sit on a whole bin."""
    count = len(record)
    cycles = tone_hz * count / clock_hz
    if abs(cycles - round(cycles)) > 1e-6:
        raise SpectrumError(f"{tone_hz:g} Hz is not coherent with {count} samples at {clock_hz:g} Hz")
    tone_bin = int(round(cycles))
    last = int(np.floor(band_hz * count / clock_hz))
    if tone_bin <= DC_BINS + LOBE or tone_bin > last:
        raise SpectrumError(f"the tone at bin {tone_bin} is not inside the band (bins {DC_BINS} to {last})")

    power = power_spectrum(record)
    in_band = np.zeros(len(power), dtype=bool)
    in_band[DC_BINS:last + 1] = True

    def lobe(center):
        return [k for k in range(center - LOBE, center + LOBE + 1) if 0 <= k < len(power)]

    tone_bins = lobe(tone_bin)
    tone = power[tone_bins].sum()
    noise_mask = in_band.copy()
    noise_mask[tone_bins] = False

    harmonic = {}
    for order in HARMONICS:
        center = _alias(order * tone_bin, count)
        bins = [k for k in lobe(center) if in_band[k] and noise_mask[k]]
        harmonic[order] = power[bins].sum() if bins else 0.0
        noise_mask[bins] = False

    noise = power[noise_mask].sum()
    distortion = sum(harmonic.values())
    if tone <= 0 or noise <= 0:
        raise SpectrumError("no tone or no noise in the band")

    figures = {
        "tone_dbfs": 10 * np.log10(2 * tone),
        "sndr_db": 10 * np.log10(tone / (noise + distortion)),
        "snr_db": 10 * np.log10(tone / noise),
        "h2_dbc": 10 * np.log10(max(harmonic[2], 1e-30) / tone),
        "h3_dbc": 10 * np.log10(max(harmonic[3], 1e-30) / tone),
    }
    resolution = clock_hz / count
    for low, high in bands_mhz:
        bins = np.arange(len(power))
        chosen = noise_mask & (bins * resolution >= low * 1e6) & (bins * resolution <= high * 1e6)
        if not chosen.any():
            raise SpectrumError(f"no noise bin between {low} and {high} MHz")
        figures[f"noise_{low:g}_{high:g}mhz_db"] = 10 * np.log10(power[chosen].mean() / tone)
    return figures
