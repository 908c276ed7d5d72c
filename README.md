# fraying-map

fraying-map is a true random bit source for a smart-card or security microcontroller on IHP SG13G2.
Two fully differential 1-bit switched-capacitor stages, A and B, are closed into a loop and run the
Bernoulli-shift map

    x -> k*x - sgn(x)*(k-1)*Vr,   k = 1 + (Cs1 + Cs2)/Cf = 25/13 = 1.923,   Vr = avdd/2

Stage A samples B's residue while clk is high and amplifies while it is low; B does the opposite. Each
stage's comparator decides on the residue it samples, so every clock gives two bits, 2 Mbit/s from a
1 MHz clock. Because k is just under 2, the residue stays inside +-Vr, and a 1 mV difference grows by
k^2 every cycle. A SystemVerilog sequencer releases power-down, holds both stages in their sample
configuration for 6 cycles, seeds the loop with a nonzero residue, discards 8 cycles and raises valid.
It re-seeds after 12 equal decisions in a row, which only an escaped loop gives.

```
            +---------------------- stage A ----------------------+
  B out --->| mdac (Cf 13, Cs1 6, Cs2 6, seed 1) -> ota -> A out  |---+
            | comparator -> dec_a                                  |   |
            +------------------------------------------------------+   |
  +--------------------------------------------------------------------+
  |         +---------------------- stage B ----------------------+
  +-------->| mdac -> ota -> B out  (back to stage A)              |
            | comparator -> dec_b                                  |
            +------------------------------------------------------+
  bias: ibias 1 uA -> vbp, vbn, vcm_in, vcm_out     phasegen: clk, pd, hold, seed -> phases
  sequencer (rtl/sequencer.sv): en, dec_a, dec_b -> pd, hold, hold_b, seed, valid, bits[1:0]
```

## Results

Both stage positions of every bench run the extracted layout of the drawn stage (Magic, capacitance
only); the bias cell, the phase generator and the sequencer's kit buffers run from their schematics.
The figures below come from one whole `.ci/run` on a clean clone of commit 94a5da6 (the same
circuits, benches and layout as commit 7935f26, which gave the same figures), made on 2026-12-23,
unless a note says otherwise. No figure comes from a model.

| row | limit | typical | slow | fast |
|---|---|---|---|---|
| stage slope | 1.90 to 1.98 | 1.9173 | 1.9180 | 1.9145 |
| stage slope, 24 samples at typical | 1.90 to 1.98 | 1.9163 to 1.9188 in 20 samples (1) | | |
| swing margin, mV | at least 100 | 204.0 | 28.2 (unmet) | 340.6 |
| swing margin, 24 samples at typical, mV | at least 100 | 189.5 to 283.9 in 20 samples (1) | | |
| settle error, mV | at most 2 | 0.42 (2) | 0.50 (2) | 0.47 (2) |
| divergence, cycles | at most 16 | 5 | 5 | 5 |
| DM phase margin, deg | at least 60 | 78.9 | 87.0 | 73.6 |
| CM phase margin, deg | at least 45 | 57.4 | 58.7 | 56.7 |
| wake-up bit rate, Mbit/s | at least 2.0 | 2.0 | 2.0 | 2.0 |
| wake-up first valid bit, us | at most 20 | 17.15 (2) | 17.15 (2) | 17.15 (2) |
| stage B held in the seed cycle, mV | at most 50 | 0.00 | 0.00 | 0.00 |
| loop bit rate, Mbit/s | at least 2.0 | 2.0000 | | |
| loop supply current, uA | at most 30 | 27.96 | | |
| power-down current, nA | at most 200 | 10.9 | 6.3 | 142.2 |

(1) ngspice stopped with "timestep too small" in mismatch samples 4, 6, 11 and 22 of the stage bench.
(2) The settle bench compares from the second cycle after the operating point; the first still
carries the CMFB start-up (doc/failures.rst). The wake-up bench takes the first valid bit where every
bit counts and stage A's common mode, read with its outputs shorted, lies within 10 mV of the band of
its last eight readings (doc/failures.rst).

The stops are a Newton attempt 3 to 15 ns after a clock edge in the phase generator that overflows
the PSP103 model to NaN, which ngspice then carries into every retry (doc/failures.rst). They move
with any change of rounding, so the same bench may run at one corner and stop at another.

The divergence bench seeds both loops alike and sets the second loop's seeded residue 1 mV higher;
their residues lie 10 mV apart in cycle 3 and their bits differ in cycle 5 at every corner. Over the
20 mismatch samples that finished, the residue offset lies between -2.0 and +8.3 mV, the comparator
threshold between -5.75 and +1.75 mV, and the escape share at typical is at most 0.35. The
extracted stage alone (signoff/stage.toml, the same stage bench) gives the same slopes.

In the loop bench at typical the core wakes up, is seeded and runs the map for 128 cycles after the
first valid pair: all 256 bits count and avdd with ibias draws 27.96 uA. `make loop` prints those bits.

CI took 77 minutes (77.1) on 8 cores in the run of commit 94a5da6 (422 CPU minutes of user time), and
60 minutes in the earlier run of commit 7935f26, against the specification's aim of 30. Each bench runs on one thread: the stage
bench took 7 to 10 minutes a run, settle 10, divergence 5, wake-up 9 to 10, the loop 22, power-down
about 1 and stability under 1 minute. The stage bench runs 27 times and 3 more for the Cf fault, and the
configuration of the drawn stage 3 more. The loop bench is the last of the long runs to start, so it
alone sets the last 22 minutes. Cheaper integration settings for the stage bench were tried and moved
its swing figure (doc/failures.rst), so CI time stays listed as pending (`ci_time`).
`signoff run signoff/stage.toml` ran beside it and ended SIGNOFF PASS.

### Review and crossing runs

These runs are outside CI and were made with `signoff sim` on the extracted stage, from the
sources of this commit.

`make review`:

| run | corner | result |
|---|---|---|
| escape share, 24 mismatch samples | slow | 0.005 to 0.384 in 20 samples; samples 2, 10, 13 and 20 stop in the simulator, so the row (three sigma at most 0.5) gives no figure |
| escape bench (kick past Vr at 26.3 us) | typical | valid drops at edge 32, bits count again 15.95 us after the kick, 2.0 Mbit/s |
| escape bench | slow | valid drops at edge 32, bits count again 15.95 us after the kick, 2.0 Mbit/s |
| wake-up after 1 ms of power-down | fast | first valid bit 17.15 us, 2.0 Mbit/s |

`make crossings` (fast and hot at 1.08 V is `fast_hot_low`; ss transistors with bcs passives is
`ss_bcs`, ff with wcs `ff_wcs`; `slow_hot` and `fast_cold` are the slow and fast transistor corners at
the other temperature end):

| bench | fast_hot_low | ss_bcs | ff_wcs | slow_hot | fast_cold |
|---|---|---|---|---|---|
| stage slope | 1.9133 | 1.9176 | 1.9152 | 1.9146 | 1.9184 |
| stage swing margin, mV | 235.6 | 76.4 (unmet) | 334.7 | 71.5 (unmet) | 314.7 |
| power-down current, nA | 128.0 | 6.3 | 142.9 | 10.5 | 16.0 |
| settle error, mV | 0.45 | 0.59 | 0.25 | 1.45 | 0.20 |
| DM / CM phase margin, deg | at least 73.7 / 50.1 over all five | | | | |
| phase non-overlap, ns | 4.6 to 16.1 over all five (plan: 5 to 15) | | | | |

Stability holds at every crossing. The swing margin misses wherever the transistors are slow, as it
does at the slow corner, and the phase generator's non-overlap leaves the plan's range at fast and
cold (4.6 ns) and at slow and hot (16.1 ns); its early phases lead by 2.1 to 5.8 ns and the race-free
hold_b window is 502 to 505 ns. Settling stays within the 2 mV limit everywhere, with its least
margin at slow and hot (1.45 mV).

### Output stage and written wiring, not landed

The swing at slow is lost in the OTA's output stage: its 3 uA output branches cannot follow the
4 uA tail in a large step, so the residue overshoots by up to 117 mV, and the extracted CMFB wiring
adds a common-mode error of about 70 mV. A 3 uA tail with 3.5 uA output branches, at the same supply
current, gave a margin of 126.2 mV at slow on the extracted stage with the present wiring (signoff sim
run sz_slow), and a layout script
with the wiring written out per channel was drawn, DRC clean and LVS matched. With both, one run of
every bench at the three corners on the extracted stage (runs v_all and v_loop) stopped in the simulator at slow and in the
loop bench, and the wake-up at fast gave its first valid bit at 24 us. Neither change is in this
landing. doc/failures.rst records the three attempts on the swing and the runs.

## Drawn stage

One stage is drawn by `scripts/layout/stage.py` (`make layout`, which writes build/gds/stage.gds), and
both stage positions of every bench simulate its extraction. The script reads the sizes and
connections from the leaf netlists and spice/stage.spice, places the kit's PCells one at a time and
draws the wires. `make doc/stage_layout.png` renders doc/stage_layout.png.

![stage layout](doc/stage_layout.png)

The transistors sit in rows of one kind, each with its well tap below it. Every terminal drops on
Metal2 to its net's own Metal3 track in the channel under its row, and nets that reach several
channels are joined by Metal4 trunks placed near their terminals. The summing nodes, outputs,
inputs and the comparator's latch nodes keep two empty tracks on each side, and the summing nodes
have their own trunks at the left edge, away from the others. This channel scheme assigns the
tracks from the netlist, which is close to what a general router does; drawn wiring for the
comparator core and the pairs is still to do and is listed.

- The 52 MDAC units form four rows (p, n, p, n) of 13 between two rows of dummies, with a dummy
  at each end of every row (38 dummies, both plates on avss). The second row of each side is its
  first turned through 180 degrees, so Cf, Cs1 and Cs2 of each side share one centroid. The centre
  unit is a Cf in the first row of a side and the seed unit in the second.
- Top plates of a row are one TopMetal1 strip, and bottom plates are tied by Metal4 lines under
  the row, one per group.
- The OTA input pair (XM1, XM2) and its loads (XM3, XM4) are interdigitated ABBAABBA, one finger
  a unit.
- The comparator is placed as a mirror image about the middle of its input pair, so that each latch
  node has its twin on the other side. The input pair is interdigitated T A B | A B T, where T is
  half of the tail.

The LVS schematic, build/netlist/stage_lvs.spice, is the three leaf netlists and spice/stage.spice.
The estimated wire loads have left spice/stage.spice. The figures below are from `signoff extract`
of the committed script.

| figure | value |
|---|---|
| size | 78.9 um x 236.5 um (18644 um2) |
| DRC (kit deck, density and antenna rules not run) | no errors |
| LVS (Magic and netgen) | match |
| extracted capacitance of sump, sumn (estimate was 5 fF) | 53.2 fF, 54.2 fF, 16.2 fF of it between them |
| extracted capacitance of outp, outn (estimate was 15 fF) | 48.5 fF, 44.2 fF |
| extracted wiring capacitance, whole stage | 1.62 pF |

The comparator limits the drawn stage. Its latch nodes carry only a few femtofarads of their own,
and in the comparator's cell bench at typical an extra 1 fF on one latch node alone moves its
threshold by -7.8 mV. Over the wiring variants tried, the extracted threshold ranged from -24 mV to
+14 mV.

## Ports

| port | direction | domain | description |
|---|---|---|---|
| clk | in | dvdd | 1 MHz clock, duty 45 to 55 % |
| rst_n | in | dvdd | asynchronous reset, active low |
| en | in | dvdd | 1 runs the source, 0 powers it down at once, with or without a clock |
| ibias | in | avdd | 1 uA bias current, sunk by the IP |
| bits[1:0] | out | dvdd | bit 0 from stage A, bit 1 from stage B, one pair a clock |
| valid | out | dvdd | bits are valid |
| avdd, avss | supply | | analog, 1.08 to 1.32 V |
| dvdd, dvss | supply | | sequencer, equal to avdd within 50 mV |

## Use

Two commands do all the set-up and work on a fresh machine of the project's kind (the EDA tools and
the kit are part of that machine):

    make loop     # builds the netlists, the layout and the sequencer, runs the loop at typical, prints its figures
    make test     # unit tests of the bench scripts, then signoff on every configuration in signoff/

`make sim BENCH=stage CORNER=slow` runs one bench at one corner while designing. Two more targets
run what is too long for CI, once, with their results recorded under Results:

    make review      # escape share over 24 samples at slow, escape and re-seed, long power-down
    make crossings   # each block's shortest bench at the crossings of the ranges

The project needs `signoff`, the sign-off command installed on the machine. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, `signoff/pending`, which `make test` prints.

## Layout of the repository

| folder | contents |
|---|---|
| xschem | the five leaf cells (ota, mdac, comparator, bias, phasegen) |
| spice | the hand-written levels above them (stage, core) |
| rtl | the sequencer |
| benches | the ngspice testbenches, their Tcl post-processing, the threshold search, cell characterisation decks, and the review and crossing runs |
| scripts | Tcl procedures shared by the post-processing, and the layout script of the stage (scripts/layout) |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | unit tests, planted faults and test inputs |
| doc | design review table and design failures |
