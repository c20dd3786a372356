"""Leaf netlists of leith-rail written from a set of genes, in the form xschem gives them."""

import math

# gene name, low, high, unit
GENES = [
    ("pair_w", 0.9, 4.0, "um"),
    ("pair_l", 2.0, 12.0, "um"),
    ("load_w", 1.0, 12.0, "um"),
    ("load_l", 0.5, 4.0, "um"),
    ("bias_w", 1.0, 4.0, "um"),
    ("bias_l", 1.0, 4.0, "um"),
    ("mirror_w", 0.5, 3.0, "um"),
    ("mirror_l", 2.0, 8.0, "um"),
    ("pass_w", 80.0, 300.0, "um"),
    ("res_l", 40.0, 120.0, "um"),
    ("rz_l", 4.0, 60.0, "um"),
    ("tail_ratio", 4, 14, ""),
    ("bleed_ratio", 4, 16, ""),
    ("cm_side", 25.0, 60.0, "um"),
]
INTEGER = {"tail_ratio", "bleed_ratio"}

PASS_COUNT = 8
PASS_FINGERS = 10
PASS_L = 0.18
RES_SEGMENTS = 4
RES_W = 0.35
BETA_K = 4
SENSE_COUNT = 6
STACK_COUNT = 16
STACK_W, STACK_L = 0.42, 19.5
PAIR_UNITS = 2
LOAD_UNITS = 2

# wire loads until the leaves are drawn, in fF
WIRES = {
    "bias": {"nbias": 5, "pg": 4, "src": 3, "st": 2, "r1": 2, "r2": 2, "r3": 2},
    "amp": {"vfb": 2, "vref": 2, "nbias": 3, "gate": 4, "drain": 3, "tail": 3},
    "pass": {"gate": 10, "nbias": 3, "vout": 10, "zero": 3},
    "boost": {"vgn": 10, "vgp": 17, "x": 6, "y": 8, "z": 7, "lim": 43},
    "core": {"nbias": 15, "gate": 10, "vfb": 8, "vref": 5, "vout": 10, "pg": 5, "tail": 5},
}

# Boost cell, fixed sizes (not genes): each row is name, drain, gate, source, body, model, W, L, count.
# Small units are ratioed by count, never by W, so that every ratio is made of equal devices.
BOOST_CHAIN_SERIES = 4


def _chain(prefix, top, gate, bottom, body, model, width, length, count, inner):
    """count devices in series from top to bottom, named prefix1 (at top) onwards."""
    nets = [top] + [f"{inner}{i}" for i in range(1, count)] + [bottom]
    return [(f"{prefix}{i + 1}", nets[i], gate, nets[i + 1], body, model, width, length, 1) for i in range(count)]


BOOST_MOS = (
    _chain("XMS", "vgn", "pg", "vdd", "vdd", "pfet_01v8", 2.31, 5.12, BOOST_CHAIN_SERIES, "s")
    + [("XMR", "vgn", "vgn", "vref", "vss", "nfet_01v8_lvt", 1, 0.5, 8),
       ("XMQ", "vgp", "vgp", "vref", "vdd", "pfet_01v8_lvt", 0.5, 0.5, 16)]
    + _chain("XMT", "vgp", "nbias", "vss", "vss", "nfet_01v8", 1.58, 1.82, BOOST_CHAIN_SERIES, "t")
    + [("XMN", "x", "vgn", "vfb", "vss", "nfet_01v8_lvt", 1, 0.5, 1),
       ("XMP", "z", "vgp", "vfb", "vdd", "pfet_01v8_lvt", 0.5, 0.5, 1),
       ("XMX1", "x", "x", "vdd", "vdd", "pfet_01v8_lvt", 0.42, 0.5, 1),
       ("XMX2", "y", "x", "vdd", "vdd", "pfet_01v8_lvt", 0.42, 0.5, 1),
       ("XMY", "y", "y", "vss", "vss", "nfet_01v8", 0.42, 0.5, 1),
       ("XMZ", "z", "z", "vss", "vss", "nfet_01v8", 0.42, 0.5, 1),
       ("XMK", "tail", "y", "lim", "vss", "nfet_01v8", 0.42, 0.5, 5),
       ("XMH", "tail", "z", "lim", "vss", "nfet_01v8", 0.42, 0.5, 3),
       ("XML", "lim", "nbias", "vss", "vss", "nfet_01v8", 12, 0.5, 4)]
)
# name, top plate, bottom plate, side in um
BOOST_MIM = []


def rounded(genes):
    """Genes as the schematics hold them: sizes to 0.01 um, ratios to whole devices."""
    out = {}
    for name, low, high, _ in GENES:
        value = min(max(float(genes[name]), low), high)
        out[name] = int(round(value)) if name in INTEGER else round(value, 2)
    return out


def _mos(name, drain, gate, source, body, model, width, length, fingers=1):
    # junction areas and perimeters as the kit's xschem symbols compute them
    per = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    ad, as_ = drains * per * 0.29, sources * per * 0.29
    pd, ps = 2 * drains * (per + 0.29), 2 * sources * (per + 0.29)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} L={length:g} W={width:g} nf={fingers} "
            f"ad={ad:.10g} as={as_:.10g} pd={pd:.10g} ps={ps:.10g} nrd={0.29 / width:.10g} nrs={0.29 / width:.10g} "
            f"sa=0 sb=0 sd=0 mult=1 m=1")


def _wires(cell, wires=True):
    if not wires:
        return []
    return [f"Cwire_{net} {net} vss {load}f m=1" for net, load in WIRES[cell].items()]


def bias(genes, wires=True, res_scale=1.0):
    g = rounded(genes)
    w, l = g["bias_w"], g["bias_l"]
    lines = [".subckt leith_rail_bias vdd vss nbias pg"]
    lines.append(_mos("XM1", "nbias", "nbias", "vss", "vss", "nfet_01v8", w, l))
    lines += [_mos(f"XM2[{i}]", "pg", "nbias", "src", "vss", "nfet_01v8", w, l) for i in range(BETA_K)]
    chain = ["src", "r1", "r2", "r3", "vss"]
    lines += [f"XR1[{i}] {chain[i]} {chain[i + 1]} vss sky130_fd_pr__res_xhigh_po W={RES_W} L={g['res_l'] * res_scale:.6g} mult=1 m=1"
              for i in range(RES_SEGMENTS)]
    lines.append(_mos("XM3", "nbias", "pg", "vdd", "vdd", "pfet_01v8", g["mirror_w"], g["mirror_l"]))
    lines.append(_mos("XM4", "pg", "pg", "vdd", "vdd", "pfet_01v8", g["mirror_w"], g["mirror_l"]))
    stack = ["vdd"] + [f"s{i}" for i in range(1, STACK_COUNT)] + ["st"]
    lines += [_mos(f"XM5[{i}]", stack[i + 1], "vss", stack[i], "vdd", "pfet_01v8", STACK_W, STACK_L)
              for i in range(STACK_COUNT)]
    lines += [_mos(f"XM6[{i}]", "st", "nbias", "vss", "vss", "nfet_01v8", w, l) for i in range(SENSE_COUNT)]
    lines.append(_mos("XM7", "pg", "st", "vss", "vss", "nfet_01v8", 0.42, 1))
    lines += _wires("bias", wires)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def amp(genes, tail_slots=None, wires=True):
    g = rounded(genes)
    lines = [".subckt leith_rail_amp vdd vss vfb vref nbias gate tail"]
    pair_w, load_w = g["pair_w"] / PAIR_UNITS, g["load_w"] / LOAD_UNITS
    lines += [_mos(f"XM1[{i}]", "drain", "vfb", "tail", "vss", "nfet_01v8", pair_w, g["pair_l"]) for i in range(PAIR_UNITS)]
    lines += [_mos(f"XM2[{i}]", "gate", "vref", "tail", "vss", "nfet_01v8", pair_w, g["pair_l"]) for i in range(PAIR_UNITS)]
    lines += [_mos(f"XM3[{i}]", "drain", "drain", "vdd", "vdd", "pfet_01v8_lvt", load_w, g["load_l"]) for i in range(LOAD_UNITS)]
    lines += [_mos(f"XM4[{i}]", "gate", "drain", "vdd", "vdd", "pfet_01v8_lvt", load_w, g["load_l"]) for i in range(LOAD_UNITS)]
    lines += _units("XM5", "tail", g["tail_ratio"], tail_slots, g)
    lines += _wires("amp", wires)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def pass_device(genes, bleed_slots=None, wires=True, res_scale=1.0):
    g = rounded(genes)
    width = round(g["pass_w"], 2)
    lines = [".subckt leith_rail_pass vdd vss gate nbias vout"]
    lines += [_mos(f"XM1[{i}]", "vout", "gate", "vdd", "vdd", "pfet_01v8", width, PASS_L, PASS_FINGERS)
              for i in range(PASS_COUNT)]
    lines.append(f"XC1 gate zero sky130_fd_pr__cap_mim_m3_1 W={g['cm_side']:g} L={g['cm_side']:g} MF=1 m=1")
    lines.append(f"XR1 zero vout vss sky130_fd_pr__res_xhigh_po W={RES_W} L={g['rz_l'] * res_scale:.6g} mult=1 m=1")
    lines += _units("XM2", "vout", g["bleed_ratio"], bleed_slots, g)
    lines += _wires("pass", wires)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def boost(wires=True):
    """The boost cell at its fixed sizes."""
    lines = [".subckt leith_rail_boost vdd vss vfb vref nbias pg tail"]
    for name, drain, gate, source, body, model, width, length, count in BOOST_MOS:
        names = [name] if count == 1 else [f"{name}[{i}]" for i in range(count)]
        lines += [_mos(each, drain, gate, source, body, model, width, length) for each in names]
    lines += [f"{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={side:g} L={side:g} MF=1 m=1"
              for name, top, bottom, side in BOOST_MIM]
    lines += _wires("boost", wires)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _units(name, drain, count, slots, g):
    """Mirror units from nbias. With slots, units past count are tied off to vss, so that every
    candidate's deck holds the same devices in the same order and meets the same mismatch draws."""
    slots = count if slots is None else slots
    if count > slots:
        raise ValueError(f"{name}: {count} units do not fit in {slots} slots")
    return [_mos(f"{name}[{i}]", drain if i < count else "vss", "nbias" if i < count else "vss", "vss", "vss",
                 "nfet_01v8", g["bias_w"], g["bias_l"]) for i in range(slots)]


def core(wires=True):
    """The core as spice/leith_rail_core.spice joins the leaves, with the estimated wires between them."""
    lines = [".subckt leith_rail_core vdd vss vref vout vfb", "xbias vdd vss nbias pg leith_rail_bias",
             "xamp vdd vss vfb vref nbias gate tail leith_rail_amp", "xpass vdd vss gate nbias vout leith_rail_pass",
             "xboost vdd vss vfb vref nbias pg tail leith_rail_boost"]
    lines += _wires("core", wires)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def leaves(genes, padded=False, res_scale=1.0):
    """Every leaf and the core. res_scale multiplies every res_xhigh_po length, since ngspice drops the
    resistor's temperature coefficient."""
    tail = max(h for n, _, h, _ in GENES if n == "tail_ratio") if padded else None
    bleed = max(h for n, _, h, _ in GENES if n == "bleed_ratio") if padded else None
    return (bias(genes, res_scale=res_scale) + amp(genes, tail) + pass_device(genes, bleed, res_scale=res_scale)
            + boost() + core())


def gate_areas(genes):
    """Gate area of every transistor, in um2."""
    g = rounded(genes)
    unit = g["bias_w"] * g["bias_l"]
    areas = [unit] * (1 + BETA_K + SENSE_COUNT + g["tail_ratio"] + g["bleed_ratio"])
    areas += [g["mirror_w"] * g["mirror_l"]] * 2 + [STACK_W * STACK_L] * STACK_COUNT + [0.42 * 1.0]
    areas += [g["pair_w"] / PAIR_UNITS * g["pair_l"]] * (2 * PAIR_UNITS)
    areas += [g["load_w"] / LOAD_UNITS * g["load_l"]] * (2 * LOAD_UNITS)
    areas += [g["pass_w"] * PASS_L] * PASS_COUNT
    areas += [row[6] * row[7] for row in BOOST_MOS for _ in range(row[8])]
    return areas


START = {
    "pair_w": 1.5, "pair_l": 4.0, "load_w": 4.0, "load_l": 1.5, "bias_w": 2.0, "bias_l": 2.0,
    "mirror_w": 1.0, "mirror_l": 4.0, "pass_w": 175.0, "res_l": 75.0, "rz_l": 15.0,
    "tail_ratio": 8, "bleed_ratio": 9, "cm_side": 40.0,
}
