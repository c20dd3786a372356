"""The reference's drift with its code held, 0 to 70 C in 10 C steps, by the box method.

Run by signoff as a command bench on the temperature-true configuration, whose netlist has every
res_xhigh_po body scaled to the corner's temperature. Each step scales them again, by the
combined card's factor at the step over the factor at the corner, and settles the reference alone
from a supply ramp at that temperature.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spice"))
sys.path.insert(0, str(ROOT / "benches"))

import resistor_temperature  # noqa: E402
import settled  # noqa: E402
from settled import BenchError  # noqa: E402

TEMPERATURES = list(range(0, 71, 10))
RESET_CODE = 0b10000
BITS = 5
# the reference's res_xhigh_po bodies, dummies included, from spice/resistor_bodies.toml
CELL = "leith_rail_ref"

DECK = """* leith-rail reference alone at {temp} C, reset code held
.include {header}
.include {netlist}
vsup sup 0 pwl(0 0 100u {{vdd}})
rsup sup vdd 10
vrail rail 0 pwl(0 0 100u 1.0)
{trims}
xref vdd 0 trim4 trim3 trim2 trim1 trim0 vref leith_rail_ref
cvref vref 0 0.2p
.control
option gminsteps=0
option temp={temp}
save v(vref) v(xref.src)
tran 0.5u 1200u 0 0.5u
meas tran src_v avg v(xref.src) from=1000u to=1200u
meas tran early avg v(vref) from=1000u to=1100u
meas tran late avg v(vref) from=1100u to=1200u
echo "drift_point $&src_v $&early $&late"
.endc
.end
"""


def trims():
    """Trim pins at the reset code: the rail stands in as a 1.0 V source for the 1 bits."""
    return "\n".join(f"rtrim{index} rail trim{index} 10k" if (RESET_CODE >> index) & 1
                     else f"rtrim{index} trim{index} 0 10k" for index in range(BITS))


def box_ppm(levels, temperatures):
    """(highest - lowest) / (mean * temperature span), in ppm per C."""
    if len(levels) != len(temperatures) or len(levels) < 2:
        raise BenchError(f"{len(levels)} levels for {len(temperatures)} temperatures")
    span = max(temperatures) - min(temperatures)
    mean = sum(levels) / len(levels)
    if span <= 0 or mean <= 0:
        raise BenchError("no temperature span or no output")
    return (max(levels) - min(levels)) / (mean * span) * 1e6


def main(environ):
    try:
        header, netlist = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
        workdir = Path(environ["SIGNOFF_DIR"])
        corner_temp = float(environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as missing:
        raise BenchError(f"signoff did not set {missing}") from None
    # signoff names the typical passives corner 'typ'
    passives = {"typ": "typical"}.get(environ.get("SIGNOFF_RES", "typ"), environ.get("SIGNOFF_RES", "typ"))
    sheet = resistor_temperature.sheet_resistance(passives)
    bodies = resistor_temperature.resistor_bodies()[CELL]
    text = settled.expanded(netlist)

    levels = []
    for temp in TEMPERATURES:
        factor = resistor_temperature.length_factor(temp, sheet) / resistor_temperature.length_factor(corner_temp, sheet)
        scaled, count = resistor_temperature.scaled(text, factor)
        if count < bodies:
            raise BenchError(f"{count} res_xhigh_po bodies scaled, {CELL} holds {bodies}")
        cells = workdir / f"cells_{temp}.spice"
        cells.write_text(scaled)
        log = settled.run(DECK.format(temp=temp, header=header, netlist=cells, trims=trims()), f"drift_{temp}", workdir)
        found = [line.split()[1:] for line in log.splitlines() if line.startswith("drift_point ")]
        if len(found) != 1 or len(found[0]) != 3 or not all(re.fullmatch(settled.NUMBER, word) for word in found[0]):
            raise BenchError(f"{temp} C: no drift point in the log")
        src, early, late = (float(word) for word in found[0])
        if not settled.ALIVE[0] < src < settled.ALIVE[1]:
            raise BenchError(f"{temp} C: the reference's src is {src:.4g} V")
        if abs(late - early) * 1e3 > settled.SETTLED_MV:
            raise BenchError(f"{temp} C: vref still moved {1e3 * (late - early):.2f} mV")
        levels.append(late)

    (workdir / "drift.txt").write_text("".join(f"{temp} {level:.6f}\n" for temp, level in zip(TEMPERATURES, levels)))
    print(f"drift_ppm_per_c = {box_ppm(levels, TEMPERATURES):.6g}")
    print(f"vref_0c_v = {levels[0]:.6g}")
    print(f"vref_70c_v = {levels[-1]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(os.environ))
    except BenchError as failure:
        print(f"ref drift: {failure}", file=sys.stderr)
        sys.exit(1)
