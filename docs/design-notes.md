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
code 16 moves 0.4 % from VDDH 3.0 to 3.6 V (run D6).

### The PTAT part still followed the rail by 2 %
Seen: the first scratch core (QB's collectors on the PMOS diode, at VDDH -
Vsg) moved its PTAT current 2.1 % from 3.0 to 3.6 V; doubling the PMOS
length (4 to 8 um) changed nothing (run D1).
Cause: QB's Early effect: its Vce took the rail's whole change, and the
Delta-Vbe loop passes 1/ln 8 of the current error through.
Fix: a cascode MC on QB's collectors with its gate on MF's gate node c, at
MF's current density, so QB's collectors sit at Vbe like QA's: 0.05 % over the
rail for I_ref alone (run D1, and dacref_tb's iref_rail_pct in run D5).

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
18 at ss_hot and ss_cold, 9 at ff_cold. "Code 16 everywhere" is not reachable
with rppd's +-10 %.

### The whole circuit's operating point failed with dacref in it
Seen: with dacref in the core, `signoff sim ... trim` lost samples to
"Transient op failed, timestep too small", always in a gain cell's HBT
(xg1.xq1): 3 of 8 samples at tt (run D3); the old RREF netlist on the same
sample converged. Taking self-heating off dacref's HBTs cured those; 1 Tohm
rshunt cured two more (ss_cold nominal, ss_hot sample 6) but not sample 5,
10 Gohm cured sample 5 but not sample 1; nodesets helped only near each
case's own solution. With an ideal sink in place of dacref every case
converged.
Cause: a self-biased loop with a strong follower can pull vg low during the
iterations; the DAC then drives the cells' Nx = 1 HBTs (11 kK/W) far out and
their self-heating model gives NaN. RREF had bounded that path.
Fix: dacref's HBTs have selft = 0 (at 0.7..5 uA they heat by 0.05 K at most);
signoff's [spice] options carry rshunt = 1e10 (0.36 nA at 3.6 V); the trim
bench ramps VDDH from 0 under reset (0.3 us), as the start-up bench does, so
its operating point has the reference off. Ss_hot sample 1 then trims to code
18, 0.23 % (run D3).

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
