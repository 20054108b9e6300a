"""Loop gains of every feedback loop in the quantizer, comparators as load.

The preamplifier has three loops: its common-mode loop (error pair to the follower sources) and
the flipped-follower loop of each side, in differential and in common mode. Each is opened inside
a copy of the preamplifier's own netlist, at a gate line (pc, and dp and dn), and measured by
double injection. A margin counts only where the opened network has no right-half-plane pole:
the closed loop is kicked at the breaks and must settle (no closed-loop pole on the right), and
the Nyquist curve of each loop gain must not encircle -1, so the opened network has none either.
"""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.loop_bench import BenchError, deck, printed, setting, simulate  # noqa: E402
from model.waveform import WaveformError, read_wrdata  # noqa: E402

# gate-side net names at each break: device -> (pin index, new net)
BREAKS = {
    "pc": {"XMfp": "pcg", "XMfn": "pcg"},
    "dp": {"XM3p": "dpg", "XM5p": "dpg"},
    "dn": {"XM3n": "dng", "XM5n": "dng"},
}


def open_preamplifier(netlist):
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt qpre (.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise BenchError("no qpre subcircuit in the netlist")
    lines = found.group(0).splitlines()
    header = lines[0].split()
    ports = header[2:]
    out = [" ".join([".subckt", "qpre_open"] + ports + ["pc", "pcg", "dp", "dpg", "dn", "dng"])]
    moved = {net: 0 for net in BREAKS}
    for line in lines[1:]:
        tokens = line.split()
        if tokens and tokens[0] in {dev for nets in BREAKS.values() for dev in nets}:
            for net, devices in BREAKS.items():
                if tokens[0] in devices:
                    # the gate is the second pin of a mos
                    if tokens[2] != net:
                        raise BenchError(f"{tokens[0]} gate is {tokens[2]}, not {net}")
                    tokens[2] = devices[tokens[0]]
                    moved[net] += 1
            line = " ".join(tokens)
        out.append(line)
    for net, count in moved.items():
        if count != len(BREAKS[net]):
            raise BenchError(f"break at {net}: {count} gates found")
    return "\n".join(out) + "\n"


QUANTIZER = """
.subckt quantizer_open inp inn x1p x1n x2p x2n refp refn clk ib vdd vddd vss pc pcg dp dpg dn dng
xsum inp inn x1p x1n x2p x2n x2p x2p x2p x2p x2p x2p x2p x2n x2n x2n x2n x2n x2n x2n sp sn vss summer
xpre sp sn op on r4p ib vdd vss pc pcg dp dpg dn dng qpre_open
xlad refp refn r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n vss ladder
xc0 op on r1p r1n clk q0 ib vdd vddd vss comparator
xc1 op on r2p r2n clk q1 ib vdd vddd vss comparator
xc2 op on r3p r3n clk q2 ib vdd vddd vss comparator
xc3 op on r4p r4n clk q3 ib vdd vddd vss comparator
xc4 op on r5p r5n clk q4 ib vdd vddd vss comparator
xc5 op on r6p r6n clk q5 ib vdd vddd vss comparator
xc6 op on r7p r7n clk q6 ib vdd vddd vss comparator
cwsp sp vss 15f
cwsn sn vss 15f
cwop op vss 40f
cwon on vss 40f
cwib ib vss 30f
cw4p r4p vss 15f
.ends
"""

# each copy: (injection at pc, at dp, at dn) as (kind, ac at pc, ac at dp, ac at dn)
COPIES = {
    "cv": ("v", 1, 0, 0), "ci": ("i", 1, 0, 0),
    "dv": ("v", 0, 0.5, -0.5), "di": ("i", 0, 0.5, -0.5),
    "mv": ("v", 0, 0.5, 0.5), "mi": ("i", 0, 0.5, 0.5),
}


def copy_lines(name, kind, acs):
    lines = [f"xq{name} in in x x x x refp refn lo ib{name} vdd vddd 0 "
             f"y{name}c x{name}c y{name}p x{name}p y{name}n x{name}n quantizer_open",
             f"ib{name} vdd ib{name} 10u"]
    for tag, ac in zip("cpn", acs):
        x, y = f"x{name}{tag}", f"y{name}{tag}"
        if kind == "v":
            lines.append(f"vv{name}{tag} {x} {y} dc 0 ac {ac}")
        else:
            lines.append(f"vi{name}{tag} {x} {y} 0")
            lines.append(f"ii{name}{tag} 0 {x} dc 0 ac {ac}")
    return lines


def ac_deck(open_text):
    body = ["vvdd vdd 0 {vdd}", "vvddd vddd 0 {vddd}", "vrefp refp 0 0.85", "vrefn refn 0 0.35",
            "vlo lo 0 0", "vcm cm 0 0.6", "rin cm in 50", "rx cm x 50"]
    for name, (kind, *acs) in COPIES.items():
        body += copy_lines(name, kind, acs)
    control = """
.options rshunt=1e12
.control
ac dec 100 1e5 3e10
* common-mode loop at pc
let tv = -v(ycvc)/v(xcvc)
let iv = i(vicic)
let ti = iv/(1 - iv)
let tcm = (tv*ti - 1)/(tv + ti + 2)
* follower loops, differential and common mode, at dp and dn
let tv = -(v(ydvp) - v(ydvn))/(v(xdvp) - v(xdvn))
let iv = i(vidip) - i(vidin)
let ti = iv/(1 - iv)
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tv = -(v(ymvp) + v(ymvn))/(v(xmvp) + v(xmvn))
let iv = i(vimip) + i(vimin)
let ti = iv/(1 - iv)
let tfc = (tv*ti - 1)/(tv + ti + 2)
foreach loop tcm tdm tfc
  let m = mag($loop)
  meas ac ugf_$loop when m=1 fall=last
  meas ac a0_$loop find m at=1e5
end
let a0db_cm = 20*log10(a0_tcm)
let a0db_dm = 20*log10(a0_tdm)
let a0db_fc = 20*log10(a0_tfc)
let ugf_cm_mhz = ugf_tcm/1e6
let ugf_dm_mhz = ugf_tdm/1e6
let ugf_fc_mhz = ugf_tfc/1e6
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "ugf_follower_dm_mhz = $&ugf_dm_mhz"
echo "ugf_follower_cm_mhz = $&ugf_fc_mhz"
echo "a0_cm_db = $&a0db_cm"
echo "a0_follower_dm_db = $&a0db_dm"
echo "a0_follower_cm_db = $&a0db_fc"
let cm_re = real(tcm)
let cm_im = imag(tcm)
let dm_re = real(tdm)
let dm_im = imag(tdm)
let fc_re = real(tfc)
let fc_im = imag(tfc)
set wr_singlescale
set wr_vecnames
wrdata loops.dat cm_re cm_im dm_re dm_im fc_re fc_im
.endc
"""
    return "\n".join(["* quantizer loop gains, double injection", open_text, QUANTIZER] + body + [control])


def step_deck(open_text):
    # the closed loops, kicked by 1 mV at every break: a right-half-plane pole would grow
    body = ["vvdd vdd 0 {vdd}", "vvddd vddd 0 {vddd}", "vrefp refp 0 0.85", "vrefn refn 0 0.35",
            "vlo lo 0 0", "vcm cm 0 0.6", "rin cm in 50", "rx cm x 50",
            "xq in in x x x x refp refn lo ib vdd vddd 0 yc xc yp xp yn xn quantizer_open",
            "ib vdd ib 10u",
            "vkc xc yc dc 0 pwl(0 0 1n 0 1.01n 1m)",
            "vkp xp yp dc 0 pwl(0 0 1n 0 1.01n 1m)",
            "vkn xn yn dc 0 pwl(0 0 1n 0 1.01n -1m)"]
    control = """
.options rshunt=1e12 method=gear
.control
tran 10p 60n 0 50p
foreach node yc yp yn
  meas tran d1_$node find v($node) at=30n
  meas tran d2_$node find v($node) at=60n
  meas tran d0_$node find v($node) at=0.99n
end
* growth of the late response against the early one, at every break
let g1 = abs(d2_yc - d1_yc) / (abs(d1_yc - d0_yc) + 1e-6)
let g2 = abs(d2_yp - d1_yp) / (abs(d1_yp - d0_yp) + 1e-6)
let g3 = abs(d2_yn - d1_yn) / (abs(d1_yn - d0_yn) + 1e-6)
let growth = g1 gt g2 ? g1 : g2
let growth = growth gt g3 ? growth : g3
echo "open_growth = $&growth"
.endc
"""
    return "\n".join(["* quantizer loops, kicked at the breaks", open_text, QUANTIZER] + body + [control])


def encirclements(real, imag):
    """Turns of 1 + T around the origin over the sweep, both halves of the Nyquist contour."""
    turn = 0.0
    last = math.atan2(imag[0], 1 + real[0])
    for re_, im in zip(real[1:], imag[1:]):
        angle = math.atan2(im, 1 + re_)
        step = angle - last
        step -= 2 * math.pi * round(step / (2 * math.pi))
        turn += step
        last = angle
    return round(2 * turn / (2 * math.pi))


def margin(real, imag):
    """Smallest phase margin over every crossing of |T| = 1, in degrees."""
    loop = [complex(a, b) for a, b in zip(real, imag)]
    worst = math.inf
    for lo, hi in zip(loop, loop[1:]):
        if (abs(lo) - 1) * (abs(hi) - 1) <= 0:
            at = lo if abs(abs(lo) - 1) < abs(abs(hi) - 1) else hi
            worst = min(worst, 180 - abs(math.degrees(math.atan2(at.imag, at.real))))
    return worst


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        open_text = open_preamplifier(setting("SIGNOFF_NETLIST"))
        loop = simulate(folder, "loops", deck("* quantizer loop gains", {}, []).replace(".end\n", ac_deck(open_text) + "\n.end\n"))
        kick = simulate(folder, "kick", deck("* opened loops", {}, []).replace(".end\n", step_deck(open_text) + "\n.end\n"))
        margins = {}
        for name in ("ugf_cm_mhz", "ugf_follower_dm_mhz", "ugf_follower_cm_mhz",
                     "a0_cm_db", "a0_follower_dm_db", "a0_follower_cm_db"):
            print(f"{name} = {printed(loop, name):.4g}")
        growth = printed(kick, "open_growth")
        data = read_wrdata(folder / "loops.dat")
        turns = {}
        for loop, tag in (("cm", "cm"), ("follower_dm", "dm"), ("follower_cm", "fc")):
            turns[loop] = encirclements(list(data[f"{tag}_re"]), list(data[f"{tag}_im"]))
            margins[f"pm_{loop}_deg"] = margin(list(data[f"{tag}_re"]), list(data[f"{tag}_im"]))
    except (BenchError, WaveformError) as error:
        print(f"stab_quantizer: {error}", file=sys.stderr)
        return 1
    for name, value in margins.items():
        print(f"{name} = {value:.4g}")
    print(f"closed_growth = {growth:.4g}")
    for loop, count in turns.items():
        print(f"encirclements_{loop} = {count}")
    # a margin counts only where the closed loop settles and no loop gain encircles -1
    if growth < 0.5 and not any(turns.values()) and all(not math.isnan(v) for v in margins.values()):
        print(f"pm_deg = {min(margins.values()):.4g}")
        return 0
    print("stab_quantizer: a loop does not settle or its gain encircles -1; no margin is printed", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
