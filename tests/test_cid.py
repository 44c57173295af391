"""Known-answer tests of the long-run (consecutive-identical-digit) eye of
benches/eye.py: the pattern builder (runs, seeded PRBS7 blocks, the hold),
the couplings' time constant, and the wander and eye measure on synthetic
waveforms with a known droop; a missing or short waveform fails.

The waveforms are built here from per-bit levels with linear edges, not with
the bench's own source code; their figures follow from their construction."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import eye  # noqa: E402
from runner import BenchError  # noqa: E402

RATE = 10e9
UI = 1 / RATE
TAU = 1e-9          # a short time constant: one settle period at 10 Gb/s


def runs_of(bits):
    """(first bit, length, level) of every maximal run of equal bits."""
    out, k = [], 0
    while k < len(bits):
        j = k
        while j < len(bits) and bits[j] == bits[k]:
            j += 1
        out.append((k, j - k, bits[k]))
        k = j
    return out


def is_prbs7_period(b):
    """x^7 + x^6 + 1 over one cyclic period: 127 bits, 64 ones, each bit the
    XOR of the bits 7 and 6 before it, every non-zero 7-bit window once."""
    ring = b + b[:6]
    return (len(b) == 127 and sum(b) == 64 and all(b[m] == b[m - 7] ^ b[m - 6] for m in range(127))
            and len({tuple(ring[k:k + 7]) for k in range(127)}) == 127)


# ---------------------------------------------------------------- the pattern
def test_period_blocks_and_runs():
    bits, runs = eye.cid_period()
    assert len(bits) == 2 * 127 + 2 * 72
    a, b = bits[:127], bits[127 + 72: 2 * 127 + 72]
    assert is_prbs7_period(a) and is_prbs7_period(b)
    assert a == eye.prbs7(eye.CID_SEEDS[0]) and b == eye.prbs7(eye.CID_SEEDS[1])
    assert a != b                                     # two start states, two blocks
    assert runs == [(127, 72, 1), (127 + 72 + 127, 72, 0)]
    assert bits[127:199] == [1] * 72 and bits[326:] == [0] * 72


def test_period_runs_are_exactly_72_bits():
    # repeated, the period has no run longer than PRBS7's 7 bits but the two of 72
    bits, _ = eye.cid_period()
    long = [r for r in runs_of(bits * 3) if r[1] > 7]
    assert [(n, lv) for _, n, lv in long] == [(72, 1), (72, 0)] * 3


def test_period_refuses_seeds_that_lengthen_a_run():
    # 0x5B's block starts and ends with a one: before the run of ones it would lengthen it
    with pytest.raises(eye.EyeError):
        eye.cid_period((0x5B, eye.CID_SEEDS[1]))
    with pytest.raises(eye.EyeError):
        eye.cid_period((eye.CID_SEEDS[1], eye.CID_SEEDS[0]))


def test_plan_counts_bits_and_periods():
    tau = 0.45e-6
    for rate, hold in ((10e9, 20000), (25e9, 50000)):
        p = eye.cid_plan(rate, tau)
        n = p["period_ui"]
        assert p["hold_ui"] == hold                         # 2 us in whole bits
        # judged from the first whole period at or after five time constants
        assert p["settle_periods"] == math.ceil(5 * tau * rate / n)
        assert p["j0"] == p["settle_periods"] * n
        assert (p["j0"] - n) / rate < 5 * tau <= p["j0"] / rate
        assert p["judged_ui"] == 3 * n
        assert len(p["bits"]) == p["j0"] + 3 * n + eye.TAIL_UI
        period, _ = eye.cid_period()
        assert p["bits"][:n] == period and p["bits"][p["j0"]:p["j0"] + n] == period
        # three runs of each sign, each exactly 72 bits of the pattern
        assert sorted(lv for _, _, lv in p["runs"]) == [0, 0, 0, 1, 1, 1]
        for first, length, level in p["runs"]:
            assert length == 72 and p["j0"] <= first and first + 72 <= p["j0"] + p["judged_ui"]
            assert p["bits"][first:first + 72] == [level] * 72
            assert p["bits"][first - 1] != level and p["bits"][first + 72] != level


def test_plan_is_fixed():
    a, b = eye.cid_plan(RATE, 0.3e-6), eye.cid_plan(RATE, 0.3e-6)
    assert a == b


@pytest.mark.parametrize("tau", [0.0, -1e-7, float("nan"), float("inf"), None])
def test_plan_refuses_a_time_constant(tau):
    with pytest.raises(eye.EyeError):
        eye.cid_plan(RATE, tau)


def test_source_holds_low_then_the_pattern():
    p = eye.cid_plan(RATE, TAU)
    pts = eye.cid_source_points(p)
    low, high = -eye.SWING / 2, eye.SWING / 2
    t0 = p["hold_ui"] * UI
    # the operating point at 0 V, one edge to the low level, held to t0
    assert pts[0] == (0.0, 0.0)
    assert pts[1] == (pytest.approx(eye.EDGE_UI * UI), low)
    assert pts[2] == (pytest.approx(t0), low)      # the first bit is a one: its edge starts at t0
    assert pts[3] == (pytest.approx(t0 + eye.EDGE_UI * UI), high)
    # then the bits: the waveform at each bit's middle is its level
    x, y = zip(*pts)
    assert all(b > a for a, b in zip(x, x[1:]))
    mid = t0 + (np.arange(len(p["bits"])) + 0.5) * UI
    want = np.where(np.array(p["bits"]) == 1, high, low)
    assert np.allclose(np.interp(mid, x, y), want, atol=1e-15)
    assert pts[-1][0] == pytest.approx(t0 + len(p["bits"]) * UI)
    # the hold itself: low from the first edge's end to t0
    th = np.linspace(eye.EDGE_UI * UI, t0, 1001)
    assert np.all(np.interp(th, x, y) == low)


def test_deck_lines_keep_only_the_judged_window():
    p = eye.cid_plan(RATE, TAU)
    lines = eye.cid_lines(p, [".temp 27"])
    par = {l.split()[1].split("=")[0]: l.split("=", 1)[1] for l in lines if l.startswith(".param")}
    assert float(par["tstep"]) == pytest.approx(UI / eye.CID_STEPS_UI)
    assert float(par["tstart"]) == pytest.approx((p["hold_ui"] + p["j0"]) * UI)
    assert float(par["tstop"]) == pytest.approx((p["hold_ui"] + len(p["bits"])) * UI)
    assert par["tmax"] == "{tstep}"
    assert lines[0] == ".temp 27" and lines[-1].startswith("vsrc src 0 pwl(")


# ---------------------------------------------------------------- the couplings' time constant
def card():
    """The model card's low-frequency parts at tt (run CE2, build/synth/lines.json)."""
    return {"off_esr": 0.1, "rlg2": 0.53203, "r_tb": 0.94248, "g_in": 5.2e-5, "rtb": 49.98,
            "r_vbias": 32.15, "l_vbias": 0.0, "r_vb": 2.0, "rtc": 49.98, "r_ret": 1.0, "r_hdr": 0.5,
            "ch_rdc": 0.5, "g_out": 7e-6, "off_cin": 2.2e-9, "dec_n": 9, "dec_cmim": 8.4495e-12,
            "cap_k": 1.0, "c_vb": 1e-9, "cac_n": 4, "cac_cmim": 7.5729e-12, "off_cout": 4.7e-9,
            "l_vb": 1e-9, "ch1_l": 25e-9, "ch2_l": 1e-6, "ch3_l": 10e-6}


def test_slow_tau_of_cin_alone():
    # Cout, the choke and vbias's capacitors made fast: the slowest is Cin
    # with the source, its ESR, the base line's R, RTB and the replica node
    p = card() | {"off_cout": 1e-15, "ch1_l": 1e-15, "ch2_l": 0.0, "ch3_l": 0.0, "c_vb": 1e-15,
                  "dec_cmim": 1e-18, "cac_cmim": 1e-18, "g_in": 1e-12}
    r = 50 + 0.1 + 8 * 0.53203 + 0.94248 + 49.98 + 32.15
    assert eye.slow_tau(p) == pytest.approx(2.2e-9 * r, rel=1e-4)


def test_slow_tau_of_the_card():
    # with every part: Cout against the choke and the load (0.45 us), slower
    # than Cin's 0.30 us (which vbias's capacitors lengthen a little)
    assert eye.slow_tau(card()) == pytest.approx(0.45e-6, rel=0.02)
    p = card() | {"off_cout": 1e-15, "ch1_l": 1e-15, "ch2_l": 0.0, "ch3_l": 0.0}
    cin = 2.2e-9 * (50 + 0.1 + 8 * 0.53203 + 0.94248 + 49.98 + 32.15)
    assert cin < eye.slow_tau(p) < 1.03 * cin


@pytest.mark.parametrize("change", [{"r_vbias": -1.0}, {"off_cin": float("nan")}, {"rtb": 0.0}])
def test_slow_tau_refuses_a_bad_card(change):
    with pytest.raises(eye.EyeError):
        eye.slow_tau(card() | change)


def test_slow_tau_needs_l_vbias():
    p = card()
    del p["l_vbias"]
    with pytest.raises(eye.EyeError):
        eye.slow_tau(p)


# ---------------------------------------------------------------- the measure on a known droop
A = 0.040            # V, the output's level a bit
DROOP = 0.05         # each run's level falls by this share of A from its first bit to its last
N_UI = eye.CID_STEPS_UI
DT = UI / N_UI


def levels(plan, droop=DROOP, amp=A):
    """Per-bit levels: +-amp, and in every run of 72 bits +-amp (1 - droop j/71), j its bit."""
    lv = np.where(np.array(plan["bits"]) == 1, amp, -amp).astype(float)
    period, runs = eye.cid_period()
    n = len(period)
    for k in range(len(plan["bits"]) // n):
        for first, length, _ in runs:
            j = np.arange(length)
            lv[k * n + first: k * n + first + length] *= 1 - droop * j / (length - 1)
    return lv


def wave(lv, t):
    """Level lv[k] over bit k (from k UI), reached by a linear edge of 0.3 UI from the last one."""
    xs, ys = [-1.0], [lv[0]]
    for k in range(1, len(lv)):
        if lv[k] != lv[k - 1]:
            xs += [k * UI, (k + 0.3) * UI]
            ys += [lv[k - 1], lv[k]]
    xs.append(1.0)
    ys.append(lv[-1])
    return np.interp(t, xs, ys)


def window(plan, delay=7 * DT, gain=-1.0, offset=0.2, droop=DROOP, extra=0):
    """t, vin, vout from the judged window's first bit over the judged bits, the tail and `extra` more points."""
    n = (plan["judged_ui"] + eye.TAIL_UI) * N_UI + extra
    t = np.arange(n) * DT
    ta = plan["j0"] * UI + t
    vin = wave(np.where(np.array(plan["bits"]) == 1, eye.SWING / 2, -eye.SWING / 2), ta)
    vout = offset + gain * wave(levels(plan, droop), ta - delay)
    return t, vin, vout


def expected(droop=DROOP, amp=A):
    """Swing, eye height and wander of levels(): per period 128 PRBS7 ones and
    126 zeros at +-amp, and a run of each whose 72 levels amp (1 - droop j/71),
    j = 0..71, sum to 72 amp - 36 droop amp; the lowest one and highest zero
    are the runs' last bits; a run moves by amp droop (71 - SETTLE_UI)/71."""
    ones = (128 * amp + 72 * amp - 36 * droop * amp) / 200
    zeros = -(126 * amp + 72 * amp - 36 * droop * amp) / 198
    swing = ones - zeros
    height = 2 * amp * (1 - droop)
    shift = amp * droop * (71 - eye.SETTLE_UI) / 71
    return swing, height, shift


def test_measure_known_droop_inverting():
    plan = eye.cid_plan(RATE, TAU)
    t, vin, vout = window(plan)
    r = eye.measure_cid(t, vin, vout, plan)
    swing, height, shift = expected()
    assert r["inverting"] is True
    assert r["delay_ps"] == pytest.approx(7 * DT * 1e12)
    assert r["swing_mv"] == pytest.approx(swing * 1e3)
    assert r["eye_height_mv"] == pytest.approx(height * 1e3)
    assert r["eye_pct"] == pytest.approx(100 * height / swing)
    assert r["wander_pct"] == pytest.approx(100 * shift / swing)
    assert len(r["runs"]) == 6
    for run in r["runs"]:                 # ones fall, zeros rise: each toward the middle
        assert run["shift_pct"] == pytest.approx((-100 if run["level"] else 100) * shift / swing)


def test_measure_droop_non_inverting_and_longer_delay():
    plan = eye.cid_plan(RATE, TAU)
    t, vin, vout = window(plan, delay=33 * DT, gain=2.0, offset=-0.1, droop=0.12)
    r = eye.measure_cid(t, vin, vout, plan)
    swing, height, shift = (2 * x for x in expected(droop=0.12))
    assert r["inverting"] is False
    assert r["delay_ps"] == pytest.approx(33 * DT * 1e12)
    assert r["wander_pct"] == pytest.approx(100 * shift / swing)
    assert r["eye_pct"] == pytest.approx(100 * height / swing)


def test_measure_no_droop():
    plan = eye.cid_plan(RATE, TAU)
    t, vin, vout = window(plan, droop=0.0)
    r = eye.measure_cid(t, vin, vout, plan)
    assert r["wander_pct"] == pytest.approx(0.0, abs=1e-9)
    assert r["eye_pct"] == pytest.approx(100.0)
    assert r["swing_mv"] == pytest.approx(2 * A * 1e3)


def test_measure_wander_is_the_largest_run():
    # one judged run of zeros droops three times as much: the wander is its shift
    plan = eye.cid_plan(RATE, TAU)
    t, vin, vout = window(plan, gain=1.0, offset=0.0, droop=0.0)
    first, length, level = plan["runs"][3]
    assert level == 0
    ta = plan["j0"] * UI + t - 7 * DT                 # window()'s delay
    j = (ta - first * UI) / UI
    inside = (j >= 0) & (j < length)
    bump = np.where(inside, 0.003 * np.floor(np.clip(j, 0, length - 1)) / (length - 1), 0.0)
    r = eye.measure_cid(t, vin, vout + bump, plan)
    shifts = [x["shift_pct"] for x in r["runs"]]
    assert shifts[3] == pytest.approx(100 * 0.003 * (71 - eye.SETTLE_UI) / 71 / r["swing_mv"] * 1e3)
    assert r["wander_pct"] == pytest.approx(shifts[3]) and max(abs(s) for k, s in enumerate(shifts) if k != 3) < 1e-9


# ---------------------------------------------------------------- a missing or short waveform fails
def test_measure_refuses_a_short_waveform():
    plan = eye.cid_plan(RATE, TAU)
    t, vin, vout = window(plan)
    with pytest.raises(eye.EyeError):
        eye.measure_cid(t[:-1], vin[:-1], vout[:-1], plan)
    with pytest.raises(eye.EyeError):
        eye.measure_cid(t[:1], vin[:1], vout[:1], plan)


def test_measure_refuses_a_flat_output():
    plan = eye.cid_plan(RATE, TAU)
    t, vin, vout = window(plan)
    with pytest.raises(eye.EyeError):
        eye.measure_cid(t, vin, np.full_like(vout, 0.3), plan)


def test_measure_refuses_nan():
    plan = eye.cid_plan(RATE, TAU)
    t, vin, vout = window(plan)
    vout[1000] = np.nan
    with pytest.raises(eye.EyeError):
        eye.measure_cid(t, vin, vout, plan)


def test_measure_refuses_a_grid_off_the_bit():
    plan = eye.cid_plan(RATE, TAU)
    t, vin, vout = window(plan)
    with pytest.raises(eye.EyeError):
        eye.measure_cid(t * 1.013, vin, vout, plan)


def write_dat(path, plan, t, vin, vout):
    t0 = (plan["hold_ui"] + plan["j0"]) * UI
    np.savetxt(path, np.column_stack([t0 + t, vin, vout]))


def test_measure_dat_reads_the_window(tmp_path):
    plan = eye.cid_plan(RATE, TAU)
    t, vin, vout = window(plan, extra=3)
    write_dat(tmp_path / "eye.dat", plan, t, vin, vout)
    r = eye.measure_cid_dat(tmp_path / "eye.dat", plan)
    swing, height, shift = expected()
    assert r["wander_pct"] == pytest.approx(100 * shift / swing, rel=1e-6)
    assert r["eye_pct"] == pytest.approx(100 * height / swing, rel=1e-6)


@pytest.mark.parametrize("case", ["cid_empty.dat", "cid_short.dat", "cid_garbled.dat", "no_such.dat"])
def test_measure_dat_refuses_a_case(case):
    # the cases: an empty file, 8 rows of the right grid from the window's start, a word for a number, none
    plan = eye.cid_plan(RATE, TAU)
    assert plan["hold_ui"] + plan["j0"] == 20398          # the cases' grid starts at 2.0398 us
    with pytest.raises(eye.EyeError):
        eye.measure_cid_dat(CASES / case, plan)


def test_measure_dat_refuses_a_window_at_another_time(tmp_path):
    plan = eye.cid_plan(RATE, TAU)
    t, vin, vout = window(plan)
    np.savetxt(tmp_path / "eye.dat", np.column_stack([t, vin, vout]))     # from 0, not from tstart
    with pytest.raises(eye.EyeError):
        eye.measure_cid_dat(tmp_path / "eye.dat", plan)


def test_cid_error_fails_a_bench():
    assert issubclass(eye.EyeError, BenchError)
