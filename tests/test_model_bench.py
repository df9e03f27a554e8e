# Model bench: fit, agreement and parsing

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

OWN = [p for p in range(len(model.POINTS)) if p not in model.AGREEMENT]


def known_cells():
    rows = [line.split() for line in (CASES / "model_known.cells").read_text().splitlines()]
    return np.array([float(r[1]) for r in rows]), np.array([float(r[2]) for r in rows])


def synthetic(terms_name):
    """Thresholds of the known cells under a terms file, as the population deck would give them."""
    terms = model.read_terms(CASES / terms_name)
    a, b = known_cells()
    g, mu = np.array(terms["g"]), np.array(terms["mu"])
    return -(np.outer(a, g) + b[:, None] + mu), terms


def agreement_through_icarus(tmp_path, thresholds, a, b, terms_path):
    """Agreement of the model, read through the sequencer, with the thresholds' own outcomes."""
    terms = model.read_terms(terms_path)
    population = {cell: list(thresholds[cell]) for cell in range(len(a))}
    transistor = model.transistor_outcomes(population, terms["lsb"], terms["dead_zone"][0])
    image = model.compile_model(tmp_path)
    cells = tmp_path / "population.cells"
    cells.write_text(model.cells_text(a, b))
    points = model.points_file(tmp_path, "agreement.points", model.AGREEMENT)
    text = model.run_model(image, tmp_path, "agreement",
                           [f"+terms={terms_path}", f"+points={points}", f"+cells={cells}"])
    outcomes, _ = model.model_outcomes(text, len(a))
    return model.agreement(outcomes, transistor)


# fit

def test_fit_recovers_known_terms():
    thresholds, terms = synthetic("model_known.terms")
    a, b = known_cells()
    g, mu, fitted_a, fitted_b = model.fit(thresholds, OWN)
    assert g == pytest.approx(terms["g"], abs=1e-9)
    assert mu == pytest.approx(terms["mu"], abs=1e-6)
    assert fitted_a == pytest.approx(a, abs=1e-6)
    assert fitted_b == pytest.approx(b, abs=1e-6)


def test_fit_keeps_a_given_mu_and_moves_the_population_mean_into_b():
    thresholds, terms = synthetic("model_known.terms")
    a, b = known_cells()
    shifted = thresholds - 15.0
    g, mu, fitted_a, fitted_b = model.fit(shifted, OWN, terms["mu"])
    assert g == pytest.approx(terms["g"], abs=1e-9)
    assert mu == pytest.approx(terms["mu"], abs=1e-9)
    assert fitted_a == pytest.approx(a, abs=1e-6)
    assert fitted_b == pytest.approx(b + 15.0, abs=1e-6)


def test_fit_refuses_a_mu_of_the_wrong_length():
    thresholds, _ = synthetic("model_known.terms")
    with pytest.raises(model.BenchError):
        model.fit(thresholds, OWN, [0.0] * 8)


def test_systematic_is_minus_the_threshold_without_mismatch(tmp_path, monkeypatch):
    grid = model.grid_lines((CASES / "model_population.log").read_text(), 50)
    first = grid[0]
    monkeypatch.setattr(model.unstable, "population",
                        lambda texts: "".join(f"grid {c} " + " ".join(repr(v) for v in first) + "\n"
                                              for c in range(model.unstable.GROUP)))
    monkeypatch.setattr(model, "run_deck", lambda folder, name, text: "")
    assert model.systematic(tmp_path, "", "") == pytest.approx([-v for v in first])


def test_systematic_refuses_cells_that_differ(tmp_path, monkeypatch):
    grid = model.grid_lines((CASES / "model_population.log").read_text(), 50)
    monkeypatch.setattr(model.unstable, "population",
                        lambda texts: "".join(f"grid {c} " + " ".join(repr(v) for v in grid[c]) + "\n"
                                              for c in range(model.unstable.GROUP)))
    monkeypatch.setattr(model, "run_deck", lambda folder, name, text: "")
    with pytest.raises(model.BenchError):
        model.systematic(tmp_path, "", "")


def test_fit_normalises_g_at_typical():
    thresholds = np.loadtxt([" ".join(line.split()[2:]) for line in
                             (CASES / "model_population.log").read_text().splitlines()
                             if line.startswith("grid")])
    g, _, a, b = model.fit(thresholds, OWN)
    assert g[model.TYPICAL] == pytest.approx(1.0)
    assert np.corrcoef(a, b)[0, 1] == pytest.approx(0.0, abs=0.2)


def test_fit_refuses_a_short_population():
    with pytest.raises(model.BenchError):
        model.fit(np.zeros((2, 9)), OWN)


# outcomes

def test_outcome_rule():
    assert model.outcome(81.0, 60.0, 20.0) == 1
    assert model.outcome(-81.0, 60.0, 20.0) == 0
    assert model.outcome(80.0, 60.0, 20.0) == 2
    assert model.outcome(-79.0, 60.0, 20.0) == 2


def test_agreement_counts_cells_agreeing_at_both_points():
    transistor = {0: [1, 1], 1: [0, 2], 2: [0, 0], 3: [1, 0]}
    model_side = {0: [1, 1], 1: [0, 0], 2: [0, 0], 3: [1, 0]}
    assert model.agreement(model_side, transistor) == pytest.approx(75.0)


# agreement through the model and the sequencer

def test_fitted_terms_agree_on_the_population(tmp_path):
    grid = model.grid_lines((CASES / "model_population.log").read_text(), 50)
    thresholds = np.array([grid[cell] for cell in range(50)])
    _, _, a, b = model.fit(thresholds, OWN)
    fitted = agreement_through_icarus(tmp_path, thresholds, a, b, CASES / "model_population.terms")
    flat = agreement_through_icarus(tmp_path, thresholds, a, b, CASES / "model_flat_g.terms")
    assert fitted >= 95.0
    assert flat < fitted


def test_flat_mu_agrees_less(tmp_path):
    thresholds, _ = synthetic("model_drift.terms")
    a, b = known_cells()
    exact = agreement_through_icarus(tmp_path, thresholds, a, b, CASES / "model_drift.terms")
    flat_terms = tmp_path / "flat_mu.terms"
    flat_terms.write_text("\n".join(
        "mu" + " 0.0" * 9 if line.startswith("mu ") else line
        for line in (CASES / "model_drift.terms").read_text().splitlines()) + "\n")
    flat = agreement_through_icarus(tmp_path, thresholds, a, b, flat_terms)
    assert exact == pytest.approx(100.0)
    assert flat < exact


# parsing

def keys_text(macros=1, points=2):
    lines = []
    for macro in range(macros):
        lines.append(f"typical {macro} 00000000000000ff")
        for point in range(points):
            lines.append(f"key {macro} {point} 000000000000000f 00000000000000f0 1737.000")
    return "\n".join(lines) + "\n"


def test_keys_parse():
    typical, keys, times = model.parse_keys(keys_text(2, 2), 2, 2)
    assert typical[1] == 0xFF
    assert keys[(1, 1)] == (0x0F, 0xF0)
    assert times == [1737.0] * 4


def test_missing_key_line_fails():
    text = keys_text(1, 2).replace("key 0 1 000000000000000f 00000000000000f0 1737.000\n", "")
    with pytest.raises(model.BenchError):
        model.parse_keys(text, 1, 2)


def test_unparsed_key_line_fails():
    text = keys_text(1, 2).replace("1737.000", "nan")
    with pytest.raises(model.BenchError):
        model.parse_keys(text, 1, 2)


def test_failed_key_fails():
    text = keys_text(1, 1) + "failed 0 1 1\n"
    with pytest.raises(model.BenchError):
        model.parse_keys(text, 1, 2)


def test_missing_echoed_figure_fails():
    with pytest.raises(model.BenchError):
        model.echoed("dead_zone_na = 20\n", ("dead_zone_na", "read_ns"), "deadzone")


def test_twice_echoed_figure_fails():
    with pytest.raises(model.BenchError):
        model.echoed("noise_na = 6.8\nnoise_na = 7\n", ("noise_na",), "model_noise")


def test_garbled_grid_fails():
    text = (CASES / "model_population.log").read_text().replace("grid 3 ", "grid 3 nan ", 1)
    with pytest.raises(model.BenchError):
        model.grid_lines(text, 50)


def test_short_terms_fail(tmp_path):
    path = tmp_path / "short.terms"
    path.write_text((CASES / "model_known.terms").read_text().replace("g 1.18 ", "g "))
    with pytest.raises(model.BenchError):
        model.read_terms(path)


def test_crashed_model_run_fails(tmp_path):
    broken = tmp_path / "broken.vvp"
    broken.write_text("not an image\n")
    with pytest.raises(model.BenchError):
        model.run_model(broken, tmp_path, "broken", [])


def test_kept_error_counts_a_wrong_kept_bit():
    masked = ~0b1111 & ((1 << 64) - 1)
    typical = {0: 0b1111, 1: 0b0000}
    keys = {(macro, p): (typical[macro], masked) for macro in range(2) for p in range(9)}
    keys[(0, 7)] = (0b0111, masked)
    figures = model.key_figures(typical, keys, 2)
    assert figures["kept_error_pct"] == pytest.approx(12.5)
    assert figures["masked_pct"] == pytest.approx(100.0 * 60 / 64)


# draws of the instances

def test_drawn_sites_are_independent_of_consecutive_seeds(tmp_path):
    terms = tmp_path / "draws.terms"
    terms.write_text("g" + " 1.0" * 9 + "\nmu" + " 0.0" * 9 + "\nlsb" + " 60.0" * 9 + "\n"
                     "dead_zone 20.0\nsigma_a 300.0\nsigma_b 1.0\nnoise 0.0\nwake_ns 40.0\nread_ns 43.0\n")
    image = model.compile_model(tmp_path)
    points = model.points_file(tmp_path, "typical.points", [model.TYPICAL])
    macros = 400
    text = model.run_model(image, tmp_path, "draws", [f"+terms={terms}", f"+points={points}",
                                                     f"+macros={macros}", "+seed=2001"])
    typical, _, _ = model.parse_keys(text, macros, 1)
    signs = np.array([[typical[m] >> site & 1 for site in range(model.SITES)] for m in range(macros)])

    # Each site's share of ones stays within 4 sigma of a fair coin over 400 instances
    ones = signs.mean(axis=0) * 100.0
    assert ones.min() > 40.0 and ones.max() < 60.0, ones
