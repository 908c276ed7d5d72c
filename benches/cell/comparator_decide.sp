comparator decision time, threshold and current
.include ../../build/netlist/comparator.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2
.param vfirst=1m
.param vsecond=-1m

* SUPPLIES
* The strobe buffer has its own supply so that avdd carries the comparator alone.
vavdd avdd 0 {vsup}
vavss avss 0 0
vbuf vbuf 0 {vsup}

* INPUTS
* Alternate the two input levels, changing them while the latch is in reset.
vd vd 0 pwl(0 {vfirst} 1100n {vfirst} 1101n {vsecond} 2100n {vsecond} 2101n {vfirst} 3100n {vfirst} 3101n {vsecond})
bip inp_src 0 v = {vsup/2} + v(vd)/2
bin inn_src 0 v = {vsup/2} - v(vd)/2
rinp inp_src inp 1k
rinn inn_src inn 1k

* STROBE
vstr str_src 0 pulse(0 {vsup} 500n 1n 1n 499n 1u)
xbstr str str_src vbuf avss sg13g2_buf_1

* LOADS
cdp dp 0 10f
cdn dn 0 10f

xdut avdd avss inp inn str dp dn dec comparator

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(avdd) v(vd) v(inp) v(inn) v(str) v(dp) v(dn) v(dec) i(vavdd)

* Results and loop state live in the const plot, which every later run can read.
setplot const
let fails = 0
let half = 0
let decision_ns = 0
let current_ua = 0
let kickback_mv = 0
let lo = -2m
let hi = 2m
let mid = 0
let step = 0
let threshold_mv = 0

* DECISION TIME AND CURRENT
tran 0.1n 4u
meas tran vs find v(avdd) at=100n
let half = vs/2
let kick = v(inp) - v(inn) - v(vd)
let tp = 99
let tn = 99
meas tran tp trig v(str) val=$&half rise=3 targ v(dp) val=$&half rise=2
meas tran tn trig v(str) val=$&half rise=4 targ v(dn) val=$&half rise=2
let wrong = 99
let decp = 99
let decn = 99
meas tran wrong max v(dn) from=2500n to=3000n
meas tran decp find v(dec) at=3050n
meas tran decn find v(dec) at=3990n
let iavg = 99
meas tran iavg avg i(vavdd) from=2000n to=4000n
let kp = 99
meas tran kp max kick from=2500n to=2600n
let kn = 99
meas tran kn min kick from=2500n to=2600n
if tp eq 99 or tn eq 99 or wrong eq 99 or decp eq 99 or decn eq 99 or iavg eq 99 or kp eq 99 or kn eq 99
  let const.fails = const.fails + 1
end
if wrong gt half or decp lt half or decn gt half
  let const.fails = const.fails + 1
end
let const.half = half
let const.decision_ns = 1e9*max(tp, tn)
let const.current_ua = -1e6*iavg
let const.kickback_mv = 1000*max(kp, -kn)

* THRESHOLD
* Bisection on a single strobe, which starts from reset every time.
while const.step lt 12
  let const.mid = (const.lo + const.hi)/2
  alterparam vfirst = $&const.mid
  reset
  tran 0.1n 1u
  let dpv = 99
  meas tran dpv find v(dp) at=990n
  if dpv eq 99
    let const.fails = const.fails + 1
  end
  if dpv gt const.half
    let const.hi = const.mid
  else
    let const.lo = const.mid
  end
  let const.step = const.step + 1
end
let const.threshold_mv = 1000*(const.lo + const.hi)/2

echo decision_ns = $&const.decision_ns
echo threshold_mv = $&const.threshold_mv
echo current_ua = $&const.current_ua
echo kickback_mv = $&const.kickback_mv
echo failed_checks = $&const.fails
.endc
.end
