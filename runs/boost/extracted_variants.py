"""Variants of the boost on the extracted core, for the attempts recorded in README.md.

Each variant copies the flat extraction in build/extracted (written by
`signoff extract signoff/leith_rail_core.toml leith_rail_core` from the drawn cell), edits or
adds device lines, and simulates one bench of signoff/leith_rail.benches.toml at one corner:

    python3 runs/boost/extracted_variants.py VARIANT BENCH CORNER

Attempts 14 to 17 of README.md edit the extraction of the cell drawn at commit 2c72454, which is
still the cell drawn; the C1 sizes and attempt 18 were first run on the switch cell of attempt 17,
a drawn layout that was not kept, and the script now applies them to the cell drawn. Added wiring is a capacitor to vss of the size named.
Devices are found by their terminals and model, so an edit that matches no line, or more than the
count it expects, stops the run.
"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CONFIG = """include = ["signoff/leith_rail.limits.toml", "signoff/leith_rail.benches.toml"]
name = "variants"
[vars]
net = "build/extracted"
[library]
cells = ["leith_rail_core", "leith_rail_bias", "leith_rail_amp", "leith_rail_pass", "leith_rail_boost"]
netlist = "$net/{cell}.spice"
schematic = "build/netlist/{cell}.spice"
"""


def mos(name, drain, gate, source, body, model, w, l):
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} ad={0.29 * w:.4g} pd={2 * w + 0.58:.4g} "
            f"as={0.29 * w:.4g} ps={2 * w + 0.58:.4g} w={w:g} l={l:g}")


def mim(name, top, bottom, side):
    return f"{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 l={side} w={side}"


def device(drain, gate, source, model):
    """Pattern of an extracted device line: X<n> drain gate source body model ..."""
    return rf"^(X\d+) {drain} {gate} {source} (\S+) sky130_fd_pr__{model} "


def retype(drain, gate, source, model, new_model, new_source=None, length=None):
    """Edit: the device found keeps its place and takes another model, source or length."""
    source_out = new_source or source
    edit = (device(drain, gate, source, model), rf"\1 {drain} {gate} {source_out} \2 sky130_fd_pr__{new_model} ")
    return [edit] + ([(device(drain, gate, source_out, new_model) + r"(.*) l=\S+$", rf"\1 {drain} {gate} {source_out} \2 "
                      rf"sky130_fd_pr__{new_model} \3 l={length}")] if length else [])


MA3 = ("xboost_adrain", "xboost_adrain", "vdd", "pfet_01v8")
MA4 = ("gate", "xboost_adrain", "vdd", "pfet_01v8")
MA5 = ("xboost_atail", "xboost_kick", "vss", "nfet_01v8")


def enable(w, l=0.5):
    """MA5's source through an nfet on nbias: the auxiliary tail is off while the bias is dead."""
    edits = [(device(*MA5), r"\1 xboost_atail xboost_kick xboost_aen \2 sky130_fd_pr__nfet_01v8 ")]
    return edits, [mos("Xen", "xboost_aen", "nbias", "vss", "vss", "nfet_01v8", w, l)]


def direct_dip(count):
    """The first `count` common-gate dip devices drain into the pass gate instead of ad."""
    return [(device("xboost_ad", "xboost_vb", "xboost_ds", "nfet_01v8"), r"\1 gate xboost_vb xboost_ds \2 sky130_fd_pr__nfet_01v8 ", count)]


def sink(pattern_drain, w=None, l=None):
    return [(device(pattern_drain, "nbias", "vss", "nfet_01v8") + r"(.*) w=\S+ l=\S+$",
             rf"\1 {pattern_drain} nbias vss \2 sky130_fd_pr__nfet_01v8 \3 w={w} l={l}")]


def lvt_mirror(length=None):
    return retype(*MA3, "pfet_01v8_lvt", length=length) + retype(*MA4, "pfet_01v8_lvt", length=length)


def supply_edge_trip(rising_only=False):
    """The supply-edge trip of boost_y1.spice, 40 fF of wiring on f and ff."""
    lines = [mim("Xcf", "xboost_f", "vss", 22),
             mos("Xmf1", "xboost_f", "xboost_f", "vdd", "vdd", "pfet_01v8", 0.42, 4),
             mos("Xmf2", "xboost_f", "nbias", "vss", "vss", "nfet_01v8", 0.42, 8),
             mos("Xmk3b", "xboost_kick", "xboost_f", "vdd", "vdd", "pfet_01v8", 0.42, 4), "Cwf xboost_f vss 40f"]
    if not rising_only:
        lines += [mos("Xmf3", "xboost_ff", "xboost_f", "vdd", "vdd", "pfet_01v8", 0.42, 4),
                  mos("Xmf4", "xboost_ff", "nbias", "vss", "vss", "nfet_01v8", 0.42, 16),
                  mos("Xmk4", "xboost_kick", "xboost_ff", "vdd", "vdd", "pfet_01v8", 0.42, 0.5), "Cwff xboost_ff vss 40f"]
    return lines


def supply_feed_forward(units, falling=False):
    """A pfet diode on a capacitor to vss, mirrored `units` times into the pass gate (rising supply);
    with falling, a common-gate nfet on vb whose source a capacitor couples to vdd (falling supply)."""
    lines = [mim("Xcf", "xboost_f", "vss", 22),
             mos("Xmf1", "xboost_f", "xboost_f", "vdd", "vdd", "pfet_01v8", 0.42, 4),
             mos("Xmf2", "xboost_f", "nbias", "vss", "vss", "nfet_01v8", 0.42, 8), "Cwf xboost_f vss 40f"]
    lines += [mos(f"Xmff{i}", "gate", "xboost_f", "vdd", "vdd", "pfet_01v8", 0.42, 4) for i in range(units)]
    if falling:
        lines += [mim("Xcf2", "vdd", "xboost_s2", 30),
                  mos("Xms2", "xboost_s2", "nbias", "vss", "vss", "nfet_01v8", 0.42, 1.82), "Cws2 xboost_s2 vss 40f",
                  mos("Xmg0", "gate", "xboost_vb", "xboost_s2", "vss", "nfet_01v8", 1, 2)]
    return lines


def variant(name):
    """(edits, added lines) of each variant in README.md."""
    e, a = [], []
    if name in ("en60", "en100", "en200"):
        e, a = enable(float(name[2:]))
    elif name == "d1":
        e = direct_dip(4)
    elif name == "d1en":
        e, a = enable(200)
        e += direct_dip(4)
    elif name == "d2":
        e = direct_dip(2)
    elif name == "d3":
        e = direct_dip(2) + sink("xboost_ds", 1.26, 1.82)
    elif name == "d4":
        e = direct_dip(4) + sink("xboost_ds", 1.26, 1.82)
    elif name in ("p1", "p2"):
        e = sink("xboost_pb", 0.42, 1.82 if name == "p1" else 4)
    elif name == "enp2":
        e, a = enable(200)
        e += sink("xboost_pb", 0.42, 4)
    elif name == "lvtp":
        e = lvt_mirror()
    elif name in ("lvtL1", "lvtL2"):
        e = lvt_mirror(length=int(name[-1]))
    elif name in ("lvte", "lvtr"):
        e, a = lvt_mirror(), supply_edge_trip(rising_only=name == "lvtr")
    elif name in ("lvtc30", "lvtc40"):
        e, a = lvt_mirror(), [mim("Xcff", "vdd", "gate", int(name[-2:]))]
    elif name in ("ff4", "ff8"):
        a = supply_feed_forward(int(name[2:]))
    elif name == "ffb":
        a = supply_feed_forward(8, falling=True)
    elif name in ("c20", "c28"):
        e = [(r"^(X\d+) vfb xboost_uu sky130_fd_pr__cap_mim_m3_1 l=12 w=12$", rf"\1 vfb xboost_uu sky130_fd_pr__cap_mim_m3_1 "
              rf"l={name[1:]} w={name[1:]}")]
    elif name != "drawn":
        raise SystemExit(f"unknown variant {name}")
    return e, a


def make(name):
    out = os.path.join(ROOT, "build", "variants", name)
    os.makedirs(out, exist_ok=True)
    for entry in os.listdir(os.path.join(ROOT, "build", "extracted")):
        if entry.endswith(".spice"):
            shutil.copy(os.path.join(ROOT, "build", "extracted", entry), out)
    path = os.path.join(out, "leith_rail_core.spice")
    text = open(path).read()
    edits, added = variant(name)
    for edit in edits:
        pattern, replacement, *count = edit
        text, found = re.subn(pattern, replacement, text, count=count[0] if count else 0, flags=re.M)
        if found != (count[0] if count else 1):
            raise SystemExit(f"{name}: {pattern!r} matched {found} lines")
    if added:
        text = text.replace("\n.ends", "\n" + "\n".join(added) + "\n.ends")
    open(path, "w").write(text)
    return os.path.relpath(out, ROOT)


def main():
    name, bench, corner = sys.argv[1:4]
    netlists = make(name)
    config = os.path.join(ROOT, "build", "variants", "variants.toml")
    with open(config, "w") as handle:
        handle.write(CONFIG)
    result = subprocess.run(["signoff", "sim", os.path.relpath(config, ROOT), bench, "--corner", corner,
                             "-D", f"net={netlists}", "--out", f"build/variants/out/{name}.{bench}.{corner}"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
