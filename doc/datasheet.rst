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

Every figure below comes from one whole ``.ci/run`` of commit 78a8f43 on a clean clone
(2026-12-24), except the divergence at slow (3), which comes from the ``.ci/run`` of 285a1ae. Both stage positions of every transistor bench simulate the extracted layout of the
drawn stage (Magic, capacitance only). The bias cell, the phase generator and the kit buffers around
the sequencer run from their schematics, and the stability bench takes the OTA from its schematic.
Figures marked model come from the real-number model fitted at that corner to the extracted stage.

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
     - 27.796
     -
     -
     - loop, avdd pin and ibias
   * - Bit rate after wake-up (function)
     - >= 2.0 Mbit/s
     - 2.0
     - 2.0
     - 2.0
     - wakeup, whole circuit
   * - First valid bit after enable (wakeup)
     - <= 20 us
     - 17.15
     - 17.15
     - 17.15
     - wakeup, whole circuit (2)
   * - Stage B residue in the seed cycle (seed_hold_b)
     - <= 50 mV
     - 0.00
     - 0.00
     - 0.00
     - wakeup, whole circuit
   * - Cycles until runs 1 mV apart differ (divergence)
     - <= 16
     - 4
     - 4 (3)
     - 6
     - divergence, whole circuit
   * - Settle error, 500 ns amplify phase (settle)
     - <= 2 mV
     - 0.0205
     - 0.0047
     - 0.1641
     - settle, extracted stage
   * - Residue slope (slope)
     - 1.90 to 1.98
     - 1.9264
     - 1.9269
     - 1.9252
     - stage, extracted stage
   * - Residue slope, 24 samples (slope_mismatch)
     - 1.90 to 1.98
     - 1.9248 to 1.9281
     -
     -
     - stage, extracted stage
   * - Swing margin (swing)
     - >= 100 mV
     - 335.66
     - 305.75
     - 361.11
     - stage, extracted stage
   * - Swing margin, 24 samples (swing_mismatch)
     - >= 100 mV
     - 273.05 to 337.52
     -
     -
     - stage, extracted stage
   * - DM phase margin (stability_dm)
     - >= 60 deg
     - 83.5
     - 90.4
     - 78.7
     - stability, OTA schematic
   * - CM phase margin (stability_cm)
     - >= 45 deg
     - 61.6
     - 64.3
     - 59.2
     - stability, OTA schematic
   * - Power-down current (powerdown_current)
     - <= 200 nA
     - 10.9
     - 6.69
     - 138.0
     - powerdown, whole circuit
   * - Model against stage, worst of 21 (model_agreement)
     - <= 3 mV
     - 0.015
     - 0.043
     - 0.109
     - model, extracted stage and model
   * - Raw bias, 2^20 bits (raw_bias, stretch)
     - <= 1 %
     - 0.125
     - 0.121
     - 0.099
     - model
   * - Block entropy H_8/8 (block_entropy, stretch)
     - >= 0.93
     - 0.9650
     - 0.9655
     - 0.9643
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

(2) The first valid bit is the first after which every bit counts and
stage A's common mode lies within 10 mV of its final band. (3) The divergence bench at slow stopped
in the simulator in the CI run of 78a8f43; the figure is from the whole ``.ci/run`` of 285a1ae with
the mended bench (2026-12-25), which gives 4, 4 and 6 cycles at typical, slow and fast.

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
   the wake-up bench in the CI run of commit d190661 (``make plots`` draws the same from a run of its
   own).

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
raw bias, % (stretch row: at most 1)              0.125        0.121        0.099
block entropy H_8/8 (stretch row: at least 0.93)  0.9622       0.9624       0.9617
noise estimate, uV rms                            391.4        326.0        477.3
re-seeds                                          0            0            0
================================================  ===========  ===========  ===========

The bias stays below 1 % although the comparator threshold is 1.25 to 3.75 mV, because the residue
offset partly cancels it: what counts is t + offset/(k-1), which lies at +0.91, +1.47 and +0.95 mV at
typical, slow and fast. The block entropy per bit falls towards the map's entropy rate
log2(k) = 0.94 as the block grows. Both model stages share one fitted stage with the threshold of its
own comparator, so the load comparator's threshold and the spread of threshold and offset under
mismatch are not in these figures.

.. figure:: transfer.png

   Residue after one amplify phase of the extracted stage and of the fitted model on the 21 compared
   inputs at typical, and their difference (worst 0.091 mV). From the model bench in the CI run of
   commit d190661 (``make plots`` draws the same from a run of its own).

The measurement (``scripts/bitstats.py``) reports the bias, the autocorrelation at lags 1 to 8 and
the block entropy H_n/n for n up to 8. ``make bits CORNER=typical`` writes the model's bits as a raw
binary file, packed MSB first, which standard statistical test suites read.

Layout
------

One stage is drawn by ``scripts/layout/stage.py`` and both stage positions of every bench simulate
its extraction (Magic, capacitance only). The script draws the wires from a written plan of rows,
channel tracks and trunks. The stage is drawn as two mirror images about one vertical axis, and the
52 MDAC units form four rows in common centroid between rows of dummies.

.. figure:: stage_layout.png

   Drawn stage, 151.8 um x 158.9 um (the top cell's bounding box, as ``make layout`` prints it in
   the CI run of 285a1ae), rendered by ``make doc/stage_layout.png`` from the committed
   script.

Open items
----------

The following items are open and stand in ``signoff/pending``, which CI prints:

- The Cf unit fault breaks the slope row at every corner, but sign-off reads the row as an error
  rather than a failure, so the fault is not counted as caught.
- Swing margin at slow under mismatch: with the bias mirror built as stacks, 23 of 24 samples give
  131.5 to 304.7 mV on the former floorplan, and sample 6 stopped in the simulator. Not rerun on
  the mirrored stage.
- A planted fault that breaks the map and must fail the function rows is not built.
- ngspice stops some runs in a Newton overflow of the PSP103 model (``convergence``). A time-step
  limit in the benches lets the CI runs finish.
- The escape share over 24 samples at slow was not rerun on this design. At the crossings the
  load stage's threshold misses its 0.5 mV aim at fast and hot at 1.08 V (-0.572 mV), the phase
  non-overlap spans 4.65 to 16.11 ns against 5 to 15 ns, and the settle runs did not finish.
- The whole ``.ci/run`` of efb1b5e took 140.8 minutes and 945 CPU minutes on 8 cores (285a1ae:
  128.5 and 801), against an aim of 30 minutes and 150 CPU minutes and past CI's 120-minute limit.
