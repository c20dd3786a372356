"""Append-only JSON-lines record of a sizing run."""

import json
import math
import os
from pathlib import Path


def _plain(value):
    # JSON has no infinity or NaN, so such floats are written as the strings "inf", "-inf" and "nan".
    if isinstance(value, dict):
        return {str(key): _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if hasattr(value, "item") and not isinstance(value, (str, bytes)):
        value = value.item()
    if isinstance(value, float) and not math.isfinite(value):
        return str(value)
    return value


def append_line(path, entry):
    """Append one JSON object as a line and flush it to disk."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    line = json.dumps(_plain(entry), allow_nan=False, sort_keys=False)
    with open(path, "a", encoding="utf-8") as stream:
        stream.write(line + "\n")
        stream.flush()
        os.fsync(stream.fileno())


def write_summary(path, circuits, wall_time_s, cores):
    """Append the closing line with the count of circuits simulated and their rate per core-hour."""
    if cores < 1 or int(cores) != cores:
        raise ValueError(f"cores must be a positive count, got {cores!r}")
    rate = circuits / (cores * wall_time_s / 3600.0) if wall_time_s > 0 else math.inf
    append_line(path, {
        "kind": "summary",
        "circuits": circuits,
        "wall_time_s": wall_time_s,
        "cores": cores,
        "circuits_per_core_hour": rate,
    })


def read_record(path):
    """Return every line of a record as a dict."""
    with open(path, encoding="utf-8") as stream:
        return [json.loads(line) for line in stream if line.strip()]
