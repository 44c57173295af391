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

## Issues 10 and 11: the drawn core (layout/core.tcl)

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
