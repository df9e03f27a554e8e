# Unstable-bit figures

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import unstable as unstable_post  # noqa: E402


def log(sign_of, thresholds=None):
    lines = []
    for cell in range(unstable_post.CELLS):
        value = thresholds[cell] if thresholds else 100.0 * (1 if cell % 2 else -1)
        lines.append(f"threshold {cell} {value}")
    for cell in range(unstable_post.CELLS):
        values = [sign_of(cell, s, t) for s in unstable_post.SUPPLIES for t in unstable_post.TEMPERATURES]
        lines.append(f"grid {cell} " + " ".join(str(v) for v in values))
    return "\n".join(lines) + "\n"


def test_steady_population_has_no_unstable_bit():
    results = unstable_post.figures(log(lambda c, s, t: 0.3 if c % 3 else -0.3))
    assert results["unstable_pct"] == 0
    assert results["mean_abs_threshold_na"] == pytest.approx(100.0)


def test_flip_at_one_corner_counts_once():
    flips = {4, 17}
    results = unstable_post.figures(
        log(lambda c, s, t: -0.2 if c in flips and (s, t) == (1.32, 105.0) else 0.2))
    assert results["unstable_pct"] == pytest.approx(4.0)


def test_flip_in_either_direction_counts():
    up = unstable_post.figures(log(lambda c, s, t: 0.1 if (c == 3 and t > 0) else -0.1))
    down = unstable_post.figures(log(lambda c, s, t: -0.1 if (c == 3 and t > 0) else 0.1))
    assert up["unstable_pct"] == down["unstable_pct"] == pytest.approx(2.0)


def test_mean_threshold_is_of_magnitudes():
    thresholds = [(-1) ** c * (c + 1.0) for c in range(unstable_post.CELLS)]
    results = unstable_post.figures(log(lambda c, s, t: 0.1, thresholds))
    assert results["mean_abs_threshold_na"] == pytest.approx(25.5)


def test_missing_point_fails():
    text = log(lambda c, s, t: 0.1).replace("grid 7 0.1 0.1 ", "grid 7 0.1 ")
    with pytest.raises(unstable_post.BenchError):
        unstable_post.figures(text)


def test_garbled_line_fails():
    text = log(lambda c, s, t: 0.1).replace("grid 0 0.1", "grid 0 nan")
    with pytest.raises(unstable_post.BenchError):
        unstable_post.figures(text)


def test_missing_threshold_fails():
    text = log(lambda c, s, t: 0.1).replace("threshold 12 ", "threshold x ")
    with pytest.raises(unstable_post.BenchError):
        unstable_post.figures(text)


def test_group_decks_draw_their_own_seeds():
    header = ".lib x mos_tt_mismatch\n.option seed=3 \n.temp 27\n"
    decks = [unstable_post.group_deck(header, "* cells", g) for g in range(5)]
    seeds = [d.split(".option seed=")[1].split()[0] for d in decks]
    assert seeds == ["30", "31", "32", "33", "34"]


def test_groups_join_into_one_population():
    group = unstable_post.GROUP
    texts = []
    for g in range(unstable_post.CELLS // group):
        lines = [f"threshold {c} {10.0 * g + c}" for c in range(group)]
        flip = -1.0 if g == 2 else 1.0
        lines += [f"grid {c} " + " ".join(str(flip if (c == 0 and k == 8) else 1.0) for k in range(9))
                  for c in range(group)]
        texts.append("\n".join(lines))
    results = unstable_post.figures(unstable_post.population(texts))
    assert results["unstable_pct"] == pytest.approx(2.0)
    assert results["mean_abs_threshold_na"] == pytest.approx(24.5)
