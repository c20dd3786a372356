"""make size: one counted sizing run, its record and the chosen sizes."""

import argparse
import json
import os
import shlex
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

from . import circuit, decks, evaluate, genetic, record, runner


def throughput(folder, genes, batch):
    """Circuits per core-second of the batched deck against one circuit a deck, run side by side."""
    timings = {}

    def one(label, copies):
        text, expected = decks.deck(folder / label, genes, "tt", 1, copies)
        start = time.monotonic()
        runner.run_deck(folder / label, text, expected)
        timings[label] = time.monotonic() - start

    threads = [threading.Thread(target=one, args=("batched", batch)), threading.Thread(target=one, args=("single", 1))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if set(timings) != {"batched", "single"}:
        raise RuntimeError(f"throughput runs failed; see {folder}")
    batched, single = batch / timings["batched"], 1 / timings["single"]
    return {"kind": "throughput", "batch": batch, "batched_deck_s": timings["batched"], "single_deck_s": timings["single"],
            "batched_circuits_per_core_s": batched, "single_circuits_per_core_s": single, "ratio": batched / single}


def commit():
    """The checked-out commit, and whether the work tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return {"commit": None, "modified": None}
    return {"commit": head, "modified": bool(dirty)}


def constants():
    names = ["PASS_COUNT", "PASS_FINGERS", "PASS_L", "RES_SEGMENTS", "RES_W", "BETA_K", "SENSE_COUNT", "STACK_COUNT",
             "STACK_W", "STACK_L", "PAIR_UNITS", "LOAD_UNITS", "WIRES"]
    return {name: getattr(circuit, name) for name in names} | {"RES_SCALE": decks.RES_SCALE,
                                                               "PHASE_ROOM_DEG": evaluate.PHASE_ROOM_DEG}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing")
    parser.add_argument("--population", type=int, default=32)
    parser.add_argument("--generations", type=int, default=30)
    parser.add_argument("--batch", type=int, default=8)
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--start", help="JSON file of genes to start from (default: circuit.START)")
    parser.add_argument("--out", default="build/size/record")
    parser.add_argument("--work", default="build/size")
    args = parser.parse_args(argv)

    out, work = Path(args.out), Path(args.work)
    start = json.loads(Path(args.start).read_text()) if args.start else circuit.START
    elite = genetic.elite_count(args.population, genetic.ELITE_FRACTION)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "record.jsonl"
    if path.exists():
        path.unlink()
    record.append_line(path, {"kind": "command", "command": "python -m sizing " + shlex.join(sys.argv[1:] if argv is None else argv),
                              "population": args.population, "offspring": args.population // 4, "elite": elite, "generations": args.generations,
                              "batch": args.batch, "workers": args.workers, "seed": args.seed, "cores": os.cpu_count(),
                              "genes": [list(gene) for gene in circuit.GENES], "start": start}
                       | commit() | {"constants": constants()})
    record.append_line(path, throughput(work / "throughput", start, args.batch))

    evaluator = evaluate.Evaluator(work / "decks", elite, batch=args.batch, workers=args.workers)
    started = time.monotonic()

    def on_generation(info):
        record.append_line(path, {"kind": "generation", "generation": info["generation"], "best_cost": info["best_cost"],
                                  "terms": info["best_terms"], "genes": circuit.rounded(info["best_genes"]),
                                  "evaluations": info["evaluations"], "circuits": evaluator.circuits,
                                  "wall_time_s": time.monotonic() - started})
        print(f"generation {info['generation']}: best cost {info['best_cost']:.4g}, "
              f"{evaluator.circuits} circuits, {time.monotonic() - started:.0f} s", flush=True)

    result = genetic.minimize(evaluator, [(name, low, high) for name, low, high, _ in circuit.GENES],
                              population=args.population, generations=args.generations, seed=args.seed,
                              start=start, on_generation=on_generation, elite_fraction=genetic.ELITE_FRACTION)
    wall = time.monotonic() - started
    chosen = circuit.rounded(result.genes)
    record.append_line(path, {"kind": "result", "cost": result.cost, "terms": result.terms, "genes": chosen,
                              "generations": result.generations, "evaluations": result.evaluations, "stop": result.stop,
                              "decks": evaluator.decks})
    record.write_summary(path, evaluator.circuits, wall, args.workers)
    (out / "chosen.json").write_text(json.dumps(chosen, indent=1) + "\n")
    print(f"cost {result.cost:.4g} after {result.generations} generations, {evaluator.circuits} circuits in {wall:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
