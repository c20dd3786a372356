"""The model's long records over temperature and mismatch (python -m model.records temperature|mismatch)."""

import argparse
import datetime
import importlib.util
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from sizing.limits import merged

from . import equations as eq

ROOT = Path(__file__).resolve().parents[1]
HERE = ROOT / "runs" / "model_records"
BUILD = ROOT / "build" / "model_records"
CONFIG = BUILD / "records.toml"
LIMITS = ROOT / "signoff" / "leith_rail.limits.toml"
CELLS = ["leith_rail_core", "leith_rail_bias", "leith_rail_amp", "leith_rail_pass"]

TEMPERATURE_STEP = 10
MISMATCH_SAMPLES = 300

FIGURE = re.compile(r"^([a-z_]\w*) = (\S+)$")


def shared_script(path):
    """A script of spice/, which is not a package, loaded by its path."""
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ngspice drops res_xhigh_po's temperature coefficient, so each corner's netlists carry every
# res_xhigh_po length scaled to its temperature and passives by the combined model card
resistor_temperature = shared_script(ROOT / "spice" / "resistor_temperature.py")


def processes(limits):
    """The limits file's corners by process, each with its supply and passives."""
    table = {}
    for corner in limits["corner"]:
        settings = {"process": corner["process"], "vdd": corner["vdd"]}
        settings.update({key: corner[key] for key in ("res", "cap") if key in corner})
        if table.setdefault(corner["process"], settings) != settings:
            raise SystemExit(f"process {corner['process']} has two settings in the limits file")
    return table


def typical(limits):
    """The limits file's typical corner, which the mismatch record runs at."""
    found = [corner for corner in limits["corner"] if corner["process"] == "tt"]
    if len(found) != 1:
        raise SystemExit(f"{len(found)} tt corners in the limits file, expected one")
    return found[0]


def temperatures(limits):
    """From the coldest corner to the hottest in steps, both ends held."""
    ends = [corner["temp"] for corner in limits["corner"]]
    return sorted(set(range(min(ends), max(ends), TEMPERATURE_STEP)) | {max(ends)})


def temperature_spots(limits):
    """The coldest and the hottest corner, as (process, temperature)."""
    ordered = sorted(limits["corner"], key=lambda corner: corner["temp"])
    return [(corner["process"], corner["temp"]) for corner in (ordered[0], ordered[-1])]


def spot_samples(limits):
    """The mismatch batch of the three-sigma output rows."""
    counts = {row["samples"] for row in limits["spec"] if row.get("statistic") == "3sigma" and "samples" in row}
    if len(counts) != 1:
        raise SystemExit(f"the limits file's three-sigma rows take {len(counts)} sample counts, expected one")
    return counts.pop()


LIMIT_SETTINGS = merged(LIMITS)
PROCESSES = processes(LIMIT_SETTINGS)
TEMPERATURES = temperatures(LIMIT_SETTINGS)
TEMPERATURE_SPOTS = temperature_spots(LIMIT_SETTINGS)
SPOT_SAMPLES = spot_samples(LIMIT_SETTINGS)


def scale(settings):
    """The resistor length factor of a corner, at its temperature and passives."""
    sheet = resistor_temperature.sheet_resistance(settings.get("res", "typical"))
    return resistor_temperature.length_factor(settings["temp"], sheet)


def described(settings):
    """A corner's supply and passives, in words."""
    words = f"{settings['process']} at {settings['vdd']:g} V"
    res, cap = settings.get("res", "typical"), settings.get("cap", "typical")
    if res == cap != "typical":
        words += f" with {res} resistors and capacitors"
    elif (res, cap) != ("typical", "typical"):
        words += f" with {res} resistors and {cap} capacitors"
    return words


def corner_name(process, temperature):
    return f"{process}_{temperature}c"


def corners(record, limits=None):
    """The corners of one record, by name, with their settings."""
    limits = limits or LIMIT_SETTINGS
    table = processes(limits)
    if record == "mismatch":
        corner = typical(limits)
        return {"tt": dict(table["tt"], temp=corner["temp"])}
    return {corner_name(process, temperature): dict(settings, temp=temperature)
            for process, settings in table.items() for temperature in temperatures(limits)}


def write_config(table):
    lines = [
        "# Corners of the model's long records, written by python -m model.records at each run;",
        "# not a configuration that CI runs. Each corner reads netlists whose res_xhigh_po lengths",
        "# are scaled to its temperature.",
        'name = "model_records"',
        'kind = "models"',
        'kit = "sky130"',
        "",
        "[models]",
        'no_liberty = "an analog regulator with no logic"',
        "",
        "[library]",
        "cells = [" + ", ".join(f'"{cell}"' for cell in CELLS) + "]",
        'netlist = "build/model_records/netlists/{corner}/{cell}.spice"',
        "",
        "[[bench]]",
        'name = "blocks"',
        'command = "build/venv/bin/python -m model --blocks-only"',
        "cell = [" + ", ".join(f'"{cell}"' for cell in CELLS[1:]) + "]",
        "minutes = 5",
        "",
        "[[bench]]",
        'name = "model"',
        'command = "build/venv/bin/python -m model --core"',
        "cell = [" + ", ".join(f'"{cell}"' for cell in CELLS) + "]",
        "minutes = 5",
    ]
    for name, settings in table.items():
        lines += ["", "[[corner]]", f'name = "{name}"']
        for key in ("process", "vdd", "temp", "res", "cap"):
            if key in settings:
                value = settings[key]
                lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
    BUILD.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines) + "\n")


def prepare(table, cores):
    extracted = BUILD / "extracted"
    status = call(["signoff", "extract", "signoff/leith_rail_core.toml", *CELLS, "-j", str(cores),
                   "--out", str((BUILD / "extract").relative_to(ROOT)), "--to", str(extracted.relative_to(ROOT))])
    if status:
        raise SystemExit(f"signoff extract exited {status}")
    scaled_netlists(extracted, BUILD / "netlists", table)
    write_config(table)


def scaled_netlists(source, target, table):
    """Each cell's extracted netlist, once for each corner, with its resistor lengths scaled to
    the corner's temperature and passives."""
    bodies = resistor_temperature.resistor_bodies()
    for cell in CELLS:
        if cell not in bodies:
            raise SystemExit(f"{cell} has no body count in {resistor_temperature.BODIES}")
        path = Path(source) / f"{cell}.spice"
        if not path.is_file():
            raise SystemExit(f"{path} is missing")
        text = path.read_text()
        for name, settings in table.items():
            out, count = resistor_temperature.scaled(text, scale(settings))
            if count < bodies[cell]:
                raise SystemExit(f"{cell}: {count} res_xhigh_po bodies to scale, its extraction holds {bodies[cell]}")
            folder = Path(target) / name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{cell}.spice").write_text(out)


def call(command):
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    return done.returncode


def simulate(bench, out, cores, commands, failures, corner=None, samples=None):
    """One signoff sim run, written into the record's commands, and into its failures if it fails."""
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "-j", str(cores),
               "--out", str(out.relative_to(ROOT))]
    if corner:
        command += ["--corner", corner]
    if samples:
        command += ["--samples", str(samples)]
    status = call(command)
    commands.append(" ".join(command))
    if status:
        failures.append(f"`{commands[-1]}` exited {status}")


def begin(record, cores):
    """Netlists and configuration for one record, and its first commands."""
    table = corners(record)
    prepare(table, cores)
    return table, ["make netlist layout", f"signoff extract signoff/leith_rail_core.toml {' '.join(CELLS)}"], []


def figures(out, bench):
    """Every run folder's printed figures, by folder name; a run that printed none is None."""
    found = {}
    for folder in sorted((Path(out) / "spec" / bench).glob("*")):
        log = folder / "command.log"
        values = {}
        if log.is_file():
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    values[match.group(1)] = printed_value(match.group(2), log)
        found[folder.name] = values or None
    return found


def printed_value(text, log):
    if text == "failed":
        return None
    try:
        return float(text)
    except ValueError:
        raise SystemExit(f"{log}: garbled figure '{text}'") from None


def largest(named, key):
    """The name and value of the largest figure key over named runs; runs without it are passed over."""
    held = [(name, values[key]) for name, values in named.items() if values and values.get(key) is not None]
    if not held:
        return None
    return max(held, key=lambda item: item[1])


def mismatch_budget(errors, lines, loads):
    """Error budget of a mismatch batch: the error at three sigma on the side away from zero, plus
    the largest line and load regulation in size."""
    error = max(abs(eq.mean_plus_three_sigma(errors)), abs(eq.mean_minus_three_sigma(errors)))
    line = max(abs(value) for value in lines)
    load = max(abs(value) for value in loads)
    return {"error": error, "line": line, "load": load, "total": error + line + load}


def stamp():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "xschem", "layout", "spice", "model", "signoff"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"{head or 'unknown'}{' with uncommitted changes to the design or model' if dirty else ''}"


def number(value, digits=3):
    return "failed" if value is None else f"{value:.{digits}f}"


def header(title, commands, started, cores):
    return [
        f"# {title}",
        "",
        "Generated by `python -m model.records`; do not edit by hand. Made by",
        "",
        *[f"    {command}" for command in commands],
        "",
        f"at commit {stamp()}, {datetime.date.today().isoformat()}, in "
        f"{(time.monotonic() - started) / 60:.1f} minutes on {cores} cores. Block figures come from the "
        "model (`python -m model`) on the extracted blocks (Magic extraction of `make layout`); "
        "regulator figures from the extracted core.",
        "",
    ]


def temperature(cores):
    started = time.monotonic()
    table, commands, failures = begin("temperature", cores)
    out = BUILD / "temperature"
    spots = BUILD / "temperature_spots"
    names = list(table)
    simulate("blocks", out, cores, commands, failures)
    blocks = figures(out, "blocks")
    spot = {}
    for process, temp in TEMPERATURE_SPOTS:
        name = corner_name(process, temp)
        simulate("model", spots / name, cores, commands, failures, corner=name)
        spot[name] = figures(spots / name, "model").get(name)

    lines = header("Model: output error over temperature", commands, started, cores)
    lines += [
        f"Corners: {', '.join(described(settings) for settings in PROCESSES.values())}, each from "
        f"{TEMPERATURES[0]} to {TEMPERATURES[-1]} C in {TEMPERATURE_STEP} C steps, every res_xhigh_po "
        "length scaled to its temperature and passives by the combined model card "
        "(spice/resistor_temperature.py). The model reads "
        "each error at 10 uA and the corner's "
        "supply; line is 1.4 to 1.8 V and load 1 to 100 uA. The budget is the sum of the three "
        "magnitudes; the worst is the largest output error over both supplies and the three loads. "
        "No mismatch: the amplifier's offset is in the mismatch record.",
        "",
        "| Corner | Resistor scale | Output (V) | Error (mV) | Line (mV) | Load (mV) | Budget (mV) | Worst (mV) | Bias unit (nA) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name in names:
        values = blocks.get(name)
        if not values:
            failures.append(f"{name}: no figures (see {out.relative_to(ROOT)}/spec/blocks/{name}/command.log)")
            lines.append(f"| {name} | {scale(table[name]):.4f} | failed | | | | | | |")
            continue
        lines.append(
            f"| {name} | {scale(table[name]):.4f} | {number(values.get('vout_v'), 5)} | "
            f"{number(values.get('error_mv'))} | {number(values.get('line_mv'))} | {number(values.get('load_mv'))} | "
            f"{number(values.get('budget_mv'))} | {number(values.get('error_max_mv'))} | {number(values.get('unit_na'), 2)} |")
    budget, error = largest(blocks, "budget_mv"), largest(blocks, "error_max_mv")
    if budget and error:
        lines += ["", f"Largest budget: {budget[1]:.3f} mV at {budget[0]}; largest worst-point error "
                  f"{error[1]:.3f} mV at {error[0]}, against the 30 mV either side of 1.0 V that the output "
                  "rows allow."]
    lines += ["", "## Spot check against the extracted regulator", "",
              "The full model bench at two corners: the model's DC output at 10 uA and the extracted "
              "regulator's at the same corner, supply and resistor scale.", "",
              "| Corner | Model (V) | Extracted regulator (V) | Difference (mV) | Model noise (uV rms) | Device .noise (uV rms) |",
              "|---|---|---|---|---|---|"]
    for name, values in spot.items():
        if not values:
            failures.append(f"{name}: the full model bench printed no figures")
            lines.append(f"| {name} | failed | | | | |")
            continue
        lines.append(f"| {name} | {number(values.get('vout_v'), 5)} | {number(values.get('regulator_vout_v'), 5)} | "
                     f"{number(values.get('dc_error_mv'))} | {number(values.get('noise_uvrms'), 1)} | "
                     f"{number(values.get('device_noise_uvrms'), 1)} |")
    return finish("temperature.md", lines, failures)


def mismatch(cores):
    started = time.monotonic()
    table, commands, failures = begin("mismatch", cores)
    out = BUILD / "mismatch"
    spots = BUILD / "mismatch_spots"
    simulate("blocks", out, cores, commands, failures, corner="tt", samples=MISMATCH_SAMPLES)
    simulate("model", spots, cores, commands, failures, corner="tt", samples=SPOT_SAMPLES)

    samples = {name: values for name, values in figures(out, "blocks").items() if "_sample_" in name}
    spot = {name: values for name, values in figures(spots, "model").items() if "_sample_" in name}
    for name, values in list(samples.items()) + list(spot.items()):
        if not values or values.get("vout_v") is None:
            failures.append(f"{name}: no output figure")
    if len(samples) != MISMATCH_SAMPLES:
        failures.append(f"{len(samples)} sample folders of {MISMATCH_SAMPLES}")
    good = [values for values in samples.values() if values and values.get("vout_v") is not None]

    lines = header("Model: output error over mismatch at tt", commands, started, cores)
    lines += [
        f"{described(table['tt'])} and {table['tt']['temp']} C, {MISMATCH_SAMPLES} mismatch samples with signoff's fixed seeds, of "
        f"which the first {SPOT_SAMPLES} are the output rows' batch. In each sample the model reads "
        "the amplifier's offset with the systematic error in its null input, and line and load "
        "regulation from the same sample's blocks.", ""]
    if good:
        lines += ["| Figure | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Least | Greatest |",
                  "|---|---|---|---|---|---|---|"]
        supply = f"{table['tt']['vdd']:g} V"
        for key, label in (("vout_v", f"Output at 10 uA, {supply} (V)"), ("error_mv", f"Error at 10 uA, {supply} (mV)"),
                           ("line_mv", "Line, 1.4 to 1.8 V (mV)"), ("load_mv", "Load, 1 to 100 uA (mV)"),
                           ("budget_mv", "Budget (mV)"), ("error_max_mv", "Worst over line and load (mV)")):
            column = [values[key] for values in good if values.get(key) is not None]
            mean, sigma = eq.mean_and_sigma(column)
            low, high = eq.mean_minus_three_sigma(column), eq.mean_plus_three_sigma(column)
            digits = 5 if key == "vout_v" else 3
            lines.append(f"| {label} | {mean:.{digits}f} | {sigma:.{digits}f} | {low:.{digits}f} | "
                         f"{high:.{digits}f} | {min(column):.{digits}f} | {max(column):.{digits}f} |")
        budget = mismatch_budget([values["error_mv"] for values in good], [values["line_mv"] for values in good],
                                 [values["load_mv"] for values in good])
        lines += ["", "Error budget at three sigma: the error's mean and three sigma on the side away from zero, "
                  f"plus the largest line and load regulation in size, is {budget['error']:.3f} + "
                  f"{budget['line']:.3f} + {budget['load']:.3f} = {budget['total']:.3f} mV, against the 30 mV "
                  "either side of 1.0 V that the output rows allow."]

    lines += ["", "## Spot check against the extracted regulator", "",
              f"The full model bench over the first {SPOT_SAMPLES} samples: the model's output and the "
              f"extracted regulator's, at 10 uA and {table['tt']['vdd']:g} V. ngspice draws each device's mismatch in the "
              "order of the netlist it simulates, so a sample's block decks and its regulator deck draw "
              "different values from the same seed: the two agree as distributions, not sample by "
              "sample. The two points checked are the batch's mean and its sigma.", ""]
    model = [values["vout_v"] for values in spot.values() if values and values.get("vout_v") is not None]
    regulator = [values["regulator_vout_v"] for values in spot.values()
                 if values and values.get("regulator_vout_v") is not None]
    if len(model) >= 2 and len(regulator) >= 2:
        model_mean, model_sigma = eq.mean_and_sigma(model)
        regulator_mean, regulator_sigma = eq.mean_and_sigma(regulator)
        lines += ["| Over the batch | Model | Extracted regulator | Difference |", "|---|---|---|---|",
                  f"| Mean output (V) | {model_mean:.5f} | {regulator_mean:.5f} | {(model_mean - regulator_mean) * 1e3:+.3f} mV |",
                  f"| Sigma (mV) | {model_sigma * 1e3:.3f} | {regulator_sigma * 1e3:.3f} | {(model_sigma - regulator_sigma) * 1e3:+.3f} mV |",
                  "", f"{len(model)} model values and {len(regulator)} regulator values."]
    else:
        failures.append("the spot check has fewer than two values on a side")
    return finish("mismatch.md", lines, failures)


def finish(name, lines, failures):
    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["None: every run printed its figures."]
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote runs/model_records/{name}" + (f" with {len(failures)} failures" if failures else ""))
    return 1 if failures else 0


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m model.records", description=__doc__)
    parser.add_argument("record", choices=["temperature", "mismatch"])
    parser.add_argument("--cores", type=int, default=os.cpu_count() or 2)
    options = parser.parse_args(argv)
    return temperature(options.cores) if options.record == "temperature" else mismatch(options.cores)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
