fraying-map divergence: two whole loops seeded alike, one kicked by 1 mV
.include spice/stage.spice
.include spice/core.spice
.include benches/ibias.spice
.include benches/step_limit.spice

* SUPPLIES
* The supplies ramp up from zero over the first microsecond, as in the wake-up bench. At slow the
* operating point with the supplies up failed in gmin and source stepping, and a 0.2 us ramp stopped
* at 92.8 ns in the clock buffers once the bias mirrors were stacked.
vavdd avdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})

* CONTROLS
* The wake-up sequence of the sequencer, drawn as bench sources through kit buffers: hold for six
* cycles while the bias and the CMFB settle, seed in the cycle from 6.25 us (hold_b falls half a cycle
* into it), then both loops run free.
vclk clk_src 0 pulse(0 {dvdd} 0.25u 1n 1n 499n 1u)
rclk clk_src clk_in 1k
xclk1 clk_mid clk_in dvdd 0 sg13g2_buf_2
xclk2 clk clk_mid dvdd 0 sg13g2_buf_4
vhold hold_src 0 pwl(0 {dvdd} 6.252u {dvdd} 6.253u 0)
vholdb hold_b_src 0 pwl(0 {dvdd} 6.752u {dvdd} 6.753u 0)
vseed seed_src 0 pwl(0 0 6.252u 0 6.253u {dvdd} 7.252u {dvdd} 7.253u 0)
xlow1 pd 0 dvdd 0 sg13g2_buf_1
xhold hold hold_src dvdd 0 sg13g2_buf_1
xholdb hold_b hold_b_src dvdd 0 sg13g2_buf_1
xseed seed seed_src dvdd 0 sg13g2_buf_1

xlimit step_limit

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
* 0.065 fC into one summing node of the second loop's stage A and out of the other, while A amplifies
* its seed: its seeded residue lies 2 Q / Cf = 1 mV above the first loop's.
ikickp 0 xcore2.xsa.sump pulse(0 65n 6.9u 0.1n 0.1n 1n 1)
ikickn xcore2.xsa.sumn 0 pulse(0 65n 6.9u 0.1n 0.1n 1n 1)

* decisions and bit counts only: a looser relative tolerance halves the run time
.options reltol=1e-3

.control
save v(dec_a1) v(dec_b1) v(dec_a2) v(dec_b2)
+ v(xcore1.outp_a) v(xcore1.outn_a) v(xcore1.outp_b) v(xcore1.outn_b)
+ v(xcore2.outp_a) v(xcore2.outn_a) v(xcore2.outp_b) v(xcore2.outn_b)
tran 5n 24u 0 10n
let res_a1 = v(xcore1.outp_a) - v(xcore1.outn_a)
let res_b1 = v(xcore1.outp_b) - v(xcore1.outn_b)
let res_a2 = v(xcore2.outp_a) - v(xcore2.outn_a)
let res_b2 = v(xcore2.outp_b) - v(xcore2.outn_b)
linearize v(dec_a1) v(dec_b1) v(dec_a2) v(dec_b2) res_a1 res_b1 res_a2 res_b2
set wr_vecnames
set wr_singlescale
wrdata divergence.data v(dec_a1) v(dec_b1) v(dec_a2) v(dec_b2) res_a1 res_b1 res_a2 res_b2
.endc
.end
