# weytrip

weytrip is a 9-bit, 100 kS/s cyclic ADC hard macro for a wearable vital-signs chip on IHP SG13G2.
It uses sg13_lv devices only and runs from a 1.08 to 1.32 V core rail between -40 and 85 C, with a
1 MHz clock and ten clock cycles per conversion. One 1.5-bit stage is used nine times. Two
capacitor banks take turns, so that one bank amplifies the residue while the other samples it, and
one fully differential folded-cascode OTA serves both. The two comparators of the stage embed
their thresholds at +/-VREF/4 in a second differential pair driven by the reference, so the stage
has no ladder and the comparators draw no static current.

    make setup
    make check

`make setup` installs what the project uses (Python packages from requirements.txt, and g++ and
make where they are missing). `make check` builds everything from source (netlists, the sequencer's
co-simulation library and the comparator layout), runs the tests, prints the project's own measure
of two kit rules on the drawn comparator, then runs `signoff run` on each configuration in
signoff/ (weytrip.toml and cmp_pair.toml), and prints signoff/pending. CI runs exactly these two
commands (.ci/run), and prints the wall and CPU time of the whole run on its last line.

## Block diagram

```
 vinp,vinn --500R--+                          +-----------------------------+
 (bench)           |   +---------------+      |  ota: folded cascode,        |
 vrefp,vrefn ------+-->| mdac          |<---->|  PMOS input, SC-CMFB         |
                       | banks A and B |      +--------------+--------------+
                       | TG switches,  |<--- outp,outn ------+
                       | select latches|                     |
                       +---^-------^---+             +-------v-------+
          p1 p1e p2 p2e    |       | selects         | cmp_pair      |--> dhi, dlo
 clk --> clkgen -----------+       |                 | two threshold |
           |  lat, p1 ------------------------------>| comparators   |
           |                       |                 +-------^-------+
           +--> sequencer (SystemVerilog, RSD) <--- dhi, dlo |
                   |  code[8:0], valid, digit_error          |
 ibias --> bias --> vbp vbpc vbnc vbn vtop (ota, mdac), vtail +
```

## Results

Every figure below comes from one run of `bash .ci/run` on a clean clone of commit e806568
(whose sources this tree holds unchanged; later commits change documents only), with an empty
HOME, on 2026-12-25 with 8 cores, and is that of its `signoff run` reports, build/signoff/cmp_pair/report.json and build/signoff/weytrip/report.json. The
comparator pair is simulated from its extracted layout in every bench that holds it (trip,
decision, settle, startup, clkgen and convert): `signoff run` extracts build/layout/cmp_pair.gds
and puts that netlist in the decks. The other blocks (ota, mdac, clkgen and bias) come from
their schematics. No figure comes from the model, which does not exist yet. Corners are tt
(1.2 V, 27 C), slow (ss, 1.08 V, -40 C, worst-case passives) and fast (ff, 1.32 V, 85 C,
best-case passives).

signoff/cmp_pair.toml ended SIGNOFF PASS: zero DRC errors in the kit's deck, an LVS match,
extraction, and decision met on the extracted layout. The cell is 3012 um2, with 221.9 fF of
wiring capacitance in all.

| row | figure | source | limit | tt | slow | fast |
|---|---|---|---|---|---|---|
| trip_hi | upper trip error, abs(mean) + 3 sigma over 40 seeds, worst dvcm (mV) | extracted cmp_pair | 60 | 21.3 | 24.5 | 19.1 |
| trip_lo | lower trip error, abs(mean) + 3 sigma over 40 seeds, worst dvcm (mV) | extracted cmp_pair | 60 | 19.7 | 23.0 | 19.4 |
| decision | lat to output, 5 mV beyond the trip, 20 fF (ns), both configurations | extracted cmp_pair | 3 | | 2.49 | |
| gain | least OTA DC gain over +/-0.5 V (dB) | schematic ota, bias | 60 | 68.2 | 67.4 | 68.5 |
| gain_low_supply | the same, fast process at 1.08 V and 85 C (dB) | schematic ota, bias | 60 | | | 62.0 |
| settle | residue error 400 ns into amplify, full-scale step (mV) | schematic, extracted cmp_pair | 1 | 0.0003 | 0.0001 | 0.0057 |
| stability_diff | worst differential phase margin of hold, amplify, reset (deg) | schematic ota, bias | 60 | 73.5 | 68.1 | 73.8 |
| stability_cm | worst common-mode phase margin (deg) | schematic ota, bias | 45 | 79.3 | 76.5 | 79.6 |
| startup | end of supply ramp to every bias within 2% (us) | schematic, extracted cmp_pair | 10 | 1.49 | 1.49 | 1.49 |
| clock_order | least margin of the clock generator's edge order (ns) | schematic, extracted cmp_pair | 0 (min) | 0.85 | 1.40 | 0.56 |
| convert_tt, convert, convert_midscale_tt | worst code error at the 8 DC inputs (LSB) | schematic, extracted cmp_pair | 2 | 1 | 0 | 0 |
| convert_mismatch | code error at mid-scale, 3 seeds (LSB) | schematic, extracted cmp_pair | 2 | 4 | | |
| digit_error_tt, digit_error | conversions that read the illegal digit (0, 1) | schematic, extracted cmp_pair | 0 | 0 | 0 | 0 |
| power, power_stretch | analog blocks and clock generator at 100 kS/s (uW) | schematic, extracted cmp_pair | 240, 120 (tt) | 54.9 | 48.6 | 62.5 |
| logic_reset | unknown outputs after reset in Icarus | RTL | 0 | 0 | | |

The trip figures are the worst of dvcm = -0.1, 0 and +0.1 V at each corner. convert_mismatch
misses: the stage does not cancel its own offset, so a mismatch draw moves every code by the same
2 to 4 LSB, and it stands in signoff/pending with that reason. The rows agree, sndr, sndr_stretch,
logic_bench and the three flow rows have no bench yet (the model and the flow are not built), and
they stand in signoff/pending too, so the weytrip run ends SIGNOFF OPEN.

The runs outside CI (crossings of the specification's ranges, mismatch of the clock order and of
the converter, the solver tolerance of the convert bench) are recorded with their commands in the
crossings document, doc/crossings.rst.

The project's own measure of two kit rules on the drawn comparator (`make rules`, printed by CI,
gating nothing; the kit's DRC deck in `signoff run` judges the rules): the farthest point of an N+
area outside a well lies 11.2 um from a substrate tie (LU.b, 20 um), and the only wide lines with
a neighbour within reach are six Metal5 lines, 0.50 um from it against 0.24 um.

Time per run, from the run folders of the same sign-off run, with 8 runs at once:

| bench | runs | time per run | what one run is |
|---|---|---|---|
| trip | 360 | 8.0 s mean, 11.7 s most (8.4 s mean at tt) | both trip points of one seed, 10 to 14 clocked decisions |
| decision | 1 | 9.2 s | both comparators, both signs, at slow |
| gain | 4 | 18 s | input staircase over +/-0.5 V |
| settle | 3 | 56 s | power-up, four cycles, 5 us amplify phase |
| stability | 3 | 3.3 s | three AC loops with Tian's probe |
| startup | 3 | 69 s | 10 us supply ramp with the clock running |
| clkgen | 3 | 37 s | clock generator with its real loads, two cycles |
| convert | 27 | 177 s mean, 187 s most | whole converter, one DC input, one conversion after power-up |

The decision row of signoff/cmp_pair.toml runs the same deck once more in that configuration.
The trip bench misses its budget per run: on the extracted comparator it takes 8.0 s on average
against 5 s, 3.0 s (60%) more, and 11.7 s at most. The convert bench takes 177 s on average
against 3 minutes and 187 s at most; two earlier clean-clone runs of the same circuits took 168 s
and 182 s on average, so it sits at its budget within the spread between runs.

The whole of .ci/run took 22.2 minutes (1332 s) on 8 cores and 144.3 CPU-minutes (user and
system time of every process, simulators included): the weytrip rows 18.9 minutes, its three
planted faults 2.9 minutes, and the setup, build, tests, rule measure and the whole cmp_pair
configuration under half a minute. On a 2-core machine the same CPU time takes about 75 minutes,
within CI's 120.

## Planted faults

Each planted fault is a patch in tests/faults/ that `signoff run` applies to a copy of the tree,
and then reruns the item that the fault must fail. Each is aimed at a short item, so that its
rerun stays short.

| fault | slip | item | result in the sign-off run |
|---|---|---|---|
| uncrossed_lo_reference | the lo half's reference gates drawn as a plain mirror of the hi half, not crossed | cmp_pair LVS | caught |
| code_left_out_of_reset | the code register is left out of the sequencer's reset | logic_reset | caught |
| swapped_comparator_reference | vrefp and vrefn swapped at the comparator pair in the top | digit_error_tt | caught |
| swapped_dac_selects | dp and dn swapped at the mdac in the top | convert_midscale_tt | caught |

The swapped references move the hi trip to -125 mV and the lo trip to +125 mV. Between them the
comparators give (dlo, dhi) = (0, 1), which the sequencer reads as digit 0, so the codes do not
change. The sequencer flags that digit on its status output digit_error, which no working
comparator pair sets, and the row digit_error_tt reads it.

## Commands

| command | what it does |
|---|---|
| `make` | netlists the five leaf schematics (build/netlist), builds the sequencer's d_cosim library, draws the comparator pair (build/layout/cmp_pair.gds) and compiles the model and the logic bench with Verilator (build/model) |
| `make layout` | runs layout/cmp_pair.tcl in Magic and writes build/layout/cmp_pair.gds |
| `make rules` | the project's own measure of LU.b and of the space beside wide lines on the drawn comparator |
| `make layout-png` | renders doc/img/cmp_pair_layout.png from the GDS |
| `make trip CORNER=ss VDD=1.08 TEMP=-40` | bisects the differential input over clocked decisions on the extracted comparator pair and prints both trip points against +/-125 mV |
| `make convert CORNER=tt` | runs the whole converter in ngspice, with the extracted comparator pair and the sequencer co-simulated through d_cosim and Verilator, and prints the codes of the 8 DC inputs beside their ideal codes |
| `make crossings` | every block bench at the crossings of the specification's ranges, and convert at the three worst (doc/crossings.rst) |
| `make mismatch-clock` | clock_order with fixed-seed mismatch at fast and at ff, 1.32 V, -40 C |
| `make mismatch-convert` | convert with 3 fixed seeds at tt and slow, all 8 inputs |
| `make residue CORNER=tt` | runs the residue bench and prints its points and the fitted stage gain, DAC step and offset |
| `make residue-mismatch` | the residue bench with 10 fixed seeds at tt and slow, and the mean and sigma of G, D and Vos |
| `make plot-settling` | runs the residue bench at tt and draws doc/img/residue_settling.png |
| `make reltol` | convert at every corner and input with reltol 1e-3 and 1e-4, and compares the codes |
| `make sndr` | runs the trip, gain, residue and noise decks at tt, ss and ff and the model on the -1 dBFS sine at each, and prints the SNDR of each corner, the worst, and the parameters used |
| `make model-plots` | the same runs, then doc/img/model_spectrum.png at the worst corner and doc/img/model_linearity.png (DNL and INL from a ramp) |
| `make stage-budget` | the model's SNDR against the stage gain G and the DAC step D, for the limits of the residue rows (mdac document) |
| `make flow` | the sequencer through the kit's stock OpenROAD flow (scripts/flow.py), with its slack at both corners and its violations |
| `make flow-png` | renders doc/img/sequencer_layout.png from the routed sequencer |
| `make ratio-sweep` | trip points over W6/W5, temperature and process (schematic) |
| `make trip-temperature` | trip points of the extracted comparator pair from -40 to 85 C at tt, ss, ff, sf and fs, 1.2 V, and doc/img/trip_temperature.png |
| `make conversion-timing` | one convert run at tt, about 3 minutes, drawn as doc/img/conversion_timing.png for the datasheet |
| `make switch-sweep` | DC conductance of the switches at ss, 1.08 V, -40 C |
| `make test` | the tests of the project's own measurement code |

CORNER is tt, ss or ff. VDD and TEMP default to the corner's own (1.2 V and 27 C, 1.08 V and
-40 C, 1.32 V and 85 C).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (read
`signoff help`). It judges what the project builds and builds nothing itself. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is
listed in signoff/pending with its reason. The locked limits are in signoff/weytrip.limits.toml,
an exact copy of the specification's lock, and the comparator pair's own configuration is in
signoff/cmp_pair.limits.toml, an exact copy too. signoff/cmp_pair.toml (kind analog) judges the
drawn comparator pair: DRC, LVS, extraction and its decision row. It ends SIGNOFF PASS. The
weytrip configuration (kind models) ends SIGNOFF OPEN, because the model and the sequencer's
flow are not built yet and convert_mismatch is not met, all listed in signoff/pending.

The other tools come from the design machine: ngspice 45 with the kit's OSDI models, xschem,
Magic (the drawing script), Verilator 5, Icarus Verilog, and the IHP SG13G2 PDK under PDK_ROOT.
Inside `signoff run`, KLayout runs the kit's DRC deck, Magic extracts and netgen compares for
LVS. The Python packages in requirements.txt include KLayout's, which reads the GDS for the
rule measure and the layout plot, and matplotlib, which draws the settling plot.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | the leaf blocks cmp_pair, ota, mdac, clkgen and bias as xschem schematics |
| layout/ | the comparator pair's drawing, one Magic Tcl script |
| spice/ | the top level weytrip, hand-written SPICE |
| rtl/ | the sequencer in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice testbenches, one a figure group |
| weytrip/ | Python measurement code (trip-point extractor, convert runner, residue fit, model runner, spectrum, raw reader, rule measure) |
| scripts/ | the sweeps, the crossing runner, the flow script and the datasheet's plots |
| mk/ | the Makefile's parts: layout, rules, sweeps, crossings and mismatch runs |
| signoff/ | the two sign-off configurations, their locked limits and the list of open items |
| tests/ | tests of the measurement code, the sequencer's reset test and the planted faults |
| doc/ | the datasheet, block documents, the crossings document, the design review table and the design-failure notes |
