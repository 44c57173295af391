"""The eye of a seeded PRBS7 pattern through the Verilog-A model."""
import argparse
import json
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
        f"vsrc src 0 pwl({source_pwl(bits, ui)})"]
    return bits, lines


def measure_dat(dat, bits, ui):
    """measure() of an eye run's wrdata (time, v(src), v(rfout)) on a grid
    of STEPS_UI points a bit, from the pattern's start (after the lead)."""
    try:
        if not Path(dat).read_text().strip():
            raise EyeError(f"{dat} is empty")
        d = np.loadtxt(dat, ndmin=2)
    except (OSError, ValueError) as exc:
        raise EyeError(f"{dat}: {exc}") from None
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


def run_model(card, code, rate, wd, conditions):
    """The model card's eye at `rate` in folder wd (emptied first): eye.sp
    with the card, the pattern and the code's bits; `conditions` are the
    corner's deck lines (signoff's header, or .param vdd, vddh and .temp)."""
    for p in (card, OSDI):
        if not Path(p).is_file():
            raise EyeError(f"no {p}")
    wd = Path(wd)
    if wd.exists():
        shutil.rmtree(wd)
    wd.mkdir(parents=True)
    shutil.copy(card, wd / "devra_model.inc")
    bits, inc = pattern_lines(rate, conditions)
    inc += [f".param {k}={v}" for k, v in runner.code_bits(code).items()]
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
        runner.judge_run(f"eye {rate / 1e9:g} Gb/s", p.returncode, p.stdout, p.stderr, wd / "eye.log")
    except runner.BenchError as exc:
        raise EyeError(str(exc)) from None
    if "eye run done" not in p.stdout:
        raise EyeError(f"{wd}: the eye run did not finish (eye.log)")
    return measure_dat(wd / "eye.dat", bits, 1.0 / rate) | {"code": code}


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
