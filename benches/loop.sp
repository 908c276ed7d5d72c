fraying-map loop: core and sequencer at typical, 128 cycles after the first valid pair
.include spice/stage.spice
.include spice/core.spice
.include benches/ibias.spice
.include benches/host.spice

* SUPPLIES
* both rails ramp from zero, so the run starts from a defined state
vavdd avdd_src 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})
vbench vbench 0 pwl(0 0 1u {vdd})
viavdd avdd_src avdd 0
viib ibias_host ibias 0

* STEP LIMIT
* Breakpoints every 0.5 ns for 22 ns after each clock edge and every 1 ns from 55 to 80 ns keep the time
* step short while the phase generator switches, where a longer step can let a Newton attempt overflow
* the PSP103 model and stop the run with "timestep too small". The node drives nothing. The pattern
* repeats every half period from 200 ns before an edge, because ngspice sets no breakpoint after the last
* point of a repeat and would otherwise skip the first points of every window.
vlimit limit 0 pwl(
+ 0 0  200n 1m  200.5n 0  201n 1m  201.5n 0  202n 1m  202.5n 0  203n 1m
+ 203.5n 0  204n 1m  204.5n 0  205n 1m  205.5n 0  206n 1m  206.5n 0  207n 1m
+ 207.5n 0  208n 1m  208.5n 0  209n 1m  209.5n 0  210n 1m  210.5n 0  211n 1m
+ 211.5n 0  212n 1m  212.5n 0  213n 1m  213.5n 0  214n 1m  214.5n 0  215n 1m
+ 215.5n 0  216n 1m  216.5n 0  217n 1m  217.5n 0  218n 1m  218.5n 0  219n 1m
+ 219.5n 0  220n 1m  220.5n 0  221n 1m  221.5n 0  222n 1m  255n 0  256n 1m
+ 257n 0  258n 1m  259n 0  260n 1m  261n 0  262n 1m  263n 0  264n 1m
+ 265n 0  266n 1m  267n 0  268n 1m  269n 0  270n 1m  271n 0  272n 1m
+ 273n 0  274n 1m  275n 0  276n 1m  277n 0  278n 1m  279n 0  280n 1m
+ 500n 0) td=50n r=0
rlimit limit 0 1g

* STIMULUS
* rising clk edges at 0.25 us + k us; en rises between edges
vclk clk_src 0 pulse(0 {dvdd} 0.25u 1n 1n 499n 1u)
rclk clk_src clk_in 1k
vrst rst_src 0 pwl(0 0 1.5u 0 1.51u {dvdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 2.1u 0 2.101u {dvdd})
ren en_src en 1k

xhost avdd dvdd 0 vbench clk_in en rst_n clk ibias_host pd hold hold_b seed dec_a dec_b valid b1 b0 host
xcore avdd 0 ibias clk pd hold hold_b seed dec_a dec_b core

* Decisions and bit counts only: a looser relative tolerance halves the run time. With the extracted
* stage, 0.1 fF from every node to ground (cshunt) stopped this run at 23.3 us in the Newton overflow of
* the design failure notes, and without it the run reaches its end; neither removes that cause.
.options reltol=1e-3

.control
save v(xcore.outp_a) v(xcore.outn_a) v(xcore.outp_b) v(xcore.outn_b) v(dec_a) v(dec_b)
+ v(valid) v(b0) v(b1) i(viavdd) i(viib) v(avdd)
tran 5n 149u 0 10n
let res_a = v(xcore.outp_a) - v(xcore.outn_a)
let res_b = v(xcore.outp_b) - v(xcore.outn_b)
let cm_a = (v(xcore.outp_a) + v(xcore.outn_a)) / 2
let q_avdd = integ(i(viavdd) + i(viib))
linearize res_a res_b cm_a v(dec_a) v(dec_b) v(valid) v(b0) v(b1) q_avdd
set wr_vecnames
set wr_singlescale
wrdata loop.data res_a res_b cm_a v(dec_a) v(dec_b) v(valid) v(b0) v(b1) q_avdd
.endc
.end
