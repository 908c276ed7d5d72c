comparator power-down leakage
.include ../../build/netlist/comparator.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.temp 85
.param vsup=1.32

* SUPPLIES
* The strobe driver has its own supply so that avdd carries the cell alone.
vavdd avdd 0 {vsup}
vavss avss 0 0
vbuf vbuf 0 {vsup}
vmid mid 0 {vsup/2}

* INPUTS AND STROBE
* One strobe first, because the operating point leaves the decision latch metastable
* with both inputs low, drawing crowbar current that a real part never shows.
vinp mid inp_src 1m
rinp inp_src inp 1k
rinn mid inn 1k
vstr str_src 0 pulse(0 {vsup} 1u 1n 1n 500n 100u)
xbstr str str_src vbuf 0 sg13g2_buf_1

* LOADS
cdp dp 0 10f
cdn dn 0 10f

xdut avdd avss inp inn str dp dn dec comparator

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vavdd)
tran 10n 20u
let ia = 99
meas tran ia avg i(vavdd) from=10u to=20u
let fails = 0
if ia eq 99
  let fails = 1
end
let iavdd_na = -1e9*ia
echo iavdd_na = $&iavdd_na
echo failed_measures = $&fails
.endc
.end
