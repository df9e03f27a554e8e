# Key metrics

import itertools
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import metrics  # noqa: E402

BITS = 64
ZEROS = [0] * BITS
ONES = [1] * BITS
NONE_MASKED = [0] * BITS


def first(count, value=1):
    return [value] * count + [1 - value] * (BITS - count)


def unmasked(keys):
    return np.zeros_like(np.asarray(keys))


# Inter-instance distance

def test_inter_hd_opposite_keys():
    assert metrics.inter_hd([ZEROS, ONES], [NONE_MASKED] * 2) == pytest.approx(100.0)


def test_inter_hd_three_instances():
    # pairs: zeros-ones 100, zeros-first16 25, ones-first16 75
    keys = [ZEROS, ONES, first(16)]
    assert metrics.inter_hd(keys, unmasked(keys)) == pytest.approx(200.0 / 3.0)


def test_inter_hd_identical_keys():
    keys = [first(10)] * 4
    assert metrics.inter_hd(keys, unmasked(keys)) == 0.0


def test_inter_hd_counts_bits_kept_in_both():
    # bits 16 to 31 differ among the 48 kept in both; unmasked the pair would read 50%
    keys = [ZEROS, first(32)]
    masks = [NONE_MASKED, first(16)]
    assert metrics.inter_hd(keys, masks) == pytest.approx(100.0 * 16 / 48)


def test_inter_hd_mask_on_either_side():
    keys = [ZEROS, first(32)]
    masks = [first(16), NONE_MASKED]
    assert metrics.inter_hd(keys, masks) == pytest.approx(100.0 * 16 / 48)


def test_inter_hd_leaves_out_pairs_with_nothing_in_common():
    # instances 0 and 1 share no kept bit; 0-2 differ in 8 of 32, 1-2 in 32 of 32
    keys = [ZEROS, ONES, first(8)]
    masks = [first(32, 0), first(32), NONE_MASKED]
    assert metrics.inter_hd(keys, masks) == pytest.approx((25.0 + 100.0) / 2)


def test_inter_hd_fails_when_no_pair_keeps_a_bit():
    with pytest.raises(ValueError):
        metrics.inter_hd([ZEROS, ONES], [first(32, 0), first(32)])


def test_inter_hd_fails_on_one_instance():
    with pytest.raises(ValueError):
        metrics.inter_hd([ZEROS], [NONE_MASKED])
    with pytest.raises(ValueError):
        metrics.inter_hd(ZEROS, NONE_MASKED)


def test_inter_hd_matches_a_pair_by_pair_count():
    rng = np.random.default_rng(7)
    keys = rng.integers(0, 2, (40, BITS))
    masks = (rng.random((40, BITS)) < 0.3).astype(int)
    distances = []
    for i, j in itertools.combinations(range(40), 2):
        common = (masks[i] == 0) & (masks[j] == 0)
        distances.append(np.sum(keys[i][common] != keys[j][common]) / np.sum(common) * 100.0)
    assert metrics.inter_hd(keys, masks) == pytest.approx(np.mean(distances), rel=1e-12)


def test_inter_hd_of_2000_instances():
    rng = np.random.default_rng(11)
    keys = rng.integers(0, 2, (2000, BITS), dtype=np.int8)
    masks = (rng.random((2000, BITS)) < 0.1).astype(np.int8)
    assert metrics.inter_hd(keys, masks) == pytest.approx(50.0, abs=0.2)


# Distance of repeats from their reference

def test_intra_hd_repeats():
    # 4 of 64 bits flipped in one repeat, none in the other
    repeats = [first(4), ZEROS]
    assert metrics.intra_hd(ZEROS, NONE_MASKED, repeats, unmasked(repeats)) == pytest.approx(3.125)


def test_intra_hd_reference_as_one_row():
    assert metrics.intra_hd([ONES], [NONE_MASKED], ZEROS, NONE_MASKED) == pytest.approx(100.0)


def test_intra_hd_leaves_out_masked_bits():
    # masking the 4 flipped bits in the repeat or in the reference leaves no distance
    assert metrics.intra_hd(ZEROS, NONE_MASKED, [first(4)], [first(4)]) == 0.0
    assert metrics.intra_hd(ZEROS, first(4), [first(4)], [NONE_MASKED]) == 0.0


def test_intra_hd_normalises_by_bits_kept_in_both():
    # 4 flips among the 32 bits that the reference keeps; over all 64 it would be 6.25%
    assert metrics.intra_hd(ZEROS, first(32, 0), [first(4)], [NONE_MASKED]) == pytest.approx(12.5)


def test_intra_hd_leaves_out_repeats_with_nothing_in_common():
    repeats = [ONES, first(16)]
    assert metrics.intra_hd(ZEROS, NONE_MASKED, repeats, [ONES, NONE_MASKED]) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        metrics.intra_hd(ZEROS, first(32), [ONES], [first(32, 0)])


def test_intra_hd_fails_on_two_references():
    with pytest.raises(ValueError):
        metrics.intra_hd([ZEROS, ONES], [NONE_MASKED] * 2, [ZEROS], [NONE_MASKED])


def test_intra_hd_fails_on_other_widths():
    with pytest.raises(ValueError):
        metrics.intra_hd(ZEROS, NONE_MASKED, [[0] * 32], [[0] * 32])


# Uniformity

def test_uniformity_of_one_response():
    assert metrics.uniformity(first(16), NONE_MASKED) == pytest.approx(25.0)


def test_uniformity_is_a_mean_over_instances():
    keys = [first(16), first(48)]
    assert metrics.uniformity(keys, unmasked(keys)) == pytest.approx(50.0)


def test_uniformity_counts_kept_bits_only():
    # 16 ones among 48 kept bits when 16 of the zeros are masked
    assert metrics.uniformity(first(16), [0] * 16 + [1] * 16 + [0] * 32) == pytest.approx(100.0 / 3)


def test_uniformity_leaves_out_fully_masked_responses():
    assert metrics.uniformity([first(16), ONES], [NONE_MASKED, ONES]) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        metrics.uniformity([first(16)], [ONES])


# Bit aliasing

def test_bit_aliasing_per_position():
    keys = np.zeros((4, BITS), dtype=int)
    masks = np.zeros((4, BITS), dtype=int)
    keys[:3, 0] = 1
    keys[0, 1] = 1
    keys[3, 1] = 1
    masks[3, 1] = 1
    masks[:, 2] = 1
    aliasing = metrics.bit_aliasing(keys, masks)
    assert aliasing.shape == (BITS,)
    assert aliasing[0] == pytest.approx(75.0)
    assert aliasing[1] == pytest.approx(100.0 / 3)
    assert math.isnan(aliasing[2])
    assert np.all(aliasing[3:] == 0.0)


def test_bit_aliasing_of_one_response():
    aliasing = metrics.bit_aliasing(first(8), NONE_MASKED)
    assert np.all(aliasing[:8] == 100.0) and np.all(aliasing[8:] == 0.0)


# Masked fraction

def test_masked_fraction():
    assert metrics.masked_fraction([first(8), NONE_MASKED]) == pytest.approx(6.25)
    assert metrics.masked_fraction(ONES) == 100.0


# Input checks

GARBLED = [
    [],
    np.zeros((0, BITS)),
    np.zeros((3, 0)),
    [[0, 1, 1], [0, 1]],
    [[0, 1], [0, 2]],
    [[0, 1], [0, -1]],
    [[0, 0.5], [1, 0]],
    [[0, float("nan")], [1, 0]],
    [["0", "1"], ["1", "0"]],
    [[0, None], [1, 0]],
    np.zeros((2, 2, BITS)),
    7,
]


@pytest.mark.parametrize("keys", GARBLED)
def test_garbled_keys_fail(keys):
    good = np.zeros((2, 2))
    for call in (lambda: metrics.inter_hd(keys, good), lambda: metrics.uniformity(keys, good),
                 lambda: metrics.bit_aliasing(keys, good), lambda: metrics.intra_hd(keys, good, good, good),
                 lambda: metrics.intra_hd([0, 0], [0, 0], keys, good)):
        with pytest.raises(ValueError):
            call()


@pytest.mark.parametrize("masks", GARBLED)
def test_garbled_masks_fail(masks):
    good = np.zeros((2, 2))
    for call in (lambda: metrics.inter_hd(good, masks), lambda: metrics.uniformity(good, masks),
                 lambda: metrics.bit_aliasing(good, masks), lambda: metrics.masked_fraction(masks)):
        with pytest.raises(ValueError):
            call()


def test_mismatched_shapes_fail():
    keys = [ZEROS, ONES]
    for masks in ([NONE_MASKED], [NONE_MASKED * 2] * 2, NONE_MASKED):
        with pytest.raises(ValueError):
            metrics.inter_hd(keys, masks)
        with pytest.raises(ValueError):
            metrics.uniformity(keys, masks)
        with pytest.raises(ValueError):
            metrics.bit_aliasing(keys, masks)
    with pytest.raises(ValueError):
        metrics.intra_hd(ZEROS, [0] * 32, [ZEROS], [NONE_MASKED])


def test_booleans_are_bits():
    keys = np.array([ZEROS, ONES], dtype=bool)
    assert metrics.inter_hd(keys, np.zeros_like(keys)) == pytest.approx(100.0)


# Randomness battery

def test_kept_stream_takes_kept_bits_in_order():
    keys = [[1, 0, 1, 1], [0, 1, 1, 0]]
    masks = [[0, 1, 0, 0], [1, 0, 0, 1]]
    assert metrics.kept_stream(keys, masks).tolist() == [1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        metrics.kept_stream(keys, [[1] * 4] * 2)


def test_nist_battery_on_random_and_constant_keys():
    rng = np.random.default_rng(3)
    keys = rng.integers(0, 2, (200, BITS))
    masks = (rng.random((200, BITS)) < 0.1).astype(int)

    # Check the table of a random stream
    table = {row["test"]: row for row in metrics.nist_sp800_22(keys, masks)}
    assert len(table) == 15
    assert all(row["bits"] == np.sum(masks == 0) for row in table.values())
    for name in ("Monobit", "Frequency Within Block", "Runs", "Cumulative Sums"):
        assert table[name]["eligible"] and table[name]["passed"], table[name]
    for row in table.values():
        assert row["eligible"] == (row["passed"] is not None)
        assert row["eligible"] != math.isnan(row["p_value"])

    # Check that masked zeros do not reach the stream
    ones = np.ones((200, BITS), dtype=int)
    half = np.tile(first(32, 0), (200, 1))
    table = {row["test"]: row for row in metrics.nist_sp800_22(ones - half, half)}
    assert table["Monobit"]["eligible"] and not table["Monobit"]["passed"]
    assert table["Monobit"]["p_value"] < 1e-6
