"""Write tests/cases/deck_tt_batch2 from one real sizing deck."""

import gzip
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sizing import decks, runner  # noqa: E402
from tests.test_evaluate import GENES  # noqa: E402

TABLES = ["loop_voltage.txt", "loop_current.txt", "step.txt"]


def main():
    genes = GENES
    case = ROOT / "tests/cases/deck_tt_batch2"
    case.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        folder = Path(work) / "deck"
        text, expected = decks.deck(folder, genes, "tt", 1, 2)
        runner.run_deck(folder, text, expected)
        shutil.copyfile(folder / runner.LOG_NAME, case / runner.LOG_NAME)
        for name in TABLES:
            # mtime=0 keeps the archive the same from one run to the next
            with open(folder / name, "rb") as source, gzip.GzipFile(case / f"{name}.gz", "wb", 9, mtime=0) as target:
                shutil.copyfileobj(source, target)


if __name__ == "__main__":
    main()
