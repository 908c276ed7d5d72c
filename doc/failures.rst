Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix.

Phase generator stopped every transient
---------------------------------------

With the project's simulator options (gear, reltol 1e-4), every transient that held the phase
generator stopped with "timestep too small" 10 to 90 ns after a clock edge. The report named the
ibias node, which was a red herring: the bias cell alone ran cleanly. Tightening chgtol to 1e-16 let
the runs finish, but a 64 us stage run then took 19 minutes.

The cause was the power-down header and footer in series with the whole phase generator. Bisecting
the netlist showed that the runs failed with any header width, a damping resistor, a larger MIM
decoupling capacitor or the slow delay inverters moved to the ungated rail, and passed only once both
gated rails were tied to avdd and avss. We removed the header and footer and made power-down a logic
function instead: pd is a third input of the two cross-coupled phase gates, so both phases stop low,
every true output is a NOR with pd and every complement a NAND with its inverse. The outputs no longer
need clamps, so nothing fights in power-down. The phase generator alone now runs 64 us in about
3.5 minutes at every corner with the project's options. Its leakage in power-down is that of the
whole powered logic, which the power-down bench measures.

Ideal bench current into a switched diode
-----------------------------------------

The first stage bench fed ibias from an ideal 1 uA source. Any moment that the power-down switch in
series with the diode opened left the source driving a capacitor alone. The benches now take ibias
from a PMOS mirror whose reference leg sits on its own bench supply, as the architecture asks.

OTA common-mode feedback had the wrong sign
-------------------------------------------

The switched-capacitor CMFB as first planned drove the first-stage NMOS load gates directly. Through
the two inverting stages the loop was positive, so the output common mode ran to a rail. An inverting
stage was added: a 1 uA branch whose diode drives the load gates, with a vbn unit on the control node
stealing current from it.

Residue carried over through the Miller capacitor
-------------------------------------------------

With only the OTA outputs shorted in the sample phase, the compensation capacitors kept the last
residue on the first-stage outputs, and 6 to 10 mV showed at the outputs at the end of sampling. It
added straight into the next amplify phase and gave a 3.5 % slope error. The first-stage outputs are
now shorted together with the outputs.

Comparator latch left metastable at the operating point
-------------------------------------------------------

With the strobe low and both decisions low, the operating point left the SR latch at mid-rail, where
it drew 21 uA. A real part resolves at power-up. The power-down bench therefore sets the decision
nodes with an initial condition before it measures.

First wake-up lost its seed
---------------------------

The first whole-circuit wake-up at typical gave valid bits from a saturated loop: 0.71 Mbit/s and a
first counted bit after 28 us. The OTA's CMFB precharge input, asserted through the six hold cycles,
held the sense capacitors off the outputs, so the output common mode sat at avdd during hold. It took
about a microsecond to come back after hold fell, and the seed cycle amplified with a dead OTA. Both
stages then ran to the rails, the sequencer saw 12 equal decisions and re-seeded, and only the second
seed started the map. The precharge input is now held off in the core, so the CMFB refreshes from the
shorted outputs through the hold cycles, and the wake-up bench's first valid bit also requires the
output common mode within 10 mV of its final value.

Stage B left its hold one cycle early
-------------------------------------

After the CMFB fix the seeds still failed: the loop ran to a rail after every seed. Stage B was meant
to stay in its sample configuration, outputs shorted, through the seed cycle, so that A samples zero.
B's hold latch is transparent while ph2 is high, and ph2 only falls a few ns after the rising clk edge,
later than the sequencer's flip-flops change hold_b. The latch therefore takes the value of the new
cycle, and a hold_b planned one cycle ahead released B one cycle early. A then sampled B's residue of
0.55 V, and seed, DAC and residue together put A's first residue beyond Vr. hold_b is now simply
hold or seed of the current cycle. The latch still depended on ph2 falling after hold_b changes, a race
with a margin of 2 to 5.6 ns in the phase generator bench.

The race is gone now. The sequencer registers hold_b on the falling clock edge, half a cycle before
the rising edge at which B's latch closes. Whether the next cycle holds B depends only on the state,
the count and the synchronised enable, which are settled then; the escape count, which needs the
decision of the same cycle, only leads to the pre-seed state, in which B is not held. The phase
generator bench, with its hold_b flop on the inverted clock, gives a margin of 505 ns at slow, 85 C,
1.08 V (make crossings).

Whole-circuit transients stop after a Newton blow-up (open)
-----------------------------------------------------------

With the phase generator's header gone, the stage bench at slow, 7 of the 24 mismatch samples at
typical, the settle bench at slow and the wake-up bench at slow still stop with "timestep too
small", and the divergence bench at slow fails its operating point. Every report names a node of the
ibias chain (xib.pref, ibias, ibias_s, ibias_host), so the bias cell's input branch and the bench
mirror were suspected first.

The ibias chain is not involved. We compiled the kit's PSP103 source with print statements added
(for diagnosis only, the benches keep the kit's compiled model) and dumped every device's terminal
voltages in each Newton iteration around a stop of the stage bench at slow. The accepted point before
the stop is normal, with pref at 0.531 V, ibias at 0.372 V and vbn at 0.358 V. The next step of 3 ns
begins 14 ns after a falling clk edge, where phase 2 starts. In its second iteration busy1 swings
from 0.98 V to 0 V as gap1_slow crosses its inverter's threshold, in the third the stack node of the
p2e gate goes to 3.4 V, and the phase outputs and the load stage's comparator latch follow. Within 25 iterations the
node voltages reach 7e7 V, where the model's gate-current and junction terms overflow and every device
returns NaN.

Two properties of the simulator turn this ordinary failed step into a stop:

- PSP103 has no voltage limiting, and ngspice raises any transient iteration limit below 100 to 100,
  so a diverging attempt runs on into overflow instead of being cut early.
- ngspice restarts a rejected step from the last Newton iterate for Verilog-A (OSDI) devices rather
  than from a predicted solution. Once an iterate holds NaN, every retry at a shorter step evaluates
  NaN, and the step falls to its minimum. In the dump all 539 devices returned NaN in every retry, from
  0.37 ns down to 1e-19 s.

The reported node is only the lowest-numbered node that fails the convergence test, and every bench
instantiates its ibias source first. Moving the source instance to the end of the stage deck let the
same run finish, and a second build of the same model source moved the stop from 2.76 us to 45.76 us.
Every stop of the stage bench at slow (2.76, 4.76, 6.76 and 45.76 us, under unrelated changes) lies
13 to 15 ns after a falling clk edge. This is also why each single change tried earlier (a capacitor on
pref, rshunt, trapezoidal integration, cshunt, reltol, chgtol, other bench sources) only moved a stop:
it changes the rounding, and with it the attempt that blows up. The operating points that fail at slow
show the same overflow (9e8 V at an OTA CMFB switch in the divergence bench), and NaN appears again
during gmin and source stepping.

Reproducer: ``signoff sim signoff/fraying_map.toml stage --corner slow --samples 0`` stops at 2.76 us
after 40 s of CPU time. Its ``run.sp`` runs by hand with ``ngspice -b run.sp``, and ``mdump`` after the
stop shows a factored matrix full of NaN.

The bench ibias source is not the cause either. Its output device already gives it a real source
impedance (21 to 39 MOhm over the corners) and a compliance limit (90 % of the current at 0.11 to
0.13 V below avdd), so with the IP's input switch open ibias rests at avdd with no current. A 1 GOhm
added across the output and the reference moved the stops as every other change did: the power-down
bench at slow then finished (6.2 nA), while the divergence bench, which finished at typical and fast
before, stopped at 11.0 us and 12.5 us, each about 10 ns after a clk edge. The source was left as it
was. The stops stay open and their rows stay pending.

With the present sources the reproducer above stops at 34.25 us after 7.7 minutes of CPU time.

We then tried to take the slow ramps out of the phase generator. Each of the four delays (lead1,
lead2, gap1, gap2) became a chain of short stages, so that no node ramps for 10 ns into a fast gate
and the timestep stays short through the whole delay. The short delay (sha, shb) was left as it was,
because no stop lies near 50 ns after an edge. None of the variants was kept. For reference, the
phase generator bench gives the following figures for the drawn circuit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Non-overlap (ns)
     - Lead (ns)
     - Short (ns)
     - avdd (uA)
     - Power-down (nA)
   * - typical
     - 8.62
     - 3.36
     - 58.4
     - 1.21
     - 9.8
   * - slow
     - 11.71
     - 4.50
     - 63.6
     - 0.98
     - 6.7
   * - fast
     - 5.81
     - 2.80
     - 59.3
     - 1.92
     - 88.6

The variants:

- Symmetric inverter chains of L = 1 um (7 stages for the lead, 17 for the gap), with a NAND that
  lets the phase rise at once and fall with the delayed copy. The operating point of the phase
  generator bench failed at typical and slow, while the stage bench at slow passed its operating
  point.
- The same with L = 2 um and 3 and 5 stages. The non-overlap was 7.7, 8.4 and 7.6 ns at typical,
  slow and fast, the lead 4.7 to 5.3 ns, 1.29 uA at typical. The power-down current rose to 10.5 nA at
  typical and 153 nA at fast. The wake-up bench at fast ran past its stop at 4.75 us for 4 minutes
  before it was ended, but the stage bench at slow now failed its operating point.
- Skewed inverters without a NAND, each stage delaying only the edge that follows a falling input
  through one long device (L = 2 um for the lead, 2.5 um for the gap, 3 and 5 stages, L = 0.5 um for
  the others). This gave the flattest timing: non-overlap 8.0, 8.9 and 8.0 ns, lead 3.2, 3.7 and
  3.1 ns, short 58.4, 63.6 and 59.2 ns, 1.25 uA at typical. The power-down current was 12.0 nA at
  typical and 156 nA at fast, which would take the power-down row (139.8 nA at fast) past 200 nA.
  The wake-up bench at fast ran to its end (81 us, 859 s of CPU time) where it had stopped at
  4.75 us, but its post found no settled counted bit after the enable at 2.1 us. Whether the new
  timing or the loop itself caused this was not found. The operating points of the stage and settle
  benches at slow failed, and those of the divergence and power-down benches at slow failed as before.
- Skewed inverters with L = 0.13 um short devices (the lead at L = 1.5 um, the gap at 2 um) leaked
  less (125 nA at fast) but gave only 4.2 ns of non-overlap. Two further variants, with the long
  devices at L = 1 um on small MIM capacitors or with the gap at L = 2.4 um, again failed the stage
  operating point at slow, while one with L = 1 um and no capacitors passed it.

Two findings from these runs hold for any later attempt:

- The extra power-down current comes from the short devices of the chains. After the delayed edge
  has passed, which is the state that pd leaves them in, every stage has its short device off, so
  each added stage adds leakage at fast, and long devices leak more than L = 0.13 um in this kit.
- The operating points at slow follow the rounding just as the transient stops do: variants that
  differ in one length pass or fail the same bench. Since the hold and seed latches are opaque at
  t = 0 (clk low), their state in the operating point is not defined by the circuit, which is the
  first suspect for this.

With the extracted stage in every bench the stops moved again. The loop and the wake-up bench at
typical, which had run with cshunt on the schematic stage, both stopped at 23.26 us; the loop without
cshunt (and with twice the cshunt) runs to its end, with a 5 ns largest step it stopped at 60.8 us and
with trapezoidal integration at 7.3 us. The loop deck now sets no cshunt. Such settings only pick a
rounding that gets through, and the cause stays open.

Divergence bench lost its starting difference
---------------------------------------------

The divergence bench gave 10 cycles at typical where a 1 mV difference grown by k^2 a cycle needs
about 5. Saving the residues of both loops showed why: the 1 mV set on stage B by an initial condition
was there at the first decision, but stage A's outputs sat at 3 mV from ground for the first two
cycles, because its switched-capacitor CMFB came out of the operating point with its capacitors in an
arbitrary state and railed the output common mode. A amplified nothing, B then amplified A's zero in
both loops alike, and the difference was gone. What later diverged was numerical noise. The bench now
runs the wake-up sequence of the sequencer from bench sources (six hold cycles, then the seed), and a
charge of 0.065 fC into the summing nodes of the second loop's stage A during the seed sets its seeded
residue 1 mV above the first loop's. It prints the cycle in which the residues first lie 10 mV apart
beside the cycle in which the decisions differ.

Residue offset under mismatch spent the room
--------------------------------------------

Twelve mismatch samples at typical gave residue offsets from -5.7 to +9.3 mV, about 4.5 mV sigma, and
escape shares up to 0.45. The kit's mismatch (2.2 mV um for PMOS and 3.9 mV um for NMOS threshold,
per device) gives 1.1 mV sigma for the OTA's 16 um / 0.5 um input pair and 1.95 mV for its 4 um / 2 um
loads, which at a load-to-pair gm ratio of about 0.7 adds 1.3 mV. Divided by the feedback factor of
0.4 that is 4.3 mV at the residue, as measured. The loads' share goes with their gm over their area,
which in strong inversion falls as 1/L, so they are now 2 um / 4 um (W/L 1/2, strongly inverted) and
their mirror diode 0.58 um / 4 um; the input pair keeps W/L 32 at 24 um / 0.75 um. The comparator's
input pair doubled to 6 um / 1.5 um. Longer loads than 4 um put more gate on the CMFB's load-gate node
and cut the CM phase margin to 37 degrees (tried at 8 um), so 4 um is where the CMFB allows.

One point ended the swing walk
------------------------------

At fast the stage bench read a swing of 554 mV although the output was linear to about 0.97 V. The
walk compared local slopes between points 20 mV apart against a 1 % limit, and the first interval
point, taken while the CMFB was still coming up from its operating point at 0.15 V, was 1 mV off,
which read as a 3.7 % slope error. The swing is now where an output first leaves its decision's
fitted line by 2 mV (the residue accuracy that the settle row asks for), and the interval sweep only
starts after eight cycles of threshold search, by which time the common mode has settled.

Threshold sweep narrower than the offset
----------------------------------------

The threshold sweep spanned +-2 mV in 0.5 mV steps, and five of 24 mismatch samples at typical had
thresholds outside it, down to -7.25 mV. The post then stopped before it printed the slope. A small
SystemVerilog state machine under d_cosim now bisects the fine input over +-15.75 mV from the stage's
own decisions, and every figure that can be computed is printed on its own.

XSPICE lowered trtol
--------------------

Once the threshold search put an XSPICE device into the stage bench, ngspice lowered trtol from 7 to
1 and the bench took twice as many time points. The stage bench sets xtrtol back to 7, and its slope,
offset and swing agree with the bench without XSPICE. The same setting in the whole-circuit benches,
which have always run with trtol 1 because of the sequencer, halved the wake-up run but let the loop
escape at typical after the first valid pair, so those benches keep trtol 1.

The settle reference leaked at 85 C
-----------------------------------

The settle bench compares a 45 %-duty copy with a copy whose phases are ten times longer. At fast the
reference copy's CMFB leaked during its 5.5 us sample phases, and its output common mode fell by
about 17 mV/us while shorted, so its residue lay 0.5 mV off the short copy's before either had
settled, and the row read 1.40 mV. Only the reference's amplify phase is now stretched.

Drawn stage: wiring beside the summing nodes
--------------------------------------------

The first wiring of the drawn stage gave a slope of 1.829 and a residue offset of 76 mV. Its trunks sat
in alphabetical order at the far right, so differential pairs ran side by side for over 100 um and the
sump track ran beside the cfp track (22.7 fF between them, 137 fF on sump in all). Guard tracks, own
trunks for sump and sumn at the left edge and trunks placed near their terminals brought the slope
back to 1.9157 and the whole stage's wiring from 2764 to 1605 fF. A p, n, n, p order of the capacitor
rows left the summing nodes with 18 and 6 fF to ground and a residue offset of -8.4 mV; the p, n, p, n
order gives 12.2 and 11.1 fF and +1.7 mV.

Drawn stage: comparator threshold follows its wiring
----------------------------------------------------

The comparator's latch nodes carry only a few femtofarads of their own, and in its cell bench 1 fF
more on one latch node moves the threshold by -7.8 mV. Over the wiring variants tried, the extracted
comparator's threshold ranged from -24 to +14 mV; it is -2.4 mV for the committed layout. The
comparator's rows now mirror each other about the input pair, with the tail split at both ends, which
reduced the imbalance without removing it (8.1 fF against 6.6 fF from the two latch nodes to avss).
A less sensitive comparator (larger latch devices or matched load capacitors) is still to do.

Settle compared the start-up cycle
----------------------------------

With the extracted stage in the settle bench, fast read 9.0 mV. Every compared cycle but the first
agreed within 0.5 mV; the first one after the operating point still carried the CMFB start-up in one
of the two copies. The comparisons now start at the second cycle, the first full swing between the
ends of the interval, so the largest steps are still compared (0.42, 0.50 and 0.47 mV at typical,
slow and fast from the same runs).

Wake-up common mode read at the end of amplify
----------------------------------------------

On the extracted stage the wake-up bench at slow and fast counted every bit from the first valid edge
on, yet read 32 and 33 us for the first valid bit. Its settling test compared stage A's output common
mode at the end of each amplify phase with the last one, and there the common mode follows the residue
by about 25 mV (0.458 to 0.508 V at slow), so only a chance match near the end passed the 10 mV test.
The common mode is now read at the end of A's sample phase, with its outputs shorted, which is the
CMFB's own settling: the same runs then give 17.15 us at both corners.

Wake-up common mode compared with one noisy reading
---------------------------------------------------

At typical and fast the wake-up bench counted every bit from 17.15 us on, but read 20.15 us for the
first valid bit. With its outputs shorted, stage A's common mode still moves with the bit pattern,
over 0.530 to 0.541 V at typical and 0.580 to 0.594 V at fast once running, and the settling test took
the reading at the last edge as the settled value, so a reading at the other end of that spread
failed the 10 mV test (edge 21 at typical, 0.541 V against 0.530 V). A mean over the last eight
edges still failed the second enable at fast by 0.5 mV. The common mode must now lie within 10 mV of
the band spanned by its last eight readings, and the same runs (``signoff sim`` of the wake-up bench, extracted stage) give 17.15 us at every corner, as did the whole CI run. The
10 mV tolerance is unchanged, and the pattern-dependent spread itself is not reduced.

CI time: the stage bench needs reltol 1e-4
------------------------------------------

Thirty stage-bench runs take about half of the CI's CPU time, so the cheaper integration settings were
tried on the stage bench at typical with the extracted stage (one process each on an idle machine):

=======================  ==========  =========  ==============
settings                 wall time   slope      swing (mV)
=======================  ==========  =========  ==============
gear, reltol 3e-5        10.8 min    1.91724    838.7
gear, reltol 1e-4        6.8 min     1.91732    835.0
gear, reltol 3e-4        5.4 min     1.91749    808.3
trapezoidal, 1e-4        5.2 min     1.91721    703.3
gear, reltol 1e-3        3.5 min     1.91769    725.5
=======================  ==========  =========  ==============

The slope hardly moves, but the swing is the level where the residue leaves its line by 2 mV, and
charge lost on the floating summing nodes at a looser tolerance reads as that error: only reltol 1e-4
stays within 4 mV of the 3e-5 run, so the stage bench keeps it. The phase generator alone, run for
the same 37 cycles without the stages, takes 2.1 minutes and 14,500 accepted time points, a third of
the bench's CPU time and two thirds of its time points. A phase generator with fewer slow internal
edges, or fewer interval points in the stage bench, is what remains to shorten CI.

Escape bench kick absorbed by slewing
-------------------------------------

On the extracted stage at typical the escape bench never dropped valid: its 1.2 V kick came at 26.5 us,
halfway through B's amplify phase, and B's outputs, slewing at about 4 V/us, had only reached -0.585 V
of their new residue when A sampled them, just inside Vr, so the loop ran on. At slow the same kick
left B past Vr and the loop re-seeded. The kick now comes 50 ns into the phase (26.3 us), so the whole
step completes before A samples.

Swing at slow: the output stage could not follow the first stage
-----------------------------------------------------------------

The swing margin at slow was 28.2 mV on the extracted stage. A first hand run with a finer extended
sweep showed the error at the end of amplify carrying a few millivolts of the cycle before after a
large step (4.8 mV after a 1.47 V step, 1.2 and 2.4 mV after small ones), and a finer sweep alone
printed a swing of 574 mV.

A second hand run saved the OTA's internal nodes over eight extended points at slow. In each large
step the first stage slewed its tail current into Cc, xp or xn fell to about 0.04 V, which turned
M5 or M6 off, and the rising output was left to its 3 uA PMOS source. The output common mode fell to
0.36 V and then overshot to 0.63 V, the residue overshot its final value by up to 117 mV, and it was
still moving 490 ns into the phase. The plain slew balance of a Miller OTA, I_out >= I_tail (1 + CL/Cc),
asks for about 8 uA in each output branch with 4 uA in the tail, 0.49 pF of Cc and about 0.5 pF of
load. On top of this the extracted OTA rested at an output common mode of 0.47 V against 0.54 V for
vcm_out, because the CMFB's wiring is not symmetric: 8.2 fF from an to ctl against 1.7 fF from ap,
8.7 fF from qp and rp to vbn on the p side only, and 1.2 to 1.5 fF more from cm1 and cm2 than from
their complements on the p side. Making those couplings symmetric by hand in the extracted netlist
raised the margin at slow from 28.2 to 53.2 mV (hand run of the whole stage bench in ngspice on that
edited netlist), so the wiring explains only part of the loss. The hand runs used the extracted
stage unless named otherwise.

Attempts on the circuit:

1. Class-AB output stage. The gates of M7 and M8 were coupled to xp and xn through 0.22 pF and set to
   vbp while the outputs are shorted. In a short sweep on the schematic stage at slow (hand run in ngspice) the overshoot
   was gone and the common mode stayed within 0.50 to 0.555 V, but the stability bench gave 41.7 deg
   of differential and 27.3 deg of common-mode phase margin at typical (limits 60 and 45 deg, schematic
   OTA, signoff sim run ab_stab), at fast
   the floating gates took their operating point from leakage (33.9 dB of DC gain), and two transients
   stopped in the simulator. It was not kept.
2. Current moved from the tail to the output branches: tail 3 uA (6 vbp units), output branches
   3.5 uA each (7 units), loads 1.74 um / 4 um for 1.5 uA. The supply current is unchanged. The
   extracted stage at slow gives a swing of 736.7 mV and a margin of 126.2 mV, slope 1.9183 (signoff sim
   run sz_slow); the phase
   margins are 83.5, 90.4 and 78.7 deg (differential) and 61.6, 64.3 and 59.2 deg (common mode) at
   typical, slow and fast (schematic OTA, run sz_stab). These figures were taken on the channel-and-trunk
   wiring, with margins of
   281.3 and 255.1 mV at typical and fast and 189.4 mV at ss, 85 C, 1.08 V (the ss transistors with
   bcs passives stopped in the simulator), runs sz_tf and sz_cross on the extracted stage.
3. CMFB tracks mirrored about ctl. With the written wiring plan of the drawn stage and the currents
   of attempt 2 the margin at slow was 87.1 mV (extracted, run klu_slow): the OTA's channels listed ctl next to ap and qp next
   to an, so ap carried 6.8 fF to ctl against 2.0 fF for an, and qp 7.8 fF to an. Listing them as
   ap, rp, qp, ctl, qn, rn, an gave 1.8 and 2.2 fF from ap and an to ctl. The stage bench
   at slow (extracted, run sym_slow) then stopped in the simulator at 36.25 us, in its last extended point; the post run on the
   data up to there gives a margin of 111.2 mV (swing 731.0 mV, slope 1.9186).

Attempts 2 and 3 were first held back. With them and the written wiring together, one run of every
bench at the three corners on the extracted stage (signoff sim, runs v_all and v_loop) gave slopes of
1.9177 and 1.9162 and margins of 288.2 and 213.6 mV at typical and fast, but the stage bench at slow
stopped at 36.25 us, the settle bench at slow at 15.4 us and the loop bench at 107.3 us, the operating
points of the divergence and power-down benches at slow failed, and the wake-up bench at fast gave its
first valid bit at 24 us with 1.94 Mbit/s.

Attempts 2 and 3 and the written wiring are now in the design. The stage and settle benches and the
loop bench carry the step limit described below, and the power-down and divergence benches ramp their
supplies from zero. The stage bench then gives margins of 288.9, 112.7 and 215.4 mV at typical, slow
and fast (signoff sim, runs cut2). The wake-up at fast is described in its own entry below.

Drawn stage: written wiring plan
--------------------------------

The capacitances below come from the extraction in `signoff run signoff/stage.toml` (run stage_drawn2)
of that script. When the OTA's widths changed the script split the OTA's PMOS into two rows instead of
three and stopped; the rows are now grouped by function. This wiring is the landed one. It replaced the channel-and-trunk scheme by a plan written into the layout script: the rows and channels
from the bottom up, the tracks of every channel and the position of every trunk. Three things went
wrong on the way.

- With the comparator's and the MDAC's rows facing one channel, a drop rising from the lower row and
  one falling from the upper row met wherever two terminals lay within 0.4 um of each other, which
  gave Metal2 spacing errors and joined sd and sdb to other nets in LVS. No track order avoids every
  such pair, since mirrored nets ask for opposite orders on the two halves (o1b and o2b do). The
  upper row's drops now go on Metal4 from a landing strip above the tracks.
- Every avss shield of a channel was one entry of the track table, so only the last one was drawn.
  x1 and x2 then differed by 0.94 fF to avss, and swapping their tracks swapped the imbalance. With
  each shield drawn they carry 2.66 and 2.65 fF to avss.
- o1 and o2 on neighbouring tracks had 5.15 fF between them. One empty track between them brought that
  to 3.33 fF, with 6.34 and 6.44 fF to avss and 22.18 and 22.15 fF in all (8.1 against 6.6 fF to avss
  before).

The first version of the plan stopped at typical with "timestep too small" at 31.8 us, at node
xib.pref of the bias cell, in the stage bench of both signoff/fraying_map.toml and signoff/stage.toml.
Swapping the sump and sumn trunks, which moved their capacitance by less than 1 fF, let every corner
run, so this is the convergence problem already listed and not a fault of the wiring. With the
latch nodes balanced, the extracted threshold at typical is -2.75 mV against -2.4 mV before, and at
slow -1.25 mV. What sets the remaining threshold is not found yet.

CI time: the phase generator sets the time steps
------------------------------------------------

We profiled the stage bench at typical by stopping the transient at fixed offsets in two cycles and
reading ngspice's counters, and by histogramming the accepted time points of 26 undisturbed cycles of
the sweep. The run took 22,492 accepted and 7,731 rejected steps and 130,475 Newton iterations. Device
loading took 83 % of the time, the factorisation 11 % and the solve 2 %. Each half cycle holds 296
accepted points, most of them in four groups that follow the phase generator's edges:

=================  ==============  =====================================================================
after a clk edge   points          what switches
=================  ==============  =====================================================================
0 to 2 ns          57              bench clock buffers, ckn and ck, the early phase of the ending stage
3 to 7 ns          53              lead2_slow crosses the p2 inverter, the late phases fall
9 to 17 ns         77              gap2_slow crosses the busy2 inverter, p1e and p1 and their outputs rise
65 to 75 ns        34              sha_slow crosses the p1d inverter, sht and shtb rise
elsewhere          75              34 a cycle at the strobe and input step 700 ns after the rising edge
=================  ==============  =====================================================================

Newton iterations follow the same groups: about 250, 230, 400 to 490 and 190 for each half cycle.
A third of all attempts are rejected, and they fall in the same groups. In the nanosecond before the
non-overlap group, where busy2 crosses into the p1e gate, Newton takes about 7 iterations an attempt
against 3 to 4 elsewhere.

The phase generator alone, with the same clock, options and the cell bench's loads, needs about 3,200
iterations a cycle, and the whole bench 3,526. The stages therefore add only a tenth, and every
iteration evaluates all 607 transistors of the bench, of which 232 are the phase generator's. The
bench clock chain with one inverter alone needs about 500 iterations a cycle.

We then changed the phase generator alone (8.25 us, 26,069 iterations as drawn) to see what the
groups cost:

================================================================  ==============
change                                                            iterations
================================================================  ==============
non-overlap delay removed (no MIM, L = 0.13 um)                   21,054 (-19 %)
short delay removed                                               21,878 (-16 %)
lead delay removed                                                23,442 (-10 %)
inverters after the slow nodes at L = 0.13 um, or twice as wide   24,810 to 25,243
the same inverters at L = 1 um                                    25,976 to 27,147
phase gates, gating logic or output drivers resized               25,143 to 26,580
one MIM unit on busy1 and busy2                                   24,697
one-level output gates (AOI21, OAI21, NOR3, NAND3), 220 devices   24,721 (-5 %)
the same with each phase from its own NOR3 and a clock-side lead   24,562
every output load 1 fF                                            21,167 (-19 %)
a feedback device on each slow node (Schmitt action)              stopped at 7.26 us
================================================================  ==============

So each delay is worth 10 to 19 % of the iterations, but the rows need all four groups (a lead of at
least 2 ns, a non-overlap of 5 to 15 ns and the 50 ns short), and sizing or logic depth moves the
count by 5 % at most. A redrawn phase generator would save little, since even the output loads, which
are the stages' switches, account for only a fifth. We left xschem/phasegen.sch as drawn.

With KLU the stage bench factors its matrix faster (factorisation 63 s to 27 s, solve 13.5 s to 5.9 s).
The figures stay within 0.06 mV. A single sg13g2_buf_4 clock buffer with 0.1 ns source edges cut
another 6 % of the iterations but moved the swing margin by 0.4, 1.3 and 1.6 mV at typical, slow and
fast, so the bench kept its two clock buffers. The runs below (signoff sim runs ``base_``, ``klu_`` and ``new_``
at each corner, extracted stage) shared the machine with four to six
other ngspice runs, so the minutes carry about 10 %:

===========  ============  ============  ==================  ========================
corner       before (min)  KLU (min)     KLU and one buffer  swing margin (mV), three
===========  ============  ============  ==================  ========================
typical      8.7           8.2           6.9                 203.98, 203.96, 204.42
slow         8.7           7.6           7.1                 28.22, 28.18, 29.48
fast         8.4           7.3           6.5                 340.60, 340.59, 342.23
===========  ============  ============  ==================  ========================

The slope is 1.9173, 1.9180 and 1.9145 in every run.

With KLU the 24 mismatch samples at typical took 202 CPU minutes (70 minutes on three processes,
beside other runs). Samples 4 and 22, which stopped before, now finish, samples 6 and 11 still stop
(at 25.76 and 28.76 us, 10 ns after a clk edge) and sample 20 now fails its operating point (gmin and
source stepping, singular at shtb_a). The other 21 give slopes of 1.9163 to 1.9188 and swing margins
of 189.5 to 283.9 mV, as before. The solver only moves the rounding, so this is the same open
convergence failure picking other samples. KLU is not in the landed benches: it saves only 6 to 13 %
of the stage bench, and with it on every bench the loop bench stopped at 0.36 us.

Two side findings:

- The phase generator alone with the stage bench's options (no chgtol, 50 ns largest step) at ss,
  85 C, 1.08 V and wcs passives stops with "timestep too small" at 2.25 us, the third rising clk edge,
  after 17 s, with either solver. It may serve as a short reproducer for the Newton blow-up above.
- A rhigh resistor in place of the non-overlap delay's long PMOS does not narrow the non-overlap
  over the crossings, because its temperature coefficient of -2300 ppm/K makes the cold slow corner
  the longest: 19.0 ns at ss, -40 C, 1.08 V with wcs passives against 10.7 ns at typical and 8.1 ns
  at ff, -40 C, 1.32 V. An rppd resistor (+170 ppm/K) would need about 2000 squares.

Sequencer raised valid on an escaped loop after the discard
-----------------------------------------------------------

The sequencer bench kicks stage A of the model past its fixed point right after the first falling
edge of the discard. The escape count reached 12 inside the discard, but only RUN tested it, so the
sequencer went from DISCARD to RUN and raised valid for one cycle on a saturated pair (18 failed
checks). DISCARD now tests the count as RUN does and goes to PRESEED, so valid stays low and the
loop is seeded again. The same bench showed that the count compared dec_a with the previous dec_b,
which is not the order in which the comparators decide. It now follows the last pair's dec_a, this
pair's dec_b and then its dec_a. With a limit of 12 both orders drop valid on the same edge.

Model bench: the swing inputs did not saturate at typical
---------------------------------------------------------

The model bench first took the clip levels from two inputs at +-1.3 Vr. At typical the positive one
still lay on its line (930 mV against a swing above 1 V), so SWING_HIGH was only a bound. The inputs
are now +-1.6 Vr, whose outputs saturate at every corner, and the bench prints a note whenever a
saturating input still lies within 2 mV of its line. The two saturated cycles cost more time steps:
the bench at typical went from 596 to 918 CPU seconds.

Wake-up runs hit their time-out in CI
-------------------------------------

In the CI run of 98111d3 the three wake-up runs were stopped by their 20-minute time-out and gave
no figure, so the function, wake-up and seed_hold_b rows were not measured and the configuration
ended SIGNOFF FAIL. The locked rows now start with the whole-circuit benches, so the loop, the three
wake-up runs, the three divergence runs and the first settle run start together with the three runs
of the stage configuration: eleven single-thread runs on eight cores. Every run then took about
twice its time on an idle machine (the loop 40 minutes instead of 22, divergence 11 instead of 5).
The time-outs of the loop, wake-up, divergence and settle benches are now 90, 45, 40 and 45 minutes
(settle took 20 minutes at typical in that run). They bound a single run and judge no figure. In a
later CI run of 10f0cea, not left to finish, the wake-up runs took 20 minutes each and gave their
figures.

Stage benches: a step limit in the switching windows
----------------------------------------------------

Mismatch samples 4, 6, 11 and 22 of the stage bench at typical and two of the three runs of the Cf
fault stopped with "timestep too small", so those rows gave no figure. Every stop lies a few
nanoseconds after a clock edge, where the phase generator switches. The stage and settle benches now
hold a PWL source on a node of its own, loaded by 1 GOhm and connected to nothing else, whose
breakpoints fall every 0.5 ns for 22 ns after each clock edge and every 1 ns from 55 to 80 ns after
it. ngspice takes a time point at every breakpoint, so the step stays short while the phase generator
switches. The phase generator stays transistors.

Two details of the source matter:

- It uses the PWL repeat (r=0) and repeats from 200 ns before each edge. ngspice sets no breakpoint
  after the last point of a repeat, so a repeat that ended on an edge lost the first points of the
  later windows. A short deck was used to check that every intended breakpoint is hit over the whole
  run.
- The settle bench has one source for each of its two clocks.

The sweep was shortened at the same time. The interval now has 15 points in three runs of 0.092 Vr
steps (the two ends and the middle), the extended points start at -1.012 Vr (+1.012 Vr never brackets
the swing), and six cycles at the end search the load stage's comparator. A first cut with 11 points
in 0.184 Vr steps cost 7.0 to 7.4 CPU minutes but moved the swing margin at fast by 5.4 mV, because a
point reached by a larger step settles differently. The kept plan moves the slope by at most 5e-5
and the swing margin by 0.7, 0.6 and 1.5 mV (runs unc and cut2 of signoff sim, extracted stage at the
base of this change, seven to ten other runs on the machine):

=========  ==========================  ==========================
corner     step limit, full sweep      step limit, cut sweep
=========  ==========================  ==========================
typical    9.85 min, 38373 / 5011      8.31 min, 37948 / 4973
slow       10.04 min, 38839 / 5096     8.76 min, 38453 / 5075
fast       10.17 min, 39241 / 5707     8.62 min, 38749 / 5660
=========  ==========================  ==========================

Each cell gives the CPU minutes of the analysis and the accepted and rejected time points.

The limit roughly doubles the accepted time points and lowers the rejected ones (22084 accepted and
7785 rejected at typical without it, on the former stage), so the cut bench costs about what the bench
without the limit did. The settle bench at slow with the limit ran to its end (0.0195 mV, about 24 CPU
minutes, signoff sim run settle_slow), and the loop bench at typical, which stopped at 107.3 us
without it (run base_loop_typical), ran to its end with 2.0 Mbit/s and 27.6 uA (run lim_loop_typical,
43 minutes beside other runs). All of these are on the extracted stage.

Icarus under d_cosim runs one instance of a compiled design in each simulation, so the one threshold
search serves both comparators: a kit mux picks which decision it reads.

The short reproducer of the Newton blow-up noted earlier (the phase generator alone with the stage
bench's options at ss, 85 C, 1.08 V with wcs passives, which stopped at 2.25 us) was rerun with the
present phase generator, the stage bench's clock and the cell bench's loads, with pd, hold and seed
low: it ran to its end at 10.1 us in about 50 s of CPU time, so it no longer reproduces the stop.

Power-down and divergence operating points at slow
--------------------------------------------------

With the rebalanced OTA and the written wiring, the power-down and divergence benches at slow failed
their operating points: gmin stepping, true gmin stepping and source stepping all failed, and the
extracted OTA's resistors reported voltages far beyond their range. Both benches now ramp their
supplies from zero in the first 0.2 us, before the first clock edge, so the operating point is the
trivial one at zero supply and the circuit powers up in the transient, as the wake-up and loop benches
already did. They then gave 6.64 nA at slow and 137.1 nA at fast for power-down, and 6 cycles at
typical and slow for divergence (signoff sim, runs ramp, extracted stage). The failing operating
points are runs base_powerdown_slow and base_divergence_slow.

Wake-up at fast: one bit against the sign check
-----------------------------------------------

With the rebalanced OTA the wake-up bench at fast gave 24.15 us and 1.9412 Mbit/s (signoff sim run
wk_fast, extracted stage, and the same in the CI run of d190661). The earlier reading
that stage A's common mode settled late is wrong: read with its outputs shorted, it settles by edge 9
or 10 and stays inside the 10 mV band. The first valid edge is 19. At edge 25 stage B's comparator
decided 1 on a residue of -2.05 mV, 10 ns before the latch. Its threshold at fast is -3.75 mV, so the
comparator decided as designed, but the bit check counts a bit only if it equals the sign of the
residue, so that bit is not counted, the first settled bit moves to edge 26 and 33 of 34 bits count.

Any residue between the threshold and zero is flagged the same way, so the outcome depends on which
trajectory the seed gives. The smallest residues seen from the first valid edge on are 15.1 and
28.0 mV at typical, 5.2 and 15.2 mV at slow and 2.05 and 10.0 mV at fast (first and second enable).
The check was not eased. The wake-up and function rows at fast stay pending. A comparator with a
smaller threshold, or a check that knows the comparator's threshold, is what would remove this.

Swing at slow under mismatch follows the bias mirror
----------------------------------------------------

Four mismatch samples at slow on the rebalanced extracted stage (signoff sim, run mm_slow) gave swing margins of
76.7, 13.4 and 25.6 mV, and the fourth stopped at 23.3 us. The largest residue peak is the point near
zero (0.62 V, with about 115 mV of overshoot), and in the poor samples the output slews about 15 %
slower and is still coming down from its overshoot 490 ns into the phase.

- The residue offset does not set it: sample 3 has 0.4 mV of offset and the worst margin.
- The output branches (M5 and M6) matter little: sample 3's draws on them alone give 100.9 mV on the
  nominal stage (hand run exp_nom_m56).
- The bias current does. In the operating points the OTA's tail unit current is 10.6 % and 11.5 %
  below nominal in samples 3 and 4. It follows the bias cell's vbn unit XM7 (1 um / 2 um) against the
  vbn diode XM2, and to a lesser degree the vbp diode XM4. Cancelling only the XM2 and XM7 draws raised
  sample 3 from 13.4 to 57.2 mV and sample 4 from 25.6 to 123.2 mV (hand runs exp_s3_nobias and
  exp_s4_nobias of the stage bench, extracted stage).

Single longer devices at the same W/L do not mirror into the OTA's 2 um units. In an operating point of
the diodes alone (hand run in ngspice, 0.5 uA), a 1 um / 2 um unit fed from a 2 um / 4 um PMOS diode
carries 2.4 to 6.3 % more than from a 1 um / 2 um diode over the three corners, and from a 2 um / 4 um
NMOS diode 30 % less at typical and 48 % less at slow, because the threshold of these devices still
falls with length at 2 um. That NMOS case is the OTA's M10, whose gate the CMFB holds near vbn, so the
output common mode would move by tens of millivolts.

We built the vbn diode, the vbn unit and the vbp diode instead as stacks of three 2 um-long devices:
XM7 and XM4 as three 3 um / 2 um devices in series (18 um2, one unit), XM2 as three 6.48 um / 2 um
(39 um2). A stack has none of a single device's DIBL gain, so at 2.4 units the diode gave 10 % less
current at typical. At 2.16 units the vbp unit current at mid-rail is 0.512 uA at typical as before
(bias cell bench, hand run), and 0.478 and 0.539 uA at slow and fast against 0.431 and 0.577 uA, so the
units now vary less over the corners. In 300 draws of the bias cell with a 6 um / 2 um tail device at
slow (hand run, ideal 1 uA input) the tail current has 2.8 % sigma against 7.7 % before. A single
1 um / 2 um NMOS at vbn (the OTA's M10) now carries 12 to 18 % more than a vbp unit, against -7 to
+4 % before, so we expect ctl and the output common mode to rest about 5 mV lower.

The stage bench at slow (signoff sim, extracted stage, runs bias_slow4_before and bias_review24) then
gives:

.. list-table::
   :header-rows: 1

   * - sample
     - before (mV)
     - after (mV)
   * - nominal
     - 112.70
     - 181.51
   * - 1
     - 187.59
     - 304.73
   * - 2
     - 86.97
     - 201.22
   * - 3
     - 13.82
     - 136.99
   * - 4
     - 27.67
     - 138.05

The gain comes from the swing, not from the peak. The nominal swing at slow went from 732.1 to
797.1 mV and sample 3's from 639.5 to 763.1 mV, while the largest residue peak stayed at the point
near zero (cycle 15): 619.4 mV before and 615.5 mV after on the nominal stage, 625.7 and 626.1 mV in
sample 3 (hand reading of stage.data of the same runs). The overshoot over the final residue there is
114.6 and 110.9 mV, 260 to 285 ns into amplify, and 118 to 120 mV in sample 3, so 11 % more current
moves it by less than 4 mV. It follows the ratio of the output branches to the tail, not the current:
in that step xp or xn reaches the rail and the rising output is left to its 7 vbp units while the
tail's 6 units slew Cc. The slew balance asks for about 6 uA in each output branch against 3.5 uA, which
would take the supply current past 30 uA, and a clamp on xp and xn or a larger Cc is a change of the
drawn OTA. Neither is cheap, and with the margins above neither is needed now.

Over make review's 24 samples at slow (same command with 24 samples, run bias_review24, 235 CPU
minutes) 23 samples finished with margins of 131.5 to 304.7 mV (mean 192.7 mV, 46.6 mV standard
deviation), the worst being samples 17, 11, 3 and 4 (131.5, 134.2, 137.0 and 138.1 mV), and slopes of
1.9170 to 1.9211. Sample 6 stopped in the simulator at 3.33 us (the open convergence item), so the
row has no figure for it. The escape share over the 23 samples has a mean of 0.200, a standard
deviation of 0.108 and a largest value of 0.405, so mean plus three standard deviations is 0.525
against the aim of 0.5. It is set by the comparator thresholds and the residue offset of the drawn
stage (review finding E1), not by the bias.

On the nominal stage the margin is 286.8 mV at typical and 288.1 mV at fast (slopes 1.9175 and 1.9160,
run bias_stage_tf), against 288.9 and 215.4 mV before, and the power-down current at fast is 136.9 nA
(run bias_pd). The stability bench biases the OTA from its own 0.5 uA units, so it does not see the
change (83.5, 90.4 and 78.7 deg, run bias_stab). The supply current at typical was not rerun on the loop
bench. The vbp unit current at typical is
unchanged to 0.1 % and the bias cell's own current falls from 2.313 to 2.310 uA in its cell bench.

Comparator with matched integration capacitors
----------------------------------------------

Matched PMOS capacitors (6 um / 1 um, source, drain and body on avdd) on the StrongARM's integration
nodes x1 and x2 made the threshold insensitive to wiring. In the comparator's cell bench (signoff sim
runs cmp_typical and cmp_slow, schematic with the drawn wiring's capacitances from the extraction
added), 1 fF more on a latch node moved it by -0.55 mV at typical and -0.24 mV at slow, and 1 fF
on an integration node by -0.89 and -0.58 mV. To decide in time at slow the input pair went from
6 um to 24 um and the tail from 1 um to 4 um. The decision then came at 13.96 ns at slow, 2.25 ns
before the amplify phase starts, and the comparator drew 0.52 uA at typical against 0.12 uA. The
layout drew both kinds of device in one row each about a shared axis, the pair common-centroid, and
the extracted latch nodes matched within 0.01 fF and the integration nodes within 0.29 fF.

The stage bench on that extracted stage (signoff sim of signoff/stage.toml, runs stage_typical,
stage_slow and stage_fast) gave thresholds of -1.75, -0.75 and -2.75 mV, but a swing
margin of only 27.4 mV at slow (215.3 and 209.3 mV at typical and fast). Each comparator's pair loads
the other stage's OTA outputs, and four times the gate area there is the likely cause, which was not
confirmed by a run. This comparator is not landed. A narrower pair, with the decision kept in time by
other means, is the next attempt.

Cf fault did not match its own layout
-------------------------------------

The Cf unit fault removes one Cf unit a side from the MDAC schematic. With the written array pattern
the layout script filled the position of the missing unit with a dummy that kept its top plate on the
summing node, so with the patch applied LVS failed (17 MIM devices in the layout against 15 in the
schematic, sump and sumn unmatched), and the fault's slope came from a layout that was not the faulty
schematic. The pattern now lists both rows of a side, "-" leaves a position empty, and the script stops
unless the pattern holds exactly the schematic's units. The fault patch empties the centre unit of each
side's first row in the pattern as well. Without the patch the script draws the same geometry as before
(a KLayout XOR of the two GDS files is empty on all 29 layers). With it, `make netlists layout` passes
and LVS matches, and the layout fault cf_line_short still fails LVS (`signoff run signoff/stage.toml
--only lvs` on patched clones).

Mirrored stage: a twist is not its own mirror image
---------------------------------------------------

The first mirrored layout crossed each pair that must change sides (latch nodes, latch buffers,
decision and SR latch nodes) once on the axis, one net climbing on Metal4 and its partner passing
under on Metal2. In the extraction (`signoff extract signoff/stage.toml stage`) the latch nodes'
imbalance summed over every net was 0.196 fF, 0.064 fF of it to the strobe and 0.046 fF to avss.
Widening the axis gap from 2.6 to 5 um, which moves the strobe's drops away from the twists, brought
the strobe term to 0.030 fF. Listing o2 before o1 turned the sign of the avss, dp and dn terms round,
so the twist itself was the cause: a Metal2 leg sees more substrate than a Metal4 leg. The latch nodes
now run on two twisted track pairs in parallel, each node climbing in one of them, and the second
pair reaches only the innermost terminals. With avss shields between all four tracks the sum fell to
0.045 fF, but each latch node carried 32.5 fF, and at slow the load stage's threshold search read
1.606 mV against 0.642 mV with one twist, one step of that search (0.96 mV of y) worse (signoff sim of
the stage bench at slow, extracted stage, runs lay_slow of da10bff and 22ab386). Without the shields
between the latch tracks, and with the latch and its buffers moved next to the axis and the input pair
further out, each latch node carries 24.0 fF, the sum is 0.037 fF and the search reads 0.642 mV again
(run e_slow). The schematic stage reads 0.129 mV there (run sch_slow).

Mirrored stage: a trunk pushed next to the seed logic
-----------------------------------------------------

The trunk search first moved a trunk outwards only. inp's trunk was pushed by Metal4 drops to
-8.9 um, beside the seed logic, whose left half takes smp and its right half amp (the schematic is
not mirror symmetric there). inp then had 1.09 fF to smp against 0.71 fF for inn, 3.8 times the
allowance. A wider axis gap (7 um) now leaves lanes beside the axis for inp and dp, and each trunk
takes the nearest free place either side of its listed one. The pair now reads 0.718 and 0.710 fF.

Mirrored stage: decision inputs beside the logic's internal nodes
-----------------------------------------------------------------

The up and down logic of the MDAC differ in topology, so dn sat beside down_s1 (1.03 fF) where dp
sat beside up_pd (0.60 fF) and up_pu (0.44 fF). Turning source and drain of the input devices round
puts the logic's outputs next to the decision inputs, and pairing each internal node with the node
beside the same input (up_pu with down_s1, up_pd with down_s2) brought dp and dn within their
allowance (0.449 and 0.501 fF to that pair). The logic's own nets stay unbalanced, up to many times
the allowance, because the schematic is not mirror symmetric there.

CI time: the swing at fast holds the stage bench's sweep
--------------------------------------------------------

We tried to bring the stage bench near 3 CPU minutes a run by reading each comparator's threshold
from bisection alone, without the two points 1 mV either side, by moving the load's search ahead of
the sweep, where it also lets the bias settle, and by leaving out interval and saturating points.
Every run below is `signoff sim signoff/fraying_map.toml stage --samples 0 -j1` at fast on the
extracted stage of the channel-and-trunk floorplan, where the figures moved most. The load's search
started from 4 mV (five cycles). Time points are given because the machine was fully loaded.

=====================================================  =========  ===============  ==================
interval and saturating points                         transient  accepted points  swing margin (mV)
=====================================================  =========  ===============  ==================
15 and 7, searches of 8 and 6 cycles (the bench)       36.3 us    38,749           215.42
6 and 4 (+-1.196, +-1.288 Vr)                          21.3 us    22,895           211.70
11 and 6 (ends of three points, middle of five)        28.3 us    30,256           213.42
11 and 7                                               29.3 us    31,378           217.80
15 and 7                                               33.3 us    35,579           216.13
=====================================================  =========  ===============  ==================

The slope, both thresholds, the offset and the escape share stayed within 0.00025, 0.012 mV,
0.031 mV and 0.001 of the bench in every run, and at typical and slow the 21.3 us bench kept the
swing margin within 0.63 mV. At fast the negative side leaves its line between -1.104 and -1.196 Vr,
where the deviation rises from 0.82 to 2.49 mV over 115 mV of output, so the interpolated swing
moves by about 20 mV for 0.1 mV on the first point and by about 50 mV for 0.1 mV on the second. A
point reached by another step, or two cycles after another point, settles differently by up to
0.1 mV, and a fit over fewer points tilted the line by 7e-5 to 2.4e-4. Only the full interval and
saturating sweep kept the swing at fast within 2 mV.

The shorter load search does not hold under mismatch either. Its five cycles reach 7.75 mV either
side of 0.488 Vr, about 15 mV on y, while over the 24 mismatch samples at typical the load's
threshold spans -5.27 to +2.33 mV and the residue offset -3.3 to +14.6 mV. Kept at six cycles from
8 mV with the full sweep, the bench ran 34.3 us and took 5.4 to 5.8 % fewer accepted time points,
but it had lost the two points either side of the threshold that cover the comparator's timing at
slow (review finding R5). That saving did not pay for the lost coverage, so the stage bench is
unchanged. A model bench with 6 search cycles and 8 fit inputs took 10 % less CPU at typical
(512 against 568 s, residue error 0.068 against 0.091 mV) and was not landed either, because the
fit inputs are the model's own figure of merit. Every cycle of the stage bench costs about the same,
some 15 CPU seconds, because the phase generator sets the time steps, so CI time comes down with a
leaner phase generator rather than with a shorter sweep.

Wake-up at slow stopped once the halves matched
-----------------------------------------------

With the mirrored stage and the stacked bias mirrors, the wake-up bench at slow stopped with
"timestep too small" at 59.3 us, in the second enable, while typical and fast reached their end with
every bit counted (signoff sim, run pre). It is the Newton overflow of the phase generator described
above; the wake-up bench was the one whole-circuit bench without the step limit. The limit is now a
subcircuit of its own (benches/step_limit.spice), which the wake-up bench places, and the same runs
give a first valid bit at 17.15 us and 2.0 Mbit/s after both enables at all three corners
(run pre_wake).

The wake-up at fast is met with the mirrored stage. Before it, one bit at edge 25 was decided 1 on a
residue of -2.05 mV against a threshold of -3.75 mV. On an intermediate mirrored layout (latch tracks
without shields, before the latch moved next to the axis) the first enable was met and the second
lost its last bit at edge 79, decided 0 on a residue of +0.19 mV, within the 0.25 mV search step of a
threshold at +0.25 mV (run wake_fast). The sign check counts such a bit as lost whatever the
threshold, so the wake-up and bit-rate rows stay exposed to a residue that lands within a fraction of
a millivolt of zero on the bench's own trajectory.

Divergence stopped at slow with the stacked bias mirrors
--------------------------------------------------------

With the mirrored stage and the stacked bias mirrors the divergence bench at slow stopped with
"timestep too small" at 92.8 ns, in the 0.2 us supply ramp, at the clock buffer node clk_mid, while
typical and fast gave 4 and 6 cycles (CI run of 78a8f43). A 1 us ramp, as the wake-up bench has, let
slow finish (4 cycles) but stopped fast at 8.76 us, after the seed, the Newton overflow of the phase
generator above (run div_ramp). The divergence bench now has both the 1 us ramp and the step limit,
and gives 4, 4 and 6 cycles at typical, slow and fast (run div_a). The 0.2 us ramp with the step
limit also finished at slow (4 cycles, run div_b).
The whole ``.ci/run`` of 285a1ae gives the same 4, 4 and 6 cycles.

CI ran past its 120-minute limit
--------------------------------

The whole ``.ci/run`` of 285a1ae took 128.5 minutes and 801 CPU minutes on 8 cores, and that of
efb1b5e, made as CI makes it, 140.8 minutes and 945 CPU minutes. The same sources, with the same
figures, took 89.8 minutes and 533 CPU minutes in the run of 78a8f43. Cause: each simulation took
more CPU time on this session's machine, and more again while many runs shared it (the stage bench
took 27.5 CPU minutes on average among eleven runs at the start and 11.0 among at most four at
the end in the run of efb1b5e, against 11.1
before). The budget had no room for that: the 24 mismatch samples of the stage bench and the faults
that run after every row take most of the time. Not fixed. The cost of the stage bench itself is the open
item, and it stands in signoff/pending as ``ci_time``.
