#!/usr/bin/env python3
"""Writes the quantizer's leaf schematics (qpre, comparator, ladder, summer).

Each cell is a list of devices in signal-flow order. Devices sit in two rows,
p-side devices on top and n-side devices below, and every net is a wire: a
horizontal track in the channel between the rows with a vertical stub to each
pin, and the supplies as trunks above and below the rows. Run it from the
project root; it rewrites cells/NAME.sch.
"""

import sys
from pathlib import Path

PITCH = 260
TRACK = 20

PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "rppd": {"p": (0, -30), "m": (0, 30)},
    "cmim": {"p": (0, -30), "m": (0, 30)},
}
SYMBOL = {
    "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "cmim": "sg13g2_pr/cap_cmim.sym",
}


def mos(kind, name, d, g, s, b, w, l, ng, note, row=None):
    return dict(kind=kind, name=name, nets={"d": d, "g": g, "s": s, "b": b},
                attrs=f"l={l} w={w} ng={ng} m=1 model=sg13_lv_{kind} spiceprefix=X",
                note=note, row=row or ("top" if kind == "pmos" else "bottom"))


def nmos(*args, **kw):
    return mos("nmos", *args, **kw)


def pmos(*args, **kw):
    return mos("pmos", *args, **kw)


def cmim(name, p, m, side_um, note, row="bottom"):
    return dict(kind="cmim", name=name, nets={"p": p, "m": m},
                attrs=f"model=cap_cmim w={side_um}e-6 l={side_um}e-6 m=1 spiceprefix=X", note=note, row=row)


def rppd(name, p, m, w, l, note, body="vss", row="bottom"):
    return dict(kind="rppd", name=name, nets={"p": p, "m": m},
                attrs=f"w={w} l={l} model=rppd body={body} spiceprefix=X b=0 m=1",
                note=note, row=row)


class Sheet:
    def __init__(self, ports, supplies=("vdd", "vss"), tracks=None):
        self.ports = ports
        self.top_supply, self.bottom_supply = supplies
        self.devices = []
        self.track_order = tracks or []

    def add(self, *devices):
        self.devices.extend(devices)

    def place(self):
        top, bottom = [], []
        for dev in self.devices:
            (top if dev["row"] == "top" else bottom).append(dev)
        columns = max(len(top), len(bottom))
        # a column holds at most one device of each row, the lower one half a pitch right
        slots = []
        it, ib = 0, 0
        for dev in self.devices:
            if dev["row"] == "top":
                slots.append((dev, it, "top"))
                it += 1
            else:
                slots.append((dev, ib, "bottom"))
                ib += 1
        return slots, columns

    def render(self, title):
        slots, columns = self.place()
        supplies = {self.top_supply, self.bottom_supply}
        signal_nets = []
        for dev in self.devices:
            for net in dev["nets"].values():
                if net not in supplies and net not in signal_nets:
                    signal_nets.append(net)
        order = [n for n in self.track_order if n in signal_nets]
        order += [n for n in signal_nets if n not in order]
        half = 100 + TRACK * (len(order) + 1) // 2
        y_top, y_bottom = -half, half
        y_vdd, y_vss = y_top - 140, y_bottom + 140
        track_y = {net: -half + 60 + TRACK * i for i, net in enumerate(order)}
        # the channel must fit between the rows
        if order and max(track_y.values()) > y_bottom - 60:
            raise SystemExit(f"{title}: channel too narrow for {len(order)} tracks")

        lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        wires = []
        taps = {net: [] for net in order}
        x_left = -2 * PITCH
        x_right = (columns + 1) * PITCH

        def wire(x1, y1, x2, y2, net):
            if (x1, y1) != (x2, y2):
                wires.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

        def to_trunk(x, y, net):
            wire(x, y, x, y_vdd if net == self.top_supply else y_vss, net)

        for dev, col, row in slots:
            x = col * PITCH + (PITCH // 2 if row == "bottom" else 0)
            y = y_top if row == "top" else y_bottom
            lines.append(f"C {{{SYMBOL[dev['kind']]}}} {x} {y} 0 0 {{name={dev['name']} {dev['attrs']}}}")
            ty = y - 90 if row == "top" else y + 50
            lines.append(f"T {{{dev['note']}}} {x - 20} {ty} 0 0 0.2 0.2 {{}}")
            pins = PINS[dev["kind"]]
            nets = dev["nets"]
            for pin, (dx, dy) in pins.items():
                net = nets[pin]
                px, py = x + dx, y + dy
                if pin == "b":
                    same = [p for p in ("s", "d") if nets[p] == net]
                    if same:
                        sx, sy = pins[same[0]]
                        wire(px, py, x + sx, y + sy, net)
                    else:
                        wire(px, py, x + 40, py, net)
                        if net in supplies:
                            to_trunk(x + 40, py, net)
                        else:
                            wire(x + 40, py, x + 40, track_y[net], net)
                            taps[net].append(x + 40)
                    continue
                inward = (row == "top" and dy > 0) or (row == "bottom" and dy < 0) or pin == "g"
                if net in supplies:
                    if pin == "g":
                        to_trunk(px, py, net)
                    elif (net == self.top_supply) == (dy < 0):
                        to_trunk(px, py, net)
                    else:
                        # supply on the far side: jog to a free column
                        step = -20 if dy < 0 else 20
                        wire(px, py, px, py + step, net)
                        wire(px, py + step, x + 70, py + step, net)
                        to_trunk(x + 70, py + step, net)
                    continue
                if inward:
                    wire(px, py, px, track_y[net], net)
                    taps[net].append(px)
                else:
                    step = -20 if dy < 0 else 20
                    wire(px, py, px, py + step, net)
                    wire(px, py + step, x + 70, py + step, net)
                    wire(x + 70, py + step, x + 70, track_y[net], net)
                    taps[net].append(x + 70)

        # ports on the channel tracks, inputs left and outputs right
        port_lines = []
        for i, (name, direction) in enumerate(self.ports):
            sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
            if name in supplies:
                y = y_vdd if name == self.top_supply else y_vss
                port_lines.append(f"C {{{sym}}} {x_left} {y} 0 0 {{name=p{i + 1} lab={name}}}")
                continue
            y = track_y[name]
            x = x_left if direction != "out" else x_right
            port_lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name=p{i + 1} lab={name}}}")
            taps[name].append(x)
        names = []
        for net, xs in taps.items():
            xs = sorted(set(xs))
            for a, b in zip(xs, xs[1:]):
                wire(a, track_y[net], b, track_y[net], net)
            if net not in dict(self.ports):
                # a name tag on the wire, so that benches can probe the net by name
                names.append(f"C {{lab_wire.sym}} {xs[0]} {track_y[net]} 0 0 {{name=l{len(names) + 1} sig_type=std_logic lab={net}}}")
        wire(x_left, y_vdd, x_right, y_vdd, self.top_supply)
        wire(x_left, y_vss, x_right, y_vss, self.bottom_supply)
        lines = lines[:6] + port_lines + lines[6:] + names + wires
        lines.append(f"T {{{title}}} {x_left} {y_vdd - 80} 0 0 0.3 0.3 {{}}")
        lines.append(f"T {{drawn by cells/draw.py; edit the cell there}} {x_left} {y_vdd - 40} 0 0 0.2 0.2 {{}}")
        return "\n".join(lines) + "\n"


def rseg(w_um, ohms):
    """Drawn length of one rppd segment for a resistance, contacts included."""
    contact, sheet = {1.0: (70.1, 256.9), 2.0: (35.0, 129.2), 0.5: (140.0, 507.8)}[w_um]
    return round((ohms - contact) / sheet, 3)


HEAD = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
STAMP = "drawn by cells/draw.py; edit the cell there"


def summer_sheet(seg_len, notes):
    """One horizontal arm of four rppd segments per path and side, into the sp and sn buses."""
    rows = []
    for side in ("p", "n"):
        bus = "sp" if side == "p" else "sn"
        specs = [(f"in{side}", "b3", 1.0), (f"x1{side}", "c1", 1.0), (f"x2{side}", "c2", 1.0)]
        specs += [(f"k0{side}{k}", "k0", 0.5) for k in range(7)]
        for k, (net_in, key, w) in enumerate(specs):
            tag = key if key != "k0" else f"k0b{k - 3}"
            rows.append((net_in, bus, tag + side, w, seg_len[key], notes[key]))
    order = ["inp", "inn", "x1p", "x1n", "x2p", "x2n"] + [f"k0p{k}" for k in range(7)] + [f"k0n{k}" for k in range(7)]
    bus_x = {"sp": 760, "sn": 840}
    y_of = {}
    body, wires = [], []
    for r, (net_in, bus, tag, w, l, note) in enumerate(rows):
        y = r * 80 + (40 if bus == "sn" else 0)
        y_of[net_in] = y
        x = 0
        wires.append(f"N -80 {y} 0 {y} {{lab={net_in}}}")
        prev = net_in
        for j in range(4):
            name = f"R{tag}{j + 1}"
            # rot=3 puts pin P on the left, pin M on the right
            body.append(f"C {{sg13g2_pr/rppd.sym}} {x + 30} {y} 3 0 {{name={name} w={w}e-6 l={l}e-6 model=rppd body=vss spiceprefix=X b=0 m=1}}")
            nxt = bus if j == 3 else f"{tag}_{j + 1}"
            if j < 3:
                wires.append(f"N {x + 60} {y} {x + 160} {y} {{lab={nxt}}}")
            x += 160
        wires.append(f"N {x - 100} {y} {bus_x[bus]} {y} {{lab={bus}}}")
        body.append(f"T {{{note}}} 10 {y - 36} 0 0 0.16 0.16 {{}}")
    ys = {b: [y for r, (n, bb, *_ ) in enumerate(rows) for y in [r * 80 + (40 if bb == "sn" else 0)] if bb == b] for b in bus_x}
    y_end = len(rows) * 80 + 40
    out = {"sp": y_end, "sn": y_end + 40}
    for b in bus_x:
        wires.append(f"N {bus_x[b]} {min(ys[b])} {bus_x[b]} {out[b]} {{lab={b}}}")
        wires.append(f"N {bus_x[b]} {out[b]} 1000 {out[b]} {{lab={b}}}")
    ports = [f"C {{ipin.sym}} -80 {y_of[n]} 0 0 {{name=p{i + 1} lab={n}}}" for i, n in enumerate(order)]
    ports += [f"C {{opin.sym}} 1000 {out['sp']} 0 0 {{name=p{len(order) + 1} lab=sp}}",
              f"C {{opin.sym}} 1000 {out['sn']} 0 0 {{name=p{len(order) + 2} lab=sn}}",
              f"C {{iopin.sym}} -80 {y_end + 120} 0 0 {{name=p{len(order) + 3} lab=vss}}"]
    text = [f"T {{summer: rppd arms into the summing node, four segments each}} -80 -160 0 0 0.3 0.3 {{}}",
            f"T {{{STAMP}}} -80 -110 0 0 0.2 0.2 {{}}"]
    return "\n".join(HEAD + ports + body + wires + text) + "\n"


def ladder_sheet(le, lt, notes):
    """Two vertical rppd strings from refn (bottom) to refp (top); taps run right to the outputs."""
    body, wires = [], []
    ports = ["C {ipin.sym} -200 -40 0 0 {name=p1 lab=refp}", "C {ipin.sym} -200 760 0 0 {name=p2 lab=refn}"]
    # p string at x=0 carries r1p..r7p upward; n string at x=300, half a step lower, carries r7n..r1n upward
    taps = {}
    for s, (x, names, dy) in enumerate(((0, [f"r{k}p" for k in range(1, 8)], 0), (300, [f"r{k}n" for k in range(7, 0, -1)], 40))):
        nodes = ["refn"] + names + ["refp"]
        # segment j joins nodes[j] (below) and nodes[j+1] (above); rppd P on top
        ytop = 0
        for j in range(8):
            yc = 680 - j * 90 + dy
            w, l = ("2e-6", f"{le}e-6") if j in (0, 7) else ("2e-6", f"{lt}e-6")
            name = f"R{'p' if s == 0 else 'n'}{j + 1}"
            body.append(f"C {{sg13g2_pr/rppd.sym}} {x} {yc} 0 0 {{name={name} w={w} l={l} model=rppd body=vss spiceprefix=X b=0 m=1}}")
            below, above = nodes[j], nodes[j + 1]
            if j == 0:
                wires.append(f"N {x} {yc + 30} {x} 760 {{lab=refn}}")
            if j < 7:
                wires.append(f"N {x} {yc - 30} {x} {yc - 60} {{lab={above}}}")
                taps[above] = (x, yc - 45)
            else:
                wires.append(f"N {x} {yc - 30} {x} -40 {{lab=refp}}")
        if s == 0:
            body.append(f"T {{{notes['end']}}} {x + 20} 700 0 0 0.18 0.18 {{}}")
            body.append(f"T {{{notes['tap']}}} {x + 20} 360 0 0 0.18 0.18 {{}}")
    wires.append("N -200 -40 300 -40 {lab=refp}")
    wires.append("N -200 760 300 760 {lab=refn}")
    order = ["r1p", "r1n", "r2p", "r2n", "r3p", "r3n", "r4p", "r4n", "r5p", "r5n", "r6p", "r6n", "r7p", "r7n"]
    for i, n in enumerate(order):
        x, y = taps[n]
        wires.append(f"N {x} {y} 600 {y} {{lab={n}}}")
        ports.append(f"C {{opin.sym}} 600 {y} 0 0 {{name=p{i + 3} lab={n}}}")
    ports.append("C {iopin.sym} -200 840 0 0 {name=p17 lab=vss}")
    text = [f"T {{ladder: two rppd strings between refn and refp, taps at G times the thresholds}} -200 -200 0 0 0.3 0.3 {{}}",
            f"T {{{STAMP}}} -200 -150 0 0 0.2 0.2 {{}}"]
    return "\n".join(HEAD + ports + body + wires + text) + "\n"


def qpre_sheet():
    sh = Sheet([("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"), ("cm", "in"), ("ib", "in"),
                ("vdd", "inout"), ("vss", "inout")],
               tracks=["inp", "inn", "ib", "pb", "vc", "va", "cm", "r", "vq", "fp", "dp", "xp", "qp", "outp",
                       "ctr", "outn", "qn", "xn", "dn", "fn", "tc", "pcd", "pc"])
    sh.add(
        nmos("Mb0", "ib", "ib", "vss", "vss", "8u", "2u", 1, "10 uA reference, 1.25 uA/sq: low Vdsat in every nmos mirror"),
        nmos("Mb1", "pb", "ib", "vss", "vss", "8u", "2u", 1, "10 uA into the pmos line"),
        pmos("Mb2", "pb", "pb", "vdd", "vdd", "6u", "0.5u", 1, "pmos line, density of the follower sources"),
        nmos("Mb3", "vc", "ib", "vss", "vss", "8u", "2u", 1, "10 uA through the fold bias"),
        rppd("Rvc", "vdd", "va", "1e-6", f"{rseg(1.0, 40000)}e-6", "40 kOhm: fold node 0.4 V under vdd", row="top"),
        pmos("Mb4", "vc", "vc", "va", "vdd", "20u", "0.5u", 2, "diode at the fold cascode density"),
        nmos("Mr1", "vdd", "cm", "r", "vss", "1.33u", "0.5u", 1, "follower copy at 3x density: cascode 60 mV under x"),
        nmos("Mr2", "r", "ib", "vss", "vss", "16u", "2u", 2, "20 uA for the copy and the diode"),
        nmos("Mr3", "vq", "vq", "r", "vss", "2.4u", "0.5u", 1, "diode at the output cascode density"),
        pmos("Mr4", "vq", "pb", "vdd", "vdd", "6u", "0.5u", 1, "10 uA into the diode"),
        nmos("M1p", "fp", "inp", "xp", "vss", "40u", "0.5u", 4, "follower, 150 uA, small gate for the summing node"),
        pmos("Mfp", "fp", "pc", "vdd", "vdd", "90u", "0.5u", 10, "follower and fold current, set by the cmfb"),
        pmos("Mcp", "dp", "vc", "fp", "vdd", "40u", "0.5u", 2, "fold cascode, 40 uA"),
        nmos("Mkp", "dp", "ib", "vss", "vss", "32u", "2u", 4, "40 uA fold sink"),
        nmos("M3p", "xp", "dp", "vss", "vss", "46u", "0.3u", 8, "shunt: follower current less the degeneration current"),
        cmim("Cdp", "dp", "vss", 16.3, "400 fF: follower loop 55 degrees with the parasitic poles at f and x"),
        rppd("Rs", "xp", "xn", "2e-6", f"{rseg(2.0, 1340)}e-6", "R_S 1.34 kOhm: 5 LSB steers 45 % of the shunt current"),
        nmos("M5p", "qp", "dp", "vss", "vss", "138u", "0.3u", 24, "3x copy of the shunt current to the output"),
        nmos("Mqp", "outp", "vq", "qp", "vss", "120u", "0.5u", 16, "cascode: mirror drain held near x at every corner"),
        rppd("Rvp", "vdd", "outp", "2e-6", f"{rseg(2.0, 1185)}e-6", "1.19 kOhm to vdd carries the output current", row="top"),
        rppd("Rlp", "outp", "ctr", "2e-6", f"{rseg(2.0, 1986)}e-6", "2.0 kOhm: R_v || R_L = 745 Ohm, output pole"),
        rppd("Rln", "ctr", "outn", "2e-6", f"{rseg(2.0, 1986)}e-6", "load half, n side"),
        rppd("Rvn", "vdd", "outn", "2e-6", f"{rseg(2.0, 1185)}e-6", "to vdd, n side", row="top"),
        nmos("Mqn", "outn", "vq", "qn", "vss", "120u", "0.5u", 16, "cascode, n side"),
        nmos("M5n", "qn", "dn", "vss", "vss", "138u", "0.3u", 24, "3x copy, n side"),
        cmim("Cdn", "dn", "vss", 16.3, "400 fF, n side"),
        nmos("M3n", "xn", "dn", "vss", "vss", "46u", "0.3u", 8, "shunt, n side"),
        nmos("Mkn", "dn", "ib", "vss", "vss", "32u", "2u", 4, "fold sink, n side"),
        pmos("Mcn", "dn", "vc", "fn", "vdd", "40u", "0.5u", 2, "fold cascode, n side"),
        pmos("Mfn", "fn", "pc", "vdd", "vdd", "90u", "0.5u", 10, "follower and fold current, n side"),
        nmos("M1n", "fn", "inn", "xn", "vss", "40u", "0.5u", 4, "follower, n side"),
        nmos("Mca", "pcd", "cm", "tc", "vss", "4u", "1u", 1, "cmfb pair, ladder midpoint"),
        nmos("Mcb", "pc", "ctr", "tc", "vss", "4u", "1u", 1, "cmfb pair, output common mode"),
        nmos("Mct", "tc", "ib", "vss", "vss", "16u", "2u", 2, "20 uA cmfb tail"),
        pmos("Mcd", "pcd", "pcd", "vdd", "vdd", "8u", "0.5u", 1, "cmfb load diode"),
        pmos("Mce", "pc", "pcd", "vdd", "vdd", "8u", "0.5u", 1, "mirror: pc falls when ctr rises"),
        cmim("Cpc", "vdd", "pc", 44.7, "3 pF: common-mode loop well under the follower loops", row="top"),
    )
    return sh.render("qpre: flipped follower with folded shunt, 3x cascoded mirror into rppd loads, cmfb to the ladder midpoint")


def comparator_sheet():
    sh = Sheet([("inp", "in"), ("inn", "in"), ("refp", "in"), ("refn", "in"), ("clk", "in"), ("q", "out"),
                ("nb", "in"), ("vdd", "inout"), ("vddd", "inout"), ("vss", "inout")],
               supplies=("vdd", "vss"),
               tracks=["inp", "inn", "refp", "refn", "nb", "s1", "s2", "ts", "s3", "s4", "tr", "lp", "ln", "clk",
                       "tail", "da", "db", "xl", "xr", "sl", "sr", "nq", "nqb", "qb", "q", "vddd"])
    rd = f"{rseg(2.0, 3650)}e-6"
    ro = f"{rseg(2.0, 7000)}e-6"
    sh.add(
        nmos("M1", "ln", "inp", "s1", "vss", "16u", "1u", 4, "signal pair: 16 um2 for offset, L 1 um for speed"),
        rppd("Rd1", "s1", "ts", "2e-6", rd, "3.65 kOhm degeneration half: linear to 1.5x the outer tap"),
        nmos("M2", "lp", "inn", "s2", "vss", "16u", "1u", 4, "signal pair, n side"),
        rppd("Rd2", "s2", "ts", "2e-6", rd, "degeneration half, n side"),
        nmos("Mt1", "ts", "nb", "vss", "vss", "36u", "2u", 4, "own 45 uA tail of the signal pair"),
        nmos("M3", "lp", "refp", "s3", "vss", "16u", "1u", 4, "reference pair, equal to the signal pair"),
        rppd("Rd3", "s3", "tr", "2e-6", rd, "degeneration half"),
        nmos("M4", "ln", "refn", "s4", "vss", "16u", "1u", 4, "reference pair, n side"),
        rppd("Rd4", "s4", "tr", "2e-6", rd, "degeneration half"),
        nmos("Mt2", "tr", "nb", "vss", "vss", "36u", "2u", 4, "own 45 uA tail of the reference pair"),
        rppd("Ro1", "vdd", "lp", "2e-6", ro, "7 kOhm load: 0.35 V drop, stage pole", row="top"),
        rppd("Ro2", "vdd", "ln", "2e-6", ro, "load, n side", row="top"),
        nmos("Ml0", "tail", "clk", "vss", "vss", "4u", "0.13u", 2, "latch tail, clocked"),
        nmos("Ml1", "da", "lp", "tail", "vss", "8u", "0.5u", 2, "latch input pair: 4 um2, its gate charge shares with the stage output"),
        nmos("Ml2", "db", "ln", "tail", "vss", "8u", "0.5u", 2, "latch input pair"),
        pmos("Mr1", "da", "clk", "vddd", "vddd", "1u", "0.13u", 1, "reset", row="top"),
        pmos("Mr2", "db", "clk", "vddd", "vddd", "1u", "0.13u", 1, "reset", row="top"),
        nmos("Ml3", "xl", "xr", "da", "vss", "2u", "0.3u", 1, "regeneration nmos"),
        nmos("Ml4", "xr", "xl", "db", "vss", "2u", "0.3u", 1, "regeneration nmos"),
        pmos("Ml5", "xl", "xr", "vddd", "vddd", "2u", "0.3u", 1, "regeneration pmos"),
        pmos("Ml6", "xr", "xl", "vddd", "vddd", "2u", "0.3u", 1, "regeneration pmos"),
        pmos("Mr3", "xl", "clk", "vddd", "vddd", "1u", "0.13u", 1, "reset"),
        pmos("Mr4", "xr", "clk", "vddd", "vddd", "1u", "0.13u", 1, "reset"),
        pmos("Mi1", "sl", "xl", "vddd", "vddd", "0.6u", "0.13u", 1, "buffer: the latch nodes see a load that does not hang on q"),
        nmos("Mi2", "sl", "xl", "vss", "vss", "0.3u", "0.13u", 1, "buffer"),
        pmos("Mi3", "sr", "xr", "vddd", "vddd", "0.6u", "0.13u", 1, "buffer"),
        nmos("Mi4", "sr", "xr", "vss", "vss", "0.3u", "0.13u", 1, "buffer"),
        pmos("Ms1", "nq", "sr", "vddd", "vddd", "0.6u", "0.13u", 1, "nor sr latch: q = nor(sr, qb)"),
        pmos("Ms2", "q", "qb", "nq", "vddd", "0.6u", "0.13u", 1, "nor sr latch"),
        nmos("Ms3", "q", "sr", "vss", "vss", "0.3u", "0.13u", 1, "nor sr latch"),
        nmos("Ms4", "q", "qb", "vss", "vss", "0.3u", "0.13u", 1, "nor sr latch"),
        pmos("Ms5", "nqb", "sl", "vddd", "vddd", "0.6u", "0.13u", 1, "qb = nor(sl, q)"),
        pmos("Ms6", "qb", "q", "nqb", "vddd", "0.6u", "0.13u", 1, "nor sr latch"),
        nmos("Ms7", "qb", "sl", "vss", "vss", "0.3u", "0.13u", 1, "nor sr latch"),
        nmos("Ms8", "qb", "q", "vss", "vss", "0.3u", "0.13u", 1, "nor sr latch"),
    )
    return sh.render("comparator: never-clocked double-differential stage, strongarm and sr latch on vddd")


# loop coefficients for the DAC edge at VG1 (0.551 T, eld bench, tt) plus the front-end delay D
# from the summing node to the latch inputs (summer bench, tt); w1 = 0.75, w2 = 1, b2 = -0.1;
# the ladder is scaled for the preamplifier gain averaged over the three corners (2.94, 2.88, 2.94)
TAU = 0.551
DELAY = 0.249
QPRE_GAIN = 2.92


def coefficients(tau=TAU + DELAY, w1=0.75, w2=1.0, b2=-0.1):
    c1 = (1.5 + tau) / w1
    c2 = 1 / (w1 * w2)
    k0 = 2 - (1.5 + tau) * (1 - tau) - (1 - tau) ** 2 / 2
    b3 = 1 + k0 + c1 * b2
    return dict(b3=b3, c1=c1, c2=c2, k0=k0)


def summer_segments():
    c = coefficients()
    seg = {key: rseg(1.0, 10e3 / c[key] / 4) for key in ("b3", "c1", "c2")}
    seg["k0"] = rseg(0.5, 7 * 10e3 / c["k0"] / 4)
    return seg


def ladder_segments(tap_ohms=1000.0):
    c = coefficients()
    lsb = 2 / 7 * 0.5 / sum(c.values())
    step = QPRE_GAIN * lsb / 2 / 0.5
    end_ohms = (1 / step - 6) / 2 * tap_ohms
    return rseg(2.0, end_ohms), rseg(2.0, tap_ohms)


def summer_notes():
    c = coefficients()
    return {
        "b3": f"b3 = {c['b3']:.3f}: {10 / c['b3']:.2f} kOhm per side",
        "c1": f"c1 = {c['c1']:.3f}: {10 / c['c1']:.2f} kOhm",
        "c2": f"c2 = {c['c2']:.3f}: {10 / c['c2']:.2f} kOhm",
        "k0": f"k0 = {c['k0']:.3f}: seven arms of {70 / c['k0']:.1f} kOhm, 0.5 um wide for low capacitance",
    }


def main(argv):
    out = Path("cells")
    seg = summer_segments()
    le, lt = ladder_segments()
    sheets = {
        "qpre": qpre_sheet(),
        "comparator": comparator_sheet(),
        "summer": summer_sheet(seg, summer_notes()),
        "ladder": ladder_sheet(le, lt, {"end": f"end segments, {le} um", "tap": f"tap segments, {lt} um: one step is G LSB / 2"}),
    }
    for name, text in sheets.items():
        if argv and name not in argv:
            continue
        (out / f"{name}.sch").write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
