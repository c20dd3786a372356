"""Big step over 30 mismatch samples at each sign-off corner, on the extracted core.

    python3 runs/boost/mismatch_record.py

Writes a configuration of the big-step bench alone whose rows carry 30 samples at tt, ss_cold and
ff_hot (the sign-off rows of the big step have none), runs it with `signoff sim`, and writes
runs/boost/mismatch.md from the run's spec/values.csv.
"""

import csv
import datetime
import os
import statistics
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 30
ROWS = [
    ("big_step_undershoot", "Undershoot, 5 pF", "mV"),
    ("big_step_undershoot_50p", "Undershoot, 50 pF", "mV"),
    ("big_step_overshoot", "Overshoot, either edge", "mV"),
    ("big_step_recovery", "Recovery, either edge", "us"),
    ("big_step_ring", "Ring decay per period", ""),
    ("boost_release", "Supply current after the step against before", "nA"),
]


def config():
    """A configuration of the big step alone whose rows each carry the sample count."""
    with open(os.path.join(ROOT, "signoff", "leith_rail.limits.toml"), "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    with open(os.path.join(ROOT, "signoff", "leith_rail.benches.toml"), "rb") as handle:
        benches = tomllib.load(handle)
    bench = next(entry for entry in benches["bench"] if entry["name"] == "big_step")
    lines = ['kind = "models"', 'kit = "sky130"', 'name = "boost_mismatch"', "[models]",
             'no_liberty = "an analog regulator with no logic"', "[library]",
             'cells = ["leith_rail_core", "leith_rail_bias", "leith_rail_amp", "leith_rail_pass", "leith_rail_boost"]',
             'layout = "build/layout/{cell}.mag"', 'mag_path = ["build/layout"]', 'schematic = "build/netlist/{cell}.spice"']
    for corner in corners:
        lines.append("[[corner]]")
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in corner.items()]
    lines += ["[[bench]]", 'name = "big_step"', f'deck = "{bench["deck"]}"',
              "may_fail = [" + ", ".join(f'"{name}"' for name in bench["may_fail"]) + "]"]
    for row in benches["spec"]:
        if row["name"] in dict((name, label) for name, label, _ in ROWS):
            lines += ["[[spec]]", f'name = "{row["name"]}"', f'figure = "{row["figure"]}"', f"max = {row['max']}",
                      f"samples = {SAMPLES}", "corners = [" + ", ".join(f'"{corner}"' for corner in CORNERS) + "]",
                      'reason = "the record runs every corner"']
    path = os.path.join(ROOT, "build", "boost_mismatch", "config.toml")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return os.path.relpath(path, ROOT)


def run():
    out = os.path.join("build", "boost_mismatch", "run")
    result = subprocess.run(["signoff", "sim", config(), "big_step", "--out", out], cwd=ROOT,
                            capture_output=True, text=True)
    values = os.path.join(ROOT, out, "spec", "values.csv")
    if not os.path.isfile(values):
        raise SystemExit(f"no values.csv\n{result.stdout}{result.stderr}")
    rows = list(csv.DictReader(open(values)))
    return {corner: [row for row in rows if row["where"].split()[0] == corner] for corner in CORNERS}


def worst_per_sample(rows, name):
    """The worst copy of each sample: highest for every row here, each a 'most' limit."""
    samples = {}
    for row in rows:
        if row["row"] == name and " sample " in row["where"]:
            samples[row["where"]] = max(samples.get(row["where"], float("-inf")), float(row["value"]))
    return list(samples.values())


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    results = run()

    lines = [f"# Big step over {SAMPLES} mismatch samples", "",
             f"Written by runs/boost/mismatch_record.py at commit {commit}, {datetime.date.today()}: the",
             "extracted core, worst copy of the bench in each sample; least, mean and greatest over the samples.",
             "", "| Row | Unit | Corner | Samples | Least | Mean | Greatest |", "|---|---|---|---|---|---|---|"]
    for name, label, unit in ROWS:
        for corner in CORNERS:
            values = worst_per_sample(results[corner], name)
            if len(values) != SAMPLES:
                raise SystemExit(f"{name} at {corner}: {len(values)} samples of {SAMPLES}")
            lines.append(f"| {label} | {unit} | {corner} | {len(values)} | {min(values):.4g} | "
                         f"{statistics.mean(values):.4g} | {max(values):.4g} |")
    with open(os.path.join(ROOT, "runs", "boost", "mismatch.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
