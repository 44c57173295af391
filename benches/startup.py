"""DEVRA start-up bench (command): the bias rail comes up with the search idle."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runner  # noqa: E402
from runner import BenchError  # noqa: E402

VDDH_RAMP_END = 1.5e-6  # the deck's VDDH ramp ends here
VCC_RAMP_END = 4.2e-6   # and VCC's, in the vf case
STATE_FROM_V = 1.2      # switch states count once VDDH has passed this (VCC up)
N_COLS = 17             # startup.dat: time, icells, v(vddh), v(vcc), 6 bits, 7 switch inputs
VCC_GOOD = 0.95         # in the vf case, once VCC has passed this share of its final value
FAIL_US = 999.0         # settle_us printed when the bias settled at a wrong value
IDLE_CODE = 16          # RST_N, FUSE_EN low: the logic holds code 16

# case: suffix (the figures' too), deck parameters, the code it must end at
CASES = [
    ("", {"vf": 0, "fen": 0}, IDLE_CODE),    # idle, the locked rows
    ("_f0", {"vf": 0, "fen": 1}, 0),         # fused at 0 (R18)
    ("_f31", {"vf": 0, "fen": 1}, 31),       # fused at 31 (R18)
    ("_vf", {"vf": 1, "fen": 0}, IDLE_CODE),  # VDDH before VCC (R18, R26)
]


def figures(dat, i_live, code_want=IDLE_CODE, vcc_first=True):
    try:
        if len(Path(dat).read_text().splitlines()) < 2:
            raise BenchError(f"{dat}: no data rows")
        d = np.loadtxt(dat, skiprows=1, ndmin=2)
    except (OSError, ValueError) as exc:
        raise BenchError(f"{dat}: {exc}") from None
    if d.shape[1] != N_COLS or len(d) < 100:
        raise BenchError(f"{dat}: shape {d.shape}, expected {N_COLS} columns")
    return figures_from_data(d, i_live, code_want, vcc_first)


def figures_from_data(d, i_live, code_want=IDLE_CODE, vcc_first=True):
    """The case's figures from startup.dat's columns (time, icells, v(vddh),
    v(vcc), code4..code0, half, the seven switch inputs sw4..sw0, swh, swf).
    swf, the fixed cell's switch (level shifter XLF, input VCC), must be on
    at the end and is counted in code_moves as the code's switches are."""
    if not np.all(np.isfinite(d)):
        raise BenchError("startup.dat: a value that is not finite")
    t, icells, vddh, vcc = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
    if d.shape[1] != N_COLS:
        raise BenchError(f"startup.dat: {d.shape[1]} columns, expected {N_COLS}")
    bits, sw = d[:, 4:10], d[:, 10:17]
    ramp_end = VDDH_RAMP_END if vcc_first else VCC_RAMP_END
    tail = t >= t[-1] - 0.5e-6
    final = icells[tail].mean()
    off = np.abs(icells - final) > 0.01 * abs(final)
    after = t >= ramp_end
    last = t[after & off].max() if np.any(after & off) else ramp_end
    settle_us = max(0.0, last - ramp_end) * 1e6   # cell current within 1 % of its final value
    if not (abs(final) > 0 and abs(i_live) > 0):
        raise BenchError(f"startup: final current {final:g} A, live {i_live:g} A")
    live_err_pct = abs(final - i_live) / abs(i_live) * 100
    # switch input k is low (on) when its bit is 1; the bits are the logic's outputs;
    # swf's input is VCC, up at the end of every case: on
    want_on = np.append(bits[-1] > vcc[-1] / 2, True)
    is_on = sw[-1] < vddh[-1] / 2
    code_end = int(sum(int(b) << k for k, b in zip((4, 3, 2, 1, 0), want_on[:5])))
    ls_faults = int(np.sum(want_on != is_on)) + (code_end != code_want) + bool(want_on[5])
    if vcc_first:
        up = vddh >= STATE_FROM_V
    else:
        up = vcc >= VCC_GOOD * vcc[-1]
    if up.sum() < 10:
        raise BenchError("the rails never came up")
    state = sw[up] > (vddh[up] / 2)[:, None]
    code_moves = int(np.abs(np.diff(state.astype(int), axis=0)).sum())   # once the rails are good
    # settled, but not at the code's live current or with a switch astray (second review, case 2)
    if live_err_pct > 1.0 or ls_faults:
        settle_us = FAIL_US
    return {"settle_us": settle_us, "code_moves": code_moves, "i_final_ma": final * 1e3,
            "i_live_ma": i_live * 1e3, "live_err_pct": live_err_pct,
            "switch_faults_final": ls_faults, "code_end": code_end}


def case_name(key, suffix):
    """settle_us, _f0 -> settle_f0_us; code_moves, _f0 -> code_moves_f0."""
    stem, _, unit = key.rpartition("_")
    if unit in ("us", "ma", "pct"):
        return f"{stem}{suffix}_{unit}"
    return key + suffix


def body():
    out = {}
    live = {}
    # STARTUP_CASES (outside CI, make sigma-transient): a subset of the cases
    # by suffix, "idle" for the locked one; unset runs them all
    only = os.environ.get("STARTUP_CASES")
    cases = CASES if not only else [c for c in CASES if (c[0] or "idle").lstrip("_") in only.split(",")]
    if not cases:
        raise BenchError(f"STARTUP_CASES={only} names no case")
    for suffix, params, code in cases:
        if code not in live:
            (i_ma,) = runner.need(runner.run_deck(f"live_op_{code}",
                                                  runner.deck_text("live_op.sp", runner.code_bits(code))),
                                  "i_live_ma", where=f"live_op at code {code}")
            live[code] = i_ma * 1e-3
        fuse = runner.code_bits(code if params["fen"] else 0, prefix="f")
        name = "startup" + suffix
        runner.run_deck(name, runner.deck_text("startup.sp", {**params, **fuse}))
        dat = runner.workdir() / "startup.dat"
        if not dat.exists():
            raise BenchError(f"{name}: startup.sp wrote no startup.dat")
        dat = dat.rename(runner.workdir() / f"{name}.dat")
        fig = figures(dat, live[code], code, vcc_first=not params["vf"])
        out.update({case_name(k, suffix): v for k, v in fig.items()})
    return out


if __name__ == "__main__":
    runner.main(body)
