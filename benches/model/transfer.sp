fraying-map model fit: residue transfer of one stage between real neighbours
.include @HEADER@
.include @NETLIST@
.include @ROOT@/build/netlist/bias.spice
.include @ROOT@/build/netlist/phasegen.spice
.include @ROOT@/benches/ibias.spice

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
* step small while the phase generator switches, where a larger step can let a Newton attempt overflow
* the PSP103 model and stop the run with "timestep too small". The node drives nothing.
vlimit limit 0 pwl(
@LIMIT@)
rlimit limit 0 1g

* INPUT
* x in units of Vr plus the fine part from the threshold search, one value a cycle, changed 200 ns after
* the comparator latched. The neighbour's output is its Thevenin equivalent in the amplify phase: 2 kOhm
* and 50 fF a side.
vxvr xvr 0 pwl(
@INPUTS@)
bxp xp_src 0 v = {vdd/2} + ({vdd/2} * v(xvr) + v(fine)) / 2
bxn xn_src 0 v = {vdd/2} - ({vdd/2} * v(xvr) + v(fine)) / 2
rxp xp_src inp 2k
rxn xn_src inn 2k
cxp inp 0 50f
cxn inn 0 50f

* THRESHOLD SEARCH
* The search bisects the fine input over the first six cycles and then holds it 1 mV above the threshold
* found, because search stays high. Every later input is therefore placed relative to the threshold.
vstrobe strobe 0 pulse(0 {dvdd} 0.95u 1n 1n 20n 1u)
vsearch search 0 {dvdd}
xdecbuf dec_buf dec dvdd 0 sg13g2_buf_1
adin [strobe search dec_buf] [strobe_d search_d dec_d] to_logic
asearch [strobe_d search_d dec_d] [c7 c6 c5 c4 c3 c2 c1 c0] threshold_search
adout [c7 c6 c5 c4 c3 c2 c1 c0] [f7 f6 f5 f4 f3 f2 f1 f0] to_level
.model to_logic adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
.model threshold_search d_cosim simulation="ivlng" sim_args=["./threshold_search.vvp"]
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
save v(inp) v(inn) v(outp) v(outn) v(dec)
* ngspice lowers trtol from 7 to 1 once an XSPICE device is present, so the default is restored
set xtrtol=7
tran 5n @STOP@ 0 50n
let x = v(inp) - v(inn)
let y = v(outp) - v(outn)
linearize x y v(dec)
set wr_vecnames
set wr_singlescale
wrdata stage.data x y v(dec)
.endc
.end
