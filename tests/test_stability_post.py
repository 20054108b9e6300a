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


@pytest.mark.parametrize("rate, verdict", [(-2e7, "decays"), (2e7, "grows"), (-1e6, "decays"), (1e6, "grows")])
def test_opened_network_verdicts(rate, verdict):
    time = np.linspace(0, 1e-6, 5001)
    response = np.where(time > stability_post.KICK, 1e-6 * np.exp(rate * (time - 5e-9)), 0.0) + 0.5
    assert stability_post.opened_network(time, response, "open0", "case")[0] == verdict


def test_slow_ringing_is_undecided():
    time = np.linspace(0, 1e-6, 5001)
    ringing = 1e-6 * np.cos(2 * np.pi * 3e6 * (time - 5e-9)) * np.exp(-2e5 * (time - 5e-9))
    response = np.where(time > stability_post.KICK, ringing, 0.0) + 0.5
    assert stability_post.opened_network(time, response, "open0", "case")[0] == "undecided"


def test_worst_crossing_takes_the_least_margin():
    frequency = np.logspace(4, 9, 501)
    corners = np.log10([1e4, 3e6, 1e7, 3e7, 5e7, 1e8, 1e9])
    db = np.interp(np.log10(frequency), corners, [20, 0, -6, 0, 6, 0, -20])
    degrees = np.interp(np.log10(frequency), corners, [-90, -90, -110, -120, -140, -150, -170])
    loop = 10 ** (db / 20) * np.exp(1j * np.radians(degrees))
    ugf, margin = stability_post.worst_crossing(frequency, loop)
    assert ugf == pytest.approx(1e8, rel=0.02)
    assert margin == pytest.approx(30, abs=0.5)
    assert stability_post.worst_crossing(frequency, 0.5 * loop / np.abs(loop)) is None


def test_opened_network_without_answer_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(WaveformError):
        stability_post.opened_network(time, np.full(time.size, 0.5), "open0", "case")


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def write_bench(folder, second, rate=-2e7, x2=0.4):
    """Differential loops with 90 deg, common-mode loops with a second pole at second[code]."""
    time = np.linspace(0, 1e-6, 5001)
    kick = np.where(time > stability_post.KICK, 1e-6 * np.exp(rate * (time - 5e-9)), 0.0) + 0.6
    for code in stability_post.CODES:
        write_table(folder / f"op{code}.dat", ["v-sweep", "x1d", "x2d"], [[0.6], [7.1], [x2]])
        frequency, loop = one_pole_loop()
        write_table(folder / f"dm{code}.dat", ["frequency", f"dm{code}_re", f"dm{code}_im"],
                    [frequency, loop.real, loop.imag])
        frequency, loop = one_pole_loop(gain=1e3, pole=1e5, second=second[code])
        for name in ("cm", "cj"):
            write_table(folder / f"{name}{code}.dat", ["frequency", f"{name}{code}_re", f"{name}{code}_im"],
                        [frequency, loop.real, loop.imag])
        write_table(folder / f"open{code}.dat", ["time", f"open{code}"], [time, kick])


@pytest.mark.parametrize("second", [{"0": 1e8, "7": 1e9}, {"0": 1e9, "7": 1e8}])
def test_common_mode_margin_is_the_worst_code(tmp_path, second):
    write_bench(tmp_path, second)
    lines, result, faults = stability_post.figures(str(tmp_path))
    assert faults == []
    assert result["pm_cm_deg"] == pytest.approx(52, abs=1)
    assert result["pm_diff_deg"] == pytest.approx(90, abs=1)


def test_growing_opened_network_prints_no_margin(tmp_path, capsys):
    write_bench(tmp_path, {"0": 1e9, "7": 1e9}, rate=2e7)
    assert stability_post.main(["--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "pm_cm_deg" not in captured.out
    assert "right-half-plane pole" in captured.err


def test_missing_opened_network_fails(tmp_path):
    write_bench(tmp_path, {"0": 1e9, "7": 1e9})
    (tmp_path / "open7.dat").unlink()
    assert stability_post.main(["--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("x2", [-815.6, 815.6])
def test_saturated_integrator_fails(tmp_path, x2):
    write_bench(tmp_path, {"0": 1e9, "7": 1e9}, x2=x2)
    with pytest.raises(WaveformError, match="x2d"):
        stability_post.figures(str(tmp_path))
