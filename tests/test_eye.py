"""Known-answer tests of the eye's pattern and measure (benches/eye.py).

The waveforms are built here, without the bench's own source code: NRZ levels
with linear edges whose eye height, swing and jitter follow from their
construction."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import eye  # noqa: E402
from runner import BenchError  # noqa: E402

UI = 100e-12                  # 10 Gb/s
N_UI = 40                     # samples a bit
DT = UI / N_UI
EDGE = 0.3                    # UI, the edges' length


def nrz(bits, t, amp, delay=0.0, rise_shift=0.0, fall_shift=0.0):
    """+-amp levels of `bits` at times t, each change a linear edge of EDGE
    UI starting at its bit boundary + delay (+ rise_shift for a rising,
    + fall_shift for a falling edge)."""
    lv = [amp if b else -amp for b in bits]
    xs, ys = [-1.0], [lv[0]]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t0 = k * UI + delay + (rise_shift if bits[k] else fall_shift)
            xs += [t0, t0 + EDGE * UI]
            ys += [lv[k - 1], lv[k]]
    xs.append(1.0)
    ys.append(lv[-1])
    return np.interp(t, xs, ys)


@pytest.fixture
def pattern():
    bits = eye.prbs7() * eye.REPEATS
    t = np.arange(len(bits) * N_UI) * DT
    vin = nrz(bits, t, eye.SWING / 2)
    return bits, t, vin


# ---------------------------------------------------------------- PRBS7
def test_prbs7_period_and_balance():
    b = eye.prbs7()
    assert len(b) == 127
    assert sum(b) == 64                      # 64 ones, 63 zeros
    # maximal length: the 127 cyclic windows of 7 bits are every non-zero state once
    ring = b + b[:6]
    windows = {tuple(ring[k:k + 7]) for k in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows


def test_prbs7_recurrence():
    # x^7 + x^6 + 1: each bit is the XOR of the bits 6 and 7 before it
    b = eye.prbs7()
    for m in range(127):
        assert b[m] == b[m - 7] ^ b[m - 6]


def test_prbs7_seed():
    with pytest.raises(eye.EyeError):
        eye.prbs7(0)
    a, c = "".join(map(str, eye.prbs7())), "".join(map(str, eye.prbs7(0x01)))
    assert a != c and c in a + a             # another start state: the same cycle, shifted
    assert eye.prbs7() == eye.prbs7(eye.SEED)


def test_eye_error_fails_a_bench():
    assert issubclass(eye.EyeError, BenchError)


# ---------------------------------------------------------------- the source
def test_source_starts_at_the_mean():
    bits = eye.prbs7() * eye.REPEATS
    pts = eye.source_points(bits, UI)
    mean = eye.SWING / 2 * (64 - 63) / 127
    t0 = eye.LEAD_UI * UI
    assert pts[0] == (0.0, pytest.approx(mean)) and pts[1] == (pytest.approx(t0), pytest.approx(mean))
    assert pts[2] == (pytest.approx(t0 + eye.EDGE_UI * UI), eye.SWING / 2 if bits[0] else -eye.SWING / 2)
    # then the pattern itself: the same waveform as nrz() from t0
    t = t0 + np.arange(len(bits) * N_UI) * DT
    x, y = zip(*pts)
    assert np.allclose(np.interp(t, x, y)[N_UI:], nrz(bits, t - t0, eye.SWING / 2)[N_UI:], atol=1e-12)
    assert pts[-1][0] == pytest.approx(t0 + len(bits) * UI)


# ---------------------------------------------------------------- measure()
def test_measure_clean_inverting(pattern):
    bits, t, vin = pattern
    gain, delay = 2.5, 7 * DT
    vout = 0.3 - gain * nrz(bits, t, eye.SWING / 2, delay=delay)
    r = eye.measure(t, vin, vout, bits, UI)
    assert r["inverting"] is True
    assert r["delay_ps"] == pytest.approx(delay * 1e12)
    assert r["eye_height_mv"] == pytest.approx(gain * eye.SWING * 1e3)
    assert r["swing_mv"] == pytest.approx(gain * eye.SWING * 1e3)
    assert r["eye_pct"] == pytest.approx(100.0)
    assert r["jitter_pp_ps"] == pytest.approx(0.0, abs=1e-6)
    segs, dt, best = r["eye"]
    assert dt == pytest.approx(DT) and segs.shape[1] == N_UI


def test_measure_isi(pattern):
    # A x_k + B x_(k-1): the eye keeps 2 (A - B) between the edges
    bits, t, vin = pattern
    a, b, delay = 0.030, 0.008, 11 * DT
    vout = nrz(bits, t, a, delay=delay) + nrz(bits, t, b, delay=delay + UI)
    r = eye.measure(t, vin, vout, bits, UI)
    assert r["inverting"] is False
    assert r["eye_height_mv"] == pytest.approx(2 * (a - b) * 1e3)
    # the swing: 2A + B (E[x_(k-1) | one] - E[x_(k-1) | zero]), over a cycle
    # 2A - B/63; the judged bits are two cycles less two, which moves each
    # mean by at most 4/126
    p = eye.prbs7()
    prev1 = [1 if p[k - 1] else -1 for k in range(127) if p[k]]
    prev0 = [1 if p[k - 1] else -1 for k in range(127) if not p[k]]
    swing = 2 * a + b * (np.mean(prev1) - np.mean(prev0))
    assert swing == pytest.approx(2 * a - b / 63)
    tol = b * 8 / 126
    assert r["swing_mv"] == pytest.approx(swing * 1e3, abs=tol * 1e3)
    assert r["eye_pct"] == pytest.approx(200 * (a - b) / swing, rel=tol / swing)


def test_measure_jitter(pattern):
    # rising edges 5 ps late, falling edges 5 ps early: 10 ps peak to peak
    bits, t, vin = pattern
    shift = 5e-12
    vout = -nrz(bits, t, 0.04, delay=9 * DT, rise_shift=shift, fall_shift=-shift)
    r = eye.measure(t, vin, vout, bits, UI)
    assert r["jitter_pp_ps"] == pytest.approx(2 * shift * 1e12, abs=1e-6)
    assert r["eye_height_mv"] == pytest.approx(80.0)
    assert r["eye_pct"] == pytest.approx(100.0)


def test_measure_skips_the_first_pass(pattern):
    # whatever the first pass holds (here a decaying offset) is not judged
    bits, t, vin = pattern
    clean = -2.0 * nrz(bits, t, eye.SWING / 2, delay=7 * DT)
    first = t < 127 * UI
    dirty = clean + np.where(first, 0.05 * np.exp(-t / 3e-9), 0.0)
    a, b = eye.measure(t, vin, clean, bits, UI), eye.measure(t, vin, dirty, bits, UI)
    for k in ("eye_height_mv", "swing_mv", "eye_pct", "jitter_pp_ps", "delay_ps"):
        assert a[k] == pytest.approx(b[k])


def test_measure_refuses_a_grid_off_the_bit(pattern):
    bits, t, vin = pattern
    with pytest.raises(eye.EyeError):
        eye.measure(t * 1.013, vin, -vin, bits, UI)


# ---------------------------------------------------------------- the run's file
def write_dat(path, t, vin, vout):
    np.savetxt(path, np.column_stack([t, vin, vout]))


def test_measure_dat_skips_the_lead(tmp_path, pattern):
    bits, t, vin = pattern
    k0 = eye.LEAD_UI * eye.STEPS_UI
    dt = UI / eye.STEPS_UI
    tt = np.arange(k0 + len(bits) * eye.STEPS_UI + 1) * dt
    src = nrz(bits, tt - k0 * dt, eye.SWING / 2)
    out = -3.0 * nrz(bits, tt - k0 * dt, eye.SWING / 2, delay=5 * dt)
    out[:k0] = 0.9                            # the lead is never looked at
    write_dat(tmp_path / "eye.dat", tt, src, out)
    r = eye.measure_dat(tmp_path / "eye.dat", bits, UI)
    assert r["eye_height_mv"] == pytest.approx(3.0 * eye.SWING * 1e3)
    assert r["delay_ps"] == pytest.approx(5 * dt * 1e12)


@pytest.mark.parametrize("fault", ["short", "nan", "grid", "columns", "empty"])
def test_measure_dat_refuses(tmp_path, pattern, fault):
    bits, t, vin = pattern
    n = eye.LEAD_UI * eye.STEPS_UI + len(bits) * eye.STEPS_UI + 1
    dt = UI / eye.STEPS_UI
    tt = np.arange(n) * dt
    cols = [tt, np.zeros(n), np.zeros(n)]
    if fault == "short":
        cols = [c[: n // 2] for c in cols]
    elif fault == "nan":
        cols[2][100] = np.nan
    elif fault == "grid":
        cols[0] = tt * 1.5
    elif fault == "columns":
        cols = cols[:2]
    path = tmp_path / "eye.dat"
    if fault == "empty":
        path.write_text("")
    else:
        np.savetxt(path, np.column_stack(cols))
    with pytest.raises(eye.EyeError):
        eye.measure_dat(path, bits, UI)


# ---------------------------------------------------------------- a failed run fails
COND = [".param vdd=1.2", ".param vddh=3.3", ".temp 27"]


@pytest.mark.parametrize("card", [".model devra_m nosuchtype\n",        # ngspice error
                                  ".model devra_m devra\n+ r_in=0\n"])  # no operating point
def test_run_model_fails_on_a_failed_simulation(tmp_path, card):
    assert eye.OSDI.is_file(), f"no {eye.OSDI}: run make first"
    (tmp_path / "card.inc").write_text(card)
    with pytest.raises(eye.EyeError):
        eye.run_model(tmp_path / "card.inc", 13, 10e9, tmp_path / "run", COND)


def test_run_model_fails_without_a_card(tmp_path):
    with pytest.raises(eye.EyeError):
        eye.run_model(tmp_path / "none.inc", 13, 10e9, tmp_path / "run", COND)


def test_a_failed_eye_ends_a_bench_with_exit_1(capsys):
    import runner

    def body():
        raise eye.EyeError("the eye run failed")
    with pytest.raises(SystemExit) as exc:
        runner.main(body)
    assert exc.value.code == 1
    assert "eye10" not in capsys.readouterr().out
