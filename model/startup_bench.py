"""Start-up bench at one corner: every deck in benches/startup/ from zero, the slowest block's settling."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "startup"
FAILURE = re.compile(r"^\s*(error|.*simulation interrupted|.*timestep too small|.*aborted)", re.IGNORECASE)
FIGURE = re.compile(r"^settle_us = (.*)$", re.MULTILINE)


class StartupError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise StartupError(f"{name} is not set; run through signoff")
    return value


def deck_text(body, header, netlist, root):
    """The deck with the corner's models and cells included after its title line."""
    lines = body.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise StartupError("a start-up deck must begin with a title line")
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    return text.replace("$ROOT", str(root))


def settle_time(output, name):
    """The deck's last printed settle_us, in microseconds."""
    found = FIGURE.findall(output)
    if not found:
        raise StartupError(f"{name} printed no settle_us")
    try:
        value = float(found[-1].strip())
    except ValueError:
        raise StartupError(f"{name}: settle_us = {found[-1].strip()} is not a number") from None
    if not value >= 0:
        raise StartupError(f"{name}: settle_us = {value} is not a time")
    return value


def largest(figures):
    if not figures:
        raise StartupError("no start-up deck gave a figure")
    return max(figures.values())


def simulate(folder, deck):
    path = folder / f"startup_{deck.stem}.sp"
    path.write_text(deck_text(deck.read_text(), setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), ROOT))
    log = folder / f"startup_{deck.stem}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    output = log.read_text(errors="replace")
    failed = [line for line in output.splitlines() if FAILURE.match(line)]
    if status != 0 or failed:
        reason = failed[0].strip() if failed else f"exit status {status}"
        raise StartupError(f"{deck.stem}: ngspice failed ({reason}); see {log}")
    return settle_time(output, deck.stem)


def main(argv=None):
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        decks = sorted(DECKS.glob("*.sp"))
        if not decks:
            raise StartupError(f"no decks in {DECKS}")
    except StartupError as error:
        print(f"startup_bench: {error}", file=sys.stderr)
        return 1

    figures, failures = {}, []
    for deck in decks:
        try:
            figures[deck.stem] = simulate(folder, deck)
        except StartupError as error:
            failures.append(str(error))
            continue
        print(f"settle_us_{deck.stem} = {figures[deck.stem]:.4g}")
    for failure in failures:
        print(f"startup_bench: {failure}", file=sys.stderr)
    if failures:
        return 1
    print(f"settle_us = {largest(figures):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
