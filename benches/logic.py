"""DEVRA logic bench: the trim logic around the Verilog-A model, and its reset test."""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runner  # noqa: E402
from runner import BenchError  # noqa: E402

ROOT = runner.ROOT
OSDI = ROOT / "build" / "model" / "devra.osdi"
RTL = ROOT / "rtl" / "devra_trim.sv"
RESET_TB = ROOT / "benches" / "logic" / "reset_tb.sv"

# The model's bias path as this bench sets it: the tt figures of the model
# bench (run L5: DAC 1.655 mA + 68.8 uA a code behind a mirror of 3.93, VREF
# at 0.994 VCC, the sense block's low clamp). They are the bench's stimulus,
# not a corner's figures: each search is judged against the model's own table.
MODEL = {"m_ratio": 3.9344, "idac0": 1.6547e-3, "idac_lsb": 68.788e-6, "vref_ratio": 0.9943,
         "k_cl": 0.05723, "vt_cl": 0.42073}

TCLK = 0.1e-6
WINDOW = 4.2e-6
T_FIRST = 1.0e-6
START_AT = 0.2e-6        # start pulse in a window
PULSE = 0.3e-6
CHECK_AT = 3.9e-6        # done, code and err read here
SEARCH_CLOCKS = 33       # start edge to done: 3 synchroniser clocks, 6 decisions of 5
FUSE_CODE = 5


def ref_sar(iref, table):
    """The search as the specification gives it, on the model's own currents."""
    code, decisions = 0, []
    for bit in (16, 8, 4, 2, 1):
        keep = iref > table[(code | bit, 0)]
        decisions.append(keep)
        if keep:
            code |= bit
    if code != 31 and iref > table[(code, 1)]:
        code += 1
    return code, int(all(decisions) or not any(decisions))


def iref_for(target, table):
    """IREF (A) that lies `target` LSB up the model's table (half steps between codes)."""
    pts = [table[(n, h)] for n in range(32) for h in (0, 1)]
    x = np.arange(64) / 2.0
    if target < 0:
        return pts[0] + target * (pts[2] - pts[0])
    if target > 31.5:
        return pts[63] + (target - 31.5) * (pts[63] - pts[61])
    return float(np.interp(target, x, pts))


def windows():
    """The bench's sequence: (kind, target) a window."""
    seq = [("idle", None)]
    for n in range(32):
        seq += [("search", n + 0.25), ("search", n + 0.75)]
    seq += [("search", -1.5), ("search", 33.0), ("missing", None),
            ("twice", 12.25), ("during", 20.75), ("fuse", 9.25), ("search", 9.25)]
    return seq


def pwl(points):
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


def stimulus(seq, table, vdd):
    start, iset, fen = [(0, 0)], [(0, 0)], [(0, 0)]
    expect = []
    for k, (kind, target) in enumerate(seq):
        t0 = T_FIRST + k * WINDOW
        i = 0.0 if kind in ("idle", "missing") else iref_for(target, table)
        iset += [(t0 + 1e-9, i), (t0 + WINDOW, i)]
        pulses = {"search": [START_AT], "missing": [START_AT], "twice": [START_AT, START_AT + 0.5e-6],
                  "during": [START_AT, 2.0e-6], "fuse": [START_AT], "idle": []}[kind]
        for p in pulses:
            start += [(t0 + p, 0), (t0 + p + 1e-9, vdd), (t0 + p + PULSE, vdd),
                      (t0 + p + PULSE + 1e-9, 0)]
        if kind == "fuse":
            fen += [(t0 + 1.8e-6, 0), (t0 + 1.8e-6 + 1e-9, vdd), (t0 + 2.8e-6, vdd),
                    (t0 + 2.8e-6 + 1e-9, 0)]
        code, err = ref_sar(i, table) if kind != "idle" else (16, 0)
        expect.append({"kind": kind, "t0": t0, "target": target, "iref": i, "code": code,
                       "err": err, "pulses": pulses})
    tstop = T_FIRST + len(seq) * WINDOW
    bits = [(FUSE_CODE >> b) & 1 for b in (4, 3, 2, 1, 0)]
    lines = [f".param tstop={tstop:.6e}", ".csparam tstop={tstop}",
             f"vstart start 0 pwl({pwl(start)})",
             f"vfen fuse_en 0 pwl({pwl(fen)})",
             f"viset iset 0 pwl({pwl(iset)})"]
    lines += [f"vf{4 - j} f{4 - j} 0 {b * vdd}" for j, b in enumerate(bits)]
    return "\n".join(lines) + "\n", expect


class Wave:
    """Logic levels of wrdata's columns, sampled at any time."""

    NAMES = ["code4", "code3", "code2", "code1", "code0", "half", "trim_en", "done", "err",
             "cmp_clk", "start", "fuse_en", "iset"]

    def __init__(self, path, vdd):
        if not path.is_file():
            raise BenchError(f"the logic run wrote no {path.name}")
        d = np.loadtxt(path)
        if d.ndim != 2 or d.shape[1] != len(self.NAMES) + 1 or len(d) < 100:
            raise BenchError(f"{path.name}: shape {d.shape}, expected {len(self.NAMES) + 1} columns")
        self.t = d[:, 0]
        self.v = {n: d[:, j + 1] for j, n in enumerate(self.NAMES)}
        self.vdd = vdd

    def bit(self, name, t):
        j = int(np.searchsorted(self.t, t))
        return int(self.v[name][min(j, len(self.t) - 1)] > self.vdd / 2)

    def code(self, t):
        return sum(self.bit(f"code{b}", t) << b for b in range(5))

    def rises(self, name, t1, t2):
        sel = (self.t >= t1) & (self.t < t2)
        hi = self.v[name][sel] > self.vdd / 2
        return [float(x) for x in self.t[sel][1:][hi[1:] & ~hi[:-1]]]


def judge(wave, expect):
    fails = []

    def check(ok, what):
        if not ok:
            fails.append(what)

    for w in expect:
        t0, kind = w["t0"], w["kind"]
        tag = f"{kind} target {w['target']} at {t0 * 1e6:.1f} us"
        dones = wave.rises("done", t0, t0 + WINDOW)
        if kind == "idle":
            check(wave.code(t0 + 0.1e-6) == 16, f"{tag}: code {wave.code(t0 + 0.1e-6)} after reset, not 16")
            for name in ("half", "trim_en", "done", "err", "cmp_clk"):
                check(wave.bit(name, t0 + 0.1e-6) == 0, f"{tag}: {name} high after reset")
            continue
        if kind == "fuse":
            tf = t0 + 1.8e-6
            check(wave.code(tf + 20e-9) == FUSE_CODE, f"{tag}: code {wave.code(tf + 20e-9)} with FUSE_EN up, not the fuses' {FUSE_CODE}")
            for name in ("trim_en", "done", "err", "half"):
                check(wave.bit(name, tf + 5 * TCLK) == 0, f"{tag}: {name} high 5 clocks after FUSE_EN rose")
            check(wave.code(tf + 5 * TCLK) == FUSE_CODE, f"{tag}: code left the fuses while FUSE_EN was up")
            tl = t0 + 2.8e-6 + 5 * TCLK
            check(wave.code(tl) == 16, f"{tag}: code {wave.code(tl)} after FUSE_EN fell, not 16")
            check(wave.bit("trim_en", tl) == 0, f"{tag}: a search runs after FUSE_EN fell")
            check(not dones, f"{tag}: TRIM_DONE rose in a stopped search")
            continue
        check(len(dones) == 1, f"{tag}: TRIM_DONE rose {len(dones)} times, not once")
        ts = t0 + w["pulses"][0]
        if dones:
            clocks = (dones[0] - ts) / TCLK
            check(SEARCH_CLOCKS - 1 <= clocks <= SEARCH_CLOCKS + 1,
                  f"{tag}: search took {clocks:.1f} clocks from START, not {SEARCH_CLOCKS}")
        cclk = wave.rises("cmp_clk", t0, t0 + WINDOW)
        check(len(cclk) == 6, f"{tag}: {len(cclk)} comparator clocks, not 6")
        check(wave.bit("trim_en", ts + 1e-6) == 1, f"{tag}: trim_en low during the search")
        tc = t0 + CHECK_AT
        got, err = wave.code(tc), wave.bit("err", tc)
        check(got == w["code"], f"{tag}: code {got}, the model's table gives {w['code']} (IREF {w['iref'] * 1e3:.4f} mA)")
        check(err == w["err"], f"{tag}: TRIM_ERR {err}, expected {w['err']}")
        check(wave.bit("done", tc) == 1, f"{tag}: TRIM_DONE low at the end of the window")
        check(wave.bit("trim_en", tc) == 0, f"{tag}: trim_en still high after the search")
        check(wave.bit("half", tc) == 0, f"{tag}: half high after the search")
    return fails


def model_text():
    if not OSDI.is_file():
        raise BenchError(f"no {OSDI}: run make")
    pars = " ".join(f"{k}={v:g}" for k, v in MODEL.items())
    return f".model devra_model devra {pars}\n"


def deck(name):
    """A deck of benches/logic/ with signoff's header, the OSDI model loaded first.

    Includes of the project's files are made absolute; model.inc and
    stimulus.inc are written into the run folder by this script."""
    src = ROOT / "benches" / "logic" / name
    lines = src.read_text().splitlines()
    out = [lines[0], ".control", f"pre_osdi {OSDI}", ".endc",
           f".include {runner.env('SIGNOFF_HEADER')}"]
    for line in lines[1:]:
        m = re.match(r"^\.include\s+(\S+)", line, re.I)
        if m and m.group(1) not in ("model.inc", "stimulus.inc"):
            path = (src.parent / m.group(1)).resolve()
            if not path.exists():
                raise BenchError(f"{src}: no file {path}")
            line = f".include {path}"
        out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out) + "\n"


def reset_test():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    wd = runner.workdir()
    vvp = wd / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "reset_tb", "-o", str(vvp),
                    str(RESET_TB), str(RTL)], check=True, capture_output=True, text=True, timeout=120)
    p = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120, cwd=wd)
    (wd / "reset_tb.log").write_text(p.stdout + p.stderr)
    figs = {}
    for line in p.stdout.splitlines():
        m = runner.FIGURE.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    if p.returncode != 0 or "reset test done" not in p.stdout:
        raise BenchError(f"the reset test did not finish (exit {p.returncode})")
    return runner.need(figs, "x_outputs", "reset_wrong", "reset_samples", where="reset test")


def body():
    x_outputs, reset_wrong, reset_samples = reset_test()
    wd = runner.workdir()
    vdd = float(runner.env("SIGNOFF_VDD"))
    (wd / "model.inc").write_text(model_text())
    figs = runner.run_deck("table", deck("table.sp"))
    table = {}
    for k in range(64):
        (i_ma,) = runner.need(figs, f"i_{k}", where="table")
        table[(k // 2, k % 2)] = i_ma * 1e-3
    steps = np.diff([table[(k // 2, k % 2)] for k in range(64)])
    if not (steps > 0).all():
        raise BenchError("the model's current does not rise with every half step: no search can be judged")
    seq = windows()
    text, expect = stimulus(seq, table, vdd)
    (wd / "stimulus.inc").write_text(text)
    figs = runner.run_deck("logic", deck("logic.sp"))
    wave = Wave(wd / "logic.dat", vdd)
    fails = judge(wave, expect)
    fails += [f"reset test: {int(reset_wrong)} samples with a wrong reset value"] * (reset_wrong > 0)
    for f in fails:
        print(f"FAIL: {f}", file=sys.stderr)
    searches = sum(1 for w in expect if w["kind"] not in ("idle", "fuse"))
    return {"failures": len(fails), "x_outputs": x_outputs, "searches": searches,
            "codes_seen": len({w["code"] for w in expect if w["kind"] != "idle"}),
            "reset_samples": reset_samples,
            "lsb_ua": (table[(31, 0)] - table[(0, 0)]) / 31 * 1e6}


if __name__ == "__main__":
    runner.main(body)
