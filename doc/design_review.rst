Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases by hand. The first whole circuit was then read and run on a clean clone,
and its findings are the rows C1 to C10. The drawn and extracted stage was then run and read the same
way, and its findings are the rows D1 to D8. The landed design with its extracted stage was then run
on a clean clone and its extracted stage set against its schematic, which gave the rows E0 to E4.
The table keeps each finding, the fix that is now in the design and the bench, run or fault that
covers it. "Pending" means the covering run is not built yet
or still fails, and the row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With k = 1.941 the offset room at slow was 16.4 mV against 16.3 mV of spend before noise, and a
       6-sigma part mapped an input just under threshold past the fixed point.
     - serious
     - k = 25/13 = 1.923 (Cf 13, Cs1 6, Cs2 6 units), room 21.6 mV at slow, OTA loop gain above 150.
     - ``stage`` bench prints ``escape_share``, the escape margin as a share of the room, and the
       comparator threshold. Its spread over the 24 mismatch samples at slow is a row of
       ``make review``: on the former extracted stage 20 samples give 0.005 to 0.384 and 4 stop in the
       simulator, so the three-sigma figure is not made (pending ``escape_share_slow``).
   * - R2
     - B's shorted outputs carried about 30 mV, so A's seeded residue could start beyond -Vr at slow.
     - serious
     - B keeps its whole sample configuration during the seed cycle, and a seed unit a side puts A's
       first residue at 0.62 Vr. The first whole-circuit runs showed B leaving its hold one cycle early
       (see ``doc/failures.rst``), which the sequencer's hold_b now avoids.
     - ``wakeup`` bench at every corner: a seed that leaves the interval gives no counted bits and
       the sequencer re-seeds, so the first valid bit comes late. The escape bench of ``make review``
       at slow re-seeds from a saturated loop: valid drops at edge 32, the seeded residue is -0.634
       Vr and bits count again 15.95 us after the kick (extracted stage).
   * - R3
     - An escaped loop gave 11 or 00 with valid high until en toggled.
     - serious
     - The sequencer re-seeds after 12 equal decisions in a row, with valid low through the discard.
     - Logic in ``rtl/sequencer.sv``. The escape bench of ``make review`` kicks the running loop past
       the fixed points and must see valid drop and counted bits again: at typical and slow on the
       extracted stage valid drops at edge 32 and bits count again 15.95 us after the kick. The kick
       first came too late in B's amplify phase to leave the interval at typical (see
       ``doc/failures.rst``). The ``sequencer`` bench forces the model to escape in the run and in the
       discard, and checks that valid drops, the loop is seeded again and valid returns.
   * - R4
     - The power-down row failed on the plan's own numbers, with the bench's ibias reference on avdd.
     - serious
     - Bench reference leg on its own supply, dvdd signals entering through avdd inverters. The
       phase generator holds every switch gate open through logic gated by pd (its header stopped
       every transient, see ``doc/failures.rst``).
     - ``powerdown`` bench, dvdd 50 mV below avdd, counting the avdd pin and ibias: 139.8 nA at fast.
       10.9, 6.3 and 142.2 nA at typical, slow and fast on the extracted stage.
   * - R5
     - The other stage's output short closed while a comparator was still deciding.
     - serious
     - The short closes about 58 ns into the sample phase (phase generator bench at typical), and the
       comparator has a long input pair.
     - ``stage`` bench: inputs in 0.5 mV steps across the threshold with the real neighbour's timing.
       It prints the threshold and the width of the band in which the decision depends on the
       previous cycle (1.0 mV at typical).
   * - R6
     - A dead loop still gave 2.0 Mbit/s, and a measured window could fail a perfect circuit.
     - minor
     - A bit counts only if it equals the sign of the residue its comparator saw, inside the fixed
       points, counted over whole nominal periods.
     - ``scripts/bits.tcl`` and its tests. The planted fault that breaks the map is the Cf fault
       aimed at the slope row; a fault on the function rows is pending.
   * - R7
     - A DAC gated by the SR latch first acted on last cycle's bit and could short avdd to avss.
     - minor
     - The DAC is driven from the StrongARM outputs, which reset every cycle, ANDed with amplify.
     - ``mdac`` schematic; ``loop`` bench.
   * - R8
     - The settling step was underestimated, because the neighbour's capacitors hold their last state.
     - minor
     - The settle bench alternates the input between the ends of the interval at 45 % duty.
     - ``settle`` bench.
   * - R9
     - Floating CMFB capacitors needed 17 to 21 cycles to settle after power-down.
     - minor
     - The SC CMFB (two sense units and one refresh unit a side) refreshes from the shorted outputs
       through the six hold cycles. Holding the capacitors at their precharge voltages through hold
       was built and failed, because the output common mode sat at avdd until hold fell (see
       ``doc/failures.rst``).
     - ``wakeup`` bench, whose first valid bit also requires the output common mode, read with the
       outputs shorted, within 10 mV of the band of its last eight readings: 17.15 us at every corner
       on the extracted stage. The band replaced a single last reading, which the pattern-dependent
       common mode (up to 14 mV from cycle to cycle) missed by chance. The wake-up after 1 ms of
       power-down at fast (``make review``) gives 17.15 us.
   * - R10
     - The wake-up bench ended before the first valid bit.
     - minor
     - 34 cycles after each enable.
     - ``wakeup`` bench.
   * - R11
     - CI time rested on an unmeasured rate.
     - minor
     - Each bench's CPU time is recorded in the README.
     - README, table of bench times.
   * - S1
     - The host lowers en 0.3 us after a rising edge and stops clk. The synchroniser never sees en low,
       so the core stays powered with valid high and a new enable skips the wake-up sequence.
     - serious
     - en clears the synchroniser asynchronously, so pd and valid follow a falling en without a clock,
       and the next enable runs the whole sequence.
     - ``rtl/sequencer.sv``. The ``sequencer`` bench lowers en and stops clk right after it, and
       checks that pd rises and valid drops without a clock and that the next enable runs the whole
       sequence.
   * - C1
     - The stage bench at slow stopped at 2.76 us with "timestep too small ... node xib.pref", as did
       settle and wake-up at slow, 7 of 24 mismatch samples, and the operating points of divergence
       and power-down at slow.
     - serious
     - Cause found, not removed. A Newton attempt 3 to 15 ns after a clock edge diverges in the phase
       generator (a slow delay node into its inverter, then the p2e gate's PMOS stack) and overflows
       the kit's PSP103 model, which has no voltage limiting, to NaN; ngspice restarts OSDI devices
       from that iterate, so every retry fails. The node named is only the lowest-numbered one. The
       bench ibias mirror already has 21 to 39 MOhm of output resistance and its output device as
       compliance limit, and it is not the cause (``doc/failures.rst``).
     - Pending row ``convergence`` and every row that stops; the reproducer is the stage bench at slow.
   * - C2
     - At fast the swing read 554 mV although the output was linear to 0.97 V, because one point
       1 mV off broke a local-slope walk.
     - serious
     - The swing is where an output first leaves its decision's fitted line by 2 mV, and the sweep
       starts after the CMFB has settled.
     - ``tests/post.test``: one point 1 mV off moves the swing by at most one step; known answers, a
       factor of 2, a swapped sign, both orders of unequal sides. ``stage`` bench at fast.
   * - C3
     - Five of 24 samples had thresholds outside the +-2 mV sweep and printed no slope.
     - serious
     - Bisection over +-15.75 mV by a bench-side state machine under d_cosim, from the stage's own
       decisions, then 1 mV either side; every figure printed on its own. The thresholds measured at
       typical spread about 4.4 mV rms in the first cut, so +-16 mV is about 3.5 sigma of that spread,
       not six; a wider search stopped in the simulator and waits for C1.
     - ``stage`` bench; ``tests/post.test`` runs the state machine against an ideal comparator in Icarus.
   * - C4
     - Twelve mismatch samples at typical gave residue offsets of about 4.5 mV sigma and escape shares
       up to 0.45, so a six-sigma part used more than the room.
     - serious
     - OTA loads 2 um / 4 um (strong inversion, their offset share falls as 1/L), input pair 24 um /
       0.75 um, comparator pair 6 um / 1.5 um. The estimate from the kit's mismatch is 3.2 mV sigma at
       the residue, against 4.3 mV before. Offset storage stays the fallback.
     - Row ``escape_share_slow`` of ``make review`` (outside CI for its 150 CPU minutes): the stage
       bench at slow over 24 samples, three sigma of the escape share at most 0.5.
   * - C5
     - CI took 70 minutes on 8 cores, the stage bench 7 CPU minutes a run for 30 runs, and the loop
       bench started last.
     - serious
     - The stage bench runs 37 cycles instead of 48 with a 50 ns largest step; the long whole-circuit
       benches come first in the configuration; the two configurations run side by side. The phase
       generator is still simulated in full (232 of the 540 PSP devices).
     - The measured CI time (60 minutes on 8 cores, 324 CPU minutes, with the stage extracted) and
       each bench's time are in the README; the aim of 30 minutes is not met (pending ``ci_time``).
       Looser tolerances and trapezoidal integration halve the stage bench but move its swing figure
       by 27 to 132 mV, and the phase generator alone takes a third of its CPU time. A profile puts
       each of its four delays at 10 to 19 % of the iterations, and KLU saves 6 to 13 %
       (``doc/failures.rst``).
   * - C6
     - The five schematics were written by scripts and compared with their output in the tests.
     - style
     - The ``.sch`` files are the sources, edited in xschem or by hand; the generators and their test
       are gone.
     - ``make netlists`` reads the schematics; the Cf fault patch applies to ``mdac.sch``.
   * - C7
     - Divergence took 10 cycles at typical where k^2 growth needs about 5.
     - minor
     - The bench lost the 1 mV: stage A's CMFB came out of the operating point railed and A amplified
       nothing for two cycles. The bench now runs the wake-up sequence and sets the second loop's
       seeded residue 1 mV higher by a charge into A's summing nodes (``doc/failures.rst``).
     - ``divergence`` bench, which also prints ``residue_cycles``, the cycle in which the residues
       first lie 10 mV apart.
   * - C8
     - When the output short opens the output first kicks, then slews at about 5 V/us and overshoots
       before settling some 300 ns into the phase.
     - minor
     - The kick is the DAC step on Cs1 fed through Cf to the outputs before the OTA answers; slew is
       the tail current into Cc. Noted on the OTA schematic. Both lie inside the residue peak. At slow
       the 3 uA output branches cannot follow the 4 uA tail: xp falls to the rail and the residue
       overshoots by up to 117 mV, which costs most of the swing margin. A 3 uA tail with 3.5 uA
       output branches gave 126.2 mV of margin at slow but is not landed (``doc/failures.rst``).
     - ``stage`` bench (the swing margin holds the peak of every amplify phase) and ``settle`` bench at
       slow with its margin in the README.
   * - C9
     - Stage B's hold latch took hold_b only because ph2 fell 2 to 5.6 ns after the flip-flops changed
       it.
     - serious
     - The sequencer registers hold_b on the falling clock edge, half a cycle before B's latch closes.
     - Project row ``seed_hold_b`` on the ``wakeup`` bench at every corner (B's residue in the seed
       cycle, about 550 mV if released early); the phase generator bench gives a margin of 502 to
       505 ns at the crossing corners (``make crossings``).
   * - C10
     - settle read 1.40 mV at fast against 0.03 mV at slow.
     - minor
     - The ten-times-longer reference copy's CMFB leaked during its long sample phases at 85 C. Only
       its amplify phase is stretched now.
     - ``settle`` bench: 0.0042, 0.033 and 0.046 mV at typical, slow and fast on the schematic stage;
       0.42, 0.50 and 0.47 mV on the extracted stage, whose first cycle after the operating point is
       no longer compared (``doc/failures.rst``).
   * - D1
     - Mismatch samples 4, 6, 11 and 22 of the stage bench at typical stop with "timestep too small",
       2 of the 3 Cf fault runs stop, and each of the 33 stage-bench runs costs 7 to 10 CPU minutes.
     - serious
     - The stage, settle and loop benches hold a PWL source on a node of its own whose breakpoints
       keep the time step short in the phase generator's switching windows. The stage bench's sweep is
       shorter (15 interval points, 7 extended points), which pays for the limit: 8.3 to 8.8 CPU
       minutes a run against 9.9 to 10.2 for the limit alone, with the slope within 5e-5 and the swing
       margin within 1.5 mV (``doc/failures.rst``).
     - ``stage`` bench at every corner and its 24 mismatch samples at typical in CI
       (``slope_mismatch``, ``swing_mismatch``), the Cf fault at every corner, and ``signoff/stage.toml``.
   * - D2
     - The swing margin at slow is 28.2 mV against 100 mV, because the OTA's output branches cannot
       follow its tail in a large step and the CMFB wiring is asymmetric.
     - serious
     - Tail 3 uA with 3.5 uA output branches at the same supply current, and the CMFB mirrored with
       the rest of the stage about its axis (row E1). Under mismatch at slow the margin followed the
       bias cell's mirrors, now stacks of 2 um devices (row E2).
     - ``swing`` row at every corner (``stage`` bench). The wake-up at fast misses by one bit that the
       sign check does not count (pending ``wakeup`` and ``function``), and the spread at slow is the
       pending project row ``swing_mismatch_slow``.
   * - D3
     - One femtofarad on one latch node moves the comparator threshold by 7.8 mV, and the threshold is
       searched only against a static source.
     - serious
     - The ``stage`` bench also searches the threshold of the load stage's comparator, which reads the
       extracted OTA's own output, and its escape share takes the worse of the two. Matched
       capacitors on the integration nodes brought the sensitivity below 1 mV/fF but, with the wider
       pair that timing at slow then needed, cut the swing margin at slow to 27.4 mV, so that
       comparator is not landed (``doc/failures.rst``).
     - ``stage`` bench prints ``threshold_mv`` and ``threshold_load_mv``, both held to 0.5 mV by the
       project rows of row E1. The ``model`` bench still takes the threshold of the stage's own
       comparator.
   * - D4
     - The landed wiring takes its tracks from the netlist, close to a general router.
     - style
     - The layout script draws the stage from a written plan: the rows and channels from the bottom
       up, the tracks of every channel and the position of every trunk, with the comparator's nets
       mirrored about its input pair and the CMFB's about ctl.
     - ``signoff/stage.toml``: DRC, LVS, extraction and the stage bench; the layout fault
       ``cf_line_short`` must fail LVS.
   * - D5
     - With the Cf fault the slope runs at typical and one more corner stop, so the fault gives no
       figure there.
     - serious
     - The step limit of D1 in the stage bench. The fault patch empties the missing units' positions
       in the layout script's written array pattern too, so the faulty layout matches the faulty
       schematic in LVS (``doc/failures.rst``).
     - Fault ``cf_unit_missing`` on ``spec:slope`` at every corner, extracted stage.
   * - D6
     - The escape share over 24 samples at slow stops in 4 samples and gives no three-sigma figure.
     - serious
     - The step limit of D1, and the worse of the two comparators in the escape share.
     - ``make review``, not rerun on the present stage (pending ``escape_share_slow``).
   * - D7
     - CI takes 64.7 minutes on 8 cores and 368.6 CPU minutes.
     - serious
     - The whole-circuit rows come first in the locked limits, so signoff starts the long single
       runs first. The shorter stage sweep pays for the step limit but does not cut the total.
     - Pending ``ci_time``; the README gives the CI run's time and each bench's CPU minutes.
   * - D8
     - The stops are the simulator's: PSP103 overflows in one Newton attempt and ngspice evaluates
       OSDI devices from that iterate in every retry.
     - tool
     - No row is eased. The step limit of D1 lowers the stops without ending them. The short
       reproducer recorded earlier no longer stops with the present phase generator.
     - Pending ``convergence``, whose reason starts with 'tool:'.
   * - E0
     - CI fails on a clean clone at random: the Cf fault's layout build stopped with FileNotFoundError
       in the kit's PCell library, which writes and deletes one fixed file in the temporary folder at
       import, while the OTA fault's build imported it in the same second.
     - serious
     - Every layout build runs with a temporary folder of its own (``TMPDIR`` in the Makefile's
       layout recipe). Three builds started together without it failed once in eight trials.
     - ``tests/run`` starts three layout builds at once and requires all three to finish with equal
       GDS files; the faults' builds overlap in every CI run.
   * - E1
     - The drawn stage's halves are not mirror images: inp has 3.82 fF to the comparator tail against
       2.49 fF on inn, xp has 3.46 fF to outn against 0.32 fF from xn to outp, and the extracted
       thresholds (-2.75 and -3.75 mV own, -1.98 and -3.60 mV load) and residue offsets (+3.35 and
       +4.30 mV) at typical and fast against about zero on the schematic cost the wake-up at fast,
       the escape room and the model's bias at slow.
     - serious
     - The stage is drawn as two mirror images about one vertical axis, shared devices split on the
       axis, pairs that change sides twisted there (the latch nodes on two twisted pairs), the MIM
       array mirrored with a ring of tied dummies, and shorter summing-node wiring (41.5 fF each
       against 55.0 and 51.5 fF).
     - ``coupling`` bench in ``signoff/stage.toml``: rows ``coupling_balance`` (each differential
       pair within 0.1 fF or 2 % against every net and its mirror) and ``latch_balance`` (0.06 fF
       summed), met at 0.932 and 0.0372 fF, and project rows ``threshold_own``, ``threshold_load``
       and ``residue_offset`` on the ``stage`` bench at every corner, met at -0.25 to +0.25 mV,
       -0.321 to +0.132 mV and -0.006 to +0.001 mV. The ``wakeup`` and ``function`` rows are met at
       fast (17.15 us, 2.0 Mbit/s).
   * - E2
     - Under mismatch at slow 3 of 4 samples miss the swing row (76.7, 13.4 and 25.6 mV), following
       the bias cell's vbn mirror.
     - serious
     - The vbn unit and the vbp diode are stacks of three 3 um / 2 um devices, the vbn diode three
       6.48 um / 2 um devices: more area at the gate length of the OTA's own units, whose threshold a
       single longer device would not keep. The overshoot after the largest step (111 mV at slow)
       follows the ratio of output-branch to tail current and is not cheap to reduce.
     - ``make review``: the stage bench at slow over 24 samples, run on the former floorplan with the
       stacked mirrors: 23 finish with margins of 131.5 to 304.7 mV and sample 6 stops in the
       simulator, escape share 0.525 at three sigma. Not rerun on the mirrored stage (pending
       ``swing_mismatch_slow`` and ``escape_share_slow``).
   * - E3
     - The crossings were not rerun on the present stage.
     - serious
     - ``make crossings`` on the final stage. The stage margins at ss_bcs and slow_hot, which missed
       on the former stage, read 285.2 and 308.3 mV.
     - ``make crossings``, recorded in the README. The load threshold at fast_hot_low (-0.572 mV),
       the phase non-overlap (4.65 to 16.11 ns) and the settle runs, which did not finish, stand in
       pending ``crossings``.
   * - E4
     - CI takes 85.9 minutes and 490.7 CPU minutes; the stage bench holds about 60 % of it.
     - serious
     - A shorter stage bench was tried and not landed: only the full sweep keeps the swing at fast
       within 2 mV, and the threshold points that cover R5 were the rest of the saving
       (``doc/failures.rst``).
     - Pending ``ci_time``, with the CI run's minutes in the README.
