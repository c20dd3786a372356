"""The on-chip reference, leith_rail_ref, at its fixed sizes, and the stand-alone top."""

from sizing.circuit import _mos

TRIM_BITS = 5
RESET_CODE = 0b10000

# Each MOS row is name, drain, gate, source, body, model, W, L, count; count > 1 repeats the
# device as NAME[i]. Ratios that set the output or the trim step are made of equal devices.
MIRROR_P = (1.26, 10.08)
MIRROR_N = (2, 8)
TRIM_UNIT = (2, 16)
SAME_INPUT = (13, 3)
MIXED_INPUT = (8, 2.5)
STAGES = ["same", "same", "same", "same", "mixed"]
# the follower is shorter than the diode above it, so vref stands about 85 mV under the top
# level, a step that moves little with temperature or process
FOLLOWER_L = 1.5
BUFFER_UNITS = 32


def _stage(index, kind, previous):
    """A source-coupled pair: the wide input device on the previous level, the narrow diode on
    the next, both in weak inversion, so the step is n Vt ln K plus, for a mixed pair (nfet_01v8
    in, lvt out), minus the threshold difference. Inputs drain into vref, which the buffer holds,
    so their drain-induced shift does not follow the supply."""
    out = f"v{index}"
    source = f"s{index}"
    model, width, length = ("nfet_01v8_lvt", *SAME_INPUT) if kind == "same" else ("nfet_01v8", *MIXED_INPUT)
    return [
        (f"XMI{index}", "vref", previous, source, "vss", model, width, length, 1),
        (f"XMO{index}", out, out, source, "vss", "nfet_01v8_lvt", 1, 16, 1),
        (f"XMC{index}", f"c{index}", "pg", "vdd", "vdd", "pfet_01v8", *MIRROR_P, 2),
        (f"XMK{index}", out, "pc", f"c{index}", "vdd", "pfet_01v8", 2, 2, 1),
        (f"XMT{index}", source, "ng", "vss", "vss", "nfet_01v8", *MIRROR_N, 2),
    ]


def _rows():
    rows = [
        # PTAT generator: weak-inversion beta multiplier, K = 4
        ("XMG1", "pg", "pg", "vdd", "vdd", "pfet_01v8", *MIRROR_P, 8),
        ("XMG2", "g2", "pg", "vdd", "vdd", "pfet_01v8", *MIRROR_P, 8),
        ("XMG6", "ng", "pc", "g2", "vdd", "pfet_01v8", 8, 2, 1),
        ("XMG3", "ng", "ng", "vss", "vss", "nfet_01v8", *MIRROR_N, 4),
        ("XMG4", "g4", "ng", "src", "vss", "nfet_01v8", *MIRROR_N, 16),
        # the pnp's emitter holds XMG4's drain near ng, clear of the supply
        ("XMG5", "pg", "e", "g4", "vss", "nfet_01v8_lvt", 4, 2, 1),
        # cascode gate
        ("XMB1", "pc", "pc", "vdd", "vdd", "pfet_01v8_hvt", 1, 19.5, 1),
        ("XMB2", "pc", "ng", "vss", "vss", "nfet_01v8", *MIRROR_N, 1),
        # emitter current
        ("XMQ", "ce", "pg", "vdd", "vdd", "pfet_01v8", *MIRROR_P, 2),
        ("XMKQ", "e", "pc", "ce", "vdd", "pfet_01v8", 2, 2, 1),
    ]
    for index, kind in enumerate(STAGES, 1):
        rows += _stage(index, kind, "e" if index == 1 else f"v{index - 1}")
    top = f"v{len(STAGES)}"
    rows += [
        # the buffer's diode is fed beside the top stage's own current
        ("XMC0", f"c{len(STAGES)}", "pg", "vdd", "vdd", "pfet_01v8", *MIRROR_P, 4),
        # buffer: a pfet diode down from the top level, a shorter follower back up, an nfet shunt on vref
        ("XMD", "y", "y", top, top, "pfet_01v8_lvt", 1, 8, 1),
        ("XME", "y", "ng", "vss", "vss", "nfet_01v8", *MIRROR_N, 2),
        ("XMF", "x", "y", "vref", "vref", "pfet_01v8_lvt", 1, FOLLOWER_L, 1),
        ("XMH", "x", "ng", "vss", "vss", "nfet_01v8", *MIRROR_N, 2),
        ("XMS", "vref", "x", "vss", "vss", "nfet_01v8", 1, 4, 1),
        ("XMU", "cu", "pg", "vdd", "vdd", "pfet_01v8", *MIRROR_P, BUFFER_UNITS),
        ("XMKU", "vref", "pc", "cu", "vdd", "pfet_01v8", 8, 2, 1),
        # trim units hang on their own gate, so that their area stays off pg; e holds XMTN's drain
        ("XMTD", "pt", "pt", "vdd", "vdd", "pfet_01v8", *TRIM_UNIT, 8),
        ("XMTN", "tn", "ng", "vss", "vss", "nfet_01v8", *MIRROR_N, 4),
        ("XMTC", "pt", "e", "tn", "vss", "nfet_01v8_lvt", 4, 2, 1),
    ]
    # trim: 31 equal pfet units, steered onto the pnp's base by nfets on the trim pins and to vss
    # by pfets, so that a unit's current never stops and its drain never swings to the supply
    for bit in range(TRIM_BITS):
        rows += [(f"XMD{bit}", f"k{bit}", "pt", "vdd", "vdd", "pfet_01v8", *TRIM_UNIT, 2 ** bit),
                 (f"XMKD{bit}", f"d{bit}", "pc", f"k{bit}", "vdd", "pfet_01v8", 1 if bit < 2 else 2 ** (bit - 1), 2, 1),
                 (f"XMW{bit}", f"d{bit}", f"trim[{bit}]", "base", "vss", "nfet_01v8", 1, 0.5, 1),
                 (f"XMX{bit}", "vss", f"trim[{bit}]", f"d{bit}", f"d{bit}", "pfet_01v8_lvt", 1, 0.5, 1)]
    rows += [
        # start-up: XMN1 copies a K-side unit (source on src) and XMN2 a diode-side unit, whose
        # currents are equal while the generator is dead and 1 to 4 at its running point. XMM2
        # returns half of XMN2's, so pe stays low and XMR lifts st until the generator carries
        # half its running current, at any current and any supply slope. Whole 2 by 8 um units
        # on both sides keep each of the two states ten sigma of mismatch from the switching
        # point (quarter units on 0.42 um pfets gave two). XML holds pe low in the dead state
        # and XC3 through a fast ramp. st pulls pg down through the narrow XMV, which keeps src
        # under 0.4 V, pulls pc down and ties pt to pg; XMA empties st.
        ("XMN1", "pe", "ng", "src", "vss", "nfet_01v8", *MIRROR_N, 1),
        ("XMN2", "pd", "ng", "vss", "vss", "nfet_01v8", *MIRROR_N, 1),
        ("XMM1", "pd", "pd", "vdd", "vdd", "pfet_01v8", 2, 8, 2),
        ("XMM2", "pe", "pd", "vdd", "vdd", "pfet_01v8", 2, 8, 1),
        ("XML", "pe", "vss", "vss", "vss", "nfet_01v8", 1, 1, 1),
        ("XMR", "st", "pe", "vdd", "vdd", "pfet_01v8", 0.42, 8, 1),
        ("XMA", "st", "ng", "vss", "vss", "nfet_01v8", *MIRROR_N, 4),
        ("XMV", "pg", "st", "vss", "vss", "nfet_01v8", 0.42, 4, 1),
        ("XMY", "pc", "st", "vss", "vss", "nfet_01v8", 0.42, 1, 1),
        ("XMZ", "pt", "st", "pg", "vss", "nfet_01v8", 0.42, 1, 1),
    ]
    return rows


REF_MOS = _rows()

# MIM capacitors: name, top plate, bottom plate, side (um)
REF_MIM = [("XC1", "x", "vss", 32), ("XC2", "base", "vss", 22), ("XC3", "pe", "vss", 6)]

# res_xhigh_po strips in series: name, first net, last net, strip length (um), strips. XRG also
# carries the start-up's K-side unit XMN1, so its strips are 16/17 of 125 um
REF_RES = [("XRG", "src", "vss", 117.6, 20), ("XRT", "base", "vss", 100, 17)]
RES_W = 0.35

# vertical pnp, collector on the substrate: name, collector, base, emitter
REF_PNP = [("XQ1", "vss", "base", "e")]
PNP_MODEL = "pnp_05v5_W0p68L0p68"

WIRES = {"vref": 5, "pg": 5, "ng": 5, "base": 5, "e": 3}


def _strips(name, first, last, length, count):
    nets = [first] + [f"{name[1:].lower()}{i}" for i in range(1, count)] + [last]
    return [f"{name}[{i}] {nets[i]} {nets[i + 1]} vss sky130_fd_pr__res_xhigh_po W={RES_W} L={length:g} mult=1 m=1"
            for i in range(count)]


def reference(wires=True):
    """leith_rail_ref as a subcircuit, in the order xschem writes it."""
    pins = " ".join(f"trim[{bit}]" for bit in reversed(range(TRIM_BITS)))
    lines = [f".subckt leith_rail_ref vdd vss {pins} vref"]
    for name, drain, gate, source, body, model, width, length, count in REF_MOS:
        names = [name] if count == 1 else [f"{name}[{i}]" for i in range(count)]
        lines += [_mos(each, drain, gate, source, body, model, width, length) for each in names]
    for row in REF_RES:
        lines += _strips(*row)
    lines += [f"{name} {c} {b} {e} sky130_fd_pr__{PNP_MODEL}" for name, c, b, e in REF_PNP]
    lines += [f"{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={side:g} L={side:g} MF=1 m=1"
              for name, top, bottom, side in REF_MIM]
    if wires:
        lines += [f"Cwire_{net} {net} vss {load}f m=1" for net, load in WIRES.items()]
    lines.append(".ends")
    return "\n".join(lines) + "\n"
