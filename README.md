# DEVRA: a trimmed four-stage hybrid-line distributed amplifier in IHP SG13G2

DEVRA is a broadband distributed amplifier hard macro for the front of a 10 to
25 Gb/s optical receiver: four common-emitter npn13G2 gain cells between a
V-shape base line and a normally connected collector line (Zolomy's hybrid
line, f_cG 47 GHz, q = 1.15, re-centred from the design equation's 1.55 in
run RC1), 50 ohm in and out, 1 to 18 GHz with a low corner under 1 MHz (the
coupling capacitors, the choke and vbias's decoupling are parts on the
board), with a bias that a successive-approximation search trims against a
tester's 10 mA reference.

What it is built from: xschem leaf schematics (xschem/), SPICE levels above
them (spice/), lines written by `make synth` (synth/), the trim logic in
SystemVerilog (rtl/), plain ngspice benches and command benches (benches/),
and the sign-off configuration (signoff/).

## Block diagram

```
                 base line (V-shape, K = 50 ohm, f_cG 47 GHz as built)        board: ~C_VB 1 nF + 2 ohm~
RFIN ~Cin 3.3 nF~ bl0 -LG/2-+-LG/2-LG/2-+-LG/2- ... -+- LTB RTB-+- VBIAS (Cdec 76 pF on die)
     (board)                b1 [RB-Q1]   b2 [RB-Q2]  [Q3] [Q4]       |
                              c1-LC        c2-LC             [REPLICA 4 x npn13G2, bases on VBIAS] <-[VBUF: MF follower from rep, R31]
RTC 50 -Cac-+--TLc--+--TLc--+--TLc--+--TLc--+-- ct4 ~Cout 4.7 nF~ RFOUT (board)
   R_RET    collector line (TLc: f_cD 1.15 x 47 GHz)             ^ IDAC -> rep -RCR-> collectors (2.8 mA at code 16)
   to SENSE                     |                                 |
                  ~choke 11 uH, conical ladder~ (board, 0.5 ohm DC)   |
                                |                                 |
VCC 1.2 V --[HEADER PMOS, off in each decision's window]--+-- SENSE/IREF pin <-- IREF 10 mA (tester, compliance VCC + 0.15 V)
    |                                                      +-- low clamp
    +--RC--[STRONGARM: SENSE vs VCC at the header's source]--RC--+ --> cmp
VDDH 3.3 V --[DAC5 59..138 %, 7 level shifters, all cells dump while VCC is down]--+
              ^ vg: [DACREF, PTAT + CTAT sink, 280 uA, rail-independent]
                  ^ code[4:0], half              VBIAS --[BIASDET]--> bias_ok
          [TRIM SAR (rtl/devra_trim.sv)] <-- cmp, bias_ok (30-clock hold-off)
     TRIM_CLK TRIM_START RST_N FUSE[4:0] FUSE_EN in; CODE[4:0] TRIM_DONE TRIM_ERR out
```

The trim senses the four gain cells themselves: the tester's IREF feeds the
choke top (SENSE), and each decision asks whether the cells sink more or less
than IREF at their normal collector voltage. While a tried code settles the
header stays on, so SENSE sits at VCC and IREF's excess or shortfall flows
through the header, whatever the board hangs on RFIN and RFOUT; the header then
opens for a 300 ns window and the comparator reads which way SENSE moved
against VCC, taken at the header's source (decision by release, issue 15, R27).
The tester's IREF source has compliance at VCC + 0.15 V (trim procedure):
SENSE rises no further when a tried code is too low. The trim gives the right
code with the RF ports open or with the board's 50 ohm source and load on them.
A bias detector on vbias tells the logic that the bias rail is up; a START
before that, or in the 30-clock hold-off after it, is deferred, never dropped
(R28).

The drawn core (xschem/core.sch, layout/core.tcl in Magic) holds the four gain
cells in a row at the lines' 100 um tap pitch with one replica HBT beside each
(R C | C R | R C | C R), dac5 with its unit PMOS in a common-centroid array,
and dacref: 839.4 x 91.5 um (76,807 um2, `signoff run signoff/core.toml`, runs
CI5 and LB6; the replica's series RS is gone since issue 11). Everything else
(lines, sense, comparator, logic, the board's parts) stays outside it.

![the drawn core](docs/core_layout.png)

## Results

The datasheet, docs/datasheet.md (written by `make datasheet RUN=CI14` from
the reports of run CI14), has every row at every corner with its source, what
the part needs from the board (with the board's tolerance, runs BT3 and BT4),
the trim procedure, the model's sweeps, the eyes (the long-run eye too), the
routed logic and the misses. Every figure here is from CI14, `.ci/run` on a
clean clone of 3287690 (docs/runs.md lists the runs), against the locked
limits in signoff/devra.limits.toml and the project's own rows in
signoff/devra.toml, core.toml and dacref.toml. Verdicts: core SIGNOFF PASS,
dacref SIGNOFF PASS, devra SIGNOFF PASS (53 of 53 rows, both of its planted
faults caught); signoff/pending holds the six-stage version and the routed
logic's density items. "Extracted" means the core (four gain cells, the
replica, the vbias buffer, dac5 with its seven level shifters, dacref) from
Magic's capacitance extraction of layout/core.tcl, with the lines' RF or bias
view around it (the board's parts in both), and the undrawn sense block,
comparator and bias detector as schematics with the wire-load estimates of
docs/wire-loads.md (signoff's own table marks these mixed netlists
"schematic"). "a / b" is VDDH 3.0 / 3.6 V; "x..y (8)" the eight fixed-seed
mismatch samples at the corner's own rail. Every trim takes TRIM_START inside
the reset (the earliest the logic accepts) and, unless a row says otherwise,
the RF ports open.

| row (figure) | limit | tt | ss_hot | ss_cold | ff_cold | netlist | state |
|---|---|---|---|---|---|---|---|
| S21 at 1 GHz (sp.s21_1g_db) | >= 7 dB | 10.52 | 9.17 | 11.53 | 12.29 | extracted | met |
| flatness 1-18 GHz (sp.flat_pm_db) | <= +-1.5 dB | 0.35 | 0.96 | 0.84 | 0.40 | extracted | met |
| S11 max 1-18 GHz (sp.s11_max_db) | <= -7 dB | -13.4 | -14.6 | -12.9 | -11.9 | extracted | met |
| S22 max 1-18 GHz (sp.s22_max_db) | <= -7 dB | -17.8 | -17.0 | -15.7 | -18.4 | extracted | met |
| mu min 0.1-60 GHz (sp.mu_min) | >= 1 | 2.170 | 2.854 | 1.979 | 1.089 | extracted | met |
| bias after trim (trim.bias_err_pct) | <= 4 % | 0.02 / 0.87 | 0.73 / 0.28 | 0.89 / 0.75 | 0.80 / 0.07 | extracted | met |
| bias after trim, mismatch (trim.bias_err_pct) | <= 4 % | 0.03..1.44 (8) | 0.17..1.26 (8) | 0.01..1.17 (8) | 0.01..1.41 (8) | extracted | met |
| trimmed codes: rails, then the 8 samples | inside 0..31 | 13 13; 12..16 | 17 17; 16..21 | 18 17; 16..21 | 9 9; 8..12 | extracted | printed |
| power, both rails, trimmed, VDDH 3.3 V (trim.power_mw) | <= 35 mW at tt | 30.8 |  |  |  | extracted, the logic's kit buffers included | met |
| start-up settle (startup.settle_us) | <= 10 us | 2.27 / 2.14 | 2.46 / 2.29 | 2.45 / 2.31 | 2.18 / 2.06 | extracted, with the board's 50 ohm source and load | met |
| switch changes in start-up (startup.code_moves) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | extracted | met |
| Verilog-A model vs transistors at 10 GHz (model.s21_10g_err_db) | <= 0.7 dB | 0.019 | 0.003 | 0.023 | 0.028 | model against extracted | met |
| logic bench around the model (logic.failures) | 0 | 0 (148 searches, ports open and loaded) | | | | RTL in d_cosim | met |
| reset test in Icarus (logic.x_outputs) | 0 | 0 | | | | RTL | met |
| flow: route violations, setup / hold slack, derate | 0; >= 0; >= 0; >= 5 % | 0; 48.69 / 0.060 ns; 5 % | | | | OpenROAD, slow and fast | met |
| NF at 10 GHz, stretch (noise.nf_10g_db) | <= 6 dB | 5.45 | | | | extracted | stretch, met |
| flatness 1-20 GHz, stretch (sp.flat20_pm_db) | <= +-1 dB | 0.35 | 0.966 | 0.84 | 0.44 | extracted | stretch, met |

The project's own rows (CI14):

| row (figure) | limit | tt | ss_hot | ss_cold | ff_cold | netlist | state |
|---|---|---|---|---|---|---|---|
| trim with the board's source and load (bias_trim_board, R27) | <= 4 % | 0.00 / 0.84 | 0.71 / 0.26 | 0.86 / 0.72 | 0.77 / 0.04 | extracted | met |
| trim with RFIN's source alone (bias_trim_rfin, R27) | <= 4 % | 0.04 / 0.84 |  | 0.86 / 0.72 |  | extracted | met |
| trim with RFOUT's load alone (bias_trim_rfout, R27) | <= 4 % | 0.02 / 0.86 |  | 0.89 / 0.75 |  | extracted | met |
| VDDH first, VCC unpowered to 3 us (bias_trim_vddh_first, R28) | <= 4 % |  |  | 0.89 |  | extracted | met |
| VDDH rising 10 us after RST_N (bias_trim_vddh_late, R28) | <= 4 % |  |  | 0.89 |  | extracted | met |
| VDDH rising 1.2 us after START (bias_trim_vddh_in_search, R28) | <= 4 % |  |  | 0.89 |  | extracted | met |
| code fused at 27 C, read at -40 C (trim.bias_m40_err_pct, R29) | <= 4 % | 0.74; 0.54..2.77 (8) | 1.69 (ss) |  | 0.07 (ff) | extracted | met |
| code fused at 27 C, read at 85 C (trim.bias_85_err_pct, R29) | <= 4 % | 1.03; 0.29..1.34 (8) | 0.74 (ss) |  | 2.11 (ff) | extracted | met |
| -3 dB low corner (sp.f_low_hz, issue 11) | <= 1 MHz | 0.72 | 0.68 | 0.69 | 0.79 | extracted, the board's parts | met |
| flatness 10 MHz-18 GHz (sp.flat_wide_pm_db) | <= +-1.5 dB | 0.56 | 1.15 | 1.03 | 0.69 | extracted | met |
| S11 max 10 MHz-1 GHz (sp.s11_low_max_db) | <= -7 dB | -20.2 | -18.4 | -17.8 | -22.5 | extracted | met |
| S22 max 10 MHz-1 GHz (sp.s22_low_max_db) | <= -7 dB | -23.8 | -19.8 | -19.7 | -31.3 | extracted | met |
| S21 from 1 to 100 MHz above its 1 GHz value (sp.shelf_db, R31) | <= 0.3 dB | 0.181 | 0.252 | 0.194 | 0.046 | extracted | met |
| S11 max 2 MHz-1 GHz (sp.s11_2m_max_db, R31) | <= -7 dB | -12.9 | -12.9 | -12.8 | -12.7 | extracted | met |
| flatness 2 MHz-18 GHz (sp.flat_2m_pm_db, R31) | <= +-1.5 dB | 0.62 | 1.15 | 1.03 | 0.96 | extracted | met |
| group delay 2-18 GHz, half its peak to peak (sp.gd_var_pm_ps) | <= +-5 ps | 1.96 | 2.41 | 2.56 | 2.76 | extracted | met |
| PRBS7 eye at 10 Gb/s through the model (model.eye10_pct) | >= 70 % | 96.6 | 95.6 |  |  | model, its cards from the extracted core | met |
| long-run eye at 10 Gb/s through the model: baseline wander (model.cid10_wander_pct, R31) | <= 5 % | 3.75 | 3.44 | 3.54 | 4.56 | model, its cards from the extracted core | met |
| the same: eye height (model.cid10_eye_pct, R31) | >= 90 % | 93.0 | 91.6 | 93.0 | 92.5 | model, its cards from the extracted core | met |
| long-run eye at 25 Gb/s: baseline wander (model.cid25_wander_pct, R31) | <= 5 % | 1.09 | 0.85 | 0.90 | 1.28 | model, its cards from the extracted core | met |
| the same: eye height (model.cid25_eye_pct, R31) | >= 90 % | 93.56 | 90.03 | 91.69 | 91.89 | model, its cards from the extracted core | met |
| cells' current at code 16, VDDH 3.0 to 3.6 V (rail.rail_pct, R12) | <= 2 % | 0.90 | 1.01 | 0.94 | 0.90 | extracted | met |
| SENSE above VCC in a search (trim.sense_over_vcc_v, R13) | <= 0.15 V | 0.140 / 0.140 | 0.132 / 0.130 | 0.134 / 0.132 | 0.133 / 0.131 | extracted | met |
| the same, mismatch | <= 0.15 V | 0.027..0.141 (8) | 0.107..0.139 (8) | 0.117..0.140 (8) | 0.025..0.139 (8) | extracted | met |
| sense block's current 10 mV about the threshold (sense.clamp_pct, R21) | <= 0.1 % of IREF | 1.3e-4 | 1.9e-4 | 5.5e-6 | 4.5e-5 | schematic (sense) | met |
| the same, mismatch | <= 0.1 % | <= 1.4e-4 (8) | <= 2.0e-4 (8) | 5.5e-6 (8) | <= 4.7e-5 (8) | schematic (sense) | met |
| start-up fused at code 0 (startup.settle_f0_us, R18) | <= 10 us, no move | 2.39 / 2.26 | 2.59 / 2.42 | 2.60 / 2.44 | 2.27 / 2.16 | extracted | met, 0 moves |
| start-up fused at code 31 (startup.settle_f31_us, R18) | <= 10 us, no move | 2.17 / 2.03 | 2.30 / 2.13 | 2.34 / 2.19 | 2.11 / 1.98 | extracted | met, 0 moves |
| start-up VDDH before VCC (startup.settle_vf_us, R18, R26) | <= 10 us, no move | 1.73 / 1.64 | 1.86 / 1.77 | 2.11 / 2.08 | 1.65 / 1.57 | extracted | met, 0 moves |
| dacref: DAC at code 16, VDDH 3.0 to 3.6 V (dacref.rail_pct) | <= 2 % | 0.43 | 0.44 | 0.43 | 0.42 | schematic (dacref.toml), self-heating on | met |
| dacref: loop phase margin (dacref.pm_deg) | >= 45 deg | 89.5 | 89.5 | 89.5 | 89.4 | schematic (dacref.toml) | met |
| dacref: PTAT loop gain (dacref.ptat_lg_max) | <= 0.9 | 0.42 | 0.42 | 0.42 | 0.42 | schematic (dacref.toml) | met |
| dacref: start-up from VDDH = 0 (dacref.startup_err_pct) | <= 1 % | 0.0006 | 0.0005 | 0.0006 | 0.0007 | schematic (dacref.toml) | met |
| core: mirror ratio at code 16 (core_mirror.ratio) | 3.75..4.23 | 3.96 | 3.85 | 3.87 | 4.09 | extracted (core.toml) | met |

The R29 rows at ss and ff are trimmed at 27 C on ss_hot's and ff_cold's
rails and process; the -40 and 85 C reads are against the 10 mA target, so
they hold the trim's own error too (the tilt alone: -0.61 to +0.22 % over the
three processes, runs FT2, FT3). With the board's ports the trim gives the
open ports' code at every corner and rail (runs TB2 to TB4); the 8 mismatch
samples with both ports loaded at ss_cold, outside CI (run TB5): 0.13 to
0.95 %.

The four planted faults are caught in CI14: in signoff/core.toml a missing
emitter via (by LVS) and the replica's emitter units one length short (by the
mirror row: 3.60 at ss_hot, under the band's 3.75); in signoff/devra.toml
every emitter resistor doubled (by the S21 row: 6.69 dB at ss_hot) and the
half-LSB step wrapping from 31 to 0 (by the logic bench, 4 failures). The
drawn core: zero DRC errors in the kit's deck, LVS match, area 76,807 um2
(the vbias buffer drawn inside the former outline, runs LY7, LY11). CI wall
time 1443 s on 8 cores (CI14): install 2 s, build 48 s, tests 27 s (283
passed), then the three sign-off runs side by side, 1366 s (devra: spec 1255
s, faults 110 s; core 43 s, dacref 22 s beside it).

The low end for long runs (R31): vbias is the buffered replica's output (a
thick-oxide NMOS follower inside the replica's loop, xschem/vbuf.sch). The
model bench measures it on the extracted core at every corner (its R at 100
kHz and a series L fitted at 20 and 200 MHz, the model's card): 0.62 / 0.13
/ 0.49 / 0.51 ohm and 4.2 / 5.8 / 3.7 / 2.5 nH at tt / ss_hot / ss_cold /
ff_cold (CI14), where the diode replica node was 25 to 39 ohm (run L16); R4's
tau is then (R_vbias + 2 ohm) x (C_VB + Cdec), about 2.3 to 2.8 ns, under its 25
ns. The buffer costs 1.5 mA from VDDH (power at tt 30.8 mW in CI14, 26.0 mW in CI12).
Cin is 3.3 nF since R31 (the low corner without the shelf, run VB10). The
board's tolerance (R30, outside CI, runs BT3 and BT4): with both coupling
capacitors' ESL doubled, or their mounting pads doubled, every sp row holds
at every corner but the stretch flatness to 20 GHz at ss_hot (1.105 and 1.032
dB against 1 dB). The long-run eye on transistors has not been run (about 4.3
us of the RF view's transient; docs/review.md).

Outside CI (docs/runs.md): `make trim-r4` with the board's ports gives code
12 both ways (R4c); `make check-slips` catches 18 of 18 planted slips (CS5);
the model at tt's code 12 over -40..85 C (run MS5): the cells -0.28 / -0.15 %
at -40 / 85 C, S21 at 10 GHz 10.80 to 9.72 dB. The seeded PRBS7 eye on the
transistors (make eye-tr, run ET2, before issue 15) is 80.6 mV of 83.4 (97 %)
at 10 Gb/s and 81.5 of 84.3 mV (97 %) at 25 Gb/s at tt, 68.2 of 71.2 (96 %)
and 61.1 of 67.3 mV (91 %) at ss_hot; the model's eye agrees within 1.1 mV
(run E5). The trim yield over 100 fixed-seed samples of the kit's global
process statistics (`make trim-yield`, run TY3, on the design before issue
15's sense path, logic and dacref): 100 of 100 samples ran (the bias bench
walks to each point by DC sweeps from its own op: design notes), 100 within
4 %, median 0.80 %, worst 1.56 %, codes 10..15 (TY2 had lost 8 samples).
The corner crossings (runs XC1, XC2) and the mismatch studies (runs I8, I10,
D6) of issue 6 stand as recorded there, on the design before issue 11.

## Set-up and tests

The project needs the `signoff` command installed on this machine (the
project's sign-off: it runs the benches at every corner and judges each
figure against the locked limits). Only `SIGNOFF PASS` on its last line is
signed off; `SIGNOFF OPEN` means what failed is all on signoff/pending.

Two commands on a fresh machine (with the EDA tools and the kit of this
machine kind):

    make sp                      # builds everything, trims at tt, then S-parameters at tt (build/devra_tt.s2p)
    make test                    # builds everything and runs the tests: python3 -m pytest -q tests

Both first install the Python packages of requirements.txt (`make setup`).
`.ci/run` does the same, runs the same test command and then `signoff run`
on each configuration in signoff/.

Other targets:

| target | what it does |
|---|---|
| `make` | netlists (xschem), Icarus images of the trim logic, the lines, compared with the committed copies |
| `make synth N=4 K=50 [FCG=47e9] [Q=1.15] [Q_RUN=name]` | C_be, C_ce, C_bc, gm from synth/cellcaps.sp at tt, then spice/lines_rf.sp and spice/lines_bias.sp (kit cap_rfcmim arrays, tap feeds, the board's coupling capacitors, choke ladder and vbias capacitor; the header states K, f_cG, f_cD and q as built, and the run that chose q; Q=eq9 takes Zolomy's eq. 9) |
| `make sp CORNER=ss TEMP=85` | trim, then S-parameters at that corner; Touchstone in build/ |
| `make trim CORNER=tt` | the production trim at a corner, the board's source and load on the RF ports (TRIM_CASE); prints the code to fuse |
| `make trim-r4` | R4: the trim at tt again with four times SETTLE_CYCLES (64), the board's ports; same code or fail |
| `make lshv-corners` | the level shifter over mos_sf/mos_fs, -40/85 C, both rails (R10) |
| `make blocks` | the block benches of lshv, dac5 and comparator at tt |
| `make dacref-corners` | the DAC's reference alone and with dac5 at four corners and three rails, its loop gains and start-up (R12) |
| `make sigma` | untrimmed mismatch sigma of the cells' current by block, 24 seeds at ss_cold, VDDH 3.0 V, operating point (outside CI) |
| `make sigma-transient` | the same spread in the start-up transient against the operating point, sample by sample, 24 samples on the extracted core (outside CI) |
| `make layout` | build/layout/core.gds from layout/core.tcl (Magic, batch); `make layout-png` redraws the plots in docs/ |
| `make crossings` | each block's shortest bench and the whole-circuit benches once at the two corner crossings the ranges allow (benches/crossings/crossings.toml, outside CI) |
| `make model` | build/model/devra.osdi from model/devra.va (OpenVAF) and the line elements as JSON (part of `make`) |
| `make model-sweep` | the model bench at tt, then the model over VDDH 3.0/3.3/3.6 V and -40/27/85 C at that code (outside CI; docs/model.md) |
| `make eye RUN=name` | a seeded PRBS7 pattern through the model at 10 and 25 Gb/s, tt and ss_hot, with the last model bench's cards: eye height and peak-to-peak jitter (outside CI; the model bench prints the same eye as model.eye10_pct in CI) |
| `make eye-tr RUN=name` | the same pattern through the transistors (the trim, then a transient on the RF view with the extracted core) at tt and ss_hot: build/eye_tr/eye_tr.md and docs/eye_tr.png (outside CI, about 25 minutes a corner) |
| `make trim-yield RUN=name` | the SystemVerilog search around the model through d_cosim over 100 fixed-seed samples of the kit's global process statistics: the share within 4 % and the code histogram (outside CI) |
| `make eye-cid RUN=name [CID_RUNS=folders]` | docs/eye_cid.png and build/eye/eye_cid.md: the long-run (CID) eye of the model bench's runs at every corner (no simulation; the model bench runs it, R31) |
| `make board-esl RUN=name`, `make board-pads RUN=name` | the sp bench at every corner in a copy of the tree with the coupling capacitors' ESL, or their mounting pads, doubled: the board's tolerance (R30; build/board/*/table.md, outside CI) |
| `make group-delay` | group delay over 1 to 18 GHz at every corner from the last sp runs' Touchstone files |
| `make flow` | the trim logic through the kit's stock OpenROAD flow (flow/config.mk; build/flow/); `make flow-drc` runs the kit's KLayout deck on it and prints each layer's density |
| `make check-slips` | each planted slip of tests/slips/*.patch applied to a copy of the tree must fail a test; prints which caught it (outside CI) |
| `make check-reset` | the trim logic with a state register's reset removed (tests/slips/reset/) must give unknown outputs in the Icarus reset test (outside CI) |
| `make datasheet RUN=name` | docs/datasheet.md and its plots from the last `signoff run` of every configuration |

## Layout of the repository

xschem/ leaf schematics and the core's schematic; layout/ the core's Magic
script; spice/ levels above the core and the generated lines; synth/ line
synthesis; rtl/ trim logic; benches/ benches; signoff/ sign-off
configurations (devra.toml: the whole circuit, kind models, the core
extracted; core.toml: the drawn core, kind analog; dacref.toml: the DAC's
reference as a block), locked limits and the pending list; model/ the Verilog-A
model; flow/ the logic's OpenROAD configuration; tests/ pytest tests
with their cases and the planted faults (tests/faults/); docs/ the datasheet,
review table, design notes, runs, the model's and the flow's notes, wire-load
rule, the core's layout notes and plots.
