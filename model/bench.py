"""The model bench: block simulations at one corner, the model built from them, and the extracted
regulator at the same corner to hold it against."""

import json
import os
import re
from pathlib import Path

import numpy as np

from sizing.reference import RESET_CODE, TRIM_BITS

from . import equations as eq
from .spice import STEPPING, SimulationError, printed, run, table

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "runs" / "size" / "chosen.json"

REFERENCE = 1.0
LOAD = 10e-6
LOADS = (1e-6, 10e-6, 100e-6)
SUPPLIES = (1.4, 1.8)
CAPACITANCE = "5p"
NOISE_BAND = (10.0, 100e3)

# strips of the resistor deck, um
SHORT_STRIP = 10.0
LONG_STRIP = 100.0

# the amplifier deck raises vfb by 1 mV for the slope of its output current
STEP = 1e-3

# the reference block: a 1 bit is driven at the regulated level through the pin's 10 kOhm
CODES = 2**TRIM_BITS
TRIM_SOURCE = "10k"
REFERENCE_LOAD = "1p"
TRIM_TEMPERATURE = 27.0

# one transient: the supply ramp and 3 ms at the reset code, then 1 ms a code and at each end
# of the supply range, or 1.5 ms after a move of more than one code or of the supply. An output
# is the average of the last 50 us of its hold, which must have moved less than 1 mV in its last
# 100 us (1 mV in the first hold's last 0.5 ms). The reference settles in milliseconds at ss_cold
# and 1.4 V: there a hold of 0.5 ms after a code that turns the lowest bit on still moved 1.25 mV
# in its last 100 us, and a hold of 1 ms moves at most 0.03 mV.
RAMP = 100e-6
FIRST_HOLD = 3e-3
FIRST_SPAN = 0.5e-3
FIRST_SETTLED = 1e-3
HOLD = 1.0e-3
LONG_HOLD = 1.5e-3
SPAN = 100e-6
SETTLED = 1e-3
AVERAGE = 50e-6
EDGE = 1e-6
PINS = {"vdd", "vss", "vref", "0"}
NET = re.compile(r"^[a-z_][a-z0-9_]*$", re.IGNORECASE)

# a live reference: its generator's resistor carries 10 to 200 mV and the supply under 1 uA
SOURCE_RANGE = (0.01, 0.2)
REFERENCE_CURRENT = 1e-6

# the top: read at the end of a 2 ms supply ramp. The run fails while the output still moves or
# while the reference inside is dead or off its range (its src outside SOURCE_RANGE); a settled
# output at the wrong level, or a top that draws far more than its load, is a figure that the
# agreement row judges, not a run that failed
TOP_SETTLE = 2e-3
TOP_WINDOW = 50e-6
TOP_SETTLED = 1e-3

# res_xhigh_po instances of the extracted netlists
RESISTOR = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_xhigh_po\S*\s.*\bl=([0-9.eE+-]+)", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)


class Corner:
    def __init__(self, environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.kelvin = float(environ["SIGNOFF_TEMP"]) + 273.15
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.workdir = Path(environ["SIGNOFF_DIR"])
        except (KeyError, ValueError) as missing:
            raise SimulationError(f"signoff did not set {missing}") from None
        self.supplies = sorted(set(SUPPLIES) | {self.vdd})


def supply_key(supply):
    return round(float(supply), 6)


# sizes

def chosen_sizes(path=SIZES):
    path = Path(path)
    try:
        sizes = json.loads(path.read_text())
    except (OSError, ValueError) as failure:
        raise SimulationError(f"chosen sizes: {failure}") from None
    if not isinstance(sizes, dict):
        raise SimulationError(f"{path}: not a table of sizes")
    return sizes


def unit_geometry(sizes):
    """The bias deck's probe: one mirror unit of the bias cell, junctions as the kit's xschem
    symbol computes them for one finger."""
    try:
        width, length = float(sizes["bias_w"]), float(sizes["bias_l"])
    except (KeyError, TypeError, ValueError) as missing:
        raise SimulationError(f"chosen sizes: no bias unit size ({missing})") from None
    if not (width > 0 and length > 0):
        raise SimulationError(f"chosen sizes: bias unit {width:g} by {length:g} um")
    return {
        "unit_width": f"{width:g}",
        "unit_length": f"{length:g}",
        "unit_area": f"{0.29 * width:.6g}",
        "unit_perimeter": f"{2 * (width + 0.29):.6g}",
        "unit_squares": f"{0.29 / width:.6g}",
    }


# resistor bodies

def resistor_line(corner):
    """Body resistance of a res_xhigh_po strip against its length, and how much of its thermal
    noise the kit's model gives in .noise."""
    log = run("resistor", corner.workdir, header=corner.header, short_length=f"{SHORT_STRIP:g}",
              long_length=f"{LONG_STRIP:g}")
    short, long = printed(log, "resistor", 2)[0]
    heard = printed(log, "resistor_noise", 1)[0][0]
    return resistor_body(short, long, heard, corner.kelvin), kit_noise_ratio(long, heard, corner.kelvin)


def resistor_body(short, long, heard, kelvin):
    """The strip's resistance against length, from the deck's two strips, less the part whose
    noise the kit's model already gives."""
    if not 0 < short < long:
        raise SimulationError(f"resistor line is not sane: {short:g} and {long:g} ohm")

    # The kit's body is a behavioural resistor, which is silent in .noise: only its heads are heard.
    heads = eq.noise_resistance(heard, kelvin)
    per_um = (long - short) / (LONG_STRIP - SHORT_STRIP)

    def body(length):
        return short + per_um * (length - SHORT_STRIP) - heads

    return body


def kit_noise_ratio(long, heard, kelvin):
    """The long strip's noise in .noise over its full thermal noise."""
    return float(np.sqrt(eq.noise_resistance(heard, kelvin) / long))


def expanded(path, depth=0):
    """A netlist's text with its .include lines replaced by the files they name: signoff hands a
    bench its cells either as one file or as a file of includes."""
    if depth > 4:
        raise SimulationError(f"{path}: includes nest deeper than four")
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        found = INCLUDE.match(line)
        lines.append(expanded(path.parent / found.group(1), depth + 1) if found else line)
    return "\n".join(lines)


def strips(text):
    """res_xhigh_po instances whose two ends differ, counted by their words alone."""
    count = 0
    for line in text.splitlines():
        words = line.split()
        if len(words) < 5 or not words[0].lower().startswith("x"):
            continue
        if any("res_xhigh_po" in word.lower() for word in words[4:]) and words[1] != words[2]:
            count += 1
    return count


def with_resistor_noise(text, body):
    """The netlist with each resistor body's thermal noise put back: a resistor of the body's value
    shorted by a 0 V source, whose noise current a CCCS drives across the strip."""
    lines, count = [], 0
    for line in text.splitlines():
        lines.append(line)
        found = RESISTOR.match(line)
        if not found or found.group(2) == found.group(3):
            continue
        name, a, b, length = found.group(1), found.group(2), found.group(3), float(found.group(5))
        resistance = body(length)
        if not resistance > 0:
            raise SimulationError(f"{name}: body of {length:g} um comes out at {resistance:g} ohm")
        tag = f"{name.lower()}_noise"
        lines += [
            f"r{tag} n{tag} 0 {resistance:.6g}",
            f"v{tag} n{tag} 0 0",
            f"f{tag} {a} {b} v{tag} 1",
        ]
        count += 1
    return "\n".join(lines) + "\n", count


def noisy_netlist(text, body):
    """with_resistor_noise, which must reach every strip that the netlist holds."""
    noisy, count = with_resistor_noise(text, body)
    held = strips(text)
    if held == 0:
        raise SimulationError("no res_xhigh_po in the netlists: nothing to put noise back into")
    if count != held:
        raise SimulationError(f"resistor noise put back into {count} of the {held} res_xhigh_po strips")
    return noisy


# block simulations

def same_grid(first, second):
    return len(first) == len(second) and np.allclose(first, second)


def volts(values):
    return ", ".join(f"{value:g}" for value in values) + " V"


def bias_block(corner, netlist, sizes):
    log = run("bias", corner.workdir, header=corner.header, netlist=netlist, vdd=corner.vdd,
              supplies=" ".join(f"{s:g}" for s in corner.supplies), **unit_geometry(sizes))
    return read_bias(log, corner.workdir, corner.supplies)


def read_bias(log, folder, supplies):
    rows = printed(log, "bias", 4)
    if len(rows) != len(supplies) or not np.allclose(rows[:, 0], supplies):
        raise SimulationError(f"bias: points at {volts(rows[:, 0])} for supplies of {volts(supplies)}")
    for supply, nbias, unit, resistor in rows:
        if nbias < 0.2 or resistor > 1 or unit <= 0:
            raise SimulationError(f"bias at {supply:g} V is not alive: nbias {nbias:g} V, unit {unit:g} A, resistor {resistor:g} V")
    frequency, (noise,) = table(Path(folder) / "bias_noise.txt", complex_columns=False)
    return {
        "nbias": {supply_key(s): nb for s, nb, _, _ in rows},
        "unit": {supply_key(s): u for s, _, u, _ in rows},
        "frequency": frequency,
        "noise": noise,
    }


def pass_block(corner, netlist, bias):
    nbias = bias["nbias"]
    log = run("pass", corner.workdir, header=corner.header, netlist=netlist, vdd=corner.vdd,
              nbias=nbias[supply_key(corner.vdd)], vref=REFERENCE, cload=CAPACITANCE, load=LOAD,
              supplies=" ".join(f"{s:g}" for s in corner.supplies),
              biases=" ".join(f"{nbias[supply_key(s)]:.9g}" for s in corner.supplies))
    return read_pass(log, corner.workdir, corner.supplies, corner.vdd)


def read_pass(log, folder, supplies, vdd):
    folder = Path(folder)

    # gate voltage that delivers each load into vout at the reference
    gate, gm = {}, None
    for point, supply in enumerate(supplies):
        sweep, (delivered,) = table(folder / f"pass_dc_{point}", complex_columns=False)
        for load in LOADS:
            level = eq.crossing(sweep, delivered, load)
            gate[(supply_key(supply), load)] = level
            if supply_key(supply) == supply_key(vdd) and load == LOAD:
                gm = -np.interp(level, sweep, np.gradient(delivered, sweep))
    if gm is None:
        raise SimulationError(f"pass: no sweep at the corner's supply of {vdd:g} V")

    through, held_gate, held_out = printed(log, "pass_op", 3)[0]
    if abs(through - LOAD) > 0.02 * LOAD or abs(held_out - REFERENCE) > 1e-3:
        raise SimulationError(f"pass operating point is off: {through:g} A at vout {held_out:g} V")

    frequency, (gain, admittance) = table(folder / "pass_gate.txt", complex_columns=True)
    _, (bleed,) = table(folder / "pass_bias.txt", complex_columns=True)
    _, (impedance,) = table(folder / "pass_output.txt", complex_columns=True)
    noise_frequency, (noise,) = table(folder / "pass_noise.txt", complex_columns=False)
    if not same_grid(noise_frequency, frequency):
        raise SimulationError("pass noise and AC grids differ")
    output = abs(impedance[0])
    pole = eq.crossing(frequency, np.abs(impedance), output / np.sqrt(2))
    return {
        "gate": gate, "gm": gm, "gds": 1 / output, "pole": pole,
        "frequency": frequency, "gain": gain, "admittance": admittance, "bleed": bleed,
        "noise": noise,
    }


def amp_points(supplies):
    return [(s, load) for s in supplies for load in LOADS]


def amp_block(corner, netlist, bias, passing):
    nbias, gate = bias["nbias"], passing["gate"]
    points = amp_points(corner.supplies)
    log = run("amp", corner.workdir, header=corner.header, netlist=netlist, vdd=corner.vdd,
              nbias=nbias[supply_key(corner.vdd)], vref=REFERENCE,
              gate=f"{gate[(supply_key(corner.vdd), LOAD)]:.9g}",
              supplies=" ".join(f"{s:g}" for s, _ in points),
              biases=" ".join(f"{nbias[supply_key(s)]:.9g}" for s, _ in points),
              gates=" ".join(f"{gate[(supply_key(s), load)]:.9g}" for s, load in points))
    return read_amp(log, corner.workdir, points, passing["frequency"])


def read_amp(log, folder, points, grid):
    folder = Path(folder)
    rows = printed(log, "amp", 3)
    if len(rows) != len(points) or not np.array_equal(rows[:, 0], np.arange(len(points))):
        raise SimulationError(f"amp: points numbered {rows[:, 0].astype(int).tolist()} for {len(points)} points")
    offset = {}
    for (supply, load), (_, balanced, tilted) in zip(points, rows):
        offset[(supply_key(supply), load)] = eq.null_input(balanced, tilted, STEP)

    frequency, (gain,) = table(folder / "amp_input.txt", complex_columns=True)
    _, (impedance,) = table(folder / "amp_output.txt", complex_columns=True)
    _, (tail,) = table(folder / "amp_bias.txt", complex_columns=True)
    noise_frequency, (noise,) = table(folder / "amp_noise.txt", complex_columns=False)
    if not same_grid(noise_frequency, frequency) or not same_grid(frequency, grid):
        raise SimulationError("amp noise and AC grids differ")
    return {"offset": offset, "frequency": frequency, "gain": gain, "impedance": impedance,
            "tail": tail, "noise": noise}


# the reference

def bits(code):
    if not 0 <= code < CODES:
        raise SimulationError(f"trim code {code} is outside 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in range(TRIM_BITS)]


def static_trims(code, level):
    lines = []
    for bit, value in enumerate(bits(code)):
        lines += [f"vtrim{bit} drive{bit} 0 dc {level * value:g}", f"rtrim{bit} drive{bit} trim[{bit}] {TRIM_SOURCE}"]
    return "\n".join(lines)


def reference_holds(vdd):
    """The transient's holds in order, as (name, code, supply, start, end, span, settled)."""
    holds = [("reset", RESET_CODE, vdd, 0.0, RAMP + FIRST_HOLD, FIRST_SPAN, FIRST_SETTLED)]
    steps = [(f"code{code}", code, vdd) for code in range(CODES)]
    steps += [(f"supply{k}", RESET_CODE, supply) for k, supply in enumerate(SUPPLIES)]
    for name, code, supply in steps:
        _, last_code, last_supply, _, begin, _, _ = holds[-1]
        long = abs(code - last_code) > 1 or supply_key(supply) != supply_key(last_supply)
        holds.append((name, code, supply, begin, begin + (LONG_HOLD if long else HOLD), SPAN, SETTLED))
    return holds


def pwl(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def stepped(holds, value):
    """A source that takes value(hold) through each hold, moving at the start of the next."""
    points = [(0.0, value(holds[0]))]
    for previous, following in zip(holds, holds[1:]):
        points += [(following[3], value(previous)), (following[3] + EDGE, value(following))]
    return points


def reference_sources(holds, level):
    supply = [(0.0, 0.0), (RAMP, holds[0][2])] + stepped(holds, lambda hold: hold[2])[1:]
    lines = []
    for bit in range(TRIM_BITS):
        points = stepped(holds, lambda hold: level * bits(hold[1])[bit])
        lines += [f"vtrim{bit} drive{bit} 0 pwl({pwl(points)})",
                  f"rtrim{bit} drive{bit} trim[{bit}] {TRIM_SOURCE}"]
    return pwl(supply), "\n".join(lines)


def reference_measures(holds, nets):
    lines = []
    for index, (name, _, _, _, end, span, _) in enumerate(holds):
        average, settling = f"from={end - AVERAGE:.9g} to={end:.9g}", f"from={end - span:.9g} to={end:.9g}"
        lines += [f"meas tran {name}_vref avg v(vref) {average}",
                  f"meas tran {name}_low min v(vref) {settling}",
                  f"meas tran {name}_high max v(vref) {settling}",
                  f"meas tran {name}_src avg v(xref.src) {average}",
                  f"meas tran {name}_supply avg i(vsup) {average}",
                  f'echo "model: ref_hold {index} $&{name}_vref $&{name}_low $&{name}_high $&{name}_src $&{name}_supply"']
    end = holds[0][4]
    for index, net in enumerate(nets):
        lines += [f"meas tran held{index} avg v(xref.{net}) from={end - AVERAGE:.9g} to={end:.9g}",
                  f'echo "model: ref_net {index} $&held{index}"']
    return "\n".join(lines)


def reference_nets(text):
    """The inner nets of the first leith_rail_ref in a netlist whose names ngspice can probe."""
    nets, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1] == "leith_rail_ref" and not nets
            continue
        if words[0].lower().startswith(".ends"):
            if inside:
                break
            continue
        if not inside or words[0][0].lower() not in "xmrcqd":
            continue
        head = next((words[:k] for k, word in enumerate(words) if "=" in word), words)
        kind = words[0][0].lower()
        ends = {"x": head[1:-1], "m": head[1:5], "q": head[1:4]}.get(kind, head[1:3])
        for net in ends:
            if NET.match(net) and net.lower() not in PINS and net not in nets:
                nets.append(net)
    if not inside:
        raise SimulationError("no leith_rail_ref in the netlist: list it in the model bench's cells")
    missing = {"src", "ng"} - set(nets)
    if missing:
        raise SimulationError(f"leith_rail_ref: no net {', '.join(sorted(missing))} in the netlist")
    return nets


def reference_run(corner, netlist, temperature=None):
    """The reference's holds at the corner, or at another temperature of the corner's process."""
    holds = reference_holds(corner.vdd)
    supply, trims = reference_sources(holds, REFERENCE)
    nets = reference_nets(Path(netlist).read_text())
    log = run("reference", corner.workdir, deck_name="reference" if temperature is None else "reference_trim",
              header=corner.header, netlist=netlist, supply=supply, trims=trims, cref=REFERENCE_LOAD,
              tstep="1u", stop=f"{holds[-1][4]:.9g}", measures=reference_measures(holds, nets),
              temperature="" if temperature is None else f"option temp = {temperature:g}",
              nodes=" ".join(f"v(xref.{net})" for net in nets))
    where = corner.name if temperature is None else f"{corner.name} at {temperature:g} C"
    return read_reference_holds(log, holds, nets, where)


def alive(where, vref, source, current):
    """A reference whose generator has started, and not on a false operating point."""
    low, high = SOURCE_RANGE
    if not (low <= source <= high and abs(current) < REFERENCE_CURRENT):
        raise SimulationError(f"reference {where} is not alive: vref {vref:g} V, src {source * 1e3:g} mV, "
                              f"supply {abs(current) * 1e9:g} nA")


def read_reference_holds(log, holds, nets, where):
    rows = printed(log, "ref_hold", 6)
    if len(rows) != len(holds) or not np.array_equal(rows[:, 0], np.arange(len(holds))):
        raise SimulationError(f"reference {where}: holds numbered {rows[:, 0].astype(int).tolist()} "
                              f"for {len(holds)} holds")
    outputs, line = np.full(CODES, np.nan), {}
    for (name, code, supply, _, _, span, settled), (_, vref, lowest, highest, source, current) in zip(holds, rows):
        what = f"at {where}, code {code:0{TRIM_BITS}b}, {supply:g} V"
        alive(what, vref, source, current)
        if highest - lowest > settled:
            raise SimulationError(f"reference {what} does not settle: vref moves from {lowest:g} to "
                                  f"{highest:g} V in the last {span * 1e6:g} us of its hold")
        if name.startswith("code"):
            outputs[code] = vref
        elif name.startswith("supply"):
            line[supply_key(supply)] = vref
    held = printed(log, "ref_net", 2)
    if not np.array_equal(held[:, 0], np.arange(len(nets))):
        raise SimulationError(f"reference {where}: {len(held)} inner nets read of {len(nets)}")
    nodes = dict(zip(nets, held[:, 1]))
    return {"outputs": outputs, "line": line, "vref": rows[0][1], "current": abs(rows[0][5]), "nodes": nodes}


def reference_noise(corner, netlist, held):
    """.noise at the reset code from an operating point steered by the supply ramp's."""
    nodesets = " ".join([f"v(xref.{node})={value:.9g}" for node, value in held["nodes"].items()]
                        + [f"v(vref)={held['vref']:.9g}"])
    log = run("reference_noise", corner.workdir, tolerated=STEPPING, header=corner.header, netlist=netlist,
              vdd=corner.vdd, cref=REFERENCE_LOAD, trims=static_trims(RESET_CODE, REFERENCE), nodesets=nodesets)
    return read_reference_noise(log, corner.workdir, corner.name, held["vref"])


def read_reference_noise(log, folder, where, settled):
    vref, source, current = printed(log, "ref_noise_op", 3)[0]
    alive(f"at {where} for .noise", vref, source, current)
    if abs(vref - settled) > FIRST_SETTLED:
        raise SimulationError(f"reference .op for .noise at {where} is {vref:g} V, the supply ramp settles at {settled:g} V")
    return table(Path(folder) / "ref_noise.txt", complex_columns=False)


def reference_block(corner, netlist):
    """The reference's outputs at every code at the corner and at the trim temperature, its line
    and its noise."""
    held = reference_run(corner, netlist)
    if abs(corner.kelvin - 273.15 - TRIM_TEMPERATURE) < 1e-9:
        trimmed = held["outputs"]
    else:
        trimmed = reference_run(corner, netlist, TRIM_TEMPERATURE)["outputs"]
    frequency, (noise,) = reference_noise(corner, netlist, held)
    return {"outputs": held["outputs"], "trimmed": trimmed, "line": held["line"], "current": held["current"],
            "frequency": frequency, "noise": noise}


def reference_figures(reference, grid, gain, density, levels, supply, stable):
    """The reference's own figures, and the top's error budget and noise with it in place of the
    bench's 1.0 V; density is the model's output noise with the bench's reference."""
    outputs, trimmed = reference["outputs"], reference["trimmed"]
    residual, step = eq.trim_residual(outputs, REFERENCE)
    code = eq.trimmed_code(trimmed, REFERENCE)
    line = eq.slope(SUPPLIES[0], reference["line"][supply_key(SUPPLIES[0])],
                    SUPPLIES[-1], reference["line"][supply_key(SUPPLIES[-1])])
    figures = {
        "ref_vref_v": outputs[RESET_CODE],
        "ref_code_min_v": float(outputs.min()),
        "ref_code_max_v": float(outputs.max()),
        "ref_step_mv": step * 1e3,
        "trim_residual_mv": residual * 1e3,
        "trim_code": code,
        "ref_line_mv_per_v": line * 1e3,
        "ref_drift_mv": eq.drift(outputs, trimmed, code) * 1e3,
        "ref_supply_na": reference["current"] * 1e9,
    }

    core_line = line_regulation(levels)
    figures["top_line_mv"] = core_line + line * (SUPPLIES[-1] - SUPPLIES[0]) * 1e3
    figures["top_budget_mv"] = (error_budget(output_error(levels, supply), figures["top_line_mv"],
                                             load_regulation(levels, supply))
                                + figures["trim_residual_mv"] + abs(figures["ref_drift_mv"]))
    figures["top_vout_v"] = outputs[RESET_CODE] + level(levels, supply, LOAD) - REFERENCE

    if not same_grid(reference["frequency"], grid):
        raise SimulationError("reference noise grid differs from the blocks'")
    figures["ref_noise_nv_1khz"] = np.interp(1e3, grid, reference["noise"]) * 1e9
    figures["ref_noise_uvrms"] = output_noise(grid, reference["noise"])
    top_density = eq.series_noise(density, gain, reference["noise"])
    figures["top_noise_uvrms"] = output_noise(grid, top_density) if stable else None
    return figures, top_density


def top_trims(code):
    return "\n".join(f"rtrim{bit} {'vout' if value else '0'} trim[{bit}] {TRIM_SOURCE}"
                      for bit, value in enumerate(bits(code)))


def top(corner, netlist):
    """The extracted top's output at the reset code and the model's load, after a supply ramp."""
    log = run("top", corner.workdir, header=corner.header, netlist=netlist, vdd=corner.vdd,
              cload=CAPACITANCE, load=f"{LOAD:g}", trims=top_trims(RESET_CODE), ramp=f"{RAMP:g}",
              stop=f"{TOP_SETTLE:g}", early=f"{TOP_SETTLE - 2 * TOP_WINDOW:g}",
              late=f"{TOP_SETTLE - TOP_WINDOW:g}", tstep="1u")
    late, early, lowest, highest, drawn, source = printed(log, "top", 6)[0]
    if abs(late - early) > 0.5e-3 or highest - lowest > TOP_SETTLED:
        raise SimulationError(f"top not settled: vout {early:g} then {late:g} V, {lowest:g} to {highest:g} V, "
                              f"{(abs(drawn) - LOAD) * 1e6:g} uA over the load")
    low, high = SOURCE_RANGE
    if not low <= source <= high:
        raise SimulationError(f"top's reference is not alive: src {source * 1e3:g} mV, vout {late:g} V")
    return late


# output error: vout sits where the amplifier's output current is zero

def output_levels(offsets):
    return {key: REFERENCE + offset for key, offset in offsets.items()}


def level(levels, supply, load):
    try:
        return levels[(supply_key(supply), load)]
    except KeyError:
        raise SimulationError(f"no output level at {supply:g} V and {load * 1e6:g} uA") from None


def output_error(levels, supply):
    """At the model's load, mV."""
    return (level(levels, supply, LOAD) - REFERENCE) * 1e3


def worst_output_error(levels):
    """The largest error in size over every supply and load, mV."""
    if not levels:
        raise SimulationError("no output levels")
    return max(abs(value - REFERENCE) for value in levels.values()) * 1e3


def line_regulation(levels):
    """From the lowest supply to the highest at the model's load, mV."""
    return (level(levels, SUPPLIES[-1], LOAD) - level(levels, SUPPLIES[0], LOAD)) * 1e3


def load_regulation(levels, supply):
    """From the lightest load to the heaviest, mV."""
    return (level(levels, supply, LOADS[-1]) - level(levels, supply, LOADS[0])) * 1e3


def error_budget(error, line, load):
    """The error at the operating point plus line and load regulation, each at its full size."""
    return abs(error) + abs(line) + abs(load)


# loop and noise

def loop_gain(amp, passing):
    """The amplifier's transconductance, and the loop gain at the model's load and capacitance."""
    amp_admittance = 1 / amp["impedance"]
    transconductance = amp["gain"] * amp_admittance
    return transconductance, eq.loop_gain(transconductance, passing["gain"], amp_admittance, passing["admittance"])


def output_noise_density(gain, amp, passing, nbias_noise):
    """The amplifier's input noise and the tail's share ride the reference, so they reach vout by
    T/(1+T). The pass cell's own noise and the bleed's are divided by the loop, 1/(1+T)."""
    tail_input = amp["tail"] / amp["gain"]
    from_bias = (-eq.closed_loop(gain) * tail_input + eq.suppressed(gain) * passing["bleed"]) * nbias_noise
    return np.sqrt(np.abs(eq.closed_loop(gain)) ** 2 * amp["noise"] ** 2
                   + np.abs(eq.suppressed(gain)) ** 2 * passing["noise"] ** 2
                   + np.abs(from_bias) ** 2)


def output_noise(frequency, density):
    """uV rms over the noise band."""
    return eq.rms(frequency, density, *NOISE_BAND) * 1e6


def block_figures(bias, passing, amp, supply):
    """Every figure that the three blocks give at one supply, and the output noise density."""
    here = supply_key(supply)
    levels = output_levels(amp["offset"])
    figures = {
        "vout_v": level(levels, supply, LOAD),
        "error_mv": output_error(levels, supply),
        "error_max_mv": worst_output_error(levels),
        "line_mv": line_regulation(levels),
        "load_mv": load_regulation(levels, supply),
        "unit_na": bias["unit"][here] * 1e9,
        "gate_v": passing["gate"][(here, LOAD)],
        "pass_gm_us": passing["gm"] * 1e6,
        "pass_gds_us": passing["gds"] * 1e6,
        "output_pole_khz": passing["pole"] / 1e3,
    }
    figures["budget_mv"] = error_budget(figures["error_mv"], figures["line_mv"], figures["load_mv"])

    frequency = amp["frequency"]
    transconductance, gain = loop_gain(amp, passing)
    unity, margin = eq.unity_crossing(frequency, gain)
    negative_feedback = gain[0].real > 0
    if not negative_feedback:
        print("the model's loop gain is negative at low frequency: the feedback is positive")
    figures.update({
        "amp_gain_db": 20 * np.log10(abs(amp["gain"][0])),
        "amp_gm_us": transconductance[0].real * 1e6,
        "loop_gain_db": 20 * np.log10(abs(gain[0])),
        "ugf_khz": unity / 1e3,
        "phase_margin_deg": margin if negative_feedback else None,
    })

    nbias_noise = np.interp(frequency, bias["frequency"], bias["noise"])
    density = output_noise_density(gain, amp, passing, nbias_noise)
    # an unstable loop has no noise floor to estimate
    if negative_feedback and margin > 0 and np.all(np.isfinite(density)):
        figures["noise_uvrms"] = output_noise(frequency, density)
    else:
        print(f"no noise estimate: the model's loop has {margin:.1f} degrees of phase margin")
        figures["noise_uvrms"] = None
    figures["amp_noise_nv_1khz"] = np.interp(1e3, frequency, amp["noise"]) * 1e9
    return figures, density


# the extracted regulator

def regulator(corner, netlist):
    log = run("regulator", corner.workdir, header=corner.header, netlist=netlist, vdd=corner.vdd,
              vref=REFERENCE, cload=CAPACITANCE, load=f"{LOAD:g}")
    late, early, nbias, resistor, zero = printed(log, "regulator", 5)[0]
    if nbias < 0.2 or resistor > 1 or zero > 2 or abs(late - early) > 0.5e-3:
        raise SimulationError(f"regulator not settled or not alive: vout {early:g} then {late:g} V, "
                              f"nbias {nbias:g} V, resistor {resistor:g} V, Rz {zero:g} V")
    return late


def regulator_noise(corner, netlist):
    """The extracted regulator's own .noise, transistors and resistor bodies, or None where its
    operating point does not regulate."""
    log = run("regulator_noise", corner.workdir, header=corner.header, netlist=netlist,
              vdd=corner.vdd, vref=REFERENCE, cload=CAPACITANCE, load=f"{LOAD:g}")
    vout, nbias, resistor, zero = printed(log, "regulator_op", 4)[0]
    if nbias < 0.2 or resistor > 1 or abs(zero) > 0.1 or abs(vout - REFERENCE) > 0.03:
        print(f"regulator operating point for .noise does not regulate: vout {vout:g} V, "
              f"nbias {nbias:g} V, resistor {resistor:g} V, Rz {zero:g} V")
        return None
    frequency, (noise,) = table(corner.workdir / "regulator_noise.txt", complex_columns=False)
    return frequency, noise


def model(corner, with_regulator=True, with_reference=True):
    """Every figure of the model at one corner, the extracted regulator's where asked, and the
    reference's and the top's where asked."""
    sizes = chosen_sizes()
    body, kit_ratio = resistor_line(corner)
    netlist = corner.workdir / "cells_with_resistor_noise.spice"
    netlist.write_text(noisy_netlist(expanded(corner.netlist), body))

    bias = bias_block(corner, netlist, sizes)
    passing = pass_block(corner, netlist, bias)
    amp = amp_block(corner, netlist, bias, passing)
    figures, density = block_figures(bias, passing, amp, corner.vdd)
    figures["kit_resistor_noise_ratio"] = kit_ratio

    frequency = amp["frequency"]
    columns = [frequency, density]
    if with_reference:
        _, gain = loop_gain(amp, passing)
        stable = figures["noise_uvrms"] is not None
        reference = reference_block(corner, netlist)
        np.savetxt(corner.workdir / "ref_codes.txt",
                   np.column_stack([np.arange(CODES), reference["outputs"], reference["trimmed"]]),
                   fmt=["%d", "%.9g", "%.9g"],
                   header=f"code vref_v vref_at_{TRIM_TEMPERATURE:g}c_v")
        found, top_density = reference_figures(reference, frequency, gain, density,
                                               output_levels(amp["offset"]), corner.vdd, stable)
        figures.update(found)
        columns.append(top_density)
    if with_regulator:
        measured = regulator(corner, corner.netlist)
        figures["regulator_vout_v"] = measured
        figures["dc_error_mv"] = abs(figures["vout_v"] - measured) * 1e3
        devices = regulator_noise(corner, netlist)
        if devices is None:
            figures["device_noise_uvrms"] = None
            columns.append(np.full_like(frequency, np.nan))
        else:
            if not same_grid(devices[0], frequency):
                raise SimulationError("regulator noise grid differs from the blocks'")
            figures["device_noise_uvrms"] = output_noise(frequency, devices[1])
            columns.append(devices[1])
    if with_regulator and with_reference:
        measured = top(corner, corner.netlist)
        figures["top_regulator_vout_v"] = measured
        figures["top_dc_error_mv"] = abs(figures["top_vout_v"] - measured) * 1e3
    header = ["frequency_hz", "model_v_per_rthz"]
    header += ["top_model_v_per_rthz"] if with_reference else []
    header += ["devices_v_per_rthz"] if with_regulator else []
    np.savetxt(corner.workdir / "noise_density.txt", np.column_stack(columns), header=" ".join(header))
    return figures


def main(argv):
    blocks_only = "--blocks-only" in argv
    with_reference = not blocks_only and "--core" not in argv
    corner = Corner(os.environ)
    try:
        figures = model(corner, not blocks_only, with_reference)
    except (SimulationError, ValueError) as failure:
        print(f"model bench failed at {corner.name}: {failure}")
        return 1
    for name, value in figures.items():
        print(f"{name} = failed" if value is None else f"{name} = {value:.6g}")
    low, high = NOISE_BAND
    print("noise_uvrms is an estimate: the blocks' .noise densities referred to vout through the "
          f"model's loop and integrated from {low:g} Hz to {high / 1e3:g} kHz, with the resistor "
          "bodies' noise put back")
    if with_reference:
        print("top_noise_uvrms adds the reference's .noise density at the reset code in series with vref; "
              f"ref_drift_mv is the trimmed code's move from {TRIM_TEMPERATURE:g} C to the corner's "
              "temperature at the corner's process, with every res_xhigh_po body at the one value "
              "that the netlist gives it at both temperatures")
    return 0
