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

The datasheet, docs/datasheet.md (written by `make datasheet RUN=CI12` from
the reports of run CI12), has every row at every corner with its source, what
the part needs from the board, the trim procedure, the model's sweeps, the
eyes, the routed logic and the misses. Every figure here is from CI12,
`.ci/run` on a clean clone of d0284a7 (docs/runs.md lists the runs), against
the locked limits in signoff/devra.limits.toml and the project's own rows in
signoff/devra.toml, core.toml and dacref.toml. Verdicts: core SIGNOFF PASS,
dacref SIGNOFF PASS, devra SIGNOFF PASS (46 of 46 rows, both of its planted
faults caught); signoff/pending holds the six-stage version and the routed
logic's density items. "Extracted" means the core (four gain cells, the
replica, dac5 with its seven level shifters, dacref) from Magic's capacitance
extraction of layout/core.tcl, with the lines' RF or bias view around it (the
board's parts in both), and the undrawn sense block, comparator and bias
detector as schematics with the wire-load estimates of docs/wire-loads.md
(signoff's own table marks these mixed netlists "schematic"). "a / b" is
VDDH 3.0 / 3.6 V; "x..y (8)" the eight fixed-seed mismatch samples at the
corner's own rail. Every trim takes TRIM_START inside the reset (the earliest
the logic accepts) and, unless a row says otherwise, the RF ports open.

| row (figure) | limit | tt | ss_hot | ss_cold | ff_cold | netlist | state |
|---|---|---|---|---|---|---|---|
| S21 at 1 GHz (sp.s21_1g_db) | >= 7 dB | 10.50 | 9.20 | 11.54 | 12.28 | extracted | met |
| flatness 1-18 GHz (sp.flat_pm_db) | <= +-1.5 dB | 0.34 | 0.97 | 0.84 | 0.39 | extracted | met |
| S11 max 1-18 GHz (sp.s11_max_db) | <= -7 dB | -13.4 | -14.6 | -12.9 | -11.9 | extracted | met |
| S22 max 1-18 GHz (sp.s22_max_db) | <= -7 dB | -17.8 | -16.9 | -15.7 | -18.4 | extracted | met |
| mu min 0.1-60 GHz (sp.mu_min) | >= 1 | 2.17 | 2.85 | 1.98 | 1.088 | extracted | met |
| bias after trim (trim.bias_err_pct) | <= 4 % | 0.19 / 0.23 | 0.31 / 0.74 | 1.16 / 0.89 | 0.36 / 0.78 | extracted | met |
| bias after trim, mismatch (trim.bias_err_pct) | <= 4 % | 0.007..1.47 (8) | 0.06..1.02 (8) | 0.07..1.10 (8) | 0.08..1.40 (8) | extracted | met |
| trimmed codes: rails, then the 8 samples | inside 0..31 | 12 12; 10..14 | 17 17; 15..19 | 17 16; 15..19 | 8 8; 6..10 | extracted | printed |
| power, both rails, trimmed, VDDH 3.3 V (trim.power_mw) | <= 35 mW at tt | 26.0 | | | | extracted, the logic's kit buffers included | met |
| start-up settle (startup.settle_us) | <= 10 us | 2.55 / 2.41 | 2.81 / 2.64 | 2.81 / 2.66 | 2.33 / 2.21 | extracted, with the board's 50 ohm source and load | met |
| switch changes in start-up (startup.code_moves) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | extracted | met |
| Verilog-A model vs transistors at 10 GHz (model.s21_10g_err_db) | <= 0.7 dB | 0.019 | 0.003 | 0.023 | 0.028 | model against extracted | met |
| logic bench around the model (logic.failures) | 0 | 0 (148 searches, ports open and loaded) | | | | RTL in d_cosim | met |
| reset test in Icarus (logic.x_outputs) | 0 | 0 | | | | RTL | met |
| flow: route violations, setup / hold slack, derate | 0; >= 0; >= 0; >= 5 % | 0; 48.69 / 0.060 ns; 5 % | | | | OpenROAD, slow and fast | met |
| NF at 10 GHz, stretch (noise.nf_10g_db) | <= 6 dB | 5.45 | | | | extracted | stretch, met |
| flatness 1-20 GHz, stretch (sp.flat20_pm_db) | <= +-1 dB | 0.34 | 0.968 | 0.84 | 0.44 | extracted | stretch, met |

The project's own rows (CI12):

| row (figure) | limit | tt | ss_hot | ss_cold | ff_cold | netlist | state |
|---|---|---|---|---|---|---|---|
| trim with the board's source and load (bias_trim_board, R27) | <= 4 % | 0.21 / 0.21 | 0.29 / 0.72 | 1.14 / 0.88 | 0.38 / 0.77 | extracted | met |
| trim with RFIN's source alone (bias_trim_rfin, R27) | <= 4 % | 0.17 / 0.21 | | 1.14 / 0.88 | | extracted | met |
| trim with RFOUT's load alone (bias_trim_rfout, R27) | <= 4 % | 0.20 / 0.23 | | 1.16 / 0.90 | | extracted | met |
| VDDH first, VCC unpowered to 3 us (bias_trim_vddh_first, R28) | <= 4 % | | | 1.16 | | extracted | met |
| VDDH rising 10 us after RST_N (bias_trim_vddh_late, R28) | <= 4 % | | | 1.16 | | extracted | met |
| VDDH rising 1.2 us after START (bias_trim_vddh_in_search, R28) | <= 4 % | | | 1.16 | | extracted | met |
| code fused at 27 C, read at -40 C (trim.bias_m40_err_pct, R29) | <= 4 % | 0.25; 0.24..1.84 (8) | 1.16 (ss) | | 0.79 (ff) | extracted | met |
| code fused at 27 C, read at 85 C (trim.bias_85_err_pct, R29) | <= 4 % | 0.12; 0.02..1.64 (8) | 0.31 (ss) | | 1.24 (ff) | extracted | met |
| -3 dB low corner (sp.f_low_hz, issue 11) | <= 1 MHz | 0.61 MHz | 0.58 | 0.61 | 0.67 | extracted, the board's parts | met |
| flatness 10 MHz-18 GHz (sp.flat_wide_pm_db) | <= +-1.5 dB | 0.51 | 1.13 | 0.99 | 0.39 | extracted | met |
| S11 max 10 MHz-1 GHz (sp.s11_low_max_db) | <= -7 dB | -14.5 | -14.0 | -14.0 | -15.4 | extracted | met |
| S22 max 10 MHz-1 GHz (sp.s22_low_max_db) | <= -7 dB | -23.8 | -19.8 | -19.7 | -31.2 | extracted | met |
| group delay 2-18 GHz, half its peak to peak (sp.gd_var_pm_ps) | <= +-5 ps | 1.96 | 2.43 | 2.58 | 2.67 | extracted | met |
| PRBS7 eye at 10 Gb/s through the model (model.eye10_pct) | >= 70 % | 97.2 | 96.3 | | | model, its cards from the extracted core | met |
| cells' current at code 16, VDDH 3.0 to 3.6 V (rail.rail_pct, R12) | <= 2 % | 0.42 | 0.43 | 0.43 | 0.42 | extracted | met |
| SENSE above VCC in a search (trim.sense_over_vcc_v, R13) | <= 0.15 V | 0.139 / 0.139 | 0.129 / 0.127 | 0.122 / 0.102 | 0.139 / 0.139 | extracted | met |
| the same, mismatch | <= 0.15 V | 0.136..0.141 (8) | 0.107..0.141 (8) | 0.124..0.142 (8) | 0.022..0.139 (8) | extracted | met |
| sense block's current 10 mV about the threshold (sense.clamp_pct, R21) | <= 0.1 % of IREF | 1.3e-4 | 1.9e-4 | 5.5e-6 | 4.5e-5 | schematic (sense) | met |
| the same, mismatch | <= 0.1 % | <= 1.4e-4 (8) | <= 2.0e-4 (8) | 5.5e-6 (8) | <= 4.7e-5 (8) | schematic (sense) | met |
| start-up fused at code 0 (startup.settle_f0_us, R18) | <= 10 us, no move | 3.23 / 3.10 | 3.53 / 3.38 | 3.59 / 3.45 | 2.96 / 2.83 | extracted | met, 0 moves |
| start-up fused at code 31 (startup.settle_f31_us, R18) | <= 10 us, no move | 2.27 / 2.13 | 2.51 / 2.34 | 2.48 / 2.33 | 2.10 / 1.97 | extracted | met, 0 moves |
| start-up VDDH before VCC (startup.settle_vf_us, R18, R26) | <= 10 us, no move | 1.99 / 1.99 | 2.19 / 2.19 | 2.40 / 2.41 | 1.83 / 1.82 | extracted | met, 0 moves |
| dacref: DAC at code 16, VDDH 3.0 to 3.6 V (dacref.rail_pct) | <= 2 % | 0.43 | 0.44 | 0.43 | 0.42 | schematic (dacref.toml), self-heating on | met |
| dacref: loop phase margin (dacref.pm_deg) | >= 45 deg | 89.5 | 89.5 | 89.5 | 89.4 | schematic (dacref.toml) | met |
| dacref: PTAT loop gain (dacref.ptat_lg_max) | <= 0.9 | 0.42 | 0.42 | 0.42 | 0.42 | schematic (dacref.toml) | met |
| dacref: start-up from VDDH = 0 (dacref.startup_err_pct) | <= 1 % | 0.0006 | 0.0005 | 0.0006 | 0.0007 | schematic (dacref.toml) | met |
| core: mirror ratio at code 16 (core_mirror.ratio) | 3.75..4.23 | 4.01 | 3.85 | 3.96 | 4.16 | extracted (core.toml) | met |

The R29 rows at ss and ff are trimmed at 27 C on ss_hot's and ff_cold's
rails and process; the -40 and 85 C reads are against the 10 mA target, so
they hold the trim's own error too (the tilt alone: -0.61 to +0.22 % over the
three processes, runs FT2, FT3). With the board's ports the trim gives the
open ports' code at every corner and rail (runs TB2 to TB4); the 8 mismatch
samples with both ports loaded at ss_cold, outside CI (run TB5): 0.13 to
0.95 %.

The four planted faults are caught in CI12: in signoff/core.toml a missing
emitter via (by LVS) and the replica's emitter units one length short (by the
mirror row: 3.61 at ss_hot, under the band's 3.75); in signoff/devra.toml
every emitter resistor doubled (by the S21 row: 6.71 dB at ss_hot) and the
half-LSB step wrapping from 31 to 0 (by the logic bench, 4 failures). The
drawn core: zero DRC errors in the kit's deck, LVS match, area 76,807 um2
(dacref's R1 and R2 redrawn for R29, run LD1). CI wall time 1556 s on 8
cores (CI12, beside a trim-yield run of two ngspice processes): install 2 s,
build 40 s, tests 26 s (222 passed), then the three sign-off runs side by
side, 1488 s (devra: spec 1398 s, faults 89 s; core 153 s, dacref 34 s
beside it). The trim runs, from the run folders' times (one core each): 62
runs, 6,810 s, and their 13 reads at -40 and 85 C, 594 s (docs/design-notes.md
gives each row's part).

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
