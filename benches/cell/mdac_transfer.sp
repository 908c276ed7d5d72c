mdac transfer with an ideal amplifier
.include ../../build/netlist/mdac.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2
.param vr={vsup/2}

* SUPPLIES
vavdd avdd 0 {vsup}
vavss avss 0 0
vcm vcm_src 0 0.3
rcm vcm_src vcm_in 1k
ccm vcm_in 0 2p

* INPUT STAIRCASE
* One step a cycle, changed just before sampling starts. The first cycle only sets the initial state.
vx xd 0 pwl
+ 0 {-0.9*vr} 2003n {-0.9*vr} 2004n {-0.81*vr} 3003n {-0.81*vr} 3004n {-0.72*vr}
+ 4003n {-0.72*vr} 4004n {-0.63*vr} 5003n {-0.63*vr} 5004n {-0.54*vr} 6003n {-0.54*vr} 6004n {-0.45*vr}
+ 7003n {-0.45*vr} 7004n {-0.36*vr} 8003n {-0.36*vr} 8004n {-0.27*vr} 9003n {-0.27*vr} 9004n {-0.18*vr}
+ 10003n {-0.18*vr} 10004n {-0.09*vr} 11003n {-0.09*vr} 11004n {0*vr} 12003n {0*vr} 12004n {0.09*vr}
+ 13003n {0.09*vr} 13004n {0.18*vr} 14003n {0.18*vr} 14004n {0.27*vr} 15003n {0.27*vr} 15004n {0.36*vr}
+ 16003n {0.36*vr} 16004n {0.45*vr} 17003n {0.45*vr} 17004n {0.54*vr} 18003n {0.54*vr} 18004n {0.63*vr}
+ 19003n {0.63*vr} 19004n {0.72*vr} 20003n {0.72*vr} 20004n {0.81*vr} 21003n {0.81*vr} 21004n {0.9*vr}
bxp inp_src 0 v = {vsup/2} + v(xd)/2
bxn inn_src 0 v = {vsup/2} - v(xd)/2
rinp inp_src inp 1k
rinn inn_src inn 1k

* PHASES
vsmp smp_src 0 pulse(0 {vsup} 10n 1n 1n 449n 1u)
vsmpe smpe_src 0 pulse(0 {vsup} 10n 1n 1n 444n 1u)
vamp amp_src 0 pulse(0 {vsup} 500n 1n 1n 449n 1u)

* DECISION
* The sign of the sample, high from 25 ns after sampling until the next sample starts.
vwin win 0 pulse(0 1 480n 1n 1n 518n 1u)
bdp dp_src 0 v = v(win) * (v(xd) > -1m ? {vsup} : 0)
bdn dn_src 0 v = v(win) * (v(xd) > -1m ? 0 : {vsup})

* DRIVERS
xbsmp smp smp_src avdd avss sg13g2_buf_1
xismp smpb smp avdd avss sg13g2_inv_1
xbsmpe smpe smpe_src avdd avss sg13g2_buf_1
xbamp amp amp_src avdd avss sg13g2_buf_1
xiamp ampb amp avdd avss sg13g2_inv_1
xbdp dp dp_src avdd avss sg13g2_buf_1
xbdn dn dn_src avdd avss sg13g2_buf_1
xbsd sd avss avdd avss sg13g2_buf_1
xisd sdb sd avdd avss sg13g2_inv_1

* IDEAL AMPLIFIER
* Test fixture only, never used in the signoff benches. A limited transconductance into
* 10 MOhm and 1 pF gives a gain of 1e4 and 160 MHz of bandwidth.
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
save v(avdd) v(inp) v(inn) v(fbp) v(fbn)
tran 1n 22u
let vin = v(inp) - v(inn)
let vout = v(fbp) - v(fbn)
meas tran vsup find v(avdd) at=1u
let n = 21
let x = vector(n)
let y = vector(n)
let fails = 0
let c = 1
while c le n
  let ts = c*1u + 454n
  let ta = c*1u + 945n
  let xs = 99
  let ya = 99
  meas tran xs find vin at=$&ts
  meas tran ya find vout at=$&ta
  if xs eq 99 or ya eq 99
    let fails = fails + 1
  end
  let x[c-1] = xs
  let y[c-1] = ya
  let c = c + 1
end

* one slope, one intercept for each decision
let d = x gt -1m
let np = mean(d)*n
let nn = n - np
let xp = mean(x*d)*n/np
let yp = mean(y*d)*n/np
let xn = mean(x*(1-d))*n/nn
let yn = mean(y*(1-d))*n/nn
let dx = x - xp*d - xn*(1-d)
let dy = y - yp*d - yn*(1-d)
let slope = mean(dx*dy)/mean(dx*dx)
let bp = yp - slope*xp
let bn = yn - slope*xn
let offset_mv = 1000*(bp + bn)/2
let dac_ratio = (bn - bp)/(2*vsup)
let fit_error_mv = 1000*vecmax(abs(dy - slope*dx))
echo slope = $&slope
echo offset_mv = $&offset_mv
echo dac_ratio = $&dac_ratio
echo fit_error_mv = $&fit_error_mv
echo failed_measures = $&fails
.endc
.end
