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
capacitance only). The last whole `.ci/run`, on a clean clone of commit d190661 with an empty HOME,
was green: 85 tests passed, fraying_map ended SIGNOFF OPEN and stage SIGNOFF PASS. It took 88 minutes
on 8 cores and 567 CPU minutes of user time (aim 30 minutes and 150 CPU minutes, pending `ci_time`).
The stage bench costs about 8 to 9 CPU minutes a run (33 runs), the loop about 40, settle about 24 at
slow, wake-up 10 to 20, the model bench 12 to 14 (6 runs), divergence about 5, the others under 2.

| row | limit | worst (corner) | range |
|---|---|---|---|
| stage slope | 1.90 to 1.98 | 1.9162 (fast) | 1.9162 to 1.9185 |
| stage slope, 24 samples at typical | 1.90 to 1.98 | 1.9161 | 1.9161 to 1.9195, all 24 finish |
| swing margin, mV | at least 100 | 112.7 (slow) | 112.7 to 288.86 |
| swing margin, 24 samples at typical, mV | at least 100 | 221.55 | 221.55 to 303.87 |
| settle error, mV | at most 2 | 0.0722 (fast) | 0.0195 to 0.0722 |
| divergence, cycles | at most 16 | 6 | 5 to 6 |
| DM / CM phase margin, deg | 60 / 45 | 78.7 / 59.2 (fast) | |
| wake-up first valid bit, us | at most 20 | 24.15 (fast, unmet) | 17.15 at typical and slow |
| wake-up bit rate, Mbit/s | at least 2.0 | 1.9412 (fast, unmet) | 2.0 at typical and slow |
| stage B held in the seed cycle, mV | at most 50 | 0 | |
| loop bit rate, Mbit/s / supply current, uA | 2.0 / 30 | 2.0 / 27.615 (typical) | |
| power-down current, nA | at most 200 | 137.1 (fast) | 6.64 to 137.1 |
| model against the extracted stage, mV | at most 3 | 0.16 (fast) | 0.037 to 0.16 |
| model raw bias, % (stretch) | at most 1 | 0.616 (slow) | 0.297 to 0.616 |
| model H_8/8 (stretch) | at least 0.93 | 0.9617 (fast) | |
| sequencer failures, unknown outputs, route violations | 0 | 0 | |
| setup / hold slack, ns | 0 | 99.001 / 0.206 | |

The wake-up at fast misses by one bit: stage B's comparator decided 1 on a residue of -2.05 mV, which
its -3.75 mV threshold makes correct, while the bit check asks for the residue's sign (doc/failures.rst).
The faults cf_unit_missing, ota_output_current and discard_short were caught, and cf_line_short fails
LVS. The rest of this file and the datasheet still quote the CI run of 98111d3 where they give
figures of the model and the sequencer.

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

The transistors sit in rows of one kind, each with its well tap on the side of its terminals.
Supply pads run into the tap on Metal1, and each tap reaches its rail, a 1 um Metal4 strap at the
left edge, through a Metal3 stub. The wires follow one layer plan: Metal2 vertical from every
terminal to its track, Metal3 horizontal tracks in the channels between rows, and Metal4 vertical
trunks between channels. The script lists the rows and channels from the bottom up, the tracks of
every channel in order and the position of every trunk, and stops if a terminal finds no track or a
net reaches two channels without a trunk.

- The comparator's NMOS row is flipped to face its PMOS row across one channel, and so is the
  MDAC's. The upper row's drops land on a Metal3 strip above the tracks and continue on Metal4, so
  they never meet the lower row's Metal2.
- In the comparator's channel the pairs of the latch (o1 and o2, x1 and x2, o1b and o2b, dp and dn)
  lie on neighbouring tracks with an avss shield on the outer side, and o1 and o2 are one track
  apart. inp and inn leave on trunks 1 um either side of the input pair's axis.
- The eight bottom-plate trunks of the array and the two summing-node trunks run at the left of
  the rows, 1.5 um apart as groups. The OTA's xp and xn trunks are 1 um apart, and outp and outn
  pass on each side of the gap between the two Miller capacitors.
- The 52 MDAC units form four rows (p, n, p, n) of 13 between two rows of dummies, with a dummy
  at each end of every row (38 dummies, both plates on avss). The second row of each side is its
  first turned through 180 degrees, so Cf, Cs1 and Cs2 of each side share one centroid. The centre
  unit is a Cf in the first row of a side and the seed unit in the second.
- Top plates of a row are one TopMetal1 strip, and bottom plates are tied by Metal4 lines under
  the row, one per group.
- The OTA input pair (XM1, XM2) and its loads (XM3, XM4) are interdigitated ABBAABBA, one finger
  a unit. The OTA's PMOS sit in three rows: the pair with its tail and the load reference, the
  output sources with the CMFB switches, and the output short.
- The CMFB's nets run mirrored about ctl (ap, rp, qp, ctl, qn, rn, an) in each of the OTA's
  channels, so both sense capacitors see the same neighbours (1.8 and 2.2 fF from ap and an to ctl).
- The comparator is placed as a mirror image about the middle of its input pair, so that each latch
  node has its twin on the other side. The input pair is interdigitated T A B | A B T, where T is
  half of the tail.

The LVS schematic, build/netlist/stage_lvs.spice, is the three leaf netlists and spice/stage.spice.
The estimated wire loads have left spice/stage.spice. The figures below are from
`signoff run signoff/stage.toml` in the CI run of d190661 (DRC, LVS, the extraction, the stage bench at
each corner and the cf_line_short fault). Capacitances are the extracted wiring alone.

| figure | value |
|---|---|
| size | 86.2 um x 194.2 um (16740 um2) |
| DRC (kit deck, density and antenna rules not run) | no errors |
| LVS (Magic and netgen) | match |
| sump, sumn (estimate was 5 fF) | 55.0 fF, 51.5 fF, 16.3 fF of it between them |
| sump, sumn to avss | 12.2 fF, 10.3 fF |
| outp, outn (estimate was 15 fF) | 49.6 fF, 45.7 fF |
| comparator latch nodes o1, o2 | 22.18 and 22.15 fF, 6.34 and 6.44 fF of it to avss, 3.33 fF between them |
| comparator nodes x1, x2 | 9.72 and 9.62 fF, 2.66 and 2.65 fF to avss, 1.45 fF between them |
| whole stage | 1.32 pF |

The comparator limits the drawn stage. Its latch nodes carry only a few femtofarads of their own, and
in the comparator's cell bench at typical an extra 1 fF on one latch node alone moves its threshold by
-7.8 mV. The latch nodes carry the same capacitance within 0.1 fF, and the extracted thresholds are
-2.75, -1.25 and -3.75 mV at typical, slow and fast. Matched capacitors on the integration nodes
brought the sensitivity below 1 mV/fF, but the wider pair that the timing at slow then needed cost
the swing at slow, so that comparator is not landed (doc/failures.rst).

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
