mdac seed cycle with an ideal amplifier
.include ../../build/netlist/mdac.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2

* SUPPLIES
vavdd avdd 0 {vsup}
vavss avss 0 0
vcm vcm_src 0 0.3
rcm vcm_src vcm_in 1k
ccm vcm_in 0 2p

* INPUTS
* The other stage is shorted during the seed, so both inputs sit at mid-rail.
rinp mid inp 1k
rinn mid inn 1k
vmid mid 0 {vsup/2}

* PHASES
* sd spans the sample and amplify phases of the second cycle. dn is high in that cycle,
* so the seed must also override a down decision.
vsmp smp_src 0 pulse(0 {vsup} 10n 1n 1n 449n 1u)
vsmpe smpe_src 0 pulse(0 {vsup} 10n 1n 1n 444n 1u)
vamp amp_src 0 pulse(0 {vsup} 500n 1n 1n 449n 1u)
vdp dp_src 0 pwl(0 0 480n 0 481n {vsup} 1000n {vsup} 1001n 0)
vdn dn_src 0 pwl(0 0 1480n 0 1481n {vsup} 2000n {vsup} 2001n 0)
vsd sd_src 0 pwl(0 0 1002n 0 1003n {vsup} 1999n {vsup} 2000n 0)
xbsmp smp smp_src avdd avss sg13g2_buf_1
xismp smpb smp avdd avss sg13g2_inv_1
xbsmpe smpe smpe_src avdd avss sg13g2_buf_1
xbamp amp amp_src avdd avss sg13g2_buf_1
xiamp ampb amp avdd avss sg13g2_inv_1
xbdp dp dp_src avdd avss sg13g2_buf_1
xbdn dn dn_src avdd avss sg13g2_buf_1
xbsd sd sd_src avdd avss sg13g2_buf_1
xisd sdb sd avdd avss sg13g2_inv_1

* IDEAL AMPLIFIER
* Test fixture only, never used in the signoff benches.
bop 0 fbp i = 100u*tanh(10*(v(sumn)-v(sump)))
bon 0 fbn i = -100u*tanh(10*(v(sumn)-v(sump)))
rop fbp ocm 10meg
ron fbn ocm 10meg
cop fbp 0 1p
con fbn 0 1p
vocm ocm 0 {vsup/2}
cinp sump 0 20f
cinn sumn 0 20f

xdut avdd avss inp inn sump sumn fbp fbn vcm_in smp smpb smpe amp ampb dp dn sd sdb mdac

* rshunt gives the summing nodes a DC path for the operating point.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(avdd) v(fbp) v(fbn)
tran 1n 2u
let vout = v(fbp) - v(fbn)
let vs = 99
let ya = 99
meas tran vs find v(avdd) at=1u
meas tran ya find vout at=1945n
let fails = 0
if vs eq 99 or ya eq 99
  let fails = 1
end
let seed_ratio = ya/vs
echo seed_ratio = $&seed_ratio
echo failed_measures = $&fails
.endc
.end
