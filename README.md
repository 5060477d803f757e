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
make where they are missing). `make check` builds everything from source, runs the tests and then
`signoff run signoff/weytrip.toml`, and prints signoff/pending. CI runs exactly these two commands
(.ci/run).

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
                   |  code[8:0], valid                       |
 ibias --> bias --> vbp vbpc vbnc vbn vtop (ota, mdac), vtail +
```

## Results

RESULTS_TABLE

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
an exact copy of the specification's lock.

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
