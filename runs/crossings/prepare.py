"""Per-corner netlists for the crossing runs: the extracted core and bias cell, with every
res_xhigh_po length scaled at the corners that stand in for the resistor's temperature."""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "build" / "extracted"
TARGET = ROOT / "build" / "crossings"
CELLS = ["leith_rail_core", "leith_rail_bias"]

# res_xhigh_po length against its 27 C value on silicon, which ngspice drops
SCALE = {"ss_cold_scaled": 1.063, "ff_hot_scaled": 0.894}

LENGTH = re.compile(r"\b([lL])\s*=\s*([0-9.eE+-]+)(u?)")


def scaled(text, factor):
    lines, count = [], 0
    for line in text.splitlines():
        if "res_xhigh_po" in line and not line.lstrip().startswith("*"):
            line, found = LENGTH.subn(lambda m: f"{m.group(1)}={float(m.group(2)) * factor:.6g}{m.group(3)}", line)
            if found != 1:
                raise SystemExit(f"no single length in resistor line: {line}")
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def main():
    corners = [corner["name"] for corner in tomllib.loads((Path(__file__).parent / "crossings.toml").read_text())["corner"]]
    for cell in CELLS:
        path = SOURCE / f"{cell}.spice"
        if not path.is_file():
            raise SystemExit(f"{path} is missing: run signoff extract signoff/leith_rail_core.toml first")
        text = path.read_text()
        for corner in corners:
            folder = TARGET / corner
            folder.mkdir(parents=True, exist_ok=True)
            out, count = scaled(text, SCALE.get(corner, 1.0))
            if corner in SCALE and count == 0:
                raise SystemExit(f"{cell}: no res_xhigh_po to scale")
            (folder / f"{cell}.spice").write_text(out)
            print(f"{corner}/{cell}: {count} resistors, length x {SCALE.get(corner, 1.0)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
