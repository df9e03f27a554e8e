# Row bench figures

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import row_post  # noqa: E402

SUPPLY = 1.2


def log(thresholds, reads, supply=SUPPLY, injections=(0.0,) * 8, zero_reads=((1, 0),) * 8):
    lines = [f"supply {supply}"]
    lines += [f"threshold {c} {z} {p} {m}" for c, (z, p, m) in enumerate(thresholds)]
    lines += [f"inject {c} {value}" for c, value in enumerate(injections)]
    lines += [f"zero {c} {colp * supply} {coln * supply}" for c, (colp, coln) in enumerate(zero_reads)]
    lines += [f"read {c} {b1 * supply} {m1 * supply} {b7 * supply} {m7 * supply}"
              for c, (b1, m1, b7, m7) in enumerate(reads)]
    return "\n".join(lines) + "\n"


BALANCED = [(0.1, -50.0, 50.0)] * 8
STRONG_ONE = (-300.0, -350.0, -250.0)
STRONG_ZERO = (300.0, 250.0, 350.0)


# Balanced cells

def test_balanced_cells_masked_is_right():
    results, _ = row_post.figures(log(BALANCED, [(0, 1, 0, 1)] * 8))
    assert results == {"kept_wrong": 0, "kept": 0, "kept7": 0, "zero_decided": 8}


def test_balanced_cells_kept_is_wrong():
    results, _ = row_post.figures(log(BALANCED, [(1, 0, 1, 0)] * 8))
    assert results["kept_wrong"] == 16
    assert results["kept"] == 8


# Strong cells

def test_strong_cells_read_their_sign():
    thresholds = [STRONG_ONE, STRONG_ZERO] * 4
    reads = [(1, 0, 0, 1), (0, 0, 0, 1)] * 4
    results, _ = row_post.figures(log(thresholds, reads))
    assert results == {"kept_wrong": 0, "kept": 8, "kept7": 0, "zero_decided": 8}


def test_strong_cell_with_swapped_bit_is_wrong():
    thresholds = [STRONG_ONE, STRONG_ZERO] * 4
    reads = [(0, 0, 0, 1), (1, 0, 0, 1)] * 4
    results, _ = row_post.figures(log(thresholds, reads))
    assert results["kept_wrong"] == 8


def test_strong_cell_masked_at_tmag1_is_wrong():
    thresholds = [STRONG_ONE] * 8
    reads = [(0, 1, 0, 1)] * 8
    results, _ = row_post.figures(log(thresholds, reads))
    assert results["kept_wrong"] == 8


def test_cell_near_the_tilt_may_go_either_way():
    near = (-60.0, -110.0, -10.0)
    for read in ((1, 0, 0, 1), (0, 1, 0, 1)):
        results, _ = row_post.figures(log([near] * 8, [read] * 8))
        assert results["kept_wrong"] == 0


def test_tmag7_masks_a_moderate_cell():
    moderate = (-200.0, -250.0, -150.0)
    results, _ = row_post.figures(log([moderate] * 8, [(1, 0, 1, 0)] * 8))
    assert results["kept_wrong"] == 8
    results, _ = row_post.figures(log([moderate] * 8, [(1, 0, 0, 1)] * 8))
    assert results["kept_wrong"] == 0


# Bad input

def test_tilt_in_the_wrong_direction_fails():
    with pytest.raises(row_post.BenchError):
        row_post.figures(log([(0.0, 50.0, -50.0)] * 8, [(0, 1, 0, 1)] * 8))


# Injected balanced cells

INJECTED = (53.0,) * 4 + (-53.0,) * 4


def test_injected_cells_masked_are_right():
    text = log(BALANCED, [(0, 1, 0, 1)] * 8, injections=INJECTED)
    results, _ = row_post.figures(text)
    assert results == {"kept_wrong": 0, "kept": 0, "kept7": 0, "zero_decided": 8}


def test_injected_cell_kept_against_its_injection_is_wrong():
    reads = [(0, 0, 0, 1)] + [(0, 1, 0, 1)] * 7
    results, _ = row_post.figures(log(BALANCED, reads, injections=INJECTED))
    assert results["kept"] == 1
    assert results["kept_wrong"] == 1


def test_undecided_zero_reads_are_counted():
    zero_reads = ((1, 1),) * 3 + ((0, 0),) * 2 + ((0, 1),) * 3
    results, _ = row_post.figures(log(BALANCED, [(0, 1, 0, 1)] * 8, zero_reads=zero_reads))
    assert results["zero_decided"] == 3


def test_missing_injection_fails():
    text = log(BALANCED, [(0, 1, 0, 1)] * 8).replace("inject 5 0.0\n", "")
    with pytest.raises(row_post.BenchError):
        row_post.figures(text)


def test_missing_cell_fails():
    text = log(BALANCED, [(0, 1, 0, 1)] * 8).replace("threshold 7", "threshold 9")
    with pytest.raises(row_post.BenchError):
        row_post.figures(text)


def test_garbled_line_fails():
    text = log(BALANCED, [(0, 1, 0, 1)] * 8).replace("read 3 ", "read 3 x")
    with pytest.raises(row_post.BenchError):
        row_post.figures(text)


def test_mid_level_output_fails():
    text = log(BALANCED, [(0, 1, 0, 1)] * 8).replace("read 2 0.0", "read 2 0.6")
    with pytest.raises(row_post.BenchError):
        row_post.figures(text)


def test_missing_supply_fails():
    text = log(BALANCED, [(0, 1, 0, 1)] * 8).replace("supply 1.2\n", "")
    with pytest.raises(row_post.BenchError):
        row_post.figures(text)
