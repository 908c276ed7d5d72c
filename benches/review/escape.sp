fraying-map escape: the running loop is kicked past the fixed points and must re-seed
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
vclk clk_src 0 pulse(0 {dvdd} 0.25u 1n 1n 499n 1u)
rclk clk_src clk_in 1k
vrst rst_src 0 pwl(0 0 1.5u 0 1.51u {dvdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 2.1u 0 2.101u {dvdd})
ren en_src en 1k

xhost avdd dvdd 0 vbench clk_in en rst_n clk ibias_host pd hold hold_b seed dec_a dec_b valid b1 b0 host
xcore avdd 0 ibias clk pd hold hold_b seed dec_a dec_b core

* KICK
* 80 fC into one summing node of stage B and out of the other, 1 ns at 26.3 us, 50 ns into B's amplify
* phase: the residue moves by 2 Q / Cf = 1.2 V, past Vr from anywhere in the interval, as a supply dip
* or a stopped clock would leave it. The kick comes early in the phase because the outputs slew at
* about 4 V/us, and a kick at 26.5 us left B still slewing, just inside Vr, at the end of the phase.
ikickp 0 xcore.xsb.sump pulse(0 80u 26.3u 0.1n 0.1n 1n 1)
ikickn xcore.xsb.sumn 0 pulse(0 80u 26.3u 0.1n 0.1n 1n 1)

* Decisions and bit counts only, as in the wake-up bench: reltol 1e-3 and no cshunt, which stopped
* the extracted stage at 23.3 us.
.options reltol=1e-3

.control
save v(xcore.outp_a) v(xcore.outn_a) v(xcore.outp_b) v(xcore.outn_b) v(dec_a) v(dec_b)
+ v(valid) v(b0) v(b1) v(seed) i(viavdd) i(viib)
tran 5n 51u 0 10n
let res_a = v(xcore.outp_a) - v(xcore.outn_a)
let res_b = v(xcore.outp_b) - v(xcore.outn_b)
let cm_a = (v(xcore.outp_a) + v(xcore.outn_a)) / 2
let q_avdd = integ(i(viavdd) + i(viib))
linearize res_a res_b cm_a v(dec_a) v(dec_b) v(valid) v(b0) v(b1) v(seed) q_avdd
set wr_vecnames
set wr_singlescale
wrdata escape.data res_a res_b cm_a v(dec_a) v(dec_b) v(valid) v(b0) v(b1) v(seed) q_avdd
.endc
.end
