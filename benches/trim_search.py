"""Trim search on the stand-alone top, one mismatch sample at one corner.

signoff runs this once per corner and sample. Four ngspice runs share one netlist, parameters
and bench sources aside, so the sample's mismatch draw is the same in all of them. At 27 C, 1.8 V
and 10 uA a supply ramp settles the top at the reset code, and then every code is an operating
point; at the corner's temperature a second ramp settles it again, and the reset code and the
code nearest 1.000 V are operating points at the corners of 1.4 to 1.8 V and 1 to 100 uA.

A plain operating point of the reference lands on dead or false states, so in the operating
points the gates of the two bias generators are held by bench sources at the values that the
ramp settled to. They pass picoamps when the point is the circuit's own; more fails the run.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

BITS = 5
CODES = 2 ** BITS
RESET_CODE = 0b10000
TARGET = 1.0
SEARCH_TEMP = 27
SEARCH_LOAD_UA = 10

# the ramp: supply up in 100 us, settled from SETTLE - 200 us to SETTLE. The search's ramp must
# have stopped, because its reset-code point is held against it; the check's ramp only gives the
# held gates their start, and its points are solved afresh.
SETTLE = 1000
SETTLED_MV = 1.0
CHECK_SETTLE = 1000
CHECK_SETTLED_MV = 3.0

# operating points at the corner's temperature: supply (V), load (uA)
CONDITIONS = [(1.8, 100), (1.4, 100), (1.4, 1), (1.8, 1)]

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
FAILURES = re.compile(r"^\s*(error|.*\berror:|.*aborted|doAnalyses:|.*timestep too small|"
                      r".*no such vector|.*could not find|.*failed)", re.IGNORECASE)
# res_xhigh_po's expression overflows on some Newton steps of an operating point, which ngspice
# then finishes by stepping; each point is judged by the health checks below instead
TOLERATED = re.compile(r"out of range for \^")


# A "singular matrix" warning is only a first Newton attempt that gmin stepping then finishes;
# the health checks below judge the point itself.


class BenchError(RuntimeError):
    """A run that did not give every figure it should."""


def bit(code, index):
    return (code >> index) & 1


def netlist(header, cells, held=None):
    """The circuit of every run. Trim pins take a 1 bit from vout and a 0 bit from vss, each
    through 10 kOhm; the code, supply and load are parameters. held maps each held gate to its
    value, or is None for a ramp, where the same places take sources of no current."""
    params = " ".join(f"c{index}={bit(RESET_CODE, index)}" for index in range(BITS))
    lines = ["* leith-rail trim search", f".include {header}", f".include {cells}",
             f".param {params} supply=1.8 load={SEARCH_LOAD_UA}",
             "vsup sup 0 dc {supply} pwl(0 0 100u {supply})", "rsup sup vdd 10"]
    for index in range(BITS):
        lines += [f"rhigh{index} vout trim{index} {{c{index} > 0.5 ? 10k : 1e12}}",
                  f"rlow{index} trim{index} 0 {{c{index} > 0.5 ? 1e12 : 10k}}"]
    lines += ["xdut vdd 0 trim4 trim3 trim2 trim1 trim0 vout vout leith_rail_top", "cl vout 0 5p",
              "iload 0 load_gate dc {load*1u}", "rload load_gate 0 100meg", LOAD]
    for number, (node, from_vdd, _) in enumerate(HELD):
        if held is None:
            lines.append(f"ihold{number} {node} 0 dc 0")
        elif from_vdd:
            lines += [f"ehold{number} top{number} 0 vdd 0 1", f"vhold{number} top{number} {node} dc {held[node]:.9g}"]
        else:
            lines.append(f"vhold{number} {node} 0 dc {held[node]:.9g}")
    return "\n".join(lines) + "\n"


def ramp_control(temp=None, end=SETTLE):
    early, middle = end - 200, end - 100
    lines = [".control", "option gminsteps=0"]
    if temp is not None:
        lines.append(f"option temp={temp}")
    lines += ["save all", f"tran 0.5u {end}u 0 0.5u",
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


def points_control(points, temp=None):
    """One operating point for each (code, supply, load); reset between them, because an operating
    point begun from the last one's solution can stop on a wrong one."""
    lines = [".control", "option gminsteps=0"]
    for number, (code, supply, load) in enumerate(points):
        lines += [f"alterparam c{index} = {bit(code, index)}" for index in range(BITS)]
        lines += [f"alterparam supply = {supply}", f"alterparam load = {load}", "reset"]
        # a reset brings back the deck's own temperature
        if temp is not None:
            lines.append(f"option temp={temp}")
        lines.append("op")
        currents = " ".join(f"$&i(vhold{held})" for held in range(len(HELD)))
        lines.append(f'echo "point {number} $&v(vout) $&v(xdut.xref_src) {currents}"')
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run(deck, name, workdir):
    workdir = Path(workdir)
    (workdir / f"{name}.sp").write_text(deck)
    log = workdir / f"{name}.log"
    notes = workdir / f"{name}.err"
    # ngspice's notes on stderr can land inside a line of stdout, so the two are kept apart
    with open(log, "w") as out, open(notes, "w") as err:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=out, stderr=err).returncode
    text = log.read_text(errors="replace")
    stderr = notes.read_text(errors="replace")
    if status != 0:
        raise BenchError(f"{name}: ngspice exited {status}, see {log}")
    bad = [line for line in (text + "\n" + stderr).splitlines() if FAILURES.match(line) and not TOLERATED.search(line)]
    if bad:
        raise BenchError(f"{name}: {bad[0].strip()} (see {log})")
    return text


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


def point_levels(text, count):
    """Output at each operating point, after checking that it is alive and that the held gates
    were the circuit's own."""
    levels = {}
    for number, vout, src, *currents in rows(text, "point", 3 + len(HELD)):
        if not ALIVE[0] < src < ALIVE[1]:
            raise BenchError(f"point {int(number)}: the reference's src is {src:.4g} V")
        for current, (node, _, limit) in zip(currents, HELD):
            if abs(current) > limit:
                raise BenchError(f"point {int(number)}: the held {node} passes {current:.3g} A")
        levels[int(number)] = vout
    if sorted(levels) != list(range(count)):
        raise BenchError(f"{len(levels)} of {count} points")
    return [levels[number] for number in range(count)]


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


def main(environ):
    try:
        header, cells = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
        workdir = Path(environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"signoff did not set {missing}") from None

    # every code at 27 C
    ramp_level, held = settled_ramp(run(netlist(header, cells) + ramp_control(SEARCH_TEMP), "search_ramp",
                                        workdir), "search ramp")
    points = [(code, 1.8, SEARCH_LOAD_UA) for code in range(CODES)]
    levels = point_levels(run(netlist(header, cells, held) + points_control(points, SEARCH_TEMP), "search",
                              workdir), CODES)
    # the reset code's point must repeat the ramp, or the draw or the point is not the same circuit
    if abs(levels[RESET_CODE] - ramp_level) * 1e3 > SETTLED_MV:
        raise BenchError(f"reset code: point {levels[RESET_CODE]:.5f} V against ramp {ramp_level:.5f} V")
    code = chosen(levels)
    low, high = step_ratios(levels)

    # reset and chosen codes at the corner's temperature
    _, held = settled_ramp(run(netlist(header, cells) + ramp_control(end=CHECK_SETTLE), "check_ramp", workdir), "check ramp",
                           CHECK_SETTLED_MV)
    points = [(each, supply, load) for each in (RESET_CODE, code) for supply, load in CONDITIONS]
    checked = point_levels(run(netlist(header, cells, held) + points_control(points), "check", workdir),
                           len(points))
    reset, trimmed = checked[:len(CONDITIONS)], checked[len(CONDITIONS):]

    (workdir / "levels.txt").write_text("".join(f"{each} {level:.6f}\n" for each, level in enumerate(levels)))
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
