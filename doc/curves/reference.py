"""The reference's datasheet curves from one sign-off run of the temperature-true configuration.

    build/venv/bin/python doc/curves/reference.py RUN_LABEL [SPEC_DIR]

SPEC_DIR is the run's spec folder (default build/signoff/leith_rail_tc/spec). Writes
doc/curves/reference.png and doc/curves/reference.txt, both naming RUN_LABEL.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "doc" / "curves"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def table(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or len(data) < 2:
        raise SystemExit(f"{path}: expected {columns} columns")
    return data


def figures(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def samples(spec, corner):
    rows = []
    for folder in sorted(spec.glob(f"trim_search/{corner}_sample_*")):
        values = figures(folder / "command.log")
        if "trimmed_max_v" in values and "trimmed_min_v" in values:
            rows.append((values["reset_min_v"], values["reset_max_v"], values["trimmed_min_v"], values["trimmed_max_v"]))
    return np.array(rows)


def main(argv):
    if len(argv) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    label = argv[0]
    spec = Path(argv[1]) if len(argv) == 2 else ROOT / "build" / "signoff" / "leith_rail_tc" / "spec"
    lines = [f"# leith_rail_ref and the stand-alone top, extracted layout, temperature-true resistors; {label}"]

    fig, axes = plt.subplots(1, 3, figsize=(12.8, 4.0), dpi=100)
    for corner in CORNERS:
        levels = table(spec / "trim_search" / corner / "levels.txt", 2)
        axes[0].plot(levels[:, 0], levels[:, 1], ".-", color=COLOURS[corner], label=corner)
        steps = np.diff(levels[:, 1]) * 1e3
        lines.append(f"vout against code, {corner} (27 C, 1.8 V, 10 uA): {levels[0, 1]:.4f} to "
                     f"{levels[-1, 1]:.4f} V, steps {steps.min():.2f} to {steps.max():.2f} mV")
    axes[0].axhline(1.0, color="grey", lw=0.5)
    axes[0].set(xlabel="trim code", ylabel="vout (V)", title="Output against code, 27 C")
    axes[0].legend()

    drift = table(spec / "ref_drift" / "tt" / "drift.txt", 2)
    axes[1].plot(drift[:, 0], drift[:, 1] * 1e3 - 1e3, "o-", color="black")
    axes[1].set(xlabel="temperature (C)", ylabel="vref - 1 V (mV)", title="Reference drift, tt, reset code")
    ppm = (drift[:, 1].max() - drift[:, 1].min()) / (drift[:, 1].mean() * (drift[-1, 0] - drift[0, 0])) * 1e6
    lines.append(f"reference drift at tt, reset code, 0 to 70 C: {ppm:.1f} ppm/C (box)")

    for corner in CORNERS:
        rows = samples(spec, corner)
        if len(rows) == 0:
            continue
        axes[2].plot(rows[:, 2], rows[:, 3], ".", color=COLOURS[corner], label=f"{corner} ({len(rows)})")
        for name, column in (("reset, lowest", 0), ("reset, highest", 1), ("trimmed, lowest", 2), ("trimmed, highest", 3)):
            values = rows[:, column]
            lines.append(f"{corner} {name}: mean {values.mean():.4f} V, sigma {values.std(ddof=1) * 1e3:.2f} mV, "
                         f"{len(values)} samples")
    if not axes[2].lines:
        axes[2].text(0.5, 0.5, "no sampled run in this folder", ha="center", va="center", transform=axes[2].transAxes)
        lines.append("trimmed samples: none in this run")
    axes[2].axvline(0.99, color="grey", lw=0.5)
    axes[2].axhline(1.01, color="grey", lw=0.5)
    axes[2].set(xlabel="lowest trimmed vout (V)", ylabel="highest trimmed vout (V)",
                title="Trimmed samples, 1.4-1.8 V, 1-100 uA")
    if len(axes[2].lines) > 2:
        axes[2].legend()
    fig.tight_layout()
    fig.savefig(HERE / "reference.png")
    (HERE / "reference.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
