bias cell operating point, power-down and wake-up

.include ../../build/netlist/bias.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2
.options method=gear reltol=1e-4

* SUPPLIES
vavdd avdd 0 {vsup}
vbench vdd_bench 0 {vsup}
vmeas vdd_meas 0 {vsup}

* IBIAS FROM A BENCH MIRROR
iref ref 0 1u
xpref ref ref vdd_bench vdd_bench sg13_lv_pmos w=4u l=2u ng=4 as=0.84p ad=0.76p ps=6.92u pd=4.76u
xpout mirror ref avdd avdd sg13_lv_pmos w=4u l=2u ng=4 as=0.84p ad=0.76p ps=6.92u pd=4.76u
vibias mirror ibias 0

* POWER-DOWN DRIVE
* pd falls at 5 us; kit inverters on the bench supply stand in for the pdx and pdxb drivers
vpd pd_src 0 pwl(0 {vsup} 5u {vsup} 5.001u 0)
xinv1 pdb pd_src vdd_bench 0 sg13g2_inv_1
xinv2 pd pdb vdd_bench 0 sg13g2_inv_1

xdut avdd 0 ibias pd pdb vbp vbn vcm_in vcm_out bias

* LINE LOADS
* gates of 40 um x 2 um on each mirror line
xlp avdd vbp avdd avdd sg13_lv_pmos w=40u l=2u ng=20 as=8.56p ad=7.6p ps=59.44u pd=47.6u
xln 0 vbn 0 0 sg13_lv_nmos w=40u l=2u ng=20 as=8.56p ad=7.6p ps=59.44u pd=47.6u
* top plates of the summing nodes, half of them on the line at a time
ccmi vcm_in 0 260f

* UNIT CURRENTS
vmidp midp 0 {vsup/2}
vmidn midn 0 {vsup/2}
xup midp vbp vdd_meas vdd_meas sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xun midn vbn 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save v(vbp) v(vbn) v(vcm_in) v(vcm_out) v(avdd) i(vavdd) i(vibias) i(vmidp) i(vmidn)
tran 5n 15u
meas tran iavdd_pd avg i(vavdd) from=3u to=5u
meas tran ibias_pd avg i(vibias) from=3u to=5u
meas tran vcm_out_pd find v(vcm_out) at=4.9u
meas tran iavdd avg i(vavdd) from=13u to=15u
meas tran vbp_fin find v(vbp) at=15u
meas tran vbn_fin find v(vbn) at=15u
meas tran vcm_in_fin find v(vcm_in) at=15u
meas tran vcm_out_fin find v(vcm_out) at=15u
meas tran vdd_fin find v(avdd) at=15u
meas tran iunit_p find i(vmidp) at=15u
meas tran iunit_n find i(vmidn) at=15u
let err_vbp = abs(v(vbp) - vbp_fin) / (vdd_fin - vbp_fin)
let err_vbn = abs(v(vbn) - vbn_fin) / vbn_fin
let err_vcm_in = abs(v(vcm_in) - vcm_in_fin) / vcm_in_fin
let err_vcm_out = abs(v(vcm_out) - vcm_out_fin) / vcm_out_fin
* a line that never leaves its 1 % band keeps the pd edge as its time
let t_vbp = 5u
let t_vbn = 5u
let t_vcm_in = 5u
let t_vcm_out = 5u
meas tran t_vbp when err_vbp=0.01 cross=last
meas tran t_vbn when err_vbn=0.01 cross=last
meas tran t_vcm_in when err_vcm_in=0.01 cross=last
meas tran t_vcm_out when err_vcm_out=0.01 cross=last
let wake = t_vbp - 5u
if t_vbn - 5u > wake
  let wake = t_vbn - 5u
end
if t_vcm_in - 5u > wake
  let wake = t_vcm_in - 5u
end
if t_vcm_out - 5u > wake
  let wake = t_vcm_out - 5u
end
echo
echo "vbp = $&vbp_fin"
echo "vbn = $&vbn_fin"
echo "vcm_in = $&vcm_in_fin"
echo "vcm_out = $&vcm_out_fin"
let vcm_out_err_mv = 1000 * (vcm_out_fin - vdd_fin / 2)
echo "vcm_out_err_mv = $&vcm_out_err_mv"
let iunit_p_ua = 1e6 * iunit_p
let iunit_n_ua = -1e6 * iunit_n
echo "iunit_p_ua = $&iunit_p_ua"
echo "iunit_n_ua = $&iunit_n_ua"
let iavdd_ua = -1e6 * iavdd
echo "iavdd_ua = $&iavdd_ua"
let iavdd_pd_na = -1e9 * iavdd_pd
let ibias_pd_na = 1e9 * ibias_pd
echo "vcm_out_pd = $&vcm_out_pd"
echo "iavdd_pd_na = $&iavdd_pd_na"
echo "ibias_pd_na = $&ibias_pd_na"
let wake_us = 1e6 * wake
echo "wake_us = $&wake_us"
.endc
.end
