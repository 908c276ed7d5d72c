fraying-map divergence: two whole loops started 1 mV apart
.include spice/stage.spice
.include spice/core.spice
.include benches/ibias.spice

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* CONTROLS
* both loops run free from t = 0: pd, hold, hold_b and seed low through kit buffers
vclk clk_src 0 pulse({dvdd} 0 0.5u 1n 1n 499n 1u)
rclk clk_src clk_in 1k
xclk1 clk_mid clk_in dvdd 0 sg13g2_buf_2
xclk2 clk clk_mid dvdd 0 sg13g2_buf_4
xlow1 pd 0 dvdd 0 sg13g2_buf_1
xlow2 hold 0 dvdd 0 sg13g2_buf_1
xlow3 hold_b 0 dvdd 0 sg13g2_buf_1
xlow4 seed 0 dvdd 0 sg13g2_buf_1

* TWO LOOPS
xib1 avdd avdd ibias1 ibias_source
xib2 avdd avdd ibias2 ibias_source
xcore1 avdd 0 ibias1 clk pd hold hold_b seed dec_a1 dec_b1 core
xcore2 avdd 0 ibias2 clk pd hold hold_b seed dec_a2 dec_b2 core
xload1 dec_a1_buf dec_a1 dvdd 0 sg13g2_buf_1
xload2 dec_b1_buf dec_b1 dvdd 0 sg13g2_buf_1
xload3 dec_a2_buf dec_a2 dvdd 0 sg13g2_buf_1
xload4 dec_b2_buf dec_b2 dvdd 0 sg13g2_buf_1

* START
* t = 0 lies in phase 1, where stage B amplifies: its residue is set to 0.3 Vr, and 0.3 Vr + 1 mV in the
* second loop, with B's decision for a positive input. Stage B of xcore2 holds 1 mV more than xcore1's.
* The ph2 latch in the phase generator is opaque at t = 0, so its state is set too.
.ic v(xcore1.outp_b)={vdd/2 + 0.075*vdd} v(xcore1.outn_b)={vdd/2 - 0.075*vdd}
+ v(xcore2.outp_b)={vdd/2 + 0.075*vdd + 0.5m} v(xcore2.outn_b)={vdd/2 - 0.075*vdd - 0.5m}
+ v(xcore1.xsb.dp)={vdd} v(xcore1.xsb.dn)=0 v(xcore2.xsb.dp)={vdd} v(xcore2.xsb.dn)=0
+ v(xcore1.xphase.hold_bl)=0 v(xcore2.xphase.hold_bl)=0

* decisions and bit counts only: a looser relative tolerance halves the run time
.options reltol=1e-3

.control
save v(dec_a1) v(dec_b1) v(dec_a2) v(dec_b2)
tran 5n 21u 0 10n
linearize v(dec_a1) v(dec_b1) v(dec_a2) v(dec_b2)
set wr_vecnames
set wr_singlescale
wrdata divergence.data v(dec_a1) v(dec_b1) v(dec_a2) v(dec_b2)
.endc
.end
