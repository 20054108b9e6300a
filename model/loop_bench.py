"""Whole-modulator bench at one corner: the trim search, the transient and its figures."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from model import loop_post
from model.waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("integrator1", "integrator2", "quantizer", "dac", "sokmod")
FAILURE = re.compile(r"^\s*(error|.*simulation interrupted|.*timestep too small|.*aborted)", re.IGNORECASE)
# every operating-point method failed when these appear; ngspice then goes on from a transient op
NO_OPERATING_POINT = re.compile(r"source stepping failed|transient op started", re.IGNORECASE)
PROBES = {
    "x1p": "v(xdut.x1p)", "x1n": "v(xdut.x1n)", "x2p": "v(xdut.x2p)", "x2n": "v(xdut.x2n)",
    "v_vdd": "v(vdd)", "i_vdd": "-i(vvdd)", "v_vddd": "v(vddd)", "i_vddd": "-i(vvddd)",
    "v_refp": "v(refp)", "i_refp": "-i(vrefp)", "v_refn": "v(refn)", "i_refn": "-i(vrefn)",
    "v_ibias": "v(ibias)", "i_ibias": "0 * v(ibias) + 10u", "v_clk": "v(clk_s)", "i_clk": "-i(vclk)",
}


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run through signoff")
    return value


def deck(title, params, includes):
    lines = [title, f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [f".include {ROOT / path}" for path in includes]
    return "\n".join(lines + [".end", ""])


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    output = (folder / f"{name}.log").read_text(errors="replace")
    failed = [line for line in output.splitlines() if FAILURE.match(line) or NO_OPERATING_POINT.search(line)]
    if status != 0 or failed:
        reason = failed[0].strip() if failed else f"exit status {status}"
        raise BenchError(f"{name}: ngspice failed ({reason}); see {folder / name}.log")
    return output


def printed(output, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
    if not found:
        raise BenchError(f"{name} was not printed")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"{name} = {found[-1]} is not a number") from None


def transient(clocks, from_zero=False):
    """Control block of the loop deck: the run, then the vectors that the post script reads."""
    settle = 0 if from_zero else loop_post.SETTLE
    stop = (settle + clocks) / loop_post.CLOCK + 5e-9
    saves = ["v(inp)", "v(inn)", "v(clk_s)", "v(vdd)", "v(vddd)", "v(refp)", "v(refn)", "v(ibias)"]
    saves += [f"v(dout{k})" for k in range(7)]
    saves += [f"v(xdut.{node})" for node in ("x1p", "x1n", "x2p", "x2n")]
    saves += ["i(vvdd)", "i(vvddd)", "i(vrefp)", "i(vrefn)", "i(vclk)"]
    lines = [".save " + " ".join(saves), ".options method=gear reltol=1e-3 klu rshunt=1e12", ".control",
             f"tran 100p {stop:.6g}" + (" 0 100p uic" if from_zero else "")]
    lines += [f"let {name} = {expression}" for name, expression in PROBES.items()]
    columns = ["inp", "inn", "vddd"] + [f"dout{k}" for k in range(7)] + list(PROBES)
    lines += ["set wr_singlescale", "set wr_vecnames", "wrdata loop.dat " + " ".join(columns), ".endc"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tone", type=float, required=True, help="input tone in Hz, moved to the nearest "
                        "coherent bin that is prime when --clocks is more than the loop bench's record")
    parser.add_argument("--clocks", type=int, default=loop_post.RECORD, help="clocks recorded after the settling")
    parser.add_argument("--startup", action="store_true", help="start from all nodes at zero, supplies, "
                        "reference and bias ramped over 1 us, clock running; --clocks counts from time zero")
    args = parser.parse_args(argv)
    record = args.clocks != loop_post.RECORD and not args.startup
    tone = loop_post.coherent_tone(args.tone, args.clocks, prime=record)
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        search = simulate(folder, "trim", deck(
            "sokmod trim search, Rin replica against one bank",
            {"trimcode": 0},
            ["spice/integrator1.spice", "benches/trim_pins.inc", "benches/trim_search.inc"]))
        code = int(printed(search, "trim_code"))
        residual = printed(search, "trim_residual_pct")

        text = deck(f"sokmod whole modulator, -3 dBFS at {tone / 1e6:.6g} MHz, {args.clocks} clocks",
                    {"fin": tone, "trimcode": code},
                    [f"spice/{level}.spice" for level in LEVELS] + ["benches/trim_pins.inc", "benches/loop.inc",
                     "benches/loop_startup.inc" if args.startup else "benches/loop_supplies.inc"])
        control = transient(args.clocks, from_zero=args.startup)
        simulate(folder, "loop", text.replace("\n.end\n", "\n" + control + "\n.end\n"))
        vectors = read_wrdata(folder / "loop.dat")
        if args.startup:
            result = loop_post.startup_figures(vectors, tone, args.clocks, folder / "loop.dat")
        elif record:
            result = loop_post.record_figures(vectors, tone, args.clocks, folder / "loop.dat")
        else:
            result = loop_post.figures(vectors, tone, folder / "loop.dat")
    except (BenchError, WaveformError) as error:
        print(f"loop_bench: {error}", file=sys.stderr)
        return 1

    print(f"tone_mhz = {tone / 1e6:.6g}")
    print(f"trim_code = {code}")
    print(f"trim_residual_pct = {residual:.4g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
