"""Known-answer tests of the start-up bench's figures (benches/startup.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import startup  # noqa: E402
from runner import BenchError  # noqa: E402

DT = 2e-9
I_F = 10e-3
TAU = 0.2e-6


def run_data(code=16, vcc_first=True, icells=None, tstop=5e-6, vdd=1.2, vddh=3.3):
    """A start-up run in startup.dat's columns (time, icells, v(vddh), v(vcc),
    code4..code0, half, the seven switch inputs sw4..sw0, swh, swf, low is on)
    that ends at `code`: VDDH ramps 0.5..1.5 us (VCC first) or VCC ramps
    3.2..4.2 us after VDDH (vf case); the switches follow the bits, swf follows
    VCC (on once VCC is past half its value, held off by VDDH before)."""
    t = np.arange(0, tstop + DT / 2, DT)
    vh = np.clip((t - 0.5e-6) / 1e-6, 0, 1) * vddh
    vc = np.full_like(t, vdd) if vcc_first else np.clip((t - 3.2e-6) / 1e-6, 0, 1) * vdd
    d = np.zeros((len(t), 17))
    d[:, 0], d[:, 2], d[:, 3] = t, vh, vc
    d[:, 1] = I_F if icells is None else icells(t)
    for k, bit in enumerate((4, 3, 2, 1, 0)):
        on = (code >> bit) & 1
        d[:, 4 + k] = on * vc
        d[:, 10 + k] = 0.0 if on else vh
    d[:, 9] = 0.0   # half off
    d[:, 15] = vh   # its switch off
    d[:, 16] = np.where(vc > vdd / 2, 0.0, vh)   # swf: the fixed cell's switch
    return d


def exp_settle(amp, ramp_end=startup.VDDH_RAMP_END):
    """I_F (1 + amp exp(-(t - ramp_end)/tau)) after ramp_end, zero before."""
    def f(t):
        x = np.maximum(t - ramp_end, 0)
        return np.where(t < ramp_end, 0.0, I_F * (1 + amp * np.exp(-x / TAU)))
    return f


@pytest.mark.parametrize("amp", [-0.5, 0.5])
def test_settle_of_a_known_exponential(amp):
    # |i - final| > 1 % of final while 0.5 exp(-x/tau) > 0.01: x < tau ln 50
    # = 0.2 us * 3.91202 = 0.782405 us; the last sample outside lies within one
    # 2 ns step before that. From below and from above alike. (final: the
    # mean of the last 0.5 us, where the exponential is at most 1.5e-7 of I_F.)
    fig = startup.figures_from_data(run_data(icells=exp_settle(amp)), I_F)
    hand = 0.2 * math.log(50)
    assert hand - 0.002 - 1e-9 <= fig["settle_us"] <= hand
    assert fig["i_final_ma"] == pytest.approx(10.0, rel=1e-6)
    assert fig["live_err_pct"] == pytest.approx(0.0, abs=1e-4)
    assert fig["code_moves"] == 0 and fig["switch_faults_final"] == 0 and fig["code_end"] == 16


@pytest.mark.parametrize("late_first", [False, True])
def test_settle_takes_the_last_excursion(late_first):
    # two excursions (5 % and 2 %) after the ramp, at 2.0 and 3.0 us, in either size
    # order: settle is the later one, 3.0 - 1.5 = 1.5 us. One before the ramp's
    # end (1.0 us) does not count.
    big, small = 0.05, 0.02
    def f(t):
        i = np.full_like(t, I_F)
        at = lambda x: np.abs(t - x) < DT / 4  # noqa: E731
        i[at(1.0e-6)] *= 1.5
        i[at(2.0e-6)] *= 1 + (big if not late_first else small)
        i[at(3.0e-6)] *= 1 - (small if not late_first else big)
        return i
    fig = startup.figures_from_data(run_data(icells=f), I_F)
    assert fig["settle_us"] == pytest.approx(1.5, abs=1e-9)


def test_settled_before_the_ramp_end_is_zero():
    assert startup.figures_from_data(run_data(), I_F)["settle_us"] == 0.0


@pytest.mark.parametrize("live", [I_F * 1.011, I_F * 0.989])
def test_wrong_final_current_prints_fail_us(live):
    fig = startup.figures_from_data(run_data(), live)
    assert fig["settle_us"] == startup.FAIL_US
    assert fig["live_err_pct"] == pytest.approx(abs(I_F - live) / live * 100)


def test_live_within_one_percent_passes():
    assert startup.figures_from_data(run_data(), I_F * 1.009)["settle_us"] == 0.0


def test_switch_disagreeing_with_its_bit_fails():
    d = run_data(code=16)
    d[-5:, 11] = 0.0  # sw3 on at the end while code3 is low
    fig = startup.figures_from_data(d, I_F)
    assert fig["switch_faults_final"] == 1
    assert fig["settle_us"] == startup.FAIL_US


def test_wrong_code_and_half_fail():
    fig = startup.figures_from_data(run_data(code=15), I_F, code_want=16)
    assert fig["code_end"] == 15 and fig["settle_us"] == startup.FAIL_US
    d = run_data(code=16)
    d[:, 9] = d[:, 3]  # half on
    d[:, 15] = 0.0
    assert startup.figures_from_data(d, I_F)["switch_faults_final"] == 1


@pytest.mark.parametrize("code", [0, 9, 22, 31])
def test_code_read_from_the_bits(code):
    fig = startup.figures_from_data(run_data(code=code), I_F, code_want=code)
    assert fig["code_end"] == code and fig["switch_faults_final"] == 0


def test_code_moves_counted_only_once_the_rail_is_good():
    # sw2 toggles off and back twice after VDDH passed 1.2 V (4 changes), and
    # sw1 once before (at 0.6 us, VDDH 0.33 V): 4 moves
    d = run_data(code=16)
    t = d[:, 0]
    for a, b in ((2.0e-6, 2.2e-6), (2.6e-6, 2.8e-6)):
        sel = (t >= a) & (t < b)
        d[sel, 12] = 0.0
    sel = (t >= 0.6e-6) & (t < 0.7e-6)
    d[sel, 13] = 0.0
    assert startup.figures_from_data(d, I_F)["code_moves"] == 4


def test_only_the_fixed_cell_switch_moving_counts():
    # swf (column 16) goes off and back on once after VDDH passed 1.2 V, every
    # other switch still: 2 moves; the current stays put, so only code_moves shows it
    d = run_data(code=16)
    t = d[:, 0]
    sel = (t >= 2.0e-6) & (t < 2.4e-6)
    d[sel, 16] = d[sel, 2]
    fig = startup.figures_from_data(d, I_F)
    assert fig["code_moves"] == 2
    assert fig["switch_faults_final"] == 0 and fig["settle_us"] == 0.0


def test_fixed_cell_switch_before_the_rail_is_good_is_no_move():
    # swf high while VDDH is below 1.2 V (0.5..0.9 us, VDDH up to 1.32 V at
    # 0.9 us: it falls at 0.86 us, VDDH 1.19 V) counts nothing
    d = run_data(code=16)
    t = d[:, 0]
    sel = t < 0.86e-6
    d[sel, 16] = d[sel, 2]
    assert startup.figures_from_data(d, I_F)["code_moves"] == 0


def test_fixed_cell_switch_moving_in_the_vddh_first_case():
    # vf case: swf is counted once VCC has passed 95 % (4.15 us): a toggle
    # at 5..5.2 us counts 2; one at 3.5..3.6 us (VCC 0.48 V) counts nothing
    d = run_data(vcc_first=False, tstop=7.7e-6)
    t = d[:, 0]
    sel = (t >= 3.5e-6) & (t < 3.6e-6)
    d[sel, 16] = 0.0 if d[sel, 16].max() > 0 else d[sel, 2]
    assert startup.figures_from_data(d, I_F, vcc_first=False)["code_moves"] == 0
    sel = (t >= 5.0e-6) & (t < 5.2e-6)
    d[sel, 16] = d[sel, 2]
    assert startup.figures_from_data(d, I_F, vcc_first=False)["code_moves"] == 2


def test_fixed_cell_switch_off_at_the_end_fails():
    d = run_data(code=16)
    d[-5:, 16] = d[-5:, 2]
    fig = startup.figures_from_data(d, I_F)
    assert fig["switch_faults_final"] == 1 and fig["settle_us"] == startup.FAIL_US


def test_vddh_first_case():
    # the settle time runs from the end of VCC's ramp (4.2 us); the
    # exponential of test_settle_of_a_known_exponential gives 0.782 us again
    d = run_data(vcc_first=False, tstop=7.7e-6, icells=exp_settle(0.5, startup.VCC_RAMP_END))
    fig = startup.figures_from_data(d, I_F, vcc_first=False)
    assert 0.7804 - 1e-9 <= fig["settle_us"] <= 0.782405
    assert fig["code_end"] == 16 and fig["code_moves"] == 0


def test_rails_never_up_fail():
    with pytest.raises(BenchError):
        startup.figures_from_data(run_data(vddh=1.0), I_F)


def test_non_finite_data_fail():
    d = run_data()
    d[700, 1] = np.nan
    with pytest.raises(BenchError):
        startup.figures_from_data(d, I_F)


def test_zero_current_fails():
    with pytest.raises(BenchError):
        startup.figures_from_data(run_data(icells=lambda t: 0 * t), I_F)


def write_dat(path, d):
    names = "time icells v(vddh) v(vcc) " + " ".join(f"c{k}" for k in range(13))
    np.savetxt(path, d, header=names, comments="")


def test_file_round_trip(tmp_path):
    write_dat(tmp_path / "s.dat", run_data(icells=exp_settle(0.5)))
    fig = startup.figures(tmp_path / "s.dat", I_F)
    assert fig["settle_us"] == pytest.approx(0.2 * math.log(50), abs=0.0021)


def test_bad_files_fail(tmp_path):
    with pytest.raises(BenchError):
        startup.figures(tmp_path / "absent.dat", I_F)
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(BenchError):
        startup.figures(tmp_path / "empty.dat", I_F)
    (tmp_path / "head.dat").write_text("time icells\n")
    with pytest.raises(BenchError):
        startup.figures(tmp_path / "head.dat", I_F)
    d = run_data()
    write_dat(tmp_path / "cols.dat", d[:, :16])
    with pytest.raises(BenchError):
        startup.figures(tmp_path / "cols.dat", I_F)
    write_dat(tmp_path / "short.dat", d[:50])
    with pytest.raises(BenchError):
        startup.figures(tmp_path / "short.dat", I_F)
    write_dat(tmp_path / "text.dat", d)
    lines = (tmp_path / "text.dat").read_text().splitlines()
    lines[300] = lines[300].replace(lines[300].split()[1], "1.0e-2x", 1)
    (tmp_path / "text.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        startup.figures(tmp_path / "text.dat", I_F)


def test_case_names():
    assert startup.case_name("settle_us", "_f0") == "settle_f0_us"
    assert startup.case_name("code_moves", "_vf") == "code_moves_vf"
    assert startup.case_name("i_final_ma", "") == "i_final_ma"
