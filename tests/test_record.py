import math

import numpy as np
import pytest

from sizing import genetic, record


def test_generation_lines_are_written_as_they_come(tmp_path):
    path = tmp_path / "size.jsonl"
    writer = record.generation_writer(path)

    def evaluate(candidates):
        return [(float(np.sum(np.square(candidate))), {"square": 1.0}) for candidate in candidates]

    def on_generation(info):
        writer(info)
        assert len(record.read_record(path)) == info["generation"] + 1
        if info["generation"] == 3:
            raise RuntimeError("stop")

    with pytest.raises(RuntimeError):
        genetic.minimize(evaluate, [("x", -1.0, 1.0)], generations=10, on_generation=on_generation)

    lines = record.read_record(path)
    assert [line["generation"] for line in lines] == [0, 1, 2, 3]
    assert [line["evaluations"] for line in lines] == [40, 50, 60, 70]
    assert set(lines[0]) == {"kind", "generation", "best_cost", "terms", "genes", "evaluations", "wall_time_s"}
    assert lines[-1]["terms"] == {"square": 1.0}
    assert list(lines[-1]["genes"]) == ["x"]


def test_summary_rate_per_core_hour(tmp_path):
    path = tmp_path / "size.jsonl"
    record.write_summary(path, circuits=440, wall_time_s=1800.0, cores=8)
    [line] = record.read_record(path)
    assert line["kind"] == "summary"
    assert line["circuits_per_core_hour"] == pytest.approx(110.0)


def test_infinite_cost_is_written_as_text(tmp_path):
    path = tmp_path / "size.jsonl"
    info = {"generation": 0, "best_cost": math.inf, "best_terms": {"fom": np.float64(math.nan)},
            "best_genes": {"x": np.float64(0.5)}, "evaluations": 40}
    record.write_generation(path, info, 1.0)
    [line] = record.read_record(path)
    assert line["best_cost"] == "inf"
    assert line["terms"] == {"fom": "nan"}
    assert line["genes"] == {"x": 0.5}


def test_summary_needs_a_core_count(tmp_path):
    with pytest.raises(ValueError):
        record.write_summary(tmp_path / "size.jsonl", circuits=1, wall_time_s=1.0, cores=0)
