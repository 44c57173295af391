DEVRA sense bench: the current the sense block draws from SENSE at the comparator's threshold in a window
vcc vcc 0 {vdd}
* a decision's window: header off
vten trim_en 0 {vdd}
* top held at the threshold, the header's source (VCC): any current into it
* there is a clamp's, the off header's or the input pair's, and moves the
* trimmed cell current one for one (R21)
etop topd 0 vcc 0 1
vam topd top 0
xs vcc top trim_en cmpp cmpn 0 sense

.control
set num_threads=1
op
let i_top = i(vam)
let clamp_ua = abs(i_top)*1e6
* of the 10 mA IREF
let clamp_pct = abs(i_top)/10m*100
echo "clamp_ua = $&clamp_ua"
echo "clamp_pct = $&clamp_pct"
.endc
.end
