"""Bench devices that copy a device of the regulator keep its size."""

import json
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("bench", ["bias_start", "static_start"])
def test_tail_copy_is_the_bias_unit(bench):
    genes = json.loads((ROOT / "runs" / "size" / "chosen.json").read_text())
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    line = next(line for line in deck.splitlines() if line.startswith("xtail "))
    sizes = dict(re.findall(r"\b(W|L)=([0-9.]+)", line))
    assert float(sizes["W"]) == genes["bias_w"]
    assert float(sizes["L"]) == genes["bias_l"]
