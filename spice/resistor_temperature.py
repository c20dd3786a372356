"""res_xhigh_po lengths scaled to a temperature, for netlists that ngspice simulates without the
resistor's temperature coefficient.

In the kit's combined model set (libs.tech/combined) the res_xhigh_po body is an expression
resistor, and ngspice ignores its model card's coefficients. We put them back by scaling every
body's length, which scales its resistance by the same factor.

    python3 spice/resistor_temperature.py SOURCE TARGET TEMP_C [FLOOR]

writes TARGET with every res_xhigh_po length in SOURCE scaled to TEMP_C, and fails unless at
least FLOOR bodies (default 1) were scaled.
"""

import re
import sys
from pathlib import Path

# sky130_fd_pr__res_xhigh_po card of the combined model set: tc1 = -1.47e-3 - 5e-7 * rs,
# tc2 = 2.7e-6, about tnom = 25 C, with rs = 2000 ohm/sq
SHEET_OHMS = 2000.0
TC1 = -1.47e-3 - 5e-7 * SHEET_OHMS
TC2 = 2.7e-6
TNOM = 25.0

LENGTH = re.compile(r"\b([lL])\s*=\s*([0-9.eE+-]+)(u?)")


def length_factor(temp_c):
    """Resistance at temp_c over its value at tnom, by the combined card."""
    delta = temp_c - TNOM
    return 1.0 + TC1 * delta + TC2 * delta * delta


def scaled(text, factor):
    """The netlist with every res_xhigh_po length times factor, and the count of bodies scaled."""
    lines, count = [], 0
    for line in text.splitlines():
        if "res_xhigh_po" in line and not line.lstrip().startswith("*"):
            line, found = LENGTH.subn(lambda m: f"{m.group(1)}={float(m.group(2)) * factor:.6g}{m.group(3)}", line)
            if found != 1:
                raise ValueError(f"no single length in resistor line: {line}")
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    source, target, temp_c = Path(argv[0]), Path(argv[1]), float(argv[2])
    floor = int(argv[3]) if len(argv) == 4 else 1
    if not source.is_file():
        print(f"{source} is missing", file=sys.stderr)
        return 1
    factor = length_factor(temp_c)
    text, count = scaled(source.read_text(), factor)
    if count < floor:
        print(f"{source}: {count} res_xhigh_po bodies, expected at least {floor}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {target.name}: {source} with res_xhigh_po lengths x {factor:.6g} for {temp_c:g} C,"
                      f" written by spice/resistor_temperature.py\n" + text)
    print(f"{target}: {count} res_xhigh_po bodies, length x {factor:.6g} ({temp_c:g} C)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
