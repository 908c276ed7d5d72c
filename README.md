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

Both stage positions of every transistor bench run the extracted layout of the drawn stage (Magic,
capacitance only); the bias cell, the phase generator and the sequencer's kit buffers run from their
schematics, and the stability bench takes the OTA from its schematic. The figures below come from
one whole `.ci/run` on a clean clone of commit 98111d3, made on 2026-12-24, unless a note says
otherwise. The rows marked model come from the real-number model fitted at that corner to the
extracted stage; the logic rows come from Icarus and the flow.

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
| wake-up bit rate, Mbit/s (3) | at least 2.0 | 2.0 | 2.0 | 2.0 |
| wake-up first valid bit, us (2, 3) | at most 20 | 17.15 | 17.15 | 17.15 |
| stage B held in the seed cycle, mV (3) | at most 50 | 0.00 | 0.00 | 0.00 |
| loop bit rate, Mbit/s | at least 2.0 | 2.0000 | | |
| loop supply current, uA | at most 30 | 27.96 | | |
| power-down current, nA | at most 200 | 10.9 | 6.3 | 142.2 |
| model against the extracted stage, worst of 21 residues, mV | at most 3 | 0.070 | 0.663 | 0.127 |
| model raw bias, 2^20 bits, % (stretch) | at most 1 | 0.023 | 0.142 | 0.029 |
| model block entropy H_8/8, 2^20 bits (stretch) | at least 0.93 | 0.9619 | 0.9624 | 0.9612 |
| sequencer bench failures | 0 | 0 | | |
| sequencer outputs unknown after reset | 0 | 0 | | |
| sequencer route violations | 0 | 0 | | |
| sequencer setup slack, slow and fast, ns | at least 0 | 99.001 | | |
| sequencer hold slack, slow and fast, ns | at least 0 | 0.206 | | |

(1) ngspice stopped with "timestep too small" in mismatch samples 4, 6, 11 and 22 of the stage bench.
(2) The settle bench compares from the second cycle after the operating point; the first still
carries the CMFB start-up (doc/failures.rst). The wake-up bench takes the first valid bit where every
bit counts and stage A's common mode, read with its outputs shorted, lies within 10 mV of the band of
its last eight readings (doc/failures.rst).
(3) In the CI run of 98111d3 the three wake-up runs hit their 20-minute time-out and gave no figure
(doc/failures.rst). Their time-out is now 45 minutes. These figures come from `signoff sim` of the
wake-up bench at the three corners on the same circuits, with seven other runs sharing the machine
as at the start of CI; each run took 19 to 20 minutes. A second `.ci/run` on a clean clone of
commit 10f0cea, which was started late in the session and not left to finish, gave the same three
figures at every corner from wake-up runs of 20 minutes each, inside the new time-out.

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

CI took 95.5 minutes on 8 cores in the run of commit 98111d3 (564 CPU minutes of user time), against
the specification's aim of 30 minutes and 150 CPU minutes, so CI time stays listed as pending
(`ci_time`). The whole-circuit runs start first, together with the drawn stage's configuration, so
eleven single-thread runs share the eight cores at the start and each takes about twice its time on
an idle machine. Times a run in that CI run: the loop 40 minutes, settle 16 to 20, divergence 11 to
12, the stage bench 9 to 11 (27 runs and 3 more for the Cf fault, 3 more in the stage
configuration), the model bench 12 (3 runs and 3 more for the OTA fault, 12 to 14 CPU minutes each),
power-down about 1, stability, the sequencer bench and the flow under 1 minute each (the flow uses
two cores). The wake-up runs were stopped by their time-out at 20 minutes; under the same load they took 19 to
20 minutes in a later run. The faults start once every row has run and take the last 28 minutes, the OTA fault's
model runs the longest of them. Cheaper integration settings for the stage bench were tried and moved
its swing figure (doc/failures.rst). `signoff run signoff/stage.toml` ran beside it and ended SIGNOFF
PASS. The configuration fraying_map ended SIGNOFF FAIL in that run, only because of the wake-up
time-outs: every other failing item was on the pending list.

### Review and crossing runs

These runs are outside CI and were made with `signoff sim` on the extracted stage, from the
sources of commit 89fcf81. The circuits and benches are the same here; the sequencer has changed
since only in its escape count (doc/failures.rst), and the escape runs were not repeated with it.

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

## Model and bit statistics

Transistor transients are noiseless, so the bit statistics come from a real-number SystemVerilog
model of the loop, `model/map_model.sv`. Each stage samples the other's residue with a Gaussian noise
term, decides against its own threshold and amplifies as

    y = clip(k*x - d*step + offset),   d = +1 if x > threshold, else -1

with the clip at the OTA's swing limits. The seed cycle forces d = +1 and adds the seed unit's step,
2*avdd/13. The model runs the same clocking as the circuit (A amplifies while clk is low, B while it
is high) and takes the sequencer's pd, hold, hold_b and seed, so the sequencer can run around it.

The `model` bench (`benches/model/model.tcl`) fits the model at each corner from its own simulation
of the extracted stage. One transient runs a threshold search of 8 cycles, 12 fit inputs, 21 other
inputs across the interval and two inputs at 1.6 Vr whose outputs saturate. The slope and the two
intercepts come from a least-squares fit over the 12 fit inputs, the clip levels from the saturated
outputs. `map_stage` itself, run in Icarus with the fitted parameters, then gives the residue for the
21 other inputs, and `residue_error_mv` is the worst difference from the transistors. The same
parameters go to Verilator, where the model runs under the sequencer until 2^20 valid bits are
collected, and `scripts/bitstats.py` measures them.

The noise is an estimate, because ngspice has no periodic noise analysis. It is the sampled kT/C
charge on each summing node (the MDAC units, the extracted wiring and the OTA input), referred to the
input, added in rms to the OTA's output noise in its amplify network from `.noise` between 1 kHz and
1 GHz. Slower noise only moves the offset over thousands of cycles. Every bit figure below rests on
this estimate.

The transient carries a time-step limit in the phase generator's switching windows: a PWL source on
a node of its own, loaded by 1 GOhm, with a point every 0.5 ns up to 22 ns after each clock edge and
every 1 ns from 55 to 80 ns. It is a simulator control outside the IP, and the phase generator stays
transistors.

Fitted parameters and figures from the model bench in the CI run of 98111d3 (extracted stage, model):

| figure | typical | slow | fast |
|---|---|---|---|
| slope k | 1.91735 | 1.91853 | 1.91451 |
| DAC step (k-1)*Vr, mV | 564.2 | 507.2 | 621.0 |
| residue offset, mV | 1.950 | 1.577 | 2.393 |
| comparator threshold, mV | -2.25 | -1.25 | -2.75 |
| clip levels, mV | +1025.4 / -1178.2 | +997.7 / -1047.8 | +1149.8 / -1285.6 |
| noise estimate, uV rms (kT/C, OTA) | 386.8 (223.1, 315.9) | 320.3 (185.1, 261.4) | 475.3 (261.2, 397.1) |
| residue error, worst of 21, mV (limit 3) | 0.070 | 0.663 | 0.127 |
| raw bias, % (stretch, at most 1) | 0.023 | 0.142 | 0.029 |
| H_8/8, bit/bit (stretch, at least 0.93) | 0.9619 | 0.9624 | 0.9612 |
| re-seeds in 2^20 bits | 0 | 0 | 0 |
| CPU seconds, stage transient | 715 | 740 | 729 |

Both stretch rows are met at every corner. The bias stays small although the threshold is 1.25 to
2.75 mV, because the residue offset shifts the map's fixed points the same way: what counts is
t + offset/(k-1), which lies within 0.5 mV of zero at every corner. H_n/n falls towards the map's
entropy rate log2(k) = 0.94 bit per bit as n grows, so H_8/8 lies just above it. Both stages of the model share the fitted stage, so the spread of the
threshold and offset under mismatch (D3 and D6 of the design review) is not in these figures.

The planted fault `ota_output_current` draws the OTA's output current sources at a third of their
width. The stage then slews too slowly near the ends of the interval, and the residue error reads
81.3, 76.6 and 26.7 mV at typical, slow and fast in the same CI run, so the fault is caught at every
corner.

`make bits CORNER=slow` writes the 2^20 bits of one corner to `build/bits/slow.bin`, packed MSB
first, the raw binary form that standard statistical test suites read.

### Measurement

`scripts/bitstats.py` reads raw bits and prints each figure as `name = number`:

    python3 scripts/bitstats.py [--packed] [--bits N] FILE

Without `--packed` a file holds one ASCII '0' or '1' a bit (newlines, carriage returns and spaces are
ignored); with it, eight bits a byte, MSB first. `--bits N` takes the first N bits. It prints the
bias |P(1) - 0.5| in percent, the autocorrelation at lags 1 to 8 with the worst of them and its lag,
and the block entropy H_n/n for n = 1 to 8 over overlapping blocks. The autocorrelation at lag k is

    r(k) = [sum over the N-k pairs of (x_i - m)(x_{i+k} - m) / (N-k)] / [sum of (x_i - m)^2 / N]

with m the mean of all N bits. A constant sequence prints no autocorrelation and a note. A missing,
empty or garbled file, or one of fewer than 16 bits, ends with a message and exit status 1. The
tests (`tests/test_bitstats.py`) feed it cases with known answers from `tests/cases/`: an alternating
sequence, a constant one, the repeated pattern 0011, which catches a lag off by one, and one period
of a 10-bit maximal-length LFSR.

## Sequencer

The sequencer (`rtl/sequencer.sv`) is checked in Icarus by a self-checking testbench around the model,
`benches/sequencer/sequencer_tb.sv`. It compares the outputs after every clock edge with a reference
sequence and covers the wake-up (pd released 3 edges after en, 6 hold cycles, hold_b half a cycle
ahead of the seed, 8 discarded cycles, the first valid pair 18 edges after en), the bit pairs while
valid, en toggled mid-run, en falling with clk stopped right after it, an escaped loop forced in the
model in the run and in the discard (valid must stay or go low, the loop is seeded again and valid
returns), and reset in every state. A check count below its expected number is a failure. The reset
test `benches/sequencer/reset_tb.sv` powers up 36 ways (en and the decisions at 0, 1 or X, the clock
running, stopped or unknown) and counts every output bit that is X or Z after reset.

The flow (`flow/run.tcl`) takes the sequencer through the kit's stock OpenROAD flow with the slow and
fast libraries, then times the routed netlist with its extracted parasitics in OpenSTA, one library
at a time, with 5 % early and late derates and the clear arcs of the en synchroniser. It counts the
detailed router's violations from its report and checks them against the route log.

Figures from the CI run of 98111d3: the sequencer bench reports 0 failures and the reset test 0
unknown outputs; with the planted fault `discard_short` (7 discarded cycles instead of 8) the bench
reports 74 failures.
The flow routes the sequencer with 0 violations, and the worst slack is 99.001 ns in setup and
0.206 ns in hold over both corners (slow: 1.08 V, 125 C; fast: 1.32 V, -40 C). The flow took about
1 minute on 2 cores.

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

`make bits CORNER=typical` writes the model's raw bits at one corner, and `make plots` runs the model
and wake-up benches at typical and draws the datasheet's plots with gnuplot (Debian's gnuplot-nox),
which CI does not need.

The project needs `signoff`, the sign-off command installed on the machine. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, `signoff/pending`, which `make test` prints.

## Layout of the repository

| folder | contents |
|---|---|
| xschem | the five leaf cells (ota, mdac, comparator, bias, phasegen) |
| spice | the hand-written levels above them (stage, core) |
| rtl | the sequencer |
| model | the real-number model of the loop and its Icarus and Verilator harnesses |
| benches | the ngspice testbenches, their Tcl post-processing, the threshold search, the model bench (benches/model), the sequencer testbenches (benches/sequencer), cell characterisation decks, and the review and crossing runs |
| flow | the OpenROAD flow of the sequencer and its timing |
| scripts | Tcl procedures shared by the post-processing, the bit measurement (bitstats.py), the datasheet plots, and the layout script of the stage (scripts/layout) |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | unit tests, planted faults and test inputs |
| doc | datasheet, design review table and design failures |
