# DEVRA design notes

Each design failure met while building DEVRA: what was seen, its cause and
its fix. Run names (T1, S1, ...) are listed in docs/runs.md.

## Issue 2: the first cut of the whole circuit

### Input shows negative resistance near the base-line cut-off (mu < 0)
Seen: with the synthesised lines and the bare npn13G2 cells, |S11| rose above
1 between 42 and 48 GHz and mu fell to -2.0 at tt (run P1, ideal 2.5 mA
bias). A 40 ohm base stopper brought tt to mu = 1.58 (run S1),
but the first whole `signoff run` (run W0) gave mu = -0.76 (-1.44 in run S1,
after the lines were resynthesised) at ff_cold, the fast cold corner with the highest gm and fT.
Cause: the collector line's inductive load, fed back through C_bc, gives the
cell a negative input resistance; near the base line's cut-off (45 GHz) the
line is reflective, so nothing else damps it.
Fix: an 80 ohm rsil base stopper RB inside each gain cell. With an ideal
resistor at ff_cold (run P1), 60 and 80 ohm both gave mu_min = 1.57, 120 ohm
cost 0.7 dB of S21 at 10 GHz; 80 ohm keeps margin. Run S2: mu 1.54 to 1.58 at all
four corners. The stopper also raises the C_ce that synth/cellcaps.sp reads
(base AC-shorted at the cell's port: gm R_B C_bc adds to Y22), so the lines
were resynthesised with it.

### The startup bench could not take an operating point with the logic in it
Seen: the first startup deck ran `op` then `tran`; ngspice printed "This VVP
simulation has already run and can not be reused" and the d_cosim instance
dropped its ports (mismatched counts 10/0), so the transient ran with no
logic, and the .op gave 5.2 mA instead of the live 10 mA.
Cause: one Icarus image serves one analysis in an ngspice run.
Fix: the startup bench is a command (benches/startup.py): the live current
comes from a separate operating-point deck with the code as DC sources
(benches/live_op.sp), the transient deck has no other analysis.

### ngspice's wrs2p writes no Touchstone file after .sp
Seen: "Error: No Rbase vector given" after `sp`, and no file.
Fix: the sp deck writes S_1_1 S_2_1 S_1_2 S_2_2 with wrdata, and
benches/sp.py writes the Touchstone file (RI, 50 ohm) from it.

### "singular matrix" is not a failed operating point
Seen: the live operating point at tt, vddh 3.0 V, printed "Warning: singular
matrix" and then completed dynamic gmin stepping with the right current
(8.77 mA, equal to the transient's final value).
Fix: benches/runner.py fails a run on ngspice's failure words (errors, failed
stepping, iteration limit, time step too small, missing image) but not on
that warning alone.

### Trim range too narrow at ss_hot with mismatch (second review, case 3)
Seen: run W0, bias_trim_mismatch: ss_hot sample 8 trimmed to code 31 and
ended 8.7 % low (untrimmed 6.64 mA at vddh 3.0 V); ss_cold sample 8 ended
5.1 % low at code 31. ff_cold sample 6 reached code 1 from the other side.
Run W1 (final comparator, 80 ohm stopper): ss_hot sample 8 at 9.14 %.
Cause: the spread the DAC must span is larger than its 59..138 % range:
the DAC's resistor reference follows the bias rail (-12 % at 3.0 V,
+12 % at 3.6 V, runs T1), process and temperature add -16 % at ss_hot and
+20 % at ff_cold, and mismatch adds about 4 % sigma (cells and replica,
run P2 with eight seeds: 9.59 to 10.85 mA) and more in the
whole-circuit samples (9.0 to 11.6 mA at tt).
The needs span 64 % (ff_cold sample 6) to 151 % (ss_hot sample 8) of the
code-16 current, a ratio of 2.35 against the DAC's 2.34, centred already
(geometric mean 98 %): re-centring the DAC cannot help, only a smaller
spread can. The DAC alone already needs code 27 at ss, VDDH 3.0 V (run B1's
corner table from the block bench).
Fix: not made in issue 2. The design step that would remove the largest part
is a reference current that does not follow VDDH; it is listed on
signoff/pending (dac_reference_rail) with the row. A first scratch try of a
constant-gm reference in HV devices was not sized to work and is not kept.

### The base stopper costs noise figure
Seen: NF at 10 GHz 5.46 dB with no stopper (run N0),
6.41 dB with the 80 ohm stopper (run W1); the stretch limit is 6 dB.
Cause: the stopper's thermal noise sits in series with each base.
Fix: none yet; stability (a binding row) comes first. A stopper that damps
only near the base-line cut-off would give the noise back.

### Comparator output latch followed its own state (block bench)
Seen: with the NAND latch directly on the StrongARM's nodes, +-2 mV inputs
failed: the winning node dipped to about 0.5 V, both sides tripped, the latch
raced.
Fix: two inverters a side, the first with a low switching threshold; their
outputs stay below 40 mV in the dip at every corner (benches/blocks/
comparator_tb.sp).

### Comparator offset sigma about 7 mV (block bench)
Seen: 6 of 20 seeds beyond +-10 mV with the first sizes.
Cause: with the inputs near VDD the input pair is in triode when the NMOS
latch fires, so the latch's own mismatch reaches the input multiplied.
Fix: input pair W/L = 1 (6/6 um), NMOS latch 32/1 um, PMOS latch 16/0.5 um:
sigma 1.36 mV over 20 seeds at tt (run H3; AVT 3.9 mV um from the kit's
mismatch library); resolve time 2.2 to 7.6 ns, well inside the 100 ns clock.

### The DAC draws more than the plan's power line
Seen: the plan's "DAC 0.625 mA + reference 0.3 mA = 3.0 mW" was for a replica
at 1/16; with the four-device replica (2.5 mA) and current steering (every
cell always on) the bias rail takes 3.74 mA at tt (block bench B1).
Effect: total power 24.4 mW at tt (run W1), inside the 35 mW limit.

## Lines for the Nx=1 cell: flatness, kit capacitors, feeds, choke (R14, R15, R22 to R24)

Runs RF0 to RF8 (docs/runs.md). The sp figures are from
`signoff sim signoff/devra.toml sp --corner X`; the sweeps are the sp
bench's own .sp deck at the trimmed code of each corner, rerun by hand with
variant lines from synth.design() (scratch, not kept).

### Flatness at ss_hot: the base's C_bc was missing from the synthesis
Seen: with the lines resynthesised from the Nx=1 cell (run RF0), ss_hot gave
+-1.24 dB: S21 8.89 dB at 1 GHz, 7.65 at 6, 6.65 at 10, 6.41 at 18 GHz.
Re-centring f_cG (35..55 GHz) and q (1.15..1.55) alone left the fall from 1
to 6 GHz where it was and reached +-1.07 at best (run RF1).
Cause: not the cell's transconductance: |Y21| of the cell at ss_hot falls only
0.47 dB from 1.5 to 18 GHz (26.6 to 25.2 mS). An ideal-gm core with the same
C_be and C_ce fell 1.0 dB to 10 GHz; adding 8 fF from each base to its
collector (the cell's C_bc at ss_hot, from Y12) made it 2.0 dB (run RF1). On
the lines every collector swings N gm K/2 (3.3 at tt) times its base, so each
base carries C_bc (1 + N gm K/2) = 31 fF more than the C_be that
synth/cellcaps.sp reads with the collector AC-shorted: the base line was
under-padded, and the feedback's loss grows with frequency.
Fix: synth/cellcaps.sp also reads C_bc (from Y12) and gm (|Y21|), and
`make synth` adds the Miller part to the base's C (synth.py miller()).
With it and the kit capacitors below, f_cG and q were re-centred on the ss_hot
run: f_cG 46 GHz, q 1.25 (Q=eq9 gives Zolomy's 1.55, the start). Run RF5:
+-0.88 dB at ss_hot, +-0.95 to 20 GHz: inside the budget by 0.02 dB only, so
the base line's termination got a peaking L (next notes but one); with it
f_cG 48 GHz, q 1.2 (`make synth` defaults FCG=48e9 Q=1.2), run RF8.
Correction (found by reading synth.py at the issue's review, not mended):
the C_be that synth/cellcaps.sp reads with the collector AC-shorted,
Im(Y11)/w, already holds C_bc once, so the extra the lines put on each base is
C_bc N gm K/2, not C_bc (1 + N gm K/2): miller() counts C_bc (7.5 fF at tt)
twice. The pads are 7.5 fF short of the header's C_G: the built base line's
C_G is about 125 fF, its cut-off 1/(pi sqrt(L_G C_G)) about 49.4 GHz (50.9
was first written here, from 1/(pi K C_G) with K at 50 ohm) and its image
impedance about 51.5 ohm, not the 132.6 fF, 48 GHz and 50 ohm the generated header states
(arithmetic on the header's figures; no run). Every sp figure in the README
is of the network as built and simulated; FCG=48e9 is a name for that
network, not its cut-off. Mending miller() changes the network and needs the
lines re-centred and every sp row rerun: left for the next change of the lines
(tests/test_synth.py's Miller case holds the doubled value too).

### q from eq. 9 is for lumped lines
Seen: q = 1.55 left the collector line's phase per section well below the
base line's in the band: at 10 GHz 0.349 against 0.448 rad (synth.py
cosh_theta() for the Nx=1 cell, f_cG 45 GHz), with q = 1.2 0.502.
Cause: eq. 9 takes theta = 2 arcsin(f/f_c) of constant-k sections; a line of
TL sections reaches its cut-off with a more linear phase, so the same f_cD
gives it less phase at low frequency.
Fix: q is a make synth option (Q=); the design takes 1.2 (1.25 before L_TB,
below), chosen on the measured ss_hot and ff_cold responses (runs RF3, RF7);
the header prints eq. 9's value.

### 30 pF of cap_rfcmim on each port cost match and flatness
Seen: Cin and Cout as 4 plates of 71 um (30.3 pF) with the plates' bottom
(substrate) side to the line: S11 -9.0 dB and flatness +-1.99 dB at ss_hot
(run RF2).
Cause: the kit's substrate network (Cox, Csub, Rsub a plate, a 50 fF floor of
Csub a plate) puts 124 fF with 0.9 mS of loss at 10 GHz on each port.
Fix: each coupling array between two lumped L (C_sub K^2/2 less the array's
own L), a constant-k T whose shunt arm is the substrate C: S11 -17.0 dB; and
Cin, Cout cut to 2 plates of 60 um (10.8 pF, 14.7 ohm at 1 GHz, -0.09 dB):
less than half the substrate C and loss. At f_cG 40, q 1.3 with a hand
estimate of the base's C (65 fF): +-0.78 against +-0.99 dB for 4 x 71 um;
with the synthesised Miller C: +-0.81 (run RF2). Every plate self-resonates near 8 to 10 GHz whatever its size (C as
w^2, L as w); above that each array is a few pH: at most 4.2 ohm at 60 GHz in
series with 50 ohm (Cac), 1.9 ohm for Cdec behind RTB: harmless (stated in the
lines' header). Cac and Cdec face the substrate with vss.

### A low f_cG or a peaking L brings the ff_cold instability back
Seen: f_cG 40 GHz gave mu 0.60 at 40 GHz at ff_cold; 44 GHz with q 1.2, 0.91
at 42 GHz (run RF3). A series L of 50, 100, 150 pH added to each base feed
(peaking) flattened ss_hot to +-0.81, 0.78, 0.74 dB but left ff_cold mu at
0.71, 0.34, -0.01 near 42 GHz (run RF4).
Cause: the cell's negative input resistance near the base line's cut-off
(first note of issue 2): anything that lowers the cut-off or peaks the base
voltage there feeds it.
Fix: no peaking at the bases; f_cG kept at 46 GHz or above, where mu above
5 GHz at ff_cold is 1.14 (q 1.25) against 1.08 with q 1.2; the lowest mu,
1.07, is at 0.1 GHz (the smaller Cin, Cout).

### The flatness margin at ss_hot: a peaking L at the base-line termination
Seen: run RF5 left 0.02 dB of the +-0.9 dB budget at ss_hot; the response is
highest at 1 to 2 GHz (8.69 dB) and flat at 6.97 to 6.99 dB from 12 to
17 GHz, and the last two bases carry the least voltage above 10 GHz (0.84 to
0.91 against 0.96 to 1.13 at the first base, ss_hot, probe in run RF7).
Cause: the cells' C_bc loss grows along the line (first note above).
Fix: a lumped L_TB between the base line's end and RTB: its reflection lifts
the last bases from 6 to 18 GHz. 100/250/500 pH at f_cG 46, q 1.25 gave
+-0.83/0.77/0.74 dB at ss_hot and mu 1.07/0.94/0.86 at ff_cold near 45 GHz;
the same L at RTC did as much for flatness but took S22 to -11.8 dB at 250 pH
(run RF7). Raising f_cG gives the mu back (the second note above): over f_cG
47..50 GHz, q 1.15..1.3, L_TB 100..300 pH the pick is 48 GHz, q 1.2, 200 pH:
+-0.81 dB at ss_hot, mu above 5 GHz 1.14 at ff_cold (run RF7, ideal L), the
larger of the two smaller margins. With L_TB's Q of 20: +-0.83 dB at ss_hot,
every corner met (run RF8).

### The choke's 60 fF did not fit the middle section
Seen: `make synth` stopped: "choke C 6e-14 F needs 0.00029879 m of line
beside the choke node; the section is 0.00024651 m" (q 1.55 with the feeds).
Cause: absorbing the choke's shunt C at cm takes C_ch/C' of line out beside
cm (its L put back as two lumped L); at q 1.55 the sections are 0.49 mm.
Fix: C_ch taken as 40 fF (bond pad and the off-die inductor's end); the
check stays in synth.py: `make synth Q=eq9` works with FCG=45e9 and stops with
this message at the design's 48 GHz (tests/test_synth.py).

## The DAC's reference (R12, R25, R26)

Run names D0..D9 are in docs/runs.md.

### The DAC's reference followed the bias rail (R12)
Seen: the first cut's I_ref = (VDDH - Vsg)/RREF moved -12.5/+12.6 % over
3.0..3.6 V, and with process, temperature and mismatch the need outgrew the
code range (the trim-range note above). RREF carried 0.2533 mA at tt, 3.3 V
(run D0).
Cause: a resistor from the PMOS diode to vss has the whole rail across it.
Fix: dacref (xschem/dacref.sch), a sink into dac5's vg that no device with
the rail across it sets: a Delta-Vbe core (QA1..4 against QB1..32, R1) with a
PMOS mirror, Vbe/R2 held by a follower MF, the PTAT copy summed at MF's source.
dac5 keeps every device but RREF; vg is its new port. The cells' current at
code 16 moves 0.42 % from VDDH 3.0 to 3.6 V at every corner (bias_rail,
run D5); the DAC with dacref 0.45 % at most (dacref_rail); a part trimmed at
3.3 V keeps its code at both rail ends (run D4).

### The PTAT part still followed the rail by 2 %
Seen: the first scratch core (QB's collectors on the PMOS diode, at VDDH -
Vsg) moved its PTAT current 2.1 % from 3.0 to 3.6 V; doubling the PMOS
length (4 to 8 um) changed nothing (run D1).
Cause: QB's Early effect: its Vce took the rail's whole change, and the
Delta-Vbe loop passes 1/ln 8 of the current error through.
Fix: a cascode MC on QB's collectors with its gate on MF's gate node c, at
MF's current density, so QB's collectors sit at Vbe like QA's: 0.05 % over the
rail for I_ref alone (run D1; dacref_tb's iref_rail_pct 0.04 to 0.07 %, run D5).

### One mismatch draw for 36 HBTs
Seen: the scratch core written with m = 4 and m = 32 gave 8.1 % sigma on the
PTAT current over 24 seeds at ss_cold (run D1), three times the estimate.
Cause: the known trap: m copies share one agauss draw, so the pair had the
mismatch of two single devices. (The kit's MOS mismatch scales with m, its HBT
area mismatch does not.)
Fix: every unit one by one in the schematic: 2.7 % on the PTAT part, 0.98 % on
I_ref (24 seeds, ss_cold, run D1).

### The corners spread the need by 1.30 whatever the PTAT share
Seen: with an ideal 253.3 uA into vg the cells gave 9.84 / 9.25 / 9.68 /
10.34 mA at tt / ss_hot / ss_cold / ff_cold (run D1): the mirror chain itself
is 6 % low at ss_hot. Any rppd reference adds -9 % at wcs and +11 % at bcs.
ff_cold against ss_cold (both -40 C) is then a ratio of 1.30 that no
temperature coefficient can change.
Fix: the PTAT share (45 % at tt) is set so that ss_hot and ss_cold need about
the same code, and the nominal (280 uA at tt, not 253 uA) so that the corners'
needs sit in the middle of codes 2..29 on a ratio scale: code about 13 at tt,
18 at ss_hot, 19 at ss_cold, 9 at ff_cold (run D4, nominal samples).
"Code 16 everywhere" is not reachable with rppd's +-10 %.

### The whole circuit's operating point failed with dacref in it
Seen: with dacref in the core, `signoff sim ... trim` lost runs to "Transient
op failed, timestep too small", always in a gain cell's HBT (xg1.xq1): 3 of 8
samples at tt; the old RREF netlist converged on the same sample (run D3).
Taking self-heating off dacref's HBTs cured those; then ss_cold nominal and
ss_hot samples 1, 5 and 6 failed in turn: rshunt 1 Tohm and 10 Gohm, nodesets
and a 1 kohm resistor in MF's drain (RD) each cured some and not others. With
an ideal sink for dacref every case converged; so did every case with VDDH at
0 V at the operating point (run D3). The block bench of dacref with two
instances powered also failed gmin and source stepping at tt after RD went in.
Cause: a self-biased loop with a start-up makes the operating point a
continuation problem with a fold: gmin and source stepping can pass through
states where MF pulls vg low, the DAC drives the cells' Nx = 1 HBTs
(11 kK/W) far out and their self-heating model gives NaN. RREF had bounded
vg. Which case fails moves with every change: no option or nodeset is a fix.
Fix: no bench takes an operating point with a self-biased reference powered
and VDDH's value fresh: the trim bench ramps VDDH from 0 under reset (0.3 us),
as the start-up bench does; the rail bench steps VDDH in a transient from 0;
dacref's block benches run from zero with uic (the loop-gain deck, a single
instance, keeps its operating point and converges at every corner). dacref's
HBTs keep selft = 0 (at 0.7..5 uA they heat by 0.05 K at most), RD stays (it
bounds a start-up's pull on vg), rshunt = 1e10 stays in [spice] (0.36 nA at
3.6 V). Every trim run at every corner and sample then converges (run D4).
Still exposed: the sp and noise benches take their operating point at a code
with VDDH up (R6); they were not rerun here.

### The mismatch budget, measured by block (R20, R25)
Run D6 (`make sigma`: benches/sigma.py, ss_cold, VDDH 3.0 V, code 16, the
whole analog top's operating point, 24 seeds, mismatch on for one block at a
time by the kit's mm_ok): all blocks 4.50 % sigma of the cells' current (8.64
to 10.29 mA); replica 3.96 %, gain cells 1.87 %, dacref 1.03 %, dac5 0.30 %,
lshv, sense, comparator 0.00 %. The squares add up (4.51 %). dacref's 1.03 %
is the pair of 4 : 32 units (2.7 % on the PTAT part, 45 % of I_ref); one pair of
single devices would have been 2.7 % (R25).
Need, with three sigma (13.5 %) round the nominal untrimmed current of each
corner and rail (run D4): tt 8.6..18.7, ss_hot 12.9..24.4, ss_cold 13.4..25.0,
ff_cold 5.1..14.1: inside codes 2..29 everywhere, 4 codes from the top at
ss_cold, 3 from the bottom at ff_cold. The replica's four HBTs are now the
largest term.

### A strong start-up device stalled the whole circuit's operating point
Seen: after the merge with main, the start-up bench's live operating points
(codes 0, 16, 31 with VDDH up) and the trim's reset state failed gmin and
source stepping at several corners with MS3 at 1/1 um; with MS3 at 0.5/8 um
every one of the formerly failing decks converged with no failed stepping at
all (runs D3, D7).
Cause: the start-up inverter (MS1, MS2) and MS3 on the mirror gate make a
high-gain switch inside a positive loop: Newton's steps jump across it.
Fix: MS3 0.5/8 um; it still starts the core in 0.65..0.97 us from the ramp's
start at every corner and rail (`make dacref-corners`, run D6).

### The start-up bench's VDDH-first case does not finish
Seen: `signoff sim signoff/devra.toml startup` (bench from main, with the
VDDH-first case, VCC an unpowered rail): the idle, fused-0 and fused-31
transients finish in about 30 s each at tt, the VDDH-first transient runs past
the bench's 10 minutes at every corner, so startup_settle and startup_idle
give no value (run D7). By hand it stays unfinished after 150 to 240 s with
dacref and MK, without MK, and with main's RREF stand-in for dacref.
Cause: not found. It does not come from dacref or MK alone (the stand-in
run is as slow).
Fix: none yet; open.

### A pull-down on the level shifter's out set the wrong state (R26)
Seen: MK as a 0.5/30 um sg13_hv NMOS from out to vss with its gate on vddh:
5.0 uA at tt, the high level of out fell to 3.13 V (lshv_ok = 0), and with
VCC an unpowered rail the latch came up with out high (3.11 V), the iout
switch on (run D2).
Cause: its 15 um2 gate couples the rail's ramp into out before any device
conducts, so out leads; its on-current across the weak MP2 costs 0.17 V.
Fix: MK as a weak PMOS pull-up on outb (0.5/10 um, gate on vss): outb leads
at the ramp, MP2 stays off, the cell dumps. It adds to MP1 in the R10
contest: worst pull-down/pull-up ratio 3.03 (was 3.48), 16 of 16 runs of the
R10 set pass with the dump state without VCC (run D2).

### The fixed cell still drove the replica without VCC (R26)
Seen: with MK in every shifter the binary cells dumped with VCC an unpowered
rail, but dac5's fixed cell (23.25 LSB, MSF's gate on vss) kept sourcing into
iout: 59.3 % of the code-16 current at tt (1.63 mA) with VDDH ramped and VCC
floating (dac5_tb's new i_vccoff_pct, run on the former netlist), so the gain
cells' bases were driven while their collectors sat on the dead VCC rail.
Cause: MSF was always on; nothing held the fixed cell at dump.
Fix: the fixed cell switched like the binary ones: a seventh lshv, XLF, whose
input is VCC itself (swf low and MSF on once VCC is up; MK holds swf at vddh
and dpf low while VCC is down), and a dump switch MDF of MSF's size
(93/0.5 um, ng = 23, bulk on ckf). i_vccoff_pct is now 0.07 to 0.16 % over the
nine dac5 corners (vccoff_ok, `make dac5-corners`); the code-16 current moves
by 0.001 % and the range by 0.0005 points (MSF's gate at swf, about 0 V, in
place of vss). It costs MK's 4.6 uA from vddh at tt and 24.8 um of DAC width
(core 839.4 x 91.5 um, 76,807 um2). The whole-circuit start-up with VDDH
first, which stalled at the end of the VDDH ramp, now finishes (the cells
carry at most 1.6 pA while VCC is off; runs F1 to F4 in docs/runs.md).
Still exposed: in that case the code ends at 0, not 16 (code_end_vf 0,
row startup_vddh_first missed at 999 us), with the code bits at 0 from the
start. Cause: the bench's clock starts 50 ns after rst_n is released (4.35
and 4.30 us), so the logic (through d_cosim) gets no clock edge and no
falling rst_n while rst_n is low, and its code register is never reset; a
silicon flop with asynchronous reset would be. The same deck by hand with
the clock started at 4.05 us (during reset) ends at code 16 with the cells
at 10.808 mA, the live current (run F5). The bench's stimulus is left as it
is here: it belongs to R18's row.
Also: after main's merge, ff_cold's first core_mirror operating point needs
ngspice's transient fallback (the row is met, the ratio equals main's to 2e-5).

## Tool facts met here (issue 2)
- ngspice lower-cases the path string that d_cosim's sim_args gives Icarus,
  so an absolute path with capitals is not found; spice/trim_cosim.sp takes a
  relative lower-case image name and the decks link the image into their run
  folder before the first analysis. A missing image is only a warning in
  ngspice and leaves every output at 0 V: the trim bench's t_done measure
  fails then, which voids the run.
- One Icarus image serves one analysis in an ngspice run ("This VVP
  simulation has already run and can not be reused").
- A .subckt that two listed cells both carry (lshv inside dac5's netlist) is
  a redefinition warning in ngspice, identical text, harmless.
- xschem drops an instance whose symbol it cannot find without an error; the
  dac5 netlist depends on build/xschem/lshv.sym, made from xschem/lshv.sch by
  xschem's make_sym.awk (benches/blocks/blocks.mk), and a dac5 netlist without
  its six lshv would show in the trim bench's switch check.

## The drawn core (layout/core.tcl; issue 6, items 10 and 11)

### Magic's rppd was no device to LVS
Seen: `signoff extract signoff/core.toml core`: "the resistor at (385,20) has
no EXTBlock (111/0), so it is no device"; rppd 0 in the layout, 1 in the
schematic.
Cause: Magic's IHP tech has no EXTBlock layer and writes rppd without it.
Fix: a marker cell holding EXTBlock over the kit rppd's outline (pSD 0.18 um
and SalBlock 0.2 um past the body), written by KLayout's Python from
core.tcl and read `gds readonly` like the npn13G2. Its first cut put the
edges at l/2 = 0.828 um, off the 5 nm grid (extblock_drw_Offgrid) and
0.002 um short of the poly's 0.18 um enclosure (Rppd.d): the half length is
now rounded to Magic's 5 nm grid, as Magic draws the body.

### MOS straps shorted source and drain; Via1 cuts of odd sizes
Seen: the first DAC draw gave 659 V1.a and 928 V1.b errors (cuts 0.19 x 0.37
um, touching cuts) and 1581 M2.b errors in the unit array.
Cause: Magic's MOS generator draws by default (viasrc, viadrn 100) a Via1 and
a Metal2 stripe over every source and drain contact, so the horizontal Metal2
straps drawn across a device joined its sources to its drains, and the straps'
own Via1s fell on the generator's.
Fix: `viasrc 0 viadrn 0 viagate 0` on every MOS; core.tcl draws its own vias.

### Metal painted over a contact breaks it
Seen: after the above, Via1 and Via2 cuts still broke where a Via2 or a wire
was drawn over a Via1 (a stacked terminal, a strap drawn after its vias).
Cause: in Magic, painting a metal over a contact area replaces the contact on
that plane.
Fix: V records each cut area and paints nothing but its metal pads;
`flushvias` paints all cuts last, Via1 first (the tech's contacts are
stackable, so a Via2 over a Via1 becomes a stacked contact).

### Label positions read in the wrong units
Seen: gates of the lshv drawn near x = 1355 um, the core 1534 um wide.
Cause: the generators switch Magic to internal units and a later `load` of a
device cell ("the box is not in the same coordinate system as the window")
left `box values` in the wrong cell.
Fix: `dev` reads each new device's outline and terminal labels once, in
microns, right after generating it; nothing is read from a placed cell.

### Latch-up, well and thick-oxide rules in the DAC
Seen: LU.a (a p+ in an n-well over 20 um from a well tie: the middle of the
45 um tall unit array), NW.e1 (the switch wells' n+ tie bars 0.23 um inside
the well, 0.62 needed), TGO.f (0.84 um wide thick oxide between the two hv
PMOS loads of each lshv and their ring), NW.b (the 16 LSB pair's well 0.36 um
from the 8 LSB pair's), M1.b between a terminal's via pad and the gate contact
of the small lv devices.
Fix: an n+ tie bar across the middle of the array (rows 4 to 7 moved up 1.6
um; the array stays point-symmetric about its centre, so every cell's
centroid stays there); well margins 0.8 um past hv ties; the hv PMOS loads
abut (one thick-oxide region); columns as wide as their contents with 2.4 um
between wells; terminal vias 0.1 um below the stripe centre. A device much
shorter than the rest of its ring's group leaves a hole in the thick oxide
with a strip under 0.86 um beside the ring (TGO.f, met while trying an extra
lshv pull-down): such a device gets a ring of its own.

### The core bench's operating point at ss_hot
Seen: after a redraw that did not change the circuit, the core_mirror run at
ss_hot did not finish in 10 minutes: "The temperature limiting function
received NaN", gmin and source stepping failed, and ngspice went on to a
transient operating point.
Cause: the HBTs' self-heating from a zero start (known trap); the first draw
had converged by chance.
Fix: .nodeset starting guesses (bases and vbias 0.9 V, vg 1.2 V under vddh);
the bench is limited to 3 minutes so that a lost operating point fails fast.

## The drawn core with dacref and the lshv keeper (R12, R26)

### Stacked vias under the minimum metal area
Seen: the first draw of dacref gave M2.d and M3.d (area under 0.144 um2) at
every gate and terminal taken from Metal1 straight up to Metal3, and at the
HBT emitters taken from Metal2 to the vss lines on Metal4.
Cause: a via1 and a via2 at one point leave only their two end-capped pads
(0.09 um2) on the metal between.
Fix: such stacks use VS, which puts a 0.3 x 0.5 um pad on the middle metal.

### Metal1 ties beside the gate contact bar of a 4 um gate
Seen: M1.b (0.13 um) at every unit of dacref's NMOS mirror (4/4 um).
Cause: on a long gate, Magic's generator draws the gate contact as a bar
along the whole gate, ending 0.13 um from a tie drawn on the stripe's centre.
Fix: the ties stand on the stripes' outer halves (0.18 um from the bar's
ends); a dummy's gate is joined to its source by a bridge from the bar's end.

### TopMetal1 short of TopVia1
Seen: TV1.d at CC's top-plate connection.
Fix: the TopMetal1 strap runs 0.42 um past the cut, as CREF's does.

### iout no longer follows from I(vddh)
Seen: with dacref inside the core, the bench's iout (I(vddh) less the fixed
vg sink, scaled by the steered share) would hold dacref's own supply (87 uA
at tt by xschem/dacref.sch, 2 % of the units') and the lshv keepers'; probing the replica HBTs by name
works on the schematic but not on the extracted netlist, which numbers them.
Fix: iout is measured at the core's vbias pin with the replica off (the pin
pulled to 0 and -0.2 V): every microampere of iout leaves there; a straight
line through the two points gives it at the working V(idac). It equals the
replica's emitter currents plus RS's to 0.03 % on the schematic.

### A second point where the replica still conducted
Seen: with the second point at +0.25 V (idac at 0.53 to 0.61 V),
ratio_full at ss_hot came out 1 % above the direct figure.
Cause: at 85 C the four replica HBTs take tens of microamperes at 0.6 V.
Fix: the second point at -0.2 V (idac near 0.08 V).

### A normal operating point after a replica-off one failed at ss_hot
Seen: the code 31 operating point at ss_hot failed (NaN in the temperature
limiting, then gmin, source stepping and the transient op) when it came after
the replica-off points, and also after only a 1 Tohm pull resistor was added.
Cause: self-heating from a poor start (known trap); the run is near the edge.
Fix: both normal operating points first, the replica-off ones last; the
pull resistor 1 Gohm while open (1 nA at most, 4e-7 of iout).

## Issue 6: integration notes

Run names (X1, I1, ...) are in docs/runs.md.

### The cells-to-replica spread came from one HBT instance per cell (R20)
Seen: the kit draws the npn13G2 area once per instance (agauss 10 % sigma,
whatever Nx). With the first cut's cells of one Nx = 4 each, the HBTs alone
gave 3.93 % sigma of the four cells' current at ss_cold (24 seeds, an ideal
2.5 mA into the replica, operating point; run X1).
Fix: each cell as four npn13G2 Nx = 1 with their own 40 ohm rsil emitter unit
(the same emitter area, current density and RE*Ic), the replica on the same
unit: 3.23 % in the same run. The replica's four instances now dominate (3.96
% of the whole 4.50 % at ss_cold, run D6); more replica instances at the
cells' density would need twice the DAC current (about 37 mW in all, over the
35 mW limit), and at half the density the mirror ratio follows temperature by
about 9 % from 27 to -40 C, so the replica keeps four instances, one beside
each cell (R23), and the range budget takes the measured 4.50 % (need plus
three sigma inside codes 5..25, run D6 and docs/runs.md). In the transient
the spread is the operating point's: over 24 samples on the extracted core the
two agree within 0.001 % sample by sample (run I10), so the first cut's
apparent twofold difference (R20) does not appear.

### An upper clamp that leaks at VREF (R13, R21)
Seen: the first cut's upper clamp carried 20 uA at SENSE = VREF (0.2 % of
IREF), and a sharper one within 0.15 V of VREF would carry more (R21).
Fix: no upper clamp; the tester's IREF has compliance at VCC + 0.15 V, stated
in the trim procedure and modelled in benches/trim.sp (a 5 mV knee). SENSE
then peaks 0.14 V above VCC; the sense block draws 0.0066 uA at SENSE = VREF
(run I1, rows sense_rise and sense_clamp).

### The VDDH-first start-up stalled: the DAC's fixed cell drove the cells (R26)
Seen: the start-up case with VCC an unpowered rail stopped advancing near the
end of VDDH's ramp (time steps of 1e-11 s at 1.03 and 1.58 us; runs I2, D7),
with the keeper MK in every lshv and with the first cut's resistor reference
alike.
Cause: dac5's fixed 23.25 LSB cell has no switch control (its iout switch's
gate on vss): with VDDH up it feeds about 1.5 mA into the replica, and the
cells' bases are driven while their collectors sit on the dead VCC rail,
back-feeding it through the choke and the header: the case R26 names.
Fix: the fixed cell is steered like the binary cells, by a seventh lshv whose
input is VCC itself (dump while VCC is down, iout once it is up), with a dump
switch of the iout switch's size, drawn as the DAC's first column (runs F1 to
F3; docs/core-layout.md). The VDDH-first case then runs to its end (run F4).

### The VDDH-first case ended at code 0: the logic never saw its reset
Seen: with the fixed cell mended, the VDDH-first case ended at code 0, not
16 (run F5), with the tester's clock starting after RST_N's release.
Cause: in Icarus a reset that is low from time 0 is no edge, so flops with
`negedge rst_n` in their event list stay unknown until a clock edge meets the
reset; d_cosim's unknown outputs read as 0. Silicon's reset is a level.
Fix: the tester's clock runs from the start in every start-up case, as in the
trim bench (run I9). The reset test in Icarus (issue 7) is where an unknown
output after reset is judged.

### An operating point with every HBT at zero current failed
Seen: one trim run of 40 on the extracted core (tt, sample 7) had no
operating point ("timestep too small" at a gain cell's HBT) with VCC up and
VDDH at 0 (run I7); the schematic's runs had converged with dacref's HBTs
at selft = 0, which the extracted netlist does not carry.
Cause: the kit's HBT with self-heating at zero current (a known trap here).
Fix: the trim, start-up and rail benches start from zero with uic and ramp
VCC in 0.2 us: no operating point is solved; the same sample then trims to
code 14 at 0.64 % (run I7, by hand).

### The extracted core made every transient 2.3 times slower
Seen: the trim bench at tt took 167 s a run on the extracted core against
72 s on the schematic (runs I3, I4).
Fix: none needed for the limit; the trim transient ends at 7 us (done at
5.25 us, the trimmed read 1.0 to 1.5 us after it) and the start-up cases at
5 us (7.5 us with VDDH first), not 9 and 14 us.

### The dacref block rows cannot run on the extracted core
Seen: the loop-gain rows open dacref's loops inside its subcircuit; the
extracted core is one flat netlist, and the children of a listed core leave
the cell list of signoff/devra.toml.
Fix: dacref's block rows (rail at the DAC, phase margin, the PTAT loop's
gain, its own start-up) are in a configuration of their own,
signoff/dacref.toml, on the schematic that signoff/core.toml matches to the
drawing by LVS; the whole circuit's rows on the extracted core carry the
rail (bias_rail) and the start-up from VDDH = 0.

### C_be and C_ce of the drawn cell
Seen: the extracted core's first tap gives C_be 31.1 fF and C_ce 42.9 fF at
tt, against 23.6 and 32.4 fF for the schematic cell: the drawn base wiring
and stopper add 7.5 fF, the collector bar and its M2 riser to the c pin
10.5 fF (make synth, run I5).
Fix: `make synth` reads the cell from build/extracted/core.spice (the first
tap, the other taps and the bias circuits off) and the lines were
resynthesised (base pad 6.47 um against 8.0 um; collector sections 0.629 mm).

## The trim logic's flow (flow/)

### Hold over-repaired with a 0.2 ns margin
Seen: with HOLD_SLACK_MARGIN 0.2 the repair after the clock tree inserted 53
hold buffers (area +28 %), 3,959 um2 of cells in a 4,164 um2 core (run FL0),
though every endpoint's hold slack was already positive (0.026 ns worst).
Cause: the margin, not a miss: every reg-to-reg path under 0.2 ns at the fast
corner was padded.
Fix: HOLD_SLACK_MARGIN 0.05: 4 hold buffers, 3,159 um2 of cells, hold slack
0.058 ns (run FL1).

### The routed block breaks the kit's global density rules
Seen: the flow's `make drc` gives 15 density items (run FL2); with USE_FILL
13 (run FL3). The router's own DRC is 0.
Cause: a 100 x 100 um logic block with no fill of its own; the rules are the
whole chip's.
Open: fill at the chip's level, not here.

## Issue 7: the model, the logic's benches and integration notes

### The model without the sense block's low clamp mis-decided one search in seven
Seen: the logic bench around the first model (run L4) got 10 of 70 searches
wrong, each at a target 0.75 LSB above a code divisible by four (and one
TRIM_ERR at 1.25): the half step, or bit 0, kept the lower code.
Cause: the first model had no low clamp, so SENSE fell to about 0 V whenever a
tried code was too high; when the next trial was low enough, the tester's
excess of a quarter LSB (about 70 uA) had to lift SENSE back over VREF through
some 45 pF of line and coupling capacitance, about 0.8 us against the four
settle clocks' 0.4 us. The transistors have the clamp (MLC), which holds SENSE
about 0.45 V under VCC (the trim row never missed).
Fix: the clamp is in the model as k_cl (Vgs - vt_cl)^2 with a smooth foot,
fitted by the model bench at Vgs 0.5 and 0.65 V on the sense block at each
corner (57 mA/V2 and 0.42 V at tt, run L5); the logic bench then passed all
70 searches (run L6).

### The reset test's first draft compared 11 bits with 10
Seen: every sample failed with the right values (36 of 36).
Cause: the outputs packed in an 11-bit vector against a 10-bit expectation.
Fix: the widths agree; the test was then shown to catch a flop without reset
(x_outputs 6 with half's reset removed from a copy of the RTL, by hand).

### The logic bench's operating point failed with IREF idle
Seen: "source stepping failed" before the transient (run L3, first try).
Cause: with trim_en low and IREF off the model leaves SENSE's node with no DC
path.
Fix: the bench starts from zero with uic, as the trim bench does.

### The eye's first measure read every eye closed
Seen: eye heights of -90 to -104 mV with the waveform visibly open.
Cause: the amplifier inverts (S21 near 180 degrees mid-band); the measure took
the positive correlation peak as the delay and ones as high.
Fix: the delay is the largest correlation in magnitude, and its sign turns
the output over before the eye is folded (run E1).

### The noise bench counted its load's noise
Seen: the known-answer test of a matched 6 dB pad through the bench's own
set-up read 9.03 dB (found by the tests of issue 7, item 8).
Cause: the 50 ohm load on RFOUT made noise, so NF held the load's too.
Fix: `noisy=0` on the load; NF counts the two-port's noise only (CI7 gives
the amplifier's figure).

### The amplifier's low-frequency corner shapes the eye at 10 Gb/s
Seen: S21 holds within 1 dB of its mid-band value down to about 0.3 GHz but
falls to -0.7 dB at 0.1 GHz, and its phase departs from the inversion by 56
degrees at 0.3 GHz (CI6's Touchstone at tt). The step response from that
Touchstone falls to half in about 0.3 ns and crosses zero near 0.85 ns
(arithmetic on the file, not a run); the PRBS7 eye through the model keeps
about a quarter of its swing at 10 Gb/s and half at 25 Gb/s (run E1).
Cause: Cin and Cout (10.8 pF) against 100 ohm, Cac (30 pF) behind RTC and the
40 nH choke against the collector line's 25 ohm each put a corner between 100
and 150 MHz; together they act as one near 450 MHz on a step.
Not mended: the specification asks 1 to 18 GHz and no eye; a receiver that
needs the 10 Gb/s eye open needs coupling and a choke ten times larger, off
the die. Written in the datasheet.

### The logic's outputs through kit cells (R17)
Change: spice/devra.sp puts a transistor-level sg13g2_buf_2 on VCC between
the logic and each level shifter's input and the comparator's clock, and an
sg13g2_buf_8 on the header's gate (3000 um of PMOS, about 4 pF); d_cosim now
drives only those cells' inputs.
Seen: the trim and start-up rows at tt unchanged (runs L1, L2; power
26.1231 mW, static buffers); in CI7 SENSE's peak above VCC during a search
fell at ss_hot from 0.143 to 0.135 V and at ss_cold from 0.144 to 0.136 V, the
mismatch samples there by up to 0.016 V (0.140 at tt, unchanged). Not looked
into further: the buffered edges of trim_en and cmp_clk are slower than the
ideal sources' 0.5 ns, and SENSE's peak is set during those edges.

### The review of issue 7's change (git diff 6be844a)
Read in four independent passes (files listed in the closing note).
Mended in their own commits:
- The four cells' gm spread prints 0 in every model run: not a slip. The
  extracted cells are identical to 15 digits in Y (the same geometry, no
  cell-to-cell coupling extracted, no mismatch drawn), as read from CI8's
  cell.dat.
- The model bench ran its own copy of the sp bench's transistor run; both now
  call one function (sp.transistors_at).
- dacref.py accepted a run's figures after a non-zero ngspice exit when its
  only error lines were tolerated ones; a crash or a time-out is now never
  tolerated (ss_cold, run REV1). Its pattern for failed gmin stepping never
  matched a line that runner's error pattern flags, and is gone.
- sigma.py read its logs with a parser of its own that passed error lines;
  it now uses runner's, and `make sigma-transient` reads a folder of its own
  run only, not whatever samples an earlier run left.
- A test of runner's stdout and stderr join could not catch the slip it named;
  its case is now one the old join hid. The flow test's worst slack is no
  longer the last line of its block; the model fit has a non-reciprocal
  S-to-Y case; the noise pad case's deck is the noiseless-load deck it
  describes.
- The flow bench cross-checks hold slack against the corner reports, as it
  did setup slack (run REV4).
- Texts that were false: the base line's cut-off (49.4 GHz, not 50.9), the
  DAC's and replica's currents at code 16 in the schematics (written at the
  old reference's 2.5 mA), the comparator clock's gate count, the start-up
  deck's reset timing, both circuit faults' patch texts under the fault, the
  flow's PLACE_DENSITY (the placer raises it to 0.75), the yield's failed
  samples (two without an operating point, one timed out).
- The datasheet names the run of each plot and sweep, reads its flatness
  figures from the run, fails on a missing bench log, and picks the worst of a
  two-sided row by its margin; the sweep and eye reports carry no machine
  paths; `make model-sweep` and `make group-delay` need a run's name.
Not mended: synth.py's Miller double count (above) and the generated views'
text that states it; the code bits and R6 check written in sp.py, noise.py and
startup.py each; rail.sp's copy of at_code.inc's sources; the eye and sweep
scripts' own ngspice calls (the sweep now uses runner's error check); time-outs
in seconds on single runs, kept as guards against a hung simulator.

## Issue 11: the lines as their header states, and the low-frequency corner

Runs RC1 (the re-centring, scratch) and the other runs of issue 11 in
docs/runs.md; the figures of the whole circuit at every corner are CI10's
(README).

### The Miller count, mended
Seen: synth.py's miller() added C_bc (1 + N gm K/2) to each base although
the cell bench's C_be, Im(Y11)/w with the collector AC-shorted, already holds
C_bc once (design notes of issue 6): the built base line's cut-off was about
49.4 GHz against the header's 48, its image impedance about 51.5 ohm.
Fix: miller() returns C_bc N gm K/2, its known answer worked beside its test
(8 fF x 4 x 0.0266 x 25 = 21.28 fF); the header states K = sqrt(L_G/C_G),
f_cG = 1/(pi sqrt(L_G C_G)) and f_cD, q of the network as written, and
tests/test_synth.py rebuilds all four from the element lines of the
committed view (L_G from LG1a, C_G from the pad's kit capacitance, the
feed's two C and the header's C_be and C_Miller; f_cD by eq. 2 on the full
section's LTRA card, its tap C and L_B). The pads grew from 6.47 to 6.98 um.
q is a choice: the header names the run that chose it (RC1) and says that
eq. 9 gives 1.5513 for lumped sections. The DC-drop line's budget follows N
(2 ohm x N x 2.5 mA), and the choke's tip C and its ladder come from the
part's constants.

### The low-frequency corner: parts off the die
Seen: Cin and Cout (10.8 pF on die), Cac (30 pF) and the 40 nH choke each put
a corner between 0.1 and 0.15 GHz; the PRBS7 eye at 10 Gb/s kept a quarter
of its swing (runs E2, E3) and the group delay at 1 GHz was 80 ps against 31
at 10 GHz (GD2).
Fix, in spice/lines_*.sp (synth.py's constants, each with its reason):
- Cin and Cout off the die: 2.2 nF and 4.7 nF, each with 0.1 ohm ESR and
  100 pH ESL on mounting pads of ESL/(2 K^2) = 20 fF (a 50 ohm pi, cut-off
  159 GHz). rfin and rfout are now their board side; the pads bl0 and ct4
  carry the lines' DC.
- The choke off the die as a three-section ladder of the broadband conical
  class (a 25 nH tip resonating at 47 GHz, a 1 uH body, a 10 uH base, each
  L || R || C with a shunt C after it): |Z| >= 529 ohm from 10 MHz to 40 GHz,
  its pole against the line's 25 ohm at 0.36 MHz. Its tip's 40 fF is absorbed
  at cm as before.
- RTC's DC return: R_RET (1 ohm of metal) from rtc_m to top, the choke's far
  end that the header holds at VCC; Cac stays for the band. The collector
  termination keeps its 50 ohm down to DC (S22 from 10 MHz to 1 GHz -19 to
  -31 dB in RC1).
- vbias's board capacitor, 1 nF behind 1 nH and 2 ohm (ESR and a damping
  resistor against the on-die Cdec, resonance near 0.58 GHz), and RS removed
  from the replica ("The drawn core in procedures; the replica without RS",
  below): RTB returns to vbias, whose own
  impedance below Cdec's corner was RS and the replica diode, 120 ohm (S11
  near -5 dB, gain +3 dB at low frequency); now it is the replica node, about
  20 ohm, decoupled from about 8 MHz up.
Why nF and not 100 nF: RFIN and RFOUT carry DC, so each coupling capacitor
charges at power-up, RFIN's from the replica's DAC current alone (1.6 mA at
code 0): 100 nF would take about 55 us against the locked start-up row's
10 us. vbias's capacitor is bounded twice: by the trim, tau = (20 + 2 ohm) x
(C_VB + Cdec) under R4's 25 ns, and by the start-up row. With 2.2 nF (50 ns)
the fused-0 start-up case, whose DAC gives 1.6 mA, charged C_VB and Cin
until 4 us after the ramp and its bench's 5 us ended before the current
settled (settle_f0_us 999, run L11); 1 nF (24 ns) charges in about half the
time, and the start-up bench now runs to 6 us (VDDH first: 7.7 us as before).
What stays: below the board capacitor's corner (about 8 MHz) RTB sees the
replica's 20 ohm, so S21 carries a shelf of up to +0.8 dB between about 1
and 10 MHz and S11 rises to -5 dB at 1 MHz (RC1, ss_hot, the 1 nF case); a
receiver fed with long runs (PRBS31) sees that shelf as a slow baseline
step. A lower bias impedance at DC (a buffered replica) would remove it; not
built.

### The trim with the parts off the die
Seen: the trim at tt (scratch decks of build/scratch/tr, RS shorted in the
extracted netlist) ended at code 16 with 11.09 mA when RFIN and RFOUT had
their 50 ohm (the board capacitors charged from the bias during the search),
at code 8 with 8.83 mA when only RFIN was open, and at code 12 with
9.95 mA (0.5 %) with both ports open.
Cause: RFOUT's 4.7 nF to its load hangs on the collector line, so SENSE, which
the line follows, moves 100 mV in about 2 us at 1 LSB of imbalance against
the 400 ns a decision waits; and RFIN's capacitor, charging from vbias,
holds the bases down for about 1.5 us after the DAC starts.
Fix: the trim procedure leaves RFIN and RFOUT open (the trim bench and the
logic benches: 1 Gohm, a DC path); vbias charges its board capacitor before
the cells come up (0.7 us more with the first 2.2 nF; the cells settled near
2.0 us), so the untrimmed current is read from 2.0 to 2.5 us, IREF comes on
at 2.5 us and TRIM_START at 2.6 us (tstop 7.6 us, 0.6 us more a trim run).
The start-up bench keeps the board's source and load (benches/board.inc):
there the capacitors charge as they would in use.

### Re-centring (run RC1)
With the corner moved, S21 at 1 GHz no longer sits on the old corner's skirt:
it rose by 0.5 dB at every corner, and with f_cG 48, q 1.2, L_TB 200 pH the
flatness at ss_hot became +-1.08 dB (to 20 GHz +-1.11, over the stretch
row's 1.0). Over f_cG 46..51 GHz, q 1.1..1.25 and L_TB 200..400 pH at ss_hot,
then ff_cold, tt and ss_cold: f_cG 47 GHz, q 1.15, L_TB 300 pH gave +-0.97 dB
at ss_hot (+-0.98 to 20 GHz), mu 1.087 at ff_cold, S11 -11.9 dB at ff_cold;
400 pH took ff_cold's mu to 1.03 and S11 to -9.9 dB.

## The drawn core in procedures; the replica without RS

### layout/core.tcl repeated its wire sequences (review repair)
Seen: the same sequences of rectangles and vias stood in many places: an M3
line ended by a via2 or via3 (drops, channel risers, bus entries, lshv joins),
the tap ring with an n-well round it, the gate contact's Metal1 stub, the
npn's base and collector bars, source ties, stripe vias, the vss lines to the
riser, TopVia1 with its pads, and each MOS's generator flags.
Fix: one procedure each (m3to, tochan, tovss, ring with a well margin, gstub,
bbar and cbar, tie, stripevias, tied1, toconn, vssline, topvia, mos). The
drawing is the same: every primitive the script draws with (rectangles,
placements, rings, pins, labels, generated devices) was logged before and
after, and the two logs hold the same 7,549 calls (76 of them, by diff, in another
order); the GDS is the same byte for byte but for its date stamps, and
build/extracted/core.spice the same byte for byte (run LA1).

### The replica's series resistor moved the low-frequency match (issue 11)
Seen (issue 11's integration sweeps, not a recorded run): +3 dB of gain and S11 near -5 dB at low frequency.
Cause: the base line's termination RTB (50 ohm, spice/lines_*.sp) returns to
vbias; below the on-die Cdec's corner (tens of MHz) RTB sees vbias's own
impedance, RS (100 ohm rppd between the replica's diode node idac and vbias)
plus the replica diode, about 120 ohm.
Fix: RS removed from xschem/replica.sch and the drawn core. The replica's
ports are idac and vss; core.sch joins its idac, the DAC's iout and the vbias
pin in one net, vbias. vbias is now the replica node: four Nx = 1 HBTs at
0.625 mA with their 40 ohm emitter units, about 20 ohm; tau with Cdec (76 pF)
1.5 ns on die, about 45 ns with the off-die 2.2 nF then planned for vbias, about a ninth of a
trim step's 400 ns (the lines now carry 1 nF: about 24 ns). In the layout the vbias pin comes down on Metal2 from the
former idac bus at RS's place (x = 362); the DAC stays where it was, so the
outline (76,807 um2) and every pin's place are unchanged, and the replica's
common centroid (R23) is untouched. Without RS the mirror ratio at code 16
rose by 0.8 % (ff_cold) to 4.2 % (ss_hot): 4.012 tt, 3.852 ss_hot, 3.959
ss_cold, 4.161 ff_cold, inside the row's 3.61 to 4.23 (runs LB2, LB3).

### The core bench's probe of the replica node
Seen: the core bench (and the model's bias deck) stop with "vw equals
what?": the row gives no value (run LB7).
Cause: they read v(xcore.idac), an inner net that the change merged into the
vbias pin.
Fix (not in this part's files): read the node at the pin, v(vbc) in both
benches/core_mirror.sp and benches/model_bias.sp, and drop RS from their
comments; runs LB2, LB4 and LB6 used a scratch copy with only that changed.

### The replica emitter fault is caught by a hair
Seen: tests/faults/replica_emitter_unit_short.patch (the replica's units
3.5 um long) gives 3.608 at ss_hot against the row's 3.61 (run LB4): caught,
by 0.002; with RS it gave 3.47.
Cause: without RS the ratio rose by 4.2 % at ss_hot, and the fault takes
6.3 % off it; the band was set from the ratios with RS.
Fix: none here (the band is signoff/core.toml's, and the design is not to be
weakened for a fault); whether to set the band again from the schematic's
spread without RS (3.85 to 4.16) was left to issue 11's integration, which
set it to 3.75 to 4.23.

## Repairs after the review (benches)

### The start-up bench did not watch the fixed cell's switch (R26)
Seen: startup.sp saved dac5's switch inputs sw4..sw0 and swh only; swf, the
fixed cell's switch (level shifter XLF, whose input is VCC), could have
moved once the rails were good, or ended off, with no figure showing it.
Cause: swf came with R26's fix of the VDDH-first start-up, after the bench's
switch list was written.
Fix: swf saved and counted in code_moves by the same rules (once VDDH has
passed 1.2 V with VCC up; in the VDDH-first case once VCC has passed 95 %),
and wanted on at the end of every case (else a switch fault, settle 999).
Run BF1: no move in any case at tt at either rail end; swf is low from the
start with VCC first and at VDDH in the VDDH-first case until VCC rises.

### dacref's own rows ran without self-heating, the extracted core with it
Seen: xschem/dacref.sch set selft = 0 on all 40 of dacref's HBTs, so the rows
of signoff/dacref.toml (its schematic) ran without self-heating; the
extracted core, on which every whole-circuit row runs, has the same devices
as `npn13g2 nx=1` (build/extracted/core.spice, the xref_ instances), that is
the kit's default selft = 1.
Cause: selft = 0 was set against the whole circuit's failing operating point
on the schematic ("The whole circuit's operating point failed with dacref in
it", above); an extraction carries no instance parameter that is not drawn.
Fix: self-heating on in the schematic, the kit's default and the real
device's behaviour; selft = 0 carried into the extracted core instead would
have made the whole circuit's rows less true to match a convergence aid.
dacref's block rows pass at every corner (run BF5), against the same run
with selft = 0 (run BF6): currents within 0.05 % (the DAC's at code 16 that
much lower), phase margin within 0.06 degrees, the PTAT loop's gain within
0.004, the rail figure 0.434 % at tt either way, the start-up error 0.0006 %
against 0.0009 % at ss_cold. The extracted core is the same
text before and after, so no whole-circuit row can move; LVS still matches
(run BF7). Not rerun: `make sigma` and `make crossings` (outside CI), whose
schematic runs had lost operating points to self-heating in dacref before.

### The routed logic's density rules with the flow's fill
Seen: with USE_FILL = 1 (now in flow/config.mk) the kit's minimal deck gives
13 density items (runs BF12, BF13), as in FL3.
Cause: density_fill fills routing layers and only in the core area, 41 % of
the die, with Metal1 full between the rows' rails; the kit's filler fills
inside a chip's seal ring only (run BF14).
Open: the chip's fill; docs/flow.md lists each item with its density.

## The eye on transistors and the model's eye figures

`make eye-tr RUN=name` (benches/eye/eye.mk, outside CI) runs the command bench
eye_tr of benches/eye/eye_tr.toml (signoff/devra.toml and one bench) at tt and
ss_hot (EYE_TR_CORNERS), one corner after the other: the trim at the corner on
the bias view (runner.trim_code()), then benches/eye/eye_tr.sp on the RF view
with the extracted core at the trimmed code (at_code.inc, the code read back
and the operating point's cell current checked against the trim's, as the sp
bench does), a 50 ohm source and load, benches/eye.py's PRBS7 pattern, and its
measure(). It names no node of the lines: it includes spice/lines_rf.sp and
devra_analog.sp as sp.sp does. Its table is build/eye_tr/eye_tr.md, its plot
docs/eye_tr.png. The model bench now also prints the model's eye on its own
card: eye10_pct, eye10_mv and eye25_pct (benches/eye.py's run_model(), the
deck of `make eye`, so the two give the same figures: runs EM1, EM2, E4).

### The eye's source began at its first bit's level
Seen: with the source's start moved to the pattern's mean, the model's 25 Gb/s
eye opened from 41.8 to 43.3 mV at tt and from 36.2 to 37.6 mV at ss_hot (runs
E3, E4); the 10 Gb/s eyes moved by under 0.1 mV.
Cause: the transient starts from the operating point, which ngspice takes at
the sources' values at t = 0; the PWL began at the first bit's level, -25 mV or
+25 mV open circuit, while the pattern's mean is +0.2 mV (64 ones, 63 zeros).
The couplings were charged to that level and let it go through the judged
passes with their own time constant: about 1.5 ns today against 5.08 ns a
pass at 25 Gb/s. With the off-die coupling then planned (up to 0.5 us) it would
hardly decay within the run: a drift of about 0.6 mV at the input over the
two judged passes at 10 Gb/s (12.5 mV falling with 0.5 us from 12.8 to 38.2
ns), some 1.6 mV or 2 % of the output swing (arithmetic, not a run).
Fix: the source holds the pattern's mean for one bit (eye.LEAD_UI) and then
starts the pattern with an edge like any other; measure() begins at the
pattern. The operating point so charges every coupling to where the pattern
keeps it, whatever its time constant, and only the circuit's fast parts
settle in the first pass. `make eye`, the model bench and `make eye-tr` use
the same source.

### The transistors' eye against the model's (run ET1, tt, present lines)
Seen: 10 Gb/s 17.5 mV, 24 % of a 72.8 mV swing, 23.1 ps pp jitter on the
transistors against 17.3 mV, 25 % of 68.1 mV, 23.9 ps through the model (E4);
25 Gb/s 43.8 mV, 58 %, 6.4 ps against 43.3 mV, 57 %, 6.4 ps. The model follows
the transistors' eye within 1.3 points of the swing; the 10 Gb/s eye is still
closed to a quarter by the low-frequency corner (the note above on it).
Time: the trim 111 s, the 10 Gb/s transient 921 s, 25 Gb/s 315 s, 1347 s in
all at tt; both corners about 45 minutes one after the other. Both transients
took about 1,350 time points a ns (50,869 in 38.2 ns, 21,635 in 15.3 ns): the
circuit sets a step near 0.75 ps, finer than the bit grid's 2.5 and 1 ps, so
the time goes with the simulated time, and fewer steps a bit would not
shorten it.
Not run here: ss_hot on transistors, and any run on issue 11's new lines
(both in run ET2, after the line change).

### The model's eye in the model bench
Added: after its S21 comparison, benches/model.py runs eye.run_model() at 10
and 25 Gb/s on the card it has just written, with the corner's VCC, VDDH and
temperature from signoff's variables as deck lines (the model needs none of
the kit's models). A failed run raises eye.EyeError, a BenchError: the bench
exits 1 and prints no figure. Cost: 1.0 s of a 150 to 170 s model run at tt
(run EM1). The row itself (model.eye10_pct >= 70 at tt and ss_hot) was left
to add to signoff/devra.toml with the line change (row model_eye since); at today's figures (25.4 % at tt, 27.6 %
at ss_hot, runs EM1, EM2) it would fail until the line change lands.

### The rail bench read the cells before vbias had charged (run L16)
Seen: bias_rail 3.4 to 11.8 % in the first whole run with the board's parts
(L16): the cells at 3.0 V, read 2.5 to 3.0 us, were still rising.
Cause: rail.sp kept 50 ohm on RFIN, so RFIN's coupling capacitor charged from
vbias with the board capacitor after the DAC came up, past the first hold.
Fix: the rail bench's RF ports open (its row is the bias at a fixed code; the
capacitors' charge at power-up is the start-up bench's) and its first hold
0.5 us longer: 0.425 to 0.437 % (L17).

### The eye (runs ET2, E5)
With the corner under 1 MHz and the group delay flat to +-2.7 ps from 2 to
18 GHz, the seeded PRBS7 eye on the transistors is 97 % of the swing at 10
and 25 Gb/s at tt and 96 / 91 % at ss_hot (ET2), against 24 % at 10 Gb/s
before (ET1); the model's eye of the same pattern on its cards agrees within
1.1 mV (E5). The model carries the board's parts as the lines do, and its
r_vbias is the replica node's resistance read on the transistors (25 to 39
ohm over the corners, L16): its low corner lies within 3.5 to 9.4 % of the
transistors' and its shelf between 1 and 30 MHz within 0.8 dB.

### Mended since issue 7's review
synth.py's Miller count (above); the code bits and the R6 check, now
runner.code_bits / check_at_code / run_at_code for sp, noise, startup, the
model, the eyes and the model sweep; rail.sp reads at_code.inc ("Repairs
after the review (benches)", above); the planted-slip check and the reset test's catch are make
targets with recorded runs (BF11, BF8, CS2).

### The trim yield's bias bench lost more samples (run TY2)
Seen: 8 of 100 process samples had no operating point in benches/model_bias.sp
at its 85 C point (the temperature fit), a gain-cell HBT stalling with
"timestep too small"; TY1, before issue 11, lost 3. Every sample that ran
trimmed within 4 % (92 of 92, worst 1.56 %).
Cause, not proven: the 85 C operating point starts from the 27 C solution of
a circuit whose vbias is now the replica node itself (RS removed), with the
HBTs' self-heating; the known trap of self-heating at a cold start. Not
mended: the bench is outside CI and the samples are listed as not run, not
as passes; a nodeset at the 85 C point is the next thing to try.

### The review of issue 11's change (git diff f74d272)
Read: the diffs of synth/synth.py, benches/sp.py, model.py, model_bias.sp,
core_mirror.sp, trim.sp, rail.sp, startup.sp, startup.py, noise.py,
runner.py, eye.py, eye/eye_tr.py, eye/eye_tr.sp, model/devra.va, .ci/run,
tests/catch.py, flow/config.mk, flow/flow.mk, the texts of xschem/replica.sch,
core.sch and dacref.sch, and the two circuit-fault patches. layout/core.tcl
was checked by its byte-identical extraction (LA1), not line by line.
Mended in their own commits, after CI10 (no figure of CI10 depends on them):
- The two circuit-fault patches' texts gave figures of runs before the lines
  changed (6.29 dB, LB5) and the mirror band's old edge (3.61): they now give
  CI10's fault runs (6.69 dB at ss_hot; 3.608 and 3.736 against 3.75); their
  hunks are byte-identical.
- benches/eye/eye_tr.py carried its own copy of the R6 check: it now calls
  runner.check_at_code (ET3: every figure as ET2's at tt).
- tests/catch.py gathered its patches twice (the duplicates tool): one
  function now (CR3, CS4).
- synth.py's command-line help called its defaults (48e9, 1.2) the design:
  it now says they are the design before issue 11 and that make synth passes
  47e9 and 1.15. Moving the defaults themselves made test_other_stage_count
  fail: with its case file's cell, six stages at 47 GHz and q 1.15 drop
  30.1 mV against the 30 mV budget (a note for the six-stage issue), so the
  defaults stay.
Not mended: the trim yield's lost samples (above).

## The trim logic of issue 15 (R27, R28)

### The decision by release and the START rules
rtl/devra_trim.sv now keeps the header on while a code settles
(SETTLE_CYCLES 16: six of the base line's 264 ns with the board's 50 ohm
source) and opens it (hdr_off, the header's gate net trim_en) for
MEAS_CYCLES 2 before each compare and through it: SENSE starts each decision
at VCC and the comparator reads its direction against VCC, so no decision
inherits SENSE's state on Cout's 4.7 nF. A search is 6 x 19 = 114 clocks, 117
from a START edge (11.7 us at 10 MHz; 33 clocks before). bias_ok (two flops
reset to 0) starts a 30-clock hold-off, restarted while it is low: a START
that comes with bias_ok's rise or before it waits 30 clocks more (147 from
bias_ok's rise to DONE, runs LG1, LG2); one that comes 30 clocks or more
after it waits for nothing. The START rules are in the module's header. One
choice beyond the issue's text: a START in a running search keeps DONE low
at that search's end, and the second search begins one clock later (232
clocks from the first START), so a tester never reads the first result as
the answer to its second START; and a request that waited on a search the
bias then stopped is answered by that stop's DONE and TRIM_ERR and cleared.

### The routed logic outgrew its die
Cause: the hold-off count, the bias_ok synchroniser, the request, the
refusal and the measurement state take the logic from 33 to 45 flops and
2,890 to 3,930 um2 after synthesis; in the 100 x 100 um die's 4,164 um2 core
the global placer stopped at 103 % utilisation (GPL-0301).
Fix: a 112.3 x 112.1 um die with a 76.8 x 76.9 um core on the cells' grid
(flow/config.mk); run LG5 routes clean with 48.7 ns setup and 0.06 ns hold
slack.

## The sense path and the rails of issue 15 (R27, R28)

### SENSE integrated the decision on the board's 4.7 nF (R27)
Seen (the review's run and L9): with the board's 50 ohm load on RFOUT the
trim ended at code 8, -11.8 %, TRIM_ERR low; with RFIN's source alone it
ran the other way. The header was off for the whole search, so each decision
read SENSE's level, the integral of every earlier imbalance on Cout (4.7 nF
behind the choke): coming back from the compliance at half an LSB takes
about 6 us against a decision's 0.4 us.
Fix: a decision by release. The header stays on while a tried code settles
(SENSE at VCC, the cells at their normal Vce, IREF's excess or shortfall
through the header) and opens for a 300 ns window before the compare; the
comparator reads the sign of SENSE - VCC, VCC taken at the header's source.
At the threshold (IREF equal to the cells' current) the header carries
nothing, so SENSE starts every decision at the threshold whatever hangs on
the ports, and nothing that conducts between SENSE and VCC (the off header,
the low clamp) moves the threshold. The signal: with the ports open SENSE
moves 54 mV for 44 uA of imbalance in the window (the cells' own 1.2 kohm of
output resistance stops it there); with both ports loaded 4.9 mV (Cout takes
the charge). Scratch decks with the header and the code driven by sources
(runs RL1 to RL3, not kept).

### What the window leaves behind, and the settle it needs
Seen (run RL1, both ports loaded, 1.6 us settles): code 12 (44 uA too
little) read 1.5 mV and a wrong decision after a window at code 8. The
window pushes up to IREF's imbalance x 300 ns (0.35 nC at 1.15 mA) into
Cout; with the header back on, the choke, Cout and the 50 ohm load ring it
out at about 0.7 MHz, and 1.6 us later 50 uA still flowed in the load.
Also seen: the StrongARM's kickback on SENSE (its 6 x 6 um input gates)
against a stiff VCC on the other input read as about 3 mV of offset.
Fix: the comparator sees SENSE and VCC through a matched pair, 2.0 kohm rppd
and 0.5 pF cmim each (sense.sch): the kickback lands alike on both (run RL2:
the same decision right). With 2.4 us settles every decision of RL3 was
right, code 12 after codes 0, 8, 16 and 31 alike (4.9 mV each time); with
1.6 us only the jump from code 0 to 12 (3.4 mA of imbalance before) read
wrong, a jump no search makes (its largest step is 8 codes). SETTLE_CYCLES
stays 16: the largest error left is about 35 uA (0.35 %) after a 1 mA
window, inside the budget, and each 4 more clocks cost 2.4 us a trim run.

### The logic could not see VDDH (R28)
Fix: biasdet (xschem/biasdet.sch): an NMOS on vbias against a 0.5 uA
pull-up, then an inverter, bias_ok high once vbias passes about 0.45 V
(0.85 to 0.95 V when biased, 0 without VDDH); the logic's hold-off counts
30 clocks from it. vbias passes the threshold 0.6 to 0.9 us after VDDH's
ramp begins (run TB2: 0.58 us at ff_cold, 0.93 us at ss_hot), and the
first window opens 4.8 to 5.0 us after it. With VDDH 10 us late or rising inside
the search an ungated logic would have run, ss_cold trims right (TB2).

### The trim deck's measurements divided by a rail that is down
Seen: with VDDH first (vf = 1) every `let` that scaled a logic net by v(vcc)
failed (VCC is 0 V until 3 us): no figure. Fix: scaled by the corner's
VCC (vddc).

## Issue 15: the fused code over temperature (R29)

### One trim at 27 C did not hold over -40..85 C
Seen: the whole circuit fused at the code trimmed at 27 C, the cells' current
read from a transient (benches/tempread.sp, run FT1): tt code 12 9.697 /
9.950 / 10.123 mA at -40 / 27 / 85 C (-2.54 / +1.74 %), ss code 17 -2.01 /
+1.22 %, ff code 8 -2.70 / +1.96 %: about +0.034 %/K, with the trim's own
error (up to 1.68 % in CI10's samples) -40 C reached about -4.2 %.
Cause: dacref's PTAT share (45 %, set so that ss_hot and ss_cold need about
the same code, "The corners spread the need" above) gave I_ref +0.047 %/K
(its PTAT part +0.33 %/K, Vbe/R2 -0.18 %/K with rppd's +170 ppm/K); the
mirror chain (DAC, replica, cells) takes off only 0.013 %/K (operating-point
sweeps of the schematic core, scratch, run DX1: I_ref -3.5 / +2.5 % against
the cells' -2.5 / +1.7 %).
Fix: a 38.5 % PTAT share, R1 20 -> 23.2 um (I_p 21 -> 18 uA) and R2 35.3 ->
31.3 um (Vbe/R2 154 -> 173 uA): I_ref 281 uA at tt as before, +0.014 %/K.
The PTAT mirror's count (2 : 10 instead of 2 : 12, DX1: the same figures
within 0.1 %) would have done it too, but moves the mirror's common
centroid; two resistor lengths move no other device. Fused at its 27 C code
the cells now read tt -0.28 / -0.15 %, ss +0.22 / -0.61 %, ff -0.41 / +0.04 %
(FT2), and tt's 8 mismatch samples at code 12 -0.72..+0.08 % at -40 C and
-0.48..+0.24 % at 85 C (FT3). What is left is Vbe's curvature (both ends a
little below 27 C's value at tt) and ss's smaller PTAT slope. Trimmed codes
at each corner's own temperature: tt 12, ss_hot 17, ss_cold 17, ff_cold 8
(TR2, TR3; CI10: 12, 16, 18, 9), ff_cold's 8 samples 6..10 with at most
1.40 % (TR4): inside 2..29. The mirror row is unchanged (4.012 tt, 3.853
ss_hot, 3.958 ss_cold, 4.160 ff_cold, LC2), and so are dacref's rows (DR3).
A flat current leaves gm to fall as 1/V_T: the model's S21 at 10 GHz at tt's
code now spans 10.80 to 9.72 dB from -40 to 85 C (MS5; 10.74 to 9.76 with
the former share, MS4).

### dacref's loop-gain deck lost its operating point at ss_hot
Seen: with the new R1 and R2, dacref_lg.sp at ss_hot failed gmin and source
stepping and the transient op ("timestep too small" in QA1), so the four
dacref rows gave no value there (run DR1); tt, ss_cold and ff_cold converged.
With starting guesses on QA's and QC's Vbe and on the mirror gate, c and vg,
ss_hot converged and ss_cold fell to the transient op instead, whose small
signal gave t0_db 48 against 64 dB at the same operating point (DR2).
Cause: the self-biased loop's operating point is a continuation problem with
a fold ("The whole circuit's operating point failed with dacref in it",
above); which corner fails moves with every change.
Fix: .nodeset on the Vbe nodes only (0.7 V): every corner converges directly
with no stepping failure, and the same figures as the runs that did converge
(DR3). startup_err_pct still compares the state with a start-up from zero.
Still exposed: the core bench's fourth operating point (the replica off, the
pin pulled 0.2 V lower, code 31 with half) at ff_cold now needs ngspice's
transient fallback (LC1, LC2; directly on b806a7e, LC0); its ratio_full is
4.1539 against 4.1548 on b806a7e, and signoff prints the note.

### The clamp row had nothing left for mismatch to act on (run CI11)
Seen: sense_clamp_mismatch gave 6.0e-6 % in all 8 samples at tt, and
signoff refused the row (nothing showed that mismatch acts): at the new
threshold, SENSE = VCC, the off header and the low clamp have no voltage
across them and carry nothing; what was left was a junction's leakage.
Fix: benches/sense.sp reads the block's current 10 mV either side of the
threshold, the window's signal range with the board's load (run RL3: about
5 mV at a tenth of an LSB), and takes the larger: 0.0002 % of IREF at
worst, with a spread over the samples (run SN1). A current there takes from
the imbalance that the window reads, not from the threshold.

### What issue 15's rows cost in CI (run CI12)
The trim runs, from their run folders' times in CI12 (each on one core):

| runs | count | CPU s | a run |
|---|---|---|---|
| locked trim rows: nominal and rail ends (with sense_rise, power) | 9 | 1,072 | 119 s |
| locked mismatch samples (with sense_rise_mismatch, and R29's tt samples) | 32 | 3,410 | 107 s |
| R27: both ports loaded, every corner, both rails | 8 | 901 | 113 s |
| R27: RFIN alone, tt and ss_cold, both rails | 4 | 447 | 112 s |
| R27: RFOUT alone, tt and ss_cold, both rails | 4 | 418 | 105 s |
| R28: VDDH first, 10 us late, inside the search (ss_cold) | 3 | 358 | 119 s |
| R29: ss and ff trimmed at 27 C | 2 | 204 | 102 s |
| R29: the reads at -40 and 85 C after the 13 runs at 27 C | 13 | 594 | 46 s |

A trim run now simulates about 17.5 us (the hold-off 3 us after bias_ok, six
decisions of 1.9 us, the read after DONE) against 7.6 us before: the longer
search costs every run about 8 us and the hold-off adds 3 us (from bias_ok;
the old bench began its search at 2.6 us). Two changes keep CI under its
aim: the trim deck's reltol 1e-3 (30 % fewer Newton iterations, run RT1) and
a sine TRIM_CLK (half the time points, run RT2). The new rows add 21 trim
runs and 13 reads, about 2,900 CPU s, a little over 6 minutes on 8 cores;
CI12 took 1556 s in all against CI11's 2197 s with the pulse clock and
CI10's 1135 s. R27's 8 mismatch samples with both ports loaded stay outside
CI (run TB5): about 900 CPU s more.

Not mended: the trim yield's lost samples (above; mended in issue 15, run TY3).

## Issue 15: repairs from the review

### The trim yield's lost samples: ops after a step, not the 85 C point (runs TYD1, TY3)
Seen: TY2 lost 8 of 100 process samples in benches/model_bias.sp, put at its
85 C point. Rerun one by one with that deck (TYD1), most stopped elsewhere:
seed 19 at the first replica-off point (its 85 C point had run), seed 57 at
VDDH 3.0 V, seed 31 at 85 C, seed 91 at code 15; each lost point left NaN in
the HBTs' temperature limiting, and every op after it failed too. Seed 19's
replica-off op converged when taken straight after the first op, not after
the VDDH and temperature points; seed 31's op at 85 C failed from a solution
at 77 C and, in a sweep's first point, from one at 85 C itself; seed 91's op
at code 15 failed from zero and the nodesets as well. TY2's note named a
nodeset at 85 C: the bases' and vbias's nodesets were there already, and at
the replica-off points they pull against the pin.
Cause: an op is a fresh Newton start (the junctions set to their critical
voltages), remembering of the point before only its node voltages, the
self-heating nodes among them; for some process samples the gain cells'
Nx = 1 HBTs (self-heating on) find no way from there to the solution: the
known trap of self-heating at a poor start. Which point is lost moves with
the sample and with the order of the points.
Fix: only the bench's own point (code, VDDH, temperature) is an op; every
other point is the end of a DC sweep from it, each step a Newton solve from
the last, printed only when the sweep is seen to have reached it. One node
moves the code's five bits and VDDH together (behavioural sources): the code
below, the code above, the code again, 3.0 V, 3.6 V, and back; the replica-off
pin walks from the 0.05 V step under the working vbias to 0 and -0.2 V; each
temperature point is walked in ten steps from the bench's own, after
`reset` (from zero and the nodesets, as the first op). The first cut lost
seeds 41 and 53, which TY2 had run, at the step where the five level
shifters flip: that step needs more than a sweep step's 50 Newton
iterations, and ngspice's fallback, a fresh op there, failed; itl2 = 1000
for that sweep only (raised for the whole deck it slowed each op's gmin
stepping, 84 s against 34 s for seed 1). The printed figures are those of
the old deck where both ran (seed 1: every figure to its last digit but
i_vddh36_ma 10.3389 for 10.339 and iout_ma 2.57908 for 2.57906).
trim_yield.py now names the failed stage and the last figure printed before
the stop, and any exception leaves the sample listed as failed with its
cause, never dropped.

### The parallel build's xschem message (runs XB0, XS1, XB1, XB2)
Seen: "create_tmpdir(): failed to create /tmp/xschem_web_..., aborting" in
CI10's build and in 2 of 6 clean clones built with `make -j8 all` and an
empty HOME (XB0). The netlists came out right (xschem goes on without that
folder), but the build raced.
Cause: xschem 3.4.7 makes a start-up folder XSCHEM_TMP_DIR/xschem_web_ plus
ten letters drawn by rand() seeded with the second (only seven letters ever
come up); calls started in the same second try the same names in /tmp and
one gives up after five.
Fix: each netlist rule gives its xschem call its own XSCHEM_TMP_DIR,
build/xschem_tmp/<cell>, through --tcl (run before xschem.tcl sets its
default of /tmp). Eight calls started together, ten rounds: 30 messages with
the shared /tmp, none with their own folders (XS1); five clean clones with
`make -j8 all`: none, at the change and again at the last commit of these
repairs (XB1, XB2).

## The board's coupling capacitors (R30)

### Their stated class did not match their model (runs BT0, BT1, BT2)
Seen: synth.py named Cin (2.2 nF) and Cout (4.7 nF) "X7R class, 0402" but
wrote ESL 100 pH on 20 fF pads, a 50 ohm pi to 159 GHz. A chip capacitor of
that class has an ESL near 0.4 nH: a 0.45 rad section of 100 ohm at 18 GHz,
|Gamma| about 0.31 each, against S11 -11.9 dB at ff_cold (CI12).
Cause: the class was named by value and case size, not from the figures that
the model holds.
Fix: the parts are named as the class that is modelled, a broadband
(ultra-wideband) multilayer capacitor mounted series on the board's 50 ohm
line, with the insertion and return loss to 40 GHz that its elements give
(synth/coupling.py, written in the lines' headers by `make synth`; a test
rebuilds them from the element lines): Cin IL <= 0.032 dB, RL >= 22.8 dB from
10 MHz to 40 GHz, both parts IL <= 0.011 dB, RL >= 35.9 dB from 1 GHz. The
element values were unchanged then; Cin is 3.3 nF since R31 (Cin IL <= 0.019
dB, RL >= 26.3 dB). The rows' tolerance to the part is two runs of
the sp bench in a copy of the tree with one change (`make board-esl`,
`make board-pads`); at tt only so far, against the unchanged circuit (BT0,
equal to CI12 at tt to the last digit): ESL doubled to 200 pH, pads kept at
20 fF (IL <= 0.344 dB, RL >= 11.3 dB to 40 GHz; BT1): S11 -13.36 to
-10.48 dB, S22 -17.84 to -13.16 dB, mu 2.17 to 1.59, flatness +-0.34 to
+-0.49 dB; pads doubled to 40 fF (IL <= 0.162 dB, RL >= 14.6 dB; BT2): S11
-16.53 dB, mu 2.05, flatness +-0.28 dB. Every sp row holds at tt in both.
Open: the other corners. mu fell by 0.59 at tt with the ESL doubled, and
ff_cold's mu is 1.088 as built (CI12): the full runs on the final circuit
decide whether a part twice as inductive is still allowed.

## Issue 16: the low end for long runs (R31)

### Below the board capacitor's corner the input was not terminated
Seen: at ss_hot S21 stood 0.83 dB above its 1 GHz value at 2.2 MHz and S11
was -7.3 dB at 2 MHz (the review's run); no row looked below 10 MHz, and the
eye used PRBS7 with the couplings charged to its mean.
Cause: RTB (50 ohm) returns to vbias, which was the diode-connected replica's
node, 25 to 39 ohm (run L16), until C_VB and Cdec short it above a few MHz:
the base line's termination was 75 to 89 ohm at low frequency, 50 ohm above.
Fix: the replica inside a buffer's loop (xschem/vbuf.sch): the DAC's current
enters rep, the replica's collectors (through RCR), and a follower MF from
rep drives vbias, the replica's and the lines' base node; the loop holds
vbias where the replica carries the DAC's current, at the loop's low output
impedance. On the drawn core vbias measures 0.13 ohm at 100 kHz and about
2 ohm at 20 MHz at ss_hot (the model bench's points, run MD1), and the sp
rows from 2 MHz hold at every corner (runs SX1, SX2, CI13).

### An npn13G2 follower: transients that stopped (runs VB1, VB2, VB5, VB6)
Seen: the first buffer, an npn13G2 follower with its collector on VDDH
behind 1.1 kohm and a 1 kohm base resistor, measured 0.07 to 0.24 ohm at
10 kHz on the schematic (VB1) and settled a 100 uA step without ringing
(VB2), but the trim's transient stopped with "timestep too small" at the
follower at ss_hot (5.68 us, the first search step, VB5; the drawn core at
0.64 us, VB6), and the npn13G2v's at ff_cold during the power-up (VB6).
Cause: the follower charges vbias's 1 nF and Cin at power-up and after a
code step; with its collector resistor (needed against npn13G2's 1.7 V
BVceo on a 3.0 to 3.6 V rail) it saturates, and the self-heating HBT model in
saturation is where ngspice lost its step.
Fix: MF, a thick-oxide NMOS (sg13_hv_nmos) source follower with its drain on
VDDH: the rail may stand across it, it needs no collector resistor and never
saturates, and its gate draws nothing (the mirror sees the whole DAC
current). Its transients ran at every corner (VB7) and on the drawn core
(TR5, SU3, CI13).

### The replica's collectors one Vgs over vbias: the mirror fell (runs VB3, VB4)
Seen: with the replica's collectors on rep itself the mirror (the core's row,
3.75 to 4.23) fell to 3.66 to 3.74 (VB3).
Cause: rep stands one Vbe (npn) or one Vgs (MF) over vbias, 1.7 to 2.1 V,
where the cells' collectors sit near VCC (1.07 to 1.31 V): the replica's
Early effect and self-heating at the higher Vce give it more current per
Vbe than the cells.
Fix: RCR, 300 ohm from rep to the replica's collectors (repc): at the trimmed
2.5 to 2.8 mA it drops about 0.8 V, so the replica's Vce is near the cells';
the mirror is 3.86 to 4.12 on the drawn core (LY8) and the row holds.

### MF's width and current: the DAC's headroom and a peak near 50 MHz (runs VB8, VB9)
Seen: with MF 40 um wide at 1 mA, vbias measured 1.15 ohm at 10 kHz and 3.9
ohm at 20 MHz at ss_hot (VB8); at 2 mA the loop lost its gain at ss_hot (510
ohm); at 80 um and 1 mA the shelf at ss_hot was 0.296 dB on the drawn core,
against the row's 0.3 dB (VB9).
Cause: rep stands one Vgs over vbias, close to the DAC's compliance at VDDH
3.0 V (its current falls 1 % by 2.2 V, VB0), where the DAC's output
resistance, the loop's gain, falls; and the loop's output inductance
resonates with C_VB near 50 MHz, damped by the board's 2 ohm.
Fix: 80 um (rep 0.1 V lower than with 40 um) at 1.5 mA (RSK 0.6 kohm): the
shelf at ss_hot 0.25 dB (VB9; 0.23 dB with 160 um, not taken: the buffer's
area). Power at tt 29.3 mW with 1 mA (VB9), about 31 mW with 1.5 mA,
against 35 mW.

### The low corner rose at ff_cold once the shelf was gone (run VB10)
Seen: with vbias near 1 ohm the low corner at ff_cold was 1.02 MHz against
the 1 MHz row (VB10).
Cause: the shelf had lifted S21 where Cin's roll-off begins; without it the
input loop's pole (Cin with source and RTB, 100 ohm) sets the corner.
Fix: Cin 2.2 to 3.3 nF (synth.py; 2.2 nF had been bounded by the start-up
row while the DAC alone charged it; the follower now does): the corner is
0.68 to 0.80 MHz (SX1, SX2), S11 at 2 MHz -12.7 dB, and the start-up rows
settle in 2.1 to 2.6 us at ss_cold (SU3). The part's stated IL and RL are
recomputed by make synth (Cin IL <= 0.019 dB, RL >= 26.3 dB to 40 GHz).

### Operating points: starting guesses sent Newton to NaN (run VB7)
Seen: with the loop, the core mirror bench's operating point failed (NaN,
"temperature limiting function received NaN") at tt and ss_hot with the
nodesets on vbias and the bases that the diode replica needed, and at
ss_cold and ff_cold with or without them; gmin and source stepping failed.
Cause: a high-gain loop through rep, a node whose only DC paths are the DAC
and a gate: a starting point away from the solution drives vbias and every
HBT's self-heating far off.
Fix: no nodesets on the core mirror bench, and every bench's operating point
falls back to ngspice's transient op with the supplies ramped over 10 us
(`optran 1 1 1 10n 20u 10u`), used only when gmin and source stepping fail.
On the drawn core gmin stepping found every operating point (LY8, SX1, SX2).
The transient op can find the DAC off (dacref's start-up state): the core
mirror's full-scale point did at ss_hot and ff_cold on the schematic, and the
bench prints it only when the DAC gives more than at code 16 (a printed
figure, no row); the sp bench fails unless the cells run at the live bias.

### The first Newton iteration sent the operating point to NaN (CI13, FO1)
Seen: CI13 stopped two things at ss_hot: the start-up bench's live operating
point at VDDH 3.6 V (gmin and source stepping failed, the transient op found
it, and the runner refuses a run that printed "source stepping failed"), and
the emitter fault's sp run, whose operating point the transient op did not
find either (timestep too small): the fault was not caught.
Cause: ngspice's first step is a plain Newton iteration from the starting
point; with the buffer's loop it drove the HBTs' self-heating to NaN ("the
temperature limiting function received NaN") and left gmin stepping, and
everything after it, no valid point to start from.
Fix: the operating point starts at gmin stepping (`optran 0 1 1 ...`, the
plain iteration left out): both cases converge by gmin stepping at once
(FO1), as do the scratch sp deck at ss_cold that had failed (VB10's netlist),
and the start-up, sp, noise, model and core mirror benches at their corners
(CK1). The runner still refuses a run that needed the transient op.

### The model's vbias: a real part below zero (run MD1)
Seen: on the drawn core at ss_hot the vbias node measured -0.133 + j0.015
ohm at 100 kHz, and the model bench refused it (its fit took R = Re Z).
Cause: the loop's low-frequency gain with the DAC's output conductance at
rep (MF's Vgs moves rep, and the DAC's current with it); a fraction of an
ohm either side of zero.
Fix: the model's R is |Z(100 kHz)|: a series R below zero against the
node's capacitors would make the model unstable, and the magnitude bounds
the node's effect on the termination; a real part below -1 ohm still fails.

### What issue 16's rows cost in CI (run CI14)
The seven new rows add no bench runs of their own: shelf, S11 and flatness
from 2 MHz are figures of the sp bench's existing sweep, and the four CID
rows are two more model transients a corner (about 17 s at 10 Gb/s and 49 s
at 25 Gb/s on one core, runs CE3 to CE7). CI14 took 1443 s (devra's spec
1255 s, faults 110 s), against CI12's 1556 s, which ran beside a trim-yield
run.

## R31: the vbias buffer drawn

### The repc bus and the taps' C_ce (runs LY1, LY2)
Seen: with the replica's collectors on a repc bus of their own (Metal3, 2
um, just under the vbias bus), make synth's drawn cell (the extracted core's
first tap) gave C_ce 43.214 fF against the 42.852 fF that the committed
lines are synthesised from, and `make all` stopped at synth-check (LY2). The
first extraction had also left site 4's replica off the bus, which ended
short of its collector (LVS: 86 nets against 85, LY1).
Cause: every c strap crosses the new bus on its way to the top edge (site
1's replica stands left of c1, RCR right of c4), and c sees repc as AC
ground through RCR: 0.36 fF a tap on Metal3. On Metal4 over the vbias bus
(Metal3) the overlap is shielded, but Magic's fringe from the bus's edges
to the strap past the vbias bus (sidehalo 8 um) is still 0.063 fF (C_ce
42.906 fF), and narrowing the Metal4 bus to 0.8 or 0.4 um takes off only
0.01 fF of it.
Fix: repc on Metal4 (y 35.3 to 36.7) over the vbias bus, and the vbias bus
narrowed by 0.24 um on each side under each c strap (xc +- 3 um), which
takes the strap's coupling to vbias from 0.372 to 0.311 fF; c1 now sees
0.068 fF of repc and C_ce is 42.852 fF (42.8516 against 42.852 before),
C_be, C_bc and gm to their last digit: the lines stand as synthesised
(neck depths 0.15 to 0.3 um give 42.872 to 42.847 fF, LY2). The vbias bus
carries only base current there.

### make synth's tapcell named the core's 18 former ports
Seen: after 9d1fd45, `make all` stopped at the cell bench with "too few
nodes" on the tapcell's xcore line (LY2).
Cause: synth/synth.mk writes the extracted core's instance by position, and
the core has two more ports since R31 (idac, rep).
Fix: the tapcell ties idac and rep to 0 V with the bias rails and logic
(the DAC and the buffer are unpowered there, as before).
