"""Ideal boost transfers on the extracted core without a boost, for the tail study in README.md.

The core is the flat extraction of commit e98613b (before any boost was drawn), written by
`signoff extract signoff/leith_rail_core.toml leith_rail_core` in a worktree of that commit.
Each variant adds behavioural elements to a copy of it and runs one bench at one corner:

    python3 runs/boost/ideal_tail.py EXTRACTION_DIR VARIANT BENCH CORNER

The elements are outside the project's cells and exist only here.
"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CONFIG = """include = ["signoff/leith_rail.limits.toml", "signoff/leith_rail.benches.toml"]
name = "ideal"
[vars]
net = "build/extracted"
[library]
cells = ["leith_rail_core", "leith_rail_bias", "leith_rail_amp", "leith_rail_pass"]
netlist = "$net/{cell}.spice"
schematic = "build/netlist/{cell}.spice"
"""
TEMPERATURE = {"tt": 27, "ss_cold": 0, "ff_hot": 70}

# subthreshold slope of the pair at L 4.99
SLOPE = 1.35


def elements(name, corner):
    vt = SLOPE * 8.617e-5 * (273.15 + TEMPERATURE[corner])
    error = "(v(vfb)-v(vref))"
    alive = "(v(nbias) > 0.25 ? 1 : 0)"
    lines = []
    parts = name.split("+")
    base = parts[0]

    # tail grown so that the starved side of the pair keeps `floor`, limited; below 80 nA the
    # pair runs on its own 160 nA until the starved side falls to the floor
    if base.startswith("tail"):
        base, _, delay = base.partition("d")
        floor, _, limit = base[4:].partition("L")
        floor = float(floor or 80) * 1e-9
        limit = float(limit or 3) * 1e-6
        # a first-order lag on the sensed error, for a detector of finite speed
        if delay:
            lines += ["Berror xerror_in vss v = v(vfb) - v(vref)", "Rerror xerror_in xerror 100k",
                      f"Cerror xerror vss {float(delay) * 1e-9 / 1e5:g}"]
            error = "(v(xerror))"
        lines.append(f"Btail xamp_tail vss i = {alive} * min({limit:g}, max(0, {floor:g} * (1 + exp(min(40, abs{error} / {vt:.5g})))"
                     " - 160n))")
    # a detector resting at `rest` nA, mirrored into the tail without the pair's floor
    elif base.startswith("exp"):
        rest = float(base[3:]) * 1e-9
        lines.append(f"Btail xamp_tail vss i = {alive} * min(3u, {rest:g} * (exp(min(40, abs{error} / {vt:.5g})) - 1))")
    elif base.startswith("rail"):
        lines += rail(base[4:])
    elif base.startswith("fvf"):
        added, tied = fvf(base[3:])
        lines += added
        lines.append(f"* tie {tied}")
    elif base != "none":
        raise SystemExit(f"unknown variant {name}")

    for part in parts[1:]:
        # shunt on the rail while it stands above its level
        # shunt on the rail once the pull-up side asks for more than `threshold`
        if part.startswith("shunt"):
            threshold = float(part[5:] or 1) * 1e-6
            demand = f"80n * (1 + exp(min(40, max(0, {error}) / {vt:.5g})))"
            lines.append(f"Bshunt vout vss i = {alive} * min(5u, 5 * max(0, {demand} - {threshold:g}))")
        # rising supply edge lifts the gate
        elif part.startswith("lift"):
            farads = float(part[4:] or 4) * 1e-12
            lines += ["Vlsense vdd xlift_p 0", "Clift xlift_p xlift_n 1p", "Rlift xlift_n vss 1k",
                      f"Blift vdd gate i = {farads / 1e-12:g} * max(0, i(Vlsense))"]
        else:
            raise SystemExit(f"unknown part {part}")
    return lines


def mos(name, drain, gate, source, body, model, w, l, nf=1):
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} ad={0.29 * w / nf:.4g} pd={2 * (w / nf + 0.29):.4g} "
            f"as={0.29 * w / nf:.4g} ps={2 * (w / nf + 0.29):.4g} w={w:g} l={l:g} nf={nf}")


def fvf(options):
    """Transistor tail: each input's sense device, a sixth of a pair side, held at the bias mirror's
    current by a sink on the amplifier's tail; the sinks share one limit on nbias. Options, joined
    by '_': kW and lL (sink width and length), iN (mirror units a side), cF (da, db wiring in fF), tN (fixed tail
    units left of the amplifier's 12; the rest are tied off), sN (sense units in series), jN (mirror
    units in series), dL (a diode of that length at each drain, so that the sink mirrors the
    sense device's shortfall), fW (an lvt follower on nbias that holds each drain up), mW (limit width at L 1.82)."""
    settings = {"k": 1.0, "l": 0.5, "i": 1, "c": 3.0, "t": 12, "s": 3, "j": 1, "d": 0.0, "f": 0.0, "m": 355.0}
    for option in filter(None, options.split("_")):
        settings[option[0]] = type(settings[option[0]])(option[1:])
    lines = []
    for side, gate in (("a", "vfb"), ("b", "vref")):
        drain = f"xboost_d{side}"
        for i in range(settings["i"]):
            stack = ["vdd"] + [f"xboost_p{side}{i}_{j}" for j in range(1, settings["j"])] + [drain]
            lines += [mos(f"Xbi{side}{i}_{j}", stack[j + 1], "xbias_pg", stack[j], "vdd", "pfet_01v8", 2.31, 5.12)
                      for j in range(settings["j"])]
        chain = [drain] + [f"xboost_s{side}{i}" for i in range(1, settings["s"])] + ["xamp_tail"]
        lines += [mos(f"Xbs{side}{i}", chain[i], gate, chain[i + 1], "vss", "nfet_01v8", 0.91, 4.99)
                  for i in range(settings["s"])]
        lines.append(mos(f"Xbk{side}", "xamp_tail", drain, "xboost_lim", "vss", "nfet_01v8", settings["k"], settings["l"]))
        lines.append(f"Cw{side} {drain} vss {settings['c']:g}f")
        if settings["f"]:
            lines.append(mos(f"Xbf{side}", "vdd", "nbias", drain, "vss", "nfet_01v8_lvt", settings["f"], 0.5))
        if settings["d"]:
            lines.append(mos(f"Xbd{side}", drain, drain, "vss", "vss", "nfet_01v8", 0.42, settings["d"]))
    lines.append(mos("Xbl", "xboost_lim", "nbias", "vss", "vss", "nfet_01v8", settings["m"], 1.82,
                     max(1, round(settings["m"] / 17.75))))
    lines.append("Cwl xboost_lim vss 5f")
    return lines, 12 - settings["t"]


def rail(options):
    """Transistor tail boost sensed at vfb itself: an lvt nfet whose source is vfb (rail low) and an
    lvt pfet whose source is vfb (rail high), each a copy of a diode that stands on vref, so that
    each carries its rest current times exp(|error| / n Vt) at once; their currents are mirrored
    into sinks on the amplifier's tail behind one limit on nbias. Options, joined by '_': rN and pN (nfet and
    pfet sensor to diode ratio, 1/N), gN and hN (their tail sink gains), sN (units in series in the
    level chain's source and sink), wW (diode width, L 0.5), mW (limit width, L 1.82), n1 (native
    nfets on the rail-low side, whose threshold leaves headroom at 1.4 V)."""
    settings = {"r": 4, "p": 0, "g": 4, "h": 0, "w": 4.0, "m": 142.0, "n": 0, "s": 2}
    for option in filter(None, options.split("_")):
        settings[option[0]] = type(settings[option[0]])(option[1:])
    width, ratio, gain = settings["w"], settings["r"], settings["g"]
    ratio_p, gain_b = settings["p"] or ratio, settings["h"] or gain
    series = settings["s"]
    low = "nfet_03v3_nvt" if settings["n"] else "nfet_01v8_lvt"
    unit = 0.42
    lines = [
        # level chain through vref: pg unit in, two nbias units in series out
    ]
    top = ["vdd"] + [f"xboost_rs{i}" for i in range(1, series)] + ["xboost_vgn"]
    lines += [mos(f"Xrs{i}", top[i + 1], "xbias_pg", top[i], "vdd", "pfet_01v8", 2.31, 5.12) for i in range(series)]
    bottom = ["xboost_vgp"] + [f"xboost_rk{i}" for i in range(1, series)] + ["vss"]
    lines += [mos(f"Xrk{i}", bottom[i], "nbias", bottom[i + 1], "vss", "nfet_01v8", 1.58, 1.82) for i in range(series)]
    lines += [
        mos("Xrn", "xboost_vgn", "xboost_vgn", "vref", "vss", low, width, 0.5),
        mos("Xrp", "xboost_vgp", "xboost_vgp", "vref", "vdd", "pfet_01v8_lvt", width, 0.5),
        # sensors at vfb
        mos("Xsn", "xboost_x", "xboost_vgn", "vfb", "vss", low, width / ratio, 0.5),
        mos("Xsp", "xboost_z", "xboost_vgp", "vfb", "vdd", "pfet_01v8_lvt", width / ratio_p, 0.5),
        # rail low: x mirrored down to y
        mos("Xmx", "xboost_x", "xboost_x", "vdd", "vdd", "pfet_01v8_lvt", unit, 0.5),
        mos("Xmx2", "xboost_y", "xboost_x", "vdd", "vdd", "pfet_01v8_lvt", unit, 0.5),
        mos("Xmy", "xboost_y", "xboost_y", "vss", "vss", "nfet_01v8", unit, 0.5),
        mos("Xmz", "xboost_z", "xboost_z", "vss", "vss", "nfet_01v8", unit, 0.5),
        mos("Xta", "xamp_tail", "xboost_y", "xboost_lim", "vss", "nfet_01v8", unit * gain, 0.5),
        mos("Xtb", "xamp_tail", "xboost_z", "xboost_lim", "vss", "nfet_01v8", unit * gain_b, 0.5),
        mos("Xbl", "xboost_lim", "nbias", "vss", "vss", "nfet_01v8", settings["m"], 1.82, max(1, round(settings["m"] / 17.75))),
        "Cwx xboost_x vss 2f", "Cwy xboost_y vss 2f", "Cwz xboost_z vss 2f", "Cwl xboost_lim vss 3f",
        "Cwn xboost_vgn vss 2f", "Cwp xboost_vgp vss 2f",
    ]
    return lines


def make(extraction, name, corner):
    out = os.path.join(ROOT, "build", "ideal", f"{name}.{corner}")
    os.makedirs(out, exist_ok=True)
    shutil.copy(os.path.join(extraction, "leith_rail_core.spice"), out)
    path = os.path.join(out, "leith_rail_core.spice")
    text = open(path).read()
    added = elements(name, corner)
    tied = sum(int(line.split()[2]) for line in added if line.startswith("* tie "))
    if tied:
        pattern = r"^(X\d+) xamp_tail nbias vss vss (sky130_fd_pr__nfet_01v8 .* w=1\.58 l=1\.82)$"
        text, found = re.subn(pattern, r"\1 vss vss vss vss \2", text, count=tied, flags=re.M)
        if found != tied:
            raise SystemExit(f"{name}: {found} tail units found, {tied} wanted")
    text = text.replace("\n.ends", "\n" + "\n".join(added) + "\n.ends")
    # the drawn core of today names the amplifier's tail net tail, which the loop bench reaches
    text = re.sub(r"\bxamp_tail\b", "tail", text)
    open(path, "w").write(text)
    return os.path.relpath(out, ROOT)


def main():
    extraction, name, bench, corner = sys.argv[1:5]
    netlists = make(os.path.abspath(extraction), name, corner)
    config = os.path.join(ROOT, "build", "ideal", "ideal.toml")
    with open(config, "w") as handle:
        handle.write(CONFIG)
    result = subprocess.run(["signoff", "sim", os.path.relpath(config, ROOT), bench, "--corner", corner,
                             "-D", f"net={netlists}", "--out", f"build/ideal/out/{name}.{bench}.{corner}"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
