"""Tests of the line synthesis (synth/synth.py, `make synth`)."""

import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SYNTH = os.path.join(ROOT, "synth", "synth.py")
sys.path.insert(0, os.path.join(ROOT, "synth"))
import synth  # noqa: E402


def run_synth(tmp_path, caps, *extra):
    rf, bias = tmp_path / "lines_rf.sp", tmp_path / "lines_bias.sp"
    p = subprocess.run([sys.executable, SYNTH, "--caps", caps, "--rf", str(rf),
                        "--bias", str(bias), *extra],
                       capture_output=True, text=True, timeout=60)
    return p, rf, bias


# ---------------------------------------------------------------- equations
def test_constant_k_section():
    # specification: k = 50 ohm, C = 0.15 pF -> L = 375 pH, f_c = 42.4 GHz
    l, fc = synth.constant_k(50.0, 0.15e-12)
    assert l == pytest.approx(375e-12, rel=1e-9)
    assert round(fc / 1e9, 1) == 42.4


def test_q_for_four_stages():
    # Design equation: Zolomy, "Synthesis method for distributed amplifiers",
    # section 2 "Effect of phase mismatch", eq. (9), hybrid line (V-shape base,
    # normal collector connection):
    #   N = sqrt((40 - sqrt(-320 + (1920 - 80 d^2 + d^4)
    #            (1 - w^2)^(1/4) (1 - w^2/q^2)^(3/4) sqrt(dP))) / d^2),
    #   d = 2 arcsin(w/q) - 2 arcsin(w), w = f/f_cG,
    # solved for q with dP = 1 (gain back at its DC value) at w = 0.9.
    # The paper: q = 1.55 gives flat gain with four stages.
    assert synth.q_design(4) == pytest.approx(1.55, abs=0.005)
    # more stages want a lower q (paper, section 2)
    assert synth.q_design(6) < synth.q_design(5) < synth.q_design(4)


def test_eq9_six_stage_statement():
    # paper, section 2: up to 0.57 w_rel six stages stay within 1 dB (q = 1.55)
    n = float(synth.n_hybrid(0.57, 1.55, 10 ** (-0.1)))
    assert 5.5 < n < 6.5


def test_eq3_constant_line_impedance():
    # Zolomy section 3: C = 0.03 pF, l = 1.45 mm at v = c gives Z_OD = 58 ohm
    z0 = synth.z0_const_k(50.0, 1.45e-3, 0.03e-12, v=synth.C0)
    assert round(z0) == 58
    # and the low-frequency image impedance is k
    l, c, v = 0.5e-3, 12.5e-15, synth.V_TL
    z0 = synth.z0_const_k(50.0, l, c)
    assert math.sqrt((z0 * l / v) / (c + l / (z0 * v))) == pytest.approx(50.0)


def test_tl_length_sets_fcd():
    c, lc, fcd = 12.49e-15, 50e-12, 69.84e9
    length = synth.tl_length_for_fc(fcd, 50.0, c, lc)
    assert synth.cosh_theta(fcd, length, 50.0, c, lc) == pytest.approx(-1,
                                                                      abs=1e-9)
    # in the passband just below f_cD
    assert synth.cosh_theta(0.98 * fcd, length, 50.0, c, lc) > -1


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("case", ["synth_garbled.txt", "synth_negative.txt",
                                  "synth_missing.txt", "synth_nonnumeric.txt",
                                  "synth_miller_half.txt",
                                  "synth_gm_range.txt"])
def test_bad_caps_file_rejected(tmp_path, case):
    p, rf, bias = run_synth(tmp_path, os.path.join(CASES, case))
    assert p.returncode != 0
    assert "synth: error:" in p.stderr and "nothing written" in p.stderr
    assert not rf.exists() and not bias.exists()
    assert list(tmp_path.iterdir()) == []          # no temp files left


def test_bad_caps_leaves_old_views_alone(tmp_path):
    p, rf, bias = run_synth(tmp_path, os.path.join(CASES, "synth_good.txt"))
    assert p.returncode == 0
    before = rf.read_bytes(), bias.read_bytes()
    p, rf, bias = run_synth(tmp_path, os.path.join(CASES, "synth_negative.txt"))
    assert p.returncode != 0
    assert (rf.read_bytes(), bias.read_bytes()) == before


@pytest.mark.parametrize("args", [["--k", "abc"], ["--k", "-50"],
                                  ["--n", "four"], ["--fcg=-45e9"],
                                  ["--n", "1"], ["--q", "abc"],
                                  ["--q", "0.5"]])
def test_bad_arguments_rejected(tmp_path, args):
    p, rf, bias = run_synth(tmp_path, os.path.join(CASES, "synth_good.txt"),
                            *args)
    assert p.returncode != 0 and "synth: error:" in p.stderr
    assert not rf.exists() and not bias.exists()


def test_missing_caps_file(tmp_path):
    p, rf, bias = run_synth(tmp_path, str(tmp_path / "none.txt"))
    assert p.returncode != 0 and "cannot read caps file" in p.stderr
    assert not rf.exists() and not bias.exists()


# ---------------------------------------------------------------- good input
def subckt_line(text):
    lines = [l for l in text.splitlines() if l.lower().startswith(".subckt")]
    assert len(lines) == 1
    return lines[0].split()


def elements(text):
    """Element lines inside the subckt (no comments, no dot lines)."""
    body = text.split(".subckt", 1)[1].split("\n", 1)[1]
    return [l for l in body.splitlines() if l and l[0] not in "*.+"]


def test_good_case_views(tmp_path):
    p, rf, bias = run_synth(tmp_path, os.path.join(CASES, "synth_good.txt"))
    assert p.returncode == 0, p.stderr
    for key in ("C_be", "C_ce", "C_G", "f_cG", "f_cD", "q", "L_G", "Z0",
                "TL length"):
        assert re.search(r"^\s*%s\s*=" % re.escape(key), p.stdout, re.M), key
    rf_t, bias_t = rf.read_text(), bias.read_text()
    for t in (rf_t, bias_t):
        assert t.startswith("* Generated by `make synth` from synth/synth.py")
        assert "do not edit" in t.splitlines()[0]
    # same subckt name and port list
    ports = ("lines rfin rfout b1 b2 b3 b4 c1 c2 c3 c4 vbias top vss").split()
    assert subckt_line(rf_t)[1:] == ports
    assert subckt_line(bias_t)[1:] == ports
    # the bias view has no delay element (R7); the RF view has LTRA sections
    assert not [e for e in elements(bias_t) if e[0].upper() in "TO"]
    assert "ltra" not in bias_t.lower()
    assert [e for e in elements(rf_t) if e[0].upper() == "O"]
    # same R, C, L and X elements (names) apart from the line sections and
    # the feeds' L, which the bias view leaves out (C and DC R only)
    def rc(t):
        return sorted(e.split()[0] for e in elements(t)
                      if e[0].upper() in "RCLX" and not re.match(r"[RC]T\d", e)
                      and not re.match(r"LF[BC]\d", e))
    assert rc(rf_t) == rc(bias_t)
    assert len(re.findall(r"^LF[BC]\d ", rf_t, re.M)) == 8
    assert not re.findall(r"^LF[BC]\d ", bias_t, re.M)
    for t in (rf_t, bias_t):
        # a feed at each of the eight pins: C/2 at both ends and its DC R
        for pin in ("b1", "b2", "b3", "b4", "c1", "c2", "c3", "c4"):
            assert re.search(r"^CF%sb %s vss " % (pin.upper(), pin), t, re.M)
            assert re.search(r"^RF%s .* %s " % (pin.upper(), pin), t, re.M)
        # on-die capacitors are kit arrays: Cac 4, Cdec 9 cap_rfcmim plates
        for name, count in (("CAC", 4), ("CDEC", 9)):
            assert len(re.findall(r"^X%s\d+ .* cap_rfcmim " % name, t,
                                  re.M)) == count, name
        assert not re.findall(r"^X(CIN|COUT)\d", t, re.M)
        # the off-die parts: coupling capacitors between the ports and the
        # line ends, each with ESL, ESR and its mounting C at both ends;
        # vbias's board capacitor; the choke's ladder from cm to top
        sf = synth.fmt
        assert re.search(r"^CIN in_c bl0 %s$" % sf(synth.OFF_C_IN), t, re.M)
        assert re.search(r"^COUT out_c rfout %s$" % sf(synth.OFF_C_OUT), t, re.M)
        assert re.search(r"^LIN rfin in_l %s$" % sf(synth.OFF_ESL), t, re.M)
        assert re.search(r"^LOUT ct4 out_l %s$" % sf(synth.OFF_ESL), t, re.M)
        for node in ("rfin", "bl0", "ct4", "rfout"):
            assert re.search(r"^CM(IN|OUT)[ab] %s vss " % node, t, re.M), node
        assert re.search(r"^CVB vb_c vss %s$" % sf(synth.OFF_C_VB), t, re.M)
        assert re.search(r"^LVB vbias vb_l ", t, re.M)
        assert re.search(r"^RRET rtc_m top ", t, re.M)
        assert re.search(r"^CCH cm vss %s$" % sf(synth.C_CH_TIP), t, re.M)
        for j in range(1, len(synth.CHOKE) + 1):
            assert re.search(r"^LCH%d \S+ ch%d " % (j, j), t, re.M)
        assert re.search(r"^RCHDC ch%d top " % len(synth.CHOKE), t, re.M)
        # the base line ends in L_TB, then RTB
        assert re.search(r"^LBT blt bt_r %s$" % synth.fmt(synth.L_TB), t, re.M)
        assert re.search(r"^XRTB btm vbias vss rppd ", t, re.M)
    # four base pads and two rppd terminations
    assert len(re.findall(r"^XCP\d .* cap_cmim ", rf_t, re.M)) == 4
    assert len(re.findall(r"^XRT[BC] .* rppd ", rf_t, re.M)) == 2


def test_good_case_design_numbers():
    cbe, cce = synth.read_caps(os.path.join(CASES, "synth_good.txt"))
    d = synth.design(4, 50.0, 45e9, cbe, cce,
                     os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert d["cg"] == pytest.approx(1 / (math.pi * 50 * 45e9), rel=2e-3)
    assert d["fcg"] == pytest.approx(45e9, rel=2e-3)
    assert d["fcd"] / d["fcg"] == pytest.approx(1.55, abs=0.005)
    assert d["lg"] == pytest.approx(50.0 ** 2 * d["cg"])
    assert d["rt"] == pytest.approx(50.0, abs=0.1)
    assert d["vdrop"] <= 20e-3                       # R8
    # the choke: its pole against the line's 25 ohm under 1 MHz, DC R <= 1
    # ohm (R8), |Z| >= 500 ohm (20 x the line's 25 ohm) from 10 MHz to 40 GHz
    assert d["f_ch"] < 1e6 and synth.R_CH_DC <= 1.0
    assert d["choke"]["zmin"] >= 500 and d["choke"]["srf_tip"] > 40e9
    # Cdec 64..150 pF over cap_bcs (0.9) and cap_wcs (1.1) (R4)
    assert 0.9 * d["dec_arr"]["c"] >= 64e-12
    assert 1.1 * d["dec_arr"]["c"] <= 150e-12
    assert 30e-15 <= synth.C_CH_TIP <= 100e-15         # R24
    # vbias's board capacitor keeps the trim's settling: (20 + R_VB) x
    # (C_VB + Cdec) <= 25 ns (R4)
    assert (20 + synth.OFF_R_VB) * (synth.OFF_C_VB + d["dec_arr"]["c"]) <= 25e-9


# ---------------------------------------------------------------- new parts
def test_microstrip_known_answer():
    # Hammerstad: w/h = 1, t = 0 in air: Z = 60 ln(8 + 1/4) = 126.6 ohm
    z, lp, cp = synth.microstrip(1.0, 0.0, 1.0, 1.0)
    assert z == pytest.approx(60 * math.log(8.25), rel=1e-9)
    assert z == pytest.approx(126.6, abs=0.05)
    # the wide-strip branch meets it at u = 1 within 0.5 %
    zw = 120 * math.pi / (1 + 1.393 + 0.667 * math.log(1 + 1.444))
    assert zw == pytest.approx(z, rel=5e-3)
    # in oxide of er: sqrt(L'/C') = Z_air/sqrt(er), L' C' = er/c0^2
    z, lp, cp = synth.microstrip(5e-6, 2e-6, 6.43e-6, 4.1)
    assert math.sqrt(lp / cp) == pytest.approx(z / math.sqrt(4.1))
    assert lp * cp == pytest.approx(4.1 / synth.C0 ** 2)
    # a wider strip has a lower impedance
    assert synth.microstrip(10e-6, 2e-6, 6.43e-6, 4.1)[0] < z


def test_feed_from_kit_stack():
    # sg13g2_typ.itf: TopMetal1 2.0 um, 0.018 ohm/sq, over ox5 (er 4.1);
    # dielectrics below it to the field oxide: 1.34 + 3 x 1.03 + 0.92 + 0.64
    # + 0.04 + 0.4 = 6.43 um
    st = synth.kit_stack(os.environ.get("PDK_ROOT", "/opt/pdk"), "TopMetal1")
    assert st["t"] == pytest.approx(2e-6)
    assert st["h"] == pytest.approx(6.43e-6)
    assert st["er"] == pytest.approx(4.1) and st["rpsq"] == pytest.approx(0.018)
    z, lp, cp = synth.microstrip(5e-6, st["t"], st["h"], st["er"])
    # about 0.41 pH/um and 0.11 fF/um (the review's R23 estimate: 0.4 nH and
    # 110 fF a mm): 50 um is about 20.5 pH and 5.6 fF
    assert lp * 50e-6 == pytest.approx(20.5e-12, rel=0.01)
    assert cp * 50e-6 == pytest.approx(5.56e-15, rel=0.01)


def test_rfcmim_from_kit():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    p = synth.kit_rfcmim(pdk, 75e-6, 75e-6)
    # capacitors_mod.lib: lplate = 0.353158 l + 0.485684 l/w (pH, um)
    assert p["lplate"] == pytest.approx((0.353158 * 75 + 0.485684) * 1e-12)
    # C = 1.5 fF/um^2 x 75^2 + 40 aF/um x 300 = 8.4495 pF
    assert p["c"] == pytest.approx(8.4495e-12, rel=1e-6)
    a = synth.cap_array(pdk, 75e-6, 4)
    assert a["c"] == pytest.approx(4 * p["c"])
    assert a["l_ser"] == pytest.approx((p["lplate"] + 2 * p["lfeed"]) / 4)
    assert a["srf"] == pytest.approx(
        1 / (2 * math.pi * math.sqrt(a["l_ser"] * a["c"])))
    # the substrate network at very high f: Cox in series with Csub
    hi = synth.cap_array(pdk, 75e-6, 4, f=1e14)
    cs = p["cox"] * p["csub"] / (p["cox"] + p["csub"])
    assert hi["csub_eff"] == pytest.approx(4 * cs, rel=1e-3)
    with pytest.raises(synth.SynthError):
        synth.kit_rfcmim(pdk, 80e-6, 80e-6)           # above 75 um


def test_miller_known_answer():
    # C_bc 8 fF, gm 26.6 mS, N = 4, K = 50: the base sees 8 fF (1 + 4 x
    # 0.0266 x 25) = 8 fF x 3.66 = 29.28 fF, of which C_be (Im Y11 with the
    # collector AC-shorted) already holds 8 fF; the lines add 8 fF x 4 x
    # 0.0266 x 25 = 8 fF x 2.66 = 21.28 fF
    assert synth.miller(8e-15, 26.6e-3, 4, 50.0) == pytest.approx(21.28e-15)
    assert synth.miller(0.0, 0.0, 4, 50.0) == 0.0


def test_miller_case_design():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    c = synth.read_cell(os.path.join(CASES, "synth_good_miller.txt"))
    d = synth.design(4, 50.0, 46e9, c["cbe_f"], c["cce_f"], pdk, 1.2,
                     c["cbc_f"], c["gm_s"])
    # C_G = C_be + C_Miller + C_feed + C_pad, on target within the pad grid
    assert d["cg"] == pytest.approx(d["cbe"] + d["cmil"] + d["cf"] + d["cpad"])
    assert d["fcg"] == pytest.approx(46e9, rel=2e-3)
    assert d["q"] == 1.2 and d["q_eq9"] == pytest.approx(1.55, abs=0.005)
    # the collector taps carry the feed: C_ce + C_feed behind L_C + L_feed
    assert d["ctap"] == pytest.approx(d["cce"] + d["cf"])
    assert d["lb"] == pytest.approx(synth.L_C + d["lf"])
    assert synth.cosh_theta(d["fcd"], d["tl_len"], 50.0, d["ctap"],
                            d["lb"]) == pytest.approx(-1, abs=1e-9)
    # the choke's C is absorbed: the TL taken out beside cm holds C_CH
    assert d["cpl"] * d["ch_dl"] == pytest.approx(synth.C_CH_TIP)
    assert 2 * d["ch_l"] == pytest.approx(d["lp"] * d["ch_dl"])
    assert d["vdrop"] <= 20e-3                                     # R8


def test_q_option_and_header(tmp_path):
    p, rf, bias = run_synth(tmp_path, os.path.join(CASES,
                                                   "synth_good_miller.txt"),
                            "--q", "1.2", "--fcg", "46e9")
    assert p.returncode == 0, p.stderr
    t = rf.read_text()
    # q as a choice: the header names the run that chose it, or says none did
    assert "q = 1.2: chosen on the whole circuit's" in t
    assert "no run named" in t and "eq. 9 gives 1.5513 for N = 4" in t
    assert "budget 0.02 V at 0.01 A, R8" in t
    assert "plate area in all:" in t
    p, rf, bias = run_synth(tmp_path, os.path.join(CASES,
                                                   "synth_good_miller.txt"),
                            "--q", "1.2", "--fcg", "46e9", "--q-run", "RCX")
    assert p.returncode == 0, p.stderr
    assert "the re-centring run RCX" in rf.read_text()
    p, rf, bias = run_synth(tmp_path, os.path.join(CASES,
                                                   "synth_good_miller.txt"),
                            "--q", "eq9", "--fcg", "45e9")
    assert p.returncode == 0, p.stderr
    assert re.search(r"^\s*q\s*= 1\.551", p.stdout, re.M)
    # at 48 GHz eq. 9's q makes the sections too short to absorb the choke's
    # C beside cm: refused with a message, nothing written
    p, rf2, bias2 = run_synth(tmp_path / "x", os.path.join(
        CASES, "synth_good_miller.txt"), "--q", "eq9", "--fcg", "48e9")
    assert p.returncode != 0 and "choke C" in p.stderr


def test_rerun_byte_identical(tmp_path):
    a = tmp_path / "a"
    b = tmp_path / "b"
    a.mkdir()
    b.mkdir()
    caps = os.path.join(CASES, "synth_good.txt")
    pa, rfa, ba = run_synth(a, caps)
    pb, rfb, bb = run_synth(b, caps)
    assert pa.returncode == pb.returncode == 0
    assert rfa.read_bytes() == rfb.read_bytes()
    assert ba.read_bytes() == bb.read_bytes()


def test_other_stage_count(tmp_path):
    p, rf, bias = run_synth(tmp_path, os.path.join(CASES, "synth_good.txt"),
                            "--n", "6")
    assert p.returncode == 0, p.stderr
    ports = subckt_line(rf.read_text())
    assert ports[-3:] == ["vbias", "top", "vss"] and "b6" in ports \
        and "c6" in ports
    assert subckt_line(bias.read_text()) == ports
    # the DC-drop budget follows N: 2 ohm x 6 x 2.5 mA = 0.03 V at 0.015 A
    assert "budget 0.03 V at 0.015 A, R8" in rf.read_text()


# ---------------------------------------------------------------- the header
def _num(pattern, text):
    m = re.search(pattern, text, re.M)
    assert m, pattern
    return float(m.group(1))


def _element(text, name):
    m = re.search(r"^%s (.*)$" % re.escape(name), text, re.M)
    assert m, name
    return m.group(1).split()


def test_header_is_the_network_as_built():
    """K, f_cG, f_cD and q in the committed RF view's header, rebuilt from its
    element lines (the cell's C_be, C_ce and C_Miller, which are transistors
    and not elements, from the header's cell lines): L_G from LG1a, C_G from
    the pad (kit cap_cmim), the feed's two C and C_be + C_Miller; f_cD where
    Zolomy's eq. 2, cos(phi) - w C Z0 sin(phi) / (2 (1 - w^2 C L_B)) = -1, on
    the full section's LTRA (Z0 = sqrt(L'/C'), v = 1/sqrt(L' C')), the tap C
    (C_ce + the feed's C) and L_B (LC1 + LFC1)."""
    t = open(os.path.join(ROOT, "spice", "lines_rf.sp")).read()
    num = r"([-+0-9.eE]+)"
    k_hdr = _num(r"K = sqrt\(L_G/C_G\) = %s ohm" % num, t)
    fcg_hdr = _num(r"f_cG = 1/\(pi sqrt\(L_G C_G\)\) = %s Hz" % num, t)
    fcd_hdr = _num(r"collector line f_cD = %s Hz" % num, t)
    q_hdr = _num(r"\(eq\. 2 on the sections as written\), q = %s$" % num, t)
    cbe = _num(r"C_be = %s F, C_ce" % num, t)
    cce = _num(r"C_ce = %s F, C_bc" % num, t)
    cmil = _num(r"C_Miller = C_bc N gm K/2 = %s F" % num, t)
    lg = 2 * float(_element(t, "LG1a")[2])
    pad = dict(w.split("=") for w in _element(t, "XCP1")[3:] if "=" in w)
    ca, cp = synth.kit_cmim(os.environ.get("PDK_ROOT", "/opt/pdk"))
    w, l = float(pad["w"]), float(pad["l"])
    cpad = ca * w * l + cp * 2 * (w + l)
    cfeed = float(_element(t, "CFB1a")[2]) + float(_element(t, "CFB1b")[2])
    cg = cbe + cmil + cfeed + cpad
    assert math.sqrt(lg / cg) == pytest.approx(k_hdr, rel=1e-3)
    assert k_hdr == pytest.approx(50.0, rel=1e-3)
    assert 1 / (math.pi * math.sqrt(lg * cg)) == pytest.approx(fcg_hdr, rel=1e-3)
    # the collector line: the full section between taps 1 and 2
    model = _element(t, "OT1")[4]
    card = dict(w.split("=") for w in
                re.search(r"^\.model %s ltra (.*)$" % model, t, re.M).group(1).split())
    lp, cpl, length = float(card["l"]), float(card["c"]), float(card["len"])
    z0, v = math.sqrt(lp / cpl), 1 / math.sqrt(lp * cpl)
    ctap = cce + float(_element(t, "CFC1a")[2]) + float(_element(t, "CFC1b")[2])
    lb = float(_element(t, "LC1")[2]) + float(_element(t, "LFC1")[2])

    def g(f):
        wv = 2 * math.pi * f
        phi = wv * length / v
        return 1 + math.cos(phi) - wv * ctap * z0 * math.sin(phi) / (2 * (1 - wv * wv * ctap * lb))
    lo, hi = 0.5 * fcd_hdr, 0.999 * fcd_hdr * 1.2
    assert g(lo) > 0
    f = lo
    while g(f) > 0:                       # the first crossing above lo
        f *= 1.001
    assert f < hi
    a, b = f / 1.001, f
    for _ in range(60):
        m = 0.5 * (a + b)
        a, b = (m, b) if g(m) > 0 else (a, m)
    fcd = 0.5 * (a + b)
    assert fcd == pytest.approx(fcd_hdr, rel=1e-3)
    assert fcd / (1 / (math.pi * math.sqrt(lg * cg))) == pytest.approx(q_hdr, rel=2e-3)


# ---------------------------------------------------------------- end to end
def test_make_synth_views_match_committed():
    """Cell bench (ngspice) + synth.py through make; the built views must
    equal the committed spice/ copies. Fails (never skips) without tools."""
    p = subprocess.run(["make", "-s", "synth-views"], cwd=ROOT,
                       capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr
    for view in ("lines_rf.sp", "lines_bias.sp"):
        built = open(os.path.join(ROOT, "build", "synth", view), "rb").read()
        committed = open(os.path.join(ROOT, "spice", view), "rb").read()
        assert built == committed, view + " differs from spice/: rerun make synth"


# ---------------------------------------------------------------- the board
def test_coupling_known_answer():
    import coupling
    # a bare series C (no ESR, ESL or pads) of 100 ohm reactance between two
    # 50 ohm ports: S21 = 100/(100 - j100), IL = 10 lg 2 = 3.0103 dB;
    # S11 = -j100/(100 - j100), RL = 3.0103 dB as well
    f = 1e9
    c = 1 / (2 * math.pi * f * 100.0)
    s21, s11 = coupling.s_params([f], c, 0.0, 0.0, 0.0)
    assert -20 * math.log10(abs(s21[0])) == pytest.approx(10 * math.log10(2))
    assert -20 * math.log10(abs(s11[0])) == pytest.approx(10 * math.log10(2))
    # lossless: |S11|^2 + |S21|^2 = 1 with pads and ESL too
    s21, s11 = coupling.s_params([1e7, 1e9, 4e10], 2.2e-9, 0.0, 100e-12, 20e-15)
    assert abs(s21) ** 2 + abs(s11) ** 2 == pytest.approx([1, 1, 1])
    # stated figures meet the model: IL rounded up, RL rounded down
    assert coupling.stated({"il_db": 0.0313, "rl_db": 22.84}) == \
        pytest.approx((0.032, 22.8))


def _pi_s(f, c, esr, esl, cpad, z0=50.0):
    """The part on its pads by voltage division (not by ABCD, as
    synth/coupling.py does): source 1 V behind z0, load z0."""
    w = 2 * math.pi * f
    yp = 1j * w * cpad
    z = esr + 1j * w * esl + 1 / (1j * w * c)
    zl = 1 / (1 / z0 + yp)                 # the load side's pad || load
    zin = 1 / (yp + 1 / (z + zl))
    v1 = zin / (zin + z0)
    v2 = v1 * zl / (z + zl)
    return 2 * v2, (zin - z0) / (zin + z0)


def test_coupling_figures_follow_from_elements():
    """The IL and RL that the committed RF view's header states for Cin and
    Cout, rebuilt from its element lines (CM..a, L.., R.., C.., CM..b) on a
    log grid of its own: the worst from 10 MHz to 40 GHz, and from 1 GHz."""
    t = open(os.path.join(ROOT, "spice", "lines_rf.sp")).read()
    assert "class: broadband (UWB) multilayer capacitor" in t
    assert "X7R" not in t and "0402" not in t

    def worst(name, lo):
        cpa = float(_element(t, "CM%sa" % name)[2])
        cpb = float(_element(t, "CM%sb" % name)[2])
        assert cpa == cpb
        esl = float(_element(t, "L%s" % name)[2])
        esr = float(_element(t, "R%s" % name)[2])
        c = float(_element(t, "C%s" % name)[2])
        il, rl = 0.0, 1e9
        n = 3000
        for i in range(n + 1):
            f = lo * (40e9 / lo) ** (i / n)
            s21, s11 = _pi_s(f, c, esr, esl, cpa)
            il = max(il, -20 * math.log10(abs(s21)))
            rl = min(rl, -20 * math.log10(abs(s11)))
        return il, rl

    num = r"([0-9.]+)"
    hf = []
    for name, tag in (("IN", "Cin "), ("OUT", "Cout")):
        m = re.search(r"^\*\s+%s IL %s dB, RL %s dB from 1e\+07 to 4e\+10 Hz$"
                      % (tag, num, num), t, re.M)
        assert m, tag
        il_s, rl_s = float(m.group(1)), float(m.group(2))
        il, rl = worst(name, 10e6)
        # the model meets the stated figures, which are it rounded
        assert il <= il_s + 1e-6 and il_s - il < 1e-3 + 1e-6, (tag, il, il_s)
        assert rl >= rl_s - 1e-6 and rl - rl_s < 0.1 + 1e-6, (tag, rl, rl_s)
        hf.append(worst(name, 1e9))
    m = re.search(r"^\*\s+both IL %s dB, RL %s dB from 1e\+09 Hz" % (num, num),
                  t, re.M)
    assert m
    il_s, rl_s = float(m.group(1)), float(m.group(2))
    il, rl = max(x[0] for x in hf), min(x[1] for x in hf)
    assert il <= il_s + 1e-6 and il_s - il < 1e-3 + 1e-6
    assert rl >= rl_s - 1e-6 and rl - rl_s < 0.1 + 1e-6
