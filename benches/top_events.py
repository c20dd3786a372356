"""The boost's large-signal benches and the supply-rejection bench run on the stand-alone top.

    python3 benches/top_events.py big_step|line_step|brownout|psrr

Each copy of the core's deck (benches/NAME.sp) gets leith_rail_top in place of leith_rail and
its bench reference: the trim pins ride on the rail at the reset code, a 1 bit from vout and a 0
bit from vss through 10 kOhm. A ramp run settles every copy at the supply and load that the deck
starts from, and a run restarted from its nets settles it again; the deck then runs from those
nets (by .ic for a transient, by .nodeset for the supply-rejection deck's operating point), and
its figures are printed as it prints them. The transient decks gain two figures per copy: the
lowest level of the 1 bit and the highest of a 0 bit, so that a dip that would flip a trim bit
shows.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import settled  # noqa: E402
from settled import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BITS = 5
RESET_CODE = 0b10000
# each deck and how it starts from the settled nets
EVENTS = {"big_step": "ic", "line_step": "ic", "brownout": "ic", "psrr": "nodeset"}

DUT = re.compile(r"^x(\w+) vdd_(\w+) 0 vref_(\w+) vout_(\w+) leith_rail\s*$")
SOURCE = re.compile(r"^(vsup_\w+ \S+ 0) (.*)$")
LOAD = re.compile(r"^(iload_\w+ 0 \S+) (.*)$")


def first_value(wave):
    """A source's value at t = 0: 'dc X' or 'pwl(0 X ...)'."""
    match = re.match(r"^dc\s+(\S+)", wave) or re.match(r"^pwl\(\s*0\s+(\S+)", wave)
    if not match:
        raise BenchError(f"no value at t = 0 in '{wave}'")
    return match.group(1)


def top_deck(text, header, netlist):
    """The core's deck with the top in place of each copy, and the copies' names."""
    lines, copies = [f"* {text.splitlines()[0].lstrip('* ')} (stand-alone top)", f".include {header}",
                     f".include {netlist}"], []
    for line in text.splitlines()[1:]:
        if line.startswith(".include"):
            continue
        if re.match(r"^(vref|rref)_\w+ ", line):
            continue
        match = DUT.match(line)
        if match:
            copy = match.group(1)
            if len({copy, match.group(2), match.group(3), match.group(4)}) != 1:
                raise BenchError(f"unexpected instance line: {line}")
            copies.append(copy)
            trims = " ".join(f"trim{bit}_{copy}" for bit in reversed(range(BITS)))
            lines.append(f"x{copy} vdd_{copy} 0 {trims} vout_{copy} vout_{copy} leith_rail_top")
            for bit in range(BITS):
                if (RESET_CODE >> bit) & 1:
                    lines.append(f"rtrim{bit}_{copy} vout_{copy} trim{bit}_{copy} 10k")
                else:
                    lines.append(f"rtrim{bit}_{copy} trim{bit}_{copy} 0 10k")
            continue
        lines.append(line.replace(".xcore.", ".xcore_"))
    if not copies:
        raise BenchError("no copy of leith_rail in the deck")
    return "\n".join(lines) + "\n", copies


def ramp_netlist(deck, ramp=True):
    """The circuit part of a top deck with each supply ramped to its first value, or held there
    for a restart, and each load held at its first value."""
    circuit = deck[:deck.index(".control")]
    lines = []
    for line in circuit.splitlines():
        source, load = SOURCE.match(line), LOAD.match(line)
        if source:
            value = first_value(source.group(2))
            line = f"{source.group(1)} pwl(0 0 100u {value})" if ramp else f"{source.group(1)} dc {value}"
        elif load:
            line = f"{load.group(1)} dc {first_value(load.group(2))}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def bit_figures(deck, copies):
    """Control lines that print each copy's lowest 1 bit and highest 0 bit over the run."""
    lines = []
    for copy in copies:
        ones = [bit for bit in range(BITS) if (RESET_CODE >> bit) & 1]
        zeros = [bit for bit in range(BITS) if not (RESET_CODE >> bit) & 1]
        lines.append(f"let bit_one_low_v = vecmin(v(trim{ones[0]}_{copy}))")
        for bit in ones[1:]:
            lines.append(f"let bit_one_low_v = min(bit_one_low_v, vecmin(v(trim{bit}_{copy})))")
        lines.append(f"let bit_zero_high_v = vecmax(v(trim{zeros[0]}_{copy}))")
        for bit in zeros[1:]:
            lines.append(f"let bit_zero_high_v = max(bit_zero_high_v, vecmax(v(trim{bit}_{copy})))")
        lines.append("print bit_one_low_v bit_zero_high_v")
    saves = " ".join(f"v(trim{bit}_{copy})" for copy in copies for bit in range(BITS))
    deck = re.sub(r"^(save .*)$", rf"\1 {saves}", deck, count=1, flags=re.MULTILINE)
    return deck.replace(".endc", "\n".join(lines) + "\n.endc")


def main(argv, environ):
    if len(argv) != 1 or argv[0] not in EVENTS:
        raise BenchError(f"usage: top_events.py {'|'.join(EVENTS)}")
    try:
        header, netlist = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
        workdir = Path(environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"signoff did not set {missing}") from None

    deck, copies = top_deck((ROOT / "benches" / f"{argv[0]}.sp").read_text(), header, netlist)
    nets = settled.top_nets(netlist)
    probes = [f"x{copy}.{net}" for copy in copies for net in nets]
    outputs = [f"vout_{copy}" for copy in copies]
    names = [f"x{copy}" for copy in copies]
    log = settled.run(ramp_netlist(deck) + settled.ramp_control(probes, outputs), "ramp", workdir)
    values = settled.settled_values(log, probes, outputs, names)
    # a ramp can end in a state that a transient restarted from its node voltages leaves within
    # microseconds, as the deck's own run would; the restart settles it first
    log = settled.run(ramp_netlist(deck, ramp=False) + settled.card("ic", values)
                      + settled.ramp_control(probes, outputs, end=settled.RESTART_US), "restart", workdir)
    values = settled.settled_values(log, probes, outputs, names)

    # the deck's own measures may miss where a search expects it, so only analysis errors count
    circuit, control = deck[:deck.index(".control")], deck[deck.index(".control"):]
    if EVENTS[argv[0]] == "ic":
        control = bit_figures(control, copies)
    # a measure that a search expects to miss prints an error line; the deck prints its own figures
    log = settled.run(circuit + settled.card(EVENTS[argv[0]], values) + control, "event", workdir,
                      tolerated=("Error: measure",))
    for line in settled.figures(log):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:], os.environ))
    except BenchError as failure:
        print(f"top events: {failure}", file=sys.stderr)
        sys.exit(1)
