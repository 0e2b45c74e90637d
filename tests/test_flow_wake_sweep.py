"""Tests of the PD-release sweep's reader and judge (posvid/logic_bench.py), which the logic and flow
benches share."""

from pathlib import Path

import pytest

from posvid.logic_bench import (BenchError, judge_sweep, parse_figures, parse_sweep, parse_unknown_mask,
                                sweep_figures)

CASES = Path(__file__).parent / "cases"


def points(edges, step=100):
    """Sweep points centred on the edge, one every step ps."""
    half = len(edges) // 2
    return [((index - half) * step, count) for index, count in enumerate(edges)]


def test_sweep_log_is_read():
    found, misplaced = parse_sweep((CASES / "logic_wake_sweep.log").read_text())
    assert found == [(-300, 12), (-200, 13), (-100, 13), (0, 12), (100, 12)]
    assert misplaced == 0


def test_sweep_without_end_fails():
    with pytest.raises(BenchError, match="end marker"):
        parse_sweep((CASES / "logic_wake_sweep_no_end.log").read_text())


def test_garbled_sweep_line_fails():
    with pytest.raises(BenchError, match="garbled"):
        parse_sweep((CASES / "logic_wake_sweep_garbled.log").read_text())


def test_outputs_out_of_place_are_counted():
    text = "logic_wake_sweep output 0 00000000000000001 before READY at edge 3\nlogic_wake_sweep 0 12\n" \
           "logic_wake_sweep end\n"
    assert parse_sweep(text) == ([(0, 12)], 1)


def test_window_before_the_edge_is_no_miss():
    result = judge_sweep(points([12, 12, 13, 13, 12, 12, 12]))
    assert result == {"edges_min": 12, "edges_max": 13, "window_ps": (-100, 0), "window_width_ps": 200,
                      "misses": 0}


def test_order_of_points_does_not_matter():
    swept = points([12, 13, 13, 13, 12])
    assert judge_sweep(list(reversed(swept))) == judge_sweep(swept)


def test_one_edge_short_is_a_miss():
    result = judge_sweep(points([12, 12, 13, 11, 12]))
    assert result["edges_min"] == 11
    assert result["misses"] == 1


def test_two_edges_late_is_a_miss():
    result = judge_sweep(points([12, 14, 13, 12, 12]))
    assert result["edges_max"] == 14
    assert result["misses"] == 1


def test_split_window_is_a_miss():
    assert judge_sweep(points([12, 13, 12, 13, 12]))["misses"] == 1


def test_sweep_ending_inside_the_window_is_a_miss():
    assert judge_sweep(points([13, 13, 12, 12, 12]))["misses"] == 1


def test_no_ready_is_a_miss():
    result = judge_sweep(points([12, 12, -1, 12, 12]))
    assert result["edges_min"] == -1
    assert result["misses"] == 1


def test_figures_take_the_worst_corner_either_way():
    slow = judge_sweep(points([12, 13, 13, 12, 12]))
    fast = judge_sweep(points([12, 12, 11, 12, 12]))
    for results in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        found = dict(sweep_figures(results))
        assert found["ready_edges_min"] == 11
        assert found["ready_edges_max"] == 13
    assert dict(sweep_figures({"slow": slow, "fast": fast}))["ready_window_slow_ns"] == pytest.approx(0.2)


def test_bench_figures_need_every_name():
    text = "logic_bench checks = 10\nlogic_bench failures = 0\nlogic_bench end\n"
    assert parse_figures(text, "logic_bench", ["checks", "failures"]) == {"checks": 10, "failures": 0}
    with pytest.raises(BenchError, match="no failures"):
        parse_figures("logic_bench checks = 10\nlogic_bench end\n", "logic_bench", ["checks", "failures"])


def test_repeated_bench_figure_fails():
    text = "logic_bench failures = 0\nlogic_bench failures = 3\nlogic_bench end\n"
    with pytest.raises(BenchError, match="twice"):
        parse_figures(text, "logic_bench", ["failures"])


def test_unknown_mask_puts_ready_at_bit_zero():
    text = "logic_reset unknown_mask " + "1" + "0" * 64 + "1" + "\nlogic_reset end\n"
    assert parse_unknown_mask(text) == {0, 65}


def test_short_unknown_mask_fails():
    with pytest.raises(BenchError, match="unknown_mask"):
        parse_unknown_mask("logic_reset unknown_mask 0101\nlogic_reset end\n")
