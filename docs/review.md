# DEVRA review table

Each finding of the plan-stage design review (R1..R11, in the design review
document of 2026-12-21) and each case of the second review of the plan (issue
4, cases 1 to 3): the test or run that shows it, and its state. A state says
what was run; "open" means not yet shown.

## Design review R1..R11

| finding | what was done | test or run | state |
|---|---|---|---|
| R1 copy HBT mismatch | the trim senses the four gain cells themselves: header PMOS off in trim, IREF into the choke top, comparator on SENSE vs VREF; no copy device in spice/devra_analog.sp | bias_trim and bias_trim_mismatch rows (run W1) | met at every corner on both rails; with mismatch met at tt, ss_cold, ff_cold, missed at ss_hot (2 of 8 samples, range ran out: second review case 3) |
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
| 1 SENSE has no room to rise (held for the plan: with compliance to VCC, SENSE passes VREF by 10 mV at most) | upper clamp MUC (PMOS from SENSE, gate at a divider tap, on only in trim) in xschem/sense.sch; the bench's IREF has compliance to 1.8 V, above the clamp; the trim bench prints sense_peak_v and sense_over_vcc_v | trim.sense_peak_v (run W1) | fixed in part: SENSE at most 1.50 V (ff_cold), up to 0.40 V above VCC at ss_cold; the clamp is a square-law PMOS, not a sharp 0.15 V one: still open, listed (sense_clamp_peak) |
| 2 start-up rows pass on a dead bias (held for the plan's bench definition) | the startup bench (benches/startup.py) compares the final cell current with the live current of a separate operating point with the rails up (1 %) and every switch input with the idle code; either miss prints settle_us = 999, which fails startup_settle | startup rows (run W1): live error at most 0.0003 %, no switch fault | fixed |
| 3 trim range vs HBT mismatch (held: run W1) | replica of four Nx=1 HBTs at mirror ratio 4 (2.5 mA), not one at 1/16, so the ratio's mismatch averages over four devices each side | bias_trim_mismatch (run W1): ss_hot sample 8 ends on code 31 at 9.14 %, ss_cold sample 8 on code 31 | still open, listed (devra:spec:bias_trim_mismatch, dac_reference_rail): the DAC reference's VDDH dependence uses the range up |

The second review asked for its cases in a doc/design_review.rst; this
project keeps its review in this file (docs/review.md), so they are entered
here.

## Reviews of the first whole circuit and of the revision: the lines (R14, R15, R22 to R24)

| finding | what was done | test or run | state |
|---|---|---|---|
| R14 flatness at ss_hot over budget | cellcaps.sp reads C_bc and gm; `make synth` adds the base's Miller C, C_bc (1 + N gm K/2); f_cG 48 GHz, q 1.2 re-centred on the ss_hot response (defaults FCG=48e9, Q=1.2); a 200 pH L_TB before RTB | sp.flat_pm_db (run RF8) | +-0.83 dB at ss_hot on the schematic (budget +-0.9); +-0.86 dB to 20 GHz; resynthesis from the extracted cell open (core being drawn) |
| R15 ideal coupling and decoupling capacitors | Cin, Cout 2 x cap_rfcmim 60 um (10.8 pF), Cac 4 x 71 um (30.3 pF), Cdec 9 x 75 um (76 pF, 68 pF at cap_bcs): 0.085 mm2 of plates, stated in the lines' header; same instances in both views | tests/test_synth.py (test_good_case_views, test_rfcmim_from_kit); sp rows (run RF5) | done on the schematic |
| R22 no capacitor across RE; peaking checked at ff_cold | no element added to the cell; a base-feed peaking L (50 to 150 pH) was rejected on ff_cold mu (0.71 to -0.01); the peaking L_TB at the base line's termination kept at 200 pH with f_cG raised to 48 GHz for mu | runs RF4, RF7; sp.mu_min at ff_cold (run RF8) | mu 1.07 at ff_cold (at 0.1 GHz; 1.14 above 5 GHz, at 38 GHz) |
| R23 tap feeds | 50 um of TopMetal1, 5 um wide: 0.41 pH/um, 0.111 fF/um (microstrip estimate on the kit's ITF stack), 20.5 pH, 5.56 fF, 0.18 ohm each; pi in the RF view, C and R in the bias view; the feed C takes from the base pad and the collector TL's C, the feed L adds to L_C | tests/test_synth.py (test_feed_from_kit_stack, test_miller_case_design); sp rows (run RF5) | done on the schematic; the drawn length to be checked against layout/ |
| R24 capacitor parasitics and the choke | cap_rfcmim's series L and substrate network in both views; Cin and Cout each in a constant-k T with their substrate C; the choke off the die, 40 fF at cm absorbed in the middle section (TL shortened, its L lumped), DC R 0.5 ohm, drop 16.1 mV at 10 mA (budget 20 mV) | sp rows (run RF5); the lines' header | done on the schematic |

## Review of the first whole circuit and of the revision: the DAC's reference (R12, R25, R26)

| finding | what was done | test or run | state |
|---|---|---|---|
| R12 the DAC's reference follows the bias rail | dacref (xschem/dacref.sch): Delta-Vbe core of 4 : 32 unit npn13G2 with R1 and a PMOS mirror, Vbe/R2 through the follower MF, PTAT copy summed at MF's source; MC holds QB's collectors at Vbe; start-up MS1..MS3, off in operation; 280 uA at tt, 87 uA of its own from vddh; dac5 without RREF, vg a port | rows dacref_rail, dacref_pm, dacref_ptat_loop, dacref_startup, bias_rail (runs D5); `make dacref-corners`; bias_trim_mismatch (run D4) | bias_rail 0.42 % at every corner (budget 2 %); phase margin 89 deg; bias_trim_mismatch met at every corner (worst 1.04 %); codes 8..21 over corners and samples |
| R25 the reference's own mismatch | the pair from 36 unit instances (never m=); the breakdown by block over 24 seeds (`make sigma`) | run D6 (docs/design-notes.md) | see run D6 |
| R26 level shifters without VCC | MK, a weak always-on sg13_hv PMOS pull-up (0.5/10 um) of each shifter's outb: with VCC an unpowered rail the cell dumps | lshv_tb's vccoff_ok over the R10 set, `make lshv-corners` (run D2) | 16 of 16 runs pass; worst pull-down/pull-up ratio 3.03 (>= 2); no whole-circuit start-up row with VCC unpowered yet |
