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

`make setup` installs what the project uses: g++ and make where they are missing, and a virtual
environment in .venv inside the clone (Debian's python3-venv first, where the system's python3
lacks it) with the Python packages of requirements.txt. The system's python3 refuses pip outside a
virtual environment. Every make target puts .venv/bin first on PATH, so the post scripts and
command benches that signoff starts run the same Python. `make check` builds everything from source (netlists, the sequencer's
co-simulation library, the comparator layout, and the real-number model and logic bench in
Verilator), runs the tests, prints the project's own measure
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

Every figure below comes from one run of `bash .ci/run` on a clean clone of commit d37f0aa on
2026-12-26, on 8 cores, started as `env -i PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin HOME=$(mktemp -d) bash .ci/run`,
so with an empty HOME and the system's python3 (/usr/bin/python3, 3.13) first on PATH, and a copy
of shared/ beside the clone. `make setup` made .venv and installed requirements.txt into it, and
the run passed its tests. The figures are those of its `signoff run` reports
(build/signoff/cmp_pair/report.json and build/signoff/weytrip/report.json, with
build/signoff/weytrip/spec/values.csv). Later commits change documents and plots only; they were
checked with the tests, not with a whole CI run.
The comparator pair is simulated from its extracted layout in every bench that holds it (trip,
decision, settle, startup, clkgen, convert, and the model's block runs): `signoff run` extracts
build/layout/cmp_pair.gds and puts that netlist in the decks. The other blocks (ota, mdac, clkgen
and bias) come from their schematics. Rows marked model come from the real-number model, whose
parameters come from block runs of the same corner in the same bench. Corners are tt (1.2 V,
27 C), slow (ss, 1.08 V, -40 C, worst-case passives) and fast (ff, 1.32 V, 85 C, best-case
passives).

Both configurations ended SIGNOFF PASS. signoff/cmp_pair.toml: zero DRC errors in the kit's deck,
an LVS match, extraction, and decision met on the extracted layout; the cell is 3012 um2.
signoff/weytrip.toml: all 35 row items passed and all 6 planted faults were caught.

| row | figure | source | limit | tt | slow | fast |
|---|---|---|---|---|---|---|
| trip_hi | upper trip error, abs(mean) + 3 sigma over 40 seeds, worst dvcm, common mode stepped after the gates' release (mV) | extracted cmp_pair | 60 | 21.0 | 37.8 | 16.8 |
| trip_lo | lower trip error, as trip_hi (mV) | extracted cmp_pair | 60 | 22.6 | 38.5 | 21.4 |
| decision | lat to output, 5 mV beyond the trip, 20 fF (ns), both configurations | extracted cmp_pair | 3 | | 2.49 | |
| gain | least incremental OTA DC gain over +/-0.5 V (dB) | schematic ota, bias | 60 | 74.2 | 74.1 | 73.9 |
| gain_hot_low_supply | the same at 1.08 V and 85 C, with the corner's transistors and passives (dB) | schematic ota, bias | 60 | 66.1 | 65.3 | 66.6 |
| settle | residue error 400 ns into amplify, full-scale step (mV) | schematic, extracted cmp_pair | 1 | 0.0051 | 0.0011 | 0.0073 |
| stability_diff | worst differential phase margin of hold, amplify, reset (deg) | schematic ota, bias | 60 | 73.6 | 67.2 | 73.9 |
| stability_cm | worst common-mode phase margin (deg) | schematic ota, bias | 45 | 83.4 | 79.7 | 83.9 |
| startup | end of supply ramp to every bias within 2% (us) | schematic, extracted cmp_pair | 10 | 1.49 | 0 | 1.49 |
| clock_order | least margin of the clock generator's edge order, p1d's release included (ns) | schematic, extracted cmp_pair | 0 (min) | 0.85 | 1.40 | 0.56 |
| convert_tt, convert | worst code error at the 8 DC inputs (LSB) | schematic, extracted cmp_pair | 2 | 1 | 0 | 1 |
| convert_midscale_fast | code error at +0.03418 V (LSB) | schematic, extracted cmp_pair | 2 | | | 0 |
| convert_mismatch | code error at +0.03418 V, 3 mismatch seeds (LSB) | schematic, extracted cmp_pair | 2 | 2 | | |
| digit_error_fast, digit_error | conversions that read the illegal digit (0, 1) | schematic, extracted cmp_pair | 0 | 0 | 0 | 0 |
| power, power_stretch | analog blocks and clock generator at 100 kS/s, worst input (uW) | schematic, extracted cmp_pair | 240, 120 (tt) | 49.1 | 43.6 | 55.9 |
| agree | model code against transistor code, 8 DC inputs (LSB) | model against schematic, extracted cmp_pair | 1 | 1 | | |
| agree_residue | largest difference of each amplify phase's residue from the model's, 8 DC inputs (mV) | model against schematic, extracted cmp_pair | 0.97 | 0.29 | | |
| sndr, sndr_stretch | SNDR, -1 dBFS sine, 4096 conversions (dB) | model | 52, 54 (min) | 54.54 | 54.68 | 54.32 |
| residue_gain, residue_gain_tt | stage gain G of the model's die | schematic, extracted cmp_pair | 1.99 to 2.01 | 1.9981 | 1.9984 | 2.0015 |
| residue_dac_step | DAC step D of the model's die | schematic, extracted cmp_pair | 0.995 to 1.005 | 0.9994 | 0.9994 | 0.9998 |
| logic_bench | failed checks of the logic bench around the model, 10752 conversions | RTL and model | 0 | 0 | | |
| logic_code | codes unequal to floor((raw + 512) / 2) of the digits seen, 10753 conversions | RTL and model | 0 | 0 | | |
| logic_reset | unknown outputs after reset in Icarus | RTL | 0 | 0 | | |
| logic_release | releases of rst_n across a falling edge whose first conversion is not whole and right | RTL | 0 | 0 | | |
| flow_setup | worst setup slack of the routed sequencer, both flow corners, 5% derate (ns) | routed sequencer | 0 (min) | 0.995 | | |
| flow_hold | worst hold slack, as flow_setup (ns) | routed sequencer | 0 (min) | 0.126 | | |
| flow_route | routing, antenna and DRC violations of the routed sequencer, the kit's maximal deck | routed sequencer | 0 | 0 | | |
| flow_lvs | unmatched items in the kit's KLayout LVS of the routed GDS | routed sequencer | 0 | 0 | | |
| flow_gate_logic, flow_gate_code | logic bench on the routed netlist: failed checks, exact-code misses | routed netlist | 0 | 0 | | |
| flow_gate_reset, flow_gate_release | reset test on the routed netlist: unknown outputs, failed releases | routed netlist | 0 | 0 | | |

The trip figures are the worst of dvcm = -0.1, 0 and +0.1 V at each corner. Against the previous
clean-clone run (commit 30b70b6), the OTA's output stacks and common-mode level were redesigned for
the gain at 1.08 V and 85 C, and the bias block took the OTA's new unit devices (OTA and bias
documents). The gain rows now take the least incremental gain at the ends of the range, which
the earlier 0.1 V secant read up to 4 dB high at 1.08 V and 85 C. Power at tt fell from 54.8 to
49.1 uW with the OTA's 4 uA output branches. The trip points moved by 0.4 mV at most, since vtail
is unchanged within 0.6 mV, and the decision time and clock order stayed as they were. The convert
codes at fast read 490 against 489 at +0.45605 V, 1 LSB where the earlier run read 0. Power at
slow and fast is printed by the convert bench but judged at tt only. The model's SNDR uses one die
drawn from the kit's mismatch models with the fixed seed 7, and its noise is an estimate from
.noise and kT/C (model document); its parameters at each corner:

| parameter | tt | slow | fast |
|---|---|---|---|
| trip errors hi, lo (mV) | -8.4, +5.8 | +1.0, -9.4 | -5.3, +1.2 |
| least OTA gain (dB) | 73.7 | 73.7 | 73.5 |
| G, D | 1.99808, 0.99940 | 1.99844, 0.99938 | 2.00148, 0.99975 |
| stage offset Vos (mV) | 0.63 | 0.78 | 0.64 |
| input and residue noise (uV rms) | 91, 244 | 80, 215 | 99, 281 |

The flow rows count no density findings: the kit's KLayout deck reports 15 of its whole-chip
density rules on the 139 um block, which only the chip around it can meet (sequencer document).
The flow's slow and fast Liberty are the kit's 1.08 V, 125 C and 1.32 V, -40 C libraries.

The runs outside CI (crossings of the specification's ranges, mismatch of the clock order, the
converter and the residue stage, the solver tolerance and time step of the convert bench, trip
points against temperature) are recorded with their commands in the crossings, comparator pair,
mdac and converter documents. The crossings were run with the present circuits, and the mismatch
runs of the clock order, the converter and the residue stage with earlier ones, as those documents
say.

The project's own measure of two kit rules on the drawn comparator (`make rules`, printed by CI,
gating nothing; the kit's DRC deck in `signoff run` judges the rules): the farthest point of an N+
area outside a well lies 11.2 um from a substrate tie (LU.b, 20 um), and the only wide lines with
a neighbour within reach are six Metal5 lines, 0.50 um from it against 0.24 um.

Time per run, from the run folders of the same sign-off run (the time from a run's deck to its
last file), with 8 runs at once:

| bench | runs | time per run | what one run is |
|---|---|---|---|
| trip | 360 | 8.9 s mean, 14.8 s most | both trip points of one seed, 8 to 12 clocked decisions |
| decision | 1 | 12.3 s | both comparators, both signs, at slow |
| gain | 6 | 29 s | input staircase over +/-0.5 V, 10 mV steps over the last 20 mV of each end |
| settle | 3 | 91 s | power-up, four cycles, 5 us amplify phase |
| stability | 3 | 5.0 s | three AC loops with Tian's probe |
| startup | 3 | 102 s | 10 us supply ramp with the clock running |
| clkgen | 3 | 57 s | clock generator with its real loads, two cycles |
| convert | 24 | 240 s mean (241 at tt, 242 at slow, 237 at fast), 255 s most | whole converter, one DC input, one conversion after power-up |
| convert, mismatch seeds | 3 | 205 s mean, 210 s most | the same with the kit's mismatch models |
| convert's agreement (post) | 8 | 42 to 152 s | trip, gain and residue decks in parallel, once a sign-off run, then the model at each input |
| model | 3 | 160 to 164 s | trip, gain, residue and noise decks in parallel, then the model on the sine |
| logic | 1 | under 1 s | Icarus reset test and the logic bench |
| flow | 1 | 237 s | the sequencer through the stock OpenROAD flow on 2 cores, the kit's maximal DRC deck and LVS, and the logic bench and reset test on the routed netlist |
| planted faults | 6 | 208 s for all six | each in a copy of the project, one item rerun |

The decision row of signoff/cmp_pair.toml runs the same deck once more in that configuration.
The trip bench misses its budget of 5 s a run, the convert bench its 3 minutes and the model its
2 minutes, on this machine. The trip bench's bisection stops at a 1.9 mV bracket, and its marker
and operating point were cut (comparator pair design notes). The agreement's block runs are made
once a sign-off run, not once an input, because the residue deck alone takes over 100 s.

The whole of .ci/run took 31.6 minutes (1897.6 s) on 8 cores and 204.4 CPU-minutes (12155 s user
and 107 s system time of every process, simulators and the flow included). That is over the
25 minutes and 150 CPU-minutes that CI allows. The work did not grow by that much: against the
previous clean-clone run (commit 30b70b6, 24.0 minutes and 149.4 CPU-minutes on another machine of
this kind), the gain bench has two more runs and 4 us more a run, about 2 CPU-minutes, and the
trip bench's operating point takes half as many steps. In this run each bench took 1.15 to
1.53 times as long a run as in that one. In a side-by-side of the convert bench at fast, two runs at a time, the
nominal run of commit 4956f3e (before this change) took 204 s and that of the present circuits
406 s, and their three mismatch samples 263 to 474 s and 203 to 465 s, while the nominal runs'
time points (14,055 and 14,062) match to 0.05%. So this machine ran slower than the earlier one,
and unevenly. Machines of one kind differ by up to 1.8 times in speed, so the same run may take up to 57 minutes and
368 CPU-minutes on a slower one. On 2 cores the 204.4 CPU-minutes take at least 102 minutes
here, and about 184 minutes on a slow machine, beyond CI's 120.

## Planted faults

Each planted fault is a patch in tests/faults/ that `signoff run` applies to a copy of the tree,
and then reruns the item that the fault must fail. Each is aimed at a short item, so that its
rerun stays short.

| fault | slip | item | result in the sign-off run |
|---|---|---|---|
| uncrossed_lo_reference | the lo half's reference gates drawn as a plain mirror of the hi half, not crossed | cmp_pair LVS | caught |
| code_left_out_of_reset | the code register is left out of the sequencer's reset | logic_reset | caught, 15 unknown outputs |
| rounding_offset | 513 in place of 512 in the sequencer's rounding | logic_code | caught, 5171 exact-code misses, while logic_bench stays at 0 |
| dac_selects_a_cycle_late | the sequencer starts its DAC selects one cycle late, while its RSD sum still counts the first digit | logic_bench | caught, 15184 failed checks |
| swapped_comparator_reference | vrefp and vrefn swapped at the comparator pair in the top | digit_error_fast | caught, 1 |
| swapped_dac_selects | dp and dn swapped at the mdac in the top | convert_midscale_fast | caught, 46 LSB |
| small_feedback_caps_bank_a | bank A's feedback capacitors drawn 12.6 um square instead of 12.86 um, so its stage gain and DAC step are about 2% high | residue_gain_tt (the model bench's fit at tt) | caught, G = 2.019 |

The two circuit faults that the specification asks for are swapped_dac_selects and
small_feedback_caps_bank_a; the second moves a figure of the model (its stage gain). The two faults
of the top level are aimed at one conversion at fast, where the convert bench runs no agreement,
so their reruns are one conversion each. The swapped references move the hi trip to -125 mV and
the lo trip to +125 mV. Between them the comparators give (dlo, dhi) = (0, 1), which the sequencer
reads as digit 0, so the codes do not change. The sequencer flags that digit on its status output
digit_error, which no working comparator pair sets, and the row digit_error_fast reads it.

## Commands

| command | what it does |
|---|---|
| `make` | netlists the five leaf schematics (build/netlist), builds the sequencer's d_cosim library, draws the comparator pair (build/layout/cmp_pair.gds) and compiles the model and the logic bench with Verilator (build/model) |
| `make layout` | runs layout/cmp_pair.tcl in Magic and writes build/layout/cmp_pair.gds |
| `make rules` | the project's own measure of LU.b and of the space beside wide lines on the drawn comparator |
| `make layout-png` | renders doc/img/cmp_pair_layout.png from the GDS |
| `make trip CORNER=ss VDD=1.08 TEMP=-40` | bisects the differential input over clocked decisions on the extracted comparator pair and prints both trip points against +/-125 mV |
| `make convert CORNER=tt` | runs the whole converter in ngspice, with the extracted comparator pair and the sequencer co-simulated through d_cosim and Verilator, and prints the codes of the 8 DC inputs beside their ideal codes |
| `make crossings` | every block bench at the 16 crossings of the specification's ranges, and convert at the four worst (doc/crossings.rst) |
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
drawn comparator pair: DRC, LVS, extraction and its decision row. The weytrip configuration
(kind models) holds every row of the specification and the project's own rows. Both end
SIGNOFF PASS in the run that the results below come from. signoff/pending lists no row.

The other tools come from the design machine: ngspice 45 with the kit's OSDI models, xschem,
Magic (the drawing script), Verilator 5, Icarus Verilog, OpenROAD-flow-scripts in FLOW_HOME
(the sequencer's flow, with OpenROAD, Yosys and KLayout), and the IHP SG13G2 PDK under PDK_ROOT.
Inside `signoff run`, KLayout runs the kit's DRC deck, Magic extracts and netgen compares for
LVS. The Python packages in requirements.txt include KLayout's, which reads the GDS for the
rule measure and the layout plots, and matplotlib, which draws the datasheet's plots.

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
