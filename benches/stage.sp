fraying-map stage: residue transfer of one stage between real neighbours
.include spice/stage.spice
.include benches/ibias.spice

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
xib avdd avdd ibias ibias_source

* BIAS AND PHASES
* the stage under test sits in the A position; hold, seed and pd stay low
xbias avdd 0 ibias pdx pdxb vbp vbn vcm_in vcm_out bias
xphase avdd 0 clk pd hold hold_b seed pdx pdxb ph1 ph1b ph2 ph2b
+ smp_a smpb_a smpe_a amp_a ampb_a str_a sht_a shtb_a sd_a sdb_a
+ smp_b smpb_b smpe_b amp_b ampb_b str_b sht_b shtb_b ini inib phasegen
vclk clk_src 0 pulse(0 {dvdd} 0.25u 1n 1n 499n 1u)
rclk clk_src clk_in 1k
xclk1 clk_mid clk_in dvdd 0 sg13g2_buf_2
xclk2 clk clk_mid dvdd 0 sg13g2_buf_4
xlow1 pd 0 dvdd 0 sg13g2_buf_1
xlow2 hold 0 dvdd 0 sg13g2_buf_1
xlow3 hold_b 0 dvdd 0 sg13g2_buf_1
xlow4 seed 0 dvdd 0 sg13g2_buf_1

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

* INPUT
* x in units of Vr, one value a cycle changed 200 ns after the comparator latched, plus a fine part from
* the threshold searches. Cycles 0 to 7 hold x at zero for the stage's own threshold, 8 to 22 sweep the
* interval and 23 to 29 drive the output into saturation. Cycles 30 to 35 hold x at 0.488 Vr, where the
* output crosses zero, for the load stage's threshold. The sweep keeps steps of 0.092 Vr in three runs
* (the ends and the middle of the interval), because a point reached by a larger step settles
* differently, and over eleven points in steps of 0.184 Vr that moved the slope by 1e-4 and the swing
* at fast by 5 mV. The neighbour's output is its Thevenin equivalent in the amplify phase: 2 kOhm and
* 50 fF a side.
vxvr xvr 0 pwl(
+ 0 0  7.950u 0  7.955u -0.92  8.950u -0.92  8.955u -0.828  9.950u -0.828
+ 9.955u -0.736  10.950u -0.736  10.955u -0.644  11.950u -0.644  11.955u -0.276  12.950u -0.276
+ 12.955u -0.184  13.950u -0.184  13.955u -0.092  14.950u -0.092  14.955u 0  15.950u 0
+ 15.955u 0.092  16.950u 0.092  16.955u 0.184  17.950u 0.184  17.955u 0.276  18.950u 0.276
+ 18.955u 0.644  19.950u 0.644  19.955u 0.736  20.950u 0.736  20.955u 0.828  21.950u 0.828
+ 21.955u 0.92  22.950u 0.92  22.955u -1.012  23.950u -1.012  23.955u 1.104  24.950u 1.104
+ 24.955u -1.104  25.950u -1.104  25.955u 1.196  26.950u 1.196  26.955u -1.196  27.950u -1.196
+ 27.955u 1.288  28.950u 1.288  28.955u -1.288  29.950u -1.288  29.955u 0.488)
bxp xp_src 0 v = {vdd/2} + ({vdd/2} * v(xvr) + v(fine)) / 2
bxn xn_src 0 v = {vdd/2} - ({vdd/2} * v(xvr) + v(fine)) / 2
rxp xp_src inp 2k
rxn xn_src inn 2k
cxp inp 0 50f
cxn inn 0 50f

* THRESHOLD SEARCHES
* A bench-side state machine bisects the fine input from the comparators' own decisions. Over cycles 0 to
* 7 it reads the stage's decision, bisects for six cycles and then sets the input 1 mV below and above
* the threshold found. Over cycles 30 to 35 it reads the load stage's decision, which that comparator
* takes on y as the stage leaves amplify, and bisects only. The strobe comes 200 ns into the next sample
* phase, when both decisions of the cycle are held, so that the new input is sampled in the same cycle.
* Icarus runs one instance a simulation, so one machine serves both searches, and a kit multiplexer
* picks the decision it reads.
vstrobe strobe 0 pulse(0 {dvdd} 1.45u 1n 1n 20n 1u)
vsearch search 0 pwl(0 {dvdd} 7.95u {dvdd} 7.955u 0 30.95u 0 30.955u {dvdd})
vpick pick 0 pwl(0 0 30.95u 0 30.955u {dvdd})
xdecpick dec_pick dec dec_load pick dvdd 0 sg13g2_mux2_1
adin [strobe search dec_pick] [strobe_d search_d dec_d] to_logic
asearch [strobe_d search_d dec_d] [c7 c6 c5 c4 c3 c2 c1 c0] threshold_search
adout [c7 c6 c5 c4 c3 c2 c1 c0] [f7 f6 f5 f4 f3 f2 f1 f0] to_level
.model to_logic adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
.model threshold_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/threshold_search.vvp"]
.model to_level dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n
* code in steps of 0.25 mV, two's complement
bfine fine 0 v = 0.25m * (v(f0) + 2 * v(f1) + 4 * v(f2) + 8 * v(f3) + 16 * v(f4) + 32 * v(f5)
+ + 64 * v(f6) - 128 * v(f7))

* STAGE AND ITS LOAD
xdut avdd 0 inp inn outp outn vbp vbn vcm_in vcm_out
+ smp_a smpb_a smpe_a amp_a ampb_a str_a sht_a shtb_a ini inib ph2 ph2b ph1 ph1b sd_a sdb_a dec stage
xload avdd 0 outp outn loadp loadn vbp vbn vcm_in vcm_out
+ smp_b smpb_b smpe_b amp_b ampb_b str_b sht_b shtb_b ini inib ph1 ph1b ph2 ph2b 0 avdd dec_load stage

.control
save v(inp) v(inn) v(outp) v(outn) v(dec) v(dec_load)
* ngspice lowers trtol from 7 to 1 once an XSPICE device is present, which doubled the time points here
* although the search only reads one decision a cycle, so the default is restored
set xtrtol=7
tran 5n 36.3u 0 50n
rusage time accept rejected
let x = v(inp) - v(inn)
let y = v(outp) - v(outn)
linearize x y v(dec) v(dec_load)
set wr_vecnames
set wr_singlescale
wrdata stage.data x y v(dec) v(dec_load)
.endc
.end
