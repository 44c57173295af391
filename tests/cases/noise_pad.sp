Matched 6 dB pi attenuator under the noise bench's .noise set-up at 290 K: NF must equal its loss, 6.000 dB
* Hand answer (tests/test_noise.py): a passive 2-port at temperature T between
* matched ends has F = 1 + (L - 1) T / T0, so F = L at T = T0 = 290 K. Pi pad
* for K = 10^(6/20): shunt arms 50 (K+1)/(K-1), series arm 50 (K^2-1)/(2K).
* Source, noiseless load and .noise line as in the noise bench.
vin src 0 dc 0 ac 1
rs src in 50
r1 in 0 150.476024
r2 in out 37.351877
r3 out 0 150.476024
rl out 0 50 noisy=0
.temp 16.85
.control
set num_threads=1
noise v(out) vin lin 5 9.8G 10.2G
setplot noise1
let in10 = inoise_spectrum[2]
let f10 = frequency[2]
echo "inoise_10g = $&in10"
echo "noise_freq = $&f10"
.endc
.end
