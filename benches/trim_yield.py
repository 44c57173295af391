"""The trim yield over process: the SystemVerilog search around the model, a fixed-seed set of samples."""
import argparse
import json
import os
import shutil
import tomllib
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic  # noqa: E402
import model  # noqa: E402
import runner  # noqa: E402
from runner import BenchError  # noqa: E402

ROOT = runner.ROOT
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
# the bias_trim row's limit, from the locked limits
LIMIT_PCT = next(r["max"] for r in tomllib.loads((ROOT / "signoff" / "devra.limits.toml").read_text())["spec"]
                 if r["name"] == "bias_trim")
CODE_AT = 16      # the bias path is fitted about the reset code
# the kit's global process statistics (the *_stat sections), tt conditions
HEADER = """* process sample {seed}
.lib {m}/cornerMOSlv.lib mos_tt_stat
.lib {m}/cornerMOShv.lib mos_tt_stat
.lib {m}/cornerRES.lib res_typ_stat
.lib {m}/cornerCAP.lib cap_typ_stat
.lib {m}/cornerHBT.lib hbt_typ_stat
.lib {m}/cornerDIO.lib dio_tt_stat
.include {m}/sg13g2_bondpad.lib
.option seed={seed} method=gear reltol=1e-4 rshunt=1e10
.temp 27
.param vdd=1.2
.param vddh=3.3
"""


class SampleFailed(Exception):
    """A sample whose bias bench or search gave no result: the stage, the last
    figure its log printed (the point after it is where the run stopped) and
    ngspice's cause."""

    def __init__(self, stage, exc, log):
        last = "none"
        if log.is_file():
            figs = [l.split("=")[0].strip() for l in log.read_text().split("--- stderr ---")[0].splitlines()
                    if runner.FIGURE.match(l) and l.split("=", 1)[1].strip()]
            last = figs[-1] if figs else "none"
        super().__init__(f"{stage}, stopped after figure {last}: {exc}")
        self.stage = stage


def run_sample(seed, cells, out, lines):
    wd = out / f"sample_{seed}"
    if wd.exists():
        shutil.rmtree(wd)
    wd.mkdir(parents=True)
    shutil.copy(MODELS.parent / ".spiceinit", wd / ".spiceinit")
    (wd / "header.spice").write_text(HEADER.format(seed=seed, m=MODELS))
    env = {"SIGNOFF_HEADER": str(wd / "header.spice"), "SIGNOFF_NETLIST": str(cells),
           "SIGNOFF_DIR": str(wd)}
    os.environ.update(env, PDK="ihp-sg13g2")      # one sample a process at a time
    try:
        b = model.run_bias(lines, CODE_AT, 27.0)
    except BenchError as exc:
        raise SampleFailed("bias bench (benches/model_bias.sp)", exc, wd / "model_bias.log") from exc
    pars = {"m_ratio": b["m_ratio"], "idac0": b["idac0"], "idac_lsb": b["idac_lsb"],
            "k_cl": b["k_cl"], "vt_cl": b["vt_cl"]}
    (wd / "model.inc").write_text(".model devra_model devra "
                                  + " ".join(f"{k}={v:.8g}" for k, v in pars.items()) + "\n")
    try:
        figs = runner.run_deck("search", logic.deck("search.sp"))
        code, err, i_ma = runner.need(figs, "code", "err", "i_cells_ma", where="search")
    except BenchError as exc:
        raise SampleFailed("search (benches/logic/search.sp)", exc, wd / "search.log") from exc
    rec = {"seed": seed, "code": int(round(code)), "err": int(round(err)), "i_ma": i_ma,
           "err_pct": abs(i_ma - 10.0) / 10.0 * 100, "i16_ma": b["i_code"], **pars}
    (wd / "sample.json").write_text(json.dumps(rec, indent=1) + "\n")
    return rec


def one(args):
    """One sample's record: its figures, or the stage that failed and why (never dropped)."""
    seed, cells, out, lines = args
    try:
        return run_sample(seed, Path(cells), Path(out), lines)
    except SampleFailed as exc:
        return {"seed": seed, "failed": str(exc), "stage": exc.stage}
    except Exception as exc:      # anything else still gives the sample a stated state
        return {"seed": seed, "failed": f"{type(exc).__name__}: {exc}", "stage": "trim_yield.py"}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cells", default=str(ROOT / "build/signoff/devra/spec/model/tt/cells.spice"),
                    help="the cells' netlist as signoff gave the model bench (extracted core)")
    ap.add_argument("--samples", type=int, default=100)
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--out", default=str(ROOT / "build" / "yield"))
    ap.add_argument("--run", required=True, help="the run's name, as the list of runs gives it")
    ap.add_argument("--png", default=str(ROOT / "docs" / "trim_yield.png"))
    ap.add_argument("--report-only", action="store_true",
                    help="write the report again from the samples.json of the last run")
    args = ap.parse_args()
    cells = Path(args.cells).resolve()
    lines_path = ROOT / "build" / "synth" / "lines.json"
    for p in (cells, lines_path, logic.OSDI, ROOT / "build/rtl/devra_trim.vvp"):
        if not p.is_file():
            sys.exit(f"trim yield: no {p}")
    lines = json.loads(lines_path.read_text())
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if args.report_only:
        recs = json.loads((out / "samples.json").read_text())
        if len(recs) != args.samples:
            sys.exit(f"trim yield: samples.json holds {len(recs)} samples, not {args.samples}")
    else:
        from multiprocessing import Pool
        with Pool(args.jobs) as pool:
            recs = pool.map(one, [(s, str(cells), str(out), lines) for s in range(1, args.samples + 1)])
    done = [r for r in recs if "failed" not in r]
    failed = [r for r in recs if "failed" in r]
    ok = [r for r in done if r["err_pct"] <= LIMIT_PCT and not r["err"]]
    hist = np.bincount([r["code"] for r in done], minlength=32)
    lines_md = [f"<!-- Generated by `make trim-yield` (benches/trim_yield.py), run {args.run}. -->",
                f"Trim yield over process: {args.samples} samples of the kit's global statistics (the",
                "*_stat sections, seeds 1.."
                f"{args.samples}) at tt conditions (1.2 V, 3.3 V, 27 C). Each sample's bias path is",
                f"fitted about code {CODE_AT} on the cells' netlist ({cells.name} of the model bench: the",
                "extracted core), then the SystemVerilog search runs around the model through d_cosim",
                f"against the tester's 10 mA; a sample passes when the model's trimmed current is within",
                f"{LIMIT_PCT:g} % of 10 mA and TRIM_ERR is low. Mismatch is not drawn here (the trim row's",
                f"mismatch samples cover it); the model's DAC is linear about code {CODE_AT}. Run {args.run}.", "",
                f"- samples run: {len(done)} of {args.samples}; failed runs: {len(failed)}"
                + (" (each listed below with its stage and cause; none counted as passed)" if failed else ""),
                f"- within {LIMIT_PCT:g} %: {len(ok)} of {len(done)} run ({100 * len(ok) / max(len(done), 1):.1f} %); "
                f"{len(ok)} of all {args.samples} samples"]
    if done:
        e = np.array([r["err_pct"] for r in done])
        i16 = np.array([r["i16_ma"] for r in done])
        lines_md += [f"- trimmed error: median {np.median(e):.2f} %, worst {e.max():.2f} % (seed "
                     f"{done[int(np.argmax(e))]['seed']})",
                     f"- untrimmed current at code {CODE_AT}: {i16.mean():.3f} mA mean, {100 * i16.std(ddof=1) / i16.mean():.2f} % sigma",
                     f"- codes {min(r['code'] for r in done)}..{max(r['code'] for r in done)}; "
                     f"TRIM_ERR in {sum(r['err'] for r in done)}",
                     "", "| code | " + " | ".join(str(c) for c in range(32) if hist[c]) + " |",
                     "|---|" + "---|" * int((hist > 0).sum()),
                     "| samples | " + " | ".join(str(hist[c]) for c in range(32) if hist[c]) + " |"]
    lines_md += [f"\nFailed run, seed {r['seed']}, in the {r.get('stage', '?')}: {r['failed']}" for r in failed]
    (out / "yield.md").write_text("\n".join(lines_md) + "\n")
    (out / "samples.json").write_text(json.dumps(recs, indent=1) + "\n")
    print("\n".join(lines_md))
    if done:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(figsize=(5, 2.6))
        ax.bar(range(32), hist)
        ax.set(xlabel="trimmed code", ylabel="samples",
               title=f"trim over {len(done)} process samples: {len(ok)} within {LIMIT_PCT:g} % (make trim-yield)")
        ax.title.set_fontsize(8)
        fig.tight_layout()
        fig.savefig(args.png, dpi=90)
        plt.close(fig)
    sys.exit(1 if failed or not done else 0)


if __name__ == "__main__":
    main()
