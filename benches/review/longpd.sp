fraying-map long power-down: wake-up after 1 ms with en low and the clock stopped
.include spice/stage.spice
.include spice/core.spice
.include benches/ibias.spice
.include benches/host.spice

* SUPPLIES
vavdd avdd_src 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})
vbench vbench 0 pwl(0 0 1u {vdd})
viavdd avdd_src avdd 0
viib ibias_host ibias 0

* STIMULUS
* clk runs 37 cycles, stops low for 1 ms, then runs again; en is low before the clock stops and rises
* two cycles after it restarts
vclka clk_src clk_mid_src pulse(0 {dvdd} 0.25u 1n 1n 499n 1u 37)
vclkb clk_mid_src 0 pulse(0 {dvdd} 1037.25u 1n 1n 499n 1u 40)
rclk clk_src clk_in 1k
vrst rst_src 0 pwl(0 0 1.5u 0 1.51u {dvdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 2.1u 0 2.101u {dvdd} 36.1u {dvdd} 36.101u 0 1039.1u 0 1039.101u {dvdd})
ren en_src en 1k

xhost avdd dvdd 0 vbench clk_in en rst_n clk ibias_host pd hold hold_b seed dec_a dec_b valid b1 b0 host
xcore avdd 0 ibias clk pd hold hold_b seed dec_a dec_b core

* Decisions and bit counts only, as in the wake-up bench: reltol 1e-3 and no cshunt, which stopped
* the extracted stage at 23.3 us.
.options reltol=1e-3

.control
save v(xcore.outp_a) v(xcore.outn_a) v(xcore.outp_b) v(xcore.outn_b) v(dec_a) v(dec_b)
+ v(valid) v(b0) v(b1) i(viavdd) i(viib)
tran 10n 1074u 0 20n
let res_a = v(xcore.outp_a) - v(xcore.outn_a)
let res_b = v(xcore.outp_b) - v(xcore.outn_b)
let cm_a = (v(xcore.outp_a) + v(xcore.outn_a)) / 2
let q_avdd = integ(i(viavdd) + i(viib))
linearize res_a res_b cm_a v(dec_a) v(dec_b) v(valid) v(b0) v(b1) q_avdd
set wr_vecnames
set wr_singlescale
wrdata longpd.data res_a res_b cm_a v(dec_a) v(dec_b) v(valid) v(b0) v(b1) q_avdd
.endc
.end
