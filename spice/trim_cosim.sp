* The trim logic (rtl/devra_trim.sv) in ngspice through d_cosim and Icarus.
* ngspice lower-cases vvp: a relative lower-case name, the image linked into the
* run folder before the first analysis (the benches' shell ln -sf).
.subckt devra_trim_a clk rst_n start cmp bias_ok fuse4 fuse3 fuse2 fuse1 fuse0 fuse_en
+ code4 code3 code2 code1 code0 half cmp_clk hdr_off done err vdd vss
+ vvp="devra_trim.vvp"

* inputs as fractions of the rail (no load on the pins); one threshold, in_low =
* in_high: a slow edge never reads as unknown (an x on clk is two rising edges)
Bn_clk   n_clk   0 V = v(clk,vss)/max(v(vdd,vss),0.1)
Bn_rst   n_rst   0 V = v(rst_n,vss)/max(v(vdd,vss),0.1)
Bn_start n_start 0 V = v(start,vss)/max(v(vdd,vss),0.1)
Bn_cmp   n_cmp   0 V = v(cmp,vss)/max(v(vdd,vss),0.1)
Bn_bias  n_bias  0 V = v(bias_ok,vss)/max(v(vdd,vss),0.1)
Bn_f4    n_f4    0 V = v(fuse4,vss)/max(v(vdd,vss),0.1)
Bn_f3    n_f3    0 V = v(fuse3,vss)/max(v(vdd,vss),0.1)
Bn_f2    n_f2    0 V = v(fuse2,vss)/max(v(vdd,vss),0.1)
Bn_f1    n_f1    0 V = v(fuse1,vss)/max(v(vdd,vss),0.1)
Bn_f0    n_f0    0 V = v(fuse0,vss)/max(v(vdd,vss),0.1)
Bn_fen   n_fen   0 V = v(fuse_en,vss)/max(v(vdd,vss),0.1)
Ain [n_clk n_rst n_start n_cmp n_bias n_f4 n_f3 n_f2 n_f1 n_f0 n_fen]
+   [d_clk d_rst d_start d_cmp d_bias d_f4 d_f3 d_f2 d_f1 d_f0 d_fen] trim_in
.model trim_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=0.1n fall_delay=0.1n

* ports in the module's order, inputs then outputs, vectors MSB first.
* A missing image is only a warning and leaves every output at 0 V: benches check
* that done rises. One Icarus instance a run (libvvp holds one). Flops that see no
* clock edge in reset stay unknown and d_cosim passes no change: keep the clock
* running while rst_n is low.
Atrim [d_clk d_rst d_start d_cmp d_bias d_f4 d_f3 d_f2 d_f1 d_f0 d_fen]
+     [d_c4 d_c3 d_c2 d_c1 d_c0 d_half d_cclk d_hdr d_done d_err] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=[{vvp}] delay=1n

* outputs: 0/1 V (unknown 0.5 V), then scaled to the rail; no supply current here:
* the top buffers what reaches analog blocks through kit cells on VCC (R17)
Aout [d_c4 d_c3 d_c2 d_c1 d_c0 d_half d_cclk d_hdr d_done d_err]
+    [u_c4 u_c3 u_c2 u_c1 u_c0 u_half u_cclk u_hdr u_done u_err] trim_out
.model trim_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.5n t_fall=0.5n
Bcode4   code4   vss V = v(u_c4)*v(vdd,vss)
Bcode3   code3   vss V = v(u_c3)*v(vdd,vss)
Bcode2   code2   vss V = v(u_c2)*v(vdd,vss)
Bcode1   code1   vss V = v(u_c1)*v(vdd,vss)
Bcode0   code0   vss V = v(u_c0)*v(vdd,vss)
Bhalf    half    vss V = v(u_half)*v(vdd,vss)
Bcmp_clk cmp_clk vss V = v(u_cclk)*v(vdd,vss)
Bhdr_off hdr_off vss V = v(u_hdr)*v(vdd,vss)
Bdone    done    vss V = v(u_done)*v(vdd,vss)
Berr     err     vss V = v(u_err)*v(vdd,vss)
.ends devra_trim_a
