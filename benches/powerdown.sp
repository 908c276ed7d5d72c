fraying-map powerdown: core held in power-down by the sequencer, dvdd 50 mV below avdd
.include spice/stage.spice
.include spice/core.spice
.include benches/ibias.spice
.include benches/host.spice

* SUPPLIES
* the bench's ibias reference leg is on vbench, so only the core's avdd pin and ibias are counted
* The supplies ramp up in the first 0.2 us. At slow the operating point with the supplies up failed in
* gmin and source stepping, while one at zero supply always solves.
vavdd avdd_src 0 pwl(0 0 0.2u {vdd})
vdvdd dvdd 0 pwl(0 0 0.2u {vdd - 0.05})
vbench vbench 0 pwl(0 0 0.2u {vdd})
viavdd avdd_src avdd 0
viib ibias_host ibias 0

* STIMULUS
* en stays low, the clock runs and the sequencer holds pd high from reset
vclk clk_src 0 pulse(0 {vdd - 0.05} 0.25u 1n 1n 499n 1u)
rclk clk_src clk_in 1k
vrst rst_src 0 pwl(0 0 0.1u 0 0.11u {vdd - 0.05})
rrst rst_src rst_n 1k
ren en 0 1k

xhost avdd dvdd 0 vbench clk_in en rst_n clk ibias_host pd hold hold_b seed dec_a dec_b valid b1 b0 host
xcore avdd 0 ibias clk pd hold hold_b seed dec_a dec_b core

* a real part's decision latches resolve at power-up, the operating point leaves them at mid-rail
.ic v(dec_a)=0 v(dec_b)=0

.control
save i(viavdd) i(viib)
tran 5n 20u 0 20n
let itotal = i(viavdd) + i(viib)
meas tran iavdd avg itotal from=10u to=20u
let iavdd_na = iavdd * 1e9
echo "iavdd_na = $&iavdd_na"
.endc
.end
