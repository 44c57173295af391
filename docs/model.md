# The Verilog-A model of DEVRA

model/devra.va is one module, `devra`, with the ports of the analog top
devra_analog (spice/devra_analog.sp), in the same order, so that it stands
where that subcircuit stands:

    devra(rfin, rfout, vcc, vddh, vss, iref, trim_en, cmp_clk, cmp,
          code4, code3, code2, code1, code0, half)

`make` compiles it with OpenVAF to build/model/devra.osdi (model/model.mk,
part of `all`). It is continuous-time only: no cross, timer, transition,
absdelay or idtmod. A deck loads it with `pre_osdi` and instantiates it as
`N... <ports> devra_m` after `.model devra_m devra (...)`. The model bench
writes that card (devra_model.inc) into its run folder at every corner.

## Equations (as the .va has them)

### Gain cell (four, identical)

From the core's base pin b to its collector pin c, with an inner base bi, a
delayed drive x and a substrate node s:

    I(b, vss)  = g_in V(b)
    I(b, bi)   = V(b, bi)/r_in
    I(bi, vss) = c_pi dV(bi)/dt
    I(bi, c)   = c_bc dV(bi, c)/dt                 (C_bc kept as a feedback C)
    V(x) + tau_x dV(x)/dt = V(bi)                  (the transconductance's own pole)
    I(c, vss)  = i_cell tanh(V(c)/v_knee) + gm V(x) + g_out (V(c) - vc_op)
                 + c_out dV(c)/dt,  and r_s in series with c_s from c to vss
    1/gm       = r_x + V_T/i_cell,  V_T = k T/q at $temperature,
    r_x        = 1/gm_meas - V_T(t_meas)/i_meas

So, with tau_in = r_in (c_pi + c_bc), the cell's Y parameters are

    Y11 = g_in + jw (c_pi + c_bc)/(1 + jw tau_in)
    Y12 = -jw c_bc/(1 + jw tau_in)
    Y21 - Y12 = gm/((1 + jw tau_in)(1 + jw tau_x))
    Y22 = g_out + jw c_out + jw c_s/(1 + jw r_s c_s) + (C_bc's path to bi and the gm it drives)

The base DC is not modelled: the model's bases sit at 0 V and the cells'
DC is the bias path's i_cell. The knee keeps an ideal current sink on iref
from driving the node below ground.

C_bc is kept as a feedback capacitor from the inner base to the collector.
The fit puts it behind r_in: Y12's real part grows as w^2 with the same
tau_in as Y11's. Folding it into the input as C_bc (1 + N gm K/2) (make
synth's Miller estimate) moved S21 at 10 GHz by 0.40 dB against the bench's
model at tt and left it 0.42 dB from the transistors (run M6); leaving C_bc
out gave 1.48 dB.

### Lines (from make synth)

Every element of spice/lines_rf.sp, from build/synth/lines.json, which
synth/synth.py writes (`--json`) in the same run as views that must equal
the committed spice/ copies (model/model.mk checks this):

- base line (issue 11): the board's Cin (off_cin) with its ESL and ESR
  (off_esl, off_esr) and its mounting C (c_mount) at both ends,
  eight L_G/2 with their Q as series R (lg2, rlg2), the pads c_pad at each
  base node, the feeds (C_f/2, L_f + R_f, C_f/2), L_TB (l_tb, r_tb), RTB,
  then vbias with Cdec, the board's C_VB behind l_vb and r_vb, and the
  replica node's own impedance to vss (below);
- collector line: the feeds, L_C with its R, RTC with Cac at the input end;
  the line sections (LTRA in the RF view) as lumped pi sections of the same
  L', C', R' per metre (tl_lp, tl_cp, tl_rp), so the same Z0 and delay: one pi
  a half section and a short section, two a full section; the lumped L beside
  the choke node cm; the choke's ladder (three sections ch1..ch3 of L || R ||
  C, shunt C after the first two, ch_rdc to the top, its tip's ch_c at cm);
  RTC's DC return r_ret from rtc_m to the top; the board's Cout as Cin, to
  rfout;
- the kit capacitors Cac and Cdec as the kit's cap_rfcmim
  subcircuit draws one plate (Lskin || Rskin, Lmim + Rmim, Cmim, Lfeed, and
  Cox to Csub || Rsub), n plates in parallel;
- the header: r_hdr from vcc to iref while trim_en is low.

### The vbias node (R31)

Below vbias's board capacitor's corner the base line's termination is RTB
plus the replica node's own impedance, which the model holds as a
resistance with a series inductance, a branch from vb to vss:

    V(vb) = r_vbias I + l_vbias dI/dt           (DC: 0 V, as every base)

benches/model_bias.sp drives 1 A of AC into the core's vbias pin, in the
lines' bias view with the board's parts (Cdec, C_VB, RTB, Cin) in place, and
takes off what flows on into the lines, so Z is the core's alone, at 100 kHz,
20 MHz and 200 MHz. benches/model.py (vbias_fit()) takes r_vbias = |Z(100
kHz)| and l_vbias as the least-squares fit of Im Z = wL at 20 and 200 MHz. A
diode replica is a little capacitive there (at tt, run CE2: 32.15 ohm at 100
kHz, 30.71 - 1.04j at 20 MHz, 30.01 - 0.48j at 200 MHz; its self-heating or
its loop lowers R above about 10 MHz); a negative fitted L is no series
inductance, so a node whose reactance stays within 10 % of its R at every
point is taken as resistive (l_vbias = 0), and a more capacitive one fails the
bench (R + sL cannot hold it). The buffered replica (R31, a source follower
in the replica's loop) fits as written: its output impedance rises as its
loop's gain falls. Its real part at 100 kHz is a fraction of an ohm and may
fall a little below zero (-0.133 ohm at ss_hot, run MD2: the loop's gain with
the DAC's output conductance); a series R below zero against the node's
capacitors would make the model unstable, so R is the magnitude, which bounds
the node's effect on the termination. Its real part at 20 and 200 MHz (1 to 3
ohm at ss_hot) is not held: the model's vbias is less damped there than the
transistors', which lowers the model's 25 Gb/s long-run eye (run CE8: 90.03 %
with the fit, 91.4 % with 3 ohm). The bench fails on a real part at 100 kHz
below -1 ohm, on |Z| not in (0, 1 kohm], on l_vbias above 1 uH, and on any missing or
not finite point; it prints r_vbias_ohm, l_vbias_nh, l_vbias_fit_nh (the fit
before that limit) and zvb_fit_err_ohm, the largest |R + jwL - Z| over the
three points (2.2 ohm at tt in CE2: the diode's fall from 32 to 30 ohm).

At the corner, the MIM capacitances (pads and the plates' Cmim) are scaled
by cap_k = C(cap_cmim pad, this corner, 10 GHz) / C(pad, cap_typ) and RTB and
RTC are the kit rppd's R of their size, both from benches/model_bias.sp.

### Bias path

    bit(v) = (1 + tanh((v - V(vcc)/2)/v_bit))/2
    n      = 16 b4 + 8 b3 + 4 b2 + 2 b1 + b0 + half/2
    idac   = (idac0 + idac_lsb n) (1 + k_vddh (V(vddh) - vddh_meas))
             (1 + tc1 dT + tc2 dT^2) up(V(vddh), vddh_on) up(V(vcc), vcc_on),
             dT = T - t_meas, up(v, v0) = (1 + tanh((v - v0)/0.05))/2
    I_cells = m_ratio idac,  i_cell = I_cells/4,  I(vddh, vss) = idac
    cmp    = V(vcc) (1 + tanh((V(iref) - V(vcc))/v_cmp))/2

Normal operation (trim_en low): the header joins vcc to iref and the cells
draw I_cells through the choke and line from vcc. Trim (trim_en high): the
header opens, and the cells draw I_cells from iref (the choke top) into vss,
with the knee near 0 V. The logic opens the header only for a short window
before each compare (decision by release, issue 15): SENSE starts at VCC and
moves in the direction of IREF - I_cells, so cmp = 1 means SENSE > VCC: too
little current, the real comparator's convention. The comparator is continuous-time: cmp_clk is a
port with only a 1 nS load, as are the other logic inputs.

The temperature law (tc1, tc2) and the rail law (k_vddh) are of the cells'
current at a fixed code (DAC, its reference and the mirror together).
vddh_on = 2.0 V and vcc_on = 0.6 V are assumptions of the model, not fitted.
Checked by hand (run M8): at tt with code 12 and the trim bench's tester
(10 mA, compliance 1.35 V) SENSE rose to 1.331 V and cmp was 1.2 V; at code
13 SENSE fell to 0.230 V and cmp was 0 V, with the RF ports on 50 ohm.

## Where each parameter comes from

benches/model.py, at the corner signoff gives, on the same netlist as the
other benches (the core extracted under `signoff sim` and `signoff run`):

| parameters | from |
|---|---|
| code | runner.trim_code() (benches/trim.sp) |
| g_in r_in c_pi c_bc tau_x g_out c_out c_s r_s, gm_meas | benches/model_cell.sp: the core at the code, its eight pins b1..b4, c1..c4 as the ports of one .sp through bias tees; S to Y; the four cells' 2-port Y averaged and fitted over 1 to 30 GHz by benches/model_fit.py (linear least squares, step by step as the equations above) |
| i_meas vc_op t_meas | the same run's operating point (per cell) and the corner's temperature |
| idac0 idac_lsb m_ratio | benches/model_bias.sp: the cells' current at code-1, code, code+1 and the DAC's output current at the code (replica off, as benches/core_mirror.sp measures it); m_ratio = I_cells/iout, idac_lsb = slope/m_ratio, idac0 so that the code is exact |
| k_vddh vddh_meas | the same deck: the code at VDDH 3.0 and 3.6 V |
| tc1 tc2 | the same deck: the code at -40, 27 and 85 C (`option temp`), a quadratic about the corner's temperature |
| rtb rtc cap_k | the same deck: a kit rppd of RTB's size (0.1 V across it) and a cap_cmim of the pad's size at 10 GHz |
| every line element | build/synth/lines.json (make synth) |
| r_vbias l_vbias | benches/model_bias.sp: the replica node's own impedance at the code, 1 A of AC into the core's vbias pin less what flows on into the lines, at 100 kHz, 20 and 200 MHz; R at 100 kHz, L fitted on 20 and 200 MHz ("The vbias node" above; before R31 a resistance at 1 kHz, and 100 ohm stated before issue 11) |
| v_knee v_bit v_cmp vddh_on vcc_on | stated in benches/model.py, not fitted |

Each run folder holds params.json (all parameters, the fit's worst relative
error of each Y over the band, the four cells' gm), devra_model.inc, the
model's Touchstone model.s2p and the transistors' devra.s2p.

The bench prints model.s21_10g_err_db = |S21(10 GHz) model - transistors|
(row model_s21, at most 0.7 dB), both S21 values, ds21_max_db (the worst
|dS21| over 1 to 18 GHz), model_flat_pm_db and the main parameters. It exits
non-zero when a run fails, a figure is missing, the code read back differs
from the trim's, or an operating point's cell current is more than 2 % from
the trim's (runner.check_live).

On its own card it then runs benches/eye.py's eyes: the PRBS7 eye at 10 and
25 Gb/s (eye10_pct, row model_eye) and the long-run (consecutive-identical-
digit) eye of R31 at 10 and 25 Gb/s. The long-run source (50 mV steps from
50 ohm) rests at 0 V for the operating point, holds its low level for 2 us
(whole bits), then repeats a period of PRBS7 from start state 0x5D, 72 ones,
PRBS7 from 0x5A, 72 zeros (398 bits; each run has the opposite bit on both
sides). eye.slow_tau() takes the couplings' slowest time constant from the
card (the network below the band: Cin with the source, the base line's R,
RTB and vbias's R + sL, Cdec and C_VB; RTC with its return and Cac, the choke,
the header, Cout with the load; 1/the least |Re| of its natural frequencies:
0.450 us at tt, the Cout-choke pair; Cin's own 0.30 us), and the pattern is
judged over three periods from the first whole period five time constants
after its start, with the run's points kept only from there, on a grid of 10
points a bit that is also the longest time step (run CE1: 40 points moved
the wander by 0.02 % and the eye by 0.1 % of the swing). At the eye's best
phase: cid10_eye_pct and cid25_eye_pct, the eye height in % of the swing
(mean one less mean zero, as the PRBS7 eye), and cid10_wander_pct and
cid25_wander_pct, the largest |shift| of a run's level from its bit 4 to its
last bit over the six judged runs, in % of the swing; also cid_tau_us, the
swing (cid10_swing_mv) and where judging starts (cid10_judged_from_us after
the pattern's start). Rows cid_wander_10g and cid_wander_25g (at most 5 %)
and cid_eye_10g and cid_eye_25g (at least 90 %) judge them at every corner.
Each run folder (cid10/, cid25/) keeps cid.json (every run's levels) and the
folded eye cid_eye.npz, from which `make eye-cid RUN=name` (docs/datasheet.py)
draws docs/eye_cid.png. The two runs add about 1 minute a corner (CE2 at
tt: 17 s and 49 s; the whole bench 3 min 29 s against 2 min 30 s in CE0).

## Loading the .osdi under signoff

Both ways work under `signoff sim`. `pre_osdi` in benches/model.sp (used)
loads it in the model's own run only (runs M1 to M4). signoff's [spice]
osdi = [...] key writes `osdi '<path>'` into the .spiceinit that signoff
gives every ngspice run of every bench (seen in run M7's spice/.spiceinit):
every bench would then need the .osdi built, so it is not used.

## Results

| corner | code | S21 10 GHz model (dB) | transistors (dB) | error (dB) | worst dS21 1-18 GHz (dB) | flatness model / transistors (+-dB) | run |
|---|---|---|---|---|---|---|---|
| tt | 13 | 9.961 | 9.943 | 0.019 | 0.072 | 0.26 / 0.30 | M1 |
| ss_hot | 18 | 7.621 | 7.616 | 0.005 | 0.142 | 0.85 / 0.96 | M2 |
| ss_cold | 19 | 10.101 | 10.076 | 0.025 | 0.063 | 0.71 / 0.75 | M3 |
| ff_cold | 9 | 12.679 | 12.652 | 0.027 | 0.038 | 0.50 / 0.47 | M4 |

The row model_s21 (at most 0.7 dB) is met at every corner. The cells'
fitted parameters (runs M1 to M4):

| corner | gm (mS) | r_in (ohm) | c_pi (fF) | c_bc (fF) | tau_x (ps) | c_out (fF) | worst Y fit error | m_ratio | idac0 (mA) | idac_lsb (uA) | k_vddh (%/V) | tc1 (ppm/K) | RT (ohm) | cap_k |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 32.88 | 64.8 | 23.3 | 7.38 | 0.73 | 13.3 | 4.5 % (Y12) | 3.934 | 1.655 | 68.8 | 0.71 | 236 | 49.98 | 1.000 |
| ss_hot | 26.18 | 87.3 | 23.7 | 8.02 | 0.99 | 14.0 | 6.2 % (Y12) | 3.687 | 1.581 | 62.5 | 0.71 | 38 | 54.42 | 1.099 |
| ss_cold | 34.48 | 60.0 | 23.8 | 8.06 | 0.73 | 13.1 | 4.2 % (Y12) | 3.871 | 1.464 | 60.3 | 0.72 | 132 | 54.27 | 1.098 |
| ff_cold | 43.64 | 44.5 | 22.6 | 6.74 | 0.51 | 12.7 | 3.0 % (Y12) | 4.130 | 1.755 | 75.3 | 0.71 | 376 | 45.76 | 0.901 |

The four extracted cells gave the same gm to 1e-13 (gm_spread_pct).

![S21, model against transistors](model_s21.png)

docs/model_s21.png: `python3 model/plot.py` on the run folders of M1 to M4
(`make model-png` does the same on `make model-corners`' folder).

### Model sweep (make model-sweep)

The model with the parameters and code of one model bench run at tt, over
VDDH and temperature at VCC 1.2 V (run MS5, `make model-sweep RUN=MS5`, on
the design with dacref's 38.5 % PTAT share of R29; tc1 5.5 ppm/K):

| VDDH (V) | T (C) | cells (mA) | S21 1 GHz (dB) | S21 10 GHz (dB) | flatness 1-18 GHz (+-dB) |
|---|---|---|---|---|---|
| 3.0 | -40 | 9.960 | 11.08 | 10.79 | 0.32 |
| 3.0 | 27 | 9.988 | 10.41 | 10.21 | 0.28 |
| 3.0 | 85 | 9.973 | 9.85 | 9.72 | 0.26 |
| 3.3 | -40 | 9.981 | 11.09 | 10.79 | 0.32 |
| 3.3 | 27 | 10.009 | 10.41 | 10.21 | 0.28 |
| 3.3 | 85 | 9.994 | 9.86 | 9.73 | 0.26 |
| 3.6 | -40 | 10.002 | 11.09 | 10.80 | 0.32 |
| 3.6 | 27 | 10.030 | 10.42 | 10.22 | 0.29 |
| 3.6 | 85 | 10.015 | 9.86 | 9.74 | 0.26 |

The cells' current at the fused code is -0.28 / -0.15 % at -40 / 85 C
against 27 C, as the transistors give it (benches/tempread.sp, run FT2:
-0.28 / -0.15 %); with the former 45 % share the same sweep gave -2.5 /
+1.75 % (run MS4, 9.703 / 9.955 / 10.129 mA at 3.3 V). The tilt reaches the
model only through tc1 and tc2, which benches/model_bias.sp measures on the
transistors at each corner: no equation of model/devra.va changed for it.
With the current flat, gm falls as 1/V_T, so S21 at 10 GHz spans 1.07 dB
over temperature (0.97 dB in MS4, where the current rose with T). The
parameter table above is of runs M1 to M4, before issue 11 and R29 (tc1 236
ppm/K at tt there).

Over temperature the model carries the bias current's law (tc1, tc2, from
the transistors at the code) and gm's V_T term; r_x, the cells'
capacitances and poles, the lines and the terminations stay at their values
at the fitted corner, so the sweep's temperature columns are the model's,
not a transistor figure.

### The long-run eye (R31)

The model bench at each corner on the design before R31's buffered replica
(the diode replica node), one `signoff sim signoff/devra.toml model --corner
C` a corner: runs CE4 (tt), CE3 (ss_hot), CE6 (ss_cold), CE7 (ff_cold).
The couplings' slowest time constant is the Cout-choke pair's, 0.449 to
0.451 us at every corner, so judging starts 2.27 us (10 Gb/s) and 2.26 us (25
Gb/s) after the pattern's start.

| corner | code | r_vbias (ohm) | l_vbias fit (nH) | CID 10 Gb/s eye / wander | CID 25 Gb/s eye / wander | swing 10 Gb/s (mV) | run |
|---|---|---|---|---|---|---|---|
| tt | 12 | 32.15 | -0.46 (0 used) | 96.1 % / 1.15 % | 95.6 % / 0.80 % | 84.7 | CE4 |
| ss_hot | 17 | 38.62 | -0.57 (0 used) | 94.4 % / 1.16 % | 91.9 % / 0.81 % | 71.2 | CE3 |
| ss_cold | 17 | 30.74 | -0.43 (0 used) | 95.0 % / 1.18 % | 93.4 % / 0.76 % | 94.4 | CE6 |
| ff_cold | 8 | 25.21 | -0.37 (0 used) | 96.3 % / 1.45 % | 93.4 % / 0.36 % | 104.3 | CE7 |

Every CID row is met on this design. Within a 72-bit run two slow effects
nearly cancel: the replica node's 25 to 39 ohm lifts the bases as vbias's
capacitors charge (the shelf, +1.1 dB at 2 MHz on the model's S21 at tt,
about 26 ns), while Cin (0.30 us) and the Cout-choke pair (two poles, 0.45
us) droop the step by about their summed rates, 0.8 % of it a nanosecond
(the model's step response after the 2 us hold at tt: -1.5 % at 7.2 ns, -50
% at 99 ns, run CE5). With the node at 0.3 ohm + 1 nH in the same cards
(a stand-in for the buffered replica, run CE5, not the transistors) the
shelf is gone and the droop is left: wander 4.55 % (tt) and 4.31 % (ss_hot)
at 10 Gb/s, 1.93 % and 1.49 % at 25 Gb/s, eye 92.0 / 94.6 % (tt) and 92.1 /
91.8 % (ss_hot). docs/eye_cid.png (`make eye-cid`, runs CE3, CE4, CE6, CE7)
shows the eyes and each run's level bit by bit.

![the long-run eye through the model, runs CE3, CE4, CE6, CE7](eye_cid.png)

### Runs

| run | date (UTC) | commit | command | what it gave |
|---|---|---|---|---|
| M1 | 2026-12-22 03:58 | 54bfe26 | `signoff sim signoff/devra.toml model --corner tt --out build/signoff/model.model` | table above; 4 min 21 s |
| M2 | 2026-12-22 04:02 | 54bfe26 | the same, `--corner ss_hot --out build/signoff/model.model_ss_hot` | table above; 3 min 50 s |
| M3 | 2026-12-22 04:07 | 54bfe26 | the same, `--corner ss_cold --out build/signoff/model.model_ss_cold` (beside M4) | table above; 3 min 55 s |
| M4 | 2026-12-22 04:07 | 54bfe26 | the same, `--corner ff_cold --out build/signoff/model.model_ff_cold` (beside M3) | table above; 4 min 26 s |
| M5 | 2026-12-22 04:16 | b4df8fa | `make model-sweep` | its model bench run at tt gave M1's figures again (code 13, error 0.0185665 dB); its sweep table is superseded by MS5's (docs/runs.md) |
| M6 | 2026-12-22 04:14 | b4df8fa | scratch (not kept): M1's model card with one parameter changed, the model alone at tt, code 13 (model/sweep.py's deck) | S21 at 10 GHz and its error against M1's transistors: as the bench 9.961 / 0.019 dB; C_bc folded into c_pi by C_bc (1 + 4 gm 50/2) 10.365 / 0.422 (worst 1-18 GHz 0.430); no C_bc 11.426 / 1.483; tau_x = 0 10.013 / 0.070; r_vbias 10 or 1000 ohm 9.961 / 0.018 and 0.019 |
| M7 | 2026-12-22 04:02 | 54bfe26 | `signoff sim` of the sense bench at tt with a scratch configuration (build/, not kept) that includes signoff/devra.toml and adds [spice] osdi = ["build/model/devra.osdi"] | spice/.spiceinit in its run folder ends with `osdi '/work/h_model/build/model/devra.osdi'`; the sense rows unchanged |
| M8 | 2026-12-22 04:16 | b4df8fa | scratch deck (not kept): M1's model card, trim_en high, the trim bench's tester IREF (10 mA, compliance 1.35 V), RF ports on 50 ohm; op at codes 12 and 13, then a 2 us transient | as written under "Bias path" |

## What the model leaves out

- The cells' bias point away from the fitted one: gm follows its current
  and V_T by the law above, but the capacitances, r_in and the poles do not
  (a sweep of the code or of temperature moves only gm).
- Base DC and base current: the model's bases sit at 0 V; the base current's
  drop in RTB, and any Vce change with the code, are not there.
- Cell-to-cell differences: one averaged cell (the extracted four agreed).
- The kit rppd's and pads' own parasitic C, cap_cmim's 55 mohm, and the
  rfcmim's 1 Gohm dummy; RTB and RTC as one R each.
- r_x's and the lines' temperature coefficients (see the sweep above).
- The comparator's clocking, offset and delay; the DAC's settling, DNL and
  start-up; dacref's own supply current (I(vddh) is the DAC's output only);
  the logic's and the comparator's supply current.
- Noise, and large-signal behaviour at RF (the cells are linear).
