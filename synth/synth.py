#!/usr/bin/env python3
"""DEVRA line synthesis: the base and collector lines of the hybrid-line amplifier as SPICE."""

import argparse
import json
import math
import os
import re
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # scalar work: one core
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import coupling  # noqa: E402

# ---------------------------------------------------------------------------
# Stated design constants (first cut; the reason beside each).
# ---------------------------------------------------------------------------
F_Q = 10e9            # frequency at which the Q of every line element is stated
Q_L = 20.0            # base-line inductors: TopMetal2 spirals, Q 20 at 10 GHz
                      # (the kit has no inductor model: ideal L + series wL/Q)
L_C = 50e-12          # collector connection inductance: about 50 um of
                      # TopMetal2 from the cell at the core edge to the tap
Q_LC = 20.0           # its Q at 10 GHz
Q_TL = 20.0           # collector line sections (TopMetal2 microstrip over a
                      # Metal1 ground), Q 20 at 10 GHz: R' = w L'/Q
EPS_EFF = 4.0         # effective permittivity of that microstrip in the
                      # kit's SiO2 back end: v = c/2
C0 = 299792458.0
V_TL = C0 / math.sqrt(EPS_EFF)
R_HDR = 0.5           # header PMOS in normal operation (sense block), budget
IC_CELL = 2.5e-3      # collector current a cell
VDROP_MAX = 20e-3     # collector DC path budget at 10 mA (R8); for N other
                      # than 4 the same 2 ohm effective series resistance
# Kit capacitors outside the core (R15, R24): parallel arrays of square
# cap_rfcmim plates, with the kit's series L and substrate network. A plate
# resonates near 10 GHz whatever its size (C as w^2, L as w), and so does an
# array; above that it is an L of a few ohm up to 60 GHz (stated beside each
# array): harmless. Large plates have the least substrate C per pF (Csub has a
# 50 fF floor a plate).
RF_W_MAX = 75e-6      # cap_rfcmim w, l range 7..75 um (rfcmim_minLW/maxLW)
RF_W_MIN = 7e-6
RF_WFEED = 3e-6       # plate feed width (the kit PCell's default 3 um)
CPL_PLATE = 71e-6     # Cac: 4 plates of 71 um = 30.3 pF, 5.3 ohm at 1 GHz
CPL_N = 4             #   in series with RTC
DEC_PLATE = 75e-6     # Cdec: 9 plates of 75 um = 76 pF, 68 pF at cap_bcs
DEC_N = 9             #   (>= 64 pF for 2.5 ohm at 1 GHz; tau <= 25 ns, R4)
CDEC_MIN, CDEC_MAX = 64e-12, 150e-12
# Tap feeds (R23): each core pin b1..b4, c1..c4 reaches its line node through
# FEED_LEN of FEED_METAL, FEED_W wide, over the substrate; L' and C' from the
# kit's stack (libs.tech/parasitics/itf/sg13g2_typ.itf) by the microstrip
# estimate in microstrip(). RF view: pi (C/2, L + R, C/2); bias view: C and R.
FEED_METAL = "TopMetal1"
FEED_LEN = 50e-6
FEED_W = 5e-6
# ---- Off-die parts (the board): the low-frequency corner (<= 1 MHz, every
# corner). Each is a stated part of a datasheet class, with its parasitics;
# none is measured. The ports rfin and rfout are their board side.
# Coupling capacitors: RFIN and RFOUT carry the lines' DC (the bases' and the
# collectors'), so each coupling capacitor charges at power-up, RFIN's from
# the vbias buffer's follower (R31; before it, from the DAC's 1.6 mA alone at
# code 0, which bounded Cin at 2.2 nF by the locked start-up row). With vbias
# near 1 ohm the base line's termination at low frequency is RTB alone, so the
# input loop's pole is Cin with 100 ohm: 3.3 nF puts it near 0.48 MHz and the
# whole amplifier's low corner under 0.8 MHz at every corner, where 2.2 nF
# left ff_cold at 1.02 MHz against the 1 MHz row (run VB10; with the 20 to 39
# ohm diode node the shelf had held it lower).
# The class whose figures are modelled: a broadband (ultra-wideband, UWB)
# multilayer capacitor, mounted series on the board's 50 ohm line on its own
# pads, ESL 100 pH on 20 fF pads (a 50 ohm pi). synth/coupling.py gives the
# insertion and return loss to 40 GHz that a part must meet, written in the
# views' header. A general-purpose chip capacitor (X7R, 0402: ESL near
# 0.4 nH, a 100 ohm section of 0.45 rad at 18 GHz) is not of this class
# (R30); `make board-esl` and `make board-pads` give the rows' tolerance.
OFF_C_IN = 3.3e-9     # F, RFIN coupling (the broadband class above)
OFF_C_OUT = 4.7e-9    # F, RFOUT coupling: charges from VCC through the
                      #   choke and RTC's return; pole near 0.34 MHz with
                      #   the load and RTC (100 ohm)
OFF_ESR = 0.1         # ohm, each coupling capacitor's ESR
OFF_ESL = 100e-12     # H, each coupling capacitor's ESL (the broadband
                      #   class, on its mounting pads), written as
                      #   a 50 ohm pi with the pads: C_mount = ESL/(2 K^2)
                      #   at each end (cut-off 1/(pi sqrt(2 ESL C_mount)))
# vbias's off-die decoupling: the base line's termination RTB returns to
# vbias, the vbias buffer's output (R31: a follower inside the replica's loop,
# about 1 ohm from DC to a few MHz and a few ohm at most to 100 MHz on the
# extracted core; the model bench measures it at every corner). C_VB and the
# on-die Cdec take over from a few MHz; with them tau = (R_VBIAS + R_VB)
# (C_VB + Cdec), a few ns (R4: <= 25 ns). The start-up row bounded C_VB while
# the DAC charged it (2.2 nF held the fused-0 start-up past the bench's end,
# run L11); 1 nF is kept.
R_VBIAS = 1.0         # ohm, the vbias buffer's output, about (R31)
OFF_C_VB = 1.0e-9     # F
OFF_L_VB = 1.0e-9     # H, its ESL and bond wire
OFF_R_VB = 2.0        # ohm, ESR and a series damping resistor on the board:
                      #   damps L_VB against the on-die Cdec (resonance
                      #   near 0.58 GHz)
# Collector termination: RTC and the on-die Cac terminate the line above
# about 0.1 GHz; below it RTC returns through R_RET (on-die metal, the DC
# return) to top, the choke's far end and SENSE, which the header holds at
# VCC in normal operation: the line keeps its 50 ohm to DC.
R_RET = 1.0           # ohm, rtc_m to top
# Choke: a broadband conical inductor off the die, from a bond pad on the
# line's middle node cm to the SENSE/IREF pad, as the three-section ladder of
# its datasheet class: a tip of a few nH resonating above 40 GHz, a body,
# and a base of microhenries; each section L || R || C, with a shunt C to
# ground after it. (L, R_par, C_par, C_shunt) a section, tip first. The
# base's 10 uH puts the choke's pole at 25/(2 pi L) = 0.4 MHz against the
# line's 25 ohm.
CHOKE = [(25e-9, 2e3, 0.45e-15, 8e-15),     # tip: SRF 47 GHz
         (1e-6, 4e3, 25e-15, 30e-15),        # body: SRF 1 GHz, behind the tip
         (10e-6, 20e3, 0.4e-12, 0.0)]        # base: SRF 80 MHz
C_CH_TIP = 40e-15     # F, the tip's bond pad and end at cm: absorbed in the
                      #   line (the two half sections beside cm shortened by
                      #   C_CH_TIP/C', their L put back as two lumped L)
R_CH_DC = 0.5         # ohm, the choke's DC resistance (R8: <= 1 ohm)
L_TB = 300e-12        # a lumped L (Q_L) before RTB: its reflection lifts
                      # the last bases from 6 to 18 GHz against the cells'
                      # C_bc loss. 200 pH since run RF8; 300 pH with the
                      # off-die coupling (re-centring run RC1: the band's
                      # low end no longer droops, so the tilt to 18 GHz
                      # needs more lift); 400 pH took ff_cold's mu to 1.03
                      # and S11 to -9.9 dB (RC1)
R_TERM = 50.0         # RTB, RTC: rppd terminations
W_TERM = 10e-6        # rppd width: wide, so the contacts are a small part
GRID = 5e-9           # layout grid for cap_cmim and rppd sizes
W_REL_E = 0.9         # q design: gain back at its DC value at 0.9 f_cG
CAP_MIN, CAP_MAX = 1e-15, 1e-12   # plausible range of C_be and C_ce
CAP_DIGITS = 4        # inputs rounded to 4 significant digits, so that
                      # last-digit noise of the bench leaves the views alone
DIGITS = 5            # significant digits of every written number


class SynthError(Exception):
    """Bad input or an impossible design; message goes to the user."""


def fmt(x):
    """A number with DIGITS significant digits (byte-stable output)."""
    s = "%.*g" % (DIGITS, x)
    return "0" if s in ("-0", "0") else s


def sig(x, n):
    """x rounded to n significant digits."""
    return float("%.*g" % (n, x))


# ---------------------------------------------------------------------------
# Equations
# ---------------------------------------------------------------------------
def constant_k(k, c):
    """Lumped constant-k section: L = k^2 C, f_c = 1/(pi k C)."""
    return k * k * c, 1.0 / (math.pi * k * c)


def n_hybrid(w_rel, q, dp=1.0):
    """Stage number for a gain deviation dp at w_rel, hybrid line.

    Zolomy, section 2 "Effect of phase mismatch", eq. (9) (V-shape base
    line: exponent 1/4; normal collector connection: exponent 3/4):
      N = sqrt((40 - sqrt(-320 + (1920 - 80 d^2 + d^4)
                 (1 - w^2)^(1/4) (1 - w^2/q^2)^(3/4) sqrt(dP))) / d^2)
    with d = theta_D - theta_G, theta = 2 arcsin(w/w_c) per constant-k
    section, w = w/w_cG and w_cD = q w_cG. (The stored text of eq. 9 shows a
    further 1/q after sqrt(dP); with it N diverges at low frequency for
    dP = 1, so it is read as an extraction slip and left out.)
    """
    d = 2.0 * np.arcsin(w_rel / q) - 2.0 * np.arcsin(w_rel)
    x = (1.0 - w_rel ** 2) ** 0.25 * (1.0 - w_rel ** 2 / q ** 2) ** 0.75 \
        * np.sqrt(dp)
    inner = -320.0 + (1920.0 - 80.0 * d ** 2 + d ** 4) * x
    with np.errstate(invalid="ignore"):
        return np.sqrt((40.0 - np.sqrt(inner)) / d ** 2)


def bisect(f, lo, hi, n=200):
    """Root of f in [lo, hi]; f(lo) and f(hi) must differ in sign."""
    flo, fhi = f(lo), f(hi)
    if not (np.isfinite(flo) and np.isfinite(fhi)) or (flo > 0) == (fhi > 0):
        return None
    for _ in range(n):
        mid = 0.5 * (lo + hi)
        fm = f(mid)
        if (fm > 0) == (flo > 0):
            lo, flo = mid, fm
        else:
            hi = mid
    return 0.5 * (lo + hi)


def q_design(n_stages, w_rel=W_REL_E):
    """q = f_cD/f_cG for flat gain with N stages (Zolomy eq. 9).

    The root in q of N(w_rel, q, dP = 1) = N: the gain at w_rel = 0.9 is back
    at its DC value. This reading gives q = 1.551 for N = 4, the paper's
    1.55, and with q = 1.55 eq. 9 gives 5.9 stages for -1 dB at 0.57 w_rel,
    the paper's six-stage statement.
    """
    q = bisect(lambda qq: n_hybrid(w_rel, qq) - n_stages, 1.02, 4.0)
    if q is None:
        raise SynthError("design equation (Zolomy eq. 9) has no q for N = %d "
                         "in 1.02..4" % n_stages)
    return q


def z0_const_k(k, length, c, v=V_TL):
    """TL impedance for constant low-frequency image impedance k, Zolomy
    eq. (3): Z0 = (k^2 C v + sqrt(k^4 C^2 v^2 + 4 l^2 k^2)) / (2 l)."""
    return (k * k * c * v + math.sqrt(k ** 4 * c * c * v * v
                                      + 4 * length * length * k * k)) \
        / (2 * length)


def cosh_theta(f, length, k, c, lb, v=V_TL):
    """cosh of the propagation factor per section, Zolomy eq. (2) with
    Y^B = jwC/(1 - w^2 C L_B): cos(phi) - w C Z0 sin(phi)/(2(1 - w^2 C L_B))."""
    w = 2 * math.pi * f
    phi = w * length / v
    z0 = z0_const_k(k, length, c, v)
    return math.cos(phi) - w * c * z0 * math.sin(phi) \
        / (2 * (1 - w * w * c * lb))


def tl_length_for_fc(fc, k, c, lb, v=V_TL):
    """TL section length whose cut-off (cosh theta = -1) is fc."""
    w = 2 * math.pi * fc
    if w * w * c * lb >= 1:
        raise SynthError("collector tap resonance (L_C, C_ce) is below f_cD")
    fc0 = 1.0 / (math.pi * math.sqrt(c * (k * k * c + 4 * lb)))
    if fc >= fc0:
        raise SynthError("f_cD = %s Hz is above the collector line's lumped "
                         "limit %s Hz: no TL length can give it"
                         % (fmt(fc), fmt(fc0)))
    # first passband only: the first sign change of 1 + cosh(theta) for
    # phi = w l / v below pi (a lightly loaded line cuts off just below pi)
    lmax = 0.5 * v / fc
    g = lambda ll: 1.0 + cosh_theta(fc, ll, k, c, lb, v)
    grid_l = np.linspace(lmax / 4000, lmax * (1 - 1e-9), 4000)
    neg = [i for i, ll in enumerate(grid_l) if g(ll) < 0]
    if not neg or neg[0] == 0:
        raise SynthError("no TL length below %s m gives f_cD" % fmt(lmax))
    length = bisect(g, grid_l[neg[0] - 1], grid_l[neg[0]])
    return length


# ---------------------------------------------------------------------------
# Kit data
# ---------------------------------------------------------------------------
def _read(path):
    try:
        with open(path) as fh:
            return fh.read()
    except OSError as exc:
        raise SynthError("cannot read kit file %s: %s" % (path, exc.strerror))


def _lib_section(text, name):
    m = re.search(r"^\.lib\s+%s\s*$(.*?)^\.endl" % re.escape(name), text,
                  re.I | re.M | re.S)
    if not m:
        raise SynthError("kit section .LIB %s not found" % name)
    return m.group(1)


def _param(text, name, where):
    m = re.search(r"^\s*\.param\s+%s\s*=\s*([0-9.eE+-]+)\s*$" % re.escape(name),
                  text, re.I | re.M)
    if not m:
        raise SynthError("parameter %s not found in %s" % (name, where))
    return float(m.group(1))


def kit_cmim(pdk_root):
    """cap_cmim area and perimeter capacitance at cap_typ:
    C = CJ w l + CJSW 2 (w + l), w and l in um (the model scales by 1/sf)."""
    models = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice",
                          "models")
    mod = _read(os.path.join(models, "capacitors_mod.lib"))
    m = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", mod, re.I | re.M)
    if not m:
        raise SynthError("cmim_core model not found in capacitors_mod.lib")
    fields = dict(re.findall(r"(\w+)\s*=\s*([\w.+-]+)", m.group(1)))
    fields = {a.upper(): b for a, b in fields.items()}
    cj, cjsw = fields.get("CJ"), fields.get("CJSW")
    if cj is None or cjsw is None:
        raise SynthError("CJ/CJSW not found in cmim_core")
    if not re.match(r"^[0-9.eE+-]+$", cj):      # a parameter name: cap_typ
        sect = _lib_section(_read(os.path.join(models, "cornerCAP.lib")),
                            "cap_typ")
        cj = _param(sect, cj, "cornerCAP.lib cap_typ")
    return float(cj) * 1e12, float(cjsw) * 1e6      # F/m^2, F/m


def kit_rppd(pdk_root):
    """rppd at res_typ: R = rsh l/(w + dw) + 2 rzspec/w (checked against the
    r3_cmc model in ngspice: 48.55 ohm simulated for 48.58 ohm at w 10 um,
    l 1.6 um)."""
    models = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice",
                          "models")
    sect = _lib_section(_read(os.path.join(models, "cornerRES.lib")), "res_typ")
    rsh = _param(sect, "rsh_rppd", "cornerRES.lib res_typ")
    mod = _read(os.path.join(models, "resistors_mod.lib"))
    m = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", mod, re.I | re.M | re.S)
    if not m:
        raise SynthError("rppd subckt not found in resistors_mod.lib")
    body = m.group(1)
    rz = re.search(r"rzspec\s*=\s*([0-9.eE+-]+)", body)
    dw = re.search(r"weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", body)
    if not rz or not dw:
        raise SynthError("rzspec/weff not found in rppd")
    return rsh, float(rz.group(1)), float(dw.group(1))


def kit_stack(pdk_root, metal):
    """Thickness t, height h above the silicon, sheet resistance and the
    permittivity around a metal, from the kit's ITF stack
    (libs.tech/parasitics/itf/sg13g2_typ.itf): h is the sum of the
    dielectrics listed below the metal down to the field oxide, above the
    active layer (ITF: conductors sit in the dielectric above them, so only
    dielectrics add height); er is that of the dielectric below the metal."""
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "parasitics",
                        "itf", "sg13g2_typ.itf")
    text = _read(path)
    layers = re.findall(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^}]*)\}",
                        text, re.M)
    if not layers:
        raise SynthError("no layers found in %s" % path)

    def field(body, key):
        m = re.search(r"\b%s\s*=\s*([0-9.eE+-]+)" % key, body)
        return float(m.group(1)) if m else None
    idx = [i for i, (kind, name, _) in enumerate(layers)
           if kind == "CONDUCTOR" and name == metal]
    if not idx:
        raise SynthError("metal %s not found in %s" % (metal, path))
    i = idx[0]
    t, rpsq = field(layers[i][2], "THICKNESS"), field(layers[i][2], "RPSQ")
    h, er = 0.0, None
    for kind, name, body in layers[i + 1:]:
        if kind == "CONDUCTOR" and "DIFFUSION" in body:
            break
        if kind == "DIELECTRIC":
            h += field(body, "THICKNESS")
            if er is None:
                er = field(body, "ER")
    if t is None or rpsq is None or er is None or not h > 0:
        raise SynthError("incomplete stack data for %s in %s" % (metal, path))
    return {"t": t * 1e-6, "h": h * 1e-6, "er": er, "rpsq": rpsq}


def microstrip(w, t, h, er):
    """Microstrip estimate of a strip w wide, t thick, h above the ground
    (here the silicon surface), embedded in oxide of er: Hammerstad and
    Jensen's air impedance with Wheeler's thickness correction,
      w_e = w + (t/pi)(1 + ln(2h/t)),  u = w_e/h,
      u <= 1: Z_air = 60 ln(8/u + u/4)
      u >  1: Z_air = 120 pi/(u + 1.393 + 0.667 ln(u + 1.444)),
    then L' = Z_air/c0 and, the strip being covered by the back-end oxide,
    C' = er/(c0 Z_air) (e_eff = er). Returns Z_air, L' (H/m), C' (F/m)."""
    we = w + (t / math.pi) * (1 + math.log(2 * h / t)) if t > 0 else w
    u = we / h
    if u <= 1:
        z_air = 60.0 * math.log(8.0 / u + u / 4.0)
    else:
        z_air = 120 * math.pi / (u + 1.393 + 0.667 * math.log(u + 1.444))
    return z_air, z_air / C0, er / (C0 * z_air)


def kit_rfcmim(pdk_root, w, l, wfeed=RF_WFEED):
    """The elements of one cap_rfcmim plate at cap_typ, evaluated from the
    kit's own expressions in capacitors_mod.lib (lplate, lfeed, lskin, cox,
    csub, rsub, rmim, rskin) and its C = CJ w l + CJSW 2 (w + l)."""
    if not (RF_W_MIN <= w <= RF_W_MAX and RF_W_MIN <= l <= RF_W_MAX):
        raise SynthError("cap_rfcmim w, l = %s, %s m outside %s..%s m"
                         % (fmt(w), fmt(l), fmt(RF_W_MIN), fmt(RF_W_MAX)))
    models = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice",
                          "models")
    mod = _read(os.path.join(models, "capacitors_mod.lib"))
    m = re.search(r"^\.subckt\s+cap_rfcmim\b(.*?)^\.ends", mod,
                  re.I | re.M | re.S)
    if not m:
        raise SynthError("cap_rfcmim not found in capacitors_mod.lib")
    env = {"w": w, "l": l, "wfeed": wfeed, "sf": 1e-6, "log": math.log,
           "sqrt": math.sqrt}
    out = {}
    for name, expr in re.findall(r"^\.param\s+(\w+)_val\s*=\s*\{(.*)\}\s*$",
                                 m.group(1), re.M):
        if not re.match(r"^[\w\s.+\-*/()]*$", expr):
            raise SynthError("unexpected cap_rfcmim expression %r" % expr)
        out[name] = eval(expr, {"__builtins__": {}}, env)
    need = ("lplate", "lfeed", "lskin", "cox", "csub", "rsub")
    if any(k not in out for k in need):
        raise SynthError("cap_rfcmim parameters %s not all found" % (need,))
    ca, cp = kit_cmim(pdk_root)
    out["c"] = ca * w * l + cp * 2 * (w + l)
    out.update(w=w, l=l, wfeed=wfeed)
    return out


def cap_array(pdk_root, side, n, f=F_Q):
    """n cap_rfcmim plates of side x side in parallel: C, series L (plus
    side: plate and feed; minus side: the feed again, as the kit's model
    has it), the self-resonance, the reactance left at 18 and 60 GHz, and
    the substrate network's effective C and G at f (on the minus side)."""
    p = kit_rfcmim(pdk_root, side, side)
    a = {"side": side, "n": n, "plate": p, "c": n * p["c"],
         "area": n * side * side}
    a["l_plus"] = (p["lplate"] + p["lfeed"]) / n
    a["l_minus"] = p["lfeed"] / n
    ls = a["l_plus"] + a["l_minus"]
    a["l_ser"] = ls
    a["srf"] = 1.0 / (2 * math.pi * math.sqrt(ls * a["c"]))
    a["x18"] = 2 * math.pi * 18e9 * ls - 1 / (2 * math.pi * 18e9 * a["c"])
    a["x60"] = 2 * math.pi * 60e9 * ls - 1 / (2 * math.pi * 60e9 * a["c"])
    w = 2 * math.pi * f
    y = n / (1 / (1j * w * p["cox"]) + 1 / (1 / p["rsub"] + 1j * w * p["csub"]))
    a["csub_eff"], a["gsub_eff"] = y.imag / w, y.real
    return a


def grid(x):
    return round(x / GRID) * GRID


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------
NUM_RE = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
LINE_RE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")
CAP_KEYS = ("cbe_f", "cce_f")
OPT_KEYS = ("cbc_f", "gm_s")          # both or neither: the Miller term
GM_MIN, GM_MAX = 1e-4, 1.0            # plausible range of gm (S)


def read_cell(path):
    """key = value lines; '*' or '#' starts a comment line. cbe_f and cce_f,
    each a positive plain number (farad) within CAP_MIN..CAP_MAX; optionally
    cbc_f (farad, same range) and gm_s (siemens, GM_MIN..GM_MAX), together.
    Returns a dict of the keys given."""
    try:
        with open(path, "rb") as fh:
            raw = fh.read()
    except OSError as exc:
        raise SynthError("cannot read caps file %s: %s" % (path, exc.strerror))
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise SynthError("%s: not a text file (garbled)" % path)
    vals = {}
    for no, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s[0] in "*#":
            continue
        m = LINE_RE.match(s)
        if not m:
            raise SynthError("%s:%d: garbled line, expected 'key = value': %r"
                             % (path, no, line[:60]))
        key, val = m.group(1), m.group(2)
        if key not in CAP_KEYS + OPT_KEYS:
            raise SynthError("%s:%d: unknown key %r (expected %s)"
                             % (path, no, key, ", ".join(CAP_KEYS + OPT_KEYS)))
        if key in vals:
            raise SynthError("%s:%d: %s given twice" % (path, no, key))
        if not NUM_RE.match(val):
            raise SynthError("%s:%d: %s = %r is not a number"
                             % (path, no, key, val))
        x = float(val)
        if not x > 0:
            raise SynthError("%s:%d: %s = %s must be positive"
                             % (path, no, key, val))
        lo, hi = (GM_MIN, GM_MAX) if key == "gm_s" else (CAP_MIN, CAP_MAX)
        if not lo <= x <= hi:
            raise SynthError("%s:%d: %s = %s is outside %s..%s"
                             % (path, no, key, val, fmt(lo), fmt(hi)))
        vals[key] = sig(x, CAP_DIGITS)
    missing = [k for k in CAP_KEYS if k not in vals]
    if missing:
        raise SynthError("%s: missing %s" % (path, ", ".join(missing)))
    if len([k for k in OPT_KEYS if k in vals]) == 1:
        raise SynthError("%s: cbc_f and gm_s come together" % path)
    return vals


def read_caps(path):
    """C_be and C_ce of a cellcaps file (read_cell)."""
    v = read_cell(path)
    return v["cbe_f"], v["cce_f"]


def miller(cbc, gm, n, k):
    """The C that the lines add to each base beyond C_be: at low frequency
    every collector swings N gm K/2 against its base (all N cells drive the
    collector line, K/2 each way), so the base sees C_bc (1 + N gm K/2). The
    cell bench's C_be, Im(Y11)/w with the collector AC-shorted, already holds
    the 1 x C_bc, so the extra is C_bc N gm K/2."""
    return cbc * n * gm * k / 2.0


def positive(name, text, lo, hi):
    if not NUM_RE.match(text.strip()):
        raise SynthError("%s = %r is not a number" % (name, text))
    x = float(text)
    if not lo <= x <= hi:
        raise SynthError("%s = %s is outside %s..%s" % (name, text, fmt(lo),
                                                         fmt(hi)))
    return x


# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
def design(n, k, fcg_target, cbe, cce, pdk_root, q=None, cbc=0.0, gm=0.0,
           q_run=""):
    """The line elements, by Zolomy's "Synthesis method for distributed
    amplifiers" (the hybrid line). The base line is V-shape connected: each
    base sits between two L_G/2 of a constant-k ladder, L_G = K^2 C_G, f_cG =
    1/(pi K C_G), padded to C_G with a cap_cmim (R9). The collector line is
    connected normally: each collector reaches its tap through L_C and the
    feed; the sections between taps are transmission lines whose length sets
    f_cD = q f_cG (eq. 2 with Y^B = jwC/(1 - w^2 C L_B)) and whose Z0 holds
    the line impedance at K (eq. 3). q = None takes q from eq. 9 (q_design);
    cbc, gm (0: none) add the Miller part of C_bc to the base's C."""
    d = {"n": n, "k": k, "fcg_target": fcg_target, "cbe": cbe, "cce": cce,
         "cbc": cbc, "gm": gm, "cmil": miller(cbc, gm, n, k), "q_run": q_run}
    # tap feeds: L, C and DC R of FEED_LEN of FEED_METAL (R23)
    st = kit_stack(pdk_root, FEED_METAL)
    z_air, lpf, cpf = microstrip(FEED_W, st["t"], st["h"], st["er"])
    d["stack"] = st
    d.update(feed_zair=z_air, feed_lp=lpf, feed_cp=cpf,
             lf=lpf * FEED_LEN, cf=cpf * FEED_LEN,
             rf=st["rpsq"] * FEED_LEN / FEED_W)
    # base pad: C_be + C_Miller + C_feed + C_pad = C_G = 1/(pi K f_cG)
    cg_target = 1.0 / (math.pi * k * fcg_target)
    cpad = cg_target - cbe - d["cmil"] - d["cf"]
    ca, cp = kit_cmim(pdk_root)
    wmin = 1.14e-6                   # kit cmim_minLW
    cmin = ca * wmin * wmin + cp * 4 * wmin
    if cpad < cmin:
        raise SynthError("C_be + C_Miller + C_feed = %s F leaves no room for "
                         "a cap_cmim pad (C_G = %s F, smallest pad %s F): "
                         "lower f_cG" % (fmt(cbe + d["cmil"] + d["cf"]),
                                         fmt(cg_target), fmt(cmin)))
    side = (-4 * cp + math.sqrt(16 * cp * cp + 4 * ca * cpad)) / (2 * ca)
    side = grid(side)
    d.update(ca=ca, cp=cp, pad_w=side, pad_l=side,
             cpad=ca * side * side + cp * 4 * side)
    d["cg"] = cbe + d["cmil"] + d["cf"] + d["cpad"]
    d["lg"], d["fcg"] = constant_k(k, d["cg"])
    d["fres_b"] = 1.0 / (2 * math.pi * math.sqrt(d["lf"] * (cbe + d["cmil"])))
    d["rlg2"] = 2 * math.pi * F_Q * d["lg"] / 2 / Q_L
    # collector line: the tap is C_ce + C_feed behind L_C + L_feed
    d["q_eq9"] = q_design(n)
    d["q"] = d["q_eq9"] if q is None else q
    d["ctap"] = cce + d["cf"]
    d["lb"] = L_C + d["lf"]
    d["fcd"] = d["q"] * d["fcg"]
    d["tl_len"] = tl_length_for_fc(d["fcd"], k, d["ctap"], d["lb"])
    d["z0"] = z0_const_k(k, d["tl_len"], d["ctap"])
    d["lp"] = d["z0"] / V_TL                       # H/m
    d["cpl"] = 1.0 / (d["z0"] * V_TL)              # F/m
    d["rpl"] = 2 * math.pi * F_Q * d["lp"] / Q_TL  # ohm/m
    d["rlc"] = 2 * math.pi * F_Q * L_C / Q_LC
    # the choke's tip C absorbed at cm: TL taken out beside cm, its L put
    # back lumped
    d["ch_dl"] = C_CH_TIP / d["cpl"]
    d["ch_l"] = d["lp"] * d["ch_dl"] / 2           # each of the two lumped L
    d["ch_rl"] = 2 * math.pi * F_Q * d["ch_l"] / Q_L
    # terminations
    rsh, rz, dw = kit_rppd(pdk_root)
    lt = grid((R_TERM - 2 * rz / W_TERM) * (W_TERM + dw) / rsh)
    d.update(rt_w=W_TERM, rt_l=lt, rt=rsh * lt / (W_TERM + dw) + 2 * rz / W_TERM)
    # kit capacitors
    d["cpl_arr"] = cap_array(pdk_root, CPL_PLATE, CPL_N)
    d["dec_arr"] = cap_array(pdk_root, DEC_PLATE, DEC_N)
    dec_bcs = 0.9 * d["dec_arr"]["c"]              # cap_bcs: 0.9 cap_carea
    if not (CDEC_MIN <= dec_bcs and 1.1 * d["dec_arr"]["c"] <= CDEC_MAX):
        raise SynthError("Cdec %s F (x0.9..1.1 over the corners) leaves "
                         "%s..%s F (R4)" % (fmt(d["dec_arr"]["c"]),
                                           fmt(CDEC_MIN), fmt(CDEC_MAX)))
    # off-die parts: the coupling capacitors' mounting C, the choke's
    # impedance over the band, the low-frequency poles they set
    d["c_mount"] = OFF_ESL / (2 * k * k)
    d["off_fc"] = 1.0 / (math.pi * math.sqrt(OFF_ESL * 2 * d["c_mount"]))
    d["cpl_fig"] = {name: coupling.figures(c, OFF_ESR, OFF_ESL, d["c_mount"])
                    for name, c in (("Cin", OFF_C_IN), ("Cout", OFF_C_OUT))}
    d["choke"] = choke_figures()
    d["f_in"] = 1.0 / (2 * math.pi * OFF_C_IN * (k + d["rt"] + R_VBIAS))
    d["f_out"] = 1.0 / (2 * math.pi * OFF_C_OUT * (k + d["rt"]))
    d["f_ch"] = (k * d["rt"] / (k + d["rt"])) / (2 * math.pi * d["choke"]["l"])
    # collector line topology: half sections at both ends, full sections
    # between taps; the choke feeds the middle (the middle section split in
    # two halves for even N, the middle tap for odd N), so no cell is more
    # than half the line from the choke.
    d["sections"] = collector_sections(n)
    cn = choke_node(n)
    for a, b, frac in d["sections"]:
        if cn in (a, b) and frac * d["tl_len"] <= d["ch_dl"] / 2:
            raise SynthError("choke C %s F needs %s m of line beside the "
                             "choke node; the section is %s m"
                             % (fmt(C_CH_TIP), fmt(d["ch_dl"] / 2),
                                fmt(frac * d["tl_len"])))
    d["drops"] = dc_drops(d)
    d["vdrop"] = max(d["drops"])
    budget = VDROP_MAX * n * IC_CELL / 10e-3
    if d["vdrop"] > budget:
        raise SynthError("collector DC path drops %s V at %s A, above the %s V "
                         "budget (R8)" % (fmt(d["vdrop"]), fmt(n * IC_CELL),
                                          fmt(budget)))
    return d


def choke_z(f):
    """The choke ladder's impedance from cm to top (top grounded) at f, Hz:
    each section L || R || C in series, a shunt C after it, DC R at the end."""
    w = 2 * math.pi * f
    z = R_CH_DC + 0j
    for l, r, c, cs in reversed(CHOKE):
        if cs > 0:
            z = 1 / (1 / z + 1j * w * cs)
        z = z + 1 / (1 / (1j * w * l) + 1 / r + 1j * w * c)
    return z


def choke_figures():
    """Total L, the tip's self-resonance, and the least |Z| from 10 MHz to
    40 GHz (the choke beside 25 ohm of line)."""
    l, r, c, cs = CHOKE[0]
    fs = np.logspace(7, math.log10(40e9), 400)
    zs = [abs(choke_z(f)) for f in fs]
    i = int(np.argmin(zs))
    return {"l": sum(x[0] for x in CHOKE),
            "srf_tip": 1.0 / (2 * math.pi * math.sqrt(l * c)),
            "zmin": zs[i], "f_zmin": float(fs[i])}


def collector_sections(n):
    """List of (node_a, node_b, fraction of a full section). Line nodes:
    ct0 (reverse-termination end), cl1..clN (taps), ctN (output end), cm
    (choke feed, even N only)."""
    secs = [("ct0", "cl1", 0.5)]
    for i in range(1, n):
        a, b = "cl%d" % i, "cl%d" % (i + 1)
        if n % 2 == 0 and i == n // 2:
            secs += [(a, "cm", 0.5), ("cm", b, 0.5)]
        else:
            secs.append((a, b, 1.0))
    secs.append(("cl%d" % n, "ct%d" % n, 0.5))
    return secs


def choke_node(n):
    return "cm" if n % 2 == 0 else "cl%d" % ((n + 1) // 2)


def section_parts(d, a, b, frac):
    """A section as its TL length and, beside the choke node, the lumped L
    that replaces the line taken out there: (tl_len, lumped_at) with
    lumped_at the choke node or None."""
    cn = choke_node(d["n"])
    if cn in (a, b):
        return frac * d["tl_len"] - d["ch_dl"] / 2, cn
    return frac * d["tl_len"], None


def dc_drops(d):
    """DC drop from VCC to each collector pin at IC_CELL a cell: header,
    choke, line sections (R' x length, and the lumped L beside the choke),
    the connection inductor's R and the feed's DC R."""
    n = d["n"]
    itot = n * IC_CELL
    adj = {}
    for a, b, frac in d["sections"]:
        length, lump = section_parts(d, a, b, frac)
        r = d["rpl"] * length + (d["ch_rl"] if lump else 0.0)
        adj.setdefault(a, []).append((b, r))
        adj.setdefault(b, []).append((a, r))
    taps = {"cl%d" % i for i in range(1, n + 1)}

    def load(node, parent):            # DC current drawn beyond node
        i = IC_CELL if node in taps else 0.0
        return i + sum(load(c, node) for c, _ in adj[node] if c != parent)

    volt = {}

    def walk(node, parent, v):
        volt[node] = v
        for c, r in adj[node]:
            if c != parent:
                walk(c, node, v + r * load(c, node))
    walk(choke_node(n), None, (R_HDR + R_CH_DC) * itot)
    return [volt["cl%d" % i] + (d["rlc"] + d["rf"]) * IC_CELL
            for i in range(1, n + 1)]


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------
def ports(n):
    return ("rfin rfout " + " ".join("b%d" % i for i in range(1, n + 1)) + " "
            + " ".join("c%d" % i for i in range(1, n + 1)) + " vbias top vss")


def cap_lines(tag, a, use):
    p = a["plate"]
    return [
        "*   %s: %d x cap_rfcmim %s x %s m (wfeed %s m) = %s F, %s m^2; %s"
        % (tag, a["n"], fmt(a["side"]), fmt(a["side"]), fmt(p["wfeed"]),
           fmt(a["c"]), fmt(a["area"]), use),
        "*     series L %s H (plate side %s, substrate side %s): resonance "
        "%s Hz," % (fmt(a["l_ser"]), fmt(a["l_plus"]), fmt(a["l_minus"]),
                    fmt(a["srf"])),
        "*     then an L: X = %s ohm at 18 GHz, %s ohm at 60 GHz; substrate "
        "C %s F," % (fmt(a["x18"]), fmt(a["x60"]), fmt(a["csub_eff"])),
        "*     G %s S at %s Hz (kit's Cox, Csub, Rsub a plate)"
        % (fmt(a["gsub_eff"]), fmt(F_Q)),
    ]


def record(d, view):
    """The synthesis record, in blocks that the netlist places beside their
    elements: the reasons for the element values."""
    n = d["n"]
    rsec = d["rpl"] * d["tl_len"]
    st = d["stack"]
    ca, da = d["cpl_arr"], d["dec_arr"]
    area = ca["area"] + da["area"]
    r = {}
    r["top"] = [
        "* Generated by `make synth` from synth/synth.py: do not edit.",
        "* DEVRA lines, %s view: N = %d, K = %s ohm; on-die plate area in all: %s m^2."
        % (view, n, fmt(d["k"]), fmt(area)),
        "* As built (tests/test_synth.py rebuilds these from the element lines):",
        "*   base line K = sqrt(L_G/C_G) = %s ohm, f_cG = 1/(pi sqrt(L_G C_G)) = %s Hz,"
        % (fmt(math.sqrt(d["lg"] / d["cg"])), fmt(d["fcg"])),
        "*   collector line f_cD = %s Hz (eq. 2 on the sections as written), q = %s"
        % (fmt(d["fcd"]), fmt(d["q"])),
    ]
    r["base"] = [
        "*   V-shape: C_G = 1/(pi K f_cG) = C_be + C_Miller + C_feed + C_pad",
        "*   C_G = %s F, f_cG = %s Hz (target %s Hz), L_G = K^2 C_G = %s H as two L_G/2"
        % (fmt(d["cg"]), fmt(d["fcg"]), fmt(d["fcg_target"]), fmt(d["lg"])),
        "*   Q %s at %s Hz (series R = wL/Q)" % (fmt(Q_L), fmt(F_Q)),
        "*   cell (synth/cellcaps.sp, tt 27 C, Ic 2.5 mA, Vce 1.19 V):",
        "*     C_be = %s F, C_ce = %s F, C_bc = %s F, gm = %s S"
        % (fmt(d["cbe"]), fmt(d["cce"]), fmt(d["cbc"]), fmt(d["gm"])),
        "*     C_be (Im Y11 with the collector AC-shorted) holds C_bc once; the",
        "*     collectors' swing on the line adds C_Miller = C_bc N gm K/2 = %s F"
        % fmt(d["cmil"]),
    ]
    r["pads"] = [
        "*   cap_cmim w = l = %s m: %s F/m^2 area, %s F/m perimeter"
        % (fmt(d["pad_w"]), fmt(d["ca"]), fmt(d["cp"])),
        "*   (capacitors_mod.lib, cap_typ): C_pad = %s F" % fmt(d["cpad"]),
    ]
    r["feeds"] = [
        "* tap feeds (R23): %s m of %s, %s m wide, over the substrate, from"
        % (fmt(FEED_LEN), FEED_METAL, fmt(FEED_W)),
        "*   each core pin to its line node; microstrip estimate (synth.py"
        " microstrip())",
        "*   on the kit's stack (parasitics/itf/sg13g2_typ.itf): t = %s m, h = %s m,"
        % (fmt(st["t"]), fmt(st["h"])),
        "*   er = %s, %s ohm/sq: Z_air = %s ohm, L' = %s H/m, C' = %s F/m;"
        % (fmt(st["er"]), fmt(st["rpsq"]), fmt(d["feed_zair"]),
           fmt(d["feed_lp"]), fmt(d["feed_cp"])),
        "*   a feed: L = %s H, C = %s F (C/2 at each end), DC R = %s ohm (also"
        % (fmt(d["lf"]), fmt(d["cf"]), fmt(d["rf"])),
        "*   the RF view's R); at a base the feed L resonates with C_be + C_Miller"
        " at",
        "*   %s Hz, %s f_cG, so the base line is synthesised without it"
        % (fmt(d["fres_b"]), fmt(d["fres_b"] / d["fcg"])),
    ]
    r["terms"] = [
        "* RTB, RTC: rppd w %s l %s m = %s ohm (res_typ); RTB behind a lumped"
        % (fmt(d["rt_w"]), fmt(d["rt_l"]), fmt(d["rt"])),
        "*   L_TB = %s H (Q %s): it peaks the last bases from 6 to 18 GHz"
        % (fmt(L_TB), fmt(Q_L)),
        "*   against the cells' C_bc loss (design notes)",
    ]
    if d["q"] == d["q_eq9"]:
        qsrc = ["*   normal connection, q = %s from Zolomy eq. 9 (N = %d)," % (fmt(d["q"]), n)]
    else:
        qsrc = ["*   normal connection, q = %s: chosen on the whole circuit's" % fmt(d["q"]),
                "*   responses at ss_hot and ff_cold (%s, docs/runs.md); Zolomy's"
                % (("the re-centring run " + d["q_run"]) if d["q_run"]
                   else "no run named: make synth Q_RUN="),
                "*   eq. 9 gives %s for N = %d lumped sections (design notes)," % (fmt(d["q_eq9"]), n)]
    r["coll"] = qsrc + [
        "*   f_cD = q f_cG = %s Hz; tap C = C_ce + C_feed = %s F behind"
        % (fmt(d["fcd"]), fmt(d["ctap"])),
        "*   L_C + L_feed = %s + %s H (L_C Q %s at %s Hz); TL sections (eq. 2 and 3):"
        % (fmt(L_C), fmt(d["lf"]), fmt(Q_LC), fmt(F_Q)),
        "*   Z0 = %s ohm, length %s m at v = %s m/s, R' = %s ohm/m (Q %s at %s Hz);"
        % (fmt(d["z0"]), fmt(d["tl_len"]), fmt(V_TL), fmt(d["rpl"]), fmt(Q_TL),
           fmt(F_Q)),
        "*   half sections at both ends, the choke feeds the middle node %s"
        % choke_node(n),
        "* DC R of each series element: header %s ohm (sense block), choke %s"
        % (fmt(R_HDR), fmt(R_CH_DC)),
        "*   ohm, TL section %s ohm (half %s ohm), lumped L beside %s %s ohm,"
        % (fmt(rsec), fmt(rsec / 2), choke_node(n), fmt(d["ch_rl"])),
        "*   L_C %s ohm, feed %s ohm; drop at %s A to c1..c%d ="
        % (fmt(d["rlc"]), fmt(d["rf"]), fmt(n * IC_CELL), n),
        "*   %s V (budget %s V at %s A, R8: %s ohm x the cells' current)"
        % (" ".join(fmt(x) for x in d["drops"]),
           fmt(VDROP_MAX * n * IC_CELL / 10e-3), fmt(n * IC_CELL),
           fmt(VDROP_MAX / 10e-3)),
        "*   RTC's DC return R_RET = %s ohm from rtc_m to top (on-die metal) is"
        % fmt(R_RET),
        "*   a parallel path of RTC + R_RET = %s ohm beside the choke (not counted)"
        % fmt(d["rt"] + R_RET),
    ]
    ch = d["choke"]
    r["choke"] = [
        "* choke, off the die: a broadband conical inductor from a bond pad on %s"
        % choke_node(n),
        "*   to the SENSE/IREF pad, as its datasheet class's ladder (not a measured",
        "*   part): sections L || R || C, tip first, each with a shunt C after it:",
    ] + ["*     %s H || %s ohm || %s F, then %s F to vss" % (fmt(l), fmt(r_), fmt(c), fmt(cs))
         for l, r_, c, cs in CHOKE] + [
        "*   total %s H, DC R %s ohm; the tip resonates at %s Hz; |Z| >= %s ohm"
        % (fmt(ch["l"]), fmt(R_CH_DC), fmt(ch["srf_tip"]), fmt(ch["zmin"])),
        "*   from 1e7 to 4e10 Hz (least at %s Hz); pole against the line's"
        % fmt(ch["f_zmin"]),
        "*   RTC || load: %s Hz. The tip's pad and end, %s F at %s, absorbed"
        % (fmt(d["f_ch"]), fmt(C_CH_TIP), choke_node(n)),
        "*   in the line: %s m of TL beside %s (C' x length) replaced by two"
        % (fmt(d["ch_dl"]), choke_node(n)),
        "*   lumped L of %s H" % fmt(d["ch_l"]),
    ]
    cf = d["cpl_fig"]
    r["offdie"] = [
        "* off-die coupling capacitors (board): rfin and rfout are their board side",
        "*   class: broadband (UWB) multilayer capacitor, mounted series on the",
        "*   board's %s ohm line on its own pads (a general-purpose chip capacitor,"
        % fmt(coupling.Z_REF),
        "*   ESL near 0.4 nH, is not of this class: R30)",
        "*   Cin %s F, Cout %s F, each ESR %s ohm and ESL %s H on mounting pads"
        % (fmt(OFF_C_IN), fmt(OFF_C_OUT), fmt(OFF_ESR), fmt(OFF_ESL)),
        "*   of C_mount = ESL/(2 K^2) = %s F at each end: a %s ohm pi, cut-off %s Hz"
        % (fmt(d["c_mount"]), fmt(d["k"]), fmt(d["off_fc"])),
        "*   a part must meet, as modelled (synth/coupling.py, series in %s ohm),"
        % fmt(coupling.Z_REF),
        "*   insertion loss (IL) at most and return loss (RL) at least:",
    ] + [
        "*     %-4s IL %.3f dB, RL %.1f dB from %s to %s Hz"
        % ((name,) + cf[name]["band"] + (fmt(coupling.F_LO), fmt(coupling.F_HI)))
        for name in ("Cin", "Cout")
    ] + [
        "*     both IL %.3f dB, RL %.1f dB from %s Hz (the ESL and pads alone)"
        % (max(cf[n]["hf"][0] for n in cf), min(cf[n]["hf"][1] for n in cf),
           fmt(coupling.F_HF)),
        "*   poles: Cin with source, RTB and vbias (about %s ohm) %s Hz;"
        % (fmt(d["k"] + d["rt"] + R_VBIAS), fmt(d["f_in"])),
        "*   Cout with load and RTC %s Hz; sizes bounded by the start-up row"
        % fmt(d["f_out"]),
        "*   (each charges at power-up; design notes)",
    ]
    r["cac"] = cap_lines("Cac", ca, "behind RTC, substrate side to vss")
    r["cdec"] = cap_lines("Cdec", da, "on vbias, substrate side to vss") + [
        "*     Cdec at cap_bcs / cap_wcs: %s / %s F (64..150 pF, R4)"
        % (fmt(0.9 * da["c"]), fmt(1.1 * da["c"])),
        "*   C_VB, off the die (board) on vbias: %s F behind %s H (ESL and bond"
        % (fmt(OFF_C_VB), fmt(OFF_L_VB)),
        "*     wire) and %s ohm (ESR and a damping resistor): vbias, the vbias"
        % fmt(OFF_R_VB),
        "*     buffer's output (R31, about %s ohm to a few MHz); with it"
        % fmt(R_VBIAS),
        "*     tau = (%s + %s ohm) x (C_VB + Cdec) = %s s"
        % (fmt(R_VBIAS), fmt(OFF_R_VB), fmt((R_VBIAS + OFF_R_VB) * (OFF_C_VB + da["c"]))),
        "*     (R4: <= 25 ns; the model bench measures vbias on the extracted core)",
    ]
    return r


def inductor(name, a, b, l, r):
    """Ideal L with its series loss R as two elements."""
    return ["L%s %s %s_r %s" % (name, a, name.lower(), fmt(l)),
            "R%s %s_r %s %s" % (name, name.lower(), b, fmt(r))]


def rl(l):
    """Series loss R of a lumped line inductor (Q_L at F_Q)."""
    return 2 * math.pi * F_Q * l / Q_L


def array(name, plus, minus, a):
    """n cap_rfcmim plates in parallel, one instance a plate; the kit's
    substrate terminal bn on vss."""
    return ["X%s%d %s %s vss cap_rfcmim w=%s l=%s wfeed=%s"
            % (name, i, plus, minus, fmt(a["side"]), fmt(a["side"]),
               fmt(a["plate"]["wfeed"])) for i in range(1, a["n"] + 1)]


def feed(name, line, pin, d, view):
    """A tap feed: C/2 at each end, L + DC R between (RF); C and R (bias)."""
    out = ["CF%sa %s vss %s" % (name, line, fmt(d["cf"] / 2)),
           "CF%sb %s vss %s" % (name, pin, fmt(d["cf"] / 2))]
    if view == "RF":
        out += ["LF%s %s f%s_r %s" % (name, line, name.lower(), fmt(d["lf"])),
                "RF%s f%s_r %s %s" % (name, name.lower(), pin, fmt(d["rf"]))]
    else:
        out += ["RF%s %s %s %s" % (name, line, pin, fmt(d["rf"]))]
    return out


def offdie_cap(name, a, b, c, d):
    """An off-die coupling capacitor on its mounting pads from a to b: C_mount
    at each end, ESL + ESR + C between (the same in both views)."""
    t = name.lower()
    return ["CM%sa %s vss %s" % (name, a, fmt(d["c_mount"])),
            "L%s %s %s_l %s" % (name, a, t, fmt(OFF_ESL)),
            "R%s %s_l %s_c %s" % (name, t, t, fmt(OFF_ESR)),
            "C%s %s_c %s %s" % (name, t, b, fmt(c)),
            "CM%sb %s vss %s" % (name, b, fmt(d["c_mount"]))]


def netlist(d, view):
    """The RF view (LTRA line sections, for .sp and .noise) or the bias view
    (each section as its DC series R with its C half at each end, no delay
    element, for transients; R7): the same subckt, the same ports."""
    n = d["n"]
    rec = record(d, view)
    out = rec["top"]
    out += ["", ".subckt lines " + ports(n)]
    ca = d["cpl_arr"]
    # ---- base line
    out.append("* base line: Cin (off the die) to the pad bl0, L_G/2 to bn1, "
               "two L_G/2 between taps, L_G/2 to RTB, RTB to vbias")
    out += rec["base"] + rec["offdie"]
    out += offdie_cap("IN", "rfin", "bl0", OFF_C_IN, d)
    lg2, rlg2 = d["lg"] / 2, d["rlg2"]
    out += inductor("G0", "bl0", "bn1", lg2, rlg2)
    for i in range(1, n):
        out += inductor("G%da" % i, "bn%d" % i, "bm%d" % i, lg2, rlg2)
        out += inductor("G%db" % i, "bm%d" % i, "bn%d" % (i + 1), lg2, rlg2)
    out += inductor("G%d" % n, "bn%d" % n, "blt", lg2, rlg2)
    if L_TB > 0:
        out += inductor("BT", "blt", "btm", L_TB, rl(L_TB))
    out += rec["terms"]
    out.append("XRTB %s vbias vss rppd w=%s l=%s b=0 m=1"
               % ("btm" if L_TB > 0 else "blt", fmt(d["rt_w"]), fmt(d["rt_l"])))
    out += rec["cdec"]
    out += array("CDEC", "vbias", "vss", d["dec_arr"])
    out += ["LVB vbias vb_l %s" % fmt(OFF_L_VB),
            "RVB vb_l vb_c %s" % fmt(OFF_R_VB),
            "CVB vb_c vss %s" % fmt(OFF_C_VB)]
    out.append("* base pads at the line nodes: C_be + C_Miller + C_feed + C_pad = C_G")
    out += rec["pads"]
    for i in range(1, n + 1):
        out.append("XCP%d bn%d vss cap_cmim w=%s l=%s m=1"
                   % (i, i, fmt(d["pad_w"]), fmt(d["pad_l"])))
    out.append("* base feeds: line node bn to core pin b")
    out += rec["feeds"]
    for i in range(1, n + 1):
        out += feed("B%d" % i, "bn%d" % i, "b%d" % i, d, view)
    # ---- collector line
    cn = choke_node(n)
    out.append("* collector line: RTC-Cac at the input end (RTC's DC return to "
               "top), taps through L_C and the feeds, Cout (off the die) at the "
               "output end")
    out += rec["coll"]
    out.append("XRTC ct0 rtc_m vss rppd w=%s l=%s b=0 m=1"
               % (fmt(d["rt_w"]), fmt(d["rt_l"])))
    out += rec["cac"]
    out += array("CAC", "rtc_m", "vss", ca)
    out.append("RRET rtc_m top %s" % fmt(R_RET))
    for i in range(1, n + 1):
        out += inductor("C%d" % i, "cl%d" % i, "cf%d" % i, L_C, d["rlc"])
    out.append("* collector feeds: line side cf to core pin c")
    for i in range(1, n + 1):
        out += feed("C%d" % i, "cf%d" % i, "c%d" % i, d, view)
    # sections, with the lumped L beside the choke node
    secs = []
    for j, (a, b, frac) in enumerate(d["sections"]):
        length, lump = section_parts(d, a, b, frac)
        if lump == a:
            out += inductor("CH%da" % j, a, "s%d" % j, d["ch_l"], d["ch_rl"])
            secs.append((j, "s%d" % j, b, length))
        elif lump == b:
            out += inductor("CH%db" % j, "s%d" % j, b, d["ch_l"], d["ch_rl"])
            secs.append((j, a, "s%d" % j, length))
        else:
            secs.append((j, a, b, length))
    if view == "RF":
        out.append("* line sections: LTRA, R' L' C' per metre")
        models = {}
        for j, a, b, length in secs:
            key = fmt(length)
            if key not in models:
                models[key] = "tl%d" % len(models)
                out.append(".model %s ltra r=%s l=%s g=0 c=%s len=%s"
                           % (models[key], fmt(d["rpl"]), fmt(d["lp"]),
                              fmt(d["cpl"]), key))
            out.append("OT%d %s vss %s vss %s" % (j, a, b, models[key]))
    else:
        out.append("* line sections: DC series R, total C half at each end "
                   "(no delay element, R7)")
        for j, a, b, length in secs:
            r = d["rpl"] * length
            c = d["cpl"] * length
            out += ["RT%d %s %s %s" % (j, a, b, fmt(r)),
                    "CT%da %s vss %s" % (j, a, fmt(c / 2)),
                    "CT%db %s vss %s" % (j, b, fmt(c / 2))]
    out += offdie_cap("OUT", "ct%d" % n, "rfout", OFF_C_OUT, d)
    out.append("* choke: the ladder from %s to top; its tip's C at %s (absorbed "
               "in the line)" % (cn, cn))
    out += rec["choke"]
    out.append("CCH %s vss %s" % (cn, fmt(C_CH_TIP)))
    node = cn
    for j, (l, r_, c, cs) in enumerate(CHOKE, 1):
        nxt = "ch%d" % j
        out += ["LCH%d %s %s %s" % (j, node, nxt, fmt(l)),
                "RCH%d %s %s %s" % (j, node, nxt, fmt(r_)),
                "CCH%d %s %s %s" % (j, node, nxt, fmt(c))]
        if cs > 0:
            out.append("CCHS%d %s vss %s" % (j, nxt, fmt(cs)))
        node = nxt
    out.append("RCHDC %s top %s" % (node, fmt(R_CH_DC)))
    out += [".ends lines", ""]
    return "\n".join(out)


def report(d):
    p = [("C_be", d["cbe"], "F"), ("C_ce", d["cce"], "F"),
         ("C_bc", d["cbc"], "F"), ("gm", d["gm"], "S"),
         ("C_Miller", d["cmil"], "F"),
         ("L_feed", d["lf"], "H"), ("C_feed", d["cf"], "F"),
         ("C_pad", d["cpad"], "F"), ("C_G", d["cg"], "F"),
         ("f_cG", d["fcg"], "Hz"), ("f_cD", d["fcd"], "Hz"),
         ("q", d["q"], ""), ("q eq. 9", d["q_eq9"], ""),
         ("L_G", d["lg"], "H"), ("Z0", d["z0"], "ohm"),
         ("TL length", d["tl_len"], "m"), ("R'", d["rpl"], "ohm/m"),
         ("L_C", L_C, "H"), ("RT", d["rt"], "ohm"),
         ("Cin (off die)", OFF_C_IN, "F"), ("Cout (off die)", OFF_C_OUT, "F"),
         ("C_VB (off die)", OFF_C_VB, "F"), ("choke L", d["choke"]["l"], "H"),
         ("choke |Z| min", d["choke"]["zmin"], "ohm"),
         ("Cac", d["cpl_arr"]["c"], "F"),
         ("Cdec", d["dec_arr"]["c"], "F"),
         ("DC drop max", d["vdrop"], "V")]
    lines = ["synth: N = %d, K = %s ohm, target f_cG = %s Hz"
             % (d["n"], fmt(d["k"]), fmt(d["fcg_target"]))]
    lines += ["  %-12s = %s %s" % (a, fmt(b), c) for a, b, c in p]
    lines.append("  cap_cmim pad w = l = %s m" % fmt(d["pad_w"]))
    return "\n".join(lines)


def lines_json(d):
    """The line elements of the RF view as numbers (each as the netlist
    writes it, fmt()), for the Verilog-A model (model/devra.va): --json."""
    def num(x):
        return float(fmt(x))

    def arr(a):
        p = a["plate"]
        return {"n": a["n"], "side": num(a["side"]), "c": num(a["c"]),
                "l_plus": num(a["l_plus"]), "l_minus": num(a["l_minus"]),
                "plate": {k: num(p[k]) for k in ("lplate", "lfeed", "lskin",
                                                   "cox", "csub", "rsub",
                                                   "rmim", "rskin", "c")}}
    secs = []
    for j, (a, b, frac) in enumerate(d["sections"]):
        length, lump = section_parts(d, a, b, frac)
        secs.append({"a": a, "b": b, "len": num(length), "lumped_at": lump})
    return {
        "generator": "synth/synth.py (make synth); the RF view's elements",
        "n": d["n"], "k": num(d["k"]),
        "cell": {"cbe": num(d["cbe"]), "cce": num(d["cce"]),
                 "cbc": num(d["cbc"]), "gm": num(d["gm"]),
                 "cmil": num(d["cmil"])},
        "feed": {"l": num(d["lf"]), "c": num(d["cf"]), "r": num(d["rf"])},
        "pad": {"w": num(d["pad_w"]), "l": num(d["pad_l"]),
                "c": num(d["cpad"])},
        "cg": num(d["cg"]), "fcg": num(d["fcg"]), "fcd": num(d["fcd"]),
        "q": num(d["q"]),
        "lg": num(d["lg"]), "rlg2": num(d["rlg2"]),
        "l_tb": num(L_TB), "r_tb": num(rl(L_TB)),
        "l_c": num(L_C), "r_lc": num(d["rlc"]),
        "tl": {"z0": num(d["z0"]), "v": num(V_TL), "lp": num(d["lp"]),
               "cp": num(d["cpl"]), "rp": num(d["rpl"]),
               "len": num(d["tl_len"]), "sections": secs},
        "choke": {"sections": [[num(x) for x in sec] for sec in CHOKE],
                  "r_dc": num(R_CH_DC), "c_tip": num(C_CH_TIP),
                  "l_lump": num(d["ch_l"]), "r_lump": num(d["ch_rl"])},
        "rt": {"w": num(d["rt_w"]), "l": num(d["rt_l"]), "r": num(d["rt"])},
        "r_hdr": num(R_HDR),
        "offdie": {"c_in": num(OFF_C_IN), "c_out": num(OFF_C_OUT),
                   "esr": num(OFF_ESR), "esl": num(OFF_ESL),
                   "c_mount": num(d["c_mount"]), "c_vb": num(OFF_C_VB),
                   "l_vb": num(OFF_L_VB), "r_vb": num(OFF_R_VB),
                   "r_ret": num(R_RET)},
        "cac": arr(d["cpl_arr"]),
        "cdec": arr(d["dec_arr"]),
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--caps", required=True, help="cellcaps file (key = value)")
    ap.add_argument("--n", default="4", help="number of stages (default 4)")
    ap.add_argument("--k", default="50", help="line impedance, ohm (default 50)")
    ap.add_argument("--fcg", default="48e9",
                    help="target base cut-off, Hz (default 48e9, the design "
                    "before issue 11; make synth passes the design's 47e9)")
    ap.add_argument("--q", default="1.2",
                    help="f_cD/f_cG: a number (default 1.2, the design before "
                    "issue 11; make synth passes the design's 1.15, run RC1), "
                    "or eq9 for Zolomy's eq. 9")
    ap.add_argument("--q-run", default="", help="the run that chose q, named "
                    "in the header (docs/runs.md)")
    ap.add_argument("--rf", required=True, help="RF view output file")
    ap.add_argument("--bias", required=True, help="bias view output file")
    ap.add_argument("--json", help="also write the line elements as JSON "
                    "(for the Verilog-A model)")
    ap.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    a = ap.parse_args(argv)
    tmps = []
    try:
        if not re.match(r"^\d+$", a.n.strip()):
            raise SynthError("N = %r is not a whole number" % a.n)
        n = int(a.n)
        if not 2 <= n <= 16:
            raise SynthError("N = %d is outside 2..16" % n)
        k = positive("K", a.k, 10.0, 200.0)
        fcg = positive("FCG", a.fcg, 1e9, 500e9)
        q = None if a.q.strip() == "eq9" else positive("Q", a.q, 1.0, 3.0)
        cell = read_cell(a.caps)
        d = design(n, k, fcg, cell["cbe_f"], cell["cce_f"], a.pdk_root, q,
                   cell.get("cbc_f", 0.0), cell.get("gm_s", 0.0), a.q_run)
        texts = [(a.rf, netlist(d, "RF")), (a.bias, netlist(d, "bias"))]
        if a.json:
            texts.append((a.json, json.dumps(lines_json(d), indent=1,
                                             sort_keys=True) + "\n"))
        for path, text in texts:
            tmp = path + ".tmp"
            tmps.append(tmp)
            os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
            with open(tmp, "w") as fh:
                fh.write(text)
        for (path, _), tmp in zip(texts, tmps):
            os.replace(tmp, path)
        tmps = []
    except SynthError as exc:
        print("synth: error: %s (nothing written)" % exc, file=sys.stderr)
        return 2
    finally:
        for tmp in tmps:
            if os.path.exists(tmp):
                os.remove(tmp)
    print(report(d))
    return 0


if __name__ == "__main__":
    sys.exit(main())
