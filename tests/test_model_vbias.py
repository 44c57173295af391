"""The model's vbias path: r_vbias + s l_vbias fitted to the replica node's
impedance (benches/model.py vbias_fit()), its plausibility, and the card's
parameters in model/devra.va."""

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from runner import BenchError  # noqa: E402


def points(r, l, extra=None):
    """An exact R + sL node at the bench's three frequencies."""
    z = {k: complex(r, 2 * math.pi * f * l) for k, f in model.ZVB_POINTS}
    return z | (extra or {})


def case(name):
    d = json.loads((CASES / name).read_text())
    return {k: complex(*v) for k, v in d["zvb_ohm"].items()}


def test_points_are_the_decks():
    # the three points that benches/model_bias.sp prints, and none else
    deck = (ROOT / "benches" / "model_bias.sp").read_text()
    for k, f in model.ZVB_POINTS:
        assert f'echo "zvb_{k}_re_ohm = $&x"' in deck and f'echo "zvb_{k}_im_ohm = $&x"' in deck
    assert [f for _, f in model.ZVB_POINTS] == [1e5, 20e6, 200e6]
    assert "ac lin 1 100k 100k" in deck and "ac lin 1 20meg 20meg" in deck and "ac lin 1 200meg 200meg" in deck


def test_buffered_node():
    # the buffered replica (R31): well under 1 ohm, an emitter follower's inductance
    v = model.vbias_fit(points(0.12, 1.0e-9))
    # R is |Z(100 kHz)|: 0.12 ohm and 0.63 milliohm of reactance
    assert v["r"] == pytest.approx(abs(complex(0.12, 2 * math.pi * 1e5 * 1.0e-9)))
    assert v["l"] == pytest.approx(1.0e-9) and v["l_fit"] == pytest.approx(1.0e-9)
    assert v["err_ohm"] == pytest.approx(0.0, abs=1e-5)


def test_l_is_the_least_squares_fit_of_20_and_200_mhz():
    w2, w3 = 2 * math.pi * 20e6, 2 * math.pi * 200e6
    z = points(0.3, 0.0) | {"20m": complex(0.3, 0.2), "200m": complex(0.5, 1.3)}
    v = model.vbias_fit(z)
    assert v["l"] == pytest.approx((w2 * 0.2 + w3 * 1.3) / (w2 ** 2 + w3 ** 2))
    assert v["err_ohm"] == pytest.approx(max(abs(complex(0.3, w * v["l"]) - z[k])
                                             for k, w in (("20m", w2), ("200m", w3))))


def test_diode_replica_of_the_current_design():
    # the transistors at tt (run CE2): 32 ohm, a little capacitive from 1 to 100 MHz:
    # resistive, L = 0, and the fit's error is the fall of R to 200 MHz
    z = case("zvb_diode_tt.json")
    v = model.vbias_fit(z)
    assert v["r"] == pytest.approx(z["100k"].real)
    assert 20 < v["r"] < 39
    assert v["l_fit"] < 0 and v["l"] == 0.0
    assert v["err_ohm"] == pytest.approx(max(abs(v["r"] - x) for x in z.values()))


@pytest.mark.parametrize("r", [-1.5, -20.0, 1001.0, float("nan"), float("inf")])
def test_impossible_resistance_fails(r):
    with pytest.raises(BenchError):
        model.vbias_fit(points(r, 1e-9))


def test_zero_node_fails():
    # no resistance and no reactance at 100 kHz: nothing was measured
    z = points(0.2, 1e-9) | {"100k": complex(0.0, 0.0)}
    with pytest.raises(BenchError):
        model.vbias_fit(z)


def test_buffered_node_a_little_negative_takes_its_magnitude():
    # the drawn core at ss_hot (run MD1): Re Z(100 kHz) -0.133 ohm; the model
    # takes |Z(100 kHz)|, a positive series R, never a negative one
    z = points(0.2, 1e-9) | {"100k": complex(-0.133, 0.05)}
    v = model.vbias_fit(z)
    assert v["r"] == pytest.approx(abs(complex(-0.133, 0.05)))
    assert v["r"] > 0


def test_resistance_bounds_accept():
    for r in (1e-3, 0.1, 0.9, 20.0, 39.0, 999.0):
        x = 2 * math.pi * 1e5 * 0.5e-9
        assert model.vbias_fit(points(r, 0.5e-9))["r"] == pytest.approx(abs(complex(r, x)))


def test_impossible_inductance_fails():
    with pytest.raises(BenchError):
        model.vbias_fit(points(0.2, 2e-6))


def test_capacitive_node_fails():
    # a node 10 ohm with -3 ohm of reactance at 20 MHz is no R + sL
    with pytest.raises(BenchError, match="capacitive"):
        model.vbias_fit(points(10.0, 0.0) | {"20m": complex(10.0, -3.0)})


@pytest.mark.parametrize("gap", ["100k", "20m", "200m"])
def test_missing_point_fails(gap):
    z = points(0.2, 1e-9)
    del z[gap]
    with pytest.raises(BenchError):
        model.vbias_fit(z)


def test_nan_point_fails():
    with pytest.raises(BenchError):
        model.vbias_fit(points(0.2, 1e-9) | {"200m": complex(float("nan"), 1.0)})


def test_the_va_declares_the_vbias_path():
    names = model.va_parameters()
    assert "r_vbias" in names and "l_vbias" in names
    va = (ROOT / "model" / "devra.va").read_text()
    assert "V(zvb) <+ r_vbias*I(zvb) + ddt(l_vbias*I(zvb));" in va
    assert "V(vb, vss)/r_vbias" not in va
