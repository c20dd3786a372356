import math

import numpy as np
import pytest

from sizing import record


def test_summary_rate_per_core_hour(tmp_path):
    path = tmp_path / "size.jsonl"
    record.write_summary(path, circuits=440, wall_time_s=1800.0, cores=8)
    [line] = record.read_record(path)
    assert line["kind"] == "summary"
    assert line["circuits_per_core_hour"] == pytest.approx(110.0)


def test_infinite_cost_is_written_as_text(tmp_path):
    path = tmp_path / "size.jsonl"
    record.append_line(path, {"kind": "generation", "best_cost": math.inf, "terms": {"fom": np.float64(math.nan)},
                              "genes": {"x": np.float64(0.5)}, "costs": [-math.inf, np.float64(2.0)]})
    [line] = record.read_record(path)
    assert line["best_cost"] == "inf"
    assert line["terms"] == {"fom": "nan"}
    assert line["genes"] == {"x": 0.5}
    assert line["costs"] == ["-inf", 2.0]


def test_summary_needs_a_core_count(tmp_path):
    with pytest.raises(ValueError):
        record.write_summary(tmp_path / "size.jsonl", circuits=1, wall_time_s=1.0, cores=0)
