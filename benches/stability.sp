fraying-map stability: OTA differential and common-mode loops in the amplify network

.csparam vdd={vdd}

* CAPACITOR UNITS
.subckt unit6 top bottom
XC1 top bottom cap_cmim w=2.6u l=2.6u m=1
XC2 top bottom cap_cmim w=2.6u l=2.6u m=1
XC3 top bottom cap_cmim w=2.6u l=2.6u m=1
XC4 top bottom cap_cmim w=2.6u l=2.6u m=1
XC5 top bottom cap_cmim w=2.6u l=2.6u m=1
XC6 top bottom cap_cmim w=2.6u l=2.6u m=1
.ends

.subckt unit7 top bottom
X1 top bottom unit6
XC7 top bottom cap_cmim w=2.6u l=2.6u m=1
.ends

.subckt unit13 top bottom
X1 top bottom unit6
X2 top bottom unit7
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
Ibp vbp 0 0.5u
XMBP vbp vbp avdd avdd sg13_lv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Ibn avdd vbn 0.5u
XMBN vbn vbn avss avss sg13_lv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vcmi vcm_in 0 0.3
Vcmo vcm_out 0 {vdd/2}

* PHASES, AMPLIFY
Vcm1 cm1 0 {vdd}
Vcm1b cm1b 0 0
Vcm2 cm2 0 0
Vcm2b cm2b 0 {vdd}
Vsht sht 0 0
Vshtb shtb 0 {vdd}
Vini ini 0 0
Vinib inib 0 {vdd}

* OTA
Xota avdd avss sump sumn outp outn vbp vbno vcm_out cm1 cm1b cm2 cm2b sht shtb ini inib ota

* DIFFERENTIAL BREAK AT THE OUTPUTS
Vinjp netp outp dc 0 ac 0
Vinjn netn outn dc 0 ac 0
Iinjp 0 outp dc 0 ac 0
Iinjn 0 outn dc 0 ac 0

* AMPLIFY NETWORK, CF 13 UNITS, CS1 6, CS2 AND SEED 7
X1 sump netn unit13
X2 sumn netp unit13
X3 sump avss unit6
X4 sumn avss unit6
X5 sump cs2 unit7
X6 sumn cs2 unit7
Lsump sump vcm_in 1e15
Lsumn sumn vcm_in 1e15
Rcs2 cs2 0 1T

* LOAD, 48 UNITS AND 20 FF ESTIMATED WIRING
X7 netp vcm_in unit48
X8 netn vcm_in unit48
Cwirep netp 0 20f
Cwiren netn 0 20f

* CM BREAK AT THE CONTROL GATE
* ini ties ctl to the vbn pin, so asserting it opens the CM loop at the gate of the control device.
* ctl has no DC path of its own, so 1e15 H chokes hold it at the operating point.
Bfix ctlfix 0 v = max(0, min(v(avdd), v(vbn) + 10*((v(outp)+v(outn))/2 - v(vcm_out))))
Lctl xota.ctl ctlfix 1e15
Lvbn vbno ctlfix 1e15
Cvbn vbno vbnac 1
Vvbnac vbnac 0 dc 0 ac 0
Cforcep outp forcecm 1e-18
Cforcen outn forcecm 1e-18
Vforce forcecm 0 dc 0 ac 0

.control
set num_threads=1
let dm_pm = vector(2)
let cm_pm = vector(2)
let dm_ugf = vector(2)
let cm_ugf = vector(2)
let dm_loop_gain = vector(2)
let dc_gain = vector(2)
let gbw = vector(2)
let beta = vector(2)
let position = 0
while position < 2
  if position = 1
    alter vcm1 dc=0
    alter vcm1b dc=$&vdd
    alter vcm2 dc=$&vdd
    alter vcm2b dc=0
  end

  * differential loop, voltage then current injection
  alter @vinjp[acmag]=1
  alter @vinjn[acmag]=1
  alter @vinjn[acphase]=180
  ac dec 20 10 1g
  let tv = -v(outp)/v(netp)
  let adm = (v(outp)-v(outn))/(v(sump)-v(sumn))
  set voltage_run = $curplot
  alter @vinjp[acmag]=0
  alter @vinjn[acmag]=0
  alter @iinjp[acmag]=1
  alter @iinjn[acmag]=1
  alter @iinjn[acphase]=180
  ac dec 20 10 1g
  let ix = -i(vinjp)
  let ti = (1 - ix)/ix
  let tv = {$voltage_run}.tv
  let adm = {$voltage_run}.adm
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let adb = db(adm)
  meas ac fu when tdb=0 fall=last
  meas ac ph find tph at=fu
  meas ac amid find adb at=100k
  meas ac tmid find tdb at=100k
  * Gate leakage of the input pair lowers the loop gain below about 100 Hz, so it is read at 1 kHz.
  meas ac tlow find tdb at=1k
  meas ac alow find adb at=10
  let dm_ugf[position] = fu/1e6
  let dm_pm[position] = 180 + ph
  let dm_loop_gain[position] = 10^(tlow/20)
  let dc_gain[position] = alow
  let gbw[position] = 0.1*10^(amid/20)
  let beta[position] = 10^((tmid-amid)/20)
  alter @iinjp[acmag]=0
  alter @iinjn[acmag]=0

  * common-mode return, outputs forced
  alter cforcep c=1
  alter cforcen c=1
  alter @vforce[acmag]=1
  ac dec 20 10 1g
  let ret = v(xota.ctl)/v(outp)
  set return_run = $curplot
  alter cforcep c=1e-18
  alter cforcen c=1e-18
  alter @vforce[acmag]=0

  * common-mode forward, ctl driven through the ini switch
  alter vini dc=$&vdd
  alter vinib dc=0
  alter @vvbnac[acmag]=1
  ac dec 20 10 1g
  let fwd = (v(outp)+v(outn))/(2*v(xota.ctl))
  let ret = {$return_run}.ret
  let tcm = -fwd*ret
  let tcdb = db(tcm)
  let tcph = 180/pi*cph(tcm)
  meas ac fc when tcdb=0 fall=last
  meas ac phc find tcph at=fc
  let cm_ugf[position] = fc/1e6
  let cm_pm[position] = 180 + phc
  alter vini dc=0
  alter vinib dc=$&vdd
  alter @vvbnac[acmag]=0
  let position = position + 1
end

* WORST OF THE TWO CMFB POSITIONS
let pm = cm_pm
let k = 0
while k < 2
  while pm[k] > 180
    let pm[k] = pm[k] - 360
  end
  while pm[k] < -180
    let pm[k] = pm[k] + 360
  end
  let k = k + 1
end
let dm_pm_deg = vecmin(dm_pm)
let cm_pm_deg = vecmin(pm)
let dm_ugf_mhz = vecmin(dm_ugf)
let cm_ugf_mhz = vecmax(cm_ugf)
let dc_gain_db = vecmin(dc_gain)
let gbw_mhz = vecmin(gbw)
let loop_gain = vecmin(dm_loop_gain)
let dm_beta = vecmin(beta)
echo dm_pm_deg = $&dm_pm_deg
echo cm_pm_deg = $&cm_pm_deg
echo dm_ugf_mhz = $&dm_ugf_mhz
echo cm_ugf_mhz = $&cm_ugf_mhz
echo dc_gain_db = $&dc_gain_db
echo gbw_mhz = $&gbw_mhz
echo loop_gain = $&loop_gain
echo dm_beta = $&dm_beta
.endc
.end
