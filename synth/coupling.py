#!/usr/bin/env python3
"""An off-die coupling capacitor as the two-port that the lines' views write:
its insertion and return loss mounted series on a 50 ohm line.

The part on its mounting pads, from port 1 to port 2:

    port 1 --+-- ESL -- ESR -- C --+-- port 2
             |                     |
           C_pad                 C_pad
             |                     |
            gnd                   gnd

as ABCD, shunt Y_p = jw C_pad, series Z = ESR + jw ESL + 1/(jw C), shunt Y_p:
    A = D = 1 + Z Y_p,  B = Z,  C' = Y_p (2 + Z Y_p);
in a Z0 system (Pozar, "Microwave Engineering", table 4.2):
    S21 = 2/(A + B/Z0 + C' Z0 + D),  S11 = (A + B/Z0 - C' Z0 - D)/(same).
The network is symmetric: S22 = S11, S12 = S21. Insertion loss -20 lg |S21|,
return loss -20 lg |S11|, each taken at its worst over a band (a log grid of
N_PTS points, both ends on it).

synth/synth.py states these figures for Cin and Cout in the views' header:
the figures that a part of the named class must meet. Run alone, it prints
them for any element values (the board tolerance runs, benches/board.py).
"""
import argparse
import math
import sys

import numpy as np

Z_REF = 50.0          # the board's line and the ports
F_LO = 10e6           # the stated band: the rows' low end (10 MHz) ...
F_HI = 40e9           # ... to 40 GHz, where broadband parts state their figures
F_HF = 1e9            # from here up the part's ESL and pads, not its C, rule
N_PTS = 4001          # points of the log grid over a band
IL_STEP = 1e-3        # stated insertion loss: rounded up to 0.001 dB
RL_STEP = 0.1         # stated return loss: rounded down to 0.1 dB


def s_params(f, c, esr, esl, c_pad, z0=Z_REF):
    """S21 and S11 (arrays) of the part on its pads at frequencies f (Hz)."""
    w = 2 * np.pi * np.asarray(f, float)
    yp = 1j * w * c_pad
    z = esr + 1j * w * esl + 1 / (1j * w * c)
    a = d = 1 + z * yp
    b = z
    cc = yp * (2 + z * yp)
    den = a + b / z0 + cc * z0 + d
    return 2 / den, (a + b / z0 - cc * z0 - d) / den


def band_grid(lo, hi, n=N_PTS):
    return np.logspace(math.log10(lo), math.log10(hi), n)


def worst(c, esr, esl, c_pad, lo=F_LO, hi=F_HI, z0=Z_REF):
    """The worst insertion loss and return loss (dB) from lo to hi, and where."""
    f = band_grid(lo, hi)
    s21, s11 = s_params(f, c, esr, esl, c_pad, z0)
    il = -20 * np.log10(np.abs(s21))
    rl = -20 * np.log10(np.abs(s11))
    i, j = int(np.argmax(il)), int(np.argmin(rl))
    return {"il_db": float(il[i]), "f_il": float(f[i]),
            "rl_db": float(rl[j]), "f_rl": float(f[j])}


def stated(fig):
    """A part's figures as stated: insertion loss at most (rounded up),
    return loss at least (rounded down), so that the model meets them."""
    return (math.ceil(fig["il_db"] / IL_STEP - 1e-9) * IL_STEP,
            math.floor(fig["rl_db"] / RL_STEP + 1e-9) * RL_STEP)


def figures(c, esr, esl, c_pad, z0=Z_REF):
    """Stated insertion and return loss over the whole band (F_LO..F_HI) and
    from F_HF up: {"band": (il, rl), "hf": (il, rl)} with the raw worst."""
    full = worst(c, esr, esl, c_pad, F_LO, F_HI, z0)
    hf = worst(c, esr, esl, c_pad, F_HF, F_HI, z0)
    return {"band": stated(full), "hf": stated(hf), "raw": full, "raw_hf": hf}


def text(il, rl):
    return "insertion loss <= %.3f dB, return loss >= %.1f dB" % (il, rl)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--c", type=float, required=True, help="F")
    ap.add_argument("--esr", type=float, required=True, help="ohm")
    ap.add_argument("--esl", type=float, required=True, help="H")
    ap.add_argument("--pad", type=float, required=True, help="F, at each end")
    a = ap.parse_args(argv)
    fig = figures(a.c, a.esr, a.esl, a.pad)
    print("%s, %g..%g Hz; %s from %g Hz (series on %g ohm, pads at both ends)"
          % (text(*fig["band"]), F_LO, F_HI, text(*fig["hf"]), F_HF, Z_REF))
    return 0


if __name__ == "__main__":
    sys.exit(main())
