"""Extracted cells at each corner's temperature, for a configuration with a [library] netlist key.

    python3 spice/tc_netlists.py CONFIG SOURCE_DIR

Each cell must hold at least its bodies of spice/resistor_bodies.toml.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import resistor_temperature  # noqa: E402
from sizing.limits import merged  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    config, source = argv[0], Path(argv[1])
    # corners, temperatures and passives from the included limits file, never typed here
    data = merged(ROOT / config)
    bodies = resistor_temperature.resistor_bodies()

    library = data.get("library", {})
    cells, pattern = library.get("cells", []), library.get("netlist")
    if not pattern:
        raise SystemExit(f"{config}: no [library] netlist key")
    uncounted = sorted(set(cells) - set(bodies))
    if uncounted:
        raise SystemExit(f"{config} lists cells without a body count: {', '.join(uncounted)}")
    corners = data.get("corner", [])
    if not corners:
        raise SystemExit(f"{config}: no corners")

    targets = []
    for corner in corners:
        if "temp" not in corner:
            raise SystemExit(f"{config}: corner {corner['name']} has no temperature")
        for cell in cells:
            target = ROOT / pattern.format(corner=corner["name"], cell=cell)
            status = resistor_temperature.main([str(source / f"{cell}.spice"), str(target), str(corner["temp"]),
                            corner.get("res", "typical"), str(bodies[cell])])
            if status:
                raise SystemExit(f"{corner['name']}/{cell}: resistor scaling failed")
            targets.append(target)

    # kind models does not check that a corner's netlist exists
    missing = [str(target) for target in targets if not target.is_file() or target.stat().st_size == 0]
    if missing:
        raise SystemExit("not written: " + ", ".join(missing))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
