* fraying-map OTA settling, swing and supply current in a switched-capacitor stage

.include ../../build/netlist/ota.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param vdd=1.2
.param step=0.67 tamp=450n
.csparam vdd={vdd}
.options method=gear reltol=1e-4

* CAPACITOR UNITS
.subckt unit6 top bottom
XC1 top bottom cap_cmim w=2.6u l=2.6u m=1
XC2 top bottom cap_cmim w=2.6u l=2.6u m=1
XC3 top bottom cap_cmim w=2.6u l=2.6u m=1
XC4 top bottom cap_cmim w=2.6u l=2.6u m=1
XC5 top bottom cap_cmim w=2.6u l=2.6u m=1
XC6 top bottom cap_cmim w=2.6u l=2.6u m=1
.ends

.subckt unit13 top bottom
X1 top bottom unit6
X2 top bottom unit6
XC7 top bottom cap_cmim w=2.6u l=2.6u m=1
.ends

.subckt unit48 top bottom
X1 top bottom unit6
X2 top bottom unit6
X3 top bottom unit6
X4 top bottom unit6
X5 top bottom unit6
X6 top bottom unit6
X7 top bottom unit6
X8 top bottom unit6
.ends

* SUPPLIES AND BIAS
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vbias biasdd 0 {vdd}
Ibp vbp 0 0.5u
XMBP vbp vbp biasdd biasdd sg13_lv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Ibn biasdd vbn 0.5u
XMBN vbn vbn avss avss sg13_lv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vcmi vcm_in 0 0.3
Vcmo vcm_out 0 {vdd/2}

* PHASES
* One cycle is a 500 ns sample phase, 10 ns gap, the amplify phase (tamp) and 10 ns gap.
* The short closes 50 ns into the sample phase and ini covers the first cycle.
.param tcyc={520n+tamp}
Bphase phase 0 v = (time - {tcyc}*floor(time/{tcyc}))*1e6
Bsmp smp_d 0 v = v(phase) < 0.5 ? {vdd} : 0
Bamp amp_d 0 v = v(phase) > 0.51 ? (v(phase) < {0.51+tamp*1e6} ? {vdd} : 0) : 0
Bsht sht_d 0 v = v(phase) > 0.05 ? v(smp_d) : 0
Bini ini_d 0 v = time < {tcyc} ? {vdd} : 0
Rcm1 smp_d cm1 1k
Rcm2 amp_d cm2 1k
Rsht sht_d sht 1k
Rini ini_d ini 1k
Bcm1b cm1b 0 v = {vdd} - v(cm1)
Bcm2b cm2b 0 v = {vdd} - v(cm2)
Bshtb shtb 0 v = {vdd} - v(sht)
Binib inib 0 v = {vdd} - v(ini)
Rrst smp_d rst 1k

* STAGE
Xota avdd avss sump sumn outp outn vbp vbn vcm_out cm1 cm1b cm2 cm2b sht shtb ini inib ota
X1 sump outn unit13
X2 sumn outp unit13
X3 sump botp unit13
X4 sumn botn unit13
XMRP sump rst vcm_in avss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRN sumn rst vcm_in avss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The bottom plates step by +-step/2 in the amplify phase, so the ideal output is step.
Bbotp botp_d 0 v = {vdd/2} + {step/2}*v(amp_d)/{vdd}
Bbotn botn_d 0 v = {vdd/2} - {step/2}*v(amp_d)/{vdd}
Rbotp botp_d botp 1k
Rbotn botn_d botn 1k

* LOAD, 48 UNITS AND 20 FF ESTIMATED WIRING
X7 outp vcm_in unit48
X8 outn vcm_in unit48
Cwirep outp 0 20f
Cwiren outn 0 20f

.control
set num_threads=1

* reference, ten times longer amplify phase
alterparam tamp=4.5u
reset
tran 1n 19.97u
let vod = v(outp) - v(outn)
meas tran vfinal find vod at=19.92u
set final = $&vfinal

* nominal phase, amplify starts at t0 = 3.42 us
alterparam tamp=450n
reset
tran 1n 3.87u
let vod = v(outp) - v(outn)
let err = abs(vod - $final)
meas tran v380 find vod at=3.80u
meas tran v440 find vod at=3.86u
meas tran tsettle when err=2m fall=last from=3.42u to=3.87u
meas tran iavg avg i(vavdd) from=2.45u to=3.42u
let error_mv = 1000*abs(v380 - $final)
let error440_mv = 1000*abs(v440 - $final)
let settle_ns = 1e9*(tsettle - 3.42u)
let iavdd_ua = -1e6*iavg
echo error_mv = $&error_mv
echo error440_mv = $&error440_mv
echo settle_ns = $&settle_ns
echo iavdd_ua = $&iavdd_ua
echo final_v = $final

* static slope at the centre and at 0.6 V, read 1.45 us into the fourth amplify phase
alterparam tamp=1.5u
foreach level 0.05 0.15 0.55 0.65
  alterparam step = $level
  reset
  tran 2n 8.07u
  let vod = v(outp) - v(outn)
  meas tran vo find vod at=8.02u
  set out_$level = $&vo
end
let slope_mid = ($out_0.15 - $out_0.05)/0.1
let slope_edge = ($out_0.65 - $out_0.55)/0.1
let swing_slope_pct = 100*(slope_edge/slope_mid - 1)
echo slope_mid = $&slope_mid
echo swing_slope_pct = $&swing_slope_pct
.endc
.end
