"""The eye of a seeded PRBS7 pattern through the Verilog-A model, and its long-run
(consecutive-identical-digit, CID) eye after a held level (R31)."""
import argparse
import json
import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runner  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "eye" / "eye.sp"
OSDI = ROOT / "build" / "model" / "devra.osdi"
SEED = 0x5B          # the LFSR's start state
REPEATS = 3          # the first pass settles the fast parts and is not judged
STEPS_UI = 40        # time steps a bit
EDGE_UI = 0.3        # the source's linear edge, 0 to 100 %
SWING = 0.05         # V, the source's open-circuit step (25 mV at a matched input)
# Before the pattern the source holds the pattern's mean (+SWING/254: 64 ones,
# 63 zeros) for LEAD_UI bits, so that the operating point charges the
# couplings to where the pattern keeps them: with time constants far longer
# than the run (0.5 us against 38 ns), a start at the first bit's level
# (+-SWING/2) would leave that offset to decay through every judged pass.
LEAD_UI = 1


class EyeError(runner.BenchError):
    """A failure of an eye run (a BenchError: a command bench exits 1 on it)."""


def prbs7(seed=SEED):
    """One period of x^7 + x^6 + 1 from a non-zero 7-bit state."""
    state = seed & 0x7F
    if not state:
        raise EyeError("a PRBS7 state must not be zero")
    bits = []
    for _ in range(127):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def source_points(bits, ui):
    """The pattern as (time, volt) corners of +-SWING/2 with linear edges of
    EDGE_UI, bit k from (LEAD_UI + k) ui; before it LEAD_UI bits at the
    pattern's mean, left with an edge like any other."""
    level = lambda b: SWING / 2 if b else -SWING / 2  # noqa: E731
    t0 = LEAD_UI * ui
    mean = float(np.mean([level(b) for b in bits]))
    pts = [(0.0, mean), (t0, mean), (t0 + EDGE_UI * ui, level(bits[0]))]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = t0 + k * ui
            pts += [(t, level(bits[k - 1])), (t + EDGE_UI * ui, level(bits[k]))]
    pts.append((t0 + len(bits) * ui, level(bits[-1])))
    return pts


def source_pwl(bits, ui):
    """source_points() as the numbers of an ngspice pwl()."""
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in source_points(bits, ui))


def pattern_lines(rate, conditions):
    """The bits (REPEATS periods) and the deck lines of one eye run at `rate`:
    the corner's `conditions` (deck lines), tstep (STEPS_UI a bit), tstop and
    the source vsrc between node src and ground."""
    ui = 1.0 / rate
    bits = prbs7() * REPEATS
    lines = list(conditions) + [
        f".param tstep={ui / STEPS_UI:.6e}", f".param tstop={(LEAD_UI + len(bits)) * ui:.6e}",
        ".csparam tstep={tstep}", ".csparam tstop={tstop}",
        # eye.sp's tran: kept from 0, no step longer than tstep
        ".param tstart=0", ".param tmax={tstep}", ".csparam tstart={tstart}", ".csparam tmax={tmax}",
        f"vsrc src 0 pwl({source_pwl(bits, ui)})"]
    return bits, lines


def load_wrdata(dat):
    """An eye run's wrdata as an array; EyeError if it is missing, empty or
    not numbers."""
    try:
        if not Path(dat).read_text().strip():
            raise EyeError(f"{dat} is empty")
        return np.loadtxt(dat, ndmin=2)
    except (OSError, ValueError) as exc:
        raise EyeError(f"{dat}: {exc}") from None


def measure_dat(dat, bits, ui):
    """measure() of an eye run's wrdata (time, v(src), v(rfout)) on a grid
    of STEPS_UI points a bit, from the pattern's start (after the lead)."""
    d = load_wrdata(dat)
    k0 = LEAD_UI * STEPS_UI
    need = k0 + len(bits) * STEPS_UI
    if d.ndim != 2 or d.shape[1] != 3 or len(d) < need:
        raise EyeError(f"{dat}: shape {d.shape}, expected 3 columns and at least {need} rows")
    if not np.all(np.isfinite(d)):
        raise EyeError(f"{dat}: a value that is not finite")
    dt = d[1, 0] - d[0, 0]
    if abs(dt * STEPS_UI - ui) > 1e-3 * ui or abs(d[k0, 0] - LEAD_UI * ui) > 1e-3 * dt:
        raise EyeError(f"{dat}: not a grid of {STEPS_UI} points a bit from 0")
    return measure(d[k0:, 0], d[k0:, 1], d[k0:, 2], bits, ui)


def run_deck(card, code, wd, inc, what):
    """eye.sp with the card, the pattern lines `inc` (pattern.inc) and the
    code's bits in folder wd (emptied first); fails unless the run ended."""
    for p in (card, OSDI):
        if not Path(p).is_file():
            raise EyeError(f"no {p}")
    wd = Path(wd)
    if wd.exists():
        shutil.rmtree(wd)
    wd.mkdir(parents=True)
    shutil.copy(card, wd / "devra_model.inc")
    inc = list(inc) + [f".param {k}={v}" for k, v in runner.code_bits(code).items()]
    (wd / "pattern.inc").write_text("\n".join(inc) + "\n")
    text = DECK.read_text().replace("$ROOT", str(ROOT)).replace(
        ".include ../at_code.inc", f".include {ROOT / 'benches' / 'at_code.inc'}")
    (wd / "eye.sp").write_text(text)
    try:
        p = subprocess.run(["ngspice", "-b", "eye.sp"], cwd=wd, capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        raise EyeError(f"{wd}: ngspice timed out") from None
    (wd / "eye.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    try:
        runner.judge_run(what, p.returncode, p.stdout, p.stderr, wd / "eye.log")
    except runner.BenchError as exc:
        raise EyeError(str(exc)) from None
    if "eye run done" not in p.stdout:
        raise EyeError(f"{wd}: the eye run did not finish (eye.log)")
    return wd / "eye.dat"


def run_model(card, code, rate, wd, conditions):
    """The model card's eye at `rate` in folder wd (emptied first): eye.sp
    with the card, the pattern and the code's bits; `conditions` are the
    corner's deck lines (signoff's header, or .param vdd, vddh and .temp)."""
    bits, inc = pattern_lines(rate, conditions)
    dat = run_deck(card, code, wd, inc, f"eye {rate / 1e9:g} Gb/s")
    return measure_dat(dat, bits, 1.0 / rate) | {"code": code}


def corner_of(name):
    lim = tomllib.loads((ROOT / "signoff" / "devra.limits.toml").read_text())
    for c in lim["corner"]:
        if c["name"] == name:
            return c
    raise EyeError(f"no corner {name} in the limits")


def run_case(card_dir, corner, rate, out):
    """The eye of the model bench's card of `corner` (card_dir/corner), at
    the corner's conditions in the locked limits."""
    card = card_dir / corner / "devra_model.inc"
    params = card_dir / corner / "params.json"
    for p in (card, params):
        if not p.is_file():
            raise EyeError(f"no {p}: run the model bench at {corner} first")
    code = int(json.loads(params.read_text())["code"])
    c = corner_of(corner)
    cond = [f".param vdd={c['vdd']}", f".param vddh={c['params']['vddh']}", f".temp {c['temp']}"]
    return run_model(card, code, rate, out / f"{corner}_{rate / 1e9:g}g", cond)


def measure(t, vin, vout, bits, ui):
    """Eye height and peak-to-peak jitter of vout over every pass but the first."""
    dt = t[1] - t[0]
    n_ui = int(round(ui / dt))
    if abs(n_ui * dt - ui) > 1e-3 * ui:
        raise EyeError("the waveform's grid is not a whole fraction of a bit")
    period = 127 * n_ui
    start = period                         # skip the first pass
    a = vout[start:start + 2 * period] - vout[start:start + 2 * period].mean()
    b = vin[start:start + 2 * period]
    lags = np.arange(0, n_ui * 20)
    corr = np.array([np.dot(a[lag:lag + period], b[:period]) for lag in lags])
    delay = int(lags[int(np.argmax(np.abs(corr)))])
    sign = 1.0 if corr[delay] > 0 else -1.0        # the amplifier inverts
    vout = sign * vout
    idx0 = start + delay
    nb = len(bits) - 127 - 1 - delay // n_ui - 1
    ones, zeros = [], []
    for k in range(nb):
        seg = vout[idx0 + k * n_ui: idx0 + (k + 1) * n_ui]
        (ones if bits[127 + k] else zeros).append(seg)
    ones, zeros = np.array(ones), np.array(zeros)
    height = ones.min(axis=0) - zeros.max(axis=0)
    best = int(np.argmax(height))
    level1, level0 = ones[:, best].mean(), zeros[:, best].mean()
    thr = (level1 + level0) / 2
    w = vout[idx0: idx0 + nb * n_ui] - thr
    tw = t[idx0: idx0 + nb * n_ui]
    s = np.signbit(w)
    j = np.nonzero(s[1:] != s[:-1])[0]
    tc = tw[j] - w[j] * (tw[j + 1] - tw[j]) / (w[j + 1] - w[j])
    ph = np.mod(tc - t[idx0], ui)
    centre = np.angle(np.exp(2j * np.pi * ph / ui).mean()) / (2 * np.pi) * ui
    rel = np.mod(ph - centre + ui / 2, ui) - ui / 2
    return {"eye_height_mv": float(height[best] * 1e3), "swing_mv": float((level1 - level0) * 1e3),
            "eye_pct": float(height[best] / (level1 - level0) * 100), "jitter_pp_ps": float(np.ptp(rel) * 1e12),
            "delay_ps": float(delay * dt * 1e12), "crossings": int(len(tc)), "inverting": sign < 0,
            "eye": (np.concatenate([ones, zeros]), dt, best)}


# ---------------------------------------------------------------- the long-run eye
# The consecutive-identical-digit (CID) test of R31: below vbias's board
# capacitor's corner a long run of equal bits sees the base line's
# termination RTB plus the replica node's impedance, and the couplings droop.
# The source rests at 0 V for the operating point, holds the low level for
# HOLD_S, then repeats a period of PRBS7 from CID_SEEDS[0], CID_RUN ones,
# PRBS7 from CID_SEEDS[1], CID_RUN zeros. Only the periods after N_TAU of the
# slowest coupling's time constants (slow_tau(), from the card) are judged.
CID_RUN = 72             # bits in each run of ones and of zeros
# the blocks' LFSR start states: the block before the run of ones starts with
# a one and ends with a zero, the one before the run of zeros the other way
# round, so that every run is exactly CID_RUN bits between opposite bits
CID_SEEDS = (0x5D, 0x5A)
HOLD_S = 2e-6            # s, the low level held after the operating point
N_TAU = 5                # judged after this many of the slowest time constants
JUDGE_PERIODS = 3        # judged periods: three runs of ones, three of zeros
SETTLE_UI = 4            # a run's first level: its bit SETTLE_UI (0 is its first)
# the time step, at most 1/CID_STEPS_UI bit over the whole run, and the judged
# window's grid: against 40 points a bit, 10 moved the wander by 0.02 % and
# the eye by 0.1 % of the swing at tt, 10 Gb/s (run CE1, where 0.25 bit steps
# outside a finer window gave 0.1 % of noise from period to period)
CID_STEPS_UI = 10
TAIL_UI = 20             # bits of the next period after the judged ones (the output's delay)
R_PORT = 50.0            # ohm, eye.sp's source and load
MIN_SWING = 0.01 * SWING  # V: an output with less swing than this holds no eye (the model gives 84 mV)


def cid_period(seeds=CID_SEEDS, run=CID_RUN):
    """One period of the CID pattern, and its two runs as (first bit, length,
    level): PRBS7 from seeds[0], `run` ones, PRBS7 from seeds[1], `run` zeros.
    Fails unless each run has the opposite bit on both sides (the period
    repeats after its last bit)."""
    a, b = prbs7(seeds[0]), prbs7(seeds[1])
    bits = a + [1] * run + b + [0] * run
    runs = [(len(a), run, 1), (len(a) + run + len(b), run, 0)]
    for first, n, level in runs:
        if bits[first - 1] == level or bits[(first + n) % len(bits)] == level:
            raise EyeError(f"the PRBS7 blocks of start states {seeds} do not border the run of "
                           f"{'ones' if level else 'zeros'} with the opposite bit")
    return bits, runs


def slow_tau(p, r_port=R_PORT):
    """The slowest time constant (s) of the couplings, from a model card's
    parameters p: the network below the band (Cin with the source, the base
    line's R, RTB and vbias's r_vbias + s l_vbias, Cdec and C_VB; the
    collectors' RTC with its DC return and Cac, the choke's L and DC R, the
    header, Cout with the load; the cells as their g_in and g_out) by
    modified nodal analysis: 1 / the least |Re| of its natural frequencies."""
    try:
        res = [("rfin", "0", r_port), ("rfin", "inc", p["off_esr"]),
               ("bl0", "btm", 8 * p["rlg2"] + p["r_tb"]), ("bl0", "0", 1 / (4 * p["g_in"])),
               ("btm", "vb", p["rtb"]), ("vz", "0", p["r_vbias"]), ("vbl", "vbc", p["r_vb"]),
               ("c", "rtcm", p["rtc"]), ("rtcm", "iref", p["r_ret"]), ("iref", "0", p["r_hdr"]),
               ("ch", "iref", p["ch_rdc"]), ("c", "outc", p["off_esr"]), ("rfout", "0", r_port),
               ("c", "0", 1 / (4 * p["g_out"]))]
        caps = [("inc", "bl0", p["off_cin"]), ("vb", "0", p["dec_n"] * p["dec_cmim"] * p["cap_k"]),
                ("vbc", "0", p["c_vb"]), ("rtcm", "0", p["cac_n"] * p["cac_cmim"] * p["cap_k"]),
                ("outc", "rfout", p["off_cout"])]
        inds = [("vb", "vz", p["l_vbias"]), ("vb", "vbl", p["l_vb"]),
                ("c", "ch", p["ch1_l"] + p["ch2_l"] + p["ch3_l"])]
    except (KeyError, TypeError, ZeroDivisionError) as exc:
        raise EyeError(f"slow_tau: the card lacks a part or has a zero g_in or g_out ({exc})") from None
    vals = [e[2] for e in res + caps + inds]
    if not all(math.isfinite(v) for v in vals) or min(e[2] for e in res) <= 0 or min(vals) < 0:
        raise EyeError("slow_tau: a card value is not a positive number")
    nodes = sorted({n for e in res + caps + inds for n in e[:2]} - {"0"})
    ix = {n: k for k, n in enumerate(nodes)}
    size = len(nodes) + len(inds)
    g, c = np.zeros((size, size)), np.zeros((size, size))

    def stamp(m, a, b, y):
        for x, sx in ((a, 1), (b, -1)):
            for z, sz in ((a, 1), (b, -1)):
                if x != "0" and z != "0":
                    m[ix[x], ix[z]] += sx * sz * y
    for a, b, r in res:
        stamp(g, a, b, 1 / r)
    for a, b, cap in caps:
        stamp(c, a, b, cap)
    for k, (a, b, ind) in enumerate(inds):       # branch current j: V(a) - V(b) = s L j
        j = len(nodes) + k
        for x, sx in ((a, 1), (b, -1)):
            if x != "0":
                g[ix[x], j] += sx
                g[j, ix[x]] += sx
        c[j, j] -= ind
    # (G + s C) x = 0: G^-1 C x = -x/s; the zero eigenvalues are no natural frequency
    mu = np.linalg.eigvals(np.linalg.solve(g, c))
    mu = mu[np.abs(mu) > 1e-6 * np.abs(mu).max()]
    re = np.real(-1 / mu)
    if not len(re) or np.any(re >= 0):
        raise EyeError("slow_tau: the couplings' network has no decaying natural frequency")
    return float(1 / np.min(-re))


def cid_plan(rate, tau):
    """The CID pattern at `rate` after the slowest time constant `tau`:
    the hold (whole bits), the pattern's bits (settle periods, JUDGE_PERIODS
    judged periods, TAIL_UI bits), the judged window's first bit j0 and
    length, and the judged runs as (first bit, length, level)."""
    if not (isinstance(tau, float) and math.isfinite(tau) and tau > 0):
        raise EyeError(f"the couplings' time constant {tau!r} is not a positive number")
    ui = 1.0 / rate
    period, runs = cid_period()
    n = len(period)
    settle = math.ceil(N_TAU * tau / (n * ui))
    j0 = settle * n
    return {"ui": ui, "tau": tau, "hold_ui": math.ceil(HOLD_S * rate - 1e-6),
            "settle_periods": settle, "period_ui": n,
            "bits": period * (settle + JUDGE_PERIODS) + period[:TAIL_UI],
            "j0": j0, "judged_ui": JUDGE_PERIODS * n,
            "runs": [(j0 + k * n + first, length, level)
                     for k in range(JUDGE_PERIODS) for first, length, level in runs]}


def cid_source_points(plan):
    """The CID source as (time, volt) corners: 0 V at 0 (the operating point),
    an edge of EDGE_UI to the low level, held for hold_ui bits, then the
    pattern's bits of +-SWING/2 with linear edges of EDGE_UI, bit k from
    (hold_ui + k) ui."""
    ui, bits = plan["ui"], plan["bits"]
    level = lambda b: SWING / 2 if b else -SWING / 2  # noqa: E731
    t0 = plan["hold_ui"] * ui
    pts = [(0.0, 0.0), (EDGE_UI * ui, level(0))]
    prev = 0
    for k, b in enumerate(bits):
        if b != prev:
            t = t0 + k * ui
            pts += [(t, level(prev)), (t + EDGE_UI * ui, level(b))]
            prev = b
    pts.append((t0 + len(bits) * ui, level(prev)))
    return pts


def cid_lines(plan, conditions):
    """The deck lines of a CID run: the corner's `conditions`, the judged
    window's grid (tstep, also the longest time step, tmax), its start
    (tstart: nothing before it is kept), the run's end (tstop), and vsrc."""
    ui = plan["ui"]
    t0 = plan["hold_ui"] * ui
    pwl = " ".join(f"{t:.9e} {v:.6e}" for t, v in cid_source_points(plan))
    return list(conditions) + [
        f".param tstep={ui / CID_STEPS_UI:.6e}", f".param tstart={t0 + plan['j0'] * ui:.9e}",
        f".param tstop={t0 + len(plan['bits']) * ui:.9e}", ".param tmax={tstep}",
        ".csparam tstep={tstep}", ".csparam tstop={tstop}", ".csparam tstart={tstart}",
        ".csparam tmax={tmax}", f"vsrc src 0 pwl({pwl})"]


def measure_cid(t, vin, vout, plan):
    """The long-run eye of t, vin, vout (a grid of whole fractions of a bit
    from the judged window's first bit): the output's delay and sign from
    its correlation with vin, then at the eye's best phase the eye height
    and the swing (mean ones less mean zeros) as measure() takes them, and
    the baseline wander: for each judged run its level at its last bit
    against its level at bit SETTLE_UI, the largest |difference| in % of
    the swing."""
    ui = plan["ui"]
    if len(t) < 2:
        raise EyeError("the waveform has fewer than two points")
    dt = t[1] - t[0]
    n_ui = int(round(ui / dt))
    if n_ui < 2 or abs(n_ui * dt - ui) > 1e-3 * ui or np.max(np.abs(np.diff(t) - dt)) > 1e-3 * dt:
        raise EyeError("the waveform's grid is not a whole fraction of a bit")
    nj = plan["judged_ui"]
    need = (nj + TAIL_UI) * n_ui
    if len(t) < need:
        raise EyeError(f"the waveform has {len(t)} points, the judged window and its tail need {need}")
    if not (np.all(np.isfinite(vin[:need])) and np.all(np.isfinite(vout[:need]))):
        raise EyeError("a value of the waveform is not finite")
    a = vout[:need] - vout[:nj * n_ui].mean()
    b = vin[:nj * n_ui] - vin[:nj * n_ui].mean()
    lags = np.arange(0, TAIL_UI * n_ui)
    corr = np.array([np.dot(a[lag:lag + nj * n_ui], b) for lag in lags])
    delay = int(lags[int(np.argmax(np.abs(corr)))])
    if delay == lags[-1] or corr[delay] == 0:
        raise EyeError(f"the output's delay is not inside {TAIL_UI} bits")
    sign = 1.0 if corr[delay] > 0 else -1.0        # the amplifier inverts
    v = sign * vout
    segs = v[delay: delay + nj * n_ui].reshape(nj, n_ui)
    jb = np.array(plan["bits"][plan["j0"]: plan["j0"] + nj])
    ones, zeros = segs[jb == 1], segs[jb == 0]
    height = ones.min(axis=0) - zeros.max(axis=0)
    best = int(np.argmax(height))
    level1, level0 = ones[:, best].mean(), zeros[:, best].mean()
    swing = level1 - level0
    if not swing > MIN_SWING:
        raise EyeError(f"no swing at the eye's best phase ({swing:g} V, at least {MIN_SWING:g} V)")
    runs = []
    for first, length, level in plan["runs"]:
        k = first - plan["j0"]
        if not (0 <= k and k + length <= nj and length > SETTLE_UI):
            raise EyeError(f"run at bit {first} is not inside the judged window")
        start, end = segs[k + SETTLE_UI, best], segs[k + length - 1, best]
        runs.append({"first_ui": first, "level": level, "start_mv": float(start * 1e3),
                     "end_mv": float(end * 1e3), "shift_pct": float((end - start) / swing * 100)})
    return {"eye_height_mv": float(height[best] * 1e3), "swing_mv": float(swing * 1e3),
            "eye_pct": float(height[best] / swing * 100),
            "wander_pct": max(abs(r["shift_pct"]) for r in runs), "runs": runs,
            "delay_ps": float(delay * dt * 1e12), "inverting": sign < 0, "tau_us": plan["tau"] * 1e6,
            "eye": (segs, dt, best)}


def measure_cid_dat(dat, plan):
    """measure_cid() of a CID run's wrdata (time, v(src), v(rfout)): a grid
    of CID_STEPS_UI points a bit from the judged window's first bit."""
    d = load_wrdata(dat)
    ui = plan["ui"]
    need = (plan["judged_ui"] + TAIL_UI) * CID_STEPS_UI
    if d.ndim != 2 or d.shape[1] != 3 or len(d) < need:
        raise EyeError(f"{dat}: shape {d.shape}, expected 3 columns and at least {need} rows")
    t_start = (plan["hold_ui"] + plan["j0"]) * ui
    dt = ui / CID_STEPS_UI
    if abs(d[0, 0] - t_start) > 1e-3 * dt or abs((d[1, 0] - d[0, 0]) - dt) > 1e-3 * dt:
        raise EyeError(f"{dat}: not a grid of {CID_STEPS_UI} points a bit from the judged window's "
                       f"start {t_start:.6e} s")
    return measure_cid(d[:, 0] - d[0, 0], d[:, 1], d[:, 2], plan)


def run_cid(card, params, code, rate, wd, conditions):
    """The model card's long-run eye at `rate` in folder wd (emptied first),
    judged after N_TAU of slow_tau(params), params the card's parameters."""
    plan = cid_plan(rate, slow_tau(params))
    dat = run_deck(card, code, wd, cid_lines(plan, conditions), f"CID eye {rate / 1e9:g} Gb/s")
    r = measure_cid_dat(dat, plan)
    segs, dt, best = r["eye"]
    np.savez_compressed(Path(wd) / "cid_eye.npz", segs=segs, dt=dt, best=best)
    (Path(wd) / "cid.json").write_text(json.dumps(
        {k: v for k, v in r.items() if k != "eye"} | {
            "code": code, "rate": rate, "hold_ui": plan["hold_ui"], "settle_periods": plan["settle_periods"],
            "period_ui": plan["period_ui"], "judged_ui": plan["judged_ui"]}, indent=1) + "\n")
    return r | {"code": code, "plan": plan}


def plot(results, png, title="PRBS7 through the model (make eye)"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(results), figsize=(3.2 * len(results), 2.8), squeeze=False)
    for ax, (key, r) in zip(axes[0], results.items()):
        segs, dt, best = r["eye"]
        x = np.arange(segs.shape[1]) * dt * 1e12
        for s in segs[::2]:
            ax.plot(x, s * 1e3, color="C0", lw=0.3, alpha=0.4)
        ax.axvline(x[best], color="0.5", lw=0.5)
        ax.set(title=f"{key}: {r['eye_height_mv']:.0f} mV, {r['jitter_pp_ps']:.1f} ps pp", xlabel="ps", ylabel="mV")
        ax.title.set_fontsize(8)
    fig.suptitle(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cards", default=str(ROOT / "build" / "signoff" / "devra" / "spec" / "model"),
                    help="the model bench's run folders, one a corner")
    ap.add_argument("--out", default=str(ROOT / "build" / "eye"))
    ap.add_argument("--run", required=True, help="the run's name, as the list of runs gives it")
    ap.add_argument("--png", default=str(ROOT / "docs" / "eye.png"))
    args = ap.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    results, fails = {}, []
    for corner in ("tt", "ss_hot"):
        for rate in (10e9, 25e9):
            key = f"{corner} {rate / 1e9:g} Gb/s"
            try:
                results[key] = run_case(Path(args.cards), corner, rate, out)
            except EyeError as exc:
                fails.append(f"{key}: {exc}")
    lines = [f"<!-- Generated by `make eye` (benches/eye.py), run {args.run}. -->",
             f"PRBS7 (x^7 + x^6 + 1, start state 0x{SEED:02X}) through the model with each corner's",
             f"card from the model bench (build/{str(Path(args.cards).resolve()).split('/build/', 1)[-1]}),",
             f"{SWING * 1e3:g} mV open-circuit steps from 50 ohm with linear edges of {EDGE_UI} UI,",
             f"{REPEATS} passes of which the first is not judged, after {LEAD_UI} bit at the pattern's mean",
             f"(the operating point's level); run {args.run}.", "",
             "| corner, rate | code | eye height (mV) | of the swing | swing (mV) | jitter pp (ps) | delay (ps) |",
             "|---|---|---|---|---|---|---|"]
    for key, r in results.items():
        lines.append(f"| {key} | {r['code']} | {r['eye_height_mv']:.1f} | {r['eye_pct']:.0f} % | "
                     f"{r['swing_mv']:.1f} | {r['jitter_pp_ps']:.1f} | {r['delay_ps']:.1f} |")
    lines += [f"\nFailed: {f}" for f in fails]
    (out / "eye.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if results:
        plot(results, args.png, f"PRBS7 through the model (make eye), run {args.run}")
    if fails:
        sys.exit(1)


if __name__ == "__main__":
    main()
