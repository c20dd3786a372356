"""Trim search on the stand-alone top, one mismatch sample at one corner.

signoff runs this once per corner and sample. Four ngspice runs share one netlist, bench sources
aside, so the sample's mismatch draw is the same in all of them. At 27 C, 1.8 V and 10 uA a
supply ramp settles the top at the reset code, and then every code is an operating point; at the
corner's temperature a second ramp settles it again, and the reset code and the code nearest
1.000 V are operating points at the corners of 1.4 to 1.8 V and 1 to 100 uA.

The netlist of the temperature-true configuration has its res_xhigh_po bodies at the corner's
temperature, so the runs at 27 C use a copy scaled back to 27 C with the corner's passives.

A plain operating point of the reference lands on dead or false states, so in the operating
points the gates of the two bias generators are held by bench sources at the values that the
ramp settled to, and every net starts from the ramp's last values (.nodeset). A ramp can end in
a state that neither an operating point nor a transient restarted from its node voltages
reproduces (vref 5 to 9 mV low in some mismatch samples), so each ramp is followed by such a
restart, which settles within 100 us, and the holds and nodesets are the restart's. The held sources
pass picoamps when the point is the circuit's own; more fails the run. The reset code's point at
the ramp's conditions must give the ramp's output. Codes, supply and load change by alter, which
takes effect without reloading the deck; each operating point starts again from the nodesets.

Each trim pin is driven through 10 kOhm from a source that copies vout for a 1 bit and sits at
0 V for a 0 bit, the bit read from the code source's value; no current flows in the pins, so
this is the rail or vss through 10 kOhm.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "spice"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import resistor_temperature  # noqa: E402
import settled  # noqa: E402

BITS = 5
CODES = 2 ** BITS
RESET_CODE = 0b10000
TARGET = 1.0
SEARCH_TEMP = 27
SEARCH_LOAD_UA = 10

# the ramp: supply up in 100 us, settled from SETTLE - 200 us to SETTLE. The search's settled run
# must have stopped, because its reset-code point is held against it; the check's gives the held
# gates and the nets their start, and its points are solved afresh.
SETTLE = 1000
SETTLED_MV = 1.0
CHECK_SETTLE = 1000
CHECK_SETTLED_MV = 3.0
# the restart from the ramp's last node voltages at the ramp's final supply (us), settled over
# its last 200 us like the ramp
RESTART = 300

# operating points at the corner's temperature: each load (uA) at each of these supplies (V)
LOADS = [100, 1]
SUPPLIES = [1.8, 1.4]
# the top's res_xhigh_po bodies, dummies included, from spice/resistor_bodies.toml
CELL = "leith_rail_top"

# the generators' gates, held in the operating points: name, whether it hangs from vdd (its
# distance below vdd is held, so that it follows the supply), and the most it may pass
HELD = [("xdut.xref_pg", True, 100e-12), ("xdut.xref_ng", False, 100e-12), ("xdut.xref_pc", True, 100e-12),
        ("xdut.xcore_nbias", False, 1e-9), ("xdut.xcore_pg", True, 1e-9)]

# a generator current outside this band means a dead or false point (the reference's src, V)
ALIVE = (0.01, 0.2)

LOAD = ("xload_in load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 "
        "ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1\n"
        "xload_out vout load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 "
        "ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# the benches' errors and a failed stepping; res_xhigh_po's overflows on some Newton steps are
# tolerated (settled.TOLERATED), and each point is judged by the health checks below instead. A
# "singular matrix" warning is only a first Newton attempt that gmin stepping then finishes.
FAILURES = re.compile(r"^\s*(error|.*\berror:|.*aborted|doAnalyses:|.*timestep too small|"
                      r".*no such vector|.*could not find|.*failed)", re.IGNORECASE)

BenchError = settled.BenchError


def bit_table(index):
    """The bit of weight 2**index for every whole code, as a B-source pwl() table of the code."""
    return ", ".join(f"{code}, {(code >> index) & 1}" for code in range(CODES))


def netlist(header, cells, held=None, nodesets="", ramp=True):
    """The circuit of every run, at the reset code, 1.8 V and 10 uA until an alter moves them. held
    maps each held gate to its value, or is None for a ramp or a restart, where the same places
    take sources of no current; nodesets are the last values of a run, as .nodeset lines for the
    operating points or as .ic lines for a restart, which holds the supply from the start."""
    supply = "vsup sup 0 dc 1.8 pwl(0 0 100u 1.8)" if ramp else "vsup sup 0 dc 1.8"
    lines = ["* leith-rail trim search", f".include {header}", f".include {cells}",
             supply, "rsup sup vdd 10", f"vcode code 0 dc {RESET_CODE}"]
    for index in range(BITS):
        lines += [f"bbit{index} drive{index} 0 v = v(vout) * pwl(v(code), {bit_table(index)})",
                  f"rbit{index} drive{index} trim{index} 10k"]
    lines += ["xdut vdd 0 trim4 trim3 trim2 trim1 trim0 vout vout leith_rail_top", "cl vout 0 5p",
              f"iload 0 load_gate dc {SEARCH_LOAD_UA}u", "rload load_gate 0 100meg", LOAD]
    for number, (node, from_vdd, _) in enumerate(HELD):
        if held is None:
            lines.append(f"ihold{number} {node} 0 dc 0")
        elif from_vdd:
            lines += [f"ehold{number} top{number} 0 vdd 0 1", f"vhold{number} top{number} {node} dc {held[node]:.9g}"]
        else:
            lines.append(f"vhold{number} {node} 0 dc {held[node]:.9g}")
    return "\n".join(lines) + "\n" + nodesets


def ramp_control(nodes, temp=None, end=SETTLE):
    """A supply ramp at the reset code; its last values of every net go to the file nodes."""
    early, middle = end - 200, end - 100
    lines = [".control", "option gminsteps=0"]
    if temp is not None:
        lines.append(f"option temp={temp}")
    lines += ["save all", f"tran 0.5u {end}u 0 0.5u", f"wrnodev {nodes}",
              f"meas tran src_low min v(xdut.xref_src) from={early}u to={end}u",
              f"meas tran src_high max v(xdut.xref_src) from={early}u to={end}u",
              f"meas tran early avg v(vout) from={early}u to={middle}u",
              f"meas tran late avg v(vout) from={middle}u to={end}u",
              'echo "ramp $&src_low $&src_high $&early $&late"']
    lines.append(f"meas tran supply_end find v(vdd) at={end}u")
    for number, (node, from_vdd, _) in enumerate(HELD):
        lines.append(f"meas tran node{number} find v({node}) at={end}u")
        lines.append(f"let held{number} = supply_end - node{number}" if from_vdd else f"let held{number} = node{number}")
        lines.append(f'echo "held {number} $&held{number}"')
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def nodesets(path, kind="nodeset"):
    """A run's last node values (ngspice's wrnodev writes them as .ic lines) as .nodeset lines, or
    as .ic lines for kind "ic"."""
    found = [line.replace(".ic", f".{kind}", 1) for line in Path(path).read_text().splitlines()
             if line.startswith(".ic ")]
    if not found:
        raise BenchError(f"{path}: no node values")
    return "\n".join(found) + "\n"


def echo_point(number):
    """The ngspice line that echoes one operating point: its number, the supply, vout, the
    reference's src and the held sources' currents."""
    currents = " ".join(f"$&i(vhold{held})" for held in range(len(HELD)))
    return f'echo "point {number} $&v(sup) $&v(vout) $&v(xdut.xref_src) {currents}"'


def points_control(points, temp=None):
    """One operating point for each (code, supply, load), each solved from the ramp's nodesets; an
    alter takes effect without reloading the deck. On the extracted top at ss_cold, nominal draw,
    all 32 codes read within 30 uV of points solved in freshly loaded decks without nodesets."""
    lines = [".control"]
    if temp is not None:
        lines.append(f"option temp={temp}")
    for number, (code, supply, load) in enumerate(points):
        lines += [f"alter vcode dc = {code}", f"alter vsup dc = {supply}", f"alter iload dc = {load}u", "op",
                  echo_point(number)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def check_points(code):
    """The check's points in order, as (code, supply, load): the reset code at the ramp's
    conditions, then for each of the reset code and code every load and supply."""
    points = [(RESET_CODE, SUPPLIES[0], SEARCH_LOAD_UA)]
    for each in (RESET_CODE, code):
        points += [(each, supply, load) for load in LOADS for supply in SUPPLIES]
    return points


# ngspice falls back from dynamic to true gmin stepping and then to source stepping, and a point
# that none of them solves ends in "DC solution failed" and an aborted analysis; a fallback that
# failed before a later one finished leaves the point to the health checks like any other
FALLBACKS = ("Dynamic gmin stepping failed", "True gmin stepping failed")


def run(deck, name, workdir):
    """One ngspice run; a point that no stepping solved fails it."""
    return settled.run(deck, name, workdir, tolerated=FALLBACKS, errors=FAILURES)


def rows(text, tag, width):
    """Numbers of the lines that start with tag, each line with width of them."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != width + 1 or not all(re.fullmatch(NUMBER, word) for word in words[1:]):
            raise BenchError(f"garbled line: {line.strip()}")
        found.append([float(word) for word in words[1:]])
    if not found:
        raise BenchError(f"no '{tag}' line in the log")
    return found


def settled_ramp(text, tag, settled_mv=SETTLED_MV):
    """The held gates' values after a ramp that settled alive."""
    src_low, src_high, early, late = rows(text, "ramp", 4)[0]
    if not (ALIVE[0] < src_low and src_high < ALIVE[1]):
        raise BenchError(f"{tag}: the reference's src ran from {src_low:.4g} to {src_high:.4g} V, outside {ALIVE}")
    if abs(late - early) * 1e3 > settled_mv:
        raise BenchError(f"{tag}: the output still moved {1e3 * (late - early):.2f} mV")
    held = {int(number): value for number, value in rows(text, "held", 2)}
    if sorted(held) != list(range(len(HELD))):
        raise BenchError(f"{tag}: {len(held)} of {len(HELD)} held gates read")
    return late, {node: held[number] for number, (node, _, _) in enumerate(HELD)}


def settle(header, cells, nodes, tag, workdir, temp=None, end=SETTLE, settled_mv=SETTLED_MV):
    """Ramp the supply, then restart from the ramp's last node voltages; the restart's output and
    held gates, after both runs settled alive. Both write their last values to the file nodes."""
    settled_ramp(run(netlist(header, cells) + ramp_control(nodes, temp, end), f"{tag}_ramp", workdir),
                 f"{tag} ramp", settled_mv)
    restart = netlist(header, cells, nodesets=nodesets(Path(workdir) / nodes, "ic"), ramp=False)
    return settled_ramp(run(restart + ramp_control(nodes, temp, RESTART), f"{tag}_restart", workdir),
                        f"{tag} restart", settled_mv)


def point_levels(text, supplies):
    """Output at each point, after checking that the supply stood where it should (supplies lists
    each point's), that the reference is alive and that the held gates were the circuit's own.
    The supply is read at the source, before the bench's 10 ohm."""
    levels = {}
    for number, supply, vout, src, *currents in rows(text, "point", 4 + len(HELD)):
        number = int(number)
        if not 0 <= number < len(supplies) or abs(supply - supplies[number]) > 1e-6:
            raise BenchError(f"point {number}: the supply stood at {supply:.4g} V")
        if not ALIVE[0] < src < ALIVE[1]:
            raise BenchError(f"point {number}: the reference's src is {src:.4g} V")
        for current, (node, _, limit) in zip(currents, HELD):
            if abs(current) > limit:
                raise BenchError(f"point {number}: the held {node} passes {current:.3g} A")
        levels[number] = vout
    if sorted(levels) != list(range(len(supplies))):
        raise BenchError(f"{len(levels)} of {len(supplies)} points")
    return [levels[number] for number in range(len(supplies))]


def chosen(levels, target=TARGET):
    """The code whose output is nearest the target; the lower code on a tie."""
    return min(range(len(levels)), key=lambda code: (abs(levels[code] - target), code))


def step_ratios(levels):
    """Smallest and largest step between neighbouring codes over the mean step. A mean that is not
    positive gives ratios that fail any monotonic row."""
    steps = [high - low for low, high in zip(levels, levels[1:])]
    mean = (levels[-1] - levels[0]) / (len(levels) - 1)
    if mean <= 0:
        return -1.0, -1.0
    return min(steps) / mean, max(steps) / mean


def search_cells(cells, environ, workdir):
    """The netlist with its res_xhigh_po bodies moved from the corner's temperature to 27 C."""
    try:
        corner_temp = float(environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as missing:
        raise BenchError(f"signoff did not set {missing}") from None
    # signoff names the typical passives corner 'typ'
    passives = {"typ": "typical"}.get(environ.get("SIGNOFF_RES", "typ"), environ.get("SIGNOFF_RES", "typ"))
    try:
        sheet = resistor_temperature.sheet_resistance(passives)
        factor = (resistor_temperature.length_factor(SEARCH_TEMP, sheet)
                  / resistor_temperature.length_factor(corner_temp, sheet))
        text, count = resistor_temperature.scaled(settled.expanded(cells), factor)
        bodies = resistor_temperature.resistor_bodies()[CELL]
    except (ValueError, KeyError, BenchError) as failure:
        raise BenchError(f"resistors at {SEARCH_TEMP} C: {failure}") from None
    if count < bodies:
        raise BenchError(f"{count} res_xhigh_po bodies scaled, {CELL} holds {bodies}")
    path = Path(workdir) / f"cells_{SEARCH_TEMP}.spice"
    path.write_text(text)
    return path


def main(environ):
    try:
        header, cells = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
        workdir = Path(environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"signoff did not set {missing}") from None

    # every code at 27 C, on the resistors at 27 C
    cells_27 = search_cells(cells, environ, workdir)
    ramp_level, held = settle(header, cells_27, "search_nodes.ic", "search", workdir, SEARCH_TEMP)
    points = [(each, SUPPLIES[0], SEARCH_LOAD_UA) for each in range(CODES)]
    levels = point_levels(run(netlist(header, cells_27, held, nodesets(workdir / "search_nodes.ic"))
                              + points_control(points, SEARCH_TEMP), "search", workdir), [SUPPLIES[0]] * CODES)
    # the reset code's point must repeat the settled run, or the draw or the point is not the same
    # circuit
    if abs(levels[RESET_CODE] - ramp_level) * 1e3 > SETTLED_MV:
        raise BenchError(f"reset code: point {levels[RESET_CODE]:.5f} V against restart {ramp_level:.5f} V")
    code = chosen(levels)
    low, high = step_ratios(levels)

    # reset and chosen codes at the corner's temperature; at a corner of 27 C the search's settled
    # run was already this one (the same netlist, temperature, code, supply and load)
    if float(environ["SIGNOFF_TEMP"]) == SEARCH_TEMP:
        check_level, check_cells, nodes = ramp_level, cells_27, "search_nodes.ic"
    else:
        check_cells, nodes = cells, "check_nodes.ic"
        check_level, held = settle(header, cells, nodes, "check", workdir, end=CHECK_SETTLE,
                                   settled_mv=CHECK_SETTLED_MV)
    points = check_points(code)
    checked = point_levels(run(netlist(header, check_cells, held, nodesets(workdir / nodes))
                               + points_control(points), "check", workdir), [supply for _, supply, _ in points])
    if abs(checked[0] - check_level) * 1e3 > CHECK_SETTLED_MV:
        raise BenchError(f"check: point {checked[0]:.5f} V against restart {check_level:.5f} V")
    # the reset code's points, the first at the ramp's conditions, then the chosen code's
    count = len(LOADS) * len(SUPPLIES)
    reset, trimmed = checked[:1 + count], checked[1 + count:]

    (workdir / "levels.txt").write_text("".join(f"{each} {level:.6f}\n" for each, level in enumerate(levels)))
    (workdir / "check.txt").write_text("".join(f"{each} {supply} {load} {level:.6f}\n"
                                               for (each, supply, load), level in zip(points, checked)))
    figures = {
        "code": code,
        "search_error_mv": 1e3 * (levels[code] - TARGET),
        "step_mv": 1e3 * (levels[-1] - levels[0]) / (CODES - 1),
        "step_min_ratio": low,
        "step_max_ratio": high,
        "reset_max_v": max(reset),
        "reset_min_v": min(reset),
        "trimmed_max_v": max(trimmed),
        "trimmed_min_v": min(trimmed),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(os.environ))
    except BenchError as failure:
        print(f"trim search: {failure}", file=sys.stderr)
        sys.exit(1)
