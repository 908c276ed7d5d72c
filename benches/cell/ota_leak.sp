* fraying-map OTA power-down leakage

.include ../../build/netlist/ota.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param vdd=1.2
.csparam vdd={vdd}
.options method=gear reltol=1e-4

* POWER-DOWN LEVELS
* Bias lines at their rails and every phase line open. vcm_in and vcm_out are taken as pulled to avss.
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vbp vbp 0 {vdd}
Vbn vbn 0 0
Vcmo vcm_out 0 0
Vcm1 cm1 0 0
Vcm1b cm1b 0 {vdd}
Vcm2 cm2 0 0
Vcm2b cm2b 0 {vdd}
Vsht sht 0 0
Vshtb shtb 0 {vdd}
Vini ini 0 0
Vinib inib 0 {vdd}

* STAGE CAPACITORS, CONDENSED
Xota avdd avss sump sumn outp outn vbp vbn vcm_out cm1 cm1b cm2 cm2b sht shtb ini inib ota
XCFP sump outn cap_cmim w=9.4u l=9.4u m=1
XCFN sumn outp cap_cmim w=9.4u l=9.4u m=1
XCSP sump avss cap_cmim w=9.4u l=9.4u m=1
XCSN sumn avss cap_cmim w=9.4u l=9.4u m=1
XCLP outp avss cap_cmim w=18u l=18u m=1
XCLN outn avss cap_cmim w=18u l=18u m=1

.control
set num_threads=1
tran 10n 20u
meas tran ileak avg i(vavdd) from=15u to=20u
let iavdd_na = -1e9*ileak
echo iavdd_na = $&iavdd_na
.endc
.end
