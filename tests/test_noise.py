"""Known-answer tests of the noise figure as benches/noise.py computes it."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402
from runner import BenchError  # noqa: E402

K = 1.380649e-23
L6 = 10 ** 0.6  # 6 dB pad: 3.98107


def pad_inoise(loss, temp_k):
    """inoise referred to the source's EMF: the pad's output offers k T (its own
    and the source's noise together), so the source side offers k T L:
    inoise^2 = 4 k T Rs L."""
    return math.sqrt(4 * K * temp_k * 50 * loss)


def test_matched_pad_at_t0():
    # a matched pad of loss L at T between matched ends: F = 1 + (L - 1) T / T0, L at T0
    assert noise.nf_db(pad_inoise(L6, 290.0), 290.0) == pytest.approx(6.0, abs=1e-9)
    assert noise.nf_db(pad_inoise(2.0, 290.0), 290.0) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_matched_pad_hot():
    # 85 C: F = 1 + (3.98107 - 1) * 358.15 / 290 = 4.68162, 6.7039 dB
    assert noise.nf_db(pad_inoise(L6, 358.15), 358.15) == pytest.approx(6.7039, abs=1e-4)


def test_factor_of_two_is_seen():
    # twice the noise power of a 6 dB pad reads as 2L = 9.03 dB, not 6
    nf = noise.nf_db(math.sqrt(2) * pad_inoise(L6, 290.0), 290.0)
    assert nf == pytest.approx(10 * math.log10(2 * L6), abs=1e-9)
    assert nf - 6.0 > 3.0


def test_noiseless_two_port_is_0_db():
    assert noise.nf_db(pad_inoise(1.0, 300.0), 300.0) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("inoise, temp", [(0.0, 290.0), (-1e-9, 290.0), (float("nan"), 290.0),
                                          (1e-9, 0.0), (0.5e-9, 290.0)])
def test_impossible_inputs_fail(inoise, temp):
    # 0.5 nV/rtHz is below a 50 ohm source's own 0.895 nV/rtHz at 290 K
    with pytest.raises(BenchError):
        noise.nf_db(inoise, temp)


def run_pad(tmp_path, temp_c=None, load=None):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = (CASES / "noise_pad.sp").read_text()
    if temp_c is not None:
        text = text.replace(".temp 16.85", f".temp {temp_c}")
    if load is not None:
        text, n = re.subn(r"^rl out 0 50.*$", load, text, flags=re.M)
        assert n == 1
    (tmp_path / "pad.sp").write_text(text)
    p = subprocess.run(["ngspice", "-b", "pad.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=60)
    assert p.returncode == 0, p.stdout + p.stderr
    m = re.search(r"^inoise_10g = (\S+)$", p.stdout, re.M)
    assert m, p.stdout
    return float(m.group(1))


def bench_load():
    """benches/noise.sp's load line, on the pad's output node."""
    lines = [l for l in (ROOT / "benches" / "noise.sp").read_text().splitlines() if l.startswith("rl ")]
    assert len(lines) == 1
    return lines[0].replace("rfout", "out")


def test_ngspice_pad_noiseless_load(tmp_path):
    # NF counts the two-port's noise, not the load's: with the load noiseless
    # (noisy=0) the pad reads its loss at 290 K, and 1 + (L - 1) T/T0 at 85 C
    load = "rl out 0 50 noisy=0"
    assert noise.nf_db(run_pad(tmp_path, load=load), 290.0) == pytest.approx(6.0, abs=1e-3)
    assert noise.nf_db(run_pad(tmp_path, 85, load), 358.15) == pytest.approx(6.7039, abs=1e-3)


def test_ngspice_pad_noisy_load_reads_twice(tmp_path):
    # a 50 ohm load that makes noise adds as much at the output as the pad
    # and source together: 2L, 9.03 dB
    assert noise.nf_db(run_pad(tmp_path, load="rl out 0 50"), 290.0) == pytest.approx(
        10 * math.log10(2 * L6), abs=1e-3)


def test_ngspice_pad_with_the_bench_load(tmp_path):
    assert noise.nf_db(run_pad(tmp_path, load=bench_load()), 290.0) == pytest.approx(6.0, abs=1e-3)
