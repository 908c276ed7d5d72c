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

Whole-circuit transients still stop (open)
------------------------------------------

With the phase generator's header gone, the stage bench at typical and fast, the wake-up bench at fast
and the divergence bench at typical and fast run to the end, but the stage bench at slow, half of the
finished mismatch samples, the loop and wake-up benches at typical (22.8 us) and the wake-up bench at
slow (71.8 us) still stop with "timestep too small", and the divergence and power-down benches at slow
fail their operating point. Every report names an ibias node, which points at the bias cell's input
branch (a short power-down switch in series with the vbn diode) rather than at the bench mirror. With
cshunt (0.1 fF from every node to ground, far below any wire load) the loop and wake-up benches get
through at typical, and the loop runs its 149 us in 15.5 minutes, but the wake-up bench then stops at
slow and fast. The other benches keep the project's options until the cause in the bias input branch
is found, and every row that stops stands in the pending list.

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
