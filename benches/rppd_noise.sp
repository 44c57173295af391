rppd noise check: a kit rppd resistor alone must make its thermal noise in .noise
* poly resistors may be noiseless in a model
vin in 0 dc 1 ac 1
xr in out 0 rppd w=10e-6 l=1.6e-6 m=1 b=0
rl out 0 1e12
vm out2 0 0
xr2 in out2 0 rppd w=10e-6 l=1.6e-6 m=1 b=0
.control
set num_threads=1
op
let r = 1/abs(i(vm))
noise v(out) vin lin 1 1G 1G
setplot noise1
let ratio = onoise_spectrum/sqrt(4*1.380649e-23*(27+273.15)*op1.r)
echo "rppd_noise_ratio = $&ratio"
.endc
.end
