import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
# the made-up kit of tests/cases
KIT = Path(__file__).resolve().parent / "cases" / "kit"
sys.path.insert(0, str(BENCHES))

import ref_drift  # noqa: E402
import settled  # noqa: E402
import top_events  # noqa: E402
import trim_search  # noqa: E402


# trim search

def test_chosen_code_is_nearest_the_target_either_side():
    assert trim_search.chosen([0.990, 0.9985, 1.0020, 1.005]) == 1
    assert trim_search.chosen([0.990, 0.9975, 1.0020, 1.005]) == 2


def test_chosen_code_takes_the_lower_on_a_tie():
    assert trim_search.chosen([0.998, 1.002]) == 0


def test_equal_steps_give_ratios_of_one():
    levels = [0.95 + 0.003 * code for code in range(32)]
    low, high = trim_search.step_ratios(levels)
    assert low == pytest.approx(1.0) and high == pytest.approx(1.0)


def test_a_short_and_a_long_step_are_both_seen():
    levels = [0.003 * code for code in range(32)]
    levels[16] -= 0.0015
    low, high = trim_search.step_ratios(levels)
    assert low == pytest.approx(0.5, rel=1e-6) and high == pytest.approx(1.5, rel=1e-6)
    # the same levels from the top code down read as a trim that runs backwards
    assert trim_search.step_ratios(list(reversed(levels))) == (-1.0, -1.0)
    # and the short step found wherever it sits
    levels = [0.003 * code for code in range(32)]
    levels[3] -= 0.0015
    low, high = trim_search.step_ratios(levels)
    assert low == pytest.approx(0.5, rel=1e-6) and high == pytest.approx(1.5, rel=1e-6)


def test_a_backward_step_gives_a_negative_ratio():
    levels = [0.003 * code for code in range(32)]
    levels[8] = levels[7] - 0.001
    low, _ = trim_search.step_ratios(levels)
    assert low < 0


def test_rows_reject_garbled_and_missing_lines():
    assert trim_search.rows("point 0 1.0 2.0\n", "point", 3) == [[0.0, 1.0, 2.0]]
    with pytest.raises(trim_search.BenchError):
        trim_search.rows("point 0 1.0\n", "point", 3)
    with pytest.raises(trim_search.BenchError):
        trim_search.rows("point 0 1.0 abc\n", "point", 3)
    with pytest.raises(trim_search.BenchError):
        trim_search.rows("nothing here\n", "point", 3)


def point_line(number, sweep, vout, src=0.04, current=1e-12):
    currents = " ".join(f"{current:g}" for _ in trim_search.HELD)
    return f"point {number} {sweep} {vout} {src} {currents}\n"


def test_point_levels_come_back_in_order():
    text = point_line(1, 1.4, 0.96) + point_line(0, 1.8, 0.95)
    assert trim_search.point_levels(text, [1.8, 1.4]) == [0.95, 0.96]


def test_point_levels_fail_on_a_dead_reference_a_busy_hold_or_a_missing_point():
    with pytest.raises(trim_search.BenchError):
        trim_search.point_levels(point_line(0, 0, 0.95, src=0.0005), [0])
    with pytest.raises(trim_search.BenchError):
        trim_search.point_levels(point_line(0, 0, 0.95, current=2e-9), [0])
    with pytest.raises(trim_search.BenchError):
        trim_search.point_levels(point_line(0, 0, 0.95), [0, 1])


def test_point_levels_fail_where_the_supply_stood_elsewhere():
    with pytest.raises(trim_search.BenchError):
        trim_search.point_levels(point_line(0, 1.4, 0.95), [1.8])
    with pytest.raises(trim_search.BenchError):
        trim_search.point_levels(point_line(2, 1.8, 0.95), [1.8])


def test_bit_tables_give_each_code_its_bits():
    for index in range(trim_search.BITS):
        numbers = [float(word) for word in trim_search.bit_table(index).split(",")]
        pairs = list(zip(numbers[::2], numbers[1::2]))
        assert pairs == [(code, (code >> index) & 1) for code in range(32)]


def test_check_points_put_the_ramps_conditions_first_and_the_chosen_code_last():
    points = trim_search.check_points(7)
    assert points[0] == (trim_search.RESET_CODE, 1.8, trim_search.SEARCH_LOAD_UA)
    assert len(points) == 1 + 2 * len(trim_search.SUPPLIES) * len(trim_search.LOADS)
    tail = points[-len(trim_search.LOADS) * len(trim_search.SUPPLIES):]
    assert {each for each, _, _ in tail} == {7}
    assert {(supply, load) for _, supply, load in tail} == {(1.8, 100), (1.4, 100), (1.8, 1), (1.4, 1)}


def test_settled_ramp_fails_while_the_output_moves():
    held = "".join(f"held {number} 0.5\n" for number in range(len(trim_search.HELD)))
    level, values = trim_search.settled_ramp("ramp 0.04 0.041 1.0000 1.0003\n" + held, "ramp")
    assert level == 1.0003 and len(values) == len(trim_search.HELD)
    with pytest.raises(trim_search.BenchError):
        trim_search.settled_ramp("ramp 0.04 0.041 1.0000 1.0020\n" + held, "ramp")
    with pytest.raises(trim_search.BenchError):
        trim_search.settled_ramp("ramp 0.0004 0.041 1.0000 1.0001\n" + held, "ramp")


# starting the top from its settled nets

def test_first_value_of_a_source():
    assert top_events.first_value("dc {vdd}") == "{vdd}"
    assert top_events.first_value("dc {vdd} ac 1") == "{vdd}"
    assert top_events.first_value("pwl(0 1u 20u 1u 21u 100u)") == "1u"
    with pytest.raises(settled.BenchError):
        top_events.first_value("sin(0 1 1k)")


DECK = """* a bench
.include ../spice/leith_rail.spice
vsup_small sup_small 0 pwl(0 {vdd} 20u 1.4)
rsup_small sup_small vdd_small 10
vref_small ref_small 0 1.0
rref_small ref_small vref_small 100k
xsmall vdd_small 0 vref_small vout_small leith_rail
iload_small 0 gate_small pwl(0 1u 20u 100u)
.control
save v(vout_small) v(xsmall.xcore.nbias)
tran 1u 10u
.endc
.end
"""


def test_top_deck_puts_the_top_in_place_of_each_copy():
    deck, copies = top_events.top_deck(DECK, "header.spice", "cells.spice")
    assert copies == ["small"]
    assert "vref_small" not in deck.split(".control")[0]
    assert "xsmall vdd_small 0 trim4_small trim3_small trim2_small trim1_small trim0_small vout_small vout_small leith_rail_top" in deck
    assert "rtrim4_small vout_small trim4_small 10k" in deck
    assert "rtrim0_small trim0_small 0 10k" in deck
    assert "v(xsmall.xcore_nbias)" in deck and ".include header.spice" in deck


def test_ramp_netlist_ramps_supplies_and_holds_loads():
    deck, _ = top_events.top_deck(DECK, "header.spice", "cells.spice")
    ramp = top_events.ramp_netlist(deck)
    assert "vsup_small sup_small 0 pwl(0 0 100u {vdd})" in ramp
    assert "iload_small 0 gate_small dc 1u" in ramp and ".control" not in ramp


def test_top_deck_without_a_copy_fails():
    with pytest.raises(settled.BenchError):
        top_events.top_deck("* nothing\n.control\n.endc\n.end\n", "h", "c")


def test_settled_values_check_drift_life_and_every_net():
    log = ("drift vout_small 1.0000 1.0002\nnode xsmall.xref_src 0.04\nnode xsmall.a 0.5\n")
    values = settled.settled_values(log, ["xsmall.xref_src", "xsmall.a"], ["vout_small"], ["xsmall"])
    assert values == {"xsmall.xref_src": 0.04, "xsmall.a": 0.5}
    with pytest.raises(settled.BenchError):
        settled.settled_values(log.replace("1.0002", "1.0020"), ["xsmall.xref_src"], ["vout_small"], ["xsmall"])
    with pytest.raises(settled.BenchError):
        settled.settled_values(log, ["xsmall.xref_src", "xsmall.b"], ["vout_small"], ["xsmall"])
    with pytest.raises(settled.BenchError):
        settled.settled_values(log.replace("0.04", "0.0004"), ["xsmall.xref_src"], ["vout_small"], ["xsmall"])


def test_card_holds_every_value_on_wrapped_lines():
    values = {f"x.n{number}": 0.1 * number for number in range(40)}
    text = settled.card("ic", values)
    assert text.startswith(".ic ") and all(len(line) < 240 for line in text.splitlines())
    assert text.count("v(x.n") == 40 and "v(x.n7)=0.7" in text


def test_figures_keep_only_named_numbers_and_failures():
    log = "undershoot_small_mv = 351.2\nlowest = 0.62 at= 2.1e-05\nring_ratio = failed\nnoise\n"
    assert settled.figures(log) == ["undershoot_small_mv = 351.2", "ring_ratio = failed"]


def test_top_nets_follow_includes_and_need_the_reference(tmp_path):
    (tmp_path / "top.spice").write_text(".subckt leith_rail_top vdd vss trim[4] vout vfb\n"
                                        "X1 xref_src net_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    (tmp_path / "cells.spice").write_text(".include top.spice\n")
    assert settled.top_nets(tmp_path / "cells.spice") == ["net_a", "xref_src"]
    (tmp_path / "other.spice").write_text(".subckt leith_rail_top vdd vss\nX1 a b vss vss sky130_fd_pr__nfet_01v8 w=1\n.ends\n")
    with pytest.raises(settled.BenchError):
        settled.top_nets(tmp_path / "other.spice")


# drift

def test_box_drift_known_answer_in_either_order():
    temperatures = [0, 35, 70]
    assert ref_drift.box_ppm([1.0, 1.0003, 1.0007], temperatures) == pytest.approx(0.0007 / (1.000333 * 70) * 1e6, rel=1e-4)
    assert ref_drift.box_ppm([1.0007, 1.0003, 1.0], temperatures) == pytest.approx(
        ref_drift.box_ppm([1.0, 1.0003, 1.0007], temperatures))


def test_box_drift_needs_a_level_for_each_temperature():
    with pytest.raises(settled.BenchError):
        ref_drift.box_ppm([1.0, 1.0], [0, 35, 70])
    with pytest.raises(settled.BenchError):
        ref_drift.box_ppm([1.0, 1.0], [27, 27])


def test_trims_hold_the_reset_code():
    lines = ref_drift.trims().splitlines()
    assert "rtrim4 rail trim4 10k" in lines and "rtrim3 trim3 0 10k" in lines


# the search's netlist at 27 C

def body_lines(count, length):
    return "".join(f"X{n} a{n} b{n} vss sky130_fd_pr__res_xhigh_po_0p35 l={length} mult=1 m=1\n" for n in range(count))


def scaled_lengths(path):
    return [float(line.split("l=")[1].split()[0]) for line in path.read_text().splitlines() if "res_xhigh_po" in line]


def test_the_search_netlist_is_the_corner_netlist_at_27_c(tmp_path, monkeypatch):
    # the made-up kit of tests/cases: res_xhigh_po at 800 ohm/sq for low passives, so the combined
    # card's factor over 25 C is 0.9962708 at 27 C and 0.9213175 at 70 C
    monkeypatch.setenv("PDK_ROOT", str(KIT))
    bodies = trim_search.resistor_temperature.resistor_bodies()[trim_search.CELL]
    cells = tmp_path / "cells.spice"
    cells.write_text(body_lines(bodies, 90))
    environ = {"SIGNOFF_TEMP": "27", "SIGNOFF_RES": "typ"}
    assert scaled_lengths(trim_search.search_cells(cells, environ, tmp_path)) == [90.0] * bodies
    # the corner's netlist holds the bodies at 70 C; the search's copy takes them to 27 C
    environ = {"SIGNOFF_TEMP": "70", "SIGNOFF_RES": "low"}
    lengths = scaled_lengths(trim_search.search_cells(cells, environ, tmp_path))
    assert lengths == [pytest.approx(90 * 0.9962708 / 0.9213175, rel=1e-5)] * bodies


def test_the_search_netlist_fails_without_the_tops_bodies(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(KIT))
    bodies = trim_search.resistor_temperature.resistor_bodies()[trim_search.CELL]
    cells = tmp_path / "cells.spice"
    cells.write_text(body_lines(bodies - 1, 90))
    with pytest.raises(trim_search.BenchError):
        trim_search.search_cells(cells, {"SIGNOFF_TEMP": "0", "SIGNOFF_RES": "high"}, tmp_path)
    with pytest.raises(trim_search.BenchError):
        trim_search.search_cells(cells, {"SIGNOFF_RES": "high"}, tmp_path)
