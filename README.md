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

The transistor rows simulate the extracted layout of the drawn stage in both stage positions (Magic,
capacitance only), with the bias cell, the phase generator and the kit buffers from their schematics
(signoff reports these rows as "met on the schematic" because those cells have no layout). The
stability bench takes the OTA from its schematic. Rows marked model come from the real-number model
fitted at that corner to the extracted stage, and the logic rows come from Icarus and the flow. Every
figure below is from one whole `.ci/run` on a clean clone of commit 78a8f43 with an empty HOME, made
on 2026-12-24, unless a note names another run.

| row | limit | source | typical | slow | fast |
|---|---|---|---|---|---|
| stage slope | 1.90 to 1.98 | extracted | 1.9264 | 1.9269 | 1.9252 |
| stage slope, 24 samples at typical | 1.90 to 1.98 | extracted | 1.9248 to 1.9281, all 24 finish | | |
| swing margin, mV | at least 100 | extracted | 335.66 | 305.75 | 361.11 |
| swing margin, 24 samples at typical, mV | at least 100 | extracted | 273.05 to 337.52 | | |
| settle error, mV | at most 2 | extracted | 0.0205 | 0.0047 | 0.1641 |
| divergence, cycles | at most 16 | extracted | 4 | 4 (CI run of 285a1ae, see below) | 6 |
| DM phase margin, deg | at least 60 | OTA schematic | 83.5 | 90.4 | 78.7 |
| CM phase margin, deg | at least 45 | OTA schematic | 61.6 | 64.3 | 59.2 |
| wake-up bit rate, Mbit/s | at least 2.0 | extracted | 2.0 | 2.0 | 2.0 |
| wake-up first valid bit, us | at most 20 | extracted | 17.15 | 17.15 | 17.15 |
| stage B held in the seed cycle, mV | at most 50 | extracted | 0.00 | 0.00 | 0.00 |
| loop bit rate, Mbit/s | at least 2.0 | extracted | 2.0000 | | |
| loop supply current, uA | at most 30 | extracted | 27.796 | | |
| power-down current, nA | at most 200 | extracted | 10.9 | 6.69 | 138.0 |
| comparator threshold, mV (project) | within 0.5 | extracted | -0.25 | -0.25 | +0.25 |
| load stage's comparator threshold, mV (project) | within 0.5 | extracted | +0.132 | -0.321 | -0.072 |
| residue offset, mV (project) | within 1 | extracted | -0.006 | -0.002 | +0.001 |
| model against the extracted stage, worst of 21 residues, mV | at most 3 | model | 0.015 | 0.043 | 0.109 |
| model raw bias, 2^20 bits, % (stretch) | at most 1 | model | 0.125 | 0.121 | 0.099 |
| model block entropy H_8/8, 2^20 bits (stretch) | at least 0.93 | model | 0.9650 | 0.9655 | 0.9643 |
| sequencer bench failures | 0 | logic | 0 | | |
| sequencer outputs unknown after reset | 0 | logic | 0 | | |
| sequencer route violations | 0 | flow | 0 | | |
| sequencer setup slack, slow and fast, ns | at least 0 | flow | 99.001 | | |
| sequencer hold slack, slow and fast, ns | at least 0 | flow | 0.206 | | |

Over the 24 mismatch samples at typical the comparator threshold lies between -5.25 and +3.75 mV, the
load stage's comparator between -6.66 and +7.11 mV, the residue offset between -8.34 and +7.11 mV,
and the escape share, which takes the worse comparator, between 0.063 and 0.644. With the halves
matched the nominal thresholds and offset sit within one search step of zero, so what is left is the
devices' own mismatch, which the escape share at slow under mismatch (pending `escape_share_slow`)
must still be shown against. The drawn stage's own configuration (signoff/stage.toml, the same stage
bench and the coupling bench) ended SIGNOFF PASS.

In the loop bench at typical the core wakes up, is seeded and runs the map for 128 cycles after the
first valid pair: all 256 bits count and avdd with ibias draws 27.796 uA. `make loop` prints those bits.

The divergence bench at slow stopped in the simulator in that run, at 92.8 ns in its supply ramp,
so signoff ended FAIL on it. The bench now ramps over 1 us and carries the step limit. In the whole
`.ci/run` of 285a1ae (clean clone, empty HOME, 2026-12-25) it gives 4, 4 and 6 cycles at typical,
slow and fast, as `signoff sim` of it did before (run div_a, sources of 2f57b6c); the 4 at slow above
is from that CI run, whose other figures equal those of 78a8f43 (doc/failures.rst).

Three of the four planted faults were caught in the same run. discard_short gives 74 sequencer
failures, cf_line_short fails LVS, and ota_output_current gives residue errors of 36.5 and 132.0 mV
at typical and slow (limit 3) but 0.98 mV at fast, where the stronger devices still slew in time.
cf_unit_missing breaks the slope at every corner (2.0029, 2.0036 and 2.0015 at typical, slow and
fast, the same in the CI run of 285a1ae), but its loop then escapes, the stage bench's post script ends without the load threshold and
the escape share, and signoff reads the slope row as an error rather than as a row gone from pass to
fail, so the fault is not counted as caught. It stands in signoff/pending until the post script lets
the rows judge a missing figure.

### CI time

The last whole `.ci/run` was made as CI makes it, on a fresh clone of efb1b5e with a copy of the
shared lock beside it and an empty HOME (2026-12-25, 8 cores, no other work of the session
running). It took **140.8 minutes and 945 CPU minutes** of user time. The run before it, of 285a1ae
on a clean clone with no lock beside it, took **128.5 minutes and 801 CPU minutes**. Both are past
CI's 120-minute limit, so a run on this machine does not land, and far from the specification's aim
of 30 minutes and 150 CPU minutes; `ci_time` stays pending. On a 2-core machine the same work needs
at least 945 / 2 = about 470 minutes (an estimate from the CPU minutes, not a run). The run of
78a8f43 in an earlier session took 89.8 minutes and 533 CPU minutes, with the same figures.

A run's CPU time here depends on how many runs share the machine. The stage bench took 27.5 CPU
minutes of analysis on average in the drawn stage's configuration, whose 3 runs start with the
whole-circuit runs while eleven runs share the eight cores, 16.1 over the 27 runs of the models
configuration, and 11.0 over the 3 runs of the Cf unit fault, among at most four runs at once at
the end (run of efb1b5e). The model bench's
transient took 1049 to 1054 CPU seconds per corner in the spec check and 669 to 758 in the OTA
fault. The run of 78a8f43 gave 11.1 and 10.4 to 10.8 minutes.

Where the time goes (run folders of 285a1ae): the whole-circuit runs start first, together with the
drawn stage's configuration, eleven single-thread runs on eight cores. Wake-up took about 28 wall minutes, settle 27 to 33, the loop 50 and
divergence about 20. The stage bench then runs 3 corners and 24 mismatch samples at typical, and
the model bench 3 corners. In the run of efb1b5e the spec check took 7002 s and the faults, which
start once every row has run, 1435 s (the Cf unit fault and the OTA fault run the stage and model
benches again at three corners). Power-down, stability, the sequencer bench and the flow take under
3 minutes each. A shorter stage sweep was tried and not landed, since only the full sweep keeps the
swing at fast within 2 mV (doc/failures.rst).

Both runs ended with `tests: 100 passed, 0 failed`: signoff/stage.toml ended SIGNOFF PASS and
signoff/fraying_map.toml SIGNOFF OPEN, whose one open item, the Cf unit fault, stands in
signoff/pending. In the run of efb1b5e the lock check passed in both configurations, and every row
figure of fraying_map.toml equalled that of 285a1ae.

### Review and crossing runs

These runs are outside CI and were made with `signoff sim`.

`make review`'s 24 mismatch samples at slow ran on the stacked bias mirrors with the extracted stage
of the former channel-and-trunk floorplan (run bias_review24); they were not rerun on the mirrored
stage. 23 samples finished and sample 6 stopped in the simulator at 3.33 us. Before the mirrors were
stacked, 3 of the first 4 samples missed the swing row (13.8, 27.7 and 87.0 mV in that run).

| figure, 23 samples at slow | value |
|---|---|
| swing margin, mV | 131.5 to 304.7, mean 192.7, standard deviation 46.6 (nominal 181.5) |
| slope | 1.9170 to 1.9211 |
| escape share | 0.009 to 0.405, mean plus three standard deviations 0.525 (aim at most 0.5) |

The escape bench and the wake-up after 1 ms of power-down were last run on the stage before the
rebalanced OTA (sources of 89fcf81): valid dropped at edge 32 after a kick past Vr and bits counted
again 15.95 us later at typical and slow, and the long power-down gave a first valid bit at 17.15 us
at fast.

`make crossings` ran on the final stage (sources of 78a8f43, run crossings) while the CI run used
the machine, at low priority and 4 cores. Fast and hot at 1.08 V is `fast_hot_low`; ss transistors
with bcs passives is `ss_bcs`, ff with wcs `ff_wcs`; `slow_hot` and `fast_cold` are the slow and fast
transistor corners at the other temperature end.

| bench | fast_hot_low | ss_bcs | ff_wcs | slow_hot | fast_cold |
|---|---|---|---|---|---|
| stage slope | 1.9238 | 1.9281 | 1.9242 | 1.9246 | 1.9283 |
| stage swing margin, mV | 291.8 | 285.2 | 375.3 | 308.3 | 353.7 |
| load stage's comparator threshold, mV (aim within 0.5) | -0.572 (missed) | +0.370 | -0.063 | -0.318 | -0.095 |
| comparator threshold, residue offset, mV | +0.25, +0.002 | +0.25, 0.000 | +0.25, +0.007 | -0.25, -0.004 | -0.25, -0.005 |
| DM / CM phase margin, deg | 78.9 / 59.0 | 84.6 / 55.9 | 82.9 / 65.2 | 82.6 / 61.5 | 85.1 / 61.9 |
| power-down current, nA | 113.1 | 6.7 | 138.4 | 11.5 | 15.1 |
| settle error, mV | not measured | not measured | not measured | not measured | not measured |
| phase non-overlap fall / rise, ns | 8.05 / 8.13 | 10.47 / 10.56 | 6.61 / 6.67 | 15.99 / 16.11 (plan 5 to 15) | 4.65 / 4.69 (plan 5 to 15) |

The settle runs did not finish: at low priority beside the CI run they exceeded the bench's
60-minute time-out, so settling at the crossings is shown only on the former stage (at most 1.45 mV,
at slow_hot). The stage, stability and power-down hold every row at every crossing, and the swing margins that
missed at ss_bcs and slow_hot on the former stage (76.4 and 71.5 mV) now have more than 280 mV. The
load stage's threshold at fast_hot_low misses the project's 0.5 mV aim by less than one search step
(0.96 mV of y). The phase generator is unchanged, so its non-overlap still leaves the plan's 5 to
15 ns at fast_cold and slow_hot, with the hold_b window at 502.0 to 505.4 ns. Both stand in the
pending `crossings` row.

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

Fitted parameters and figures from the model bench in the CI run of 78a8f43 (extracted stage, model):

| figure | typical | slow | fast |
|---|---|---|---|
| slope k | 1.92635 | 1.92696 | 1.92516 |
| DAC step (k-1)*Vr, mV | 574.0 | 515.3 | 633.1 |
| residue offset, mV | -0.002 | -0.001 | +0.001 |
| comparator threshold, mV | -0.25 | -0.25 | +0.25 |
| clip levels, mV | +1190.6 / -1189.1 | +1065.5 / -1064.7 | +1273.3 / -1280.9 |
| noise estimate, uV rms (kT/C, OTA) | 389.8 (218.0, 323.1) | 327.7 (181.7, 272.8) | 473.9 (254.1, 400.0) |
| residue error, worst of 21, mV (limit 3) | 0.015 | 0.043 | 0.109 |
| raw bias, % (stretch, at most 1) | 0.125 | 0.121 | 0.099 |
| H_8/8, bit/bit (stretch, at least 0.93) | 0.9650 | 0.9655 | 0.9643 |
| re-seeds in 2^20 bits | 0 | 0 | 0 |
| CPU seconds, stage transient | 624 | 649 | 619 |

Both stretch rows are met at every corner. What sets the bias is t + offset/(k-1), which now lies
within 0.25 mV of zero at every corner (it was +0.91, +1.47 and +0.95 mV on the former floorplan,
with biases of 0.33, 0.62 and 0.30 %). H_n/n falls towards the map's entropy rate log2(k) = 0.94 bit
per bit as n grows, so H_8/8 lies just above it. Both stages of the model share the fitted stage and
take the threshold of the stage's own comparator, so the load comparator's threshold and the spread
of threshold and offset under mismatch (D3 and D6 of the design review) are not in these figures.

The planted fault `ota_output_current` draws the OTA's output current sources at two sevenths of
their width. The stage then slews too slowly near the ends of the interval: the residue error reads 36.5 and 132.0 mV at typical and slow in the same CI run and 0.98 mV at fast, so the fault is caught at two corners of three.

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

Figures from the CI run of d190661: the sequencer bench reports 0 failures and the reset test 0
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

The stage is drawn as two mirror images about one vertical axis. Every device of the p half has its
partner in the n half at the same distance from the axis, drawn as the PCell turned over, and every
track, trunk and rail has its mirror image. The floorplan is written in the script: the rows from
the bottom up with the devices of their left half from the outer end to the axis, the tracks of
every channel, and the trunks. The script stops if two partners are not drawn alike or, where
listed as mirror images, do not map onto each other in the netlist, if a terminal finds no track, if a device is left out or listed twice, or if the array
pattern does not hold exactly the schematic's units.

- Each row lists its devices as partners (A/B). A device shared by both halves is drawn as two
  halves of half the width, which LVS merges, so the schematics are unchanged (the comparator's tail
  and strobe inverter, the OTA's tail and load reference devices, and the CMFB control switch). A single-finger device between the two nets of a
  pair (the output and first-stage shorts, the Cs2 short) sits across the axis with its gate contact
  on the axis.
- The rows from the bottom: the comparator's NMOS and PMOS (the latch and its buffers next to the
  axis, the input pair and the SR latch further out), the MDAC's logic and bottom-plate
  drivers, the MDAC's sampling and feedback switches, the OTA's NMOS rows, the two resistors, the
  Miller and CMFB capacitors, the OTA's PMOS rows, the summing-node switches and the MIM array. The
  comparator's and the OTA's input pairs are split about the axis, p device on the left.
- Layer plan: Metal2 vertical from every terminal to its track, Metal3 horizontal tracks in the
  channels between rows, Metal4 trunks between channels and the supply rails at both edges. A net
  of the p half takes the left half of its track and its partner the right half, and a shared net
  (phases, strobe, biases) spans its track symmetrically. A trunk of a pair has its partner's trunk
  as its mirror image, and a shared net has two trunks, one each side. Each trunk takes the nearest
  place to its listed one that clears every Metal4 drop, twist and capacitor terminal it passes.
- Nets that must cross the axis (the latch nodes, the latch buffers, the decision and SR latch nodes,
  the MDAC's up and down and seed selects, the seed plates, and outp and outn between the OTA and the
  MDAC) run on two tracks that are twisted on the axis. At a twist one net climbs on Metal4 and its
  partner passes under on Metal2. That alone leaves 0.05 fF more to avss on one latch node, so the
  latch nodes use two twisted track pairs in parallel, each node climbing in one of them. The second
  pair reaches only the innermost terminals.
- The MDAC's up and down logic and its seed logic differ in topology (the schematic is not mirror
  symmetric there), so their devices are paired by position only, and each internal node is paired
  with the node that lies beside the same decision input. The comparator's decision faces an output
  rather than an internal node of that logic.
- The 52 MDAC units form one array: each side's 26 units fill two rows of 13 between dummy rows,
  with a dummy at each end of every row (68 dummies, both plates on avss). The second row of a side
  is its first turned through 180 degrees, so Cf, Cs1 and Cs2 of a side share one centroid, with the
  seed unit in the centre. The n half is drawn with its exits on the axis side and placed again
  mirrored for the p half, so both summing nodes leave the array next to the axis above the OTA's
  input pair.

The LVS schematic, build/netlist/stage_lvs.spice, is the three leaf netlists and spice/stage.spice.
The coupling bench (`benches/coupling.tcl`, rows `coupling_balance` and `latch_balance` of
signoff/stage.toml) reads the capacitors of the extracted netlist. For every differential pair of
the stage (sump and sumn, outp and outn, inp and inn, dp and dn, dec and xcmp_decb, and the OTA's,
comparator's and MDAC's internal pairs) it compares each net's capacitance to every other net with
its partner's capacitance to that net's mirror, and takes the worst difference as a share of the
larger of 0.1 fF and 2 %. The latch nodes' differences are also summed over every net, against
0.06 fF. The MDAC's up and down logic and its seed logic differ in topology, so their nodes are
mapped onto each other as the layout pairs them (xmdac_up and xmdac_down, xmdac_upb and
xmdac_downb, xmdac_up_pu and xmdac_down_s1, xmdac_up_pd and xmdac_down_s2, xmdac_seed_smp and
xmdac_seed_amp, xmdac_seed_smpb and xmdac_seed_ampb, xmdac_seed_s1 and xmdac_seed_s2) but are not
held themselves. Every other net is its own image. The capacitances below come from `signoff
extract signoff/stage.toml stage` of the committed script and are the extracted wiring alone.

| figure | value |
|---|---|
| size | 151.8 um x 158.9 um (24118 um2) |
| DRC (kit deck, density and antenna rules not run) | no errors |
| LVS (Magic and netgen) | match |
| sump, sumn (55.0 and 51.5 fF before) | 41.45 fF each, 15.05 fF of it to avss, 0.48 fF between them |
| outp, outn (49.6 and 45.7 fF before) | 45.55 and 45.49 fF, 2.75 fF between them |
| comparator latch nodes o1, o2 | 23.97 and 23.99 fF, 6.56 fF of it to avss, 7.88 fF between them |
| comparator nodes x1, x2 | 7.40 fF each, 1.95 fF to avss |
| whole stage | 1.32 pF |
| worst pair of the stage against any net, share of its allowance (at most 1) | 0.932 (dp and dn against xmdac_upb, 2.250 and 2.157 fF) |
| latch nodes, imbalance summed over every net (at most 0.06 fF) | 0.0372 fF |
| MDAC logic nodes mapped by position, worst share of the allowance (not held) | 15.7 (xmdac_up_pu and xmdac_down_s1 against sd) |

The stage bench on this extraction, with the stacked bias mirrors of the bias cell, gives the figures
below (`signoff run signoff/stage.toml` in the CI run of 78a8f43, which ended SIGNOFF PASS, and the
same figures in the models configuration's stage bench). The load stage's threshold search ends on
steps of 0.5 mV of x, which is 0.96 mV of y, and the own search on steps of 0.25 mV.

| figure | aim | typical | slow | fast |
|---|---|---|---|---|
| slope | 1.90 to 1.98 | 1.9264 | 1.9269 | 1.9252 |
| swing margin, mV | at least 100 | 335.66 | 305.75 | 361.11 |
| comparator threshold, mV | within 0.5 | -0.25 | -0.25 | +0.25 |
| load stage's comparator threshold, mV | within 0.5 | +0.132 | -0.321 | -0.072 |
| residue offset, mV | within 1 | -0.006 | -0.002 | +0.001 |
| escape share | | 0.0112 | 0.0158 | 0.0098 |

At every corner the outputs stay on their line to the end of the extended sweep (1.288 Vr), so the
swing margins are lower bounds. Before this floorplan the extracted stage read thresholds of -2.75,
-1.25 and -3.75 mV (own), -1.98, +0.30 and -3.60 mV (load), offsets of +3.35, +2.49 and +4.30 mV and
swing margins of 288.9, 112.7 and 215.4 mV at typical, slow and fast. The mirrored floorplan with the
former bias mirrors read +0.642 mV for the load threshold at slow (run e_slow), one search step
outside its aim, and the schematic stage +0.129 mV there (run sch_slow); with the stacked mirrors it
reads -0.321 mV. The Cf unit fault, applied to a copy of an earlier mirrored layout (da10bff), reads
a slope of 2.0030 at typical (run cfu_typ). Its loop then escapes, the load search holds one decision
only and the post script ends without the escape share, so sign-off finds the slope row unmeasured in
that fault, which fails the row.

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
| benches | the ngspice testbenches, their Tcl post-processing, the step limit, the threshold search, the coupling bench of the extracted stage, the model bench (benches/model), the sequencer testbenches (benches/sequencer), cell characterisation decks, and the review and crossing runs |
| flow | the OpenROAD flow of the sequencer and its timing |
| scripts | Tcl procedures shared by the post-processing, the bit measurement (bitstats.py), the datasheet plots, and the layout script of the stage (scripts/layout) |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | unit tests, planted faults and test inputs |
| doc | datasheet, design review table and design failures |
