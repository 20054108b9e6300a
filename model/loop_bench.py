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
    failed = [line for line in output.splitlines() if FAILURE.match(line)]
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tone", type=float, required=True, help="input tone in Hz")
    args = parser.parse_args(argv)
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        search = simulate(folder, "trim", deck(
            "sokmod trim search, Rin replica against one bank",
            {"trimcode": 0},
            ["spice/integrator1.spice", "benches/trim_pins.inc", "benches/trim_search.inc"]))
        code = int(printed(search, "trim_code"))
        residual = printed(search, "trim_residual_pct")

        simulate(folder, "loop", deck(
            f"sokmod whole modulator, -3 dBFS at {args.tone / 1e6:g} MHz",
            {"fin": args.tone, "trimcode": code},
            [f"spice/{level}.spice" for level in LEVELS] + ["benches/trim_pins.inc", "benches/loop.inc"]))
        result = loop_post.figures(read_wrdata(folder / "loop.dat"), args.tone, folder / "loop.dat")
    except (BenchError, WaveformError) as error:
        print(f"loop_bench: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print(f"trim_residual_pct = {residual:.4g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
