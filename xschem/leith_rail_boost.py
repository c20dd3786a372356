"""Writes xschem/leith_rail_boost.sch and .sym from the boost sizes in sizing/circuit.py."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from sizing.circuit import BOOST_MIM, BOOST_MOS  # noqa: E402

HEADER = "v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PINS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vfb"), ("ipin", "vref"), ("ipin", "nbias"), ("ipin", "pg"),
        ("iopin", "tail")]

# groups, their place on the sheet and the reasons beside them
GROUPS = [
    ("levels", [row[0] for row in BOOST_MOS if row[0].startswith("XMS")] + ["XMR", "XMQ"]
     + [row[0] for row in BOOST_MOS if row[0].startswith("XMT")], 0,
     "four bias units in series each way pass about 3.4 nA\nthrough vref: vgn stands a diode above vref and vgp\n"
     "a diode below it. Above about 1.55 V of supply vref\nsees only the two chains' mismatch; below it the\nupper chain runs short of headroom and vref takes\nthe difference"),
    ("sensors", ["XMN", "XMP"], 1,
     "copies of the diodes with their sources on vfb itself:\nMN carries an eighth of the chain's current times\n"
     "exp(-error / n Vt), MP a sixteenth times exp(+error / n Vt),\nwith no node to charge first. MP's current is drawn\n"
     "from the rail, so it also sinks the rail while it is high"),
    ("mirrors", ["XMX1", "XMX2", "XMY", "XMZ"], 2,
     "lvt pfets keep x high enough for MN at 1.4 V"),
    ("tail sinks and limit", ["XMK", "XMH", "XML"], 3,
     "5 and 3 units on the amplifier's tail: its current\ngrows with the error on either side and the pair\n"
     "turns it into gate current. The limit on nbias\ncaps the tail and turns the boost off while the\nbias is dead; it is short so that its gate adds\nlittle to nbias"),
]

MOS = {row[0]: row for row in BOOST_MOS}
MIM = {row[0]: row for row in BOOST_MIM}


LABELS = iter(range(1, 1000))


def wire(x1, y1, x2, y2, net, flip):
    return (f"N {x1} {y1} {x2} {y2} {{lab={net}}}\n"
            f"C {{devices/lab_pin.sym}} {x2} {y2} 0 {flip} {{name=l{next(LABELS)} lab={net}}}\n")


def mos(x, y, row, label):
    name, drain, gate, source, body, model, width, length, count = row
    short = name[1:] if count == 1 else f"{name[1:]}[0:{count - 1}]"
    text = (f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={short}\nW={width:g}\nL={length:g}\nnf=1\nmult=1\n"
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\n"
            f"model={model}\nspiceprefix=X\n}}\n")
    down = 1 if model.startswith("pfet") else -1
    text += wire(x + 20, y + 30 * down, x + 20, y + 70 * down, drain, 1)
    text += wire(x + 20, y - 30 * down, x + 20, y - 70 * down, source, 1)
    text += wire(x - 20, y, x - 60, y, gate, 0)
    text += wire(x + 20, y, x + 100, y, body, 1)
    if label:
        text += f"T {{{label}}} {x + 120} {y - 20} 0 0 0.25 0.25 {{}}\n"
    return text


def mim(x, y, row):
    name, top, bottom, side = row
    text = (f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name[1:]} model=cap_mim_m3_1 "
            f"W={side:g} L={side:g} MF=1 spiceprefix=X}}\n")
    text += wire(x, y - 30, x, y - 60, top, 0)
    text += wire(x, y + 30, x, y + 60, bottom, 1)
    text += f"T {{{side:g} x {side:g} um}} {x + 40} {y - 10} 0 0 0.25 0.25 {{}}\n"
    return text


def label(row):
    name, *_, width, length, count = row
    units = f"{count} units of " if count > 1 else ""
    return f"{units}W = {width:g}, L = {length:g}"


def schematic():
    text = HEADER
    text += ("T {leith_rail_boost: tail sinks driven by sensors whose sources sit on vfb\n"
             "written by xschem/leith_rail_boost.py from sizing/circuit.py} 0 -780 0 0 0.4 0.4 {}\n")
    for index, (kind, pin) in enumerate(PINS):
        text += f"C {{devices/{kind}.sym}} 40 {-660 + 30 * index} 0 0 {{name=p{index + 1} lab={pin}}}\n"
    for name, members, column, reason in GROUPS:
        x = 200 + 900 * column
        text += f"T {{{name}}} {x} -500 0 0 0.35 0.35 {{}}\n"
        if reason:
            text += f"T {{{reason}}} {x} -460 0 0 0.25 0.25 {{}}\n"
        for row_index, member in enumerate(members):
            y = -200 + 260 * row_index
            if member in MIM:
                text += mim(x + 40, y, MIM[member])
            else:
                text += mos(x + 40, y, MOS[member], label(MOS[member]))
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
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 100 0 80 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vfb dir=in}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vref dir=in}
L 4 -120 0 -100 0 {}
B 5 -122.5 37.5 -117.5 42.5 {name=nbias dir=in}
L 4 -120 40 -100 40 {}
B 5 -122.5 57.5 -117.5 62.5 {name=pg dir=in}
L 4 -120 60 -100 60 {}
B 5 117.5 -2.5 122.5 2.5 {name=tail dir=inout}
L 4 120 0 100 0 {}
T {vdd} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 64 0 0 0.2 0.2 {hcenter=true}
T {vfb} -95 -46 0 0 0.2 0.2 {}
T {vref} -95 -6 0 0 0.2 0.2 {}
T {nbias} -95 34 0 0 0.2 0.2 {}
T {pg} -95 54 0 0 0.2 0.2 {}
T {tail} 95 -6 0 1 0.2 0.2 {}
T {@symname} -100 105 0 0 0.25 0.25 {}
T {@name} -100 -125 0 0 0.25 0.25 {}
T {boost} 0 -52 0 0 0.2 0.2 {hcenter=true layer=13}
"""

if __name__ == "__main__":
    (HERE / "leith_rail_boost.sch").write_text(schematic())
    (HERE / "leith_rail_boost.sym").write_text(SYMBOL)
