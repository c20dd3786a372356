"""Datasheet curves from signoff sim runs of the extracted regulator, with curves.txt beside them."""

import argparse
import concurrent.futures
import datetime
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "doc" / "curves"
CONFIG = "doc/curves/curves.toml"
RUNS = ROOT / "build" / "curves"
PARALLEL = 6
TIMEOUT_S = 900

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}

# the start-up row holds at a 0 to 1.8 V ramp at every corner
STARTUP_SUPPLY = 1.8

SIZE_IN = (6.4, 4.0)
DPI = 100
NOISE_BAND_HZ = (10.0, 100e3)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
COMBINATION = re.compile(r"^load (\S+), rail capacitance (\S+)\s*$")
EXTRACTED = "* leith_rail_core, extracted by Magic"
SCHEMATIC = "* leith_rail_core"

# figures each deck must print, with how many times
EXPECTED = {
    "load_regulation": {"load_change_1v8_mv": 1, "load_change_1v4_mv": 1},
    "line_regulation": {"line_change_mv": 1},
    "loop_gain": {"loop_gain_db": 10, "phase_margin": 10, "unity_gain_khz": 10},
    "supply_rejection": {"psrr_1khz_db": 2},
    "startup": {"vout_final": 2, "settle_us": 2, "overshoot_mv": 2},
    "load_step": {"undershoot_mv": 1, "overshoot_mv": 1},
    "quiescent": {"iq_1v4_ua": 1, "iq_1v8_ua": 1, "vout_1v4_v": 1, "vout_1v8_v": 1},
}


class CurveError(RuntimeError):
    pass


# runs

class Run:
    def __init__(self, bench, corner, extra=()):
        self.bench = bench
        self.corner = corner
        self.extra = list(extra)
        self.out = RUNS / f"{bench}_{corner}"
        self.folder = None
        self.figures = {}
        self.log = ""

    def __str__(self):
        return f"{self.bench} at {self.corner}"

    def command(self):
        return ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner,
                "--out", str(self.out.relative_to(ROOT)), "-j", "1", *self.extra]

    def simulate(self):
        shutil.rmtree(self.out, ignore_errors=True)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            done = subprocess.run(self.command(), cwd=ROOT, env=environment, capture_output=True,
                                  text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise CurveError(f"{self}: no result after {TIMEOUT_S} s") from None
        except FileNotFoundError:
            raise CurveError("signoff is not on the path") from None
        self.out.mkdir(parents=True, exist_ok=True)
        (self.out / "signoff.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise CurveError(f"{self}: signoff sim exited {done.returncode}: "
                             f"{(done.stdout + done.stderr).strip()[-600:]}")
        self.check()

    def check(self):
        folders = [path for path in (self.out / "spec" / self.bench).glob("*") if path.is_dir()]
        if len(folders) != 1:
            raise CurveError(f"{self}: expected one run folder under {self.out}, found {len(folders)}")
        self.folder = folders[0]

        cells = self.folder / "cells.spice"
        if not cells.is_file() or EXTRACTED not in cells.read_text().splitlines():
            raise CurveError(f"{self}: {cells} does not hold the extracted core")

        log = self.folder / "run.log"
        if not log.is_file():
            raise CurveError(f"{self}: {log} is missing")
        self.log = log.read_text(errors="replace")
        for line in self.log.splitlines():
            match = FIGURE.match(line)
            if match:
                self.figures.setdefault(match.group(1), []).append(match.group(2))
        for name, values in self.figures.items():
            if "failed" in values:
                raise CurveError(f"{self}: {name} = failed, see {log}")
        for name, count in EXPECTED[self.bench].items():
            self.numbers(name, count)

    def numbers(self, name, count=1):
        values = self.figures.get(name, [])
        if len(values) != count:
            raise CurveError(f"{self}: {name} printed {len(values)} times, expected {count}")
        try:
            return [float(value) for value in values]
        except ValueError:
            raise CurveError(f"{self}: {name} is not a number: {values}") from None

    def table(self, name, columns):
        return table(self.folder / name, columns, str(self))


def table(path, columns, what):
    if not path.is_file():
        raise CurveError(f"{what}: {path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != columns:
        raise CurveError(f"{what}: {path} does not start with the columns {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise CurveError(f"{what}: {path} line {number} is garbled: {line.strip()}") from None
        if len(row) != len(columns) or not np.all(np.isfinite(row)):
            raise CurveError(f"{what}: {path} line {number} is garbled: {line.strip()}")
        rows.append(row)
    if len(rows) < 2:
        raise CurveError(f"{what}: {path} holds {len(rows)} rows")
    return dict(zip(columns, np.array(rows).T))


def simulate_all(runs):
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {pool.submit(run.simulate): run for run in runs}
        for future in concurrent.futures.as_completed(futures):
            run = futures[future]
            try:
                future.result()
                print(f"done: {run}", flush=True)
            except CurveError as failure:
                failures.append(str(failure))
                print(f"FAILED: {failure}", flush=True)
    if failures:
        raise CurveError(f"{len(failures)} of {len(runs)} runs failed")


# provenance

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        # the script's own outputs don't count as changes
        dirty = subprocess.run(["git", "status", "--porcelain", "--", ".", ":(exclude)doc/curves/*.png",
                                ":(exclude)doc/curves/curves.txt"], cwd=ROOT, check=True,
                               capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as failure:
        raise CurveError(f"cannot read the commit: {failure}") from None
    return head + ("+changes" if dirty else "")


class Corners:
    def __init__(self):
        self.table = {corner["name"]: corner for corner in tomllib.loads((HERE / "curves.toml").read_text())["corner"]}
        missing = [name for name in CORNERS if name not in self.table]
        if missing:
            raise CurveError(f"curves.toml lacks the corners {missing}")

    def label(self, name, supply=True):
        corner = self.table[name]
        parts = [] if corner["process"] == name else [corner["process"]]
        if supply:
            parts.append(f"{corner['vdd']:g} V")
        parts.append(f"{corner['temp']:g} C")
        return f"{name} ({', '.join(parts)})"

    def vdd(self, name):
        return float(self.table[name]["vdd"])


def footnote(figure, stamp, source, corners, date=None):
    text = f"leith-rail {stamp['commit']}, {source}, {corners}, {date or stamp['date']}, doc/curves/plot.py"
    figure.text(0.01, 0.012, text, fontsize=6.5, color="0.35", ha="left", va="bottom")


def save(figure, name):
    path = HERE / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, **options)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.91, bottom=0.17)
    return figure, axes


def plain(axis):
    axis.ticklabel_format(axis="y", useOffset=False, style="plain")
    axis.grid(True, which="major", color="0.85", linewidth=0.6)


def at(frequency, values, where):
    return float(np.interp(np.log10(where), np.log10(frequency), values))


# curves

def load_regulation(runs, corners, stamp, lines):
    figure, axis = new_figure()
    lines += ["Load regulation, 5 pF, load current measured at the mirror's output",
              "| Corner | Supply | Output at 1 uA | Output at 100 uA | Change |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        run = runs[("load_regulation", corner)]
        data = run.table("load_regulation.txt", ["load_ua", "supply_v", "vout_v", "drift_uv"])
        printed = {1.8: run.numbers("load_change_1v8_mv")[0], 1.4: run.numbers("load_change_1v4_mv")[0]}
        for supply, style in ((1.8, "-"), (1.4, "--")):
            chosen = np.abs(data["supply_v"] - supply) < 0.01
            if chosen.sum() != 9:
                raise CurveError(f"{run}: {chosen.sum()} plateaus at {supply} V, expected 9")
            order = np.argsort(data["load_ua"][chosen])
            load = data["load_ua"][chosen][order]
            vout = data["vout_v"][chosen][order]
            change = (vout[-1] - vout[0]) * 1e3
            if abs(change - printed[supply]) > 0.01:
                raise CurveError(f"{run}: change at {supply} V is {change:.4f} mV in the file "
                                 f"and {printed[supply]:.4f} mV in the log")
            axis.semilogx(load, vout, style, marker="o", markersize=3, color=COLOURS[corner],
                          label=f"{corners.label(corner, supply=False)}, {supply:g} V")
            lines.append(f"| {corner} | {supply:g} V | {vout[0]:.5f} V ({load[0]:.2f} uA) | "
                         f"{vout[-1]:.5f} V ({load[-1]:.1f} uA) | {change:+.2f} mV |")
    axis.set_xlabel("Load current (uA)")
    axis.set_ylabel("Output (V)")
    axis.set_title("Load regulation, 5 pF", fontsize=9)
    plain(axis)
    axis.legend(fontsize=6.5, ncol=2)
    footnote(figure, stamp, "extracted layout", "corners " + ", ".join(CORNERS))
    save(figure, "load_regulation.png")
    lines.append("")


def line_regulation(runs, corners, stamp, lines):
    figure, axis = new_figure()
    lines += ["Line regulation, 10 uA, 5 pF",
              "| Corner | Output at 1.4 V | Output at 1.8 V | Change | Slope |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        run = runs[("line_regulation", corner)]
        data = run.table("line_regulation.txt", ["supply_v", "vout_v", "drift_uv"])
        if len(data["supply_v"]) != 9:
            raise CurveError(f"{run}: {len(data['supply_v'])} plateaus, expected 9")
        supply, vout = data["supply_v"], data["vout_v"]
        change = (vout[-1] - vout[0]) * 1e3
        printed = run.numbers("line_change_mv")[0]
        if abs(change - printed) > 0.01:
            raise CurveError(f"{run}: change is {change:.4f} mV in the file and {printed:.4f} mV in the log")
        slope = change / (supply[-1] - supply[0])
        axis.plot(supply, vout, "-", marker="o", markersize=3, color=COLOURS[corner],
                  label=corners.label(corner, supply=False))
        lines.append(f"| {corner} | {vout[0]:.5f} V | {vout[-1]:.5f} V | {change:+.3f} mV | {slope:+.2f} mV/V |")
    axis.set_xlabel("Supply (V)")
    axis.set_ylabel("Output (V)")
    axis.set_title("Line regulation, 10 uA, 5 pF", fontsize=9)
    plain(axis)
    axis.legend(fontsize=7)
    footnote(figure, stamp, "extracted layout", "corners " + ", ".join(CORNERS))
    save(figure, "line_regulation.png")
    lines.append("")


def loop_margins(run):
    # pair each printed margin with the load and capacitance echoed before it
    margins, current = {}, None
    for line in run.log.splitlines():
        combination = COMBINATION.match(line)
        if combination:
            current = combination.groups()
            continue
        match = FIGURE.match(line)
        if match and match.group(1) == "phase_margin":
            if current is None or current in margins:
                raise CurveError(f"{run}: a phase margin without its own load and capacitance")
            margins[current] = float(match.group(2))
    if len(margins) != 10:
        raise CurveError(f"{run}: {len(margins)} load and capacitance points, expected 10")
    return margins


def loop_gain(runs, corners, stamp, lines):
    # the corner with the lowest margin of all is plotted
    by_corner = {corner: loop_margins(runs[("loop_gain", corner)]) for corner in CORNERS}
    corner = min(CORNERS, key=lambda name: min(by_corner[name].values()))
    run = runs[("loop_gain", corner)]
    margins = by_corner[corner]
    worst = min(margins, key=margins.get)
    load, cap = worst

    for combination in margins:
        run.table(f"loop_{combination[0]}_{combination[1]}.txt", ["frequency", "magnitude_db", "phase_deg"])
    data = run.table(f"loop_{load}_{cap}.txt", ["frequency", "magnitude_db", "phase_deg"])
    frequency, magnitude, phase = data["frequency"], data["magnitude_db"], data["phase_deg"]

    # crossover from the file, held against the deck's own
    falls = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if len(falls) == 0:
        raise CurveError(f"{run}: loop_{load}_{cap}.txt never crosses 0 dB")
    index = falls[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    unity = 10 ** (np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index]))
    margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
    if abs(margin - margins[worst]) > 0.5:
        raise CurveError(f"{run}: margin {margin:.2f} deg from the file against {margins[worst]:.2f} deg printed")

    figure, (gain_axis, phase_axis) = new_figure(2, 1, sharex=True)
    gain_axis.semilogx(frequency, magnitude, color=COLOURS[corner])
    gain_axis.axhline(0, color="0.5", linewidth=0.6)
    gain_axis.set_ylabel("Gain (dB)")
    phase_axis.semilogx(frequency, phase, color=COLOURS[corner])
    phase_axis.axhline(-180, color="0.5", linewidth=0.6)
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.axvline(unity, color="0.5", linestyle=":", linewidth=0.8)
        plain(axis)
    phase_axis.annotate(f"margin {margin:.1f} deg at {unity / 1e3:.1f} kHz", (unity, -180 + margin),
                        xytext=(8, 8), textcoords="offset points", fontsize=7)
    gain_axis.set_title(f"Loop gain, {corners.label(corner)}, {load}A, {cap}F "
                        f"(lowest margin over the corners, loads and capacitances)", fontsize=8)
    footnote(figure, stamp, "extracted layout", f"corner {corner}")
    save(figure, "loop_gain.png")

    lines += [f"Loop gain at {corner}, the corner with the lowest margin, Middlebrook double injection "
              f"at the vout to vfb joint",
              f"Lowest phase margin: {margin:.1f} deg at {load}A and {cap}F, crossover {unity / 1e3:.1f} kHz, "
              f"gain at {frequency[0]:g} Hz {magnitude[0]:.1f} dB.",
              "| Corner | Load | Margin, 5 pF | Margin, 50 pF |", "|---|---|---|---|"]
    for name in CORNERS:
        for load_value in ("1u", "3u", "10u", "30u", "100u"):
            lines.append(f"| {name} | {load_value}A | {by_corner[name][(load_value, '5p')]:.1f} deg "
                         f"| {by_corner[name][(load_value, '50p')]:.1f} deg |")
    lines.append("")


def supply_rejection(runs, corners, stamp, lines):
    figure, axis = new_figure()
    points = (10, 100, 1e3, 10e3, 100e3, 1e6, 10e6)
    lines += ["Supply rejection, 10 uA",
              "| Corner | Capacitance | " + " | ".join(f"{point:g} Hz" for point in points) + " | Lowest |",
              "|---|---|" + "---|" * (len(points) + 1)]
    for corner in CORNERS:
        run = runs[("supply_rejection", corner)]
        data = run.table("supply_rejection.txt", ["frequency", "rejection_small_db", "rejection_large_db"])
        frequency = data["frequency"]
        if frequency[0] > 10 * 1.001 or frequency[-1] < 10e6 * 0.999:
            raise CurveError(f"{run}: the sweep does not cover 10 Hz to 10 MHz")
        printed = run.numbers("psrr_1khz_db", 2)
        for (column, capacitance, style), value in zip((("rejection_small_db", "5 pF", "-"),
                                                        ("rejection_large_db", "50 pF", "--")), printed):
            rejection = data[column]
            if abs(at(frequency, rejection, 1e3) - value) > 0.05:
                raise CurveError(f"{run}: {capacitance} rejection at 1 kHz differs from the printed {value:.2f} dB")
            axis.semilogx(frequency, rejection, style, color=COLOURS[corner],
                          label=f"{corners.label(corner)}, {capacitance}")
            lowest = int(np.argmin(rejection))
            lines.append(f"| {corner} | {capacitance} | "
                         + " | ".join(f"{at(frequency, rejection, point):.1f} dB" for point in points)
                         + f" | {rejection[lowest]:.1f} dB at {frequency[lowest] / 1e3:.0f} kHz |")
    axis.axhline(0, color="0.5", linewidth=0.6)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Supply rejection (dB)")
    axis.set_title("Supply rejection, 10 uA", fontsize=9)
    plain(axis)
    axis.legend(fontsize=6.5, ncol=2)
    footnote(figure, stamp, "extracted layout", "corners " + ", ".join(CORNERS))
    save(figure, "supply_rejection.png")
    lines.append("")


def startup(runs, corners, stamp, lines):
    figure, axes = new_figure(1, 2, sharey=True)
    figure.subplots_adjust(wspace=0.08)
    lines += [f"Start-up from a 0 to {STARTUP_SUPPLY:g} V supply ramp of 100 us, reference present",
              "| Corner | Load | Within 2% of final | Overshoot | Final |", "|---|---|---|---|---|"]
    copies = (("vout_light_v", "1 uA, 50 pF"), ("vout_heavy_v", "100 uA, 5 pF"))
    for corner in CORNERS:
        run = runs[("startup", corner)]
        data = run.table("startup.txt", ["time", "supply_v", "vout_light_v", "vout_heavy_v"])
        if abs(data["supply_v"].max() - STARTUP_SUPPLY) > 1e-3:
            raise CurveError(f"{run}: the supply reaches {data['supply_v'].max():.3f} V, not {STARTUP_SUPPLY:g} V")
        settle = run.numbers("settle_us", 2)
        overshoot = run.numbers("overshoot_mv", 2)
        final = run.numbers("vout_final", 2)
        time_us = data["time"] * 1e6
        for index, (axis, (column, load)) in enumerate(zip(axes, copies)):
            axis.plot(time_us, data["supply_v"], color="0.6", linewidth=0.8,
                      label="supply" if corner == CORNERS[0] else None)
            axis.plot(time_us, data[column], color=COLOURS[corner], linewidth=1.0,
                      label=corners.label(corner, supply=False))
            lines.append(f"| {corner} | {load} | {settle[index]:.1f} us | {overshoot[index]:.1f} mV | {final[index]:.4f} V |")
    for axis, (column, load) in zip(axes, copies):
        axis.set_xlim(0, 300)
        axis.set_xlabel("Time (us)")
        axis.set_title(load, fontsize=8)
        plain(axis)
    axes[0].set_ylabel("Voltage (V)")
    axes[0].legend(fontsize=6.5, loc="lower right")
    figure.suptitle(f"Start-up from a 0 to {STARTUP_SUPPLY:g} V ramp of 100 us", fontsize=9)
    figure.subplots_adjust(top=0.86)
    footnote(figure, stamp, "extracted layout", "corners " + ", ".join(CORNERS) + f" at {STARTUP_SUPPLY:g} V")
    save(figure, "startup.png")
    lines.append("")


def load_step(runs, corners, stamp, lines):
    figure, (vout_axis, load_axis) = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    lines += ["Load step, 1 to 5 uA and back with 5 us edges, 50 pF",
              "| Corner | Undershoot | Overshoot |", "|---|---|---|"]
    for corner in CORNERS:
        run = runs[("load_step", corner)]
        data = run.table("load_step.txt", ["time", "vout_v", "load_ua"])
        time_us = data["time"] * 1e6
        vout_axis.plot(time_us, data["vout_v"], color=COLOURS[corner], linewidth=1.0, label=corners.label(corner))
        load_axis.plot(time_us, data["load_ua"], color=COLOURS[corner], linewidth=0.8)
        undershoot = run.numbers("undershoot_mv")[0]
        overshoot = run.numbers("overshoot_mv")[0]
        lines.append(f"| {corners.label(corner)} | {undershoot:.1f} mV | {overshoot:.1f} mV |")
    vout_axis.set_ylabel("Output (V)")
    vout_axis.set_title("Load step, 1 to 5 uA with 5 us edges, 50 pF", fontsize=9)
    vout_axis.legend(fontsize=6.5)
    load_axis.set_ylabel("Load (uA)")
    load_axis.set_xlabel("Time (us)")
    load_axis.set_xlim(0, 500)
    for axis in (vout_axis, load_axis):
        plain(axis)
    footnote(figure, stamp, "extracted layout", "corners " + ", ".join(CORNERS))
    save(figure, "load_step.png")
    lines.append("")


def quiescent(runs, corners, lines):
    lines += ["Quiescent current at no load, and the output it holds, no plot",
              "| Corner | Current at 1.4 V | Current at 1.8 V | Output at 1.4 V | Output at 1.8 V |",
              "|---|---|---|---|---|"]
    for corner in CORNERS:
        run = runs[("quiescent", corner)]
        (low,), (high,) = run.numbers("iq_1v4_ua"), run.numbers("iq_1v8_ua")
        (vout_low,), (vout_high,) = run.numbers("vout_1v4_v"), run.numbers("vout_1v8_v")
        lines.append(f"| {corners.label(corner, supply=False)} | {low:.4f} uA | {high:.4f} uA | "
                     f"{vout_low:.4f} V | {vout_high:.4f} V |")
    lines.append("")


def noise_density(path, stamp, lines):
    what = "noise density"
    if not path.is_file():
        raise CurveError(f"{what}: {path} is missing")
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as failure:
        raise CurveError(f"{what}: {path} is garbled: {failure}") from None
    if data.shape[1] != 3 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise CurveError(f"{what}: {path} must hold rows of frequency, model and transistor density")
    frequency, model, transistors = data.T

    # the run folder tells the corner, and its cells the netlist under the .noise
    cells = path.parent / "cells.spice"
    if not cells.is_file():
        raise CurveError(f"{what}: no cells.spice beside {path}, so the transistors' netlist is unknown")
    cell_lines = cells.read_text().splitlines()
    if EXTRACTED in cell_lines:
        source = "extracted layout"
    elif SCHEMATIC in cell_lines:
        source = "schematic"
    else:
        raise CurveError(f"{what}: {cells} names neither the extracted core nor its schematic")
    corner = path.parent.name
    date = datetime.date.fromtimestamp(path.stat().st_mtime).isoformat()

    low, high = NOISE_BAND_HZ
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise CurveError(f"{what}: {path} does not cover {low:g} Hz to {high:g} Hz")
    band = (frequency >= low * 0.999) & (frequency <= high * 1.001)

    def rms(density):
        return float(np.sqrt(np.trapezoid(density[band] ** 2, frequency[band])))

    figure, axis = new_figure()
    axis.loglog(frequency, model * 1e9, color="tab:blue", label="model")
    axis.loglog(frequency, transistors * 1e9, "--", color="black", label=f"transistors, .noise ({source})")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise (nV/rtHz)")
    axis.set_title(f"Output noise density, 10 uA, {corner}", fontsize=9)
    axis.grid(True, which="major", color="0.85", linewidth=0.6)
    axis.legend(fontsize=7)
    name = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    footnote(figure, stamp, f"model and {source}", f"corner {corner}", date=f"model bench of {date}")
    save(figure, "noise_density.png")

    lines += [f"Output noise at 10 uA, {corner}, from the model bench's {name} of {date}, the transistors' .noise on the {source}",
              "| Source | At 1 kHz | 10 Hz to 100 kHz |", "|---|---|---|",
              f"| model | {at(frequency, model, 1e3) * 1e9:.0f} nV/rtHz | {rms(model) * 1e6:.1f} uV rms |",
              f"| transistors | {at(frequency, transistors, 1e3) * 1e9:.0f} nV/rtHz | {rms(transistors) * 1e6:.1f} uV rms |",
              ""]


# main

def plan():
    runs = []
    for bench in ("load_regulation", "startup", "load_step", "line_regulation", "supply_rejection", "quiescent"):
        for corner in CORNERS:
            extra = ["--at", f"vdd={STARTUP_SUPPLY:g}"] if bench == "startup" else []
            runs.append(Run(bench, corner, extra))
    runs += [Run("loop_gain", corner) for corner in CORNERS]
    return runs


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--noise", type=Path, help="noise_density.txt from a model bench run")
    options = parser.parse_args(argv)
    started = time.monotonic()

    try:
        noise = options.noise.resolve() if options.noise else None
        if noise is not None and not noise.is_file():
            raise CurveError(f"{options.noise} is missing")
        corners = Corners()
        stamp = {"commit": commit(), "date": datetime.date.today().isoformat()}
        runs = plan()
        simulate_all(runs)
        by_key = {(run.bench, run.corner): run for run in runs}

        plt.rcParams.update({"font.size": 8})
        lines = ["Generated by doc/curves/plot.py from signoff sim runs of the extracted layout "
                 "(doc/curves/curves.toml); do not edit by hand.",
                 f"Commit {stamp['commit']}, {stamp['date']}, corners "
                 + ", ".join(corners.label(corner) for corner in CORNERS) + ".", ""]
        load_regulation(by_key, corners, stamp, lines)
        line_regulation(by_key, corners, stamp, lines)
        loop_gain(by_key, corners, stamp, lines)
        supply_rejection(by_key, corners, stamp, lines)
        startup(by_key, corners, stamp, lines)
        load_step(by_key, corners, stamp, lines)
        quiescent(by_key, corners, lines)
        if noise is None:
            print("noise_density.png skipped: no --noise FILE given")
            lines += ["Output noise: not plotted in this run (no --noise file).", ""]
        else:
            noise_density(noise, stamp, lines)
    except CurveError as failure:
        print(f"plot.py failed: {failure}", file=sys.stderr)
        return 1

    (HERE / "curves.txt").write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote doc/curves/curves.txt; {time.monotonic() - started:.0f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
