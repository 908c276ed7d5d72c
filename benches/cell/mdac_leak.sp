mdac power-down leakage
.include ../../build/netlist/mdac.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.temp 85
.param vsup=1.32

* SUPPLIES
* Drivers and neighbours have their own supply so that avdd and avss carry the cell alone.
vavdd avdd 0 {vsup}
vavss avss 0 0
vbuf vbuf 0 {vsup}
vmid mid 0 {vsup/2}
vcm vcm_src 0 0.3

* NEIGHBOURS
rinp mid inp 1k
rinn mid inn 1k
rfbp mid fbp 1k
rfbn mid fbn 1k
rcm vcm_src vcm_in 1k

* CLAMPED CONTROLS
xlo1 smp 0 vbuf 0 sg13g2_buf_1
xlo2 smpe 0 vbuf 0 sg13g2_buf_1
xlo3 amp 0 vbuf 0 sg13g2_buf_1
xlo4 dp 0 vbuf 0 sg13g2_buf_1
xlo5 dn 0 vbuf 0 sg13g2_buf_1
xlo6 sd 0 vbuf 0 sg13g2_buf_1
xhi1 smpb vbuf vbuf 0 sg13g2_buf_1
xhi2 ampb vbuf vbuf 0 sg13g2_buf_1
xhi3 sdb vbuf vbuf 0 sg13g2_buf_1

xdut avdd avss inp inn sump sumn fbp fbn vcm_in smp smpb smpe amp ampb dp dn sd sdb mdac

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vavdd) i(vavss)
tran 10n 20u
let ia = 99
let is = 99
meas tran ia avg i(vavdd) from=10u to=20u
meas tran is avg i(vavss) from=10u to=20u
let fails = 0
if ia eq 99 or is eq 99
  let fails = 1
end
let iavdd_na = -1e9*ia
let iavss_na = 1e9*is
echo iavdd_na = $&iavdd_na
echo iavss_na = $&iavss_na
echo failed_measures = $&fails
.endc
.end
