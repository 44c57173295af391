DEVRA sense bench: the current the sense block draws from SENSE in a decision's window, near the threshold
vcc vcc 0 {vdd}
* a decision's window: header off
vten trim_en 0 {vdd}
* The comparator's threshold is SENSE = VCC (the header's source): there the
* off header and the low clamp have no Vds and carry nothing. Within the
* window's signal range, 10 mV either side (the board's load on RFOUT gives
* about 5 mV at a tenth of an LSB, run RL3), whatever they carry is taken from
* the imbalance that the window reads (R21): top held 10 mV below, then 10 mV
* above VCC; the larger of the two currents, as a share of IREF.
.param dv=-0.01
etop topd 0 vcc 0 1
vdv topd topx {dv}
vam topx top 0
xs vcc top trim_en cmpp cmpn 0 sense

.control
set num_threads=1
* each op is a plot of its own: the first current is carried as a variable
op
let x = abs(i(vam))
set ilo = $&x
alter vdv dc = 0.01
op
let i_hi = abs(i(vam))
let i_lo = $ilo
let i_top = i_lo
if i_hi > i_lo
  let i_top = i_hi
end
let clamp_ua = i_top*1e6
let clamp_lo_ua = i_lo*1e6
let clamp_hi_ua = i_hi*1e6
* of the 10 mA IREF
let clamp_pct = i_top/10m*100
echo "clamp_lo_ua = $&clamp_lo_ua"
echo "clamp_hi_ua = $&clamp_hi_ua"
echo "clamp_ua = $&clamp_ua"
echo "clamp_pct = $&clamp_pct"
.endc
.end
