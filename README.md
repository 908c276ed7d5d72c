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

Every figure below comes from the schematic (xschem leaf cells with junction areas, hand-written
stage and core with estimated wire loads), run by `signoff sim signoff/fraying_map.toml BENCH` on
2026-12-22 with the committed sources. No figure in this table comes from the drawn stage or from
a model.

| row | limit | typical | slow | fast |
|---|---|---|---|---|
| stage slope | 1.90 to 1.98 | 1.9147 | not measured (1) | 1.9127 |
| swing margin, mV | at least 100 | 277.1 | not measured (1) | -71.1 (unmet) |
| settle error, mV | at most 2 | 0.028 | not measured (1) | 1.40 |
| DM phase margin, deg | at least 60 | 78.9 | 87.7 | 72.8 |
| CM phase margin, deg | at least 45 | 60.6 | 66.7 | 55.3 |
| divergence, cycles | at most 16 | 10 | not measured (2) | 12 |
| power-down current, nA | at most 200 | 10.9 | not measured (2) | 139.8 |
| loop bit rate, Mbit/s | at least 2.0 | 2.0000 | | |
| loop supply current, uA | at most 30 | 26.81 | | |
| wake-up first valid bit, us | at most 20 | 17.15 | not measured (1) | not measured (1) |
| wake-up bit rate, Mbit/s | at least 2.0 | 2.0 | not measured (1) | not measured (1) |

(1) ngspice stopped with "timestep too small": the stage bench at slow, the wake-up bench at slow
(13.3 us) and at fast (4.8 us), the settle bench at slow (10.3 us). (2) The operating point at slow failed.
Both come from a Newton attempt at a phase edge that overflows to NaN, not from the ibias chain that
the reports name (Design failures, doc/failures.rst).

In the loop bench at typical the core wakes up, is seeded and runs the map for 128 cycles after the
first valid pair: all 256 bits count (2.0000 Mbit/s) and avdd with ibias draws 26.81 uA. `make loop`
prints those bits. In the wake-up bench at typical the whole circuit with its sequencer wakes up, seeds and runs the
map through both enables with every bit counted. Before cshunt was added to the loop and wake-up
benches, the wake-up bench gave the same figures at fast and stopped at typical.

The stage bench at typical also gives a comparator threshold of 0.0 mV with a 1.0 mV band in which the
decision depends on the previous cycle, a residue offset of 0.001 mV and an escape share of 0.0001 of
the room. Under mismatch (24 fixed-seed samples at typical, whole CI rehearsal on a clean clone), 7 of
the 14 samples that finished gave figures (slope 1.9127 to 1.9164, swing margin 272 to 292 mV, escape
share at most 0.136) and 7 stopped with "timestep too small". The phase generator's own bench at
typical gives a non-overlap of 8.6 ns, an early-phase lead of 3.3 ns, an output-short delay of 58 ns,
1.21 uA from avdd and 9.9 nA in power-down.

Bench CPU times on one thread at typical: stage 7 min, settle 8 min, stability 2 s, divergence
7 min, powerdown 2 min, wakeup about 15 min. The loop bench runs 149 us in 15.5 minutes with reltol 1e-3 and
cshunt 0.1 fF; it had not finished in 30 minutes with reltol 1e-4.

The rows of the model, the sequencer's bench and flow and the measurement are not built yet.
Everything open stands in `signoff/pending` with its reason.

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
run what is too long for CI, once, with their results recorded below:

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
