"""Transient curves of the boost on the extracted core: doc/curves/transients.png and transients.txt."""

import concurrent.futures
import datetime
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "doc" / "curves"
RUNS = ROOT / "build" / "curves_transient"
CONFIG = "doc/curves/curves.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
PANELS = [
    ("transient_big_step", "1 to 100 uA and back, 1 us edges, 5 pF", (15, 100)),
    ("transient_line_step", "supply 1.4 to 1.8 V and back, 10 us edges, 10 uA, 50 pF", (15, 130)),
    ("transient_brownout", "supply dip to 1.0 V for 200 us, 1 uA, 50 pF", (0, 400)),
]
PARALLEL = 3


def simulate(bench, corner):
    out = RUNS / f"{bench}_{corner}"
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=1800)
    data = out / "spec" / bench / corner / "transient.txt"
    if result.returncode != 0 or not data.is_file():
        raise RuntimeError(f"{bench} at {corner}: no waveform\n{result.stdout}{result.stderr}")
    table = np.loadtxt(data, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise RuntimeError(f"{bench} at {corner}: garbled waveform in {data}")
    return table


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    jobs = [(bench, corner) for bench, _, _ in PANELS for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        tables = dict(zip(jobs, pool.map(lambda job: simulate(*job), jobs)))

    figure, axes = plt.subplots(len(PANELS), 1, figsize=(6.4, 7.2))
    lines = [f"# transients on the extracted core at {commit}, {datetime.date.today()}, written by"
             " doc/curves/transients.py", "# bench corner lowest_v highest_v"]
    for axis, (bench, title, (start, stop)) in zip(axes, PANELS):
        for corner in CORNERS:
            table = tables[(bench, corner)]
            time_us = table[:, 0] * 1e6
            axis.plot(time_us, table[:, 1], color=COLOURS[corner], label=corner, linewidth=0.8)
            lines.append(f"{bench} {corner} {table[:, 1].min():.4f} {table[:, 1].max():.4f}")
        axis.set_xlim(start, stop)
        axis.set_title(title, fontsize=9)
        axis.set_ylabel("vout (V)")
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=8, loc="upper right")
    axes[-1].set_xlabel("time (us)")
    figure.text(0.01, 0.005, f"extracted core at {commit}, signoff sim", fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "transients.png", dpi=100)
    (HERE / "transients.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
