fraying-map settle: residue at the end of a 450 ns amplify phase against a ten times longer one
.include spice/stage.spice
.include benches/ibias.spice

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* Each copy is the stage bench's stage between its neighbours. The input alternates between the ends of
* the interval, so the load stage's capacitors hold the opposite extreme when they connect.

* STEP LIMIT
* Breakpoints every 0.5 ns for 22 ns after each clock edge and every 1 ns from 55 to 80 ns keep the time
* step short while the phase generators switch, where a longer step can let a Newton attempt overflow
* the PSP103 model and stop the run with "timestep too small". The nodes drive nothing. Each pattern
* repeats every clock period from 200 ns before the rising edge, because ngspice sets no breakpoint
* after the last point of a repeat and would otherwise skip the first points of a window.
vlimit_s limit_s 0 pwl(
+ 0 0  200n 1m  200.5n 0  201n 1m  201.5n 0  202n 1m  202.5n 0  203n 1m
+ 203.5n 0  204n 1m  204.5n 0  205n 1m  205.5n 0  206n 1m  206.5n 0  207n 1m
+ 207.5n 0  208n 1m  208.5n 0  209n 1m  209.5n 0  210n 1m  210.5n 0  211n 1m
+ 211.5n 0  212n 1m  212.5n 0  213n 1m  213.5n 0  214n 1m  214.5n 0  215n 1m
+ 215.5n 0  216n 1m  216.5n 0  217n 1m  217.5n 0  218n 1m  218.5n 0  219n 1m
+ 219.5n 0  220n 1m  220.5n 0  221n 1m  221.5n 0  222n 1m  255n 0  256n 1m
+ 257n 0  258n 1m  259n 0  260n 1m  261n 0  262n 1m  263n 0  264n 1m
+ 265n 0  266n 1m  267n 0  268n 1m  269n 0  270n 1m  271n 0  272n 1m
+ 273n 0  274n 1m  275n 0  276n 1m  277n 0  278n 1m  279n 0  280n 1m
+ 750n 1m  750.5n 0  751n 1m  751.5n 0  752n 1m  752.5n 0  753n 1m  753.5n 0
+ 754n 1m  754.5n 0  755n 1m  755.5n 0  756n 1m  756.5n 0  757n 1m  757.5n 0
+ 758n 1m  758.5n 0  759n 1m  759.5n 0  760n 1m  760.5n 0  761n 1m  761.5n 0
+ 762n 1m  762.5n 0  763n 1m  763.5n 0  764n 1m  764.5n 0  765n 1m  765.5n 0
+ 766n 1m  766.5n 0  767n 1m  767.5n 0  768n 1m  768.5n 0  769n 1m  769.5n 0
+ 770n 1m  770.5n 0  771n 1m  771.5n 0  772n 1m  805n 0  806n 1m  807n 0
+ 808n 1m  809n 0  810n 1m  811n 0  812n 1m  813n 0  814n 1m  815n 0
+ 816n 1m  817n 0  818n 1m  819n 0  820n 1m  821n 0  822n 1m  823n 0
+ 824n 1m  825n 0  826n 1m  827n 0  828n 1m  829n 0  830n 1m
+ 1000n 0) td=50n r=0
rlimit_s limit_s 0 1g
vlimit_l limit_l 0 pwl(
+ 0 0  200n 1m  200.5n 0  201n 1m  201.5n 0  202n 1m  202.5n 0  203n 1m
+ 203.5n 0  204n 1m  204.5n 0  205n 1m  205.5n 0  206n 1m  206.5n 0  207n 1m
+ 207.5n 0  208n 1m  208.5n 0  209n 1m  209.5n 0  210n 1m  210.5n 0  211n 1m
+ 211.5n 0  212n 1m  212.5n 0  213n 1m  213.5n 0  214n 1m  214.5n 0  215n 1m
+ 215.5n 0  216n 1m  216.5n 0  217n 1m  217.5n 0  218n 1m  218.5n 0  219n 1m
+ 219.5n 0  220n 1m  220.5n 0  221n 1m  221.5n 0  222n 1m  255n 0  256n 1m
+ 257n 0  258n 1m  259n 0  260n 1m  261n 0  262n 1m  263n 0  264n 1m
+ 265n 0  266n 1m  267n 0  268n 1m  269n 0  270n 1m  271n 0  272n 1m
+ 273n 0  274n 1m  275n 0  276n 1m  277n 0  278n 1m  279n 0  280n 1m
+ 750n 1m  750.5n 0  751n 1m  751.5n 0  752n 1m  752.5n 0  753n 1m  753.5n 0
+ 754n 1m  754.5n 0  755n 1m  755.5n 0  756n 1m  756.5n 0  757n 1m  757.5n 0
+ 758n 1m  758.5n 0  759n 1m  759.5n 0  760n 1m  760.5n 0  761n 1m  761.5n 0
+ 762n 1m  762.5n 0  763n 1m  763.5n 0  764n 1m  764.5n 0  765n 1m  765.5n 0
+ 766n 1m  766.5n 0  767n 1m  767.5n 0  768n 1m  768.5n 0  769n 1m  769.5n 0
+ 770n 1m  770.5n 0  771n 1m  771.5n 0  772n 1m  805n 0  806n 1m  807n 0
+ 808n 1m  809n 0  810n 1m  811n 0  812n 1m  813n 0  814n 1m  815n 0
+ 816n 1m  817n 0  818n 1m  819n 0  820n 1m  821n 0  822n 1m  823n 0
+ 824n 1m  825n 0  826n 1m  827n 0  828n 1m  829n 0  830n 1m
+ 5050n 0) td=50n r=0
rlimit_l limit_l 0 1g

* 45 % DUTY
xbias_s avdd 0 ibias_s pdx_s pdxb_s vbp_s vbn_s vcm_in_s vcm_out_s bias
xib_s avdd avdd ibias_s ibias_source
xphase_s avdd 0 clk_s pd_s low_s low_s low_s pdx_s pdxb_s ph1_s ph1b_s ph2_s ph2b_s
+ smp_a_s smpb_a_s smpe_a_s amp_a_s ampb_a_s str_a_s sht_a_s shtb_a_s sd_a_s sdb_a_s
+ smp_b_s smpb_b_s smpe_b_s amp_b_s ampb_b_s str_b_s sht_b_s shtb_b_s ini_s inib_s phasegen
vclk_s clk_src_s 0 pulse(0 {dvdd} 0.25u 1n 1n 549n 1u)
rclk_s clk_src_s clk_in_s 1k
xclk1_s clk_mid_s clk_in_s dvdd 0 sg13g2_buf_2
xclk2_s clk_s clk_mid_s dvdd 0 sg13g2_buf_4
* the 45 % copy powers down once its ten cycles are done, so it costs no time while the slow copy runs
vpd_s pd_src_s 0 pwl(0 0 10.6u 0 10.61u {dvdd})
xlow1_s pd_s pd_src_s dvdd 0 sg13g2_buf_1
xlow2_s low_s 0 dvdd 0 sg13g2_buf_1
vx_s x_s 0 pwl(
+ 0 0.0  0.950u 0.0  0.955u 0.92  1.950u 0.92  1.955u -0.05  2.950u -0.05
+ 2.955u -0.92  3.950u -0.92  3.955u 0.05  4.950u 0.05  4.955u 0.92  5.950u 0.92
+ 5.955u -0.92  6.950u -0.92  6.955u 0.5  7.950u 0.5  7.955u -0.5  8.950u -0.5
+ 8.955u 0.0)
bxp_s xp_src_s 0 v = {vdd/2} + {vdd/4} * v(x_s)
bxn_s xn_src_s 0 v = {vdd/2} - {vdd/4} * v(x_s)
rxp_s xp_src_s inp_s 2k
rxn_s xn_src_s inn_s 2k
cxp_s inp_s 0 50f
cxn_s inn_s 0 50f
xdut_s avdd 0 inp_s inn_s outp_s outn_s vbp_s vbn_s vcm_in_s vcm_out_s
+ smp_a_s smpb_a_s smpe_a_s amp_a_s ampb_a_s str_a_s sht_a_s shtb_a_s ini_s inib_s
+ ph2_s ph2b_s ph1_s ph1b_s sd_a_s sdb_a_s dec_s stage
xload_s avdd 0 outp_s outn_s loadp_s loadn_s vbp_s vbn_s vcm_in_s vcm_out_s
+ smp_b_s smpb_b_s smpe_b_s amp_b_s ampb_b_s str_b_s sht_b_s shtb_b_s ini_s inib_s
+ ph1_s ph1b_s ph2_s ph2b_s 0 avdd dec_load_s stage
by_s y_s 0 v = v(outp_s) - v(outn_s)

* TEN TIMES LONGER AMPLIFY PHASE
* Only the amplify phase of the stage under test is stretched. With the sample phase stretched as well,
* the common-mode feedback of this copy leaked for 5 us at a time at 85 C and moved its residue by
* 0.5 to 1.4 mV, which the short copy does not see.
xbias_l avdd 0 ibias_l pdx_l pdxb_l vbp_l vbn_l vcm_in_l vcm_out_l bias
xib_l avdd avdd ibias_l ibias_source
xphase_l avdd 0 clk_l pd_l low_l low_l low_l pdx_l pdxb_l ph1_l ph1b_l ph2_l ph2b_l
+ smp_a_l smpb_a_l smpe_a_l amp_a_l ampb_a_l str_a_l sht_a_l shtb_a_l sd_a_l sdb_a_l
+ smp_b_l smpb_b_l smpe_b_l amp_b_l ampb_b_l str_b_l sht_b_l shtb_b_l ini_l inib_l phasegen
vclk_l clk_src_l 0 pulse(0 {dvdd} 0.25u 1n 1n 549n 5.05u)
rclk_l clk_src_l clk_in_l 1k
xclk1_l clk_mid_l clk_in_l dvdd 0 sg13g2_buf_2
xclk2_l clk_l clk_mid_l dvdd 0 sg13g2_buf_4
xlow1_l pd_l 0 dvdd 0 sg13g2_buf_1
xlow2_l low_l 0 dvdd 0 sg13g2_buf_1
vx_l x_l 0 pwl(
+ 0 0.0  0.950u 0.0  0.955u 0.92  6.000u 0.92  6.005u -0.05  11.050u -0.05
+ 11.055u -0.92  16.100u -0.92  16.105u 0.05  21.150u 0.05  21.155u 0.92  26.200u 0.92
+ 26.205u -0.92  31.250u -0.92  31.255u 0.5  36.300u 0.5  36.305u -0.5  41.350u -0.5
+ 41.355u 0.0)
bxp_l xp_src_l 0 v = {vdd/2} + {vdd/4} * v(x_l)
bxn_l xn_src_l 0 v = {vdd/2} - {vdd/4} * v(x_l)
rxp_l xp_src_l inp_l 2k
rxn_l xn_src_l inn_l 2k
cxp_l inp_l 0 50f
cxn_l inn_l 0 50f
xdut_l avdd 0 inp_l inn_l outp_l outn_l vbp_l vbn_l vcm_in_l vcm_out_l
+ smp_a_l smpb_a_l smpe_a_l amp_a_l ampb_a_l str_a_l sht_a_l shtb_a_l ini_l inib_l
+ ph2_l ph2b_l ph1_l ph1b_l sd_a_l sdb_a_l dec_l stage
xload_l avdd 0 outp_l outn_l loadp_l loadn_l vbp_l vbn_l vcm_in_l vcm_out_l
+ smp_b_l smpb_b_l smpe_b_l amp_b_l ampb_b_l str_b_l sht_b_l shtb_b_l ini_l inib_l
+ ph1_l ph1b_l ph2_l ph2b_l 0 avdd dec_load_l stage
by_l y_l 0 v = v(outp_l) - v(outn_l)

.control
save v(y_s) v(y_l)
tran 5n 45.7u 0 20n
let worst = 0
* The first cycle after the operating point still carries the CMFB start-up (9 mV at fast on the
* extracted stage), so comparisons start at the second, which is the first full swing between the
* ends of the interval.
let j = 2
while j < 9
  let ts = 0.25u + (j + 1) * 1u - 10n
  let tl = 0.25u + (j + 1) * 5.05u - 100n
  let ys = 1e9
  let yl = -1e9
  meas tran ys find v(y_s) at=$&ts
  meas tran yl find v(y_l) at=$&tl
  let error = abs(ys - yl)
  if error > worst
    let worst = error
  end
  let j = j + 1
end
let error_mv = worst * 1e3
echo "error_mv = $&error_mv"
.endc
.end
