import os

import pytest

from model import loop_bench


def test_printed_takes_the_last_value():
    output = "trim_code = 2\nsomething else\ntrim_code = 5\n"
    assert loop_bench.printed(output, "trim_code") == 5


@pytest.mark.parametrize("output", ["", "trim_code = \n", "trim_code = x3\n", "other_code = 4\n"])
def test_printed_refuses_missing_or_garbled(output):
    with pytest.raises(loop_bench.BenchError):
        loop_bench.printed(output, "trim_code")


def test_deck_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(loop_bench.BenchError, match="SIGNOFF_HEADER"):
        loop_bench.deck("title", {}, [])


def test_deck_orders_header_netlist_params_and_levels(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    lines = loop_bench.deck("title", {"fin": 1e6, "trimcode": 3}, ["spice/sokmod.spice"]).splitlines()
    assert lines[:5] == ["title", ".include /run/header.spice", ".include /run/cells.spice",
                         ".param fin=1000000.0", ".param trimcode=3"]
    assert lines[5].endswith("spice/sokmod.spice") and lines[-1] == ".end"


def test_main_without_signoff_exits_nonzero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loop_bench.main(["--tone", "1e6"]) == 1
    assert "loop_bench:" in capsys.readouterr().err


@pytest.mark.parametrize("case, failed", [("op_found_by_source_stepping.log", False),
                                          ("op_transient.log", True)])
def test_operating_point_failure_fails_the_bench(tmp_path, monkeypatch, case, failed):
    log = open(f"tests/cases/{case}").read()
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\ncat <<'END'\n{log}END\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    if failed:
        with pytest.raises(loop_bench.BenchError, match="(?i)source stepping failed"):
            loop_bench.simulate(tmp_path, "loop", "title\n.end\n")
    else:
        assert "Source stepping completed" in loop_bench.simulate(tmp_path, "loop", "title\n.end\n")


def test_transient_block_runs_the_record_and_writes_every_probe():
    lines = loop_bench.transient(2048).splitlines()
    assert lines[3] == f"tran 100p {(32 + 2048) / 128e6 + 5e-9:.6g}"
    columns = lines[-2].split()
    assert columns[:2] == ["wrdata", "loop.dat"]
    assert {"i_clk", "v_clk", "dout6", "x2n"} <= set(columns)


def test_startup_run_starts_from_zero_without_settling_clocks():
    lines = loop_bench.transient(1024, from_zero=True).splitlines()
    assert lines[3] == f"tran 100p {1024 / 128e6 + 5e-9:.6g} 0 100p uic"
