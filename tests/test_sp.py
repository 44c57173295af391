"""Known-answer tests of the sp bench's measurement code (benches/sp.py)."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import sp  # noqa: E402
from runner import BenchError  # noqa: E402

# the network of tests/cases/ts_*.s2p, rows S11 S21 S12 S22
NET = {1e9: [0.1 + 0.2j, 3.0 - 1.0j, 0.01 + 0j, -0.2 + 0.1j],
       2e9: [0.3 - 0.1j, -2.0 + 2.0j, 0.02j, 0.05 + 0j]}
F = np.arange(1, 601) * 1e8  # the bench's sweep: 0.1 to 60 GHz in 0.1 GHz steps
W = 2 * np.pi * F


def two_port(s11, s21, s12, s22, freq=F):
    n = len(freq)
    s = np.empty((n, 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0] = np.broadcast_to(s11, n), np.broadcast_to(s21, n)
    s[:, 0, 1], s[:, 1, 1] = np.broadcast_to(s12, n), np.broadcast_to(s22, n)
    return s


def db_to_mag(db):
    return 10 ** (np.asarray(db) / 20)


# ---------------------------------------------------------------- Touchstone reading
@pytest.mark.parametrize("case", ["ts_ri_ghz.s2p", "ts_ma_mhz.s2p", "ts_db_khz.s2p", "ts_defaults.s2p"])
def test_read_formats_and_units(case):
    freq, s = sp.read_touchstone(CASES / case)
    assert freq == pytest.approx([1e9, 2e9], rel=1e-12)
    for k, f in enumerate(freq):
        s11, s21, s12, s22 = NET[round(f, -6)]
        assert s[k, 0, 0] == pytest.approx(s11, abs=1e-9)
        assert s[k, 1, 0] == pytest.approx(s21, abs=1e-9)  # row's 2nd pair is S21
        assert s[k, 0, 1] == pytest.approx(s12, abs=1e-9)  # and the 3rd S12
        assert s[k, 1, 1] == pytest.approx(s22, abs=1e-9)


def test_read_swapped_s12_s21_is_seen(tmp_path):
    # the same rows with S21 and S12 exchanged must not read as the same network
    text = (CASES / "ts_ri_ghz.s2p").read_text().splitlines()
    out = []
    for line in text:
        w = line.split()
        if w and w[0][0].isdigit():
            w = w[:3] + w[5:7] + w[3:5] + w[7:]
            line = " ".join(w)
        out.append(line)
    swapped = tmp_path / "swapped.s2p"
    swapped.write_text("\n".join(out) + "\n")
    _, s = sp.read_touchstone(CASES / "ts_ri_ghz.s2p")
    _, t = sp.read_touchstone(swapped)
    assert t[:, 1, 0] == pytest.approx(s[:, 0, 1])
    assert abs(s[0, 1, 0]) == pytest.approx(math.sqrt(10))  # 10 dB forward
    assert abs(t[0, 1, 0]) == pytest.approx(0.01)            # -40 dB when swapped


@pytest.mark.parametrize("case", ["ts_no_data.s2p", "ts_truncated.s2p", "ts_nonnumeric.s2p", "ts_r75.s2p",
                                  "ts_y.s2p", "ts_freq_falls.s2p", "ts_data_first.s2p"])
def test_read_bad_files_fail(case):
    with pytest.raises(BenchError):
        sp.read_touchstone(CASES / case)


def test_read_empty_and_missing_files_fail(tmp_path):
    empty = tmp_path / "empty.s2p"
    empty.write_text("")
    with pytest.raises(BenchError):
        sp.read_touchstone(empty)
    with pytest.raises(BenchError):
        sp.read_touchstone(tmp_path / "absent.s2p")


def test_truncated_at_a_row_end_fails_the_figures(tmp_path):
    # a file cut at a row's end reads, but no longer covers 0.1 to 60 GHz
    rows = [[f] + [x for z in (0.1, 3.0, 0.01, 0.1) for x in (z, 0.0)] for f in F[:300]]
    path = tmp_path / "half.s2p"
    path.write_text("# HZ S RI R 50\n" + "\n".join(" ".join(f"{x:.9e}" for x in r) for r in rows) + "\n")
    freq, s = sp.read_touchstone(path)
    assert freq[-1] == pytest.approx(30e9)
    with pytest.raises(BenchError):
        sp.figures_from(freq, s)


# ---------------------------------------------------------------- wrdata to Touchstone
def wrdata(path, freq, s):
    cols = [freq]
    for i, j in ((0, 0), (1, 0), (0, 1), (1, 1)):  # S_1_1 S_2_1 S_1_2 S_2_2
        cols += [s[:, i, j].real, s[:, i, j].imag]
    np.savetxt(path, np.column_stack(cols), fmt="%.10e")


def test_wrdata_round_trip(tmp_path):
    s = two_port(0.2 - 0.1j, 3.0 * np.exp(-1j * W * 27e-12), 0.01j, -0.05 + 0.02j)
    wrdata(tmp_path / "sp.dat", F, s)
    sp.touchstone_from_wrdata(tmp_path / "sp.dat", tmp_path / "x.s2p", "round trip")
    freq, t = sp.read_touchstone(tmp_path / "x.s2p")
    assert freq == pytest.approx(F, rel=1e-9)
    assert np.max(np.abs(t - s)) < 1e-8
    assert (tmp_path / "x.s2p").read_text().splitlines()[0] == "! round trip"


def test_wrdata_bad_inputs_fail(tmp_path):
    with pytest.raises(BenchError):  # no file
        sp.touchstone_from_wrdata(tmp_path / "none.dat", tmp_path / "x.s2p", "t")
    with pytest.raises(BenchError):  # a text line
        sp.touchstone_from_wrdata(CASES / "wrdata_garbled.dat", tmp_path / "x.s2p", "t")
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(BenchError):
        sp.touchstone_from_wrdata(empty, tmp_path / "x.s2p", "t")
    s = two_port(0.1, 3.0, 0.01, 0.1)
    wrdata(tmp_path / "short.dat", F[:50], s[:50])  # 50 rows, 100 wanted
    with pytest.raises(BenchError):
        sp.touchstone_from_wrdata(tmp_path / "short.dat", tmp_path / "x.s2p", "t")
    wrdata(tmp_path / "ok.dat", F, s)
    d = np.loadtxt(tmp_path / "ok.dat")
    np.savetxt(tmp_path / "eight.dat", d[:, :8])  # a column short
    with pytest.raises(BenchError):
        sp.touchstone_from_wrdata(tmp_path / "eight.dat", tmp_path / "x.s2p", "t")
    d[5, 3] = np.nan
    np.savetxt(tmp_path / "nan.dat", d)
    with pytest.raises(BenchError):
        sp.touchstone_from_wrdata(tmp_path / "nan.dat", tmp_path / "x.s2p", "t")


# ---------------------------------------------------------------- S-parameter figures
def test_matched_attenuator():
    # 6 dB pad, |S11| = |S22| = e = 0.01: mu = (1 - e^2) / (e (1 - e^2 + a^2) + a^2)
    # with a = 10^(-6/20) = 0.501187: 0.9999 / (0.01 * 1.251089 + 0.251189) = 3.79181
    a, e = db_to_mag(-6), 0.01
    fig = sp.figures_from(F, two_port(e, a, a, e))
    assert fig["s21_1g_db"] == pytest.approx(-6, abs=1e-9)
    assert fig["s21_10g_db"] == pytest.approx(-6, abs=1e-9)
    assert fig["flat_pm_db"] == pytest.approx(0, abs=1e-9)
    assert fig["s11_max_db"] == pytest.approx(-40, abs=1e-9)
    assert fig["s22_max_db"] == pytest.approx(-40, abs=1e-9)
    assert fig["mu_min"] == pytest.approx(3.79181, abs=1e-5)


def test_unilateral_amplifier_mu_is_one_over_s22():
    # S12 = 0: mu = (1 - |S11|^2) / (|S22| (1 - |S11|^2)) = 1/|S22| = 2; the
    # source-side mu' would be 1/|S11| = 4, so exchanged ports are seen
    fig = sp.figures_from(F, two_port(0.25, math.sqrt(10), 0.0, 0.5))
    assert fig["mu_min"] == pytest.approx(2.0, rel=1e-12)
    assert fig["s21_1g_db"] == pytest.approx(10.0, abs=1e-9)
    assert fig["s11_max_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-9)
    assert fig["s22_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-9)
    swapped = sp.figures_from(F, two_port(0.5, math.sqrt(10), 0.0, 0.25))
    assert swapped["mu_min"] == pytest.approx(4.0, rel=1e-12)


def test_nearly_unilateral_amplifier_mu():
    # S11 0.25, S21 3.16228, S12 0.001, S22 0.5: delta = 0.125 - 0.00316228 =
    # 0.12183772; mu = 0.9375 / ((0.5 - 0.25 * 0.12183772) + 0.00316228)
    # = 0.9375 / 0.47270285 = 1.983276
    fig = sp.figures_from(F, two_port(0.25, math.sqrt(10), 0.001, 0.5))
    assert fig["mu_min"] == pytest.approx(1.983276, abs=2e-6)


@pytest.mark.parametrize("slope", [-0.2, 0.2])
def test_flatness_of_a_known_slope(slope):
    # S21 = 12 - 0.2 f/GHz dB (or 5 + 0.2 f/GHz): +-0.2 * 17/2 = +-1.7 dB over
    # 1..18 GHz, +-1.9 over 1..20; both band edges inside (an open edge would
    # give 1.69); S21 at 1 and 10 GHz and the peak follow the slope's sign
    g = (12 if slope < 0 else 5) + slope * F / 1e9
    fig = sp.figures_from(F, two_port(0.1, db_to_mag(g), 0.01, 0.1))
    assert fig["flat_pm_db"] == pytest.approx(1.7, abs=1e-9)
    assert fig["flat20_pm_db"] == pytest.approx(1.9, abs=1e-9)
    assert fig["s21_1g_db"] == pytest.approx(g[9], abs=1e-9)
    assert fig["s21_10g_db"] == pytest.approx(g[99], abs=1e-9)
    assert fig["s21_peak_ghz"] == pytest.approx(1.0 if slope < 0 else 20.0)


def test_flatness_band_edges():
    # a +5 dB spike at 0.9 GHz is outside both bands; a -5 dB dip at 18.1 GHz
    # is outside 1..18 but inside 1..20: flat stays 1.7, flat20 becomes
    # (11.8 - (12 - 3.62 - 5)) / 2 = 4.21
    g = 12 - 0.2 * F / 1e9
    g[8] += 5
    g[180] -= 5
    assert F[8] == pytest.approx(0.9e9) and F[180] == pytest.approx(18.1e9)
    fig = sp.figures_from(F, two_port(0.1, db_to_mag(g), 0.01, 0.1))
    assert fig["flat_pm_db"] == pytest.approx(1.7, abs=1e-9)
    assert fig["flat20_pm_db"] == pytest.approx(4.21, abs=1e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_worst_return_loss_and_mu_in_both_orders(rising):
    # |S11| and |S22| from 0.1 to 0.3 over the sweep, rising or falling; the
    # worst in 1..18 GHz is at 18 GHz (rising) or at 1 GHz (falling). Spikes
    # to 0.9 at 0.5 and 30 GHz lie outside that band. mu = 1/|S22|: its least
    # over 0.1..60 GHz is 1/0.3 at whichever end |S22| is 0.3.
    x = (F - F[0]) / (F[-1] - F[0])
    m = 0.1 + 0.2 * (x if rising else 1 - x)
    s11 = m.copy()
    s11[4] = s11[299] = 0.9
    fig = sp.figures_from(F, two_port(s11, 3.0, 0.0, m))
    worst = m[179] if rising else m[9]
    assert fig["s11_max_db"] == pytest.approx(20 * math.log10(worst), abs=1e-9)
    assert fig["s22_max_db"] == pytest.approx(20 * math.log10(worst), abs=1e-9)
    assert fig["mu_min"] == pytest.approx(1 / 0.3, rel=1e-9)


def test_mu_outside_its_band_is_not_counted():
    # points at 0.05 and 61 GHz with mu = 1/0.9 do not count; mu is 2 elsewhere
    freq = np.concatenate([[0.05e9], F, [61e9]])
    s22 = np.full(len(freq), 0.5)
    s22[0] = s22[-1] = 0.9
    fig = sp.figures_from(freq, two_port(0.1, 3.0, 0.0, s22, freq))
    assert fig["mu_min"] == pytest.approx(2.0, rel=1e-12)


def test_short_sweep_fails():
    with pytest.raises(BenchError):
        sp.figures_from(F[:400], two_port(0.1, 3.0, 0.0, 0.1, F[:400]))
    with pytest.raises(BenchError):
        sp.figures_from(F[5:], two_port(0.1, 3.0, 0.0, 0.1, F[5:]))


# ---------------------------------------------------------------- group delay
def test_group_delay_of_a_pure_delay():
    # S21 = 0.5 exp(-j w 27 ps): 27 ps everywhere, no ripple
    g = sp.group_delay_figures(F, two_port(0.1, 0.5 * np.exp(-1j * W * 27e-12), 0.0, 0.1))
    for k in ("gd_1g_ps", "gd_mid_ps", "gd_min_ps", "gd_max_ps"):
        assert g[k] == pytest.approx(27.0, abs=1e-6)
    assert g["gd_ripple_ps"] == pytest.approx(0.0, abs=1e-6)


def test_group_delay_unwraps():
    # 1 ns: the phase turns 36 degrees per 0.1 GHz step and wraps 60 times
    g = sp.group_delay_figures(F, two_port(0.1, -2.0 * np.exp(-1j * W * 1e-9), 0.0, 0.1))
    assert g["gd_min_ps"] == pytest.approx(1000.0, abs=1e-6)
    assert g["gd_max_ps"] == pytest.approx(1000.0, abs=1e-6)


def test_group_delay_of_a_single_pole():
    # 1/(1 + j f/fp), fp = 10 GHz: gd = (1/(2 pi fp)) / (1 + (f/fp)^2):
    # 15.9155 ps / 1.01 = 15.7579 ps at 1 GHz, 7.9577 at 10 GHz, 15.9155 / 4.24
    # = 3.7537 at 18 GHz. The central difference's error, about
    # (2 pi df)^2 / 6 times the third derivative of the phase, is under 0.001 ps here.
    tau = 1 / (2 * np.pi * 10e9) * 1e12
    g = sp.group_delay_figures(F, two_port(0.1, 3.0 / (1 + 1j * F / 10e9), 0.0, 0.1))
    assert g["gd_1g_ps"] == pytest.approx(tau / 1.01, abs=1e-3)
    assert g["gd_mid_ps"] == pytest.approx(tau / 2, abs=1e-3)
    assert g["gd_max_ps"] == pytest.approx(tau / 1.01, abs=1e-3)   # at 1 GHz
    assert g["gd_min_ps"] == pytest.approx(tau / 4.24, abs=1e-3)   # at 18 GHz
    assert g["gd_ripple_ps"] == pytest.approx(tau / 1.01 - tau / 4.24, abs=2e-3)


@pytest.mark.parametrize("b", [0.5e-22, -0.5e-22])
def test_group_delay_worst_in_both_orders(b):
    # phase -(w tau0 + b w^2): gd = tau0 + 2 b w, a straight line; the central
    # difference is exact for it. Rising (b > 0): least at 1 GHz, most at
    # 18 GHz; falling: the other way round. A phase bump at 0.5 GHz and one at
    # 19 GHz lie outside 1..18 GHz and change nothing.
    tau0 = 40e-12
    phase = -(W * tau0 + b * W ** 2)
    for f0 in (0.5e9, 19e9):
        phase = phase + 0.3 * np.exp(-(((F - f0) / 0.05e9) ** 2))
    g = sp.group_delay_figures(F, two_port(0.1, 3.0 * np.exp(1j * phase), 0.0, 0.1))
    gd = lambda f: (tau0 + 2 * b * 2 * np.pi * f) * 1e12  # noqa: E731
    lo, hi = sorted([gd(1e9), gd(18e9)])
    assert g["gd_1g_ps"] == pytest.approx(gd(1e9), abs=1e-6)
    assert g["gd_mid_ps"] == pytest.approx(gd(10e9), abs=1e-6)
    assert g["gd_min_ps"] == pytest.approx(lo, abs=1e-6)
    assert g["gd_max_ps"] == pytest.approx(hi, abs=1e-6)
    assert g["gd_ripple_ps"] == pytest.approx(hi - lo, abs=1e-6)
    assert hi - lo == pytest.approx(2 * abs(b) * 2 * np.pi * 17e9 * 1e12, rel=1e-9)


def test_group_delay_variation_2_to_18_ghz_both_orders():
    # the straight line of the test above: gd_var_pm_ps is half its span over
    # 2..18 GHz, 2 |b| 2 pi 16 GHz / 2; a bump at 1.5 GHz (inside 1..18 GHz,
    # outside 2..18 GHz) moves the ripple but not the variation
    tau0 = 40e-12
    for b in (0.5e-22, -0.5e-22):
        phase = -(W * tau0 + b * W ** 2) + 0.3 * np.exp(-(((F - 1.5e9) / 0.05e9) ** 2))
        g = sp.group_delay_figures(F, two_port(0.1, 3.0 * np.exp(1j * phase), 0.0, 0.1))
        assert g["gd_var_pm_ps"] == pytest.approx(abs(b) * 2 * np.pi * 16e9 * 1e12, rel=1e-9)
        assert g["gd_ripple_ps"] > 2 * g["gd_var_pm_ps"] + 1


def test_group_delay_variation_1_to_18_ghz_both_orders():
    # the same straight line: gd_var1_pm_ps is half its span over 1..18 GHz,
    # 2 |b| 2 pi 17 GHz / 2 (5.34 ps at |b| = 0.5e-22 s2), beside gd_var_pm_ps's
    # 16 GHz; a bump at 1.5 GHz (inside 1..18 GHz) counts in it and not in
    # gd_var_pm_ps, and bumps at 0.5 and 19 GHz (outside) count in neither
    tau0 = 40e-12
    for b in (0.5e-22, -0.5e-22):
        line = -(W * tau0 + b * W ** 2)
        for f0 in (0.5e9, 19e9):
            line = line + 0.3 * np.exp(-(((F - f0) / 0.05e9) ** 2))
        g = sp.group_delay_figures(F, two_port(0.1, 3.0 * np.exp(1j * line), 0.0, 0.1))
        assert g["gd_var1_pm_ps"] == pytest.approx(abs(b) * 2 * np.pi * 17e9 * 1e12, rel=1e-9)
        assert g["gd_var_pm_ps"] == pytest.approx(abs(b) * 2 * np.pi * 16e9 * 1e12, rel=1e-9)
        bump = line + 0.3 * np.exp(-(((F - 1.5e9) / 0.05e9) ** 2))
        h = sp.group_delay_figures(F, two_port(0.1, 3.0 * np.exp(1j * bump), 0.0, 0.1))
        assert h["gd_var1_pm_ps"] == pytest.approx(h["gd_ripple_ps"] / 2, rel=1e-12)
        assert h["gd_var1_pm_ps"] > g["gd_var1_pm_ps"] + 1
        assert h["gd_var_pm_ps"] == pytest.approx(g["gd_var_pm_ps"], rel=1e-9)


# the low band: 20 points a decade from 10 kHz below the bench's 0.1..60 GHz
FL = np.concatenate([10 ** np.arange(4, 8, 0.05), F])


def test_low_corner_of_a_known_high_pass():
    # a first-order high pass at fp = 0.5 MHz is 3.0103 dB down at fp; exactly
    # 3.000 dB under its 1 GHz value (itself 1e-13 dB down) at
    # fp / sqrt(10^0.3 - 1) = 1.00238 fp = 501.19 kHz; interpolation in log f
    # between the points 20 a decade (0.447 and 0.501 MHz, then 0.562) errs
    # under 0.01 % here
    fp = 0.5e6
    h = 3.0 * (1j * FL / fp) / (1 + 1j * FL / fp)
    lo = sp.low_figures(FL, two_port(0.1, h, 0.0, 0.05, freq=FL))
    assert lo["f_low_hz"] == pytest.approx(fp / math.sqrt(10 ** 0.3 - 1), rel=1e-4)
    # above 10 MHz it is flat to 0.011 dB: the wide flatness is half of that
    assert lo["flat_wide_pm_db"] == pytest.approx(10 * np.log10(1 + (fp / 10e6) ** 2) / 2, rel=1e-6)
    assert lo["s11_low_max_db"] == pytest.approx(-20.0)
    assert lo["s22_low_max_db"] == pytest.approx(20 * np.log10(0.05))


def test_low_figures_a_shelf_and_a_slope_in_both_orders():
    # a +1 dB shelf below 30 MHz on a gain falling 2 dB from 1 to 18 GHz:
    # flat_wide spans the shelf's top (10 MHz) to 18 GHz
    for sign in (1, -1):
        gdb = np.where(FL < 30e6, sign * 1.0, 0.0) - 2.0 * np.clip((FL - 1e9) / 17e9, 0, None)
        hp = (1j * FL / 0.2e6) / (1 + 1j * FL / 0.2e6)
        lo = sp.low_figures(FL, two_port(0.1, db_to_mag(gdb) * hp, 0.0, 0.1, freq=FL))
        top, bottom = max(sign * 1.0, 0.0), -2.0
        g10m = sign * 1.0 + 20 * np.log10(abs(hp[np.argmin(abs(FL - 10e6))]))
        assert lo["flat_wide_pm_db"] == pytest.approx((max(top, g10m) - bottom) / 2, abs=1e-3)
        assert lo["s21_low_max_db"] == pytest.approx(max(sign * 1.0, 0.0), abs=0.01)


def test_low_figures_fail_without_the_corner_or_the_band():
    flat = two_port(0.1, 3.0, 0.0, 0.1, freq=FL)
    with pytest.raises(BenchError):  # no 3 dB crossing in the sweep
        sp.low_figures(FL, flat)
    with pytest.raises(BenchError):  # the sweep starts at 0.1 GHz
        sp.low_figures(F, two_port(0.1, 3.0, 0.0, 0.1))


def test_long_run_figures_of_a_known_shelf_in_both_orders():
    # a shelf of +-0.5 dB below 5 MHz on a first-order high pass at 0.2 MHz:
    # the shelf figure is the largest S21 from 1 to 100 MHz against 1 GHz
    # (its largest where the shelf ends, at the last point under 5 MHz), and
    # the 2 MHz figures start at 2 MHz itself, between the sweep's points
    hp = (1j * FL / 0.2e6) / (1 + 1j * FL / 0.2e6)
    hp_db = lambda f: -10 * np.log10(1 + (0.2e6 / f) ** 2)  # noqa: E731
    for sign in (1, -1):
        gdb = np.where(FL < 5e6, sign * 0.5, 0.0)
        s11 = 0.5 * 2e6 / FL  # a power law: straight in dB against log f, so exact at 2 MHz
        lo = sp.long_run_figures(FL, two_port(s11, db_to_mag(gdb) * hp, 0.0, 0.1, freq=FL))
        if sign > 0:
            assert lo["shelf_db"] == pytest.approx(0.5 + hp_db(4.4668e6), abs=1e-3)
        else:
            assert lo["shelf_db"] == pytest.approx(hp_db(100e6), abs=1e-6)
        assert lo["s11_2m_max_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-9)
        assert lo["s22_2m_max_db"] == pytest.approx(-20.0, abs=1e-9)
        # 2 MHz itself, interpolated in log f between 1.995 and 2.512 MHz,
        # with every sweep point from there to 18 GHz
        g = 20 * np.log10(abs(db_to_mag(gdb) * hp))
        g2 = np.interp(np.log10(2e6), np.log10(FL), g)
        pts = np.append(g[(FL >= 2e6) & (FL <= 18e9)], g2)
        assert lo["flat_2m_pm_db"] == pytest.approx((pts.max() - pts.min()) / 2, abs=1e-9)
        # the shelf's top (0.49 dB) against the 5 MHz point (-0.007 dB), or
        # 2 MHz's -0.54 dB against the top of the band
        want = (0.5 + hp_db(4.4668e6) - hp_db(5.0119e6)) / 2 if sign > 0 else (0.0 - (-0.5 + hp_db(2e6))) / 2
        assert lo["flat_2m_pm_db"] == pytest.approx(want, abs=2e-3)


def test_long_run_figures_need_the_band():
    with pytest.raises(BenchError):  # the sweep starts at 0.1 GHz
        sp.long_run_figures(F, two_port(0.1, 3.0, 0.0, 0.1))


def test_wrdata_with_a_low_band_file(tmp_path):
    # the low sweep's points below the main sweep's first are put in front
    lf = 10 ** np.arange(4, 8.05, 0.05)
    s_lo = two_port(0.1, 2.0, 0.0, 0.1, freq=lf)
    s_hi = two_port(0.1, 3.0, 0.0, 0.1)
    wrdata(tmp_path / "lo.dat", lf, s_lo)
    wrdata(tmp_path / "hi.dat", F, s_hi)
    sp.touchstone_from_wrdata(tmp_path / "hi.dat", tmp_path / "x.s2p", "t", low=tmp_path / "lo.dat")
    freq, s = sp.read_touchstone(tmp_path / "x.s2p")
    n_lo = int((lf < F[0] * (1 - 1e-9)).sum())
    assert len(freq) == n_lo + len(F) and np.all(np.diff(freq) > 0)
    assert s[n_lo - 1, 1, 0] == pytest.approx(2.0) and s[n_lo, 1, 0] == pytest.approx(3.0)
    with pytest.raises(BenchError):
        sp.touchstone_from_wrdata(tmp_path / "hi.dat", tmp_path / "y.s2p", "t", low=tmp_path / "none.dat")


def test_group_delay_sweep_must_pass_the_band_edges():
    s = two_port(0.1, np.exp(-1j * W * 27e-12), 0.0, 0.1)
    keep = (F >= 1e9) & (F <= 18e9 + 1)
    with pytest.raises(BenchError):  # 18 GHz would be a one-sided end point
        sp.group_delay_figures(F[keep], s[keep])
    with pytest.raises(BenchError):
        sp.group_delay(F[:2], s[:2, 1, 0])


# ---------------------------------------------------------------- through ngspice
def test_ngspice_known_two_port(tmp_path):
    # tests/cases/sp_known.sp: S11 = 1/3, |S22| = 1/3, S12 = 0, S21 = -40/9
    # delayed 50 ps; mu = 3; group delay 50 ps. Its sweep and wrdata line must
    # be the sp bench's own.
    deck = (CASES / "sp_known.sp").read_text()
    bench = (ROOT / "benches" / "sp.sp").read_text()
    for line in ("sp lin 600 0.1G 60G", "set wr_singlescale", "wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2"):
        assert line in deck.splitlines() and line in bench.splitlines()
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "sp_known.sp", tmp_path)
    p = subprocess.run(["ngspice", "-b", "sp_known.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=60)
    assert p.returncode == 0, p.stdout + p.stderr
    sp.touchstone_from_wrdata(tmp_path / "sp.dat", tmp_path / "k.s2p", "sp_known")
    freq, s = sp.read_touchstone(tmp_path / "k.s2p")
    fig = sp.figures_from(freq, s)
    g = sp.group_delay_figures(freq, s)
    assert fig["s21_1g_db"] == pytest.approx(20 * math.log10(40 / 9), abs=1e-4)
    assert fig["flat_pm_db"] == pytest.approx(0, abs=1e-4)
    assert fig["s11_max_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-4)
    assert fig["s22_max_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-4)
    assert fig["mu_min"] == pytest.approx(3.0, abs=1e-4)
    assert np.max(np.abs(s[:, 0, 1])) < 1e-9
    assert s[0, 1, 0] == pytest.approx(-40 / 9 * np.exp(-1j * 2 * np.pi * 0.1e9 * 50e-12), abs=1e-6)
    for k in ("gd_1g_ps", "gd_mid_ps", "gd_min_ps", "gd_max_ps"):
        assert g[k] == pytest.approx(50.0, abs=1e-3)


# ---------------------------------------------------------------- make group-delay
def corner_folder(tmp_path, corners):
    for k, corner in enumerate(corners):
        d = tmp_path / "spec" / "sp" / corner
        d.mkdir(parents=True)
        s = two_port(0.1, 3.0 * np.exp(-1j * W * (30 + k) * 1e-12), 0.0, 0.1)
        wrdata(d / "sp.dat", F, s)
        sp.touchstone_from_wrdata(d / "sp.dat", d / "devra.s2p", f"corner {corner}")


def test_gd_table_per_corner(tmp_path):
    import gd
    corner_folder(tmp_path, gd.CORNERS)
    results = {}
    for corner, path in gd.corner_files(tmp_path).items():
        freq, s = sp.read_touchstone(path)
        results[corner] = (freq, s, sp.group_delay_figures(freq, s), f"corner {corner}")
    md = gd.markdown(results, tmp_path, "test")
    assert md.splitlines()[0].startswith("Generated by `make group-delay`")
    for k, corner in enumerate(gd.CORNERS):
        part = md.split(f"## {corner}\n")[1].split("## ")[0]
        assert f"| 10 | 9.54 | {30 + k:.2f} |" in part
        assert f"| gd_mid_ps | {30 + k:.2f} |" in part


def test_gd_missing_corner_fails(tmp_path):
    import gd
    corner_folder(tmp_path, [c for c in gd.CORNERS if c != "ss_cold"])
    with pytest.raises(BenchError, match="ss_cold"):
        gd.corner_files(tmp_path)
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "gd.py"), str(tmp_path),
                        str(tmp_path / "gd.md"), str(tmp_path / "gd.png")],
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 1 and "ss_cold" in p.stderr
    assert not (tmp_path / "gd.md").exists()
