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

* INPUT
* x in units of Vr plus a fine part in mV; one value a cycle, changed 200 ns after the comparator latched.
* The neighbour's output is its Thevenin equivalent in the amplify phase: 2 kOhm and 50 fF a side.
vxvr xvr 0 pwl(
+ 0 0.5  0.950u 0.5  0.955u 0.5  1.950u 0.5  1.955u -0.92  2.950u -0.92
+ 2.955u -0.828  3.950u -0.828  3.955u -0.736  4.950u -0.736  4.955u -0.644  5.950u -0.644
+ 5.955u -0.552  6.950u -0.552  6.955u -0.46  7.950u -0.46  7.955u -0.368  8.950u -0.368
+ 8.955u -0.276  9.950u -0.276  9.955u -0.184  10.950u -0.184  10.955u -0.092  11.950u -0.092
+ 11.955u 0.0  12.950u 0.0  12.955u 0.092  13.950u 0.092  13.955u 0.184  14.950u 0.184
+ 14.955u 0.276  15.950u 0.276  15.955u 0.368  16.950u 0.368  16.955u 0.46  17.950u 0.46
+ 17.955u 0.552  18.950u 0.552  18.955u 0.644  19.950u 0.644  19.955u 0.736  20.950u 0.736
+ 20.955u 0.828  21.950u 0.828  21.955u 0.92  22.950u 0.92  22.955u 0  23.950u 0
+ 23.955u 0  24.950u 0  24.955u 0  25.950u 0  25.955u 0  26.950u 0
+ 26.955u 0  27.950u 0  27.955u 0  28.950u 0  28.955u 0  29.950u 0
+ 29.955u 0  30.950u 0  30.955u 0  31.950u 0  31.955u 0.95  32.950u 0.95
+ 32.955u -0.95  33.950u -0.95  33.955u 1.0  34.950u 1.0  34.955u -1.0  35.950u -1.0
+ 35.955u 1.05  36.950u 1.05  36.955u -1.05  37.950u -1.05  37.955u 1.1  38.950u 1.1
+ 38.955u -1.1  39.950u -1.1  39.955u 1.15  40.950u 1.15  40.955u -1.15  41.950u -1.15
+ 41.955u 1.2  42.950u 1.2  42.955u -1.2  43.950u -1.2  43.955u 1.25  44.950u 1.25
+ 44.955u -1.25  45.950u -1.25  45.955u 1.3  46.950u 1.3  46.955u -1.3)
vxmv xmv 0 pwl(
+ 0 0  0.950u 0  0.955u 0  1.950u 0  1.955u 0  2.950u 0
+ 2.955u 0  3.950u 0  3.955u 0  4.950u 0  4.955u 0  5.950u 0
+ 5.955u 0  6.950u 0  6.955u 0  7.950u 0  7.955u 0  8.950u 0
+ 8.955u 0  9.950u 0  9.955u 0  10.950u 0  10.955u 0  11.950u 0
+ 11.955u 0  12.950u 0  12.955u 0  13.950u 0  13.955u 0  14.950u 0
+ 14.955u 0  15.950u 0  15.955u 0  16.950u 0  16.955u 0  17.950u 0
+ 17.955u 0  18.950u 0  18.955u 0  19.950u 0  19.955u 0  20.950u 0
+ 20.955u 0  21.950u 0  21.955u 0  22.950u 0  22.955u -2.0  23.950u -2.0
+ 23.955u -1.5  24.950u -1.5  24.955u -1.0  25.950u -1.0  25.955u -0.5  26.950u -0.5
+ 26.955u 0.0  27.950u 0.0  27.955u 0.5  28.950u 0.5  28.955u 1.0  29.950u 1.0
+ 29.955u 1.5  30.950u 1.5  30.955u 2.0  31.950u 2.0  31.955u 0  32.950u 0
+ 32.955u 0  33.950u 0  33.955u 0  34.950u 0  34.955u 0  35.950u 0
+ 35.955u 0  36.950u 0  36.955u 0  37.950u 0  37.955u 0  38.950u 0
+ 38.955u 0  39.950u 0  39.955u 0  40.950u 0  40.955u 0  41.950u 0
+ 41.955u 0  42.950u 0  42.955u 0  43.950u 0  43.955u 0  44.950u 0
+ 44.955u 0  45.950u 0  45.955u 0  46.950u 0  46.955u 0)
bxp xp_src 0 v = {vdd/2} + ({vdd/2} * v(xvr) + 1m * v(xmv)) / 2
bxn xn_src 0 v = {vdd/2} - ({vdd/2} * v(xvr) + 1m * v(xmv)) / 2
rxp xp_src inp 2k
rxn xn_src inn 2k
cxp inp 0 50f
cxn inn 0 50f

* STAGE AND ITS LOAD
xdut avdd 0 inp inn outp outn vbp vbn vcm_in vcm_out
+ smp_a smpb_a smpe_a amp_a ampb_a str_a sht_a shtb_a ini inib ph2 ph2b ph1 ph1b sd_a sdb_a dec stage
xload avdd 0 outp outn loadp loadn vbp vbn vcm_in vcm_out
+ smp_b smpb_b smpe_b amp_b ampb_b str_b sht_b shtb_b ini inib ph1 ph1b ph2 ph2b 0 avdd dec_load stage

.control
save v(inp) v(inn) v(outp) v(outn) v(dec)
tran 5n 48.25u 0 10n
let x = v(inp) - v(inn)
let y = v(outp) - v(outn)
linearize x y v(dec)
set wr_vecnames
set wr_singlescale
wrdata stage.data x y v(dec)
.endc
.end
