* DEVRA cell bench: C_be, C_ce, C_bc and gm of one gain cell as drawn, at tt, for make synth.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
* tapcell (b c vss): the extracted core's first tap, the rest unpowered, so C_be and
* C_ce hold the cell's drawn wiring up to the b1 and c1 pins (R9, R14, R23)
.include cell.spice
.temp 27
* Vce: VCC less about 10 mV of header and choke drop
.param ic0=2.5m vce0=1.19

* ---- cell A: Y11 with the collector AC-shorted: C_be = Im(Y11)/w, gm = |Y21|
* DC servo: Ic sensed, the base driven through EbA, whose control CsrvA grounds for
* AC; 1e9 V/A, Ic error about 1 nA
VccA  cdA 0 dc {vce0} ac 0
VsnsA cdA cA dc 0
GsrvA 0 xA cur='1e3*(i(VsnsA)-ic0)'
RsrvA xA 0 1e6
CsrvA xA 0 1
EbA   bdA 0 xA 0 1
VacA  bA bdA dc 0 ac 1
XA    bA cA 0 tapcell

* ---- cell B: Y22 with the base AC-shorted: C_ce = Im(Y22)/w, C_bc = -Im(Y12)/w
VccB  cdB 0 dc {vce0} ac 1
VsnsB cdB cB dc 0
GsrvB 0 xB cur='1e3*(i(VsnsB)-ic0)'
RsrvB xB 0 1e6
CsrvB xB 0 1
EbB   bdB 0 xB 0 1
VbB   bdB bB dc 0
XB    bB cB 0 tapcell

.control
set num_threads=1
op
* bias check now, while the operating-point vectors are the current plot
let icA = i(VsnsA)
let icB = i(VsnsB)
let vbeA = v(bA)
if ( abs(icA - 2.5e-3) > 2.5e-6 )
  echo "cellcaps: error: cell A bias failed, Ic = $&icA"
  quit 1
end
if ( abs(icB - 2.5e-3) > 2.5e-6 )
  echo "cellcaps: error: cell B bias failed, Ic = $&icB"
  quit 1
end
set icA_s = "$&icA"
set vbe_s = "$&vbeA"
ac dec 10 1e8 2e10
* current into the driven port = -i(source); each reading includes C_bc
let cbe = imag(-i(VacA))/(2*pi*frequency)
let cce = imag(-i(VccB))/(2*pi*frequency)
* C_bc drives current out of the base into VbB: i(VbB) = -jw C_bc
let cbc = -imag(i(VbB))/(2*pi*frequency)
let gmv = mag(i(VsnsA))
* read at 5 GHz: C_ce still carries the self-heating tail below 2 GHz; from
* 2.5 to 10 GHz C_be and C_ce move 1.8 and 1.7 % (the extracted cell, run I5;
* cellcaps.txt prints both ends)
let cbe_f = 0
let cce_f = 0
let cbe_a = 0
let cbe_b = 0
let cce_a = 0
let cce_b = 0
let cbc_f = 0
let gm_s = 0
meas ac cbe_f find cbe at=5e9
meas ac cce_f find cce at=5e9
meas ac cbe_a find cbe at=2.5e9
meas ac cbe_b find cbe at=10e9
meas ac cce_a find cce at=2.5e9
meas ac cce_b find cce at=10e9
meas ac cbc_f find cbc at=5e9
meas ac gm_s find gmv at=5e9
* a failed measure keeps its old value (0 here): refuse it
if ( cbe_f <= 0 | cce_f <= 0 | cbe_a <= 0 | cbe_b <= 0 | cce_a <= 0 | cce_b <= 0 | cbc_f <= 0 | gm_s <= 0 )
  echo "cellcaps: error: a measure failed"
  quit 1
end
if ( abs(cbe_a/cbe_b - 1) > 0.05 | abs(cce_a/cce_b - 1) > 0.05 )
  echo "cellcaps: error: capacitance not flat from 2.5 to 10 GHz"
  quit 1
end
echo "cbe_f = $&cbe_f" > cellcaps.tmp
echo "cce_f = $&cce_f" >> cellcaps.tmp
echo "cbc_f = $&cbc_f" >> cellcaps.tmp
echo "gm_s = $&gm_s" >> cellcaps.tmp
echo "* tt 27 C, Ic = $icA_s A, Vce = 1.19 V, Vbe = $vbe_s V, read at 5 GHz" >> cellcaps.tmp
echo "* cbe at 2.5 / 10 GHz = $&cbe_a $&cbe_b F" >> cellcaps.tmp
echo "* cce at 2.5 / 10 GHz = $&cce_a $&cce_b F" >> cellcaps.tmp
shell mv cellcaps.tmp cellcaps.txt
quit 0
.endc
.end
