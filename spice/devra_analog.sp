* DEVRA analog top: lines, core, sense, comparator and the bias detector, with the trim logic's signals as ports.
.subckt devra_analog rfin rfout vcc vddh vss iref trim_en cmp_clk cmp
+ code4 code3 code2 code1 code0 half bias_ok
* lines: the view the bench includes, RF (.sp, .noise) or bias (transients), same subckt (R7)
xlines rfin rfout b1 b2 b3 b4 c1 c2 c3 c4 vbias iref vss lines
* zero-volt ammeters: the benches read the cells' collector current here
vic1 c1 c1x 0
vic2 c2 c2x 0
vic3 c3 c3x 0
vic4 c4 c4x 0
* the DAC's output (idac) into the replica's collectors (rep) through a zero-volt
* ammeter: the core's two pins are this one net (R31; benches read the DAC here)
vidac idac rep 0
xcore b1 b2 b3 b4 c1x c2x c3x c4x vbias vddh vcc vss code4 code3 code2 code1 code0 half idac rep core
* iref is SENSE: the choke top and the tester's pin. trim_en high opens the
* header (each decision's window, R27); cmpp and cmpn are SENSE and the
* header's source (VCC) behind the matched input pair
xsense vcc iref trim_en cmpp cmpn vss sense
* cmp = 1 when SENSE > VCC at the end of a window: the cells sink less than IREF, so the tried code is low
xcmp cmpp cmpn cmp_clk cmp cmpb vcc vss comparator
* bias_ok high while vbias is up: the logic's hold-off (R28)
xbdet vcc vbias bias_ok vss biasdet
.ends devra_analog
