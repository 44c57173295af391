# DEVRA review table

Each finding of the plan-stage design review (R1..R11, in the design review
document of 2026-12-21), each case of the second review of the plan (issue
4, cases 1 to 3), and each finding of the reviews of the first whole circuit
and of the revision (R12..R26): the test or run that shows it, and its state.
A state says what was run; "open" means not yet shown. Rows written before
issue 6 keep their runs; where issue 6 changed the state, the row says so.
Run CI7 (issue 7) ran every row again, with the logic's kit buffers (R17) in
the transient benches: every row met (README), so the states below hold; the
figures that moved are SENSE's peak above VCC (sense_rise: 0.143 to 0.135 V at
ss_hot, 0.144 to 0.136 V at ss_cold, and the mismatch samples at those corners
by up to 0.016 V, all lower) and NF (5.83 to 5.73 dB, the noise bench's load
now noiseless).

## Design review R1..R11

| finding | what was done | test or run | state |
|---|---|---|---|
| R1 copy HBT mismatch | the trim senses the four gain cells themselves: header PMOS off in trim, IREF into the choke top, comparator on SENSE vs VREF; no copy device in spice/devra_analog.sp | bias_trim and bias_trim_mismatch rows (run W1; run CI5 on the extracted core) | W1: missed at ss_hot with mismatch (the range ran out: second review case 3); since issue 6 (dacref, R12) met at every corner, both rails and every sample (CI5) |
| R2 bias moved at TRIM_DONE | no copy to switch; bias read 1.0 to 1.5 us after TRIM_DONE in normal operation, IREF off (the tester's source follows TRIM_DONE) | benches/trim.sp, figure bias_err_pct (run W1) | met: 0.03 to 0.89 % at the four corners, both rails |
| R3 self-heating sets the Vce tolerance | VREF = vcc x (1 - 68/12000), the header drop at 10 mA, within 10 mV; bench prints SENSE at the last compare and the collectors after trim | trim.sense_last_v, trim.vc_min_v (run W1) | printed at every run; collectors 1.18 V at tt after trim |
| R4 settle tied to tau | Cdec 76 pF (9 cap_rfcmim plates, 68..84 pF over the cap corners), series R 100 ohm, four replica HBTs (1/gm with RE about 20 ohm): tau about 8 to 10 ns by hand estimate, not simulated alone; SETTLE_CYCLES = 4 at 10 MHz (400 ns, 40 such tau) | `make trim-r4`: the trim at tt with SETTLE_CYCLES = 16 gives the same code (runs R4, RF11) | met at tt: code 16 both ways (R4, 64 pF); code 17 both ways with the 76 pF array (RF11) |
| R5 half-LSB cell without shifter | six lshv in xschem/dac5.sch, one for the half cell | trim.switch_faults: every switch input against its bit at each of the six compares and after done; the sp and noise benches fail on any (run W1) | 0 faults in every run |
| R6 S-parameters at the trimmed code | sp and noise are command benches: the trim, then .sp/.noise with the code as DC sources; code_used read back from the deck's sources; exits non-zero on a difference, or when the .sp operating point's current is not the trimmed one within 2 % | benches/sp.py, benches/noise.py (run W1) | met: codes 16, 31, 28, 6 at tt, ss_hot, ss_cold, ff_cold |
| R7 delay elements in transients | `make synth` writes lines_rf.sp (LTRA) and lines_bias.sp (no delay element, same nodes); transients use the bias view | bench times (run T1); whole run W1 253 s | recorded: trim 36.6 s a run at tt |
| R8 choke Q as series R | choke written with parallel R_p = Q w L and 0.5 ohm DC R; every series element's DC R stated in the lines' header (15.3 mV worst at 10 mA); header 0.85 ohm at ss_cold (run P0) | trim.vcb_min_v (run W1) | met: Vcb >= 0.12 V at ss_cold |
| R9 base cut-off from the cell | `make synth` reads C_be, C_ce from synth/cellcaps.sp at tt and sizes a cap_cmim pad per base | make synth output (run Y1): C_be 23.4 fF, C_ce 31.3 fF, f_cG 44.99 GHz, f_cD/f_cG 1.551 | done on the schematic; extracted wiring open (core not drawn) |
| R10 hardest trim cases | mismatch on the trim row at every corner (locked); `make lshv-corners` runs the shifter over mos_sf/mos_fs, -40/85 C, both rails; NMOS pull-down at least twice the pull-up | runs L1 and W1 | shifter: 16 of 16 pass, worst ratio 3.48; trim samples: missed at ss_hot (see R1) |
| R11 code ends and bad tester inputs | RTL: saturating half step, TRIM_ERR, FUSE_EN hold, synchronised edge-triggered START, asynchronous reset | tests/test_rtl.py (Icarus unit bench) | unit-tested; the logic bench and reset test rows and the logic fault are not built |

## Second review of the plan (issue 4)

| case | what was done | test or run | state |
|---|---|---|---|
| 1 SENSE has no room to rise (held for the plan: with compliance to VCC, SENSE passes VREF by 10 mV at most) | upper clamp MUC (PMOS from SENSE, gate at a divider tap, on only in trim) in xschem/sense.sch; the bench's IREF has compliance to 1.8 V, above the clamp; the trim bench prints sense_peak_v and sense_over_vcc_v | trim.sense_peak_v (run W1) | issue 2: fixed in part (upper clamp); issue 6: the upper clamp removed, the tester's compliance at VCC + 0.15 V bounds SENSE (R13, R21): fixed, rows sense_rise and sense_clamp (CI5) |
| 2 start-up rows pass on a dead bias (held for the plan's bench definition) | the startup bench (benches/startup.py) compares the final cell current with the live current of a separate operating point with the rails up (1 %) and every switch input with the idle code; either miss prints settle_us = 999, which fails startup_settle | startup rows (run W1): live error at most 0.0003 %, no switch fault | fixed |
| 3 trim range vs HBT mismatch (held: run W1) | replica of four Nx=1 HBTs at mirror ratio 4 (2.5 mA), not one at 1/16, so the ratio's mismatch averages over four devices each side | bias_trim_mismatch (run W1): ss_hot sample 8 ends on code 31 at 9.14 %, ss_cold sample 8 on code 31 | issue 2: open; issue 6: fixed by dacref (R12) and the cells' HBT instances (R20): bias_trim_mismatch met at every corner (CI5) |

The second review asked for its cases in a doc/design_review.rst; this
project keeps its review in this file (docs/review.md), so they are entered
here.

## Review of the first whole circuit and of the revision (R12 to R26)

Issue 6. Run names are in docs/runs.md; CI5 is the whole CI on a clean clone
of the commit that closes the issue. "Extracted" means the core (gain cells,
replica, dac5 with its seven level shifters, dacref) simulated from Magic's
capacitance extraction of layout/core.tcl, as signoff/devra.toml lists it.

| finding | what was done | test or run | state |
|---|---|---|---|
| R12 the DAC's reference follows the bias rail | dacref (xschem/dacref.sch): Delta-Vbe core of 4 : 32 unit npn13G2 with R1 and a PMOS mirror, Vbe/R2 through the follower MF, the PTAT copy summed at MF's source, cascode MC, start-up MS1..MS3; dac5 without RREF | bias_rail on the extracted core (run CI5); dacref_rail, dacref_pm, dacref_ptat_loop, dacref_startup in signoff/dacref.toml (schematic, CI5); `make dacref-corners` (run D6); bias_trim_mismatch (CI5) | fixed: the cells' current at code 16 moves 0.42 % from VDDH 3.0 to 3.6 V (budget 2 %); phase margin 89 deg at every corner; bias_trim_mismatch met at every corner |
| R13 SENSE rides above VCC during a search | the tester's IREF has compliance at VCC + 0.15 V, stated in the trim procedure and modelled in benches/trim.sp; the project's rows sense_rise, sense_rise_mismatch | trim.sense_over_vcc_v at every corner, both rails, 8 samples (CI5); trim.sense_over_vref_v printed | fixed: SENSE at most about 0.146 V above VCC at every corner and sample (CI5), 0.142 V with the logic's kit buffers (CI7) (the compliance) |
| R14 flatness at ss_hot over budget | the base's Miller C in `make synth`, f_cG 48 GHz, q 1.2, L_TB 200 pH (run RF8: +-0.83 dB on the schematic); then the cell's C_be, C_ce, C_bc and gm from the extracted core and the lines resynthesised (run I5) | sp.flat_pm_db on the extracted core at every corner (runs I6, CI5) | met: +-0.96 dB at ss_hot extracted (limit +-1.5; the +-0.9 budget held on the schematic, not after extraction); 20 GHz stretch +-1.00 dB at ss_hot |
| R15 ideal coupling and decoupling capacitors | Cin, Cout 2 x cap_rfcmim 60 um, Cac 4 x 71 um, Cdec 9 x 75 um (76 pF): 0.085 mm2 of plates; the same instances in both views | sp rows on the extracted core (CI5); tests/test_synth.py | fixed |
| R16 undrawn schematics without wire loads | estimated wire capacitance CW_* on every net of sense and comparator by the rule of docs/wire-loads.md; the drawn core carries its extraction | the netlists; trim and sense rows (CI5) | fixed |
| R17 ideal sources between the logic and the analog blocks | issue 7: each logic output that reaches an analog block (code bits, half, cmp_clk, trim_en) drives it through a kit cell at transistor level on VCC in spice/devra.sp (sg13g2_buf_2; sg13g2_buf_8 for the header's 4 pF gate); d_cosim drives only the cells' inputs. The flops' own power is the flow's report_power figure (23.9 uW typical at 10 MHz, run FL1), not in trim.power_mw | trim and startup rows with the buffers at every corner (CI7); runs L1, L2 at tt | fixed: every trim and start-up row met with the buffers (CI7); power at tt unchanged to 0.1 uW (26.1231 mW, run L1) |
| R18 start-up only at code 16 with VCC first | the startup bench's cases fused 0, fused 31 and VDDH first, each against the live current of its code; rows startup_fused0, startup_fused31, startup_vddh_first with their _idle rows | startup rows at every corner, both rails (CI5; run I9 at tt) | fixed |
| R19 the benches' measurement code untested | issue 7: known-answer pytest tests of Touchstone reading and writing (RI, MA, DB; units; swapped S21/S12), S-parameter figures (matched attenuator, unilateral amplifier's mu, a known slope's flatness and band edges), NF (a matched 6 dB pad, also through ngspice), settle time (a known exponential), every worst pick in both orders, garbled and missing inputs; 12 slips planted one at a time in a copy of the measurement code each failed a test (checked once while the tests were written, not a recorded run) | tests/test_sp.py, test_noise.py, test_startup.py, test_runner.py, test_flow.py (CI7) | fixed; the tests found that the noise bench counted its load's noise (mended: `noisy=0`, design notes) |
| R20 mismatch spread larger than budgeted | cells of four npn13G2 Nx=1 each (HBT part 3.93 -> 3.23 %, run X1); the spread measured by block over 24 seeds (`make sigma`, runs D6, I8) and in the transient against the operating point sample by sample (`make sigma-transient`, run I10) | runs X1, D6, I8, I10; bias_trim_mismatch (CI5) | fixed for the range: 4.50 % sigma at ss_cold (replica 3.96 %); the need with three sigma inside codes 5..25 at every corner; the replica's four instances stay the largest part |
| R21 a clamp near VREF leaks at VREF | no upper clamp; the tester's compliance bounds SENSE; rows sense_clamp, sense_clamp_mismatch | sense.clamp_pct at every corner, 8 samples (CI5; run I1) | fixed: 0.0066 uA at SENSE = VREF at tt (6.6e-5 % of IREF; limit 0.1 %) |
| R22 a capacitor across RE brings back the ff_cold instability | no capacitor across RE; the peaking L_TB at the base line's end checked at ff_cold | sp.mu_min at ff_cold on the extracted core (CI5) | met: mu 1.07 at ff_cold (budget 1.05) |
| R23 a compact core cannot reach the taps | the cells in a row at a 100 um pitch, one replica HBT beside each (R C / C R / R C / C R), 50 um TopMetal1 feeds in the lines' views; `make synth` reads the cell with its drawn wiring from the extracted core | docs/core_layout.png; signoff/core.toml (CI5); sp rows (CI5) | fixed |
| R24 big capacitors and the choke nearly ideal | cap_rfcmim arrays with their series L and substrate network; the choke off the die, 40 fF absorbed in the middle section | sp rows (CI5) | fixed |
| R25 the reference's own mismatch | the Delta-Vbe pair of 36 unit instances, never m=; dacref measured by block | run D6/I8: dacref 1.03 % of the 4.50 % | fixed |
| R26 level shifters without VCC | MK, a weak PMOS keeper in each lshv, steers its cell to dump while VCC is down; the fixed cell steered the same way by a seventh lshv whose input is VCC (XLF) and a dump switch MDF | lshv_tb's vccoff_ok (`make lshv-corners`, run F2); dac5_tb's vccoff_ok (run F1: iout 0.07 to 0.16 % of code 16 with VCC off); startup_vddh_first rows (CI5) | fixed |

## Issue 11: the lines as built, the low corner, the eye, CI time, the review's repairs

Runs are in docs/runs.md (issue 11's runs, the tables of runs LA/LB,
BF, ET/EM); CI10 is the whole CI on a clean clone of the commit that closes
the issue. The findings of the earlier reviews whose parts changed here are
listed again with their new state.

| part or finding | what was done | test or run | state |
|---|---|---|---|
| 1 the Miller double count | synth.py's miller() returns C_bc N gm K/2 (C_be already holds C_bc once); its known answer worked beside tests/test_synth.py's case (21.28 fF) | tests/test_synth.py (test_miller_known_answer, test_miller_case_design) | fixed |
| 1 the header as built | the views' header states K = sqrt(L_G/C_G), f_cG = 1/(pi sqrt(L_G C_G)), f_cD and q of the network as written; a test rebuilds all four from the committed view's element lines | tests/test_synth.py::test_header_is_the_network_as_built (CI10) | fixed: K 50 ohm, f_cG 47.0 GHz, f_cD 54.0 GHz, q 1.15 as built |
| 1 where q comes from | the header names the re-centring run (make synth's Q_RUN, RC1) and says eq. 9 gives 1.5513 for lumped sections; the DC-drop budget follows N; the choke's tip C and ladder come from its part's constants | tests/test_synth.py::test_q_option_and_header, test_other_stage_count; run RC1 | fixed |
| 1 the lines re-centred | f_cG 47 GHz, q 1.15, L_TB 300 pH, from the extracted cell | run RC1; the sp rows at every corner (L13, CI10) | met: flatness +-0.96 dB at ss_hot (to 20 GHz +-0.965), mu 1.087 at ff_cold (CI10) |
| 2 the low corner at most 1 MHz, every corner | Cin 2.2 nF and Cout 4.7 nF off the die with ESR, ESL and mounting C; an 11 uH conical choke as a three-section ladder (tip resonance 47 GHz, |Z| >= 529 ohm from 10 MHz to 40 GHz); row low_corner (sp.f_low_hz) | sp bench at every corner (L13, CI10); tests/test_sp.py (low_figures known answers) | met: 0.58 to 0.67 MHz (CI10) |
| 2 S21 from 10 MHz to 1 GHz inside the flatness limit | row flatness_low (sp.flat_wide_pm_db, 10 MHz to 18 GHz) | L13, CI10 | met: +-1.13 dB worst (ss_hot, CI10) |
| 2 the terminations' match below 1 GHz | RTC's DC return to top (R_RET); vbias's board capacitor (1 nF + 2 ohm) and RS removed from the replica (the core redrawn, runs LB1 to LB9); rows s11_low, s22_low (10 MHz to 1 GHz, <= -7 dB) | L13, CI10; signoff/core.toml (LB6, CI10) | met: S11 -13.96 dB, S22 -19.7 dB worst (CI10); below about 8 MHz a shelf of up to +0.8 dB (RC1): design notes |
| 2 group delay 2 to 18 GHz within +-5 ps | row gd_variation (sp.gd_var_pm_ps) | L13, CI10; tests/test_sp.py | met: +-2.67 ps worst (ff_cold, CI10) |
| 2 every locked row stays met | the trim with RF ports open (trim procedure), TRIM_START at 2.6 us; the start-up bench with the board's source and load, to 6 us | every row in CI10 | met: 34 of 34 devra rows, core and dacref SIGNOFF PASS (CI10); bias_rail missed in L16 and mended (L17) |
| 3 the eye on transistors at tt and ss_hot | `make eye-tr` (benches/eye/), outside CI | run ET2 | 96 / 97 % at 10 Gb/s, 91 / 97 % at 25 Gb/s (ss_hot / tt) |
| 3 the model's eye, and its low-frequency parts from the same elements | the model carries the board's parts of lines.json and r_vbias from the replica node's resistance on the transistors (model_bias.sp); the model bench prints eye10_pct and compares f_low with the transistors'; row model_eye (>= 70 % at tt and ss_hot) | model bench (L12, CI10), `make eye` (E5) | met: eye10 97.2 % at tt, 96.3 % at ss_hot (CI10); within 1.1 mV of the transistors' (E5 against ET2) |
| 3 the board's needs in the datasheet | docs/datasheet.py's section "What the part needs from the board" and the trim procedure's open RF ports | `make datasheet` (DS4) | done |
| 4 CI within 30 minutes | stage times printed by .ci/run; the build on every core; the three configurations' signoff runs side by side | CI10 | met: 1135 s (devra spec 930 s, faults 141 s, the build 49 s); CI9 took 2200 s |
| 5 start-up switch check covers swf | startup.sp saves xdac_swf; counted in code_moves and required on at the end | tests/test_startup.py; run BF1; startup rows (L14, CI10) | fixed |
| 5 dacref's self-heating as the extracted core | selft=0 removed from dacref.sch: its own rows simulate what the extracted core does | signoff/dacref.toml (BF5, CI10) | fixed |
| 5 core.tcl's repeated wire sequences | procedures; the same GDS and extracted netlist | run LA1 (byte-identical extraction), core.toml (CI10) | fixed |
| 5 code bits and the R6 check written once; rail.sp reads at_code.inc | runner.code_bits, check_at_code, run_at_code, called by sp, noise, startup, model, eye and the model sweep | tests/test_runner.py; runs BF2 to BF4 | fixed |
| 5 the planted-slip check and the reset test's catch as runs | `make check-slips` (tests/slips/, 18 slips), `make check-reset` | runs BF11, BF8, CS2 (18 of 18 caught after the merge) | fixed |
| 5 the routed logic's density | the flow's metal fill (USE_FILL = 1): TopMetal items met; 13 global density items stay, listed with their reason (docs/flow.md) and on signoff/pending | runs BF12 to BF14 | listed (flow_density on signoff/pending) |
| R4 settle tied to tau (again) | RS removed: vbias is the replica node (about 20 ohm); tau with Cdec and the 1 nF board capacitor about 24 ns (the first 2.2 nF gave 50 ns) | trim rows (L15, CI10); `make trim-r4` (R4b) | met: code 12 both ways (R4b); every trim row met (CI10) |
| R8 the collector DC path | the choke's DC R 0.5 ohm stated as a board requirement; RTC's return a parallel path | the lines' header (drop 15.9 mV at 10 mA) | met |
| R15, R24 the big capacitors and the choke | Cin, Cout and vbias's capacitor are board parts with ESR, ESL and mounting C; Cac and Cdec stay kit arrays; the choke is a ladder with its tip's C at cm | sp rows (CI10) | changed: the kit capacitors stay the rule for the parts on the die; those on the board are stated classes |

## Issue 15: a trim no tester set-up turns into a wrong code, and a fused code over temperature

Runs are in docs/runs.md (issue 15's tables); CI12 is the whole CI on a clean
clone of the commit that closes the issue (CI11, before it, refused the clamp
mismatch row: design notes).

| part or finding | what was done | test or run | state |
|---|---|---|---|
| R27 a loaded RF port turns the trim into a wrong code | decision by release: the header on while a code settles (16 clocks), open for a 300 ns window before each compare; the comparator reads SENSE against VCC at the header's source through a matched RC pair (sense.sch); rows bias_trim_board (both ports, every corner, both rails), bias_trim_rfin and bias_trim_rfout (tt and ss_cold, the worst for each, both rails) | runs RL1 to RL3 (scratch decks), TB2 to TB4; the rows in CI11; the 8 mismatch samples with both ports loaded at ss_cold: run TB5, outside CI | met in CI12: both ports 0.21 to 1.14 % at every corner and rail, RFIN alone 0.17 to 1.14 %, RFOUT alone 0.20 to 1.16 % (tt and ss_cold); TB2 to TB4: every port set-up gives the open ports' code at every corner and rail, 0.29 to 1.25 %; TB5: 0.13 to 0.95 % over the 8 samples |
| R27 the logic bench with the board's parts | benches/logic.py runs its 74 searches with the ports open and with the board's 50 ohm source and load | run LG2; logic row in CI12 | failures 0 (a check of the logic only: the model's cells follow the code at once) |
| R27 the trim procedure's open ports | the procedure no longer asks for open RF ports (docs/datasheet.py, README) | the rows above | done: the rows pass in CI12 |
| R28 the logic cannot see the bias rail | biasdet (vbias against a 0.45 V threshold) drives bias_ok; a 30-clock hold-off restarted while it is low; a START is deferred until then, a START while FUSE_EN is high refused with TRIM_ERR, the bias falling in a search ends it with TRIM_ERR | tests/test_rtl.py (LG1: START held through reset, START in the hold-off, bias_ok falling mid-search, a START during a search, a START with FUSE_EN high); rows bias_trim_vddh_first, bias_trim_vddh_late, bias_trim_vddh_in_search at ss_cold (the corner whose bias settles slowest) | met in CI12: 1.16 % in each of the three cases at ss_cold; TB2: VDDH 10 us late and VDDH rising inside an ungated search both trim right at ss_cold (0.71 / 1.23 %); TB6: VDDH first 0.73 / 1.25 % |
| R28 START at the earliest clock, every corner | every trim run takes TRIM_START inside the reset; the hold-off adds 3 us and the slower decisions 8.1 us to each run (search 11.7 us against 3.3 us) | every trim row (CI12) | met: every trim row of CI12 |
| R29 one trim at 27 C over -40..85 C | dacref's PTAT share from 45 to 38.5 % (R1 20 -> 23.2 um, R2 35.3 -> 31.3 um; I_ref still 281 uA at tt): its +0.014 %/K offsets the mirror's -0.013 %/K, where +0.047 %/K left the fused current at +0.034 %/K; the core redrawn by the same script; the trim bench's post (benches/trim_temp.py) reads the cells at -40 and 85 C at the code of every 27 C run, from a short fused transient (benches/tempread.sp); rows bias_cold_from_27c and bias_hot_from_27c at tt (nominal and 8 samples) and with ss and ff process | runs FT1 to FT3, TR1 to TR4, DR3, LC2 (design), RR1; the rows in CI12 | met in CI12: tt 0.25 % at -40 C and 0.12 % at 85 C, its samples 0.24..1.84 % and 0.02..1.64 % (the trim's own error included), ss 1.16 / 0.31 %, ff 0.79 / 1.24 %; RR1: tt 0.25 % at -40 C and 0.12 % at 85 C (before: 2.84 to 3.25 % at -40 C, TB2); FT3: tt's 8 samples -0.72..+0.08 % and -0.48..+0.24 % against their own 27 C value |
| R29 the model's temperature terms | no equation changed: tc1 and tc2 come from model_bias.sp's reads on the transistors at each corner | MS5 (model sweep at tt's code) | the model gives -0.28 / -0.15 % at -40 / 85 C, as the transistors (FT2) |
| R4 the settle with the board's ports | SETTLE_CYCLES 16 (1.6 us: the choke, Cout and the load ring out a window's charge; the base line's 264 ns with RFIN's source); `make trim-r4` with the board's source and load | run R4c | met: code 12 with 16 and with 64 settle clocks |
| repair: the trim yield's lost samples | benches/model_bias.sp takes an op only at its own point and reaches every other (codes, VDDH, temperature, replica off) by DC sweeps from it, itl2 raised for the level shifters' step; trim_yield.py lists every sample as run or failed with its stage and cause | runs TYD1, TY3a, TY3 (on the design before issue 15's sense path, logic and dacref); the model bench at every corner on the merged design (run MB2) | fixed: 100 of 100 samples run, 100 within 4 % (TY3; TY2 lost 8) |
| repair: the parallel build's xschem message | each xschem call gets its own XSCHEM_TMP_DIR under build/ (Makefile) | runs XB0 (2 of 6 builds with the message), XS1, XB1, XB2 (0 of 5 each); CI11's and CI12's clean-clone builds | fixed |
| repair: group delay 1 to 18 GHz | sp.py prints gd_var1_pm_ps beside the 2-18 GHz row's figure (printed only); its known-answer test; the 2-18 GHz slip still caught | tests/test_sp.py; CS5, CS6; SPG1 (tt: 2.89 ps beside the row's 1.96 ps); CI12's sp runs | done |
| repair: files that spoke of who worked | design notes, runs, review, flow, core layout, the xschem and layout comments and the fault patches' texts say what changed and why | `git grep` of the finishing list's words: none | done |

## Issue 16: the low end for long runs, and the board's parts as their class

Runs are in docs/runs.md (issue 16's table); CI14 is the whole CI on a clean
clone of the circuit that closes the issue (CI13, before it, stopped at two
operating points: design notes), and CI15 the same on the closing commit
(01670cb: docs and signoff/pending since CI14), with every figure equal;
CI17 on 2c6ec50, after the review of the issue's diff (notes, one shared
reader, a dead carry dropped), again with every figure equal.

| part or finding | what was done | test or run | state |
|---|---|---|---|
| R31 below the board capacitor's corner the input is not terminated | the replica inside a buffer's loop (xschem/vbuf.sch): the DAC's current enters rep, MF (sg13_hv_nmos 80/0.45 um, 1.5 mA) follows rep down to vbias, the replica's collectors on repc behind RCR (300 ohm, their Vce near the cells'); the core redrawn by the same script (layout/core.tcl: MF, RSK and RCR in one ring between site 4 and the DAC, the replica's collectors on a repc bus, the replica's centroid kept; idac and rep pins joined by devra_analog.sp's ammeter); Cin 2.2 to 3.3 nF (the low corner without the shelf) | runs VB0 to VB10 (design), LY1 to LY11 (layout: DRC 0, LVS match), SX1, SX2, SU3, TR5, MD2; rows shelf, s11_from_2m, flatness_from_2m at every corner in CI14 | met in CI14: shelf 0.181 / 0.252 / 0.194 / 0.046 dB (tt / ss_hot / ss_cold / ff_cold), S11 from 2 MHz -12.7 to -12.9 dB, flatness from 2 MHz +-0.62 to +-1.15 dB, the low corner 0.68 to 0.79 MHz |
| R31 the vbias impedance on the extracted core (R4's tau) | the model bench measures the core's vbias at 100 kHz, 20 and 200 MHz on the extracted core at every corner (model.r_vbias_ohm, l_vbias_nh); the lines' header states tau = (R_vbias + 2 ohm)(C_VB + Cdec) with R_vbias about 1 ohm: 3.2 ns (R4: <= 25 ns) | MD2, CI14's model bench at every corner | done: 0.62 / 0.13 / 0.49 / 0.51 ohm and 4.2 / 5.8 / 3.7 / 2.5 nH (CI14), tau about 2.3 to 2.8 ns (README) |
| R31 the mirror row's band and the trim of the cells (R1) | RCR sets the replica's Vce near the cells' (the mirror fell to 3.66..3.74 with the collectors on rep, VB3); the trim still senses the cells' own current | LY8, CK1, core.toml's core_mirror row in CI14 | met in CI14: 3.96 / 3.85 / 3.87 / 4.09 |
| R31 the start-up rows, the trim rows of issue 15, the bias over temperature from one 27 C trim | no change to the hold-off or dacref's PTAT share was needed: start-up settles in 2.1 to 2.6 us at ss_cold (SU3), every trim row of issue 15 holds at ss_cold (TR5) | SU3, TR5, CI14 | met in CI14: start-up 2.06 to 2.46 us, fused 0 / 31 and VDDH first 1.57 to 2.60 us, no switch moved; every trim row 0.00 to 1.44 % (mismatch included); from one 27 C trim tt 0.74 / 1.03 % at -40 / 85 C, its samples to 2.77 %, ss 1.69 / 0.74 %, ff 0.07 / 2.11 % (they moved from issue 15's 0.25 / 0.12 % at tt, and stay met, so dacref's PTAT share is kept) |
| R31 the operating points | no nodesets on the core mirror bench; every op starts at gmin stepping, without the plain Newton iteration from zero (optran 0 1 1), and falls back to ngspice's transient op with ramped supplies; the runner still refuses a run that needed the transient op | VB7, FO1, CK1; every op in CI14 | done: the op starts at gmin stepping (CI13 had stopped at two ops, design notes); every op of CI14 |
| R31 the long-run eye through the model | seeded PRBS7 blocks between 72-bit runs of ones and zeros after a 2 us hold, judged after five time constants of the slowest coupling (0.449 to 0.451 us, from the lines' card) over the rest of the pattern; the model's vbias as R + sL fitted on the transistors (R = |Z(100 kHz)|); rows cid_wander_10g/25g (<= 5 %) and cid_eye_10g/25g (>= 90 %) at every corner | tests/test_cid.py, tests/test_model_vbias.py; CE0 to CE7 (diode replica), MD2; CI14 | met in CI14: wander 3.44 to 4.56 % at 10 Gb/s and 0.85 to 1.28 % at 25 Gb/s, eyes 91.6 to 93.0 % and 90.03 to 93.56 %; the model is less damped than the transistors at 20 to 200 MHz (CE8: 91.4 % with 3 ohm at ss_hot, 25 Gb/s) |
| R31 the long-run eye on transistors at ss_hot | not run: the pattern needs about 4.3 us of the RF view's transient, which cost about 14 to 18 s per simulated ns in ET2 (some 17 to 21 hours) | none; signoff/pending's cid_transistors (printed by CI15) | open |
| R30 the coupling capacitors' stated class contradicts their modelled ESL | named as the class that is modelled, a broadband (UWB) multilayer capacitor mounted series on 50 ohm, with the insertion and return loss to 40 GHz that its elements give (synth/coupling.py, in the lines' headers by make synth; tests/test_synth.py rebuilds them); `make board-esl` and `make board-pads` run the sp bench at every corner in a copy of the tree with one part changed; the datasheet's board table states the class and the runs' tolerance | BT0 to BT2 (tt, diode replica), BT3, BT4 (every corner, the buffered replica) | done: with the ESL doubled (IL 0.344 dB, RL 11.3 dB to 40 GHz) or the pads doubled (0.162 dB, 14.6 dB) every sp row holds at every corner but the stretch flatness to 20 GHz at ss_hot (1.105 and 1.032 dB against 1 dB) |
| the low end on a log axis in the datasheet | docs/datasheet_lowend.png (S21, S11, S22 from 10 kHz to 60 GHz at every corner, from CI14's Touchstone files) and docs/eye_cid.png (the long-run eye) | `make datasheet RUN=CI14`, `make eye-cid` (run DS14) | done |

## Issue 24: the datasheet's TRIM_START after reset

| finding | what was done | test or run | state |
|---|---|---|---|
| a START pulse that ends before the third TRIM_CLK rising edge after RST_N rises is lost | pin table and trim step 3 say so (docs/datasheet.py); logic unchanged | generator rerun on CI's clean-clone reports: same text (commit a605ae3) | documented |
