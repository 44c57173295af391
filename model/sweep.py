"""The Verilog-A model over VDDH and temperature with the parameters and code of one model bench run (make model-sweep)."""
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import sp  # noqa: E402

VDDH = (3.0, 3.3, 3.6)
TEMPS = (-40, 27, 85)
VCC = 1.2


def deck(card, code, vddh, temp, osdi):
    b = [(code >> k) & 1 for k in range(5)]
    return "\n".join([
        f"DEVRA model at VDDH {vddh} V, {temp} C, code {code}",
        f".include {card}",
        f".temp {temp}",
        f"vcc vcc 0 {VCC}",
        f"vddh vddh 0 {vddh}",
        *[f"vb{k} code{k} 0 {b[k] * VCC}" for k in range(5)],
        "vhf half 0 0", "vten trim_en 0 0", "vck cmp_clk 0 0",
        "vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50",
        "vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50",
        "nan rfin rfout vcc vddh 0 iref trim_en cmp_clk cmp code4 code3 code2 code1 code0 half devra_m",
        ".control", "set num_threads=1", f"pre_osdi {osdi}", "op",
        "let i_cells_ma = -i(vcc)*1000", 'echo "i_cells_op_ma = $&i_cells_ma"',
        "sp lin 600 0.1G 60G", "set wr_singlescale", "wrdata sweep.dat S_1_1 S_2_1 S_1_2 S_2_2",
        ".endc", ".end", ""])


def main(run, out):
    run, out = Path(run), Path(out)
    card = (run / "devra_model.inc").resolve()
    params = json.loads((run / "params.json").read_text())
    code = params["code"]
    osdi = (ROOT / "build" / "model" / "devra.osdi").resolve()
    out.mkdir(parents=True, exist_ok=True)
    rows = []
    for vddh in VDDH:
        for temp in TEMPS:
            (out / "sweep.sp").write_text(deck(card, code, vddh, temp, osdi))
            (out / "sweep.dat").unlink(missing_ok=True)
            proc = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=out, capture_output=True, text=True, timeout=300)
            log = proc.stdout + proc.stderr
            if proc.returncode != 0 or "rror" in log:
                sys.exit(f"model-sweep: ngspice failed at {vddh} V, {temp} C:\n{log[-2000:]}")
            i_ma = [float(l.split("=")[1]) for l in proc.stdout.splitlines() if l.startswith("i_cells_op_ma")]
            if not i_ma:
                sys.exit(f"model-sweep: no i_cells_op_ma at {vddh} V, {temp} C")
            sp.touchstone_from_wrdata(out / "sweep.dat", out / f"model_{vddh}V_{temp}C.s2p",
                                      f"DEVRA model, VDDH {vddh} V, {temp} C, code {code}")
            fig = sp.figures_from(*sp.read_touchstone(out / f"model_{vddh}V_{temp}C.s2p"))
            rows.append((vddh, temp, i_ma[0], fig["s21_1g_db"], fig["s21_10g_db"], fig["flat_pm_db"]))
    lines = [f"model-sweep: parameters and code {code} of {run} (corner {params['corner']}), VCC {VCC} V",
             "| VDDH (V) | T (C) | cells (mA) | S21 1 GHz (dB) | S21 10 GHz (dB) | flatness 1-18 GHz (+-dB) |",
             "|---|---|---|---|---|---|"]
    lines += ["| %.1f | %d | %.3f | %.2f | %.2f | %.2f |" % r for r in rows]
    (out / "sweep.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: sweep.py RUNFOLDER OUTFOLDER")
    main(sys.argv[1], sys.argv[2])
