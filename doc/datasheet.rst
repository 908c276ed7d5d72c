fraying-map datasheet
=====================

fraying-map is a true random bit source for a smart-card or security microcontroller on IHP SG13G2.
Two fully differential 1-bit switched-capacitor stages are closed into a loop and run the Bernoulli
shift

.. code-block:: text

   x -> k*x - sgn(x)*(k-1)*Vr,   k = 1 + (Cs1 + Cs2)/Cf = 25/13 = 1.923,   Vr = avdd/2

Each stage samples the other's residue on one clock phase, decides its sign with a StrongARM
comparator and amplifies on the other phase, so every clock delivers two raw bits. Because k is just
under 2, the residue stays inside +-Vr, and a small difference between two states grows by k^2 every
cycle. A wake-up sequencer releases power-down, holds both stages for 6 cycles, seeds the loop,
discards 8 cycles and then raises valid. It re-seeds after 12 equal decisions in a row, which only an
escaped loop gives.

The IP delivers raw bits. An XOR decimator and a running health monitor are later work and are not
part of this block, so the bits must be conditioned before use as keys.

Block diagram
-------------

.. code-block:: text

            +---------------- stage A ----------------+
   B out -->| MDAC (Cf 13, Cs1 6, Cs2 6, seed 1 unit)  |--> A out
            | two-stage Miller OTA, SC CMFB            |
            | StrongARM comparator -> dec_a            |
            +------------------------------------------+
            +---------------- stage B ----------------+
   A out -->| same drawn stage, other phase            |--> B out (back to A)
            | StrongARM comparator -> dec_b            |
            +------------------------------------------+
   bias:      ibias 1 uA -> vbp, vbn, vcm_in, vcm_out, gated by pd
   phasegen:  clk, pd, hold, hold_b, seed -> non-overlapping phases
   sequencer: en, dec_a, dec_b -> pd, hold, hold_b, seed, valid, bits[1:0]

Ports
-----

============  =========  ======  ===================================================
port          direction  domain  description
============  =========  ======  ===================================================
clk           in         dvdd    1 MHz clock, duty 45 to 55 %
rst_n         in         dvdd    asynchronous reset, active low
en            in         dvdd    1 runs the source, 0 powers it down at once
ibias         in         avdd    1 uA bias current, sunk by the IP
bits[1:0]     out        dvdd    bit 0 from stage A, bit 1 from stage B, one pair a clock
valid         out        dvdd    bits are valid
avdd, avss    supply             analog, 1.08 to 1.32 V
dvdd, dvss    supply             sequencer, equal to avdd within 50 mV
============  =========  ======  ===================================================

Operating conditions
--------------------

===============================  ======================  =========================================
condition                        range                   note
===============================  ======================  =========================================
avdd                             1.08 to 1.32 V          Vr = avdd/2 tracks the supply
dvdd                             avdd +- 50 mV           no level shifter
temperature                      -40 to 85 C
clk                              1 MHz, 45 to 55 % duty  the amplify phase is at least 450 ns
ibias                            1 uA                    sunk by the IP, not sunk in power-down
===============================  ======================  =========================================

The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff,
1.32 V, 85 C, bcs passives).

Electrical characteristics
--------------------------

Every figure below except the wake-up rows (note 1) comes from one whole ``.ci/run`` of commit
98111d3 on a clean clone (2026-12-24). Both stage positions of every transistor bench simulate the
extracted layout of the drawn stage (Magic, capacitance only). The bias cell, the phase generator and
the kit buffers around the sequencer run from their schematics, and the stability bench takes the
OTA from its schematic. Figures marked model come from the real-number model fitted at that corner
to the extracted stage.

.. list-table::
   :header-rows: 1
   :widths: 26 14 11 11 11 27

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Bench and view
   * - Bit rate, loop, 128 cycles (function_typical)
     - >= 2.0 Mbit/s
     - 2.0000
     -
     -
     - loop, whole circuit
   * - Analog supply current (supply_current)
     - <= 30 uA
     - 27.96
     -
     -
     - loop, avdd pin and ibias
   * - Bit rate after wake-up (function)
     - >= 2.0 Mbit/s
     - 2.0
     - 2.0
     - 2.0
     - wakeup, whole circuit (1)
   * - First valid bit after enable (wakeup)
     - <= 20 us
     - 17.15
     - 17.15
     - 17.15
     - wakeup, whole circuit (1, 2)
   * - Stage B residue in the seed cycle (seed_hold_b)
     - <= 50 mV
     - 0.00
     - 0.00
     - 0.00
     - wakeup, whole circuit (1)
   * - Cycles until runs 1 mV apart differ (divergence)
     - <= 16
     - 5
     - 5
     - 5
     - divergence, whole circuit
   * - Settle error, 500 ns amplify phase (settle)
     - <= 2 mV
     - 0.42
     - 0.50
     - 0.47
     - settle, extracted stage
   * - Residue slope (slope)
     - 1.90 to 1.98
     - 1.9173
     - 1.9180
     - 1.9145
     - stage, extracted stage
   * - Residue slope, 24 samples (slope_mismatch)
     - 1.90 to 1.98
     - 1.9163 to 1.9188 in 20 (3)
     -
     -
     - stage, extracted stage
   * - Swing margin (swing)
     - >= 100 mV
     - 204.0
     - 28.2 (4)
     - 340.6
     - stage, extracted stage
   * - Swing margin, 24 samples (swing_mismatch)
     - >= 100 mV
     - 189.5 to 283.9 in 20 (3)
     -
     -
     - stage, extracted stage
   * - DM phase margin (stability_dm)
     - >= 60 deg
     - 78.9
     - 87.0
     - 73.6
     - stability, OTA schematic
   * - CM phase margin (stability_cm)
     - >= 45 deg
     - 57.4
     - 58.7
     - 56.7
     - stability, OTA schematic
   * - Power-down current (powerdown_current)
     - <= 200 nA
     - 10.9
     - 6.3
     - 142.2
     - powerdown, whole circuit
   * - Model against stage, worst of 21 (model_agreement)
     - <= 3 mV
     - 0.070
     - 0.663
     - 0.127
     - model, extracted stage and model
   * - Raw bias, 2^20 bits (raw_bias, stretch)
     - <= 1 %
     - 0.023
     - 0.142
     - 0.029
     - model
   * - Block entropy H_8/8 (block_entropy, stretch)
     - >= 0.93
     - 0.9619
     - 0.9624
     - 0.9612
     - model
   * - Sequencer bench failures (sequencer_bench)
     - 0
     - 0
     -
     -
     - sequencer, Icarus
   * - Outputs unknown after reset (sequencer_reset)
     - 0
     - 0
     -
     -
     - sequencer, Icarus
   * - Route violations (route_violations)
     - 0
     - 0
     -
     -
     - flow, OpenROAD
   * - Setup slack, slow and fast, 5 % derate (setup_slack)
     - >= 0 ns
     - 99.001
     -
     -
     - flow, OpenSTA
   * - Hold slack, slow and fast, 5 % derate (hold_slack)
     - >= 0 ns
     - 0.206
     -
     -
     - flow, OpenSTA

(1) The wake-up runs of that CI run hit their time-out. These figures come from ``signoff sim`` of
the wake-up bench at each corner on the same circuits, not from a whole CI run. (2) The first valid
bit is the first after which every bit counts and stage A's common mode lies within 10 mV of its
final band.
(3) ngspice stopped with "timestep too small" in samples 4, 6, 11 and 22, so the row gives no
verdict. The range covers the 20 samples that finished. (4) Unmet: at slow the OTA's output branches
cannot follow its tail in a large step (``doc/failures.rst``).

Wake-up and power-down
----------------------

en is synchronised by two flip-flops. The edge after the synchroniser releases pd, and hold keeps
both stages in their sample configuration for 6 cycles while the bias, the phases and the common-mode
feedback settle. In the seed cycle stage A's DAC takes d = +1 and its seed unit moves, so A's first
residue is about -0.62 Vr whatever state the loop was in. Stage B stays in its sample configuration
for that cycle (hold_b). Eight cycles are then discarded, and valid rises with the first counted pair
18 cycles after en.

When en falls, valid drops and pd rises without waiting for a clock edge, because en clears the
synchroniser asynchronously. en must fall before clk stops, so that the loop is powered down rather
than left holding a residue that leakage walks past Vr. A new enable repeats the whole sequence.

In power-down the phases are held low, every switch is open, the mirror gates sit at their rails and
ibias is no longer sunk.

=============================================  ===========================================
event                                          clock edges after en (1 MHz)
=============================================  ===========================================
pd released                                    3 (two synchroniser flip-flops, then the state)
hold, both stages in sample configuration      6 cycles
seed (stage A seeded, stage B held by hold_b)  1 cycle
discard                                        8 cycles
first valid pair captured                      18
=============================================  ===========================================

.. figure:: wakeup.png

   Residues of both stages, valid and seed in the wake-up bench at typical: enable from a cold
   supply at 2.1 us, power-down at 36.1 us, enable again at 46.1 us. Extracted stage, from
   ``signoff sim`` of the wake-up bench (``make plots``) on the circuits of commit 98111d3.

Bit statistics
--------------

Transistor transients are noiseless, so the bit statistics come from the real-number SystemVerilog
model of the loop (``model/map_model.sv``), run under Verilator with the sequencer for 2^20 bits at
each corner. The model takes its slope, intercepts, comparator threshold and swing limits from its
own simulation of the extracted stage at the same corner, and its noise from ``.noise``. The noise is
an estimate: ngspice has no periodic noise analysis, so the sampled kT/C of the MDAC and the OTA's
integrated noise over its closed-loop bandwidth are added in rms. The statistics therefore show what
the fitted map and that estimated noise give, not a measurement of silicon.

================================================  ===========  ===========  ===========
figure (model, 2^20 bits, noise an estimate)      typical      slow         fast
================================================  ===========  ===========  ===========
raw bias, % (stretch row: at most 1)              0.023        0.142        0.029
block entropy H_8/8 (stretch row: at least 0.93)  0.9619       0.9624       0.9612
noise estimate, uV rms                            386.8        320.3        475.3
re-seeds                                          0            0            0
================================================  ===========  ===========  ===========

The bias is small although the comparator threshold is 1.25 to 2.75 mV, because the residue offset
moves the map's fixed points the same way, and what counts is t + offset/(k-1), within 0.5 mV of zero
at every corner. The block entropy per bit falls towards the map's entropy rate log2(k) = 0.94 as the
block grows. Both model stages share one fitted stage, so the spread of threshold and offset under
mismatch is not in these figures.

.. figure:: transfer.png

   Residue after one amplify phase of the extracted stage and of the fitted model on the 21 compared
   inputs at typical, and their difference (worst 0.070 mV). From the model bench in the CI run of
   commit 98111d3 (``make plots`` draws the same from a run of its own).

The measurement (``scripts/bitstats.py``) reports the bias, the autocorrelation at lags 1 to 8 and
the block entropy H_n/n for n up to 8. ``make bits CORNER=typical`` writes the model's bits as a raw
binary file, packed MSB first, which standard statistical test suites read.

Layout
------

One stage is drawn by ``scripts/layout/stage.py`` and both stage positions of every bench simulate
its extraction (Magic, capacitance only). The 52 MDAC units form four rows in common centroid between
rows of dummies, the OTA pair and its loads are interdigitated, and the comparator is mirrored about
the middle of its input pair.

.. figure:: stage_layout.png

   Drawn stage, 78.9 um x 236.5 um, rendered by ``make doc/stage_layout.png`` from the committed
   script.

Open items
----------

The following items are open and stand in ``signoff/pending``, which CI prints:

- Stage slope and swing margin under mismatch: ngspice stops with "timestep too small" in 4 of the 24
  mismatch samples at typical (samples 4, 6, 11 and 22), so neither row gives a verdict. The stops are
  a Newton attempt in the phase generator that overflows the PSP103 model (``convergence``).
- Swing margin at slow: 28.2 mV against 100 mV. Three attempts on the OTA's output stage are recorded
  in ``doc/failures.rst``, and none is in this design yet.
- The Cf unit fault gives no figure at two corners, because its runs stop in the simulator.
- The wiring of the drawn stage still follows a channel-and-trunk scheme taken from the netlist, and
  the comparator's threshold moves by about 8 mV for 1 fF of imbalance on a latch node.
- A planted fault that breaks the map and must fail the function rows is not built.
- At the crossings of the ranges the swing margin misses with slow transistors at 85 C (71.5 mV) and
  with bcs passives at -40 C (76.4 mV), and the phase generator's non-overlap spans 4.6 to 16.1 ns
  against the plan's 5 to 15 ns.
- The escape share over 24 mismatch samples at slow gives no three-sigma figure, because 4 samples
  stop.
- CI takes longer than its aim of 30 minutes on 8 cores.
