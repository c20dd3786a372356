"""The model bench: block simulations at one corner, the model built from them, and the extracted
regulator at the same corner to hold it against."""

import os
import re
from pathlib import Path

import numpy as np

from . import equations as eq
from .spice import SimulationError, printed, run, table

REFERENCE = 1.0
LOAD = 10e-6
LOADS = (1e-6, 10e-6, 100e-6)
SUPPLIES = (1.4, 1.8)
CAPACITANCE = "5p"
NOISE_BAND = (10.0, 100e3)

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


def resistor_line(corner):
    """Body resistance of a res_xhigh_po strip against its length, and how much of its thermal
    noise the kit's model gives in .noise."""
    log = run("resistor", corner.workdir, header=corner.header)
    short, long = printed(log, "resistor", 2)[0]
    kit = printed(log, "resistor_noise", 1)[0][0]
    if not 0 < short < long:
        raise SimulationError(f"resistor line is not sane: {short:g} and {long:g} ohm")

    # The kit's body is a behavioural resistor, which is silent in .noise: only its heads are heard.
    heard = kit**2 / (4 * eq.BOLTZMANN * corner.kelvin)
    per_um = (long - short) / 90

    def body(length):
        return short + per_um * (length - 10) - heard

    return body, kit / np.sqrt(4 * eq.BOLTZMANN * corner.kelvin * long)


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
        tag = f"{name.lower()}_noise"
        lines += [
            f"r{tag} n{tag} 0 {body(length):.6g}",
            f"v{tag} n{tag} 0 0",
            f"f{tag} {a} {b} v{tag} 1",
        ]
        count += 1
    return "\n".join(lines) + "\n", count


def bias_block(corner, netlist):
    log = run("bias", corner.workdir, header=corner.header, netlist=netlist, vdd=corner.vdd,
              supplies=" ".join(f"{s:g}" for s in corner.supplies))
    rows = printed(log, "bias", 4)
    if len(rows) != len(corner.supplies):
        raise SimulationError(f"bias: {len(rows)} points for {len(corner.supplies)} supplies")
    for supply, nbias, unit, resistor in rows:
        if nbias < 0.2 or resistor > 1 or unit <= 0:
            raise SimulationError(f"bias at {supply:g} V is not alive: nbias {nbias:g} V, unit {unit:g} A, resistor {resistor:g} V")
    frequency, (noise,) = table(corner.workdir / "bias_noise.txt", complex_columns=False)
    return {
        "nbias": {round(s, 6): nb for s, nb, _, _ in rows},
        "unit": {round(s, 6): u for s, _, u, _ in rows},
        "frequency": frequency,
        "noise": noise,
    }


def pass_block(corner, netlist, bias):
    nbias = bias["nbias"]
    log = run("pass", corner.workdir, header=corner.header, netlist=netlist, vdd=corner.vdd,
              nbias=nbias[round(corner.vdd, 6)], vref=REFERENCE, cload=CAPACITANCE, load=LOAD,
              supplies=" ".join(f"{s:g}" for s in corner.supplies),
              biases=" ".join(f"{nbias[round(s, 6)]:.9g}" for s in corner.supplies))

    # gate voltage that delivers each load into vout at the reference
    gate = {}
    for point, supply in enumerate(corner.supplies):
        sweep, (delivered,) = table(corner.workdir / f"pass_dc_{point}", complex_columns=False)
        for load in LOADS:
            level = eq.crossing(sweep, delivered, load)
            gate[(round(supply, 6), load)] = level
            if round(supply, 6) == round(corner.vdd, 6) and load == LOAD:
                gm = -np.interp(level, sweep, np.gradient(delivered, sweep))

    through, held_gate, held_out = printed(log, "pass_op", 3)[0]
    if abs(through - LOAD) > 0.02 * LOAD or abs(held_out - REFERENCE) > 1e-3:
        raise SimulationError(f"pass operating point is off: {through:g} A at vout {held_out:g} V")

    frequency, (gain, admittance) = table(corner.workdir / "pass_gate.txt", complex_columns=True)
    _, (bleed,) = table(corner.workdir / "pass_bias.txt", complex_columns=True)
    _, (impedance,) = table(corner.workdir / "pass_output.txt", complex_columns=True)
    noise_frequency, (noise,) = table(corner.workdir / "pass_noise.txt", complex_columns=False)
    if not np.allclose(noise_frequency, frequency):
        raise SimulationError("pass noise and AC grids differ")
    output = abs(impedance[0])
    pole = eq.crossing(frequency, np.abs(impedance), output / np.sqrt(2))
    return {
        "gate": gate, "gm": gm, "gds": 1 / output, "pole": pole,
        "frequency": frequency, "gain": gain, "admittance": admittance, "bleed": bleed,
        "noise": noise,
    }


def amp_block(corner, netlist, bias, passing):
    nbias = bias["nbias"]
    points = [(s, load) for s in corner.supplies for load in LOADS]
    step = 1e-3
    log = run("amp", corner.workdir, header=corner.header, netlist=netlist, vdd=corner.vdd,
              nbias=nbias[round(corner.vdd, 6)], vref=REFERENCE,
              gate=f"{passing['gate'][(round(corner.vdd, 6), LOAD)]:.9g}",
              supplies=" ".join(f"{s:g}" for s, _ in points),
              biases=" ".join(f"{nbias[round(s, 6)]:.9g}" for s, _ in points),
              gates=" ".join(f"{passing['gate'][(round(s, 6), load)]:.9g}" for s, load in points))
    rows = printed(log, "amp", 3)
    if len(rows) != len(points) or not np.array_equal(rows[:, 0], np.arange(len(points))):
        raise SimulationError(f"amp: {len(rows)} points for {len(points)}")
    offset = {}
    for (supply, load), (_, balanced, tilted) in zip(points, rows):
        offset[(round(supply, 6), load)] = eq.null_input(balanced, tilted, step)

    frequency, (gain,) = table(corner.workdir / "amp_input.txt", complex_columns=True)
    _, (impedance,) = table(corner.workdir / "amp_output.txt", complex_columns=True)
    _, (tail,) = table(corner.workdir / "amp_bias.txt", complex_columns=True)
    noise_frequency, (noise,) = table(corner.workdir / "amp_noise.txt", complex_columns=False)
    if not np.allclose(noise_frequency, frequency) or not np.allclose(frequency, passing["frequency"]):
        raise SimulationError("amp noise and AC grids differ")
    return {"offset": offset, "frequency": frequency, "gain": gain, "impedance": impedance,
            "tail": tail, "noise": noise}


def regulator(corner, netlist):
    log = run("regulator", corner.workdir, header=corner.header, netlist=netlist, vdd=corner.vdd,
              vref=REFERENCE, cload=CAPACITANCE, load=f"{LOAD:g}")
    late, early, nbias, resistor, zero = printed(log, "regulator", 5)[0]
    if nbias < 0.2 or resistor > 1 or zero > 2 or abs(late - early) > 0.5e-3:
        raise SimulationError(f"regulator not settled or not alive: vout {early:g} then {late:g} V, "
                              f"nbias {nbias:g} V, resistor {resistor:g} V, Rz {zero:g} V")
    return late


def regulator_noise(corner, netlist):
    """The transistors' own .noise, or None where their operating point does not regulate."""
    log = run("regulator_noise", corner.workdir, header=corner.header, netlist=netlist,
              vdd=corner.vdd, vref=REFERENCE, cload=CAPACITANCE, load=f"{LOAD:g}")
    vout, nbias, resistor, zero = printed(log, "regulator_op", 4)[0]
    if nbias < 0.2 or resistor > 1 or abs(zero) > 0.1 or abs(vout - REFERENCE) > 0.03:
        print(f"regulator operating point for .noise does not regulate: vout {vout:g} V, "
              f"nbias {nbias:g} V, resistor {resistor:g} V, Rz {zero:g} V")
        return None
    frequency, (noise,) = table(corner.workdir / "regulator_noise.txt", complex_columns=False)
    return frequency, noise


def model(corner, with_regulator=True):
    """Every figure of the model at one corner, and the transistors' where asked."""
    body, kit_ratio = resistor_line(corner)
    noisy, count = with_resistor_noise(expanded(corner.netlist), body)
    if count == 0:
        raise SimulationError("no res_xhigh_po in the netlists: nothing to put noise back into")
    netlist = corner.workdir / "cells_with_resistor_noise.spice"
    netlist.write_text(noisy)

    bias = bias_block(corner, netlist)
    passing = pass_block(corner, netlist, bias)
    amp = amp_block(corner, netlist, bias, passing)
    here = round(corner.vdd, 6)

    # DC: vout sits where the amplifier's output current is zero
    vout = {key: REFERENCE + offset for key, offset in amp["offset"].items()}
    figures = {
        "vout_v": vout[(here, LOAD)],
        "error_mv": (vout[(here, LOAD)] - REFERENCE) * 1e3,
        "error_max_mv": max(abs(v - REFERENCE) for v in vout.values()) * 1e3,
        "line_mv": (vout[(1.8, LOAD)] - vout[(1.4, LOAD)]) * 1e3,
        "load_mv": (vout[(here, LOADS[-1])] - vout[(here, LOADS[0])]) * 1e3,
        "unit_na": bias["unit"][here] * 1e9,
        "gate_v": passing["gate"][(here, LOAD)],
        "pass_gm_us": passing["gm"] * 1e6,
        "pass_gds_us": passing["gds"] * 1e6,
        "output_pole_khz": passing["pole"] / 1e3,
        "kit_resistor_noise_ratio": kit_ratio,
    }

    # the error budget: the error at the operating point (systematic, and the amplifier's offset
    # in a mismatch sample), plus line and load regulation, each taken at its full size
    figures["budget_mv"] = abs(figures["error_mv"]) + abs(figures["line_mv"]) + abs(figures["load_mv"])

    # loop at 10 uA and 5 pF
    frequency = amp["frequency"]
    amp_admittance = 1 / amp["impedance"]
    transconductance = amp["gain"] * amp_admittance
    gain = eq.loop_gain(transconductance, passing["gain"], amp_admittance, passing["admittance"])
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

    # noise: the amplifier's input noise and the tail's share ride the reference, the pass
    # cell's own noise and the bleed's are divided by the loop
    nbias_noise = np.interp(frequency, bias["frequency"], bias["noise"])
    tail_input = amp["tail"] / amp["gain"]
    from_bias = (-eq.closed_loop(gain) * tail_input + eq.suppressed(gain) * passing["bleed"]) * nbias_noise
    density = np.sqrt(np.abs(eq.closed_loop(gain)) ** 2 * amp["noise"] ** 2
                      + np.abs(eq.suppressed(gain)) ** 2 * passing["noise"] ** 2
                      + np.abs(from_bias) ** 2)
    # an unstable loop has no noise floor to estimate
    if negative_feedback and margin > 0 and np.all(np.isfinite(density)):
        figures["noise_uvrms"] = eq.rms(frequency, density, *NOISE_BAND) * 1e6
    else:
        print(f"no noise estimate: the model's loop has {margin:.1f} degrees of phase margin")
        figures["noise_uvrms"] = None
    figures["amp_noise_nv_1khz"] = np.interp(1e3, frequency, amp["noise"]) * 1e9

    columns = [frequency, density]
    if with_regulator:
        measured = regulator(corner, corner.netlist)
        figures["regulator_vout_v"] = measured
        figures["dc_error_mv"] = abs(vout[(here, LOAD)] - measured) * 1e3
        transistors = regulator_noise(corner, netlist)
        if transistors is None:
            figures["transistor_noise_uvrms"] = None
            columns.append(np.full_like(frequency, np.nan))
        else:
            if not np.allclose(transistors[0], frequency):
                raise SimulationError("regulator noise grid differs from the blocks'")
            figures["transistor_noise_uvrms"] = eq.rms(frequency, transistors[1], *NOISE_BAND) * 1e6
            columns.append(transistors[1])
    np.savetxt(corner.workdir / "noise_density.txt", np.column_stack(columns),
               header="frequency_hz model_v_per_rthz" + (" transistors_v_per_rthz" if with_regulator else ""))
    return figures


def main(argv):
    with_regulator = "--blocks-only" not in argv
    corner = Corner(os.environ)
    try:
        figures = model(corner, with_regulator)
    except (SimulationError, ValueError) as failure:
        print(f"model bench failed at {corner.name}: {failure}")
        return 1
    for name, value in figures.items():
        print(f"{name} = failed" if value is None else f"{name} = {value:.6g}")
    print("noise_uvrms is an estimate: the blocks' .noise densities referred to vout through the "
          "model's loop and integrated from 10 Hz to 100 kHz, with the resistor bodies' noise put back")
    return 0
