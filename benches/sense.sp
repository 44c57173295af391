DEVRA sense bench: the current the sense block draws from SENSE at SENSE = VREF in trim
* The sense block alone in trim mode (header off, trim_en at VCC), its top (SENSE)
* held at its own VREF by a follower: any current into top there is a clamp's or the
* off header's, and moves the trimmed cell current one for one (R21).
* Prints: clamp_pct (that current as a share of the 10 mA IREF), clamp_ua.
vcc vcc 0 {vdd}
vten trim_en 0 {vdd}
etop topd 0 vref 0 1
vam topd top 0
xs vcc top trim_en vref 0 sense

.control
set num_threads=1
op
let i_top = i(vam)
let clamp_ua = abs(i_top)*1e6
let clamp_pct = abs(i_top)/10m*100
echo "clamp_ua = $&clamp_ua"
echo "clamp_pct = $&clamp_pct"
.endc
.end
