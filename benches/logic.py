"""DEVRA logic bench: the trim logic around the Verilog-A model, and its reset test."""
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
MODEL = {"m_ratio": 3.9344, "idac0": 1.6547e-3, "idac_lsb": 68.788e-6,
         "k_cl": 0.05723, "vt_cl": 0.42073}


def rtl_param(name):
    """A parameter's default in rtl/devra_trim.sv: the image the bench runs."""
    m = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", RTL.read_text())
    if not m:
        raise BenchError(f"{RTL.name}: no default for {name}")
    return int(m.group(1))


SETTLE = rtl_param("SETTLE_CYCLES")
MEAS = rtl_param("MEAS_CYCLES")
HOLDOFF = rtl_param("HOLDOFF_CYCLES")
TCLK = 0.1e-6
SEARCH = 6 * (SETTLE + MEAS + 1)     # clocks from a search's first edge to done
SEARCH_CLOCKS = 3 + SEARCH           # START edge to done: the synchroniser, then the search
BIAS_CLOCKS = 3 + HOLDOFF + SEARCH   # bias_ok's rise to done, a START waiting
T_FIRST = 1.0e-6
BIAS_ON = 0.8e-6         # bias_ok rises after power-up
START_AT = 0.2e-6        # start pulse in a window (50 ns before a clock edge)
PULSE = 0.3e-6
FUSE_CODE = 5
# window lengths: a search's 11.7 us (default parameters) and 0.9 us
W_SEARCH = round((SEARCH_CLOCKS + 9) * TCLK, 9)
WINDOW = {"idle": 4.2e-6, "search": W_SEARCH, "missing": W_SEARCH, "drop": W_SEARCH,
          "twice": round(W_SEARCH + (SEARCH + 1) * TCLK, 9), "during": round(W_SEARCH + (SEARCH + 1) * TCLK, 9),
          "fuse": 6.6e-6, "early": round(W_SEARCH + (HOLDOFF + 12) * TCLK, 9)}
CHECK_BEFORE_END = 0.3e-6   # done, code and err read this long before a window's end
SECOND_START = {"twice": 0.7e-6, "during": 0.2e-6 + 0.5 * SEARCH * TCLK}
T_FUSE_ON, T_FUSE_OFF, T_REFUSED = 1.8e-6, 4.8e-6, 2.8e-6   # in the fuse window
T_BIAS_LOW, T_BIAS_HIGH = 0.05e-6, 1.2e-6                   # the early window
T_DROP, T_BACK = 0.2e-6 + 0.4 * SEARCH * TCLK, 0.2e-6 + 0.7 * SEARCH * TCLK   # the drop window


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
            ("twice", 12.25), ("during", 20.75), ("fuse", 9.25), ("search", 9.25),
            ("early", 14.75), ("drop", 22.25), ("search", 22.25)]
    return seq


def pwl(points):
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


def stimulus(seq, table, vdd):
    start, iset, fen = [(0, 0)], [(0, 0)], [(0, 0)]
    bias = [(0, 0), (BIAS_ON, 0), (BIAS_ON + 1e-9, vdd)]
    expect = []
    t0 = T_FIRST
    for kind, target in seq:
        w = WINDOW[kind]
        i = 0.0 if kind in ("idle", "missing") else iref_for(target, table)
        iset += [(t0 + 1e-9, i), (t0 + w, i)]
        pulses = {"idle": [], "fuse": [START_AT, T_REFUSED]}.get(kind, [START_AT])
        if kind in SECOND_START:
            pulses = [START_AT, SECOND_START[kind]]
        for p in pulses:
            start += [(t0 + p, 0), (t0 + p + 1e-9, vdd), (t0 + p + PULSE, vdd),
                      (t0 + p + PULSE + 1e-9, 0)]
        if kind == "fuse":
            fen += [(t0 + T_FUSE_ON, 0), (t0 + T_FUSE_ON + 1e-9, vdd), (t0 + T_FUSE_OFF, vdd),
                    (t0 + T_FUSE_OFF + 1e-9, 0)]
        if kind in ("early", "drop"):
            lo, hi = (T_BIAS_LOW, T_BIAS_HIGH) if kind == "early" else (T_DROP, T_BACK)
            bias += [(t0 + lo, vdd), (t0 + lo + 1e-9, 0), (t0 + hi, 0), (t0 + hi + 1e-9, vdd)]
        code, err = ref_sar(i, table) if kind not in ("idle", "drop") else (16, int(kind == "drop"))
        expect.append({"kind": kind, "t0": t0, "w": w, "target": target, "iref": i, "code": code,
                       "err": err, "pulses": pulses})
        t0 += w
    tstop = t0
    bits = [(FUSE_CODE >> b) & 1 for b in (4, 3, 2, 1, 0)]
    lines = [f".param tstop={tstop:.6e}", ".csparam tstop={tstop}",
             f"vstart start 0 pwl({pwl(start)})",
             f"vfen fuse_en 0 pwl({pwl(fen)})",
             f"vbias bias_ok 0 pwl({pwl(bias)})",
             f"viset iset 0 pwl({pwl(iset)})"]
    lines += [f"vf{4 - j} f{4 - j} 0 {b * vdd}" for j, b in enumerate(bits)]
    return "\n".join(lines) + "\n", expect


# The RF ports: open as in the trim procedure (1 Gohm, a DC path), or the
# board's 50 ohm source and load behind the model's coupling capacitors.
PORTS = {"open": "* the RF ports open: 1 Gohm, a DC path\nrin rfin 0 1e9\nrout rfout 0 1e9\n",
         "board": f".include {ROOT / 'benches' / 'board.inc'}\n"}


class Wave:
    """Logic levels of wrdata's columns, sampled at any time."""

    NAMES = ["code4", "code3", "code2", "code1", "code0", "half", "hdr_off", "done", "err",
             "cmp_clk", "start", "fuse_en", "iset", "bias_ok"]

    def __init__(self, path, vdd):
        if not path.is_file():
            raise BenchError(f"the logic run wrote no {path}")
        d = np.loadtxt(path)
        if d.ndim != 2 or d.shape[1] != len(self.NAMES) + 1 or len(d) < 100:
            raise BenchError(f"{path}: shape {d.shape}, expected {len(self.NAMES) + 1} columns")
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

    def high_time(self, name, t1, t2):
        sel = (self.t >= t1) & (self.t < t2)
        t, hi = self.t[sel], self.v[name][sel] > self.vdd / 2
        return float(np.sum(np.diff(t) * hi[:-1]))


# checks a window of each kind makes: a judge that skipped one fails the bench
N_CHECKS = {"idle": 8, "search": 10, "missing": 10, "twice": 10, "during": 10, "fuse": 12,
            "early": 12, "drop": 10}


def judge(wave, expect):
    """Failed checks, and the per-window figures: (fails, n_checks, search clocks, bias clocks)."""
    fails = []
    n_checks = 0
    search_clocks, bias_clocks = [], []

    def check(ok, what):
        nonlocal n_checks
        n_checks += 1
        if not ok:
            fails.append(what)

    for w in expect:
        t0, kind, end = w["t0"], w["kind"], w["t0"] + w["w"]
        n0 = n_checks
        tag = f"{kind} target {w['target']} at {t0 * 1e6:.1f} us"
        dones = wave.rises("done", t0, end)
        cclk = wave.rises("cmp_clk", t0, end)
        hdr = wave.rises("hdr_off", t0, end)
        tc = end - CHECK_BEFORE_END
        ts = t0 + w["pulses"][0] if w["pulses"] else t0
        if kind == "idle":
            check(wave.code(t0 + 0.1e-6) == 16, f"{tag}: code {wave.code(t0 + 0.1e-6)} after reset, not 16")
            for name in ("half", "hdr_off", "done", "err", "cmp_clk"):
                check(wave.bit(name, t0 + 0.1e-6) == 0, f"{tag}: {name} high after reset")
            check(not dones and not cclk, f"{tag}: a search ran with no START")
            check(wave.bit("bias_ok", end - 1e-9) == 1, f"{tag}: bias_ok not up by the end of the idle window")
        elif kind == "fuse":
            tf, tr, tl = t0 + T_FUSE_ON, t0 + T_REFUSED, t0 + T_FUSE_OFF
            check(wave.code(tf + 20e-9) == FUSE_CODE, f"{tag}: code {wave.code(tf + 20e-9)} with FUSE_EN up, not the fuses' {FUSE_CODE}")
            check(all(wave.bit(n, tf + 5 * TCLK) == 0 for n in ("hdr_off", "done", "err", "half")),
                  f"{tag}: hdr_off, done, err or half high 5 clocks after FUSE_EN rose")
            check(wave.code(tf + 5 * TCLK) == FUSE_CODE, f"{tag}: code left the fuses while FUSE_EN was up")
            check(not wave.rises("cmp_clk", tf + 5 * TCLK, end), f"{tag}: a comparator clock with FUSE_EN up or after it")
            check(wave.bit("err", tr + 6 * TCLK) == 1, f"{tag}: a START with FUSE_EN up not refused (TRIM_ERR low)")
            check(wave.bit("done", tr + 6 * TCLK) == 0, f"{tag}: TRIM_DONE high after a refused START")
            check(wave.code(tr + 6 * TCLK) == FUSE_CODE, f"{tag}: code left the fuses after a refused START")
            check(wave.bit("err", tl - TCLK) == 1, f"{tag}: the refusal's TRIM_ERR did not hold while FUSE_EN was up")
            check(wave.code(tl + 5 * TCLK) == 16, f"{tag}: code {wave.code(tl + 5 * TCLK)} after FUSE_EN fell, not 16")
            check(wave.bit("err", tl + 5 * TCLK) == 0, f"{tag}: TRIM_ERR still high after FUSE_EN fell")
            check(wave.bit("hdr_off", tl + 5 * TCLK) == 0, f"{tag}: the header off after FUSE_EN fell")
            check(not dones, f"{tag}: TRIM_DONE rose in a stopped or refused search")
        elif kind == "drop":
            td = t0 + T_DROP
            check(len(dones) == 1, f"{tag}: TRIM_DONE rose {len(dones)} times, not once")
            lag = (dones[0] - td) / TCLK if dones else float("nan")
            check(1 <= lag <= 4, f"{tag}: TRIM_DONE {lag:.1f} clocks after bias_ok fell, not 2 to 3")
            check(wave.code(td + 4 * TCLK) == 16, f"{tag}: code {wave.code(td + 4 * TCLK)} 4 clocks after bias_ok fell, not 16")
            check(not wave.rises("cmp_clk", td + 4 * TCLK, end) and len(cclk) < 6,
                  f"{tag}: the search went on after bias_ok fell ({len(cclk)} comparator clocks)")
            check(wave.bit("hdr_off", td + 4 * TCLK) == 0, f"{tag}: the header off after the search stopped")
            check(wave.code(tc) == 16, f"{tag}: code {wave.code(tc)} at the window's end, not 16")
            check(wave.bit("err", tc) == 1, f"{tag}: TRIM_ERR low after the bias was lost")
            check(wave.bit("done", tc) == 1, f"{tag}: TRIM_DONE low after the bias was lost")
            check(wave.bit("half", tc) == 0, f"{tag}: half high after the search stopped")
            check(wave.bit("hdr_off", tc) == 0, f"{tag}: the header off at the window's end")
        else:
            # search, missing, twice, during, early: one search or two, DONE once
            n_search = 2 if kind in ("twice", "during") else 1
            check(len(dones) == 1, f"{tag}: TRIM_DONE rose {len(dones)} times, not once")
            if kind == "early":
                tb = t0 + T_BIAS_HIGH
                want, ref = BIAS_CLOCKS - 0.5, tb
                check(wave.bit("done", t0 + T_BIAS_HIGH - 0.1e-6) == 0,
                      f"{tag}: TRIM_DONE still high with a START waiting for bias_ok")
                check(not wave.rises("cmp_clk", t0, tb + (2 + HOLDOFF) * TCLK),
                      f"{tag}: a comparator clock before bias_ok and the hold-off")
            else:
                want, ref = SEARCH_CLOCKS - 0.5 + (n_search - 1) * (SEARCH + 1), ts
            clocks = (dones[0] - ref) / TCLK if dones else float("nan")
            check(want - 1 <= clocks <= want + 1,
                  f"{tag}: TRIM_DONE {clocks:.1f} clocks after {'bias_ok' if kind == 'early' else 'START'}, not {want}")
            (bias_clocks if kind == "early" else search_clocks if n_search == 1 else []).append(clocks)
            check(len(cclk) == 6 * n_search and len(hdr) == 6 * n_search,
                  f"{tag}: {len(cclk)} comparator clocks and {len(hdr)} header openings, not {6 * n_search}")
            # each compare: the header opened MEAS clocks before cmp_clk, and
            # on for the settle phases: open (MEAS + 1) clocks a decision
            lead = [c - max([h for h in hdr if h < c], default=-1.0) for c in cclk]
            check(all(abs(x - MEAS * TCLK) < 20e-9 for x in lead),
                  f"{tag}: the header did not open {MEAS} clocks before each compare ({[round(x * 1e9) for x in lead]} ns)")
            t_open = wave.high_time("hdr_off", t0, end)
            check(abs(t_open - 6 * n_search * (MEAS + 1) * TCLK) < 6 * n_search * 10e-9,
                  f"{tag}: the header off {t_open * 1e6:.3f} us, not {6 * n_search * (MEAS + 1) * TCLK * 1e6:.1f}")
            got, err = wave.code(tc), wave.bit("err", tc)
            check(got == w["code"], f"{tag}: code {got}, the model's table gives {w['code']} (IREF {w['iref'] * 1e3:.4f} mA)")
            check(err == w["err"], f"{tag}: TRIM_ERR {err}, expected {w['err']}")
            check(wave.bit("done", tc) == 1, f"{tag}: TRIM_DONE low at the end of the window")
            check(wave.bit("hdr_off", tc) == 0, f"{tag}: the header off after the search")
            check(wave.bit("half", tc) == 0, f"{tag}: half high after the search")
        if n_checks - n0 != N_CHECKS[kind]:
            raise BenchError(f"the judge made {n_checks - n0} checks in a window of kind {kind}, "
                             f"not {N_CHECKS[kind]}")
    return fails, n_checks, search_clocks, bias_clocks


def model_text():
    if not OSDI.is_file():
        raise BenchError(f"no {OSDI}: run make")
    pars = " ".join(f"{k}={v:g}" for k, v in MODEL.items())
    return f".model devra_model devra {pars}\n"


def deck(name):
    """A deck of benches/logic/ with signoff's header, the OSDI model loaded first.

    Includes of the project's files are made absolute; model.inc,
    stimulus.inc and ports.inc are written into the run folder by this script."""
    src = ROOT / "benches" / "logic" / name
    lines = src.read_text().splitlines()
    out = [lines[0], ".control", f"pre_osdi {OSDI}", ".endc",
           f".include {runner.env('SIGNOFF_HEADER')}"]
    for line in lines[1:]:
        m = re.match(r"^\.include\s+(\S+)", line, re.I)
        if m and m.group(1) not in ("model.inc", "stimulus.inc", "ports.inc"):
            path = (src.parent / m.group(1)).resolve()
            if not path.exists():
                raise BenchError(f"{src}: no file {path}")
            line = f".include {path}"
        out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out) + "\n"


def run_case(case, text, model, stim):
    """The logic deck with the RF ports of `case`, in its own folder of the run
    folder (two run side by side); the path of its wrdata file."""
    wd = runner.workdir() / case
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "model.inc").write_text(model)
    (wd / "stimulus.inc").write_text(stim)
    (wd / "ports.inc").write_text(PORTS[case])
    dat = wd / "logic.dat"
    if dat.exists():
        dat.unlink()
    (wd / "logic.sp").write_text(text)
    try:
        p = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=wd, capture_output=True, text=True,
                           timeout=1800)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"logic ({case} ports): ngspice timed out") from exc
    log = wd / "logic.log"
    log.write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    runner.judge_run(f"logic ({case} ports)", p.returncode, p.stdout, p.stderr, log)
    if "logic run done" not in p.stdout:
        raise BenchError(f"logic ({case} ports): the run did not finish (log {log})")
    return dat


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
    model = model_text()
    (wd / "model.inc").write_text(model)
    figs = runner.run_deck("table", deck("table.sp"))
    table = {}
    for k in range(64):
        (i_ma,) = runner.need(figs, f"i_{k}", where="table")
        table[(k // 2, k % 2)] = i_ma * 1e-3
    steps = np.diff([table[(k // 2, k % 2)] for k in range(64)])
    if not (steps > 0).all():
        raise BenchError("the model's current does not rise with every half step: no search can be judged")
    seq = windows()
    stim, expect = stimulus(seq, table, vdd)
    text = deck("logic.sp")
    # the same searches with the RF ports open and with the board's parts, side by side
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {case: pool.submit(run_case, case, text, model, stim) for case in PORTS}
        dats = {case: f.result() for case, f in futures.items()}
    out = {}
    fails_all = []
    n_checks = 0
    for case, dat in dats.items():
        fails, n, sc, bc = judge(Wave(dat, vdd), expect)
        fails_all += [f"{case} ports: {f}" for f in fails]
        n_checks += n
        out[f"failures_{case}"] = len(fails)
        if case == "open":
            if not sc or not bc:
                raise BenchError("no search time was measured")
            out["search_clocks"] = float(np.median(sc))
            out["bias_to_done_clocks"] = float(np.median(bc))
    fails_all += [f"reset test: {int(reset_wrong)} samples with a wrong reset value"] * (reset_wrong > 0)
    for f in fails_all:
        print(f"FAIL: {f}", file=sys.stderr)
    searches = sum(1 + (w["kind"] in SECOND_START) for w in expect if w["kind"] not in ("idle", "fuse", "drop"))
    return {"failures": len(fails_all), "x_outputs": x_outputs, "checks": n_checks,
            "searches": searches * len(PORTS),
            "codes_seen": len({w["code"] for w in expect if w["kind"] != "idle"}),
            "reset_samples": reset_samples,
            "lsb_ua": (table[(31, 0)] - table[(0, 0)]) / 31 * 1e6, **out}


if __name__ == "__main__":
    runner.main(body)
