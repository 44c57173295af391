DEVRA Verilog-A model: S-parameters at a code (run by benches/model.py)
* The model in the place of devra_analog; benches/model.py adds its card.
.param c4=1
.param c3=0
.param c2=0
.param c1=0
.param c0=0
.csparam vddc={vdd}

.include at_code.inc
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
nan rfin rfout vcc vddh 0 iref trim_en cmp_clk cmp code4 code3 code2 code1 code0 half devra_m

.control
set num_threads=1
pre_osdi $ROOT/build/model/devra.osdi
op
let vh = vddc/2
let code_used = 16*(v(code4) gt vh) + 8*(v(code3) gt vh) + 4*(v(code2) gt vh) + 2*(v(code1) gt vh) + (v(code0) gt vh)
let i_cells_ma = -i(vcc)*1000
echo "code_used = $&code_used"
echo "i_cells_op_ma = $&i_cells_ma"
* the same two sweeps as benches/sp.sp: the low end, then the band
sp dec 20 10k 100Meg
set wr_singlescale
wrdata model_low.dat S_1_1 S_2_1 S_1_2 S_2_2
sp lin 600 0.1G 60G
wrdata model.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
