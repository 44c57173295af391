"""The model bench: the Verilog-A model against the transistors on S21 at 10 GHz, at one corner,
and the model's PRBS7 eye and long-run (CID) eye at 10 and 25 Gb/s (benches/eye.py) on its card."""
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eye  # noqa: E402
import model_fit  # noqa: E402
import runner  # noqa: E402
import sp as spbench  # noqa: E402
from runner import BenchError  # noqa: E402

ROOT = runner.ROOT
LINES = ROOT / "build" / "synth" / "lines.json"
OSDI = ROOT / "build" / "model" / "devra.osdi"
VA = ROOT / "model" / "devra.va"


def line_params(lines):
    """The model's line parameters from lines.json (N = 4, the topology of the .va)."""
    if lines.get("n") != 4:
        raise BenchError(f"lines.json: N = {lines.get('n')}, the model is written for 4")
    secs = [(s["a"], s["b"], s["lumped_at"]) for s in lines["tl"]["sections"]]
    want = [("ct0", "cl1", None), ("cl1", "cl2", None), ("cl2", "cm", "cm"),
            ("cm", "cl3", "cm"), ("cl3", "cl4", None), ("cl4", "ct4", None)]
    if secs != want:
        raise BenchError(f"lines.json: collector sections {secs}, the model has {want}")
    ln = [s["len"] for s in lines["tl"]["sections"]]
    if ln[0] != ln[5] or ln[1] != ln[4] or ln[2] != ln[3]:
        raise BenchError(f"lines.json: section lengths {ln} are not symmetric")
    tl, ch, off = lines["tl"], lines["choke"], lines["offdie"]
    if len(ch["sections"]) != 3 or ch["sections"][2][3] != 0:
        raise BenchError(f"lines.json: choke sections {ch['sections']}, the model has three, the last "
                         "with no shunt C")
    p = {"lg2": lines["lg"] / 2, "rlg2": lines["rlg2"], "l_tb": lines["l_tb"], "r_tb": lines["r_tb"],
         "c_pad": lines["pad"]["c"], "feed_l": lines["feed"]["l"], "feed_c": lines["feed"]["c"],
         "feed_r": lines["feed"]["r"], "l_c": lines["l_c"], "r_lc": lines["r_lc"],
         "tl_lp": tl["lp"], "tl_cp": tl["cp"], "tl_rp": tl["rp"],
         "len_half": ln[0], "len_full": ln[1], "len_mid": ln[2],
         "ch_l_lump": ch["l_lump"], "ch_r_lump": ch["r_lump"],
         "ch_rdc": ch["r_dc"], "ch_c": ch["c_tip"], "r_hdr": lines["r_hdr"],
         "off_cin": off["c_in"], "off_cout": off["c_out"], "off_esl": off["esl"], "off_esr": off["esr"],
         "c_mount": off["c_mount"], "c_vb": off["c_vb"], "l_vb": off["l_vb"], "r_vb": off["r_vb"],
         "r_ret": off["r_ret"]}
    for j, (l, r, c, cs) in enumerate(ch["sections"], 1):
        p.update({f"ch{j}_l": l, f"ch{j}_r": r, f"ch{j}_c": c})
        if j < 3:
            p[f"ch{j}_cs"] = cs
    for tag, key in (("cac", "cac"), ("dec", "cdec")):
        a = lines[key]
        pl = a["plate"]
        p.update({f"{tag}_n": a["n"], f"{tag}_lskin": pl["lskin"], f"{tag}_rskin": pl["rskin"],
                  f"{tag}_lmim": pl["lplate"] + pl["lfeed"] - pl["lskin"], f"{tag}_rmim": pl["rmim"],
                  f"{tag}_cmim": pl["c"], f"{tag}_lfeed": pl["lfeed"], f"{tag}_cox": pl["cox"],
                  f"{tag}_csub": pl["csub"], f"{tag}_rsub": pl["rsub"]})
    return p


def va_parameters():
    """Names of the parameters model/devra.va declares."""
    names = []
    for line in VA.read_text().splitlines():
        line = line.split("//", 1)[0].strip()
        if line.startswith("parameter real"):
            for part in line[len("parameter real"):].rstrip(";").split(","):
                names.append(part.split("=")[0].strip())
    return names


def model_card(params):
    declared = set(va_parameters())
    missing = declared - set(params)
    extra = set(params) - declared
    if missing or extra:
        raise BenchError(f"model card: not given {sorted(missing)}, not in the .va {sorted(extra)}")
    lines = ["* written by benches/model.py: the model's parameters at this corner", ".model devra_m devra"]
    lines += [f"+ {k}={params[k]:.8g}" for k in sorted(params)]
    return "\n".join(lines) + "\n"


def s21_db(path):
    f, s = spbench.read_touchstone(path)
    return f, 20 * np.log10(np.abs(s[:, 1, 0])), s


# The replica node's own impedance (model/devra.va's r_vbias + s l_vbias), from
# benches/model_bias.sp's points: R at 100 kHz, L on 20 and 200 MHz.
ZVB_POINTS = (("100k", 1e5), ("20m", 20e6), ("200m", 200e6))
R_VBIAS_MAX = 1e3        # ohm: no replica node is this high (the diode replica 20..39 ohm)
L_VBIAS_MAX = 1e-6       # H: no on-die node is this inductive (the board's C_VB is behind 1 nH)
X_CAP_MAX = 0.1          # a node that fits a negative L may be capacitive by this share of its R
R_NEG_MAX = 1.0          # ohm: the buffered node's real part at 100 kHz may fall this far below zero


def vbias_fit(z):
    """r_vbias and l_vbias from the node's impedance z = {"100k": Z, "20m": Z,
    "200m": Z} (complex, ohm): R = |Z(100 kHz)|, L the least-squares fit of
    Im Z = w L at 20 and 200 MHz. A negative fitted L (the node a little
    capacitive there, as the diode replica is, its R falling 32 to 30 ohm
    from 1 to 100 MHz at tt) is no series inductance: the node is taken as
    resistive (L = 0) while its reactance stays within X_CAP_MAX of its R
    at every point, and fails the bench beyond. Fails on a real part at
    100 kHz below -R_NEG_MAX, an |Z| not in (0, R_VBIAS_MAX] or an L above
    L_VBIAS_MAX; a missing or not finite
    point fails too. Returns r, l, l_fit (the unconstrained L) and err_ohm,
    the largest |R + j w L - Z| over the points."""
    try:
        pts = [(2 * math.pi * f, complex(z[k])) for k, f in ZVB_POINTS]
    except (KeyError, TypeError, ValueError) as exc:
        raise BenchError(f"vbias fit: no impedance point {exc}") from None
    if not all(math.isfinite(v.real) and math.isfinite(v.imag) for _, v in pts):
        raise BenchError(f"vbias fit: an impedance point is not finite: {z}")
    # R is |Z(100 kHz)|. The buffered node (R31) is a fraction of an ohm there,
    # and its real part may be a little below zero (-0.133 ohm at ss_hot, run
    # MD1: the loop's gain with the DAC's output conductance at rep); a series
    # R < 0 against the node's capacitors would make the model unstable, and
    # the magnitude bounds the node's effect on the base line's termination.
    # For the diode replica (20 to 39 ohm, almost real) |Z| is its real part.
    re0 = pts[0][1].real
    r = abs(pts[0][1])
    if re0 < -R_NEG_MAX or not 0 < r <= R_VBIAS_MAX:
        raise BenchError(f"vbias fit: the replica node's resistance {re0:g} ohm (|Z| {r:g} ohm) "
                         f"at 100 kHz is not plausible (real part -{R_NEG_MAX:g} .. "
                         f"{R_VBIAS_MAX:g} ohm)")
    hi = pts[1:]
    l_fit = sum(w * v.imag for w, v in hi) / sum(w * w for w, _ in hi)
    l = l_fit
    if l_fit < 0:
        worst = max(abs(v.imag) / v.real if v.real > 0 else math.inf for _, v in pts)
        if worst > X_CAP_MAX:
            raise BenchError(f"vbias fit: the replica node is capacitive (X/R up to {worst:.3g}), "
                             f"not R + sL: {z}")
        l = 0.0
    if not l <= L_VBIAS_MAX:
        raise BenchError(f"vbias fit: the replica node's series inductance {l:g} H is not plausible "
                         f"(at most {L_VBIAS_MAX:g} H)")
    err = max(abs(complex(r, w * l) - v) for w, v in pts)
    return {"r": r, "l": l, "l_fit": l_fit, "err_ohm": err}


def run_bias(lines, code, temp):
    """benches/model_bias.sp at a code and beside it; the bias path's parameters."""
    lo, hi = (code - 1, code + 1) if 0 < code < 31 else ((1, 2) if code == 0 else (29, 30))
    bp = dict(runner.code_bits(code), **runner.code_bits(lo, "lo"), **runner.code_bits(hi, "hi"), rt_w=lines["rt"]["w"], rt_l=lines["rt"]["l"],
              pad_w=lines["pad"]["w"], pad_l=lines["pad"]["l"], tcorner=temp)
    bias = runner.run_deck("model_bias", runner.deck_text("model_bias.sp", bp))
    (i_code, i_lo, i_hi, i30, i36, itm40, it27, it85, iout, rt, cpad, icl1, icl2) = runner.need(
        bias, "i_code_ma", "i_lo_ma", "i_hi_ma", "i_vddh30_ma", "i_vddh36_ma", "i_tm40_ma",
        "i_t27_ma", "i_t85_ma", "iout_ma", "rt_ohm", "cpad_f", "icl_050_ma", "icl_065_ma",
        where="model_bias")
    zvb = {}
    for k, _ in ZVB_POINTS:
        re, im = runner.need(bias, f"zvb_{k}_re_ohm", f"zvb_{k}_im_ohm", where="model_bias")
        zvb[k] = complex(re, im)
    vb = vbias_fit(zvb)
    # the low clamp's square law through its two points (Vgs 0.5 and 0.65 V)
    if not 0 < icl1 < icl2:
        raise BenchError(f"model_bias: the low clamp's current {icl1:g}, {icl2:g} mA does not rise with Vgs")
    sk = (math.sqrt(icl2 * 1e-3) - math.sqrt(icl1 * 1e-3)) / 0.15
    m_ratio = i_code / iout
    lsb = (i_hi - i_lo) / (hi - lo) / m_ratio * 1e-3
    temps = np.array([-40.0, 27.0, 85.0])
    rel = np.array([itm40, it27, it85]) / i_code - 1
    dts = temps - temp
    tc1, tc2 = np.linalg.lstsq(np.column_stack([dts, dts * dts]), rel, rcond=None)[0]
    return {"i_code": i_code, "m_ratio": m_ratio, "idac_lsb": lsb,
            "idac0": i_code / m_ratio * 1e-3 - lsb * code, "k_vddh": (i36 - i30) / 0.6 / i_code,
            "tc1": tc1, "tc2": tc2, "rt": rt, "cpad": cpad, "r_vbias": vb["r"], "l_vbias": vb["l"],
            "vbias_fit": vb, "zvb": {k: [v.real, v.imag] for k, v in zvb.items()},
            "k_cl": sk * sk, "vt_cl": 0.5 - math.sqrt(icl1 * 1e-3) / sk}


def body():
    wd = runner.workdir()
    for path in (LINES, OSDI):
        if not path.exists():
            raise BenchError(f"no {path.relative_to(ROOT)}: run make")
    lines = json.loads(LINES.read_text())
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    temp = float(runner.env("SIGNOFF_TEMP"))
    vddh = float(runner.env("SIGNOFF_VDDH"))

    code, trim = runner.trim_code()
    (i_trim,) = runner.need(trim, "i_cells_ma", where="trim")

    # bias path
    bias = run_bias(lines, code, temp)
    runner.check_live(bias["i_code"], trim, "model_bias")
    m_ratio, lsb, idac0, k_vddh, tc1, tc2 = (bias[k] for k in ("m_ratio", "idac_lsb", "idac0", "k_vddh", "tc1", "tc2"))
    rt, cpad, k_cl, vt_cl, r_vbias, l_vbias = (
        bias[k] for k in ("rt", "cpad", "k_cl", "vt_cl", "r_vbias", "l_vbias"))

    # cells
    cell = runner.run_deck("model_cell", runner.deck_text("model_cell.sp", dict(
        runner.code_bits(code), rt_w=lines["rt"]["w"], rt_l=lines["rt"]["l"],
        r_cdc=lines["r_hdr"] + lines["choke"]["r_dc"])))
    (i_cell_op, vc_op) = runner.need(cell, "i_cells_op_ma", "vc_op_v", where="model_cell")
    runner.check_live(i_cell_op, trim, "model_cell")
    f, s = model_fit.read_cell_dat(wd / "cell.dat")
    y = model_fit.cell_blocks(f, s)
    try:
        fit, fit_err = model_fit.fit_cell(f, y.mean(axis=1))
        gms = [model_fit.fit_cell(f, y[:, k])[0]["gm"] for k in range(4)]
    except model_fit.FitError as exc:
        raise BenchError(f"cell fit: {exc}") from exc

    params = {k: fit[k] for k in ("g_in", "r_in", "c_pi", "c_bc", "tau_x", "g_out", "c_out", "c_s", "r_s")}
    params.update(gm_meas=fit["gm"], i_meas=i_cell_op / 4 * 1e-3, t_meas=temp, vc_op=vc_op,
                  v_knee=0.05, idac0=idac0, idac_lsb=lsb, m_ratio=m_ratio, k_vddh=k_vddh,
                  vddh_meas=vddh, tc1=tc1, tc2=tc2, vddh_on=2.0, vcc_on=0.6,
                  v_bit=0.02, v_cmp=1e-3, r_vbias=r_vbias, l_vbias=l_vbias, cap_k=cpad / lines["pad"]["c"],
                  k_cl=k_cl, vt_cl=vt_cl, v_cls=0.03,
                  rtb=rt, rtc=rt)
    params.update(line_params(lines))
    (wd / "params.json").write_text(json.dumps(
        {"corner": corner, "code": code, "params": params,
         "fit_rel_err": fit_err, "gm_cells": gms, "vbias_fit": bias["vbias_fit"],
         "zvb_ohm": bias["zvb"]}, indent=1, sort_keys=True) + "\n")
    card = wd / "devra_model.inc"
    card.write_text(model_card(params))

    # the model
    text = runner.deck_text("model.sp", runner.code_bits(code))
    head, rest = text.split("\n", 1)
    mod = runner.run_deck("model", f"{head}\n.include {card}\n{rest}")
    (code_m, i_model) = runner.need(mod, "code_used", "i_cells_op_ma", where="model")
    if int(round(code_m)) != code:
        raise BenchError(f"model: code_used {code_m:g} differs from the trim's code {code}")
    spbench.touchstone_from_wrdata(wd / "model.dat", wd / "model.s2p",
                                   f"DEVRA Verilog-A model, corner {corner}, code {code}",
                                   low=wd / "model_low.dat")

    # the transistors, as the sp bench runs them at the same code
    spbench.transistors_at(code, trim)

    fm, gm_db, sm = s21_db(wd / "model.s2p")
    ft, gt_db, st = s21_db(wd / "devra.s2p")
    if len(fm) != len(ft) or np.max(np.abs(fm - ft)) > 1.0:
        raise BenchError("the model's and the transistors' frequencies differ")
    band = (ft >= 1e9 * (1 - 1e-9)) & (ft <= 18e9 * (1 + 1e-9))
    m10 = float(np.interp(10e9, fm, gm_db))
    t10 = float(np.interp(10e9, ft, gt_db))
    fmod = spbench.figures_from(fm, sm)
    # the low end: the model's off-die parts are the sp bench's elements and
    # its r_vbias + s l_vbias the replica node's impedance on the transistors
    lom, lot = spbench.low_figures(fm, sm), spbench.low_figures(ft, st)
    shelf = (ft >= 1e6 * (1 - 1e-9)) & (ft <= 30e6 * (1 + 1e-9))
    out = {
        "f_low_model_hz": lom["f_low_hz"], "f_low_transistors_hz": lot["f_low_hz"],
        "f_low_err_pct": 100 * abs(lom["f_low_hz"] / lot["f_low_hz"] - 1),
        "ds21_low_max_db": float(np.max(np.abs(gm_db[shelf] - gt_db[shelf]))),
        "r_vbias_ohm": r_vbias, "l_vbias_nh": l_vbias * 1e9, "l_vbias_fit_nh": bias["vbias_fit"]["l_fit"] * 1e9,
        "zvb_fit_err_ohm": bias["vbias_fit"]["err_ohm"],
        "s21_10g_err_db": abs(m10 - t10),
        "s21_10g_model_db": m10,
        "s21_10g_transistors_db": t10,
        "ds21_max_db": float(np.max(np.abs(gm_db[band] - gt_db[band]))),
        "s21_1g_model_db": fmod["s21_1g_db"],
        "model_flat_pm_db": fmod["flat_pm_db"],
        "transistors_flat_pm_db": float((gt_db[band].max() - gt_db[band].min()) / 2),
        "code": code, "i_trim_ma": i_trim, "i_model_ma": i_model,
        "gm_ms": fit["gm"] * 1e3, "r_in_ohm": fit["r_in"], "c_pi_ff": fit["c_pi"] * 1e15,
        "c_bc_ff": fit["c_bc"] * 1e15, "tau_x_ps": fit["tau_x"] * 1e12, "c_out_ff": fit["c_out"] * 1e15,
        "fit_err_max_pct": 100 * max(fit_err.values()),
        "gm_spread_pct": 100 * (max(gms) - min(gms)) / fit["gm"],
        "m_ratio": m_ratio, "idac0_ma": idac0 * 1e3, "idac_lsb_ua": lsb * 1e6,
        "k_vddh_pct_per_v": 100 * k_vddh, "tc1_ppm_per_k": 1e6 * tc1,
        "rt_ohm": rt, "cap_k": params["cap_k"],
        "k_cl_ma_per_v2": k_cl * 1e3, "vt_cl_v": vt_cl,
    }
    # the model's PRBS7 eye on this card (benches/eye.py, as `make eye` runs
    # it: the corner's rails and temperature as deck lines, not the kit's
    # header, which the model does not need); any failure is a BenchError
    cond = [f".param vdd={runner.env('SIGNOFF_VDD')}", f".param vddh={vddh}", f".temp {temp}"]
    e10 = eye.run_model(card, code, 10e9, wd / "eye10", cond)
    e25 = eye.run_model(card, code, 25e9, wd / "eye25", cond)
    out.update(eye10_pct=e10["eye_pct"], eye10_mv=e10["eye_height_mv"], eye25_pct=e25["eye_pct"])
    # the long-run (CID) eye on the same card (R31): the source held low for
    # 2 us after the operating point, then PRBS7 blocks between 72-bit runs,
    # judged after five of the couplings' slowest time constants, which
    # eye.slow_tau() takes from this card
    out["cid_tau_us"] = eye.slow_tau(params) * 1e6
    times = []
    for rate in (10e9, 25e9):
        tag = f"cid{rate / 1e9:g}"
        t0 = time.monotonic()
        c = eye.run_cid(card, params, code, rate, wd / tag, cond)
        times.append(f"{rate / 1e9:g} Gb/s {time.monotonic() - t0:.0f} s")
        out.update({f"{tag}_wander_pct": c["wander_pct"], f"{tag}_eye_pct": c["eye_pct"],
                    f"{tag}_swing_mv": c["swing_mv"],
                    f"{tag}_judged_from_us": (c["plan"]["settle_periods"] * c["plan"]["period_ui"]
                                              * c["plan"]["ui"] * 1e6)})
    print("CID runs: " + ", ".join(times), file=sys.stderr)
    for k, v in out.items():
        if not math.isfinite(v):
            raise BenchError(f"figure {k} is {v}")
    return out


if __name__ == "__main__":
    runner.main(body)
