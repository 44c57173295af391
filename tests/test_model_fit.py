"""Known-answer tests of the model bench's cell fit."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_fit  # noqa: E402

# a cell near the tt fit (run L5), every element of the network set
KNOWN = {"g_in": 5e-5, "r_in": 65.0, "c_pi": 23e-15, "c_bc": 7.4e-15, "gm": 0.033,
         "tau_x": 0.7e-12, "g_out": 7e-6, "c_out": 13e-15, "c_s": 6.6e-15, "r_s": 480.0}


def test_fit_recovers_the_network():
    f = np.arange(1, 301) * 0.1e9
    p, err = model_fit.fit_cell(f, model_fit.model_y(f, KNOWN))
    for k, v in KNOWN.items():
        assert p[k] == pytest.approx(v, rel=1e-6), k
    assert max(err.values()) < 1e-9


def test_y_from_s_of_a_known_two_port():
    # a 50 ohm series resistor between 50 ohm ports: S11 = S22 = 1/3, S21 = S12 = 2/3
    s = np.array([[[1 / 3, 2 / 3], [2 / 3, 1 / 3]]])
    y = model_fit.y_from_s(s)[0]
    assert y == pytest.approx(np.array([[0.02, -0.02], [-0.02, 0.02]]))


def test_a_non_passive_fit_fails():
    bad = dict(KNOWN, c_bc=-7.4e-15)
    f = np.arange(1, 301) * 0.1e9
    with pytest.raises(model_fit.FitError):
        model_fit.fit_cell(f, model_fit.model_y(f, bad))


def test_too_few_points_fail():
    f = np.array([1e9, 2e9, 3e9])
    with pytest.raises(model_fit.FitError):
        model_fit.fit_cell(f, model_fit.model_y(f, KNOWN))


def test_a_short_cell_file_fails(tmp_path):
    path = tmp_path / "cell.dat"
    path.write_text("1e9 0.1 0.2\n")
    with pytest.raises(model_fit.FitError):
        model_fit.read_cell_dat(path)


def test_y_from_s_of_a_unilateral_two_port():
    # S = [[0, 0], [2, 0]]: (I - S)(I + S)^-1 = [[1, 0], [-2, 1]]^2 = [[1, 0], [-4, 1]],
    # over 50 ohm: Y21 = -0.08 S, Y12 = 0 (a transpose would swap them)
    s = np.array([[[0, 0], [2, 0]]], complex)
    y = model_fit.y_from_s(s)[0]
    assert y == pytest.approx(np.array([[0.02, 0], [-0.08, 0.02]]))
