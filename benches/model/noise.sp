fraying-map model noise: OTA output noise in the amplify network, OTA input and unit capacitance
.include @HEADER@
.include @ROOT@/build/netlist/ota.spice
.include @ROOT@/build/netlist/bias.spice
.include @ROOT@/benches/ibias.spice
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
vavdd avdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
xib avdd avdd ibias ibias_source
xbias avdd 0 ibias pd pdb vbp vbn vcm_in vcm_out bias

* PHASES, AMPLIFY
vcm1 cm1 0 {vdd}
vcm1b cm1b 0 0
vcm2 cm2 0 0
vcm2b cm2b 0 {vdd}
vsht sht 0 0
vshtb shtb 0 {vdd}
vini ini 0 0
vinib inib 0 {vdd}

* OTA IN THE AMPLIFY NETWORK
* Cf 13 units, Cs1 6 on the DAC level (the noise input), Cs2 and seed 7 shorted across, the load of
* the stability bench (48 units and 20 fF of wiring a side). The summing nodes and the CMFB control
* node have no DC path of their own, so 1e15 H chokes hold them at the operating point, the control
* node at the level of an ideal CMFB.
xota avdd 0 sump sumn outp outn vbp vbn vcm_out cm1 cm1b cm2 cm2b sht shtb ini inib ota
x1 sump outn unit13
x2 sumn outp unit13
x3 sump dacp unit6
x4 sumn 0 unit6
x5 sump cs2 unit7
x6 sumn cs2 unit7
lsump sump vcm_in 1e15
lsumn sumn vcm_in 1e15
rcs2 cs2 0 1t
vdac dacp 0 dc 0 ac 1
x7 outp vcm_in unit48
x8 outn vcm_in unit48
cwirep outp 0 20f
cwiren outn 0 20f
bfix ctlfix 0 v = max(0, min(v(avdd), v(vbn) + 10*((v(outp)+v(outn))/2 - v(vcm_out))))
lctl xota.ctl ctlfix 1e15

* OTA INPUT IN THE SAMPLE PHASE
* A second OTA with its outputs and first-stage outputs shorted, as while its stage samples, driven
* differentially at its inputs. ini ties its CMFB control node to vbn for a DC level.
xotas avdd 0 gp gn sop son vbp vbn vcm_out cm1 cm1b cm2 cm2b avdd 0 avdd 0 ota
vgp gp vcm_in dc 0 ac 0.5
vgn gn vcm_in dc 0 ac 0.5 180

* UNIT CAPACITOR
xunit unit 0 cap_cmim w=2.6u l=2.6u m=1
vunit unit 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let unit_cap_f = abs(i(vunit)) / (2 * pi * 1e6)
let ota_input_cap_f = abs(i(vgp)) / (2 * pi * 1e6 * 0.5)
echo unit_cap_f = $&unit_cap_f
echo ota_input_cap_f = $&ota_input_cap_f
noise v(outp, outn) vdac dec 20 1k 1g
setplot noise2
echo ota_output_noise_v = $&onoise_total
.endc
.end
