"""Starting the stand-alone top from its own settled state.

A plain operating point of leith_rail_top lands on dead or false states of the reference, so the
top's command benches first ramp the supply and let the circuit settle, read every net, and then
start the bench proper from those values: .ic for a transient, .nodeset for an operating point.
"""

import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^\s*(error|.*\berror:|.*aborted|doAnalyses:|.*timestep too small|"
                    r".*no such vector|.*could not find)", re.IGNORECASE)
# res_xhigh_po's expression overflows on some Newton steps, which ngspice then finishes by stepping
TOLERATED = re.compile(r"out of range for \^")
FIGURE = re.compile(rf"^(\w+) = ({NUMBER}|failed)\s*$")
PINS = {"vdd", "vss", "vout", "vfb"}

# a ramp settles when its output moves less than this between the last two 100 us
SETTLED_MV = 0.5
# a run restarted from a ramp's last node voltages (.ic) at the ramp's final supply, in us: a ramp
# can end in a state that a restart leaves within microseconds (the reference 5 mV low at
# ss_cold), and an operating point agrees with the restart
RESTART_US = 300
# a generator current outside this band means a dead or false state (the reference's src, V)
ALIVE = (0.01, 0.2)


# A "singular matrix" warning is only a first Newton attempt that gmin stepping then finishes;
# the health checks below judge the point itself.


class BenchError(RuntimeError):
    """A run that did not give what the bench needs."""


def expanded(path, depth=0):
    """A netlist's text with its .include lines replaced by the files they name."""
    if depth > 8:
        raise BenchError(f"{path}: includes nested too deep")
    path = Path(path)
    out = []
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.IGNORECASE)
        if match:
            name = Path(match.group(1))
            out.append(expanded(name if name.is_absolute() else path.parent / name, depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def top_nets(netlist):
    """Inner nets of leith_rail_top in a netlist, as the flat extraction names them."""
    text = expanded(netlist).replace("\n+", " ")
    nets, inside = set(), False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "leith_rail_top"
            continue
        if words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            for word in words[1:]:
                if "=" in word or word.startswith("sky130"):
                    break
                nets.add(word)
    inner = sorted(net for net in nets if net not in PINS and not net.startswith("trim["))
    if "xref_src" not in inner:
        raise BenchError(f"{netlist}: no flat leith_rail_top with the reference's src in it")
    return inner


def run(deck, name, workdir, tolerated=(), errors=ERRORS):
    """Run one deck in workdir, and fail on an ngspice exit, or on a line of its output or notes
    that errors matches and neither TOLERATED nor a word of tolerated excuses."""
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
    bad = [line for line in (text + "\n" + stderr).splitlines() if errors.match(line) and not TOLERATED.search(line)
           and not any(word in line for word in tolerated)]
    if bad:
        raise BenchError(f"{name}: {bad[0].strip()} (see {log})")
    return text


# the reference settles in milliseconds at ss_cold and at 1.4 V
def ramp_control(probes, outputs, end=3000):
    """Control block of a ramp run: every probe's value at the end, and each output's drift."""
    lines = [".control", "option gminsteps=0", f"tran 0.5u {end}u 0 0.5u"]
    for number, output in enumerate(outputs):
        lines += [f"meas tran early{number} avg v({output}) from={end - 200}u to={end - 100}u",
                  f"meas tran late{number} avg v({output}) from={end - 100}u to={end}u",
                  f'echo "drift {output} $&early{number} $&late{number}"']
    for number, probe in enumerate(probes):
        lines += [f"meas tran node{number} find v({probe}) at={end}u", f'echo "node {probe} $&node{number}"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def settled_values(log, probes, outputs, copies):
    """Each probe's settled value from a ramp run's log, after checking that every output has
    stopped moving and every copy's reference is alive."""
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "node" and re.fullmatch(NUMBER, words[2]):
            values[words[1]] = float(words[2])
        elif len(words) == 4 and words[0] == "drift":
            if not all(re.fullmatch(NUMBER, word) for word in words[2:]):
                raise BenchError(f"garbled line: {line.strip()}")
            if abs(float(words[3]) - float(words[2])) * 1e3 > SETTLED_MV:
                raise BenchError(f"ramp: {words[1]} still moved {1e3 * (float(words[3]) - float(words[2])):.2f} mV")
    missing = [probe for probe in probes if probe not in values]
    if missing:
        raise BenchError(f"ramp: {len(missing)} nets unread, {missing[0]} first")
    for copy in copies:
        src = values[f"{copy}.xref_src"]
        if not ALIVE[0] < src < ALIVE[1]:
            raise BenchError(f"ramp: {copy}'s reference src is {src:.4g} V, outside {ALIVE}")
    return values


def card(kind, values):
    """An .ic or .nodeset card over every value, wrapped."""
    items = [f"v({probe})={value:.9g}" for probe, value in sorted(values.items())]
    lines, line = [], f".{kind}"
    for item in items:
        if len(line) + len(item) > 200:
            lines.append(line)
            line = "+"
        line += " " + item
    lines.append(line)
    return "\n".join(lines) + "\n"


def figures(log):
    """The 'name = value' lines a deck printed, in order."""
    return [line.strip() for line in log.splitlines() if FIGURE.match(line.strip())]
