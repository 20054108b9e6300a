"""Loop gains of the DAC bias: replica, master and the array's sink gate line.

The sink gate line is opened by replacing the transconductance of the sink diode MSD and of the
mirror output MPM with test currents. The extracted array splits both into fingers with names of
their own, so the fingers are found by their nets and their transconductances summed.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.loop_bench import BenchError, printed, setting, simulate  # noqa: E402

BODY = ROOT / "benches" / "stab_dac_bias_body.sp"
MARK = "* fingers of MSD and MPM"

# device -> (model, gate net, the two channel nets)
DEVICES = {
    "gsd": ("sg13_lv_nmos", "ns", {"ns", "ssd"}),
    "gpm": ("sg13_lv_pmos", "pd", {"ns", "vdd"}),
}


def subcircuit(text, name):
    lines, inside = [], False
    for line in text.splitlines():
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside:
            lines.append(line)
    raise BenchError(f"no subcircuit {name} in the netlist")


def fingers(lines):
    """Instance names of each device's fingers, found by model and nets."""
    found = {key: [] for key in DEVICES}
    for line in lines:
        words = line.lower().split()
        if len(words) < 6 or not words[0].startswith("x"):
            continue
        drain, gate, source, model = words[1], words[2], words[3], words[5]
        for key, (kind, gate_net, channel) in DEVICES.items():
            if model == kind and gate == gate_net and {drain, source} == channel:
                found[key].append(words[0])
    for key, names in found.items():
        if not names:
            raise BenchError(f"no finger of {key[1:].upper()} found in dac_array")
    return found


def control_lines(found):
    lines = []
    for name in found["gsd"]:
        lines.append(f"let gsd = gsd + @n.xarray.{name}.nsg13_lv_nmos[gm]")
        lines.append(f"let gbsd = gbsd + @n.xarray.{name}.nsg13_lv_nmos[gmb]")
    for name in found["gpm"]:
        lines.append(f"let gpm = gpm + @n.xarray.{name}.nsg13_lv_pmos[gm]")
    return "\n".join(lines)


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        netlist = setting("SIGNOFF_NETLIST")
        found = fingers(subcircuit(Path(netlist).read_text(), "dac_array"))
        title, body = BODY.read_text().split("\n", 1)
        if MARK not in body:
            raise BenchError(f"{BODY.name} has no line '{MARK}'")
        text = "\n".join([title, f".include {setting('SIGNOFF_HEADER')}", f".include {netlist}",
                          body.replace(MARK, control_lines(found))])
        output = simulate(folder, "stab_dac_bias", text)
        print(f"fingers: MSD {len(found['gsd'])}, MPM {len(found['gpm'])}")
        for name in ("pm_replica_deg", "pm_master_deg", "pm_sink_deg", "pm_deg"):
            print(f"{name} = {printed(output, name):.4g}")
    except BenchError as error:
        print(f"stab_dac_bias: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
