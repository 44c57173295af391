DEVRA logic bench, first run: the model's bias current at every code and half step
* Normal operation (trim_en low): the current the model draws from VCC at
* code n and half h, for the searches' reference SAR in benches/logic.py.
.include model.inc

vcc vcc 0 {vdd}
.csparam vddc={vdd}
vddh vddh 0 {vddh}
vten ten 0 0
vcmpclk cclk 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vh h 0 0
rin rfin 0 50
rout rfout 0 50
riref iref 0 1meg
nmod rfin rfout vcc vddh 0 iref ten cclk cmp c4 c3 c2 c1 c0 h devra_model

.control
set num_threads=1
let k = 0
while k < 64
  let n = floor(k/2)
  let hh = k - 2*n
  let v_vc4 = $&vddc * (floor(n/16) - 2*floor(n/32))
  alter vc4 dc = $&v_vc4
  let v_vc3 = $&vddc * (floor(n/8) - 2*floor(n/16))
  alter vc3 dc = $&v_vc3
  let v_vc2 = $&vddc * (floor(n/4) - 2*floor(n/8))
  alter vc2 dc = $&v_vc2
  let v_vc1 = $&vddc * (floor(n/2) - 2*floor(n/4))
  alter vc1 dc = $&v_vc1
  let v_vc0 = $&vddc * (n - 2*floor(n/2))
  alter vc0 dc = $&v_vc0
  let v_vh = $&vddc * hh
  alter vh dc = $&v_vh
  op
  let i_ma = -i(vcc)*1000
  echo "i_$&k = $&i_ma"
  let k = k + 1
end
.endc
.end
