# DEVRA runs

Each figure in the README and the review table names one of these runs. A run
says what was run, on which commit, and where its records are; records under
build/ are not committed (they are remade by the command given).

| run | date (UTC) | commit | command | what it gave |
|---|---|---|---|---|
| W0 | 2026-12-21 18:28 | c4089c2 (working tree: 40 ohm base stopper, first comparator) | `signoff run signoff/devra.toml` | mu -0.76 at ff_cold; bias_trim_mismatch 8.7 % at ss_hot sample 8; the rest of the transistor rows met (superseded by W1) |
| Y1 | 2026-12-21 18:37 | after c4089c2 | `make synth N=4 K=50` | C_be 23.4 fF, C_ce 31.3 fF, f_cG 44.99 GHz, f_cD 69.79 GHz, q 1.5513 (spice/lines_*.sp headers) |
| S2 | 2026-12-21 18:38 | after Y1 | `signoff sim signoff/devra.toml sp` | all four corners: mu 1.54 to 1.58, every binding RF row met |
| R4 | 2026-12-21 19:35 | a4b3628 | `make trim-r4` | tt, VDDH 3.3 V: code 16 with SETTLE_CYCLES = 4 (done at 5.25 us) and 16 with SETTLE_CYCLES = 16 (done at 12.45 us): PASS |
| W1 | 2026-12-21 19:26 | a4b3628 | `signoff run signoff/devra.toml` | SIGNOFF FAIL before the pending list: every transistor row met at every corner but bias_trim_mismatch (9.14 % at ss_hot sample 8); the model, logic and flow rows have no bench yet; records in build/signoff/devra/ |
| B1 | 2026-12-21 19:27 | a4b3628 | `make blocks` | lshv delay 10.2 ns, pull-down/pull-up 7.4; dac5 2.5006 mA at code 16, 59.2 to 138.2 %, step 2.548 %; comparator resolves +-2 mV in 7.6 ns |
| L1 | 2026-12-21 19:28 | a4b3628 | `make lshv-corners` | 16 of 16 runs pass (mos_sf/mos_fs, -40/85 C, vdd 1.08/1.32 V, vddh 3.0/3.6 V); worst pull-down/pull-up ratio 3.48 (mos_sf, -40 C, 1.08/3.6 V), delay 7.3 to 14.1 ns |
| T1 | 2026-12-21 19:31 | a4b3628 | `signoff sim signoff/devra.toml BENCH --corner tt --samples 0 --at vddh=3.3`, one bench after another, wall time of each | trim 36.6 s, sp 40.2 s, startup 20.5 s, noise 45.8 s (each one run at tt; sp and noise include their own trim) |
| P0 | 2026-12-21 18:05 | before c4089c2 | scratch deck (not kept): the header PMOS alone at 10 mA | 3000/0.13 um: 0.85 ohm at ss_cold (1.08 V, -40 C), 0.68 ohm at tt; upper clamp PMOS current against SENSE for gate voltages 0.70 to 0.90 V |
| P1 | 2026-12-21 18:20 to 18:36 | before 3807ba0 | scratch decks (not kept): lines_rf.sp with the gain cells and the replica fed by an ideal 2.5 mA, no DAC | tt with no stopper: S21 10.2 dB at 1 GHz, mu -1.99 (|S11| > 1 at 42-48 GHz); tt with an ideal stopper of 10/20/40 ohm: mu -1.07/-0.16/1.54; ff_cold with 40/60/80/120 ohm: mu 0.21/1.57/1.57/1.57, S21 at 10 GHz 11.91/11.75/11.59/11.25 dB |
| P2 | 2026-12-21 18:45 | c4089c2 | scratch decks (not kept): gain cells and replica with an ideal 2.5 mA, tt mismatch libraries, seeds 1 to 8; dac5 alone at code 16, seeds 1 to 6 | cells' total 9.59 to 10.85 mA (sigma about 4 %); DAC 2.495 to 2.517 mA |
| S1 | 2026-12-21 18:25 and 18:36 | c4089c2 (40 ohm stopper) | `signoff sim signoff/devra.toml sp --corner tt`, then `--corner ff_cold` | tt: every RF row met, mu 1.58; ff_cold: mu -1.44 |
| N0 | 2026-12-21 18:26 | c4089c2 (no stopper yet) | `signoff sim signoff/devra.toml noise --corner tt` | NF at 10 GHz 5.46 dB |
| H3 | 2026-12-21 18:00 to 19:20 | before a4b3628 | the block benches of benches/blocks/ run by hand, comparator_tb with the mismatch libraries and seeds 1 to 20 | comparator offset sigma 1.36 mV (range -2.5 to +3.0 mV) with the final sizes, about 7 mV with the first; dac5 code 16 over corners and rails (table in docs/design-notes.md) |
| CI1 | 2026-12-21 19:37 | cb26bc8 | `.ci/run` on a clean clone, empty HOME, CI=true | 30 passed (pytest); `signoff run`: SIGNOFF OPEN, every failed item on signoff/pending; every figure equal to run W1's; CI wall time 276 s |
| CI2 | 2026-12-21 19:44 | 8b79aef | `.ci/run` on a clean clone, empty HOME, CI=true | exit 0; 30 passed (pytest); `signoff run`: SIGNOFF OPEN, every failed item on signoff/pending; every figure equal to run W1's; CI wall time 273 s |
| CI3 | 2026-12-21 19:51 | 7ff036f | `.ci/run` on a clean clone, empty HOME, CI=true, after the review mends | exit 0; 30 passed (pytest); `signoff run`: SIGNOFF OPEN, every failed item on signoff/pending; every figure equal to run W1's; CI wall time 325 s |
| RF0 | 2026-12-21 22:41 to 22:45 | 9a858ef (lines resynthesised from the Nx=1 cell) | `signoff sim signoff/devra.toml sp --corner X`, X = ss_hot tt ss_cold ff_cold | ss_hot: S21 8.89 dB at 1 GHz, 6.65 at 10, flatness +-1.24 (to 20 GHz +-1.38), mu 1.54; tt +-0.62; ss_cold +-1.15; ff_cold +-0.11, mu 1.58 |
| RF1 | 2026-12-21 22:45 to 22:50 | 9a858ef | scratch (not kept): the sp bench's .sp deck of run RF0 at its trimmed code, rerun by hand with variant lines from synth.design(); the gain cell alone at ss_hot (Ic 2.5 mA, Vce 1.07 V) for its Y-parameters; the lines with an ideal-gm core | cell at ss_hot: Y21 26.6 to 25.2 mS from 1.5 to 18 GHz, C_bc 8.0 fF (Y12), Re Y11 0.44 mS at 10 GHz; ideal-gm core: S21 falls 1.0 dB to 10 GHz, 2.0 dB with 8 fF C_bc; f_cG 35..55 GHz x q 1.15..1.55 alone: best +-1.07 dB at ss_hot |
| RF2 | 2026-12-21 22:50 to 22:57 | after 9a858ef (working tree) | scratch as RF1, ss_hot, with the kit capacitors and feeds | Cin, Cout 4 x 71 um with the substrate side to the line: S11 -9.0 dB, flatness +-1.99 dB; with the T match: S11 -17.0, +-1.67 (q 1.55); f_cG 40, q 1.3 with C_be taken as 65 fF by hand: 4 x 71 um +-0.99, 2 x 60 um +-0.78; with the synthesised Miller C: 2 x 60 um +-0.81, 1 x 75 um +-0.78 |
| RF3 | 2026-12-21 22:57 to 23:00 | after 9a858ef (working tree) | scratch as RF1, ff_cold and ss_hot | mu at ff_cold: f_cG 40 GHz 0.60 at 40 GHz; 44 GHz, q 1.2: 0.91; 46, q 1.2: 1.08 above 5 GHz; 46, q 1.25: 1.14; 47, q 1.2: 1.17; without the Miller C (46, q 1.2): 0.86 at 42 GHz |
| RF4 | 2026-12-21 22:58 | 658091a | scratch as RF1: an extra 50/100/150 pH in each base feed | ss_hot flatness +-0.81/0.78/0.74 dB; ff_cold mu 0.71/0.34/-0.01 near 42 GHz: rejected |
| RF5 | 2026-12-21 22:58 to 23:03 | 658091a with FCG=46e9, Q=1.25 (the synth.mk defaults of the next commit) | `make synth`, then `signoff sim signoff/devra.toml sp --corner X`, X = ss_hot ff_cold tt ss_cold | codes 31/6/17/29; S21 at 1 GHz 8.68/11.57/9.98/11.03 dB; flatness +-0.88/0.41/0.30/0.78; to 20 GHz +-0.95/0.46/0.30/0.78; S11 -15.2/-15.4/-15.5/-14.9; S22 -18.4/-17.2/-18.5/-17.5; mu 1.11/1.07/1.09/1.11 |
| RF6 | 2026-12-21 23:01 | as RF5 | `signoff sim signoff/devra.toml startup --corner tt` | bias view with the cap_rfcmim arrays (Cdec 76 pF): settle 0.011/0.008 us at VDDH 3.0/3.6 V, no code move, live error < 0.001 % |
| RF7 | 2026-12-21 23:04 to 23:07 | cb4ada8 | scratch as RF1: an L between the base line's end and RTB (or RTC), over f_cG, q; a probe of the base voltages at ss_hot (cb4ada8's lines, ac with a 50 ohm source) | at f_cG 46, q 1.25: L at RTB 100/250/500 pH: ss_hot +-0.83/0.77/0.74 dB, ff_cold mu 1.07/0.94/0.86; at RTC 250 pH: +-0.77, S22 -11.8 dB at ff_cold; f_cG 48, q 1.2, 200 pH (ideal L): +-0.81, mu above 5 GHz 1.14 at ff_cold; bases 3 and 4 at 0.84 to 0.91 against 0.96 to 1.13 at base 1 above 10 GHz |
| RF8 | 2026-12-21 23:07 to 23:11 | e5e989d with L_TB 200 pH, FCG=48e9, Q=1.2 (the next commit) | `make synth`, then `signoff sim signoff/devra.toml sp --corner X`, X = ss_hot ff_cold tt ss_cold | codes 31/6/17/29; S21 at 1 GHz 8.75/11.66/10.05/11.10 dB; flatness +-0.83/0.50/0.22/0.68; to 20 GHz +-0.86/0.50/0.22/0.68; S11 -15.5/-15.9/-16.0/-15.2; S22 -18.4/-17.2/-18.5/-17.2; mu 1.11/1.07/1.09/1.11 (ff_cold above 5 GHz 1.14 at 38 GHz, scratch as RF1 on the same lines) |
| RF9 | 2026-12-21 23:13 | as RF8 | `signoff sim signoff/devra.toml noise --corner tt`; `signoff sim signoff/devra.toml trim --corner ss_cold --samples 0 --at vddh=3.0` (on RF5's lines) | NF at 10 GHz 5.87 dB (6.26 with RF5's lines, 6.41 in W1); trim at ss_cold, VDDH 3.0 V: 0.64 % after trim, collectors 1.060 V, bases 0.940 V (Vcb 0.12 V, R8) |
| RF10 | 2026-12-21 23:11 to 23:34 | 93703a6 (views equal to c4dc52c's) | `signoff run signoff/devra.toml -j 2` | SIGNOFF OPEN: every failed item on signoff/pending (bias_trim_mismatch 5.54 % at ss_hot sample 5, 2 of 32 samples outside; model, logic and flow benches not built); every sp row met with run RF8's figures; stretch rows met: NF 5.87 dB at tt, flatness to 20 GHz +-0.86 dB at ss_hot |
| RF11 | 2026-12-21 23:38 | 30c9932 | `make trim-r4` | tt, VDDH 3.3 V, Cdec 76 pF of cap_rfcmim: code 17 with SETTLE_CYCLES = 4 (done at 5.25 us) and 17 with SETTLE_CYCLES = 16 (done at 12.45 us): PASS |
| D0 | 2026-12-21 22:45 | b25b2b7 | benches/blocks/dac5_tb.sp at tt by hand (as `make blocks` runs it) | the resistor reference RREF carried i_ref_ma = 0.2533 at tt, 3.3 V; code 16 gave 2.5006 mA |
| D1 | 2026-12-21 22:50 to 23:10 | before eb1c23f | scratch decks (not kept), build/scratch/: the whole analog top at code 16 with an ideal 253.34 uA into vg; dacref variants with dac5 at code 16 (4 corners x 3.0/3.3/3.6 V); 24 seeds at ss_cold, 3.0 V with the mismatch libraries | cells 9.84 / 9.25 / 9.68 / 10.34 mA at tt / ss_hot / ss_cold / ff_cold with the ideal sink (0.37 % over the rail); PTAT part 2.1 % over the rail with QB's collectors on the PMOS diode, 2.1 % with 8 um PMOS, 0.05 % with MC; PTAT sigma 8.1 % with m = 4 / 32, 2.7 % with unit instances, I_ref sigma 0.98 %; QC-MF loop phase margin 89 deg with CC 1 pF |
| D2 | 2026-12-21 22:53 and 22:55 | d016ea4 | benches/blocks/lshv_tb.sp by hand with MK as an NMOS pull-down (0.5/30 um, gate on vddh); then `make lshv-corners` with MK as the PMOS pull-up | NMOS: lshv_ok 0 (out high 3.133 V), vccoff_ok 0 (out 3.11 V), 4.97 uA; PMOS: 16 of 16 runs pass, vccoff_ok 1 in every run, worst ratio_np 3.03 (mos_sf, -40 C, 1.08 / 3.6 V), keeper 3.0 to 6.9 uA |
| D3 | 2026-12-21 22:47 to 23:25 | eb1c23f to 6b039fd | `signoff sim signoff/devra.toml trim --corner X`, then the failing runs' own decks (operating point only) by hand with one change each | self-heating on in dacref: 3 of 8 tt samples without an operating point; selft = 0: ss_cold nominal and ss_hot samples still fail; rshunt 1e12 / 1e10 cure some, not all; an ideal sink for dacref, or nodesets at each case's solution, converge; VDDH ramped from 0 under reset: every run converges |
| D4 | 2026-12-22 00:00 to 00:08 | 2c65637 (main merged) | `signoff sim signoff/devra.toml trim --corner X`, X = tt, ss_hot, ss_cold, ff_cold, one after another; table by build/runs/extract.sh | bias_trim and bias_trim_mismatch met at every corner: worst 1.04 % (ff_cold sample 6); codes tt 12..15, ss_hot 17..21, ss_cold 17..21, ff_cold 8..11; power 26.1 mW at tt; sense_rise met. Rerun 00:48 to 01:00 on 2bc8073 (MS3 0.5/8 um, runner change): every code and trimmed error the same, untrimmed currents within 0.04 % |
| D5 | 2026-12-22 00:00 | 2c65637 | `signoff sim signoff/devra.toml rail`; `signoff sim signoff/devra.toml dacref` (on e01bb39, dacref unchanged by the merge) | bias_rail 0.418 to 0.427 %; dacref_rail 0.423 to 0.451 %; pm_deg 89.3; ptat_lg_max 0.424; startup_err_pct <= 0.00015 %; I_ref 279.7 / 261.7 / 246.3 / 299.2 uA at tt / ss_hot / ss_cold / ff_cold; 86.5 uA from vddh at tt |
| D6 | 2026-12-22 00:08 to 00:20 | e24e9ed..c0 (MS3 1/1 um; dacref's normal operation as now) | `make sigma`; `make dacref-corners` (rerun on the MS3 0.5/8 um commit) | sigma of the cells' current 4.50 % (all), replica 3.96, gain cells 1.87, dacref 1.03, dac5 0.30, lshv, sense, comparator 0.00 %; dacref-corners 36 of 36 runs pass: rail_pct 0.42..0.45 %, iref_rail_pct 0.04..0.07 %, pm_deg 89.3..89.4, ptat_lg_max 0.42, start-up 0.65..0.97 us from the ramp's start, final current on the operating point |
| D7 | 2026-12-22 00:25 to 00:45 | MS3 0.5/8 um | the failing operating-point decks of run D3 with MS3 0.5/8 um (build/scratch/vtest.py); `signoff sim signoff/devra.toml startup` (all corners, then tt) | every deck converges with no failed stepping; startup: the idle, fused-0 and fused-31 transients finish (about 30 s each at tt), the VDDH-first case with VCC unpowered does not finish in 10 minutes: startup_settle and startup_idle not measured. Its deck by hand with a 150 to 240 s limit: unfinished with dacref and MK, with dacref without MK, and with the RREF stand-in of main in place of dacref (build/scratch/vf/a, b, c) |
| F1 | 2026-12-22 01:00 to 01:09 | 895ade1 (before R26's fixed-cell fix) and its fix (XLF, MDF) | `make blocks`, `make dac5-corners` on each; the new dac5_tb.sp by hand on the former netlist (build/scratch copy) | code-16 current 2.758445 -> 2.758409 mA at tt (2.749715 to 2.766842 mA over the nine corners, each within 0.0013 % of before); range 59.2362 -> 59.2356 % and 138.2161 -> 138.2166 %; i_vddh_ma +4.6 uA (XLF's MK); i_vccoff_pct 59.3 % before, 0.066 to 0.159 % after (vccoff_ok 1 at all nine corners) |
| F2 | 2026-12-22 01:09 | as F1 | `make lshv-corners` | 16 of 16 runs pass (lshv unchanged) |
| F3 | 2026-12-22 01:16 | F1 with main (bc1624a) merged | `signoff run signoff/core.toml` | SIGNOFF PASS: drc, lvs, pex, spec (core_mirror 3.927 tt, 3.695 ss_hot, 3.878 ss_cold, 4.127 ff_cold), faults 2 of 2; area 76,807 um2; ff_cold's first operating point needed ngspice's transient fallback (main alone: none; ratio equal to main's to 2e-5) |
| F4 | 2026-12-22 01:17 to 01:25 | as F3 | `signoff sim signoff/devra.toml startup --corner tt -j 1`; the VDDH-first deck by hand (build/scratch/vf_new, before the merge) | the VDDH-first transient now finishes at 3.0 and 3.6 V (74 s by hand; it stalled before); cell current with VCC off at most 1.6 pA at 3.6 V; startup_settle, _idle, _fused0, _fused31 and startup_vddh_first_idle met; startup_vddh_first missed at 999 us: that case ends at code 0 (code_end_vf 0), the logic's reset never seen (run F5, design-notes) |
| F5 | 2026-12-22 01:25 | as F3 | the VDDH-first deck of F4 at tt, VDDH 3.0 V, by hand with one change: TRIM_CLK from 4.05 us (during reset) in place of 4.35 us (build/scratch/vf_clk, not committed) | code 16 from 4.2 us, cells at 10.808 mA (the live current at code 16), every switch input right |
| X1 | 2026-12-21 22:40 | b25b2b7 (scratch, /tmp, not kept) | four gain cells and the replica at ss_cold, an ideal 2.5 mA into the replica, the kit's HBT mismatch library only, seeds 1 to 24, operating point; cells of one npn13G2 Nx=4 against four Nx=1 | sigma of the four cells' current 3.93 % (Nx=4) against 3.23 % (4 x Nx=1); S21 and mu at tt unchanged within 0.05 dB (`signoff sim signoff/devra.toml sp --corner tt`, ad60eb2) |
| I1 | 2026-12-21 22:52 | 07391e8 (working tree before it) | `signoff sim signoff/devra.toml sense --corner tt`; `signoff sim signoff/devra.toml trim --corner ss_cold --samples 0` | clamp current at SENSE = VREF 0.0066 uA (6.6e-5 % of IREF), 8 samples 0.0066 to 0.0068 uA; SENSE 0.143 to 0.146 V above VCC at ss_cold, bias_trim met |
| I2 | 2026-12-22 00:50 to 00:57 | 895ade1 (extracted core, before the fixed cell's fix) | the start-up bench's VDDH-first deck by hand (tt, 3.3 V) | the transient stalls at 1.58 us (time steps of 1e-11 s): the fixed cell drives the cells with VCC down (R26) |
| I3 | 2026-12-22 00:44 | 895ade1 (working tree) | `signoff sim signoff/devra.toml trim --corner tt --samples 0 --at vddh=3.3` on the extracted core | 2 min 47 s; bias_err_pct 0.23 %, power 26.1 mW |
| I4 | 2026-12-22 00:48 | as I3 | the same with `--schematic` | 1 min 12 s |
| I5 | 2026-12-22 01:00 | f386449 | `make synth` (the cell from the extracted core's first tap) | C_be 31.1 fF, C_ce 42.9 fF, C_bc 7.49 fF, gm 33.0 mS at tt (schematic cell: 23.6, 32.4, 7.16 fF); base pad 6.47 um square; collector sections 0.629 mm, Z0 66.5 ohm |
| I6 | 2026-12-22 01:01 to 01:04 | f386449 | `signoff sim signoff/devra.toml sp` (extracted core, the resynthesised lines) | codes 13/18/19/9 at tt/ss_hot/ss_cold/ff_cold; S21 at 1 GHz 10.04/8.77/11.12/11.72 dB; flatness +-0.30/0.96/0.75/0.47 dB; to 20 GHz 0.30/1.00/0.75/0.47; S11 max -15.99/-15.57/-14.80/-15.17 dB; S22 max -17.94/-17.24/-15.81/-17.01 dB; mu 1.089/1.109/1.109/1.068: every binding row met |
| I7 | 2026-12-22 01:05 to 01:27 | f386449 (before the fixed cell's fix) | `signoff sim signoff/devra.toml trim` (extracted core, all corners, both rails, 8 samples) | 39 of 40 runs: bias_err_pct 0.003 to 1.41 % (tt sample 4), codes tt 12..14, ss_hot 17..19, ss_cold 17..20, ff_cold 8..10; tt sample 7: no operating point (a gain cell HBT at zero current, VDDH at 0); the same deck from zero with uic: code 14, 0.64 % (by hand) |
| I8 | 2026-12-22 01:10 to 01:17 | bc1624a | `make sigma` (benches/sigma.py, ss_cold, VDDH 3.0 V, code 16, 24 seeds, operating point, schematic) | sigma 4.50 % all; replica 3.96, gain cells 1.87, dacref 1.03, dac5 0.30, lshv, sense, comparator 0.00 % (equal to run D6) |
| I9 | 2026-12-22 01:33 to 01:37 | a53f823 | `signoff sim signoff/devra.toml startup --corner tt` (extracted core, every case from zero) | every start-up row met at 3.0 and 3.6 V: settle 0.30/0.16 us (idle), fused 0 and 31 the same within 0.01 us, VDDH first 0 us after VCC's ramp; no switch moves in any case; final currents on the live ones within 0.0013 % |
| XC1 | 2026-12-22 01:27 to 01:55 | b3c39ce to a53f823 (the benches changed during the run: trim and startup at x_ff_hot before the start from zero) | `make crossings` (outside CI): x_ff_hot = ff MOS, bcs HBT, wcs R and C, 85 C, 1.08 V; x_ss_cold = ss MOS, wcs HBT, bcs R and C, -40 C, 1.32 V; VDDH 3.0 and 3.6 V; log build/crossings/crossings.txt | 20 of 20 block runs pass (lshv delay 8.5 to 12.3 ns, pull-down/pull-up 4.6 to 9.2; dac5 code 16 2.750 to 2.766 mA, range 59.2 to 138.2 %; comparator resolves in 5.7 to 11.8 ns; dacref rail 0.04 to 0.44 %, phase margin 89.2 to 89.4 deg); whole circuit, extracted core, x_ff_hot / x_ss_cold: S21 at 1 GHz 9.87 / 10.18 dB, flatness +-0.71 / 0.37 dB, S11 -15.5 / -15.8 dB, S22 -17.4 / -16.9 dB, mu 1.107 / 1.069, bias_trim 1.25 / 0.24 %, power 22.8 / 29.8 mW, sense_rise 0.142 / 0.136 V, sense_clamp 0.0053 / 1.3e-6 %, bias_rail 0.42 / 0.43 %, every start-up row met at x_ss_cold; at x_ff_hot startup_vddh_first_idle missed (1 move) with the intermediate bench whose clock started after VCC's ramp: rerun as XC2 |
| XC2 | 2026-12-22 01:57 to 02:04 | cc966aa | `signoff sim benches/crossings/crossings.toml startup --corner x_ff_hot --samples 0` (the final start-up bench) | every start-up row met at x_ff_hot, VDDH 3.0 and 3.6 V: settle 0.37 / 0.23 us (idle and fused 31), 0.38 / 0.24 us (fused 0), VDDH first 0 us after VCC's ramp; no switch moves in any case |
| CI4 | 2026-12-22 01:37 to 02:02 | 0393bd4 | `.ci/run` on a clean clone, empty HOME, CI=true; stopped by hand after signoff/devra.toml's first 33 runs | tests 40 passed; signoff/core.toml SIGNOFF PASS (DRC, LVS, its row, both faults caught); signoff/dacref.toml SIGNOFF FAIL: at ss_cold the loop-gain deck's operating point needed ngspice's pseudo-transient after a failed source stepping, which the bench refused (mended in the next commit: accepted there and checked by dacref_startup) |
| I10 | 2026-12-22 02:04 to 02:28 | cc966aa (make target mended in the next commit) | `make sigma-transient`: the start-up bench's idle case, ss_cold, VDDH 3.0 V, code 16, 24 mismatch samples, extracted core; build/sigma/sigma_transient_ss_cold_3.0.txt | the operating point and the transient's final current agree in every sample within 0.001 %; sigma 3.66 % of 9.376 mA both ways (these 24 draws; run I8's 4.50 % is another 24 draws on the schematic's device order: the sigma of 24 samples has about 15 % standard error) |
| CI5 | 2026-12-22 02:02 to 02:35 | cc966aa | `.ci/run` on a clean clone, empty HOME, CI=true | exit 0; 40 passed (pytest); signoff/core.toml SIGNOFF PASS (DRC 0, LVS match, core_mirror 3.93/3.70/3.88/4.13 at tt/ss_hot/ss_cold/ff_cold, both faults caught, 76,807 um2); signoff/dacref.toml SIGNOFF PASS; signoff/devra.toml SIGNOFF OPEN, 21 of 28 rows passed on the extracted core, the 7 failing ones the model, logic and flow rows on signoff/pending; figures in README's results table; CI wall time 1980 s |
| CI6 | 2026-12-22 02:41 to 03:13 | a1c2d32 | `.ci/run` on a clean clone, empty HOME, CI=true, after the review mends (noise bench's live-current check) | exit 0; 40 passed (pytest); core SIGNOFF PASS, dacref SIGNOFF PASS, devra SIGNOFF OPEN; every devra figure equal to CI5's (spec/values.csv identical); CI wall time 1928 s |
| GT1 | 2026-12-22 03:54 to 03:57 | 4bae716 with sp.py's group delay (a0b42e8 less its empty-file check) | `signoff sim signoff/devra.toml sp --corner tt --out build/signoff/tests.sp` (extracted core; with `--schematic` the trim deck stops: no vector v(xdut.xan.xcore.xdac_sw4), a name of the flat extracted core) | every figure as CI6's at tt (code 13, S21 10.0409 dB, flatness 0.296127, S11 -15.9897, S22 -17.9349, mu 1.08891); gd_1g_ps 80.89, gd_mid_ps (10 GHz) 31.70, gd_min_ps 30.49, gd_max_ps 80.89, gd_ripple_ps 50.40; 3 min 8 s |
| GD1 | 2026-12-22 03:55 | after a0b42e8 | `make group-delay GD_DIR=<CI6's clone>/build/signoff/devra GD_RUN=...` on CI6's four devra.s2p (extracted core) | build/gd/gd.md and docs/group_delay.png; at 10 GHz 31.70 / 31.92 / 31.02 / 31.46 ps, at 1 GHz 80.89 / 82.66 / 81.51 / 79.76 ps, ripple over 1-18 GHz 50.40 / 51.75 / 51.84 / 49.96 ps (tt / ss_hot / ss_cold / ff_cold) |

## Issue 7: integration runs

| run | when | commit | what was run | result |
|---|---|---|---|---|
| L1 | 2026-12-22 03:51 to 03:54 | 2c4e7e4 with spice/devra.sp's kit buffers (committed in 552ae36) | `signoff sim signoff/devra.toml trim --corner tt --samples 0 --at vddh=3.3` (extracted core) | code 13, bias_err 0.2302 %, power 26.1231 mW, SENSE over VCC 0.140 V: as CI5 with the logic's outputs through sg13g2_buf_2/_8 on VCC (R17); 4 min 30 s |
| L2 | 2026-12-22 03:55 to 04:00 | as L1 | `signoff sim signoff/devra.toml startup --corner tt -j 2` (extracted core) | every start-up row met at both rails, as CI5: settle 0.30 / 0.16 us, fused 0 0.30 / 0.16, fused 31 0.30 / 0.16, VDDH first 0 / 0, no switch moves |
| L3 | 2026-12-22 03:53 to 03:55 | 552ae36 (working tree) | the logic bench by hand and by `signoff sim signoff/devra.toml logic` around a stand-in Verilog-A file of the bias path alone (not kept), before the model landed | failures 0, x_outputs 0, 70 searches over 32 codes; the first try's operating point failed (design notes), mended by uic |
| L4 | 2026-12-22 04:18 | 30e6764 | the logic bench by hand around model/devra.va as merged (no low clamp) | failures 10 of 70 searches (design notes: the model's SENSE fell to 0 V) |
| L5 | 2026-12-22 04:20 to 04:24 | ef13fe8 (working tree) | `signoff sim signoff/devra.toml model --corner tt --out build/signoff/lead.model` with the low clamp in the model | model_s21 0.0186 dB (model 9.961, transistors 9.9425 dB at 10 GHz), code 13; k_cl 57.23 mA/V2, vt_cl 0.4207 V, m_ratio 3.9344, idac0 1.6547 mA, idac_lsb 68.788 uA, vref_ratio 0.9943 |
| L6 | 2026-12-22 04:25 | ef13fe8 | the logic bench by hand around the model with L5's tt figures as stimulus | failures 0, x_outputs 0, 70 searches over 32 codes, 36 reset samples |
| L7 | 2026-12-22 04:25 | ef13fe8 | as L6 with the image of the logic fault's patched RTL in place of build/rtl/devra_trim.vvp (restored after) | failures 2: targets 31.75 and 33 LSB end at code 0, the model's table gives 31 |
| L8 | 2026-12-22 04:28 to 04:32 | 3544da1 (model.py's bias fit as a function) | `signoff sim signoff/devra.toml model --corner ss_hot --out build/signoff/lead.model_sshot` | model_s21 0.0053 dB, code 18: as M2 |
| FM1 | 2026-12-22 03:56 to 03:59 | 552ae36 with tests/faults/emitter_resistors_doubled.patch applied to a copy | `signoff extract signoff/core.toml core`, then `signoff sim signoff/devra.toml sp --corner ss_hot` in the copy | extraction: 24 rsil, the 20 emitter units w = 0.5 um; trim code 18 (as without the fault), S21 at 1 GHz 6.33 dB (limit 7: the row fails), flatness 0.66, S11 -15.7, S22 -18.7 dB, mu 1.109 |
| FM2 | 2026-12-22 04:33 to 04:37 | b8a06c1 with tests/faults/emitter_resistors_doubled.patch applied to a copy | `signoff sim signoff/devra.toml model --corner ss_hot` in the copy (the faulted core extracted) | the model follows the fault: cell gm 19.7 mS (26.2 without, L8), S21 at 10 GHz model 5.693 / transistors 5.682 dB, error 0.011 dB (the model row passes; the S21 row catches the fault, FM1); model S21 at 1 GHz 6.22 dB; code 18 |
| E1 | 2026-12-22 04:37 | ea634ed | `make eye RUN=E1 EYE_CARDS=build/eye_cards` with the cards of L5 (tt) and L8 (ss_hot) | eye height 17.3 / 41.8 mV at 10 / 25 Gb/s at tt (25 / 55 % of the swing), 16.3 / 36.2 mV at ss_hot; jitter 23.9 / 6.7 ps pp at tt, 25.7 / 7.0 ps at ss_hot; docs/eye.png |
| MS1 | 2026-12-22 04:37 | ea634ed | `python3 model/sweep.py build/signoff/lead.model/spec/model/tt build/model/sweep` (model-sweep's second step on L5's card) | S21 at 10 GHz 10.52 (-40 C, 3.6 V) to 9.51 dB (85 C, 3.0 V) over VDDH 3.0..3.6 V, flatness +-0.25..0.27 dB: as M5 |
| TY1 | 2026-12-22 04:31 to 05:26 | 3544da1 | `make trim-yield RUN=Y1 YIELD_CELLS=build/signoff/lead.model/spec/model/tt/cells.spice` (the cells' netlist of run L5, identical to CI7's), 100 seeds, 4 at a time, beside the whole of CI7 (04:38 to 05:26); its report written again under the name TY1 (Y1 is an earlier run's) by `benches/trim_yield.py ... --run TY1 --report-only` | 97 of 97 samples that ran trim within 4 % (median 0.62 %, worst 1.73 %, seed 8), codes 10..16 (histogram in build/yield/yield.md and docs/trim_yield.png), no TRIM_ERR; untrimmed code 16 current 10.82 mA mean, 3.25 % sigma over process; seeds 65 and 70: no operating point in the bias bench (HBT at zero current, timestep too small), seed 96: the bias bench timed out after 1800 s; the target exits 1 for these three |
| CI7 | 2026-12-22 04:38 to 05:26 | 339f2dd | `.ci/run` on a clean clone, empty HOME, CI=true (with run TY1 beside it throughout) | exit 0; 157 passed (pytest); core SIGNOFF PASS (DRC 0, LVS match, its row, both faults caught); dacref SIGNOFF PASS; devra SIGNOFF PASS: 28 of 28 rows (model_s21 0.019 / 0.005 / 0.025 / 0.027 dB at tt / ss_hot / ss_cold / ff_cold; logic_bench 0, logic_reset 0; flow 0 violations, setup 48.91 ns, hold 0.058 ns, derate 5 %; NF 5.73 dB), both faults caught (225 s); figures in README; CI wall time 2906 s |
| GD2 | 2026-12-22 05:30 | 339f2dd | `make group-delay GD_DIR=<CI7's clone>/build/signoff/devra GD_RUN=GD2` | as GD1 (CI7's Touchstone files equal CI6's in these figures): 31.70 / 31.92 / 31.02 / 31.46 ps at 10 GHz; docs/group_delay.png |
| E2 | 2026-12-22 05:30 | 339f2dd | `make eye RUN=E2 EYE_CARDS=<CI7's clone>/build/signoff/devra/spec/model` | as E1 (the same cards): 17.3 / 41.8 mV at tt, 16.3 / 36.2 mV at ss_hot; docs/eye.png |
| MS2 | 2026-12-22 05:30 | 339f2dd | `python3 model/sweep.py <CI7's clone>/build/signoff/devra/spec/model/tt build/model/sweep` | as MS1 and M5 |
| CI8 | 2026-12-22 05:32 to 06:10 | 1b105bc | `.ci/run` on a clean clone, empty HOME, CI=true, alone on the machine | exit 0; 162 passed (pytest); core, dacref and devra SIGNOFF PASS, all four faults caught; spec/values.csv of all three configurations identical to CI7's; flow 129 s; CI wall time 2267 s |
| DS2 | 2026-12-22 06:14 | 1b105bc | `make datasheet RUN=CI8 DATASHEET_BUILD=<CI8's clone>/build/signoff` with build/ holding TY1, E2, MS2 | docs/datasheet.md and its two plots, the figures of CI8 |
| DS1 | 2026-12-22 05:35 | after 339f2dd (docs/datasheet.py's last text) | `make datasheet RUN=CI7 DATASHEET_BUILD=<CI7's clone>/build/signoff` with build/ holding TY1, E2, MS2 | docs/datasheet.md, docs/datasheet_sparams.png, docs/datasheet_trim.png |

Runs of the review of issue 7's change (after 99c6537, working tree with the mends):

| run | when | commit | what was run | result |
|---|---|---|---|---|
| REV1 | 2026-12-22 06:17 | working tree | `signoff sim signoff/dacref.toml dacref --corner ss_cold` with dacref.py refusing figures after a non-zero exit | every dacref row met as in CI8 (phase margin 89.41 deg, PTAT loop 0.421, start-up 0.00086 %) |
| REV2 | 2026-12-22 06:20 to 06:24 | working tree | `signoff sim signoff/devra.toml sp --corner tt` with sp.transistors_at | every sp figure as CI8's at tt (mu 1.08891, flatness 0.296127 dB) |
| REV3 | 2026-12-22 06:20 to 06:25 | working tree | `signoff sim signoff/devra.toml model --corner ss_hot` through sp.transistors_at | model_s21 0.00528 dB, as CI8 |
| REV4 | 2026-12-22 06:20 to 06:23 | working tree | `signoff sim signoff/devra.toml flow` with the hold-slack cross-check | the four flow rows as CI8 (0, 48.905, 0.058 ns, 5 %) |
| MS3 | 2026-12-22 06:19 | working tree | `python3 model/sweep.py <CI8's clone>/build/signoff/devra/spec/model/tt build/model/sweep MS3` (the sweep deck through at_code.inc and runner's error check) | every figure as MS2 |
| E3 | 2026-12-22 06:20 | working tree | `make eye RUN=E3 EYE_CARDS=<CI8's clone>/build/signoff/devra/spec/model` | every figure as E2 (CI8's cards equal CI7's) |
| DS3 | 2026-12-22 06:27 | 35401b7 | `make datasheet RUN=CI8 DATASHEET_BUILD=<CI8's clone>/build/signoff` with build/ holding TY1, E3, MS3 | docs/datasheet.md again, the review's mends to the generator; every row figure as DS2 |
| CI9 | 2026-12-22 06:25 to 07:02 | e87716d | `.ci/run` on a clean clone, empty HOME, CI=true, after the review's mends | exit 0; 163 passed (pytest); core, dacref and devra SIGNOFF PASS, all four faults caught; spec/values.csv of all three configurations identical to CI8's; CI wall time 2200 s |

## Bench times at tt (run T1)

| bench | kind | one run at tt | what it holds |
|---|---|---|---|
| trim | plain deck, bias view, SAR through d_cosim | 36.6 s | 9 us transient, 140 MOS (dac5 with its six lshv 109, comparator 27, sense 4), 8 HBT, the logic |
| sp | command: trim, then .sp on the RF view | 40.2 s | a trim and 600 frequency points |
| startup | command: live operating point, then the VDDH ramp | 20.5 s | 12 us transient |
| noise | command: rppd noise check, trim, then .noise | 45.8 s | a trim and 5 noise points |

A whole `signoff run` (run W1) took 253 s of spec checks on 8 cores: 40 trim
runs (4 corners x 2 rails + 4 x 8 samples), 8 start-up runs, 4 sp runs and one
noise run.

## Bench times on the extracted core (issue 6)

One run at tt, alone on the machine unless said: trim 167 s on the extracted
core against 72 s on the schematic (runs I3, I4, 7 us transient since then);
sp 173 s with its own trim (run I6, four corners side by side); startup, four
cases and three operating points, about 110 s a run (run I9, two runs side
by side). CI5 took 1980 s in all: `signoff run signoff/devra.toml` 1660 s of
spec checks for 41 trim, 8 start-up, 4 sp, 1 noise, 36 sense and 4 rail runs on
8 cores, signoff/core.toml about 3.5 min with its two faults, dacref.toml
about 40 s.

## The trim logic's flow

| run | date (UTC) | commit | command | what it gave |
|---|---|---|---|---|
| FL0 | 2026-12-22 04:00 | 2c4e7e4 (working tree: flow/ first cut, HOLD_SLACK_MARGIN 0.2) | `make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow NUM_CORES=2` | exit 0 in 131 s; route violations 0; setup slack 48.26 ns, hold 0.20 ns; 53 hold buffers after the tree, 262 cells, 3,959 um2 in a 4,164 um2 core |
| FL1 | 2026-12-22 04:26 | aa6d074 | `signoff sim signoff/devra.toml flow --corner tt --out build/signoff/flow.flow` | the four flow rows met: route_violations 0, setup_slack_ns 48.905, hold_slack_ns 0.058, derate_pct 5; 213 cells, 3,159 um2, core 4,164 um2; power 23.9 uW typical, 19.1 slow, 29.0 fast; flow 100 s, 102 s in all |
| FL2 | 2026-12-22 04:28 | aa6d074, on FL1's build/flow | `make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow NUM_CORES=2 drc` | 15 items of the kit's minimal KLayout deck, all global density rules (Metal1 to Metal5, Activ, GatPoly, TopMetal1 and 2) |
| FL3 | 2026-12-22 04:30 | aa6d074, scratch WORK_HOME (removed) | as FL2 with `USE_FILL=1 all drc` into build/flow_fill | 13 items: the TopMetal density items gone, Metal1 to Metal5, Activ and GatPoly density stay |

## The drawn core's procedures and the replica without RS

| run | date (UTC) | commit | command | what it gave |
|---|---|---|---|---|
| LA0 | 2026-12-22 15:50 | f74d272 | `make -j2 all` (before the change; its build/layout/core.gds and build/extracted/core.spice kept aside as the reference) | the extracted core: 684 devices (X lines), 588 capacitors, 117 nets |
| LA1 | 2026-12-22 16:02 | f74d272 (working tree: layout/core.tcl in procedures) | `make layout`; `signoff extract signoff/core.toml core`; `signoff run signoff/core.toml --only drc,lvs` | build/extracted/core.spice byte for byte the same as LA0's (so the same 684 devices with every parameter, 588 capacitors, 117 nets); the GDS the same as LA0's byte for byte but for its date stamps; DRC 0, LVS match (153 devices, 81 nets each side); core.area_um2 76807 |
| LA2 | 2026-12-22 16:01 | f74d272 (working tree as LA1) | `duplicates --repo layout` at --min-lines 6, 3 and 2, before and after | before: none at 6; at 3, core.tcl:830-835 ~ 837-843 (MS2 and MS3, +6 more runs). After: none at 6, 5 and 4; at 3 only the device declarations (`set MI1C [mos ...]` ~ `set MFC [mos ...]`, +5 more runs) |
| LA3 | 2026-12-22 16:03 | f74d272 (working tree as LA1), a scratch copy | `git apply` tests/faults/core_missing_emitter_via.patch (made again against the procedures), `make -B build/layout/core.gds`, `signoff run signoff/core.toml --only lvs` | LVS fails: 82 nets in the layout, 81 in the schematic, port vss lacks 1 rsil end |
| LB1 | 2026-12-22 16:04 | ddad89b (working tree: RS removed from xschem/replica.sch and layout/core.tcl) | `make layout`; `signoff extract signoff/core.toml core`; `signoff run signoff/core.toml --only drc,lvs` | DRC 0; LVS match, 152 devices and 80 nets each side; outline 839.42 x 91.5 um, core.area_um2 76807 (as before); extracted core 683 devices, 583 capacitors, 115 nets, 2438 fF of wiring, vbias 121 fF; the GDS differs from LA0's only at RS and its ring (x 357 to 367) and the dropped idac label |
| LB2 | 2026-12-22 16:05 | a scratch copy of the working tree as LB1, benches/core_mirror.sp's six v(xcore.idac) read as v(vbc) | `signoff sim signoff/core.toml core_mirror --corner C --out build/signoff/layout.core_mirror[.C]`, C = tt, ss_hot, ss_cold, ff_cold | ratio 4.01222, 3.85221, 3.95931, 4.1609 (row 3.61 to 4.23: met); ratio_full 3.99214, 3.81549, 3.93987, 4.15522; iout_ma 2.759, 2.574, 2.423, 2.959; ic_ma 11.070, 9.916, 9.595, 12.312; irs_ma 0.0163, 0.0362, 0.0129, 0.0052 |
| LB3 | 2026-12-22 16:06 | as LB2 | as LB2 with `--schematic` | ratio 4.01222, 3.85217, 3.95928, 4.16087 |
| LB4 | 2026-12-22 16:07 to 16:10 | as LB2, tests/faults/replica_emitter_unit_short.patch applied, built with its build command | `signoff sim signoff/core.toml core_mirror --corner C` at the four corners | 3.76329 tt, 3.60828 ss_hot (missed: at least 3.61), 3.73632 ss_cold, 3.91136 ff_cold; the extracted replica's four units l = 3.5 um |
| LB5 | 2026-12-22 16:07 to 16:10 | as LB2 (with `make rtl`), and a copy of it with tests/faults/emitter_resistors_doubled.patch applied and built | `signoff sim signoff/devra.toml sp --corner ss_hot --out build/signoff/layout.sp_noRS` (and `layout.sp_fault` in the copy), side by side | without the fault: code 16, s21_1g 8.7586 dB, flatness 0.95634, flatness_20g 0.99996 (at most 1), s11 -15.559, s22 -17.249, mu 1.1093 (CI8 with RS: 8.77, 0.96, 0.9996, -15.6, -17.2, 1.109 at code 18); with the fault: s21_1g 6.2925 dB, missed (at least 7); 20 emitter units 0.5 um wide in its extracted core |
| LB6 | 2026-12-22 16:10 to 16:11 | as LB2 with the final schematics and fault patches | `signoff run signoff/core.toml` | SIGNOFF PASS in 44 s: lock, pex, LVS (235 devices and 18 ports match), DRC, spec (core_mirror 3.8522 to 4.1609), faults: layout_missing_emitter_via caught by LVS (81 nets against 80, port vss lacks 1 rsil end), circuit_replica_emitter_short caught by core_mirror at ss_hot (3.60828) |
| LB7 | 2026-12-22 16:12 | working tree as LB6 (benches unchanged) | `make -j2 all`; `signoff run signoff/core.toml` | make exit 0 (synth views equal the committed ones); SIGNOFF FAIL: lock, pex, LVS, DRC pass; spec ERROR, core_mirror gives no value at any corner ("vw equals what?": v(xcore.idac) no longer exists); faults: circuit_replica_emitter_short fails without the fault too |
| LB8 | 2026-12-22 16:17 | a clean copy of the working tree as LB6 | `git apply --check` of the three fault patches; then emitter_resistors_doubled.patch applied and `make -B build/netlist/gaincell.spice build/netlist/replica.spice build/netlist/core.spice build/layout/core.gds` | all three apply, each opening "Deliberate test bug"; the build exits 0 |
| LB9 | 2026-12-22 16:13 | working tree as LB6 | `make layout-png` | docs/core_layout.png redrawn without RS; core_dac.png and core_dacref.png come out 434 and 198 pixels apart from the committed ones with nothing moved in their windows (committed as made) |

## Repairs after the review (benches)

| run | date (UTC) | commit | command | what it gave |
|---|---|---|---|---|
| BF1 | 2026-12-22 15:55 | 61122ca | `signoff sim signoff/devra.toml startup --corner tt --out build/signoff/benchfix.startup` (swf saved and counted) | 153 s, 2 runs side by side; all eight start-up rows met at VDDH 3.0 / 3.6 V: settle 0.30 / 0.16 us, f0 0.30 / 0.16, f31 0.30 / 0.16, vf 0 / 0 us; code_moves 0 in all four cases at both rails, switch_faults_final 0; swf low (on) from the start with VCC first, at VDDH in the vf case until VCC rises (2.999 V at 3.0 us, 0.005 V at 4.1 us); the same figures as CI7's start-up rows |
| BF2 | 2026-12-22 16:01 | 1f5d0e7 | `signoff sim -j 1 signoff/devra.toml sp --corner tt --out build/signoff/benchfix.sp` (code bits and R6 check through runner.run_at_code) | 133 s; code 13, code_used 13 (R6 check passes, 10.023 mA at the operating point), S21 at 1 GHz 10.04 dB, flatness +-0.30 dB, S11 max -16.0 dB, S22 max -17.9 dB, mu min 1.089, group delay 31.7 / 80.9 ps at 10 / 1 GHz: every figure as README's (CI7) to the printed digit |
| BF3 | 2026-12-22 16:01 | 1f5d0e7 | `signoff sim -j 1 signoff/devra.toml noise --corner tt --out build/signoff/benchfix.noise` (beside BF2) | 125 s; code_used 13, NF at 10 GHz 5.73 dB (5.7303), rppd noise ratio 0.9999: as README's 5.73 dB |
| BF4 | 2026-12-22 16:04 | 1f5d0e7 | `signoff sim -j 1 signoff/devra.toml rail --corner tt --out build/signoff/benchfix.rail` (rail.sp through at_code.inc and series step sources) | 34 s; rail_pct 0.42 % (0.42317; 10.808 / 10.832 / 10.854 mA at VDDH 3.0 / 3.3 / 3.6 V): as README's 0.42 % |
| BF5 | 2026-12-22 16:04 | 1f5d0e7 with xschem/dacref.sch as committed in 47c30c7 (self-heating on; its text reworded since), `make all` | `signoff run -j 1 signoff/dacref.toml --out build/signoff/benchfix.dacref` | SIGNOFF PASS, 68 s of spec; tt / ss_hot / ss_cold / ff_cold: rail 0.434 / 0.451 / 0.440 / 0.423 %, phase margin 89.37 / 89.41 / 89.41 / 89.34 deg, PTAT loop gain 0.423 / 0.424 / 0.424 / 0.423, start-up error 0.0006 / 0.0005 / 0.0006 / 0.0007 %; the loop-gain deck converged by dynamic gmin stepping, no pseudo-transient |
| BF6 | 2026-12-22 16:06 | 1f5d0e7 (selft = 0 in dacref.sch, netlisted again for the comparison; the new schematic restored after) | `signoff run -j 1 signoff/dacref.toml --out build/signoff/benchfix.dacref_selft0` | SIGNOFF PASS; rail 0.434 / 0.451 / 0.440 / 0.423 %, phase margin 89.32 / 89.36 / 89.41 / 89.30 deg, PTAT 0.423 / 0.424 / 0.421 / 0.423, start-up error 0.0006 / 0.0005 / 0.0009 / 0.0007 %; DAC at code 16 2.7599 mA at tt against BF5's 2.7585 |
| BF7 | 2026-12-22 16:07 | 47c30c7's schematic | `signoff extract signoff/core.toml core`; `signoff run -j 1 signoff/core.toml --only lvs --out build/signoff/benchfix.core_lvs` | the extracted core's subcircuit the same text as in BF1's and BF4's cells.spice (the xref_ HBTs `npn13g2 nx=1`, the kit's selft = 1); LVS 1 of 1 passed (SIGNOFF PARTIAL, as --only gives) |
| BF8 | 2026-12-22 16:16 | dd7689e | `make check-reset` | unpatched logic: x_outputs 0 of 36 samples; tests/slips/reset/trim_en_not_reset.patch: x_outputs 6 of 36 (reset_wrong 5): caught, PASS (the same by hand at fc75ccb's content, 16:05) |
| BF9 | 2026-12-22 16:04 | 1f5d0e7, scratch WORK_HOME build/flow_fill | `make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow_fill NUM_CORES=2 USE_FILL=1 all drc` | 96 s; 13 kit deck items, all density (as FL3); setup / hold slack 48.905 / 0.058 ns, 213 cells, route violations 0, as FL1; density_fill: no Metal1 fill, all fill inside the core area |
| BF10 | 2026-12-22 16:08 | on BF9's 6_final.gds | `PDK=ihp-sg13g2 klayout -n sg13g2 -zz -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/scripts/filler.py -rd output_file=build/flow_kitfill/filled.gds <6_final.gds>` | exit 0; not one shape added on any layer: the kit's macros fill EdgeSeal's holes only |
| BF11 | 2026-12-22 16:16 | dd7689e | `make check-slips` | 228 s; unpatched copy 185 passed; 16 of 16 slips caught, PASS; failed tests per slip: noise_nf_factor_two 6, noise_source_at_t0 3, runner_check_live_one_side 2, runner_error_word 2, runner_figure_sign 2, sp_db_factor_two 1, sp_flat_open_band_edge 4, sp_gd_factor_two 7, sp_gd_min_first_point 2, sp_gd_sign 7, sp_mu_delta_sign 2, sp_s11_worst_last_point 1, sp_s12_s21_swapped 8, startup_settle_first_excursion 6, startup_swf_left_out 3, startup_vf_rail_rule 2 (their names in the run's output); the same at fc75ccb, 16:09 |
| BF12 | 2026-12-22 16:08 | 0f9e833 (USE_FILL = 1) | `signoff sim signoff/devra.toml flow --out build/signoff/benchfix.flow` | 72 s; the four flow rows met: route violations 0, setup 48.905 ns, hold 0.058 ns, derate 5 %; every FL1 figure again (213 cells, 3,158.9 um2, core 4,164.1 um2, power 23.9 / 19.1 / 29.0 uW typical / slow / fast) |
| BF13 | 2026-12-22 16:16 | dd7689e, on BF12's build/flow | `make flow-drc` | 13 kit deck items, every one a density rule (AFil.g/g1, AFil.g2/g3, GFil.g, M1..M5.j/k, M1..M5Fil.h/k), TopMetal items met; densities Activ 14.9, GatPoly 7.0, Metal1..5 16.3 / 5.9 / 6.7 / 15.5 / 18.7, TopMetal1 / 2 34.4 / 34.6 % (docs/flow.md); the same deck by hand at 16:11 gave the same |
| BF14 | 2026-12-22 16:11 | on BF12's 6_final.gds | as BF10, into build/flow_kitfill | not one shape added (densities as BF13) |

## The eye on transistors and the model's eye

Runs of `make eye-tr`, the model bench with its eye figures, and `make eye`
again. Each ran beside other simulations on the same 8 cores; the
times are wall times of one ngspice thread.

| run | date (UTC) | commit | command | what it gave |
|---|---|---|---|---|
| EM0 | 2026-12-22 15:52 to 15:54 | f74d272 (before the eye was added) | `signoff sim signoff/devra.toml model --corner tt --out build/signoff/eye.model0` | model_s21 0.0186 dB, code 13 (as L5); 149 s wall: the model bench's time without the eye |
| ET1 | 2026-12-22 16:00 to 16:23 | 65249d5 (the report written again from the same run folder by d4ddc22's eye_tr.py, the times below the table) | `make eye-tr RUN=ET1 EYE_TR_CORNERS=tt` (tt only; on the present lines) | code 13, live current 10.023 mA at the operating point; 10 Gb/s: eye 17.5 mV, 24 % of a 72.8 mV swing, jitter 23.1 ps pp, delay 27.5 ps; 25 Gb/s: 43.8 mV, 58 % of 75.8 mV, 6.4 ps pp, 31.0 ps; times: the trim 111 s, the 10 Gb/s transient 921 s (50,869 time points), 25 Gb/s 315 s, the bench 1347 s in all; build/eye_tr/eye_tr.md, docs/eye_tr.png (two eyes: ss_hot not run) |
| EM1 | 2026-12-22 16:00 to 16:03 | f78ad55 | `signoff sim signoff/devra.toml model --corner tt --out build/signoff/eye.model` | eye10_pct 25.41, eye10_mv 17.31, eye25_pct 57.02; every other figure as EM0; 169 s wall beside ET1, of which the two eye runs took 1.0 s (the eye folders' file times, 16:03:26.08 to 16:03:27.07) |
| EM2 | 2026-12-22 16:04 to 16:07 | 8514144 | `signoff sim signoff/devra.toml model --corner ss_hot --out build/signoff/eye.model_sshot` | eye10_pct 27.64, eye10_mv 16.27, eye25_pct 58.75; model_s21 0.00528 dB, code 18 (as L8); 150 s wall |
| E4 | 2026-12-22 16:09 | 8514144 | `make eye RUN=E4 EYE_CARDS=build/eye_cards` (links to the tt folder of EM1 and the ss_hot folder of EM2) | tt 17.3 / 43.3 mV at 10 / 25 Gb/s (25 / 57 % of the swing), ss_hot 16.3 / 37.6 mV (28 / 59 %); jitter 23.9 / 6.4 ps at tt, 25.7 / 6.6 at ss_hot: the model bench's own figures of EM1 and EM2; against E3 the 25 Gb/s eyes opened by 1.5 and 1.4 mV (the source's start at the pattern's mean, design notes); docs/eye.png |

## Issue 11: the lines, the low corner and the replica without RS

| run | when (UTC) | commit | what was run | result |
|---|---|---|---|---|
| SP0 | 2026-12-22 15:47 to 16:05 | f74d272 | `signoff sim signoff/devra.toml sp --corner X --out build/signoff/lead.sp0.X`, X = tt, ss_hot, ff_cold, ss_cold (the last on the working tree's new lines) | the landed design at tt, ss_hot, ff_cold as CI9 (codes 13, 18, 9); their run folders are RC1's starting decks |
| RC1 | 2026-12-22 15:55 to 16:12 | working tree of d54f4f1 | scratch (build/scratch/rc.py, not committed): SP0's sp deck at its trimmed code, rerun with lines from synth.design() (the Miller count mended, the off-die parts, C_VB 2.2 nF) and RS shorted in the extracted netlist by text (the layout change not yet landed), a 10 kHz to 0.1 GHz sweep added; f_cG 46..51 GHz, q 1.1..1.25, L_TB 200..400 pH, ss_hot first, then ff_cold, tt, ss_cold; one case with C_VB 1 nF | f_cG 48, q 1.2, L_TB 200 pH: ss_hot +-1.08 dB (to 20 GHz +-1.11); f_cG 47, q 1.15, L_TB 300 pH: ss_hot +-0.97 / 0.98 dB, ff_cold mu 1.087, S11 -11.9 dB, tt +-0.35, ss_cold +-0.84, f_low 0.63 to 0.71 MHz, group delay 2..18 GHz +-1.9 to 2.9 ps, S11 from 10 MHz -16 to -18 dB (1 nF: -14 dB, S21 +0.8 dB at 3 MHz); L_TB 400 pH: ff_cold mu 1.03, S11 -9.9 dB |
| L9 | 2026-12-22 16:03 to 16:12 | working tree of d54f4f1 | scratch (build/scratch/tr, not committed): SP0's tt trim deck on the new bias view, RS shorted in the extracted netlist; (a) RF ports with 50 ohm, (b) RFIN open, (c) both open | (a) code 16, 11.09 mA after trim; (b) code 8, 8.83 mA; (c) code 12, 9.95 mA (0.5 %), SENSE 0.139 V above VCC; the cells settle near 2.0 us (1.0 to 1.5 us before) |
| L10 | 2026-12-22 16:26 to 16:30 | 5b32597 (RS removed, C_VB 2.2 nF) | `signoff sim signoff/devra.toml sp -j 4` | every sp row met at the four corners: flatness +-0.96 at ss_hot, to 20 GHz +-0.965, mu 1.087 at ff_cold, f_low 0.60..0.68 MHz |
| L11 | 2026-12-22 16:26 to 16:31 | as L10 | `signoff sim signoff/devra.toml startup --corner tt` | startup_fused0 missed: settle_f0_us 999 (the current still rising at the bench's end, 5 us: 6.0 against 6.57 mA live); the other start-up rows met (settle 2.85 / 2.74 us) |
| L12 | 2026-12-22 16:26 to 16:31 | as L10 | `signoff sim signoff/devra.toml model --corner tt` | model_s21 0.019 dB; r_vbias 32.2 ohm from the bias bench; f_low model 0.59, transistors 0.63 MHz |
| L13 | 2026-12-22 16:31 to 16:34 | a1c5dbf (C_VB 1 nF) | `signoff sim signoff/devra.toml sp -j 4` | every sp row met: S21 at 1 GHz 9.16..12.29 dB, flatness +-0.34..0.96 (to 20 GHz 0.965 at ss_hot), S11 -11.9 dB (ff_cold), S22 -15.7 dB, mu 1.087 (ff_cold), f_low 0.58..0.67 MHz, flatness 10 MHz..18 GHz +-0.39..1.13 dB, S11 below the band -13.96 dB, S22 -19.7 dB, group delay +-1.96..2.67 ps |
| L14 | 2026-12-22 16:31 to 16:36 | as L13 | `signoff sim signoff/devra.toml startup --corner tt -j 2` | every start-up row met at 3.0 and 3.6 V: settle 2.55 / 2.41 us, fused 0 3.24 / 3.11, fused 31 2.28 / 2.14, VDDH first 2.00 / 1.995 us; no switch moves |
| L15 | 2026-12-22 16:31 to 16:35 | as L13 | `signoff sim signoff/devra.toml trim --corner tt --samples 0 -j 2` | code 12 at 3.0, 3.3 and 3.6 V; bias after trim 0.30..0.73 %; power 26.02 mW; SENSE 0.1396 V above VCC |
| ET2 | 2026-12-22 16:35 to 16:51 | 635c6e7 (the circuit as it lands) | `signoff sim benches/eye/eye_tr.toml eye_tr --corner X --out build/signoff/eye_tr/X`, X = tt and ss_hot side by side (what `make eye-tr` runs one after the other), then `python3 benches/eye/eye_tr.py --report --runs build/signoff/eye_tr --corners tt ss_hot --run ET2` | the PRBS7 eye on the transistors (extracted core, RF view): tt code 12, 80.6 mV of 83.4 (97 %) at 10 Gb/s, 81.5 of 84.3 mV (97 %) at 25 Gb/s, jitter 1.7 / 0.8 ps pp; ss_hot code 16, 68.2 of 71.2 mV (96 %) and 61.1 of 67.3 mV (91 %), 1.7 / 1.3 ps; 15 minutes a corner; docs/eye_tr.png |
| L16 | 2026-12-22 16:35 to 17:00 | 635c6e7 | `signoff run signoff/devra.toml -j 6 --out build/signoff/lead.full` (beside ET2) | spec 1210 s, faults 221 s (both caught); every row met but bias_rail: 3.36 to 11.8 % (the rail bench's first hold read the cells while vbias and RFIN's capacitor still charged from 50 ohm); model_s21 0.003..0.028 dB, model eye10 96.3..97.5 %, f_low of the model within 3.5..9.4 % of the transistors', r_vbias 25..39 ohm; NF 5.45 dB; start-up 2.2..3.6 us; bias after trim 1.17 % worst, mismatch 1.68 % worst |
| L17 | 2026-12-22 16:58 to 17:01 | working tree of 21d1031 (rail.sp: RF open, the first hold 0.5 us longer) | `signoff sim signoff/devra.toml rail -j 4` | bias_rail 0.425 to 0.437 % at the four corners |
| R4b | 2026-12-22 16:51 to 16:57 | 21d1031 | `make trim-r4` | tt, VDDH 3.3 V, RS removed, vbias's 1 nF board capacitor: code 12 with SETTLE_CYCLES = 4 (done at 5.85 us) and 12 with 16 (done at 13.05 us): PASS |
| CS2 | 2026-12-22 16:51 to 16:56 | 21d1031 | `make check-slips` | 18 of 18 planted slips caught (the two new low-end slips by tests/test_sp.py), PASS |
| E5 | 2026-12-22 17:01 | working tree of 21d1031 | `make eye RUN=E5 EYE_CARDS=build/signoff/lead.full/spec/model` (L16's model cards) | the model's eye: tt 81.1 mV of 83.5 (97 %) at 10 Gb/s, 81.2 of 83.4 (97 %) at 25 Gb/s; ss_hot 67.5 of 70.1 (96 %), 62.2 of 67.2 (93 %); against the transistors (ET2): within 1.1 mV; docs/eye.png |
| CI10 | 2026-12-22 17:01 to 17:20 | 00db4d2 | `.ci/run` on a clean clone (/work/ci10), empty HOME, CI=true, alone on the machine | exit 0; 211 passed (pytest); core SIGNOFF PASS (DRC 0, LVS match, core_mirror 4.01 / 3.85 / 3.96 / 4.16, both faults caught: the replica fault at 3.61 at ss_hot and 3.74 at ss_cold); dacref SIGNOFF PASS; devra SIGNOFF PASS, 34 of 34 rows, both faults caught (emitter resistors doubled: S21 at 1 GHz 6.69 dB at ss_hot); figures in README; stage times: install 2 s, build 49 s, tests 13 s, the three sign-off runs side by side 1071 s (devra spec 930 s, faults 141 s; core 70 s; dacref 32 s); CI wall time 1135 s |
| MS4 | 2026-12-22 17:23 | 00db4d2 | `python3 model/sweep.py <CI10's clone>/build/signoff/devra/spec/model/tt build/model/sweep MS4` | the model at tt's code 12 over VDDH 3.0/3.3/3.6 V and -40/27/85 C: S21 at 10 GHz 10.74 to 9.76 dB, flatness +-0.26 to 0.32 dB, cells 9.68 to 10.15 mA |
| TY2 | 2026-12-22 17:23 to 17:55 | 00db4d2 | `python3 benches/trim_yield.py --cells <CI10's clone>/build/signoff/devra/spec/model/tt/cells.spice --samples 100 --jobs 6 --run TY2` (what `make trim-yield` runs, 6 at a time) | 92 of 92 samples that ran trim within 4 % (median 0.73 %, worst 1.56 %, seed 96), codes 10..15, no TRIM_ERR; untrimmed code 16 current 11.05 mA mean, 3.27 % sigma; 8 samples (seeds 19, 31, 57, 69, 84, 91, 93, 100) had no operating point in the bias bench's 85 C point (a gain-cell HBT's self-heating, timestep too small): the target exits 1 for them (TY1 on the design before issue 11: 3 such samples); docs/trim_yield.png |
| GD3 | 2026-12-22 17:57 | 00db4d2 | `make group-delay GD_DIR=<CI10's clone>/build/signoff/devra GD_RUN=GD3` | at 10 GHz 33.2 / 33.2 / 32.1 / 33.2 ps, variation 2..18 GHz +-1.96 / 2.42 / 2.57 / 2.67 ps (tt / ss_hot / ss_cold / ff_cold); docs/group_delay.png |
| DS4 | 2026-12-22 17:56 | 00db4d2 (docs/datasheet.py as committed) | `make datasheet RUN=CI10 DATASHEET_BUILD=<CI10's clone>/build/signoff` with build/ holding E5, ET2, MS4, TY2 | docs/datasheet.md and its plots from CI10's reports |

Runs of the review of issue 11's change (`git diff f74d272`, after CI10; only docs, fault-patch texts, synth.py's help text, benches/eye/eye_tr.py and tests/catch.py changed since CI10):

| run | when (UTC) | commit | what was run | result |
|---|---|---|---|---|
| CR3 | 2026-12-22 17:59 to 18:03 | working tree of 78896fc (catch.py with patches_in(), committed in 1da3e8d) | `make check-reset` | x_outputs 6 of 36 samples with trim_en's reset removed, 0 unpatched: PASS |
| CS3 | 2026-12-22 17:59 to 18:04 | as CR3 | `make check-slips` | 18 of 18 caught, but while it ran synth.py's command-line defaults were briefly changed (47e9, 1.15) and one copy's test_synth failed with them: not counted; rerun as CS4 |
| CS4 | 2026-12-22 18:07 to 18:12 | working tree of 7186811 (the mends of 1da3e8d in the tree, not yet committed) | `make check-slips` | 18 of 18 planted slips caught, each by tests of its own module: PASS |
| ET3 | 2026-12-22 17:59 to 18:14 | as CR3 (eye_tr.py through runner.check_at_code) | `signoff sim benches/eye/eye_tr.toml eye_tr --corner tt --out build/signoff/eye_tr3/tt` | every figure as ET2's at tt (code 12, 80.59 mV, 96.58 % at 10 Gb/s; 96.64 % at 25 Gb/s) |

Runs of issue 15's trim logic (decision by release, bias-good hold-off, deferred START; rtl/devra_trim.sv at its defaults SETTLE_CYCLES 16, MEAS_CYCLES 2, HOLDOFF_CYCLES 30):

| run | when (UTC) | commit | what was run | result |
|---|---|---|---|---|
| LG1 | 2026-12-22 21:51 | 9ecad90 | `python3 -m pytest -q tests/test_rtl.py` | 10 passed (27 s): the unit bench at (SETTLE, MEAS, HOLDOFF) = (16, 2, 30), (4, 1, 5), (1, 1, 1), (4, 4, 12), 148 searches each, failures 0, x_outputs 0; START edge to DONE 117 clocks at the defaults, bias_ok's rise to DONE with a START waiting 147, RST_N's release to DONE with START held through reset 149, a START in a search: both searches 232; cosim smoke: START to DONE 11.65 us, bias_ok to DONE 14.65 us (43.45 us with the settle64 image, the same codes) |
| LG2 | 2026-12-22 21:51 to 21:52 | 9ecad90 | `signoff sim signoff/devra.toml logic --corner tt` | failures 0 (open ports 0, the board's 50 ohm source and load 0), x_outputs 0, 1504 checks, 148 searches (74 with each port set-up), 32 codes; START to DONE 116.5 clocks from a START 50 ns before a clock edge (117 edges), bias_ok's rise to DONE 146.5; 60 s |
| LG3 | 2026-12-22 21:52 to 21:54 | 9ecad90 with tests/faults/logic_half_step_wraps.patch, in a copy | the same | failures 4: targets 31.75 and 33.0 end at code 0 (the table's 31), with the ports open and with the board's parts: caught |
| LG4 | 2026-12-22 21:54 | 9ecad90 | `make check-reset` | unpatched x_outputs 0 of 36; tests/slips/reset/hdr_off_not_reset.patch: x_outputs 6 of 36 (reset_wrong 5): caught, PASS |
| LG5 | 2026-12-22 21:48 to 21:50 | working tree of 9ecad90 (its RTL and flow/) | `signoff sim signoff/devra.toml flow --corner tt` | route violations 0, setup slack 48.686 ns, hold 0.060 ns, derate 5 %; 257 cells, 45 flops, 4,322 um2 in a 5,806 um2 core (die 112.3 x 112.1 um; the 100 x 100 um die gave GPL-0301, 103 % utilisation, in the run before); 33.1 uW at typical; 84 s |
| LG6 | 2026-12-22 21:47 | working tree of 9ecad90 | benches/logic/search.sp by hand (the trim yield's deck) with the logic bench's model card and signoff's tt header | code 13, TRIM_ERR 0, 10.029 mA, DONE at 15.15 us (START at 1.5 us deferred by the hold-off to 3.9 us) |

Runs of issue 15's sense path, bias detector and trim deck (decision by release; benches/trim.sp with rsrc, rload, vf and tvddh; the extracted core; `--out` folders under build/, not kept):

| run | when (UTC) | commit | what was run | result |
|---|---|---|---|---|
| RL1 | 2026-12-22 21:41 to 21:50 | b806a7e with scratch decks (not kept) | devra_analog with the code, the header's gate and cmp_clk from sources, tt, codes 16, 8, 12, 14, 13, 12.5, 11.5, 13.5, 11 in turn, each 1.6 us with the header on, then 200 ns open and the compare; ports open and both at 50 ohm; the comparator against VCC directly | every decision right with the ports open (SENSE +54 mV at 44 uA too little, the cells' 1.2 kohm stopping it); with both ports loaded code 12 read +1.5 mV and decided wrong (the StrongARM's kickback on SENSE, about 3 mV); 50 uA still flowed in RFOUT's load 1.6 us after a window at code 8 (the choke, Cout and the load ringing out its charge) |
| RL2 | 2026-12-22 21:52 to 21:58 | as RL1 | RL1's loaded deck with a matched 2 kohm / 0.5 pF pair on both comparator inputs, 17 steps including jumps from codes 0 and 31, 1.6 us settles | every decision right but code 12 after code 0 (3.4 mA of imbalance before it): -1.9 mV |
| RL3 | 2026-12-22 21:52 to 22:00 | as RL1 | RL2 with 2.4 us settles | every decision right; code 12 read +4.9 mV after codes 0, 8, 16 and 31 alike |
| TB1 | 2026-12-22 21:40 to 21:44 | working tree of b806a7e with the logic then in progress, at SETTLE_CYCLES 20 | `signoff sim signoff/devra.toml trim --corner tt --samples 0 --at vddh=3.3` with the ports open, and with `--at rsrc=50 --at rload=50` | code 12 both ways: 0.50 % open, 0.49 % loaded (the review's run: code 8, -11.8 % loaded); the 27 C post's reads then failed (a plain deck's post has no header file: mended, it takes the header from the run's deck) |
| TB2 | 2026-12-22 21:58 to 22:25 | working tree of 1472e4d (the merged logic, SETTLE_CYCLES 16), dacref as before | `signoff sim signoff/devra.toml trim --samples 0 --at vddh=3.0,3.6 --at rsrc=50 --at rload=50 -j 4` (every trim row's own conditions with both ports loaded) | both ports loaded: tt 0.71 / 0.33 %, ss_hot 0.87 / 0.43 %, ss_cold 0.71 / 1.23 %, ff_cold 0.67 / 1.10 % (VDDH 3.0 / 3.6 V), codes 12, 16, 18 / 17, 9: the open ports' codes of CI10; VDDH 10.3 us late and from 1.5 us at ss_cold: the same codes, bias_ok 0.9 us after VDDH's ramp begins, the first window 4.8 us after bias_ok; the 27 C reads (dacref before R29): tt -2.84 / -3.25 % at -40 C, +0.99 / +1.43 % at 85 C; ss and ff trimmed at 27 C: 1.25 to 2.66 %; VDDH first (vf = 1) gave no figure (a `let` divided by v(vcc), 0 V then: mended) |
| TB3 | 2026-12-22 22:12 to 22:35 | working tree as TB2 | the same with `--at rsrc=50 --at rload=1e9 --at vf=0 --at tvddh=0 -j 3` (RFIN's source alone) | tt 0.71 / 0.29 %, ss_hot 0.87 / 0.43 %, ss_cold 0.72 / 1.23 %, ff_cold 0.67 / 1.10 %: the open ports' codes; worst ss_cold |
| TB4 | 2026-12-22 22:12 to 22:35 | as TB3 | the same with `--at rsrc=1e9 --at rload=50` (RFOUT's load alone) | tt 0.73 / 0.30 %, ss_hot 0.89 / 0.45 %, ss_cold 0.73 / 1.25 %, ff_cold 0.68 / 1.11 %: the open ports' codes; worst ss_cold |
| RT1 | 2026-12-22 22:15 to 22:36 | TB2's tt run deck (both ports, VDDH 3.6 V) by hand | ngspice with `rusage all`: as run; with 5 ns clock edges; with reltol 1e-3; with trtol 15 | 37,196 iterations and 9,854 time points as run, the same with 5 ns edges or trtol 15; 26,003 and 7,442 with reltol 1e-3, code 12 and 0.32584 % against 0.32583 %: the trim deck takes reltol 1e-3 |
| TB6 | 2026-12-22 22:36 to 22:42 | working tree with the trim deck at reltol 1e-3 | `signoff sim signoff/devra.toml trim --corner ss_cold --samples 0 --at rsrc=1e9 --at rload=1e9 --at vddh=3.0,3.6 --at vf=1 --at tvddh=0 -j 2` | VDDH first, VCC closing at 3 us: code 18 / 17, 0.73 / 1.25 %, bias_ok at 4.1 us, the first window at 9.55 us |
| TB5 | 2026-12-22 22:36 to 22:45 | as TB6 | `signoff sim signoff/devra.toml trim --corner ss_cold --samples 8 --at rsrc=50 --at rload=50 --at vddh=3.0 --at vf=0 --at tvddh=0 -j 3`: R27's 8 mismatch samples with both ports loaded at the corner worst for them (outside CI: CI's count is over its aim) | 0.13 to 0.95 % (limit 4 %), codes 16 to 20, TRIM_ERR low in every sample; nominal 0.71 %, code 18 (CI10 with the ports open: 0.15 to 0.97 %, codes 16 to 20) |
| MB1 | 2026-12-22 22:41 to 22:48 | a321fc3 | `signoff sim signoff/devra.toml model --corner tt --samples 0` (the model without vref_ratio, the trim of the new deck) | model_s21 0.019 dB, model eye 97.19 % |
| RR1 | 2026-12-22 23:12 to 23:18 | 1b543a1 (R29's dacref merged) | `signoff sim signoff/devra.toml trim --corner tt --samples 0 --at vddh=3.3 --at rsrc=1e9 --at rload=1e9 --at vf=0 --at tvddh=0`, and `--corner ss_hot,ff_cold --at temp=27` with the same case | tt code 12, 0.033 %; the code read at -40 C 0.25 %, at 85 C 0.12 % (before R29: 2.84 to 3.25 % at -40 C, TB2); ss (ss_hot's rails, trimmed at 27 C) and ff (ff_cold's) at -40 and 85 C: 0.31 to 1.24 % |
| R4c | 2026-12-22 23:43 to 23:52 | 6ef9109 | `make trim-r4` (the board's source and load on the ports) | tt, VDDH 3.3 V: code 12 with SETTLE_CYCLES = 16 (done at 15.35 us) and 12 with 64 (done at 44.15 us): PASS |
| CS5 | 2026-12-22 23:52 to 2026-12-23 00:01 | working tree of 6ef9109 (docs only beyond it) | `make check-slips` | 18 of 18 planted slips caught (the group-delay slip by both the 2-18 and the new 1-18 GHz test): PASS |
| RT2 | 2026-12-23 00:21 to 00:25 | R4c's base deck (tt, the board's ports, VDDH 3.3 V) by hand, beside CI11 | `rusage all`; TRIM_CLK a full-swing 10 MHz sine (edges at VCC/2 at 50 ns + k x 100 ns) in place of the pulse | 16,238 iterations and 3,781 time points against 26,003 and 7,442 with the pulse (RT1 at reltol 1e-3): 80 s of CPU; code 12, 0.0108 % (as R4c), DONE at 15.3517 us against 15.3524 |
| SU2 | 2026-12-23 00:27 to 00:31 | working tree of 5b6a6ef with the sine TRIM_CLK in trim.sp, startup.sp, tempread.sp | `signoff sim signoff/devra.toml startup --corner tt --samples 0 -j 2` | every start-up row as with the pulse: settle 2.41 / 2.55 us, fused 0 3.09 / 3.23 us, fused 31 2.13 / 2.27 us, VDDH first 1.99 us, no code moves |
| CI11 | 2026-12-23 00:03 to 00:40 | 5b6a6ef | `.ci/run` on a clean clone (/work/ci11), empty HOME, CI=true, beside RT2, SU2 and a trim yield run of 2 ngspice at a time | exit 1: 222 passed (pytest); core SIGNOFF PASS (167 s), dacref SIGNOFF PASS (35 s); devra SIGNOFF FAIL: 45 of 46 spec items passed, sense_clamp_mismatch refused (every sample the same, design notes); both faults caught (123 s); devra 2116 s, CI wall time 2197 s; no create_tmpdir message in the build |
| SN1 | 2026-12-23 00:43 | working tree of 5b6a6ef with benches/sense.sp reading 10 mV either side of the threshold | `signoff sim signoff/devra.toml sense --corner tt,ss_hot,ff_cold` (with the 8 samples) | 0.000045 to 0.000192 % of IREF nominal, 0.000043 to 0.000197 % over the samples, sigma 1.4e-6 to 2.9e-6 % |
| CI12 | 2026-12-23 00:45 to 01:11 | d0284a7 | `.ci/run` on a clean clone (/work/ci12), empty HOME, CI=true, beside a trim yield run of 2 ngspice at a time | exit 0: 222 passed (pytest); core SIGNOFF PASS (DRC 0, LVS match, mirror 4.01 / 3.85 / 3.96 / 4.16, both faults caught: the replica fault 3.61 at ss_hot), dacref SIGNOFF PASS, devra SIGNOFF PASS, 46 of 46 rows, both faults caught (emitter resistors doubled: S21 6.71 dB at ss_hot; the half step wrapping: 4 logic failures); figures in README; stage times: install 2 s, build 40 s, tests 26 s, the sign-off runs side by side 1488 s (devra spec 1398 s, faults 89 s; core 153 s; dacref 34 s); CI wall time 1556 s; no create_tmpdir message |
| TF1 | 2026-12-23 01:19 to 01:23 | working tree of the README commit after CI12, with TRIM_ERR read 1 us after DONE instead of at DONE's crossing | `signoff sim signoff/devra.toml trim --corner tt --samples 0 --at vddh=3.3 --at rsrc=1e9 --at rload=1e9 --at vf=0 --at tvddh=0 --at tread=1 -j 2` | code 12, 0.033 %, TRIM_ERR 0; the reads 0.25 % at -40 C and 0.12 % at 85 C: as CI12 |
| MB2 | 2026-12-23 01:41 to 01:44 | working tree after TF1 with the trim yield repair's benches/model_bias.sp merged | `signoff sim signoff/devra.toml model --samples 0 -j 4` (every corner) | model_s21 0.003 / 0.019 / 0.023 / 0.028 dB (ss_hot / tt / ss_cold / ff_cold), eye 97.19 % at tt and 96.33 % at ss_hot: CI12's figures |

Runs of R29, the fused code over temperature (issue 15). "b806a7e" is the design before; "ac3e872" the tree with R1 23.2 um and R2 31.3 um (its commit's content; runs before the commit were on that working tree). Each tempread run is `signoff sim signoff/devra.toml tempread --corner C --samples 0 -j 1 --at temp=T` with the code as `--at f4=.. --at f3=.. --at f2=.. --at f1=.. --at f0=..` (tt: the deck's code 12), C = tt, ss_hot (process ss, wcs, VCC 1.08 V, VDDH 3.0 V) or ff_cold (ff, bcs, 1.32 V, 3.6 V), T = -40, 27, 85; each about 50 s.

| run | when (UTC) | commit | what was run | result |
|---|---|---|---|---|
| FT0 | 2026-12-22 21:40 | b806a7e, benches/tempread.sp | FT1's tt 27 C deck by hand to 20 us (build/scratch/long, not kept), the cells averaged over 0.5 us windows | 9.94883 mA at 5..5.5 us, 9.9497 at 6..6.5, 9.94988 from 7 us on: the 5.5..6 us window is within 0.002 % of the end |
| FT1 | 2026-12-22 21:33 to 21:48 | b806a7e | tempread: tt code 12, ss code 17, ff code 8 (the codes of TR1 and CI10) at -40 / 27 / 85 C | tt 9.6968 / 9.9495 / 10.123 mA (-2.54 / +1.74 %); ss 9.8317 / 10.033 / 10.156 (-2.01 / +1.22 %); ff 9.7974 / 10.069 / 10.266 (-2.70 / +1.96 %); settle_pct at most 0.09 % (tt 27 and -40 with the first draft's check window, 4.5..5 us) and 0.03 % after, every code read back |
| TR1 | 2026-12-22 21:31 to 21:44 | b806a7e | `signoff sim signoff/devra.toml trim --corner ss_hot --samples 0 --at temp=27` (both rails, then nominal) and `... --corner ff_cold ... --at temp=27 --at vddh=3.6` | ss at 27 C code 17 (10.034 mA); ff at 27 C code 8 (10.069 mA) |
| DX1 | 2026-12-22 21:50 to 22:00 | b806a7e's netlists | scratch (build/scratch/tc/explore.py, not kept): the schematic core at a fixed code in the lines' bias view, dacref's R1, R2 and PTAT mirror count varied, an operating point at -40, 27 and 85 C each | the former design as FT1 within 0.06 %; I_ref -3.5 / +2.5 %; R1 23.2 / R2 31.3 um: tt -0.28 / -0.15 %, ss +0.23 / -0.62 %, ff -0.41 / +0.04 %; 2 : 10 PTAT units with R2 31.5 um: tt -0.12 / -0.30 %, ss +0.38 / -0.76, ff -0.25 / -0.12 |
| LD1 | 2026-12-22 22:08 | ac3e872 (tree) | `make layout`; `signoff run signoff/core.toml --only drawn -j 2` | DRC 0 errors, LVS match (152 devices, 80 nets each side), area 76,807 um2 |
| DR1 | 2026-12-22 22:10 | ac3e872 without the nodeset | `signoff run signoff/dacref.toml -j 2` | FAIL: dacref_lg had no operating point at ss_hot; the other corners' figures as DR3 |
| DR2 | 2026-12-22 22:14 | nodeset on six nodes | the same | PASS; ss_cold through the transient op (t0_db 48.0 against 64.3) |
| DR3 | 2026-12-22 22:17 | ac3e872 | the same | SIGNOFF PASS: rail 0.426 / 0.441 / 0.433 / 0.417 % (tt / ss_hot / ss_cold / ff_cold), phase margin 89.46 / 89.52 / 89.49 / 89.43 deg, PTAT loop gain 0.424 / 0.425 / 0.425 / 0.423, start-up error at most 0.0007 %; I_ref 281.1 / 258.2 / 253.5 / 307.7 uA; every operating point direct |
| LC0 | 2026-12-22 22:20 | b806a7e | `signoff sim signoff/core.toml core_mirror --corner ff_cold` | ratio 4.1606, ratio_full 4.1548, every operating point direct |
| LC1 | 2026-12-22 22:21 | ac3e872 (tree, before the comment edits) | `signoff run signoff/core.toml -j 2` | SIGNOFF PASS: mirror 4.012 / 3.853 / 3.958 / 4.160, DAC at code 16 2.774 / 2.541 / 2.494 / 3.044 mA; ff_cold's fourth operating point by the transient fallback; both faults caught |
| TR2 | 2026-12-22 22:22 to 22:26 | ac3e872 (tree) | trim at 27 C: tt (`--at vddh=3.3`), ss_hot and ff_cold as TR1 | codes 12 (10.003 mA), 17 (10.093), 8 (10.120) |
| FT2 | 2026-12-22 22:25 to 22:30 | ac3e872 (tree) | tempread at TR2's codes | tt 9.9748 / 10.003 / 9.9884 mA (-0.28 / -0.15 %); ss 10.115 / 10.093 / 10.031 (+0.22 / -0.61 %); ff 10.079 / 10.120 / 10.124 (-0.41 / +0.04 %); settle_pct at most 0.033 %, codes read back |
| TR3 | 2026-12-22 22:29 to 22:33 | ac3e872 (tree) | trim at each corner's own temperature: ss_hot, ss_cold (VDDH 3.0 V), ff_cold (3.6 V) | codes 17 (0.32 %), 17 (1.16 %), 8 (0.79 %) |
| FT3 | 2026-12-22 22:33 to 22:39 | ac3e872 (tree) | tempread at tt, code 12, `--samples 8 -j 2`, at -40 / 27 / 85 C | samples 1..8 against their own 27 C value: -40 C -0.72..+0.08 %, 85 C -0.48..+0.24 % |
| MS5 | 2026-12-22 22:40 | ac3e872 (tree) | `make model-sweep RUN=MS5` | model bench at tt: code 12, tc1 5.5 ppm/K (FT1's tilt was about 340), error 0.019 dB; the sweep: cells 9.960..10.030 mA over VDDH 3.0..3.6 V and -40..85 C, S21 at 10 GHz 10.80 to 9.72 dB, flatness +-0.26 to 0.32 dB (docs/model.md) |
| PT1 | 2026-12-22 22:44 | ac3e872 (tree) | `python3 -m pytest -q tests` | 211 passed |
| LC2 | 2026-12-22 22:46 | ac3e872 | `make layout`; `signoff run signoff/core.toml -j 2` (after the comment edits and the fault patches' context line) | SIGNOFF PASS, figures as LC1; DRC 0, LVS match; replica fault 3.762 / 3.610 / 3.733 / 3.908 (caught at ss_hot and ss_cold), missing via caught by LVS |
| TR4 | 2026-12-22 22:41 to 22:50 | ac3e872 | `signoff sim signoff/devra.toml trim --corner ff_cold --samples 8 -j 2 --at vddh=3.6` | nominal code 8 (0.79 %); samples codes 6..10, bias error 0.08..1.40 % (CI10: 7..11, 0.51..1.68 %) |

## Issue 15: repairs from the review

Runs of the repairs of issue 15's part 4 (the trim yield's lost samples, the
parallel build's xschem message, the group delay from 1 GHz, the project
files' wording), on a machine shared with other simulations (load 8 to 12 on
8 cores): the times are wall times.

| run | when (UTC) | commit | what was run | result |
|---|---|---|---|---|
| MB0 | 2026-12-22 21:33 to 21:36 | b806a7e | `signoff sim signoff/devra.toml model --corner tt --samples 0` (its cells.spice, the extracted core, is the trim yield's netlist below) | every figure as CI10's at tt: code 12, model_s21 0.0190 dB, m_ratio 4.0165, tc1 336.65 ppm/K, eye10 97.19 %; 174 s |
| TYD1 | 2026-12-22 21:38 to 2026-12-23 00:40 | b806a7e's benches/model_bias.sp, then working-tree drafts of it | scratch (/tmp, not committed): benches/model_bias.sp for one process sample by hand (trim_yield.py's header and cells), and that deck cut down to some of its points | the old deck: seed 19 lost at the first replica-off op (its 85 C point ran), 57 at VDDH 3.0 V, 31 at 85 C, 91 at code 15; seed 19's replica-off op converged straight after the first op; seed 31's op at 85 C failed after a sweep to 77 C and as a sweep's first point at 85 C; seed 91's op at code 15 failed from zero and the nodesets, with itl1 1000 and 100 gmin and source steps too; a ganged DC sweep of the five bits reached code 15 (10.9698 mA). A draft with separate sweeps and a `reset` before each lost seeds 41 and 53 at the step where the level shifters flip; itl2 1000 mended them but, for the whole deck, took seed 1 from 34 to 84 s; the draft run of all 100 was stopped |
| TY3a | 2026-12-23 00:39 to 00:43 | working tree of 5586584 (the deck as committed with TY3) | scratch (/tmp): trim_yield.one() for seeds 19, 31, 41, 53, 57 and 69, two at a time | all six ran and trimmed within 4 % (codes 12, 10, 13, 14, 13, 12; 0.72 to 1.25 %); 235 s |
| TY3 | 2026-12-23 00:43 to 01:35 | as TY3a | `python3 benches/trim_yield.py --cells build/signoff/devra.sim.model/spec/model/tt/cells.spice --samples 100 --jobs 2 --run TY3` (what `make trim-yield` runs, two at a time; the cells of MB0) | 100 of 100 samples ran, no failed run; 100 within 4 % (median 0.80 %, worst 1.56 %, seed 96, as TY2's), codes 10..15 (8, 14, 45, 19, 11, 3: TY2's 92 and the 8 it lost, 1 at 10, 1 at 11, 5 at 12, 1 at 13), no TRIM_ERR; untrimmed code 16 current 11.061 mA mean, 3.21 % sigma; docs/trim_yield.png; 3082 s (about 31 s a sample a process) |
| SPG1 | 2026-12-23 01:47 to 01:49 | 0432f6e (sp.py of 5586584) | `signoff sim -j 1 signoff/devra.toml sp --corner tt` | the new printed figure gd_var1_pm_ps 2.89 ps (half the group delay's 5.78 ps peak to peak over 1 to 18 GHz: 27.93 ps at 1 GHz to 33.71 ps) beside the row's gd_var_pm_ps 1.96 ps (2 to 18 GHz, as CI10's); code 12, S21 at 1 GHz 10.48 dB, flatness +-0.34 dB: every sp row met; 106 s |
| CS6 | 2026-12-23 01:47 to 01:51 | 0432f6e | `make check-slips` (beside SPG1) | unpatched copy 212 passed; 18 of 18 planted slips caught, PASS; sp_gd_var_from_1ghz.patch (its hunk at sp.py's new line numbers) by test_group_delay_variation_2_to_18_ghz_both_orders and the new test_group_delay_variation_1_to_18_ghz_both_orders; 236 s |
| XB0 | 2026-12-22 21:36 to 21:53 | b806a7e | six clean clones (`git clone`, HOME an empty folder with .xschem, `make -j8 all`), one after another | each exit 0; "create_tmpdir(): failed to create /tmp/xschem_web_..., aborting" (and xinit's "problems creating" after it) in 2 of the 6 logs (the first clone, and the third of the next five) |
| XB1 | 2026-12-22 21:38 to 21:43 | 8f987c5 (each xschem call its own XSCHEM_TMP_DIR) | as XB0, five clones | each exit 0, 8 xschem calls each, the message in none of the five logs; 47 to 84 s a build |
| XS1 | 2026-12-22 21:55 to 21:57 | 8f987c5's setting, by a scratch script (/tmp, not committed) | the eight netlist calls (seven cells and core) started together with stdin a pipe, as under `make -j`, an empty HOME; ten rounds with xschem's default XSCHEM_TMP_DIR (/tmp), ten with a folder for each call | 30 messages in the ten rounds with /tmp (3 a round in most), none with a folder each |
| XB2 | 2026-12-23 01:55 to 01:58 | 032b30e | as XB1, five clones | each exit 0, the message in none of the five logs; 39 to 41 s a build |
| LY1 | 2026-12-23 03:17 to 03:18 | 9d1fd45 (working tree: the buffer and the split replica in layout/core.tcl, repc on Metal3 beside the vbias bus) | `make -j4 all layout` (its `signoff extract signoff/core.toml core`) | LVS: 86 nets against 85, site 4's replica collector off the repc bus (the bus ended short); with the bus carried to it, LVS match and the build stops at the cell bench: synth/synth.mk's tapcell gives the core 18 nodes for 20 ports |
| LY2 | 2026-12-23 03:18 to 03:29 | as LY1, the tapcell with idac and rep at 0 V; a scratch copy of 77d3a9e for the former figure | `make build/synth/cellcaps.txt` for each repc bus and vbias neck tried | C_ce of the drawn cell: 42.852 fF before R31 (77d3a9e); repc Metal3 beside vbias 43.214; Metal4 over vbias 1.4 / 0.8 / 0.4 um 42.906 / 42.900 / 42.896; Metal4 1.4 um with the vbias bus narrowed under each c strap by 0.15 / 0.2 / 0.24 / 0.25 / 0.3 um a side 42.872 / 42.861 / 42.852 / 42.849 / 42.847 (0.24 kept); C_be 31.10 fF, C_bc 7.486 fF, gm 33.03 mS in every one |
| LY3 | 2026-12-23 03:29 to 03:30 | as LY2 with the 0.24 um neck (the commit of this change) | `make -j4 all layout`; `signoff run signoff/core.toml --only drc,lvs` | make exit 0 (synth views equal the committed ones); DRC 0 (front, back, extra); LVS match, 240 devices and 20 ports (netgen 159 devices, 85 nets each side); outline 839.42 x 91.5 um, core.area_um2 76807; extracted wiring 2534 fF in all, vbias 88.9, repc 68.9, idac 77.4, rep 12.2 fF |
| LY4 | 2026-12-23 03:32 to 03:34 | as LY3 | `signoff sim signoff/core.toml core_mirror --corner C [--schematic] --out build/signoff/ly.core_mirror[_sch].C`, two at a time | extracted: ratio 3.95545 tt, 3.86339 ss_hot, 3.87361 ss_cold, 4.02451 ff_cold (met); ratio_full 4.0227, 3.8955, 3.9344, 4.1394; iout_ma 2.7628, 2.5301, 2.4798, 3.0309; schematic: 3.9554 tt, 3.8634 ss_hot; ss_cold and ff_cold no value ("Transient op failed, timestep too small" after gmin and source stepping) |
| LY5 | 2026-12-23 03:31 to 03:37 | as LY3, one scratch copy a patch (`git apply`, then the patch's build line) | `git apply --check` of the three refreshed core fault patches; the missing via: `signoff run signoff/core.toml --only lvs`; the replica fault: `signoff sim ... core_mirror --corner C` | all three apply and build; missing via: LVS fails (86 nets against 85, port vss lacks 1 rsil end); replica fault: 3.70451 tt, 3.61319 ss_hot (missed: caught), 3.77494 ff_cold, ss_cold no value (ngspice not finished at the bench's limit) |
| LY6 | 2026-12-23 03:37 | as LY3 | `make layout-png` | core_layout.png and core_dac.png redrawn (the buffer; the vddh line into the riser); core_dacref.png 186 pixels apart with no shape moved in its window (not committed) |
| LY7 | 2026-12-23 03:55 to 03:56 | 9759a9a (working tree: MF, the thick-oxide NMOS follower, for QF, RC and RBF; RCR 6.84 um; the commit of this change) | `make -j4 all layout`; `signoff run signoff/core.toml --only drc,lvs` | make exit 0 (synth views equal the committed ones); DRC 0 (front, back, extra); LVS match, 238 devices and 20 ports (netgen 157 devices, 83 nets each side); buffer ring x 334 to 375.6, y 38.3 to 50.6; outline 839.42 x 91.5 um, core.area_um2 76807; extracted wiring 2553 fF in all, vbias 101.2, repc 68.7, idac 77.4, rep 25.7 fF |
| LY8 | 2026-12-23 03:56 | as LY7 | `signoff sim signoff/core.toml core_mirror --corner C --out build/signoff/ly7.core_mirror.C`, two at a time | ratio 3.98392 tt, 3.86326 ss_hot, 3.89337 ss_cold, 4.11546 ff_cold (met); ratio_full 4.0811, 3.9144, 3.9822, 4.2798; iout_ma 2.7596, 2.5216, 2.4745, 3.0302; vbias_v 0.88534, 0.85233, 0.93804, 0.92401; vrep_v 1.9024, 1.9382, 2.04, 1.8706; operating points by gmin stepping, no transient fallback; 10 to 12 s each |
| LY9 | 2026-12-23 03:57 | as LY7, one scratch copy (/tmp) a patch (`git apply`, then the patch's build line) | `git apply --check` of the three core fault patches (context unchanged); the missing via: `signoff run signoff/core.toml --only lvs`; the replica fault: `signoff sim ... core_mirror --corner C`, two at a time | all three apply and build; missing via: LVS fails (84 nets against 83, port vss lacks 1 rsil end); replica fault: 3.7327 tt, 3.61343 ss_hot, 3.66777 ss_cold (missed: caught), 3.86424 ff_cold |
| LY10 | 2026-12-23 03:58 | as LY7 | `make layout-png` | core_layout.png and core_dac.png redrawn (the NMOS follower); core_dacref.png not committed (no shape moved in its window) |

## Issue 16: the low end for long runs (R30, R31)

Scratch decks of the buffer's design (VB runs) were written in /work/exp
(not committed) around the committed netlists of the commit named; runs by
the sign-off command name their configuration. Two to eight runs at a time
on 8 cores.

| run | when (UTC) | commit | what was run | result |
|---|---|---|---|---|
| CE0..CE7 | 2026-12-23 02:50 to 03:20 | 77d3a9e and its branch h-cid | the model bench with the long-run (CID) eye on the diode replica (docs/model.md) | every CID row met at every corner on the diode replica: 10 Gb/s wander 1.15 to 1.45 %, eyes 91.9 to 96.3 %; a stand-in of 0.3 ohm + 1 nH for the buffer gave 4.31 to 4.55 % wander at 10 Gb/s (CE5) |
| BT0..BT2 | 2026-12-23 03:00 to 03:20 | 0b0ac21, 840f3b5 (branch h-board) | `make board-esl` / `make board-pads` at tt only, on the diode replica | every sp row held (design notes, R30) |
| VB0 | 2026-12-23 02:55 | 77d3a9e | dac5 with dacref alone, code 31 with half, its output swept 0.8 to 2.8 V at the four corners (scratch deck) | the DAC's current falls 0.6 % (tt) to 1.1 % (ss_cold) by 2.2 V, 3.6 % at ss_hot by 2.4 V; the knee at 2.4 to 2.6 V with VDDH 3.0 V |
| VB1 | 2026-12-23 03:00 to 03:10 | 77d3a9e, a scratch core netlist | the sp bench's RF view at code 16 and vbias's impedance (1 A AC into vbias), schematic, tt / ss_hot / ss_cold: the diode replica against an npn13G2 follower in the replica's loop (1.2 kohm collector resistor, 0.9 kohm sink) | diode: 30.8 / 38.4 ohm at 10 kHz, shelf +0.62 / +0.82 / +0.59 dB, S11 at 2.24 MHz -8.3 / -7.6 / -8.1 dB; follower: 0.24 / 0.07 / 0.17 ohm at 10 kHz, at most 1.3 ohm to 200 MHz (4.8 ohm at the Cdec resonance, 0.75 to 0.85 GHz, as before), shelf -0.07 / +0.08 / +0.02 dB, S11 -10.5 dB |
| VB2 | 2026-12-23 03:15 | as VB1 | a 100 uA step into vbias, ss_hot and ss_cold | no ringing (0.15 mV peak, 0.076 mV after 400 ns) |
| VB3 | 2026-12-23 03:25 | 9d1fd45's schematic, scratch copies | the core mirror bench, npn follower, the replica's collectors on rep | 3.74 tt, 3.70 ss_hot, 3.66 ss_cold: under the row's 3.75 |
| VB4 | 2026-12-23 03:30 | as VB3 with a resistor from rep to the collectors | the core mirror bench, 220 ohm | 3.95 tt, 3.84 ss_hot, 3.85 ss_cold |
| VB5 | 2026-12-23 03:35 | 9d1fd45 | `signoff sim signoff/devra.toml sp --corner C --schematic`, tt and ss_hot | ss_hot: the trim's transient stopped at 5.68 us ("timestep too small", the follower), at the search's first step; tt: the trim deck's probes are the extracted core's names |
| VB6 | 2026-12-23 03:40 to 03:48 | 9d1fd45 + becdf54 (the npn follower drawn) | a code step 16 -> 24 -> 16 on the core and the lines' bias view, reltol 1e-3 (scratch); `signoff sim signoff/devra.toml sp --corner C` on the drawn npn core, ss_hot and ff_cold | scratch: an npn13G2v follower on VDDH without a resistor stopped at 0.27 us at ff_cold; drawn core: the trim stopped at 0.64 us at ss_hot (an npn), ff_cold ran |
| VB7 | 2026-12-23 03:50 to 04:00 | 9d1fd45 with a thick-oxide NMOS follower (scratch) | the code-step deck of VB6 at ss_hot, ss_cold, ff_cold; the core mirror bench at the four corners, schematic, with and without nodesets, with `optran` | the NMOS follower's transients ran at every corner (rep 2.24 V at ss_hot with 20 um, 2.14 V at ss_cold and 1.98 V at ff_cold with 40 um); the mirror's operating points: nodesets on vbias and the bases gave NaN; without them and with the transient op every corner converged (3.83 to 4.06) |
| VB8 | 2026-12-23 04:00 to 04:05 | cde2060 (MF 40 um) and scratch variants | vbias's impedance (VB1's deck), tt and ss_hot: 40 um at 1 mA, 80 um at 1 mA, 40 um at 2 mA | 40 um: 1.10 / 1.15 ohm at 10 kHz, 2.3 / 3.9 ohm at 20 MHz; 80 um: 0.83 / 0.71 ohm, 1.5 / 2.2 ohm; 40 um at 2 mA: 3.7 ohm at tt, 510 ohm at ss_hot (rep past the DAC's knee) |
| VB9 | 2026-12-23 04:05 to 04:12 | 9759a9a's extraction (the npn core) with QF, RC and RBF replaced by MF in the netlist (scratch) | the trim deck at tt, ss_hot, ss_cold; the sp deck at their codes; variants at ss_hot | trims: code 13 / 17 / 17, 1.09 / 0.07 / 1.11 %, power 29.29 mW at tt; shelf at ss_hot 0.296 dB (80 um, 1 mA), 0.262 (160 um), 0.251 (80 um, 1.5 mA), 0.230 (both); ideal vbias (1 F) 0.083 dB; the board's damping resistor 1 / 3.5 ohm: 0.363 / 0.270 dB |
| VB10 | 2026-12-23 04:12 to 04:16 | as VB9, 80 um at 1.5 mA | the sp deck at tt, ss_cold, ff_cold; Cin 3.3 and 4.7 nF at ff_cold and ss_hot | Cin 2.2 nF: the low corner at ff_cold 1.02 MHz (the row: 1 MHz); 3.3 nF: 0.795 MHz at ff_cold, 0.676 MHz at ss_hot; 4.7 nF: 0.692 MHz at ff_cold |
| LY1..LY10 | 2026-12-23 03:17 to 03:58 | 9d1fd45, 9759a9a | the core drawn with the buffer (the issue 15 table above) | DRC 0, LVS match; mirror 3.86 to 4.12 on the drawn core with MF (LY8) |
| LY11 | 2026-12-23 04:08 | 7939867 | `make -j4 all layout`; `signoff run signoff/core.toml --only drc,lvs` (RSK 3 um wide, moved 0.5 um left after the first DRC: M2.b against the vss drop) | DRC 0, LVS match |
| SX1 | 2026-12-23 04:09 to 04:12 | 7939867 | `signoff sim signoff/devra.toml sp --corner ff_cold` | every sp row met: low corner 0.795 MHz, shelf 0.046 dB, S11 from 2 MHz -12.7 dB, flatness from 2 MHz +-0.96 dB, mu 1.089 |
| SX2 | 2026-12-23 04:09 to 04:12 | 7939867 | `signoff sim signoff/devra.toml sp --corner ss_hot` | every sp row met: shelf 0.252 dB, low corner 0.676 MHz, S11 from 2 MHz -12.9 dB, flatness from 2 MHz +-1.15 dB |
| SU3 | 2026-12-23 04:09 to 04:11 | 7939867 | `signoff sim signoff/devra.toml startup --corner ss_cold` | every start-up row met: 2.31 / 2.45 us, fused 0 2.44 / 2.60 us, fused 31 2.19 / 2.34 us, VDDH first 2.08 / 2.11 us, no switch moved |
| TR5 | 2026-12-23 04:10 to 04:20 | 7939867 | `signoff sim -j 3 signoff/devra.toml trim --corner ss_cold --samples 0` | every trim row met at ss_cold: 0.75 / 0.89 % (codes 17, 18), the board's ports 0.72 / 0.86 %, RFIN 0.72 / 0.86 %, RFOUT 0.75 / 0.89 %, VDDH first, late and in the search 0.89 %, power 26.5 mW |
| MD1 | 2026-12-23 04:09 to 04:13 | 7939867 | `signoff sim signoff/devra.toml model --corner ss_hot` | refused: the vbias fit's R = Re Z(100 kHz) = -0.133 ohm (design notes) |
| MD2 | 2026-12-23 04:14 to 04:19 | 7939867 + the fit's R = |Z(100 kHz)| | as MD1 | every model row met: S21 at 10 GHz 0.003 dB, PRBS7 eye 95.6 %, CID at 10 Gb/s 3.44 % wander, 91.6 % eye; at 25 Gb/s 0.85 %, 90.03 % (r_vbias 0.134 ohm, l_vbias 5.80 nH, the fit's largest error 3.0 ohm at 200 MHz) |
| CE8 | 2026-12-23 04:20 | MD2's card | eye.run_cid at 25 Gb/s on MD2's card with r_vbias 0.134 and 3 ohm (scratch) | eye 90.03 % and 91.43 %: the fit's R at 100 kHz leaves the model's vbias less damped at 20 to 200 MHz than the transistors (1 to 3 ohm there), and the model's 25 Gb/s long-run eye at ss_hot is the pessimistic one |
| BT3 | 2026-12-23 04:11 to 04:19 | 7939867 | `make board-esl RUN=BT3` (every corner) | every sp row holds at every corner but the stretch flatness to 20 GHz at ss_hot (1.105 dB against 1 dB); mu 1.106 at ff_cold, S11 -9.23 dB at ff_cold (build/board/esl/table.md) |
| BT4 | 2026-12-23 04:11 to 04:19 | 7939867 | `make board-pads RUN=BT4` (every corner) | every sp row holds at every corner but the stretch flatness to 20 GHz at ss_hot (1.032 dB); mu 1.068 at ff_cold |
| CI13 | 2026-12-23 04:36 to 05:02 | 2e8be44 | `.ci/run` on a clean clone (empty HOME, CI=true) | exit 1 in 1537 s: 283 passed; core and dacref SIGNOFF PASS; devra FAIL: 45 of 53 spec items, the eight start-up rows errored at ss_hot VDDH 3.6 V (the live op needed the transient op: the runner refuses it), and the emitter fault was not caught (its sp at ss_hot found no operating point); every other row met |
| FO1 | 2026-12-23 05:05 to 05:08 | 2e8be44 (CI13's run folders) | the emitter fault's sp deck at ss_hot with optran 1 1 1 and 10n 20u 10u, 1n 40u 30u, 100n 100u 50u, and 0 1 1 10n 20u 10u; the live op deck at ss_hot 3.6 V and the scratch sp deck at ss_cold with 0 1 1 (scratch) | the three with the plain iteration first failed (timestep too small); without it gmin stepping converged in all three: 9.97 mA, 9.77 mA, 9.63 mA |
| CK1 | 2026-12-23 05:08 to 05:13 | 3287690 | `signoff sim signoff/devra.toml B --corner C` for startup ss_hot, sp tt, sp ff_cold, model ff_cold, noise tt; `signoff sim signoff/core.toml core_mirror --corner C` at the four corners | every row met: start-up 8 of 8 at ss_hot, sp 14 of 14 at tt and ff_cold, model 6 of 6 at ff_cold (CID 4.56 % wander at 10 Gb/s), NF 5.45 dB; mirror 3.96 tt, 3.85 ss_hot, 3.87 ss_cold, 4.09 ff_cold |
| CI14 | 2026-12-23 05:14 to 05:38 | 3287690 | `.ci/run` on a clean clone (empty HOME, CI=true) | exit 0 in 1443 s: 283 passed; core, dacref and devra SIGNOFF PASS (devra 53 of 53 rows; the four planted faults caught: S21 6.69 dB at ss_hot with the emitter resistors doubled, mirror 3.60 at ss_hot with the replica's units short, LVS, the logic bench's 4 failures); the model's vbias 0.62 / 0.13 / 0.49 / 0.51 ohm, 4.2 / 5.8 / 3.7 / 2.5 nH (tt / ss_hot / ss_cold / ff_cold) |
| DS14 | 2026-12-23 05:42 | 3287690 | `make eye-cid RUN=CI14 CID_RUNS=<CI14's model folders>`; `make datasheet RUN=CI14 DATASHEET_BUILD=<CI14's build/signoff>` (the board tables of BT3, BT4) | docs/eye_cid.png, docs/datasheet_lowend.png, docs/datasheet.md and its plots |
| CI15 | 2026-12-23 05:43 to 06:08 | 01670cb | `.ci/run` on a clean clone (empty HOME, CI=true), the commit that closes the issue | exit 0 in 1471 s: 283 passed; core, dacref and devra SIGNOFF PASS (devra 53 of 53 rows, both planted faults caught; core's two caught); every figure of devra's values.csv equal to CI14's; signoff/pending printed with cid_transistors |
| CI16 | 2026-12-23 06:14 to 06:46 | dca1a08 | `.ci/run` on a clean clone | stopped by hand to take devra.va's comment fixes into one run (CI17); its shell was stopped at once but its sign-off runs went on beside CI17 for about 30 minutes before they were stopped too; no result |
| CI17 | 2026-12-23 06:15 to 07:00 | 2c6ec50 | `.ci/run` on a clean clone (empty HOME, CI=true), the closing commit of the review's repairs | exit 0 in 2486 s (CI16's runs beside it for half of it: load up to 17 on 8 cores): 283 passed; core, dacref and devra SIGNOFF PASS (devra 53 of 53 rows, both planted faults caught; core's two caught); every figure of devra's values.csv equal to CI14's |
