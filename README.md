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

Every figure below comes from the schematic (no block is drawn yet) and from one run of
`bash .ci/run` on a clean clone of this tree (commit a640ab4) with an empty HOME, on 2026-12-25
with 8 cores. The
numbers are those of its `signoff run signoff/weytrip.toml` report,
build/signoff/weytrip/report.json, which ended SIGNOFF OPEN. No figure comes from an extracted layout
or from the model, which do not exist yet. Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V,
-40 C, worst-case passives) and fast (ff, 1.32 V, 85 C, best-case passives).

| row | figure | limit | tt | slow | fast |
|---|---|---|---|---|---|
| trip_hi | upper trip error, abs(mean) + 3 sigma over 40 seeds, worst dvcm (mV) | 60 | 18.3 | 23.5 | 17.2 |
| trip_lo | lower trip error, abs(mean) + 3 sigma over 40 seeds, worst dvcm (mV) | 60 | 18.7 | 26.9 | 16.0 |
| decision | lat to output, 5 mV beyond the trip, 20 fF (ns) | 3 | | 2.16 | |
| gain | least OTA DC gain over +/-0.5 V (dB) | 60 | 66.4 | 67.4 | 67.4 |
| settle | residue error 400 ns into amplify, full-scale step (mV) | 1 | 0.0006 | 0.0002 | 0.0058 |
| stability_diff | worst differential phase margin of hold, amplify, reset (deg) | 60 | 73.5 | 68.1 | 73.8 |
| stability_cm | worst common-mode phase margin (deg) | 45 | 79.3 | 76.5 | 79.6 |
| startup | end of supply ramp to every bias within 2% (us) | 10 | 1.49 | 1.49 | 1.49 |
| clock_order | least margin of the clock generator's edge order (ns) | 0 (min) | 0.85 | 1.40 | 0.56 |
| convert_tt, convert | worst code error at the 8 DC inputs (LSB) | 2 | 1 | 0 | 0 |
| power, power_stretch | analog blocks and clock generator at 100 kS/s (uW) | 240, 120 (tt) | 54.7 | 48.5 | 62.1 |
| logic_reset | unknown outputs after reset in Icarus | 0 | 0 | | |

The trip figures are the worst of dvcm = -0.1, 0 and +0.1 V at each corner. The rows agree,
sndr, sndr_stretch, logic_bench and the three flow rows have no bench yet (the model and the
flow are not built), and they stand in signoff/pending.

Time per run, from the same sign-off run with 8 runs at once. The trip bench's budget is 5 s a
run and the convert bench's 3 minutes. The trip bench keeps to it on average but not in every
run, and the convert bench exceeds it on average under this load. A trip run alone on the
machine takes 3.9 s (`make trip CORNER=ss VDD=1.08 TEMP=-40`), and a convert
run 154 to 176 s with two at once (`make convert`).

| bench | runs | time per run | what one run is |
|---|---|---|---|
| trip | 360 | 4.9 s mean, 6.8 s most (4.9 s mean at tt) | both trip points of one seed, about 12 clocked decisions |
| decision | 1 | 6.6 s | both comparators, both signs, at slow |
| gain | 3 | 12 s | input staircase over +/-0.5 V |
| settle | 3 | 57 s | power-up, four cycles, 5 us amplify phase |
| stability | 3 | 3.1 s | three AC loops with Tian's probe |
| startup | 3 | 56 s | 10 us supply ramp with the clock running |
| clkgen | 3 | 39 s | clock generator with its real loads, two cycles |
| convert | 24 | 182 s mean, 207 s most | whole converter, one DC input, one conversion after power-up |

The whole of .ci/run took 25.9 minutes: the rows 14.3, the three planted faults 11.5, and the
build and the tests under a minute.

## Planted faults

Each planted fault is a patch in tests/faults/ that `signoff run` applies to a copy of the tree,
and then reruns the row that the fault must fail.

| fault | slip | row | result in the sign-off run |
|---|---|---|---|
| code_left_out_of_reset | the code register is left out of the sequencer's reset | logic_reset | caught |
| swapped_comparator_reference | vrefp and vrefn swapped at the comparator pair in the top | convert_tt | missed, listed in signoff/pending |
| swapped_dac_selects | dp and dn swapped at the mdac in the top | convert_tt | caught |

The swapped references move the hi trip to -125 mV and the lo trip to +125 mV. Between them the
comparators give (dlo, dhi) = (0, 1), which the sequencer reads as digit 0, so the digits and the
codes do not change.

## Commands

| command | what it does |
|---|---|
| `make` | netlists the five leaf schematics (build/netlist) and builds the sequencer's d_cosim library |
| `make trip CORNER=ss VDD=1.08 TEMP=-40` | bisects the differential input over clocked decisions and prints both trip points against +/-125 mV |
| `make convert CORNER=tt` | runs the whole converter in ngspice, with the sequencer co-simulated through d_cosim and Verilator, and prints the codes of the 8 DC inputs beside their ideal codes |
| `make sndr` | not built yet: the real-number model does not exist, so it says so and exits non-zero |
| `make ratio-sweep` | trip points over W6/W5, temperature and process |
| `make switch-sweep` | DC conductance of the switches at ss, 1.08 V, -40 C |
| `make test` | the tests of the project's own measurement code |

CORNER is tt, ss or ff. VDD and TEMP default to the corner's own (1.2 V and 27 C, 1.08 V and
-40 C, 1.32 V and 85 C).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (read
`signoff help`). It judges what the project builds and builds nothing itself. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is
listed in signoff/pending with its reason. The locked limits are in signoff/weytrip.limits.toml,
an exact copy of the specification's lock. This tree is not signed off: its run ends SIGNOFF
OPEN, because the model, the sequencer's flow and the comparator layout are not built yet and one
planted fault is missed, all listed in signoff/pending.

The other tools come from the design machine: ngspice 45 with the kit's OSDI models, xschem,
Verilator 5, Icarus Verilog, and the IHP SG13G2 PDK under PDK_ROOT.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | the leaf blocks cmp_pair, ota, mdac, clkgen and bias as xschem schematics |
| spice/ | the top level weytrip, hand-written SPICE |
| rtl/ | the sequencer in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice testbenches, one a figure group |
| weytrip/ | Python measurement code (trip-point extractor, convert runner, raw reader) |
| signoff/ | the sign-off configuration, its locked limits and the list of open items |
| tests/ | tests of the measurement code, the sequencer's reset test and the planted faults |
| doc/ | block documents, the design review table and the design-failure notes |
