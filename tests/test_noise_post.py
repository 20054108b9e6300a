import numpy as np
import pytest

from model import noise_post
from model.spice_raw import read_ascii_raw
from model.waveform import WaveformError

BOLTZMANN = 1.380649e-23


def write_raw(path, vectors, points):
    names = list(vectors)
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def resistor_case(gain=3.0, resistance=4e3, temperature=358.15):
    """A lone resistor's thermal noise behind a gain, with two named generators."""
    frequency = np.logspace(3, np.log10(4.2e6), 200)
    density = np.sqrt(4 * BOLTZMANN * temperature * resistance) * np.ones_like(frequency)
    flicker = 20e-9 * np.sqrt(1e3 / frequency)
    total = np.sqrt(density ** 2 + flicker ** 2)
    return {
        "frequency": frequency,
        "inoise_spectrum": total,
        "onoise_spectrum": gain * total,
        "onoise_r.xint1.xnetwork.xrinp.xr1.r1": gain * density,
        "onoise_n.xdac.xarray.xm1.nsg13_lv_pmos": gain * flicker,
        "onoise_n.xdac.xarray.xm1.nsg13_lv_pmos_flicker": gain * flicker,
    }


def test_thermal_noise_average_is_known(tmp_path):
    vectors = resistor_case()
    write_raw(tmp_path / "noise.raw", vectors, len(vectors["frequency"]))
    result = noise_post.figures(read_ascii_raw(tmp_path / "noise.raw"))
    thermal = 4 * BOLTZMANN * 358.15 * 4e3
    flicker = (20e-9) ** 2 * 1e3 * np.log(4e6 / 1e3) / (4e6 - 1e3)
    assert result["vn_network_nv"] == pytest.approx(1e9 * np.sqrt(thermal), rel=1e-3)
    assert result["vn_dac_nv"] == pytest.approx(1e9 * np.sqrt(flicker), rel=2e-3)
    assert result["vn_avg_nv"] == pytest.approx(1e9 * np.sqrt(thermal + flicker), rel=2e-3)
    assert result["vn_opamp1_nv"] == 0


def test_device_total_is_not_added_to_its_parts(tmp_path):
    vectors = resistor_case()
    write_raw(tmp_path / "noise.raw", vectors, len(vectors["frequency"]))
    result = noise_post.figures(read_ascii_raw(tmp_path / "noise.raw"))
    assert result["vn_dac_nv"] < 0.5 * result["vn_network_nv"]


def test_band_average_of_a_ramp():
    frequency = np.linspace(0, 5e6, 501)
    assert noise_post.band_average(frequency, frequency) == pytest.approx((1e3 + 4e6) / 2)


def test_short_sweep_is_refused():
    with pytest.raises(WaveformError, match="does not cover"):
        noise_post.band_average(np.linspace(1e3, 1e6, 10), np.ones(10))


def test_parts_that_miss_the_total_are_refused(tmp_path):
    vectors = resistor_case()
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 2
    write_raw(tmp_path / "noise.raw", vectors, len(vectors["frequency"]))
    with pytest.raises(WaveformError, match="add to"):
        noise_post.figures(read_ascii_raw(tmp_path / "noise.raw"))


def test_run_without_generators_is_refused(tmp_path):
    vectors = {name: value for name, value in resistor_case().items() if name in
               ("frequency", "inoise_spectrum", "onoise_spectrum")}
    write_raw(tmp_path / "noise.raw", vectors, len(vectors["frequency"]))
    with pytest.raises(WaveformError, match="generators"):
        noise_post.figures(read_ascii_raw(tmp_path / "noise.raw"))


def test_garbled_and_missing_files_exit_nonzero(tmp_path, capsys):
    vectors = resistor_case()
    path = tmp_path / "noise.raw"
    write_raw(path, vectors, len(vectors["frequency"]))
    text = path.read_text().replace("e+03", "e+0x", 1)
    path.write_text(text)
    assert noise_post.main(["--data", str(path)]) == 1
    assert noise_post.main(["--data", str(tmp_path / "absent.raw")]) == 1
    assert noise_post.main(["--data", "tests/cases/garbled_loop.dat"]) == 1
    assert capsys.readouterr().err.count("noise_post:") == 3
