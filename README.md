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

RESULTS_TABLE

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

    make loop     # builds the netlists and the sequencer, runs the loop at typical, prints its bits and figures
    make test     # unit tests of the bench scripts, then signoff on every configuration in signoff/

`make sim BENCH=stage CORNER=slow` runs one bench at one corner while designing.

The project needs `signoff`, the sign-off command installed on the machine. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, `signoff/pending`, which `make test` prints.

## Layout of the repository

| folder | contents |
|---|---|
| xschem | the five leaf cells (ota, mdac, comparator, bias, phasegen) |
| spice | the hand-written levels above them (stage, core) |
| rtl | the sequencer |
| benches | the ngspice testbenches, their Tcl post-processing and cell characterisation decks |
| scripts | Tcl procedures shared by the post-processing |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | unit tests, planted faults and test inputs |
| doc | design review table and design failures |
