"""res_xhigh_po lengths scaled to a temperature, for netlists that ngspice simulates without the
resistor's temperature coefficient.

In the kit's combined model set (libs.tech/combined) the res_xhigh_po body is an expression
resistor, and ngspice ignores its model card's coefficients. We put them back by scaling every
body's length, which scales its resistance by the same factor.

    python3 spice/resistor_temperature.py SOURCE TARGET TEMP_C PASSIVES [FLOOR]

writes TARGET with every res_xhigh_po length in SOURCE scaled to TEMP_C at the PASSIVES corner
(typical, high or low, as a corner's res key), and fails unless at least FLOOR bodies (default 1)
were scaled.
"""

import os
import re
import sys
import tomllib
from pathlib import Path

BODIES = Path(__file__).resolve().parent / "resistor_bodies.toml"

# sky130_fd_pr__res_xhigh_po card of the combined model set: tc1 = -1.47e-3 - 5e-7 * rs,
# tc2 = 2.7e-6, about tnom = 25 C, where rs is the sheet resistance of the passives corner
TC1 = -1.47e-3
TC1_PER_OHM = -5e-7
TC2 = 2.7e-6
TNOM = 25.0

# signoff swaps parameters_res_nom.spice for the corner's own file
PASSIVES = {"typical": "nom", "high": "high", "low": "low"}
SHEET = re.compile(r"^\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{\s*([0-9.eE+-]+)\s*\+\s*"
                   r"corner_factor\s*\*\s*([0-9.eE+-]+)\s*\}", re.MULTILINE)
CORNER_FACTOR = re.compile(r"^\.param\s+corner_factor\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE | re.IGNORECASE)

LENGTH = re.compile(r"\b([lL])\s*=\s*([0-9.eE+-]+)(u?)")


def combined_models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


def sheet_resistance(passives="typical", models=None):
    """res_xhigh_po's sheet resistance at a passives corner, ohm/sq, from the kit's parameter file."""
    if passives not in PASSIVES:
        raise ValueError(f"passives corner {passives!r} is none of {', '.join(PASSIVES)}")
    models = Path(models) if models else combined_models()
    parameters = models / "continuous" / f"parameters_res_{PASSIVES[passives]}.spice"
    library = models / "sky130.lib.spice"
    for path in (parameters, library):
        if not path.is_file():
            raise ValueError(f"{path} is missing")
    found = SHEET.findall(parameters.read_text())
    if len(found) != 1:
        raise ValueError(f"{parameters}: {len(found)} res_xhigh_po sheet resistances, expected one")

    # the passives file serves every process, so the library's sections must agree on corner_factor
    factors = {float(value) for value in CORNER_FACTOR.findall(library.read_text())}
    if len(factors) != 1:
        raise ValueError(f"{library}: corner_factor takes {len(factors)} values, expected one")
    base, step = (float(value) for value in found[0])
    return base + factors.pop() * step


def length_factor(temp_c, sheet):
    """Resistance at temp_c over its value at tnom, by the combined card at a sheet resistance."""
    delta = temp_c - TNOM
    return 1.0 + (TC1 + TC1_PER_OHM * sheet) * delta + TC2 * delta * delta


def resistor_bodies(path=None):
    """Each cell's res_xhigh_po bodies in its extraction, dummies included."""
    path = path or BODIES
    with open(path, "rb") as stream:
        table = tomllib.load(stream)
    for cell, count in table.items():
        if not isinstance(count, int) or isinstance(count, bool) or count < 0:
            raise ValueError(f"{path}: {cell} = {count!r} is not a count of bodies")
    return table


def scaled(text, factor):
    """The netlist with every res_xhigh_po length times factor, and the count of bodies scaled."""
    lines, count = [], 0
    for line in text.splitlines():
        if "res_xhigh_po" in line and not line.lstrip().startswith("*"):
            line, found = LENGTH.subn(lambda m: f"{m.group(1)}={float(m.group(2)) * factor:.6g}{m.group(3)}", line)
            # a length on a '+' line below would be left unscaled, so the body must carry its own
            if found != 1:
                raise ValueError(f"no single length in resistor line: {line}")
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def main(argv):
    if len(argv) not in (4, 5):
        print(__doc__, file=sys.stderr)
        return 2
    source, target, temp_c, passives = Path(argv[0]), Path(argv[1]), float(argv[2]), argv[3]
    floor = int(argv[4]) if len(argv) == 5 else 1
    if not source.is_file():
        print(f"{source} is missing", file=sys.stderr)
        return 1
    try:
        sheet = sheet_resistance(passives)
        factor = length_factor(temp_c, sheet)
        text, count = scaled(source.read_text(), factor)
    except ValueError as failure:
        print(f"{source}: {failure}", file=sys.stderr)
        return 1
    if count < floor:
        print(f"{source}: {count} res_xhigh_po bodies, expected at least {floor}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {target.name}: {source} with res_xhigh_po lengths x {factor:.6g} for {temp_c:g} C"
                      f" at {sheet:g} ohm/sq, written by spice/resistor_temperature.py\n" + text)
    print(f"{target}: {count} res_xhigh_po bodies, length x {factor:.6g} ({temp_c:g} C, {passives} passives)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
