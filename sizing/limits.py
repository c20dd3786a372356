"""Corners and floors of the specification, read from the sign-off files."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff/leith_rail.toml"


def _load(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def merged(path):
    """A sign-off file with its includes, as signoff adds them up: tables merged, arrays joined in
    include order."""
    top = _load(path)
    names = top.pop("include", [])
    result = {}
    for name in [names] if isinstance(names, str) else names:
        _combine(result, merged(ROOT / name))
    _combine(result, top)
    return result


def _combine(into, data):
    for key, value in data.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            _combine(into[key], value)
        else:
            into[key] = value


def signoff(path=SIGNOFF):
    """Corners and spec rows of the sign-off file and every file it includes, in include order."""
    settings = merged(path)
    return {key: settings.get(key, []) for key in ("corner", "spec")}


def corners(settings):
    """name: (process, vdd, temperature, passives), where passives is typical, high or low."""
    table = {}
    for row in settings["corner"]:
        res, cap = row.get("res", "typical"), row.get("cap", "typical")
        # The decks swap the resistor and capacitor corners together, from one name.
        if res != cap:
            raise ValueError(f"corner {row['name']} has res {res} but cap {cap}")
        table[row["name"]] = (row["process"], row["vdd"], row["temp"], res)
    return table


def bound(settings, name, key, unit):
    """The min or max of one spec row, checked against the unit we work in."""
    rows = [row for row in settings["spec"] if row["name"] == name]
    if len(rows) != 1 or key not in rows[0]:
        raise ValueError(f"spec row {name} with a {key} is missing or given twice")
    if rows[0].get("unit") != unit:
        raise ValueError(f"spec row {name} is in {rows[0].get('unit')}, expected {unit}")
    return float(rows[0][key])


SETTINGS = signoff()
CORNERS = corners(SETTINGS)
PHASE_MARGIN_FLOOR_DEG = bound(SETTINGS, "phase_margin", "min", "deg")
SUPPLY_REJECTION_FLOOR_DB = bound(SETTINGS, "supply_rejection", "min", "dB")
OUTPUT_LOW_V = bound(SETTINGS, "output_low", "min", "V")
OUTPUT_HIGH_V = bound(SETTINGS, "output_high", "max", "V")
GATE_MARGIN_FLOOR_MV = bound(SETTINGS, "gate_margin", "min", "mV")
