import pytest

from model import startup_bench

CASES = startup_bench.ROOT / "tests" / "cases"


def test_known_figure_from_a_deck_log():
    output = (CASES / "startup_deck.log").read_text()
    assert startup_bench.settle_time(output, "dac") == pytest.approx(2.412)


@pytest.mark.parametrize("order", [("dac", "opamp1", "qpre"), ("qpre", "opamp1", "dac")])
def test_largest_in_either_order(order):
    values = {"dac": 0.8, "opamp1": 3.1, "qpre": 1.5}
    assert startup_bench.largest({name: values[name] for name in order}) == 3.1


@pytest.mark.parametrize("output", ["", "settle_us = \n", "settle_us = 2.1us\n", "settle_us = nan\n",
                                    "settle_us = -1\n", "startup settle_us = 3\n"])
def test_missing_or_garbled_figure_fails(output):
    with pytest.raises(startup_bench.StartupError):
        startup_bench.settle_time(output, "dac")


def test_no_decks_no_figure():
    with pytest.raises(startup_bench.StartupError):
        startup_bench.largest({})


def test_includes_follow_the_title_and_root_is_replaced(tmp_path):
    body = "dac start-up\n.include $ROOT/spice/dac.spice\nvdd vdd 0 1.2\n.end\n"
    lines = startup_bench.deck_text(body, "/run/header.spice", "/run/cells.spice", tmp_path).splitlines()
    assert lines[:4] == ["dac start-up", ".include /run/header.spice", ".include /run/cells.spice",
                         f".include {tmp_path}/spice/dac.spice"]


def test_deck_without_title_fails():
    with pytest.raises(startup_bench.StartupError):
        startup_bench.deck_text(".include x\n.end\n", "h", "n", "/r")


def test_main_without_signoff_exits_nonzero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup_bench.main([]) == 1
    assert "startup_bench:" in capsys.readouterr().err
