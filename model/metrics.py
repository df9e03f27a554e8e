"""desfuse key metrics"""

import numpy as np


def _bits(value, name):
    """Return value as a 2-D float array of 0 and 1, one response a row."""
    try:
        array = np.asarray(value)
    except ValueError:
        raise ValueError(f"{name} is ragged") from None
    if array.dtype == object:
        raise ValueError(f"{name} is ragged or holds other things than bits")
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name} holds {array.dtype} values, not bits")
    if array.ndim == 1:
        array = array[np.newaxis, :]
    if array.ndim != 2:
        raise ValueError(f"{name} has {array.ndim} dimensions, expected (instances, bits)")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.isin(array, (0, 1)).all():
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.float64)


def _responses(keys, masks, name="keys"):
    """Return the ones and the zeros that are kept, as two float arrays."""
    keys = _bits(keys, name)
    masks = _bits(masks, f"{name} masks")
    if keys.shape != masks.shape:
        raise ValueError(f"{name} has shape {keys.shape} and its masks {masks.shape}")
    kept = 1.0 - masks
    ones = keys * kept
    return ones, kept - ones


def _mean_distance(differ, common, what):
    """Average the distances of the pairs that keep a bit in common, in percent."""
    counted = common > 0
    if not counted.any():
        raise ValueError(f"no {what} keeps a bit in common")
    return float(np.mean(differ[counted] / common[counted]) * 100.0)


def inter_hd(keys, masks):
    """Mean pairwise Hamming distance between instances, in percent of the bits kept in both."""
    ones, zeros = _responses(keys, masks)
    if ones.shape[0] < 2:
        raise ValueError("inter_hd needs at least two instances")

    # Count differing and common kept bits of every pair
    one_zero = ones @ zeros.T
    differ = one_zero + one_zero.T
    kept = ones + zeros
    common = kept @ kept.T

    upper = np.triu_indices(ones.shape[0], 1)
    return _mean_distance(differ[upper], common[upper], "pair of instances")


def intra_hd(reference, reference_mask, repeats, repeat_masks):
    """Mean Hamming distance of repeated responses of one instance from its reference, in percent."""
    reference_ones, reference_zeros = _responses(reference, reference_mask, "reference")
    if reference_ones.shape[0] != 1:
        raise ValueError(f"reference holds {reference_ones.shape[0]} responses, expected one")
    ones, zeros = _responses(repeats, repeat_masks, "repeats")
    if ones.shape[1] != reference_ones.shape[1]:
        raise ValueError(f"repeats have {ones.shape[1]} bits and the reference {reference_ones.shape[1]}")

    # Count differing and common kept bits of each repeat
    differ = ones @ reference_zeros[0] + zeros @ reference_ones[0]
    common = (ones + zeros) @ (reference_ones[0] + reference_zeros[0])
    return _mean_distance(differ, common, "repeat")


def uniformity(keys, masks):
    """Mean fraction of ones among the kept bits of a response, in percent."""
    ones, zeros = _responses(keys, masks)
    kept = (ones + zeros).sum(axis=1)
    counted = kept > 0
    if not counted.any():
        raise ValueError("no response keeps a bit")
    return float(np.mean(ones.sum(axis=1)[counted] / kept[counted]) * 100.0)


def bit_aliasing(keys, masks):
    """Fraction of instances that keep a 1 at each bit position, in percent (nan where none keeps it)."""
    ones, zeros = _responses(keys, masks)
    kept = (ones + zeros).sum(axis=0)
    aliasing = np.full(ones.shape[1], np.nan)
    counted = kept > 0
    aliasing[counted] = ones.sum(axis=0)[counted] / kept[counted] * 100.0
    return aliasing


def masked_fraction(masks):
    """Fraction of masked bits over every response, in percent."""
    return float(_bits(masks, "masks").mean() * 100.0)


def kept_stream(keys, masks):
    """Concatenate the kept bits of every response, instance by instance, as an int64 array."""
    ones, zeros = _responses(keys, masks)
    kept = (ones + zeros) > 0
    if not kept.any():
        raise ValueError("no response keeps a bit")
    return ones[kept].astype(np.int64)


def nist_sp800_22(keys, masks):
    """Run the NIST SP 800-22 battery of nistrng on the kept bits.

    Returns one row a test: name, eligible, p_value (nan when not eligible) and passed (None when
    not eligible).
    """
    from nistrng import SP800_22R1A_BATTERY

    stream = kept_stream(keys, masks)
    table = []
    for test in SP800_22R1A_BATTERY.values():
        # Give each test its own copy, because some tests write into their input
        if not test.is_eligible(stream.copy()):
            table.append({"test": test.name, "bits": stream.size, "eligible": False,
                          "p_value": float("nan"), "passed": None})
            continue
        result, _ = test.run(stream.copy())
        table.append({"test": test.name, "bits": stream.size, "eligible": True,
                      "p_value": result.score, "passed": bool(result.passed)})
    return table
