"""Running the model's block decks in ngspice and reading what they print and write."""

import re
import string
import subprocess
from pathlib import Path

import numpy as np

DECKS = Path(__file__).resolve().parent / "decks"

# a failed analysis still lets ngspice exit 0 in batch mode, so the log is read too
FAILURES = re.compile(
    r"^\s*(error|.*\berror:|.*aborted|doAnalyses:|.*singular matrix|.*timestep too small|"
    r".*no such vector|.*not available or has zero length|.*could not find|.*failed)",
    re.IGNORECASE,
)


# a failed source stepping that the transient operating point then rescues; a deck that
# tolerates it checks its operating point itself
STEPPING = re.compile(r"^\s*warning: source stepping failed\s*$", re.IGNORECASE)


class SimulationError(RuntimeError):
    """A deck that did not run, or printed or wrote something that can't be read."""


class Deck(string.Template):
    delimiter = "%"


def render(name, **values):
    text = (DECKS / f"{name}.sp").read_text()
    try:
        return Deck(text).substitute({key: str(value) for key, value in values.items()})
    except (KeyError, ValueError) as missing:
        raise SimulationError(f"deck {name}: no value for {missing}") from None


def run(name, workdir, deck_name=None, tolerated=None, **values):
    """Write the deck into workdir, run it, and return its log. deck_name keeps a second run of
    one deck apart from the first; log lines that match tolerated don't fail the run."""
    workdir = Path(workdir)
    written = deck_name or name
    deck = workdir / f"model_{written}.sp"
    log = workdir / f"model_{written}.log"
    deck.write_text(render(name, **values))
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"deck {name}: ngspice exited {status}, see {log}")
    bad = [line for line in text.splitlines() if FAILURES.match(line) and not (tolerated and tolerated.match(line))]
    if bad:
        raise SimulationError(f"deck {name}: {bad[0].strip()} (see {log})")
    if "Using KLU" in text:
        raise SimulationError(f"deck {name}: ran with KLU, which breaks .noise")
    return text


def printed(log, tag, count):
    """Rows of numbers that a deck echoed as 'model: TAG n1 n2 ...', each with count numbers."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "model:" or words[1] != tag:
            continue
        try:
            row = [float(word) for word in words[2:]]
        except ValueError:
            raise SimulationError(f"garbled line: {line.strip()}") from None
        if len(row) != count or not np.all(np.isfinite(row)):
            raise SimulationError(f"expected {count} numbers: {line.strip()}")
        rows.append(row)
    if not rows:
        raise SimulationError(f"no '{tag}' line in the log")
    return np.array(rows)


def table(path, complex_columns):
    """A wrdata file: frequency, then each vector as a real/imaginary pair (or one real column)."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"missing or empty: {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as garbled:
        raise SimulationError(f"garbled table {path}: {garbled}") from None
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise SimulationError(f"too short or not finite: {path}")

    # wrdata repeats the scale before every vector
    width = 3 if complex_columns else 2
    if data.shape[1] % width:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected pairs of {width}")
    frequency = data[:, 0]
    vectors = []
    for start in range(0, data.shape[1], width):
        if not np.allclose(data[:, start], frequency):
            raise SimulationError(f"{path}: scales differ between vectors")
        column = data[:, start + 1]
        if complex_columns:
            column = column + 1j * data[:, start + 2]
        vectors.append(column)
    return frequency, vectors
