phasegen timing, supply and power-down current

.include ../../build/netlist/phasegen.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vsup={vdd}
.param vdig={vsup-0.05}
.csparam vsup={vsup}
.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 rshunt=1e12

* SUPPLIES
vavdd avdd 0 {vsup}
vdvdd dvdd 0 {vdig}

* CLOCK AND SEQUENCER FLOPS
* rising edges at k us + 100 ns; pd falls at edge 2, hold at edge 5, seed is high for edge 5 only, and
* hold_b falls at the falling edge after edge 5, from a flop on the inverted clock as in the sequencer
vclk clk_raw 0 pulse(0 {vdig} 100n 200p 200p 499.8n 1u)
rclk clk_raw clk_src 1k
xbclk clk clk_src dvdd 0 sg13g2_buf_1
vdpd d_pd 0 pwl(0 {vdig} 1.6u {vdig} 1.601u 0)
vdhold d_hold 0 pwl(0 {vdig} 4.6u {vdig} 4.601u 0)
vdholdb d_holdb 0 pwl(0 {vdig} 5.35u {vdig} 5.351u 0)
vdseed d_seed 0 pwl(0 0 4.6u 0 4.601u {vdig} 5.6u {vdig} 5.601u 0)
xfpd pd pd_n clk d_pd dvdd dvdd 0 sg13g2_dfrbp_1
xfhold hold hold_n clk d_hold dvdd dvdd 0 sg13g2_dfrbp_1
xclkn clk_n clk dvdd 0 sg13g2_inv_1
xfholdb hold_b hold_b_n clk_n d_holdb dvdd dvdd 0 sg13g2_dfrbp_1
xfseed seed seed_n clk d_seed dvdd dvdd 0 sg13g2_dfrbp_1

xdut avdd 0 clk pd hold hold_b seed pdx pdxb ph1 ph1b ph2 ph2b
+ smp_a smpb_a smpe_a amp_a ampb_a str_a sht_a shtb_a sd_a sdb_a
+ smp_b smpb_b smpe_b amp_b ampb_b str_b sht_b shtb_b ini inib phasegen

* LOADS
* bias cell gates on pdx and pdxb
cpdx pdx 0 5f
cpdxb pdxb 0 5f
cph1 ph1 0 10f
cph1b ph1b 0 10f
cph2 ph2 0 10f
cph2b ph2b 0 10f
csmpa smp_a 0 60f
csmpba smpb_a 0 60f
csmpea smpe_a 0 20f
campa amp_a 0 40f
campba ampb_a 0 40f
cstra str_a 0 15f
cshta sht_a 0 10f
cshtba shtb_a 0 10f
csda sd_a 0 10f
csdba sdb_a 0 10f
csmpb smp_b 0 60f
csmpbb smpb_b 0 60f
csmpeb smpe_b 0 20f
campb amp_b 0 40f
campbb ampb_b 0 40f
cstrb str_b 0 15f
cshtb sht_b 0 10f
cshtbb shtb_b 0 10f
cini ini 0 10f
cinib inib 0 10f

.control
set num_threads=1
save v(clk) v(pd) v(hold_b) v(ph1) v(ph2) v(smp_a) v(smpe_a) v(amp_a) v(sht_a) v(sd_a) v(ini)
+ v(smp_b) v(smpe_b) v(amp_b) v(sht_b) v(smpb_a) v(ph1b) i(vavdd)
tran 1n 10.1u 0 1n
let vh = vsup / 2
let vlo = 0.1 * vsup
let vhi = 0.9 * vsup

* falling clk edge at 7.6 us, rising at 8.1 us
meas tran ph1_f when v(ph1)=vh fall=1 td=7.5u
meas tran ph2_r when v(ph2)=vh rise=1 td=7.5u
meas tran ph2_f when v(ph2)=vh fall=1 td=8u
meas tran ph1_r when v(ph1)=vh rise=1 td=8u
meas tran smpa_f when v(smp_a)=vh fall=1 td=7.5u
meas tran smpea_f when v(smpe_a)=vh fall=1 td=7.5u
meas tran ampa_r when v(amp_a)=vh rise=1 td=7.5u
meas tran ampb_f when v(amp_b)=vh fall=1 td=7.5u
meas tran smpb_r when v(smp_b)=vh rise=1 td=7.5u
meas tran shtb_r when v(sht_b)=vh rise=1 td=7.5u
meas tran smpb_f when v(smp_b)=vh fall=1 td=8u
meas tran smpeb_f when v(smpe_b)=vh fall=1 td=8u
meas tran ampb_r when v(amp_b)=vh rise=1 td=8u
meas tran ampa_f when v(amp_a)=vh fall=1 td=8u
meas tran smpa_r when v(smp_a)=vh rise=1 td=8u
meas tran shta_r when v(sht_a)=vh rise=1 td=8u
meas tran smpa_tr trig v(smp_a) val=vlo rise=1 td=8u targ v(smp_a) val=vhi rise=1 td=8u
meas tran smpa_tf trig v(smp_a) val=vhi fall=1 td=7.5u targ v(smp_a) val=vlo fall=1 td=7.5u
meas tran smpba_tr trig v(smpb_a) val=vlo rise=1 td=7.5u targ v(smpb_a) val=vhi rise=1 td=7.5u

* hold_b released at the edge of 6.1 us must be taken before phase 2 closes
meas tran holdb_f when v(hold_b)=vh fall=1 td=5u
meas tran ph2_f10 when v(ph2)=vh fall=1 td=6u

* levels in power-down, during hold and after
meas tran smpa_pd find v(smp_a) at=1.5u
meas tran smpba_pd find v(smpb_a) at=1.5u
meas tran ph1b_pd find v(ph1b) at=1.5u
meas tran ampa_hold max v(amp_a) from=3u to=5u
meas tran smpa_hold min v(smp_a) from=3u to=5u
meas tran ampb_hold max v(amp_b) from=3u to=6.05u
meas tran smpb_seed min v(smp_b) from=5u to=6.05u
meas tran sda_max max v(sd_a) from=5u to=6.1u
meas tran sda_run max v(sd_a) from=7u to=10u

meas tran iavdd avg i(vavdd) from=7.1u to=10.1u
meas tran iavdd_pd avg i(vavdd) from=0.6u to=1.6u

echo
let nonoverlap_fall_ns = 1e9 * (ph2_r - ph1_f)
let nonoverlap_rise_ns = 1e9 * (ph1_r - ph2_f)
echo "nonoverlap_fall_ns = $&nonoverlap_fall_ns"
echo "nonoverlap_rise_ns = $&nonoverlap_rise_ns"
let lead_a_ns = 1e9 * (smpa_f - smpea_f)
let lead_b_ns = 1e9 * (smpb_f - smpeb_f)
echo "lead_a_ns = $&lead_a_ns"
echo "lead_b_ns = $&lead_b_ns"
let order_rise_ns = 1e9 * (ampa_f - smpeb_f)
let order_fall_ns = 1e9 * (ampb_f - smpea_f)
echo "order_rise_ns = $&order_rise_ns"
echo "order_fall_ns = $&order_fall_ns"
let gap_a1_ns = 1e9 * (ampa_r - smpa_f)
let gap_a2_ns = 1e9 * (smpa_r - ampa_f)
let gap_b1_ns = 1e9 * (ampb_r - smpb_f)
let gap_b2_ns = 1e9 * (smpb_r - ampb_f)
echo "gap_a1_ns = $&gap_a1_ns"
echo "gap_a2_ns = $&gap_a2_ns"
echo "gap_b1_ns = $&gap_b1_ns"
echo "gap_b2_ns = $&gap_b2_ns"
let short_a_ns = 1e9 * (shta_r - ph1_r)
let short_b_ns = 1e9 * (shtb_r - ph2_r)
echo "short_a_ns = $&short_a_ns"
echo "short_b_ns = $&short_b_ns"
let smp_rise_ns = 1e9 * smpa_tr
let smp_fall_ns = 1e9 * smpa_tf
let smpb_rise_ns = 1e9 * smpba_tr
echo "smp_rise_ns = $&smp_rise_ns"
echo "smp_fall_ns = $&smp_fall_ns"
echo "smpb_rise_ns = $&smpb_rise_ns"
let hold_b_margin_ns = 1e9 * (ph2_f10 - holdb_f)
echo "hold_b_margin_ns = $&hold_b_margin_ns"
echo "smp_a_pd = $&smpa_pd"
echo "smpb_a_pd = $&smpba_pd"
echo "ph1b_pd = $&ph1b_pd"
echo "amp_a_hold_max = $&ampa_hold"
echo "smp_a_hold_min = $&smpa_hold"
echo "amp_b_hold_max = $&ampb_hold"
echo "smp_b_seed_min = $&smpb_seed"
echo "sd_a_seed_max = $&sda_max"
echo "sd_a_run_max = $&sda_run"
let iavdd_ua = -1e6 * iavdd
let iavdd_pd_na = -1e9 * iavdd_pd
echo "iavdd_ua = $&iavdd_ua"
echo "iavdd_pd_na = $&iavdd_pd_na"
.endc
.end
