"""Parallel ngspice batch runs, one run folder and one solver thread per deck."""

import concurrent.futures
import os
import re
import shutil
import subprocess
from pathlib import Path

DECK_NAME = "deck.spice"
LOG_NAME = "ngspice.log"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
TIMEOUT_S = 4 * 3600

_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.:#\[\]()]*)\s*=\s*(\S+)")
_ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)
_FAILED_MEASURE = re.compile(r"\bmeas\w*\b.*\bfailed\b", re.IGNORECASE)
_ABORTS = ("timestep too small", "simulation(s) aborted")


class SimulationError(RuntimeError):
    def __init__(self, folder, message):
        self.folder = Path(folder)
        self.log = self.folder / LOG_NAME
        super().__init__(f"{message} (folder {self.folder}, log {self.log})")


def parse_figures(text):
    """Collect 'name = value' lines into {name: [values]}; values that are not numbers are kept as text."""
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            value = token
        figures.setdefault(name, []).append(value)
    return figures


def _problems(text):
    for line in text.splitlines():
        lowered = line.lower()
        if _ERROR_LINE.match(line):
            yield line.strip()
        elif any(abort in lowered for abort in _ABORTS):
            yield line.strip()
        elif _FAILED_MEASURE.search(line):
            yield line.strip()


def run_deck(folder, deck, expected=(), executable="ngspice", timeout=TIMEOUT_S):
    """Run one deck in `folder` and return {name: [floats]} parsed from its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / LOG_NAME
    (folder / DECK_NAME).write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    environment = dict(os.environ)
    environment["SPICE_USERINIT_DIR"] = str(folder.resolve())
    environment["OMP_NUM_THREADS"] = "1"
    program = shutil.which(executable, path=environment.get("PATH", ""))
    if program is None:
        log.write_text(f"{executable} not found on PATH\n")
        raise SimulationError(folder, f"{executable} is not on PATH")

    try:
        finished = subprocess.run(
            [program, "-b", DECK_NAME],
            cwd=folder,
            env=environment,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            errors="replace",
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as expired:
        partial = expired.stdout or ""
        if isinstance(partial, bytes):
            partial = partial.decode(errors="replace")
        log.write_text(partial + f"\nkilled after the {timeout} s subprocess limit\n")
        raise SimulationError(folder, f"ngspice did not finish within {timeout} s") from None
    log.write_text(finished.stdout + "\n" + finished.stderr)

    if finished.returncode != 0:
        raise SimulationError(folder, f"ngspice exited with code {finished.returncode}")
    problems = list(_problems(finished.stdout + "\n" + finished.stderr))
    if problems:
        raise SimulationError(folder, f"ngspice reported: {problems[0]}")

    figures = parse_figures(finished.stdout)
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SimulationError(folder, f"missing figures: {', '.join(missing)}")
    for name in expected:
        garbled = [value for value in figures[name] if isinstance(value, str)]
        if garbled:
            raise SimulationError(folder, f"figure {name} is not a number: {garbled[0]!r}")
    return {name: values for name, values in figures.items()
            if all(isinstance(value, float) for value in values)}


def run_decks(jobs, workers=8, executable="ngspice", timeout=TIMEOUT_S):
    """Run (folder, deck, expected names) jobs with at most `workers` at a time; results keep job order.

    Every job runs to the end before the first failure, in job order, is raised.
    """
    jobs = [(Path(folder), deck, tuple(expected)) for folder, deck, expected in jobs]
    folders = [folder.resolve() for folder, _, _ in jobs]
    if len(set(folders)) != len(folders):
        raise ValueError("two jobs share a run folder")
    if int(workers) != workers or workers < 1:
        raise ValueError(f"workers must be a positive count, got {workers!r}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_deck, folder, deck, expected, executable, timeout)
                   for folder, deck, expected in jobs]
        outcomes = []
        for future in futures:
            try:
                outcomes.append(future.result())
            except SimulationError as error:
                outcomes.append(error)

    for outcome in outcomes:
        if isinstance(outcome, SimulationError):
            raise outcome
    return outcomes
