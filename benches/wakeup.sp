fraying-map wakeup: enable from a cold supply, power down, enable again
.include spice/stage.spice
.include spice/core.spice
.include benches/ibias.spice
.include benches/host.spice
.include benches/step_limit.spice

* SUPPLIES
vavdd avdd_src 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})
vbench vbench 0 pwl(0 0 1u {vdd})
viavdd avdd_src avdd 0
viib ibias_host ibias 0

* STIMULUS
* rising clk edges at 0.25 us + k us; en high for 34 cycles from 2.1 us and again from 46.1 us
vclk clk_src 0 pulse(0 {dvdd} 0.25u 1n 1n 499n 1u)
rclk clk_src clk_in 1k
vrst rst_src 0 pwl(0 0 1.5u 0 1.51u {dvdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 2.1u 0 2.101u {dvdd} 36.1u {dvdd} 36.101u 0 46.1u 0 46.101u {dvdd} 80.1u {dvdd} 80.101u 0)
ren en_src en 1k

* the second enable stopped at slow at 59.3 us without the step limit
xlimit step_limit

xhost avdd dvdd 0 vbench clk_in en rst_n clk ibias_host pd hold hold_b seed dec_a dec_b valid b1 b0 host
xcore avdd 0 ibias clk pd hold hold_b seed dec_a dec_b core

* Decisions and bit counts only: a looser relative tolerance halves the run time. With the extracted
* stage, 0.1 fF from every node to ground (cshunt) stopped this run at typical at 23.3 us in the Newton
* overflow of the design failure notes, and without it every corner reaches its end; neither removes
* that cause.
.options reltol=1e-3

.control
save v(xcore.outp_a) v(xcore.outn_a) v(xcore.outp_b) v(xcore.outn_b) v(dec_a) v(dec_b)
+ v(valid) v(b0) v(b1) v(seed) i(viavdd) i(viib)
tran 5n 81u 0 10n
let res_a = v(xcore.outp_a) - v(xcore.outn_a)
let res_b = v(xcore.outp_b) - v(xcore.outn_b)
let cm_a = (v(xcore.outp_a) + v(xcore.outn_a)) / 2
let q_avdd = integ(i(viavdd) + i(viib))
linearize res_a res_b cm_a v(dec_a) v(dec_b) v(valid) v(b0) v(b1) v(seed) q_avdd
set wr_vecnames
set wr_singlescale
wrdata wakeup.data res_a res_b cm_a v(dec_a) v(dec_b) v(valid) v(b0) v(b1) v(seed) q_avdd
.endc
.end
