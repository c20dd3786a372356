"""Ring decks at tt on the extracted core, Rz length swept, with the first and the present measure.

Run from the repository's root after `signoff sim signoff/leith_rail.toml ring --corner tt`.
Writes build/ring_measure/{first,slope}_RZ.sp; run each with ngspice -b in that folder.
"""
import re
import shutil
import subprocess
from pathlib import Path

SOURCE = Path("build/signoff/leith_rail.sim.ring/spec/ring/tt")
OUT = Path("build/ring_measure")
FIRST_BENCH = "35262fc:benches/ring.sp"
RZ_LENGTHS = [59.14, 45, 40, 35, 30, 25]
SEGMENTS = 3

OUT.mkdir(parents=True, exist_ok=True)
shutil.copy("build/signoff/leith_rail.sim.ring/spice/.spiceinit", OUT / ".spiceinit")
cells = (SOURCE / "cells.spice").read_text()
deck = (SOURCE / "run.sp").read_text()
head = deck[: deck.index(".control")]
controls = {
    "first": subprocess.run(["git", "show", FIRST_BENCH], check=True, capture_output=True, text=True).stdout,
    "slope": Path("benches/ring.sp").read_text(),
}

drawn = cells.count("res_xhigh_po_0p35 l=19.72")
if drawn != SEGMENTS:
    raise SystemExit(f"expected {SEGMENTS} Rz segments of 19.72 um, found {drawn}")

for length in RZ_LENGTHS:
    segment = round(length / SEGMENTS, 2)
    (OUT / f"cells_{length}.spice").write_text(cells.replace("res_xhigh_po_0p35 l=19.72", f"res_xhigh_po_0p35 l={segment}"))
    for name, bench in controls.items():
        control = bench[bench.index(".control"):]
        (OUT / f"{name}_{length}.sp").write_text(head.replace(".include cells.spice", f".include cells_{length}.spice") + control)
