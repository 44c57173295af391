* DEVRA top: the analog top with the trim logic behind kit standard cells.
* The logic (d_cosim, spice/trim_cosim.sp) drives the l_* nets; each output that
* reaches an analog block goes through a transistor-level kit buffer on VCC (R17).
* Its bias_ok input is the internal net bias_ok, the bias detector's output in
* the analog top.
* The buffers need the kit's standard cells (sg13g2_stdcell.spice, included by
* the configuration's [spice] include).
.subckt devra RFIN RFOUT VCC VDDH VSS TRIM_CLK TRIM_START RST_N IREF
+ FUSE4 FUSE3 FUSE2 FUSE1 FUSE0 FUSE_EN CODE4 CODE3 CODE2 CODE1 CODE0 TRIM_DONE TRIM_ERR
xan RFIN RFOUT VCC VDDH VSS IREF trim_en cmp_clk cmp CODE4 CODE3 CODE2 CODE1 CODE0 half bias_ok devra_analog
xtrim TRIM_CLK RST_N TRIM_START cmp bias_ok FUSE4 FUSE3 FUSE2 FUSE1 FUSE0 FUSE_EN
+ l_code4 l_code3 l_code2 l_code1 l_code0 l_half l_cclk l_hdr TRIM_DONE TRIM_ERR VCC VSS devra_trim_a
* code bits and half: one level shifter's input each, and the CODE pins
xbc4 CODE4 l_code4 VCC VSS sg13g2_buf_2
xbc3 CODE3 l_code3 VCC VSS sg13g2_buf_2
xbc2 CODE2 l_code2 VCC VSS sg13g2_buf_2
xbc1 CODE1 l_code1 VCC VSS sg13g2_buf_2
xbc0 CODE0 l_code0 VCC VSS sg13g2_buf_2
xbh half l_half VCC VSS sg13g2_buf_2
* the comparator's clock: five gates of the StrongARM (MP7..MP10, MN0)
xbk cmp_clk l_cclk VCC VSS sg13g2_buf_2
* hdr_off to trim_en: the 3000 um header's gate, about 4 pF (header off when high)
xbt trim_en l_hdr VCC VSS sg13g2_buf_8
.ends devra
