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
The figures below come from one whole `.ci/run` on a clean clone of commit 7935f26, made on
2026-12-23, unless a note says otherwise. No figure comes from a model.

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

CI took 60 minutes (59.7) on 8 cores in that run, of commit 7935f26 (324 CPU minutes), against the specification's aim of 30;
the review runs shared the machine for its first 10 minutes. Each bench runs on one thread: the stage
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
The estimated wire loads have left spice/stage.spice. The figures below are from `signoff extract`
of the committed script and from `signoff run signoff/stage.toml -j 2 --out
build/signoff/stage_drawn2` (DRC, LVS, the stage bench at each corner and the cf_line_short fault).

| figure | value |
|---|---|
| size | 86.2 um x 194.2 um (16740 um2) |
| DRC (kit deck, density and antenna rules not run) | no errors |
| LVS (Magic and netgen) | match |
| extracted capacitance of sump, sumn (estimate was 5 fF) | 55.0 fF, 51.5 fF, 16.3 fF of it between them |
| sump, sumn to avss | 12.2 fF, 10.3 fF |
| extracted capacitance of outp, outn (estimate was 15 fF) | 48.6 fF, 44.7 fF |
| comparator latch nodes o1, o2 | 22.2 fF each, 6.3 and 6.4 fF of it to avss, 3.3 fF between them |
| comparator nodes x1, x2 | 9.7 fF, 9.6 fF, 2.7 fF each to avss, 1.5 fF between them |
| extracted wiring capacitance, whole stage | 1.32 pF |

| stage bench on the extracted stage | typical | slow | fast |
|---|---|---|---|
| slope | 1.9189 | 1.9195 | 1.9165 |
| swing margin, mV | at least 284.3 (1) | 54.5 (unmet) | 242.7 |
| comparator threshold, mV | -2.75 | -1.25 | -3.75 |
| residue offset, mV | 3.23 | 2.45 | 4.04 |

(1) At typical the outputs stay on their line to the end of the sweep, so the bench gives a lower
bound. `signoff sim signoff/fraying_map.toml stage --samples 0` at each corner (runs drawn2_typical,
drawn2_slow and drawn2_fast under build/signoff) gives the same figures. The Results table above
predates this wiring and still shows the channel-and-trunk layout, whose swing margin at slow was
28.2 mV.

The comparator limits the drawn stage. Its latch nodes carry only a few femtofarads of their own, and in
the comparator's cell bench at typical an extra 1 fF on one latch node alone moves its threshold by
-7.8 mV. The latch nodes now carry the same capacitance within 0.1 fF, yet the threshold at typical
stays near -2.75 mV, so what sets it is still open.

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
