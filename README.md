# DEVRA: a trimmed four-stage hybrid-line distributed amplifier in IHP SG13G2

DEVRA is a broadband distributed amplifier hard macro for the front of a 10 to
25 Gb/s optical receiver: four common-emitter npn13G2 gain cells between a
V-shape base line and a normally connected collector line (Zolomy's hybrid
line, q = 1.2, re-centred from the design equation's 1.55), 50 ohm in and
out, 1 to 18 GHz, with a bias that a successive-approximation search trims
against a tester's 10 mA reference.

What it is built from: xschem leaf schematics (xschem/), SPICE levels above
them (spice/), lines written by `make synth` (synth/), the trim logic in
SystemVerilog (rtl/), plain ngspice benches and command benches (benches/),
and the sign-off configuration (signoff/).

## Block diagram

```
                 base line (V-shape, K = 50 ohm, f_cG = 48 GHz, cap_cmim pad per base)
RFIN -Cin-+-LG/2-+-LG/2-LG/2-+-LG/2- ... -+- LTB RTB-+- VBIAS (Cdec 76 pF)
               b1 [RB-Q1]   b2 [RB-Q2]  [Q3] [Q4]              |
                 c1-LC        c2-LC                       RS 100 ohm
RTC 50 -Cac-+--TLc--+--TLc--+--TLc--+--TLc--+-- Cout -- RFOUT   |
                 collector line (TLc sets f_cD = 1.2 f_cG)       |
                                |                  [REPLICA: 4 x npn13G2 Nx=1]
                    choke 40 nH off-die (R_p = Q w L, 0.5 ohm DC) ^ IDAC (2.5 mA at code 16)
                                |                                 |
VCC 1.2 V --[HEADER PMOS, off in trim]--+-- SENSE/IREF pin <-- IREF 10 mA (tester, compliance VCC + 0.15 V)
                                        +-- low clamp
                               [STRONGARM: SENSE vs VREF] --> cmp
VDDH 3.3 V --[DAC5 59..138 %, 7 level shifters, all cells dump while VCC is down]--+
              ^ vg: [DACREF, PTAT + CTAT sink, 280 uA, rail-independent]
                  ^ code[4:0], half
          [TRIM SAR (rtl/devra_trim.sv)] <-- cmp
     TRIM_CLK TRIM_START RST_N FUSE[4:0] FUSE_EN in; CODE[4:0] TRIM_DONE TRIM_ERR out
```

The trim senses the four gain cells themselves: in trim the header opens, the
tester's IREF feeds the choke top, and the comparator asks whether the cells
sink more or less than IREF at their normal collector voltage (VREF). The
tester's IREF source has compliance at VCC + 0.15 V (trim procedure): SENSE
rises no further when a tried code is too low.

The drawn core (xschem/core.sch, layout/core.tcl in Magic) holds the four gain
cells in a row at the lines' 100 um tap pitch with one replica HBT beside each
(R C | C R | R C | C R), dac5 with its unit PMOS in a common-centroid array,
and dacref: 839.4 x 91.5 um (76,807 um2, `signoff run signoff/core.toml`, run
CI5). Everything else (lines, sense, comparator, logic) stays outside it.

![the drawn core](docs/core_layout.png)

## Results

Figures from transistor-level schematics (no layout yet), each naming its run
(docs/runs.md lists the runs). "met" is against the locked limits in
signoff/devra.limits.toml; what is not met or not built is in signoff/pending.

| row (figure) | limit | tt | ss_hot | ss_cold | ff_cold | state | run |
|---|---|---|---|---|---|---|---|
| S21 at 1 GHz (sp.s21_1g_db) | >= 7 dB | 10.05 | 8.75 | 11.10 | 11.66 | met, schematic | RF8 |
| flatness 1-18 GHz (sp.flat_pm_db) | <= +-1.5 dB | 0.22 | 0.83 | 0.68 | 0.50 | met, schematic | RF8 |
| S11 max 1-18 GHz (sp.s11_max_db) | <= -7 dB | -16.0 | -15.5 | -15.2 | -15.9 | met, schematic | RF8 |
| S22 max 1-18 GHz (sp.s22_max_db) | <= -7 dB | -18.5 | -18.4 | -17.2 | -17.2 | met, schematic | RF8 |
| mu min 0.1-60 GHz (sp.mu_min) | > 1 | 1.09 | 1.11 | 1.11 | 1.07 | met, schematic | RF8 |
| trimmed code used by sp (sp.code_used) | = trim's code | 17 | 31 | 29 | 6 | R6 check passes | RF8 |
| bias after trim, VDDH 3.0 / 3.6 V (trim.bias_err_pct) | <= 4 % | 0.61 / 0.89 | 0.31 / 0.52 | 0.03 / 0.49 | 0.46 / 0.59 | met, schematic | W1 |
| bias after trim, 8 mismatch samples (trim.bias_err_pct) | <= 4 % | max 1.07 | max 9.14 (2 of 8 over) | met | met | **missed at ss_hot** (pending) | W1 |
| bias before trim, VDDH 3.0 / 3.6 V (trim.bias_err_untrimmed_pct) | printed only | 12.5 / 12.1 | 26.4 / 6.3 | 23.0 / 0.5 | 4.9 / 35.0 | printed | W1 |
| power, both rails, trimmed, VDDH 3.3 V (trim.power_mw) | <= 35 mW at tt | 24.4 | | | | met, schematic | W1 |
| start-up settle, VDDH 3.0 / 3.6 V (startup.settle_us) | <= 10 us | 0.011 / 0.008 | 0.014 / 0.012 | 0.014 / 0.012 | 0.008 / 0.008 | met, schematic | W1 |
| switch changes in start-up (startup.code_moves) | 0 | 0 | 0 | 0 | 0 | met, schematic | W1 |
| Verilog-A model vs transistors (model.s21_10g_err_db) | <= 0.7 dB | | | | | not built (pending) | |
| logic bench, reset test, flow rows | | | | | | not built (pending) | |
| NF at 10 GHz, stretch (noise.nf_10g_db) | <= 6 dB | 5.87 | | | | stretch, met on the schematic | RF9 |
| flatness 1-20 GHz, stretch (sp.flat20_pm_db) | <= +-1 dB | 0.22 | 0.86 | 0.68 | 0.50 | stretch, met on the schematic | RF8 |

Also measured at tt (run RF8): S21 at 10 GHz 9.98 dB. At tt (run W1): trimmed code 16 at VDDH
3.3 V with 0.23 % error; SENSE at most 1.50 V during a search (ff_cold, VDDH
3.0 V); Vcb of the cells after trim at least 0.12 V (ss_cold). R4 (run R4):
the same code with four times SETTLE_CYCLES. The last `signoff run` verdict
in CI is SIGNOFF OPEN: every failed item is on signoff/pending (runs CI1 to
CI3, whose figures equal W1's).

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
| `make synth N=4 K=50 [FCG=48e9] [Q=1.2]` | C_be, C_ce, C_bc, gm from synth/cellcaps.sp at tt, then spice/lines_rf.sp and spice/lines_bias.sp (kit cap_rfcmim arrays, tap feeds, the choke's shunt C; Q=eq9 takes Zolomy's eq. 9) |
| `make sp CORNER=ss TEMP=85` | trim, then S-parameters at that corner; Touchstone in build/ |
| `make trim CORNER=tt` | the production trim at a corner; prints the code to fuse |
| `make trim-r4` | R4: the trim at tt again with four times SETTLE_CYCLES; same code or fail |
| `make lshv-corners` | the level shifter over mos_sf/mos_fs, -40/85 C, both rails (R10) |
| `make blocks` | the block benches of lshv, dac5 and comparator at tt |
| `make dacref-corners` | the DAC's reference alone and with dac5 at four corners and three rails, its loop gains and start-up (R12) |
| `make sigma` | untrimmed mismatch sigma of the cells' current by block, 24 seeds at ss_cold, VDDH 3.0 V, operating point (outside CI) |
| `make sigma-transient` | the same spread in the start-up transient against the operating point, sample by sample, 24 samples on the extracted core (outside CI) |
| `make layout` | build/layout/core.gds from layout/core.tcl (Magic, batch); `make layout-png` redraws the plots in docs/ |
| `make crossings` | each block's shortest bench and the whole-circuit benches once at the two corner crossings the ranges allow (benches/crossings/crossings.toml, outside CI) |
| `make datasheet` | not built yet (signoff/pending) |

## Layout of the repository

xschem/ leaf schematics and the core's schematic; layout/ the core's Magic
script; spice/ levels above the core and the generated lines; synth/ line
synthesis; rtl/ trim logic; benches/ benches; signoff/ sign-off
configurations (devra.toml: the whole circuit, kind models, the core
extracted; core.toml: the drawn core, kind analog; dacref.toml: the DAC's
reference as a block), locked limits and the pending list; tests/ pytest tests
with their cases and the planted faults (tests/faults/); docs/ review table,
design notes, runs, wire-load rule, the core's layout notes and plots.
