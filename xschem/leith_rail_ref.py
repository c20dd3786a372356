"""Writes xschem/leith_rail_ref.sch and .sym from the reference's sizes in sizing/reference.py."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from sizing.reference import PNP_MODEL, REF_MIM, REF_MOS, REF_PNP, REF_RES, RES_W, TRIM_BITS  # noqa: E402
from xschem.leith_rail_boost import HEADER, LABELS, mos, wire  # noqa: E402

PINS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", f"trim[{TRIM_BITS - 1}:0]"), ("opin", "vref")]
MOS = {row[0]: row for row in REF_MOS}


def names(prefix):
    return [name for name in MOS if name.startswith(prefix)]


# groups, their column on the sheet and the reasons beside them
GROUPS = [
    ("generator", ["XMG1", "XMG2", "XMG6", "XMG3", "XMG4", "XMG5", "XRG"], 0,
     "weak-inversion beta multiplier, K = 4 in equal\nunits: about 3 nA a branch at tt, PTAT. XMG6 and\n"
     "XMG5 hold both mirrors' outer drains off the supply;\nXMG5's gate is the pnp's emitter, which sits near\n"
     "0.6 V whatever the supply"),
    ("cascode gate and start-up", ["XMB1", "XMB2", "XMN1", "XMN2", "XMM1", "XMM2", "XML", "XC3", "XMR", "XMA", "XMV", "XMY", "XMZ"], 1,
     "an hvt diode puts pc about 0.9 V under vdd, so\nevery pfet unit keeps 0.1 V or more across it.\n"
     "XMN1 (a K-side unit on src) and XMN2 (a diode-\nside one) carry equal currents while the\n"
     "generator is dead and 1 to 4 when it runs; XMM2\nreturns half of XMN2's, so pe stays low and XMR\n"
     "lifts st until the generator carries half its\nrunning current. st pulls pg and pc down and ties\n"
     "pt to pg. XML holds pe low when all is dead and\nXC3 through a fast supply ramp"),
    ("emitter", ["XMQ", "XMKQ", "XQ1", "XRT"], 2,
     "the pnp's Vbe is the CTAT term and barely moves\nwith process. Its base sits on XRT, which carries\n"
     "the trim current, so the whole stack rides on it"),
    ("stages 1 to 3", [n for i in (1, 2, 3) for n in (f"XMI{i}", f"XMO{i}", f"XMC{i}", f"XMK{i}", f"XMT{i}")], 3,
     "source-coupled pairs, about 1 nA a side: the lvt\ninput (13/3) has about 70 times the narrow diode's\n"
     "(1/16) W/L, so each level adds n Vt ln K, about\n0.11 V and PTAT. Inputs drain into vref, which\n"
     "the buffer holds, so no input sees the supply"),
    ("stages 4 and 5", [n for i in (4, 5) for n in (f"XMI{i}", f"XMO{i}", f"XMC{i}", f"XMK{i}", f"XMT{i}")]
     + ["XMC0"], 4,
     "stage 5 takes an nfet_01v8 input (8/2.5) against\nan lvt diode: it takes the threshold difference\n"
     "back off, which sets where the sum stops moving\nwith temperature"),
    ("buffer", ["XMD", "XME", "XMF", "XMH", "XMS", "XMU", "XMKU", "XC1"], 5,
     "the boost's level chains pass up to a few nA\nthrough vref, and the inputs drain into it, so vref\n"
     "is a super source follower. XMD steps down from v5\nand the shorter XMF steps back up, 85 mV short;\n"
     "XMS takes whatever vref is handed, and XC1 on x\nmakes that loop's dominant pole"),
    ("trim", ["XMTD", "XMTN", "XMTC", "XC2"]
     + [n for bit in range(TRIM_BITS) for n in (f"XMD{bit}", f"XMKD{bit}", f"XMW{bit}", f"XMX{bit}")], 6,
     "31 equal pfet units on their own gate pt. Bit b\nsteers 2^b of them onto the pnp's base through an\n"
     "nfet whose gate is the trim pin (0 or the rail),\nor to vss through an lvt pfet in its own well, so\n"
     "no unit's drain swings to the supply. One unit\nthrough XRT is one step, about 3 mV; XC2 keeps\n"
     "the base from jumping when a bit moves"),
]


def mim(x, y, row):
    name, top, bottom, side = row
    text = (f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name[1:]} model=cap_mim_m3_1 "
            f"W={side:g} L={side:g} MF=1 spiceprefix=X}}\n")
    text += wire(x, y - 30, x, y - 60, top, 0)
    text += wire(x, y + 30, x, y + 60, bottom, 1)
    text += f"T {{{side:g} x {side:g} um}} {x + 40} {y - 10} 0 0 0.25 0.25 {{}}\n"
    return text


def resistor(x, y, row):
    name, first, last, length, count = row
    prefix = name[1:].lower()
    inner = [f"{prefix}{i}" for i in range(1, count)]
    top = ",".join([first] + inner)
    bottom = ",".join(inner + [last])
    text = (f"C {{sky130_fd_pr/res_xhigh_po.sym}} {x} {y} 0 0 {{name={name[1:]}[0:{count - 1}]\nW={RES_W:g}\n"
            f"L={length:g}\nmodel=res_xhigh_po\nspiceprefix=X\nmult=1}}\n")
    text += wire(x, y - 30, x, y - 70, top, 1)
    text += wire(x, y + 30, x, y + 70, bottom, 1)
    text += wire(x - 20, y, x - 60, y, "vss", 0)
    text += f"T {{{count} strips of {length:g} um in series}} {x + 120} {y - 20} 0 0 0.25 0.25 {{}}\n"
    return text


def pnp(x, y, row):
    name, collector, base, emitter = row
    text = (f"C {{sky130_fd_pr/pnp_05v5.sym}} {x} {y} 0 0 {{name={name[1:]}\nmodel={PNP_MODEL}\nm=1\n"
            "spiceprefix=X\n}\n")
    text += wire(x + 20, y + 30, x + 20, y + 70, collector, 1)
    text += wire(x - 20, y, x - 60, y, base, 0)
    text += wire(x + 20, y - 30, x + 20, y - 70, emitter, 1)
    return text


def label(row):
    name, *_, width, length, count = row
    units = f"{count} units of " if count > 1 else ""
    return f"{units}W = {width:g}, L = {length:g}"


def schematic():
    text = HEADER
    text += ("T {leith_rail_ref: pnp Vbe, five subthreshold source-coupled levels and a buffer, trimmed\n"
             "by a current on the pnp's base; written by xschem/leith_rail_ref.py from sizing/reference.py}"
             " 0 -780 0 0 0.4 0.4 {}\n")
    for index, (kind, pin) in enumerate(PINS):
        text += f"C {{devices/{kind}.sym}} 40 {-660 + 30 * index} 0 0 {{name=p{index + 1} lab={pin}}}\n"
    resistors = {row[0]: row for row in REF_RES}
    pnps = {row[0]: row for row in REF_PNP}
    mims = {row[0]: row for row in REF_MIM}
    for name, members, column, reason in GROUPS:
        x = 200 + 900 * column
        text += f"T {{{name}}} {x} -500 0 0 0.35 0.35 {{}}\n"
        text += f"T {{{reason}}} {x} -460 0 0 0.25 0.25 {{}}\n"
        for row_index, member in enumerate(members):
            y = -100 + 260 * row_index
            if member in resistors:
                text += resistor(x + 40, y, resistors[member])
            elif member in pnps:
                text += pnp(x + 40, y, pnps[member])
            elif member in mims:
                text += mim(x + 40, y, mims[member])
            else:
                text += mos(x + 40, y, MOS[member], label(MOS[member]))
    placed = {member for _, members, _, _ in GROUPS for member in members}
    missing = set(MOS) | set(resistors) | set(pnps) | set(mims)
    if missing - placed:
        raise SystemExit(f"not on the sheet: {sorted(missing - placed)}")
    return text


SYMBOL = """v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 80 0 60 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=trim[4:0] dir=in}
L 4 -120 0 -100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=vref dir=out}
L 4 120 0 100 0 {}
T {vdd} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 44 0 0 0.2 0.2 {hcenter=true}
T {trim[4:0]} -95 -6 0 0 0.2 0.2 {}
T {vref} 95 -6 0 1 0.2 0.2 {}
T {@symname} -100 85 0 0 0.25 0.25 {}
T {@name} -100 -105 0 0 0.25 0.25 {}
T {reference} 0 -32 0 0 0.2 0.2 {hcenter=true layer=13}
"""

if __name__ == "__main__":
    (HERE / "leith_rail_ref.sch").write_text(schematic())
    (HERE / "leith_rail_ref.sym").write_text(SYMBOL)
