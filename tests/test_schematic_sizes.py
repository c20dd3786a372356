"""The drawn leaf schematics against the sizes in runs/size/chosen.json."""

import json
import re
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import circuit  # noqa: E402

NETLIST_DIR = ROOT / "build" / "netlist"
CHOSEN = ROOT / "runs" / "size" / "chosen.json"
CELLS = {
    "leith_rail_bias": circuit.bias,
    "leith_rail_amp": circuit.amp,
    "leith_rail_pass": circuit.pass_device,
    "leith_rail_boost": lambda genes, wires=True: circuit.boost(wires=wires),
}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PARAM = re.compile(r"(\w+)=('[^']*'|\S+)")
GEOMETRY = ("W", "L", "nf", "ad", "as", "pd", "ps", "nrd", "nrs")


def chosen_genes():
    return json.loads(CHOSEN.read_text())


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def evaluate(text, params):
    """A parameter value, plain or a quoted expression in the instance's own W, L and nf."""
    text = text.strip()
    if not text.startswith("'"):
        return spice_number(text)
    names = {key: spice_number(params[key]) for key in ("W", "L", "nf") if key in params}
    return float(eval(text.strip("'"), {"__builtins__": {}, "int": int}, names))


def logical_lines(deck):
    lines = []
    for raw in deck.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def parse(deck):
    """The .subckt line and every device of a leaf as (name, key, params)."""
    header, devices = None, []
    for line in logical_lines(deck):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            header = line.split()
        elif lowered[:1] in ("x", "c"):
            head = PARAM.sub("", line).split()
            params = dict(PARAM.findall(line))
            devices.append((head[0], device_key(head, params), params))
    return header, devices


def device_key(head, params):
    name, rest = head[0], head[1:]
    if name[0].lower() == "c":
        return ("capacitor", tuple(rest[:2]), round(spice_number(rest[2]) * 1e15, 6))
    model = rest[-1]
    sizes = tuple((key, round(evaluate(params[key], params), 6)) for key in GEOMETRY if key in params)
    return (model, tuple(rest[:-1]), sizes)


def describe(name, key):
    model, nodes, sizes = key
    if model == "capacitor":
        return f"{name} ({' '.join(nodes)} {sizes:g} fF)"
    text = " ".join(f"{param}={value:g}" for param, value in sizes)
    return f"{name} ({model} {' '.join(nodes)} {text})"


def mismatches(cell, genes):
    path = NETLIST_DIR / f"{cell}.spice"
    if not path.is_file() or path.stat().st_size == 0:
        pytest.fail(f"{path.relative_to(ROOT)} is missing or empty, run make netlist")
    deck = path.read_text()
    if not deck.startswith("** sch_path:"):
        pytest.fail(f"{path.relative_to(ROOT)} was not written by xschem, run make netlist")

    drawn_header, drawn = parse(deck)
    wanted_header, wanted = parse(CELLS[cell](genes, wires=False))
    problems = []
    if drawn_header != wanted_header:
        problems.append(f"{cell}: ports are {drawn_header}, expected {wanted_header}")

    # multiset compare, instance names ignored
    extra = Counter(key for _, key, _ in drawn) - Counter(key for _, key, _ in wanted)
    missing = Counter(key for _, key, _ in wanted) - Counter(key for _, key, _ in drawn)
    for key, count in extra.items():
        names = [name for name, other, _ in drawn if other == key][:count]
        problems += [f"{cell}: drawn {describe(name, key)} is not in the chosen sizes" for name in names]
    for key, count in missing.items():
        names = [name for name, other, _ in wanted if other == key][:count]
        problems += [f"{cell}: chosen {describe(name, key)} is not drawn" for name in names]
    return problems


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_matches_chosen_sizes(cell):
    problems = mismatches(cell, chosen_genes())
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("cell", CELLS)
def test_no_multiplier(cell):
    path = NETLIST_DIR / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing, run make netlist")
    _, devices = parse(path.read_text())
    for name, _, params in devices:
        for key in ("m", "mult", "MF"):
            if key in params:
                assert spice_number(params[key]) == 1, f"{cell}: {name} has {key}={params[key]}, draw units instead"


def test_changed_gene_is_caught():
    genes = chosen_genes()
    high = next(high for name, _, high, _ in circuit.GENES if name == "pair_l")

    # step down at the top of the range, where the sizer would clamp a step up away
    genes["pair_l"] += 1 if genes["pair_l"] + 1 <= high else -1
    problems = mismatches("leith_rail_amp", genes)
    assert any("XM1" in problem for problem in problems)
    assert any("XM2" in problem for problem in problems)


def test_boost_schematic_is_its_generator_output():
    sys.path.insert(0, str(ROOT / "xschem"))
    import leith_rail_boost

    for suffix, text in ((".sch", leith_rail_boost.schematic()), (".sym", leith_rail_boost.SYMBOL)):
        path = ROOT / "xschem" / f"leith_rail_boost{suffix}"
        assert path.read_text() == text, f"{path.name} differs from xschem/leith_rail_boost.py's output"
