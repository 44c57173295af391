"""DEVRA untrimmed mismatch sigma, broken down by block (R20, R25)."""
import argparse
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runner  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
BLOCKS = ["gaincell", "replica", "dac5", "lshv", "dacref", "sense", "comparator"]
CORNERS = {  # process, temp, vdd, res/cap/hbt
    "tt": ("tt", 27, 1.2, "typ"), "ss_hot": ("ss", 85, 1.08, "wcs"),
    "ss_cold": ("ss", -40, 1.08, "wcs"), "ff_cold": ("ff", -40, 1.32, "bcs")}
DEVICE = re.compile(r"^(X\S+\s.*\b(sg13_[lh]v_[np]mos|npn13G2|rppd|rsil)\b.*)$", re.I)


def header(corner, vddh, seed):
    """The kit's mismatch libraries of the corner and .option seed, as signoff sets them for a sample."""
    p, t, vdd, rc = CORNERS[corner]
    return "\n".join([
        f"* {corner} vddh={vddh} seed={seed}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{p}_mismatch",
        f".lib {MODELS}/cornerMOShv.lib mos_{p}_mismatch",
        f".lib {MODELS}/cornerRES.lib res_{rc}_mismatch",
        f".lib {MODELS}/cornerCAP.lib cap_{rc}_mismatch",
        f".lib {MODELS}/cornerHBT.lib hbt_{rc}_mismatch",
        f".lib {MODELS}/cornerDIO.lib dio_{p}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".option seed={seed} method=gear reltol=1e-4 rshunt=1e10",
        f".temp {t}", f".param vdd={vdd}", f".param vddh={vddh}"]) + "\n"


def netlist(workdir, on):
    """All leaf cells in one file; devices of blocks not in `on` get mm_ok=0."""
    out = []
    for b in BLOCKS:
        text = (ROOT / "build" / "netlist" / f"{b}.spice").read_text()
        # dac5's netlist carries a copy of lshv; lshv is its own block here
        text = re.sub(r"^\.subckt lshv .*?^\.ends\s*$", "", text, flags=re.S | re.M) if b != "lshv" else text
        if b not in on:
            text = "\n".join(l + " mm_ok=0" if DEVICE.match(l) else l for l in text.splitlines())
        out.append(text)
    # the core's own level (xschem/core.sch), without its children's copies
    core = (ROOT / "build" / "netlist" / "core.spice").read_text()
    m = re.search(r"^\.subckt core .*?^\.ends\s*$", core, flags=re.S | re.M)
    if not m:
        raise RuntimeError("build/netlist/core.spice has no .subckt core")
    out.append(m.group(0))
    path = workdir / ("cells_" + "_".join(sorted(on)) + ".spice")
    path.write_text("\n".join(out) + "\n")
    return path


def deck(cells, corner, vddh, seed):
    """benches/live_op.sp at code 16: the cells' current at the operating point."""
    body = (ROOT / "benches" / "live_op.sp").read_text().splitlines()
    lines = [body[0], header(corner, vddh, seed), f".include {cells}"]
    for l in body[1:]:
        m = re.match(r"^\.include\s+(\S+)", l)
        lines.append(f".include {(ROOT / 'benches' / m.group(1)).resolve()}" if m else l)
    return "\n".join(lines) + "\n"


def run(workdir, text):
    (workdir / "s.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run(["ngspice", "-b", "s.sp"], cwd=workdir, capture_output=True, text=True,
                       timeout=600, env=env)
    return live_current(r.returncode, r.stdout, r.stderr)


def live_current(returncode, stdout, stderr):
    """i_live_ma of one run's output; RuntimeError if the run failed or printed none."""
    try:
        (value,) = runner.need(runner.judge_run("sigma", returncode, stdout, stderr), "i_live_ma",
                               where="sigma")
    except runner.BenchError as exc:
        raise RuntimeError(f"run failed: {exc}: {stdout[-2000:]}{stderr[-2000:]}") from None
    return value


def case_line(name, vals):
    """One case's line: mean, sigma in % of the mean, least, most, every seed."""
    if len(vals) < 2:
        raise RuntimeError(f"{name}: {len(vals)} seeds, two at least for a sigma")
    mu = statistics.mean(vals)
    sg = statistics.stdev(vals) / mu * 100
    return (f"{name}: mean {mu:.4f} mA sigma {sg:.2f} % min {min(vals):.4f} max {max(vals):.4f} "
            "seeds " + " ".join(f"{v:.4f}" for v in vals))


def pairs(folder):
    """Sample by sample: the live operating point and the transient's final
    current of the start-up bench's idle case (make sigma-transient)."""
    rows = []
    for d in sorted(Path(folder).glob("*_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1])):
        try:
            live, fin = runner.need(runner.parse_figures((d / "command.log").read_text()),
                                    "i_live_ma", "i_final_ma", where=f"{d}/command.log")
        except runner.BenchError as exc:
            raise RuntimeError(str(exc)) from None
        rows.append((d.name, live, fin))
    if len(rows) < 24:
        raise RuntimeError(f"{folder}: {len(rows)} samples, at least 24 wanted")
    print(f"# {folder}: cells' current at code 16, mA: operating point, transient, difference in %")
    for name, op, tr in rows:
        print(f"{name}: {op:.4f} {tr:.4f} {100 * (tr - op) / op:+.3f}")
    for label, k in (("operating point", 1), ("transient", 2)):
        v = [r[k] for r in rows]
        print(f"{label}: mean {statistics.mean(v):.4f} mA sigma {statistics.stdev(v) / statistics.mean(v) * 100:.2f} %")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--pairs", help="a start-up bench folder of samples: op against transient")
    ap.add_argument("--corner", default="ss_cold")
    ap.add_argument("--vddh", default="3.0")
    ap.add_argument("--seeds", type=int, default=24)
    a = ap.parse_args()
    if a.pairs:
        pairs(a.pairs)
        return
    wd = ROOT / "build" / "sigma"
    wd.mkdir(parents=True, exist_ok=True)
    (wd / ".spiceinit").write_text((PDK / "libs.tech" / "ngspice" / ".spiceinit").read_text())
    cases = [("all", set(BLOCKS))] + [(b, {b}) for b in BLOCKS]
    res = wd / f"sigma_{a.corner}_{a.vddh}.txt"
    lines = [f"# benches/sigma.py --corner {a.corner} --vddh {a.vddh} --seeds {a.seeds}: "
             "cells' current at code 16, operating point, mismatch on for the named block(s)"]
    for name, on in cases:
        cells = netlist(wd, on)
        vals = [run(wd, deck(cells, a.corner, a.vddh, s)) for s in range(1, a.seeds + 1)]
        lines.append(case_line(name, vals))
        print(lines[-1].split(" seeds ")[0], flush=True)
    res.write_text("\n".join(lines) + "\n")
    print(f"written {res}")


if __name__ == "__main__":
    main()
