weytrip datasheet
=================

weytrip is a 9-bit, 100 kS/s cyclic ADC hard macro on IHP SG13G2, built from sg13_lv devices
only. It runs from one 1.08 to 1.32 V rail between -40 and 85 C and takes ten cycles of a 1 MHz
clock per conversion. One 1.5-bit stage is used nine times. Its two capacitor banks take turns
around one fully differential folded-cascode OTA, so that one bank amplifies the residue while the
other samples it. The two comparators of the stage embed their thresholds at +/-VREF/4 in a second
differential pair driven by the reference, so the stage needs no ladder and the comparators draw no
static current. The sequencer adds the stage digits with redundant signed-digit (RSD)
correction.

The macro is delivered as the analog core (SPICE subcircuit weytrip, with its five leaf blocks as
xschem schematics and the comparator pair as a drawn layout) and the sequencer in SystemVerilog.
The integrator connects the sequencer between the core's comparator outputs and its select inputs.

Block diagram
-------------

::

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

Ports
-----

The table lists the pins of the analog core (subcircuit weytrip) and, from rst_n on, those of the
sequencer (module sequencer). dhi, dlo and the selects connect the two, and clk drives both. Logic
levels are 0 and vdda in every bench.

.. list-table::
   :header-rows: 1
   :widths: 16 10 46 28

   * - name
     - direction
     - description
     - levels
   * - vdda
     - supply
     - analog blocks and clock generator
     - 1.08 to 1.32 V
   * - vss
     - supply
     - ground
     - 0 V
   * - vinp, vinn
     - input
     - differential input, sampled onto 1 pF on each side by bank A
     - VCM +/- 0.25 V each, +/-0.5 V differential
   * - vrefp
     - input
     - upper reference, also the reset level of the comparators' input gates
     - VCM + 0.25 V
   * - vrefn
     - input
     - lower reference
     - VCM - 0.25 V
   * - ibias
     - input
     - bias current into the bias generator, which sinks it to vss
     - 5 uA
   * - clk
     - input
     - conversion clock; high is phase 1 (OTA reset, sampling), low is phase 2 (amplify)
     - 1 MHz, 50% duty cycle
   * - dhi, dlo
     - output
     - comparator decisions, to the sequencer; 1 above +125 mV and above -125 mV of residue
     - valid in phase 1 (see Conversion timing)
   * - amp_a, in_a, hold, dp, dn
     - input
     - selects from the sequencer: bank A amplifies, bank A samples the input, hold the input,
       stage digit +1, stage digit -1
     - change after clk falls (see Conversion timing)
   * - rst_n
     - input
     - reset of the sequencer, active low. Assertion resets every output at once. The release
       is synchronised inside the macro by two registers on the falling clk edge, so it takes
       two clock cycles, and the first conversion starts at the third falling clk edge at or
       after the release. rst_n may change at any time.
     - logic
   * - code[8:0]
     - output
     - conversion result, offset binary
     - 0 to 511
   * - valid
     - output
     - asserted for one clock period when a new code is out
     - logic
   * - digit_error
     - output
     - the conversion read the illegal digit (dlo, dhi) = (0, 1), which only a faulty comparator
       pair gives; updated with the code, for production test
     - logic

VCM is not a pin. The OTA holds its output common mode at the mean of vrefp and vrefn.

Operating conditions
--------------------

=================== ======================================= ====================================
condition           value                                   note
=================== ======================================= ====================================
supply vdda         1.08 to 1.32 V, 1.2 V typical
temperature         -40 to 85 C
clock               1 MHz, 50% duty cycle, ten cycles per   benches use 1 ns edges through
                    conversion (100 kS/s)                   50 ohm
reference           vrefp - vrefn = VREF = 0.5 V about      benches drive each through 10 ohm
                    VCM = vdda/2
input range         +/-VREF differential about VCM          benches drive each side through
                                                            500 ohm
resolution          9 bits, 1 LSB = 2 VREF / 512 = 1.953 mV
bias current        5 uA into ibias
=================== ======================================= ====================================

The ideal code of a differential input v = vinp - vinn is floor(256 (v / VREF + 1)), clipped to 0
to 511. Trip points are untrimmed.

The sign-off corners pair process, supply and temperature as follows. Runs at the other crossings
of the supply and temperature ranges, including the sf and fs processes, are recorded in the
crossings document.

====== ======= ========== ====== ====
corner process passives   supply temp
                          (V)    (C)
====== ======= ========== ====== ====
tt     tt      typical    1.2    27
slow   ss      worst-case 1.08   -40
fast   ff      best-case  1.32   85
====== ======= ========== ====== ====

Conversion timing
-----------------

A conversion takes ten clock cycles. Each cycle starts at a rising clk edge with phase 1 (clk
high), in which the OTA outputs are shorted, and ends with phase 2 (clk low), in which a bank
amplifies. The comparators decide at the start of each phase 1 on the residue that the OTA holds
at the end of the phase 2 before it, and the sequencer captures the decision at the next falling
clk edge. The decision made at the start of cycle 1 is not used. Conversions follow one another
without a gap.

===== =========================== ========================================= ===================
cycle phase 1                     phase 2                                   decision at the
                                                                            next rising clk
===== =========================== ========================================= ===================
1     bank A samples vin          bank A holds vin with both capacitors     d1 on vin
                                  fed back
2     OTA reset, banks float      bank A amplifies its own held charge,     d2
                                  r1 = 2 vin - d1 VREF, bank B samples r1
3 to  OTA reset, banks float      bank B (k odd) or A (k even) amplifies,   dk
9                                 r(k-1) = 2 r(k-2) - d(k-1) VREF, the
                                  other bank samples it
10    OTA reset                   idle, code and valid updated at the       none
                                  falling clk edge that starts this phase
===== =========================== ========================================= ===================

Each digit dk is -1, 0 or +1 for (dlo, dhi) = (0, 0), (1, 0) or (1, 1), and the illegal (0, 1)
counts as 0 and sets digit_error. The sequencer forms raw = sum of dk 2^(9-k) and code =
floor((raw + 512) / 2), clipped to 0 to 511. The input is sampled when p1e falls, just after the
falling clk edge of cycle 1. code, digit_error and valid change at the falling clk edge of cycle
10, 9.5 us after the conversion starts. valid stays high for one clock period, and code holds
until the next conversion's result, 10 us later. After reset the first conversion starts with the
phase 1 that ends at the third falling clk edge at or after the release of rst_n, and its code
and valid come out at the twelfth.

Within a cycle the clock generator orders its edges as below. The minimum is what the row
clock_order holds at every corner, and the tt column comes from the clkgen bench on the schematic
with the extracted comparator pair (clock generator document, section Clock order).

=========== ================================================ ======= ========
edge        event                                            minimum tt
                                                             (ns)    (ns)
=========== ================================================ ======= ========
clk rises   p2e falls, then lat rises                        0       3.31
clk rises   lat rises to p2 falls                            3       74.1
clk rises   p2 falls to p1 or p1e rises                      1       2.71
clk falls   the sequencer captures dhi and dlo, and its
            selects are valid at most 2 ns after clk falls
clk falls   clk falls to lat falls                           1       2.18
clk falls   p1e falls to p1 falls (p1e is the sample         0.5     1.35
            instant)
clk falls   p1 falls to p2 or p2e rises                      1       7.62
clk falls   clk falls to p2 or p2e rises                     4       9.59
clk falls   the comparator pair's p1d falls, releasing its   1       2.60
            input gates, to p2 or p2e rises
=========== ================================================ ======= ========

The comparators' outputs are valid once the decision time of the row decision (electrical
characteristics) has passed after lat rises. They return to 0 when lat falls, so they are valid
only during phase 1. Phase 1 lasts about 420 ns and phase 2 about 570 ns, and the row settle
reads the residue 400 ns into phase 2.

.. image:: img/conversion_timing.png

One conversion of an input of +0.29004 V at tt from ``make conversion-timing`` (scripts/
plot_timing.py, one run of the convert bench on the schematic with the extracted comparator pair),
which gives code 404, the ideal code.

Electrical characteristics
--------------------------

The figures are those of the sign-off reports of one run of ``bash .ci/run`` on a clean clone of
commit d37f0aa (the README's results come from the same run). The run column names the bench of
that run. Limits are the specification's, apart from the project's own rows (gain_hot_low_supply,
clock_order, convert_mismatch, convert_midscale_fast, digit_error_fast, digit_error,
agree_residue, residue_gain, residue_gain_tt, residue_dac_step, and the logic and flow rows
beyond logic_bench and logic_reset). The flow rows have no corner of their own: the flow times
its slow and fast corners in one run, and the figure stands in the tt column.

Against the clean-clone run of commit 30b70b6 that this table showed before, the OTA's output
stacks and common-mode level were redesigned for its gain at 1.08 V and 85 C, the bias block took
the OTA's new unit devices, and the gain rows read the least incremental gain at the ends of the
range. The gain at 1.08 V and 85 C went from 57.5 to 59.4 dB on the present bench to 65.3 to
66.6 dB, power from 54.8, 48.6 and 62.3 uW to 49.1, 43.6 and 55.9 uW at tt, slow and fast, and the
model's SNDR by +0.14, +0.21 and -0.05 dB. The trip points moved by 0.4 mV at most.

.. list-table::
   :header-rows: 1
   :widths: 15 27 9 7 7 7 14 14

   * - row
     - figure
     - limit
     - tt
     - slow
     - fast
     - source
     - run
   * - trip_hi
     - upper trip error from +125 mV, abs(mean) + 3 sigma over 40 seeds, worst of dvcm = -0.1,
       0, +0.1 V (mV)
     - 60
     - 21.0
     - 37.8
     - 16.8
     - extracted layout
     - trip
   * - trip_lo
     - lower trip error from -125 mV, as trip_hi (mV)
     - 60
     - 22.6
     - 38.5
     - 21.4
     - extracted layout
     - trip
   * - decision
     - lat to output, 5 mV beyond the trip, 20 fF (ns)
     - 3
     -
     - 2.49
     -
     - extracted layout
     - decision (both configurations)
   * - gain
     - least incremental OTA DC gain over +/-0.5 V (dB)
     - 60 min
     - 74.2
     - 74.1
     - 73.9
     - schematic
     - gain
   * - gain_hot_low_supply
     - the same at 1.08 V and 85 C, with each corner's transistors and passives (dB)
     - 60 min
     - 66.1
     - 65.3
     - 66.6
     - schematic
     - gain
   * - settle
     - residue error 400 ns into amplify, full-scale step (mV)
     - 1
     - 0.0051
     - 0.0011
     - 0.0073
     - schematic, extracted cmp_pair
     - settle
   * - stability_diff
     - worst differential phase margin of hold, amplify and reset (deg)
     - 60 min
     - 73.6
     - 67.2
     - 73.9
     - schematic
     - stability
   * - stability_cm
     - worst common-mode phase margin (deg)
     - 45 min
     - 83.4
     - 79.7
     - 83.9
     - schematic
     - stability
   * - startup
     - end of the supply ramp to every bias within 2% (us)
     - 10
     - 1.49
     - 0
     - 1.49
     - schematic, extracted cmp_pair
     - startup
   * - clock_order
     - least margin of the clock generator's edge order (ns)
     - 0 min
     - 0.85
     - 1.40
     - 0.56
     - schematic, extracted cmp_pair
     - clkgen
   * - convert_tt, convert
     - worst code error at the 8 DC inputs (LSB)
     - 2
     - 1
     - 0
     - 1
     - schematic, extracted cmp_pair
     - convert
   * - convert_midscale_fast
     - code error at +0.03418 V, fast corner (LSB)
     - 2
     -
     -
     - 0
     - schematic, extracted cmp_pair
     - convert
   * - convert_mismatch
     - code error at +0.03418 V, 3 mismatch seeds (LSB)
     - 2
     - 2
     -
     -
     - schematic, extracted cmp_pair
     - convert
   * - digit_error_fast, digit_error
     - conversions that read the illegal digit (0, 1); digit_error_fast at +0.03418 V
     - 0
     - 0
     - 0
     - 0
     - schematic, extracted cmp_pair
     - convert
   * - power
     - analog blocks and clock generator with the bias current, 100 kS/s, worst of the 8 inputs
       (uW); the limit holds at tt
     - 240
     - 49.1
     - 43.6
     - 55.9
     - schematic, extracted cmp_pair
     - convert
   * - power_stretch
     - the same, stretch (uW)
     - 120
     - 49.1
     -
     -
     - schematic, extracted cmp_pair
     - convert
   * - agree
     - model codes against transistor codes at the 8 DC inputs (LSB)
     - 1
     - 1
     -
     -
     - model against schematic and extracted cmp_pair
     - convert, its agreement post script
   * - agree_residue
     - largest difference of each amplify phase's residue from the model's prediction from that
       phase's input and digit, 8 DC inputs (mV)
     - 0.97
     - 0.29
     -
     -
     - model against schematic and extracted cmp_pair
     - convert, its agreement post script
   * - sndr
     - SNDR for a -1 dBFS sine, 4096 conversions (dB); the noise is an estimate from .noise
     - 52 min
     - 54.54
     - 54.68
     - 54.32
     - model
     - model
   * - sndr_stretch
     - the same, stretch (dB)
     - 54 min
     - 54.54
     - 54.68
     - 54.32
     - model
     - model
   * - residue_gain
     - stage gain G of the model's die (seed 7)
     - 1.99 to 2.01
     - 1.9981
     - 1.9984
     - 2.0015
     - schematic, extracted cmp_pair
     - model, its residue run
   * - residue_gain_tt
     - the same, typical corner only
     - 1.99 to 2.01
     - 1.9981
     -
     -
     - schematic, extracted cmp_pair
     - model, its residue run
   * - residue_dac_step
     - DAC step D of the model's die
     - 0.995 to 1.005
     - 0.9994
     - 0.9994
     - 0.9998
     - schematic, extracted cmp_pair
     - model, its residue run
   * - logic_bench
     - failed checks of the self-checking sequencer bench around the model, 10752 conversions
     - 0
     - 0
     -
     -
     - RTL and model (Verilator)
     - logic
   * - logic_reset
     - unknown outputs after reset
     - 0
     - 0
     -
     -
     - RTL (Icarus)
     - logic
   * - logic_code
     - codes unequal to floor((raw + 512) / 2) of the digits that the sequencer saw, 10753
       conversions
     - 0
     - 0
     -
     -
     - RTL and model (Verilator)
     - logic
   * - logic_release
     - releases of rst_n from 2 ns before to 2 ns after a falling edge whose first conversion is
       not whole and right
     - 0
     - 0
     -
     -
     - RTL (Icarus)
     - logic
   * - flow_setup
     - worst setup slack of the routed sequencer, slow and fast, 5% derate (ns)
     - 0 min
     - 0.995
     -
     -
     - routed sequencer
     - flow
   * - flow_hold
     - worst hold slack, as flow_setup (ns)
     - 0 min
     - 0.126
     -
     -
     - routed sequencer
     - flow
   * - flow_route
     - routing, antenna and DRC violations of the routed sequencer, the kit's maximal rule deck
     - 0
     - 0
     -
     -
     - routed sequencer
     - flow
   * - flow_lvs
     - unmatched circuits, pins, devices and nets, the kit's KLayout LVS of the routed GDS
     - 0
     - 0
     -
     -
     - routed sequencer
     - flow
   * - flow_gate_logic, flow_gate_code
     - failed checks and exact-code misses of the logic bench on the routed netlist
     - 0
     - 0
     -
     -
     - routed netlist (Icarus)
     - flow
   * - flow_gate_reset, flow_gate_release
     - unknown outputs in and after reset, and failed releases, reset test on the routed netlist
     - 0
     - 0
     -
     -
     - routed netlist (Icarus)
     - flow

The codes under mismatch sit at the limit of 2 LSB in two of the three seeds. The stage does not
cancel its own offset, so a mismatch draw moves every code of a conversion by the same amount;
the OTA's input pair and sinks are sized so that its offset spread is about 1.2 mV (residue
amplifier document). The drawn comparator pair passes the kit's DRC deck and LVS in its own
sign-off configuration and occupies 3012 um2. The model's DNL and INL at the worst SNDR corner
(main curves) are within +/-0.11 and +/-0.14 LSB.

Changes from the published comparator
-------------------------------------

Each comparator follows section 4, "Proposed comparator", of "A CMOS Dynamic Comparator for
Pipelined ADCs with Improved Speed/Power Ratio" (Liu Ke and Yang Haigang, Chinese Journal of
Semiconductors, January 2008), which was built in 0.35 um CMOS at 3.3 V. Two switched-current
differential pairs, one driven by the input and one by the reference, feed a cross-coupled latch
with PMOS reset accelerators. The changes below were needed to carry it to sg13_lv devices at
1.2 V. The comparator pair document gives the sizes and the runs behind them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - change
     - reason at 1.2 V
   * - The input pair is coupled to the OTA outputs through MIM capacitors, and its gates are
       reset to vrefp in phase 1 while the OTA outputs are shorted.
     - A DC-coupled input pair at a low input common mode leaves its tail with almost no
       headroom at the slow corner, and the tail current and the trip then follow the common
       mode. With the reset, both pairs start each decision from one common mode whatever the
       input's. A common-mode step of +/-0.1 V after the reset moves the trips by 2 to 9 mV.
   * - The tail gates stay at vtail from the bias block, and each tail is switched by a series
       NMOS driven by lat.
     - The published circuit switches the tail gates with the latch clock. At 1.2 V the tails
       must run from a bias level, and switching their gates would draw their gate charge from
       vtail at every lat edge and let it droop during the decision.
   * - The threshold is set by the ratio of the tails (W6/W5) and the input pair's inversion
       level, and was found by sweeping the trip bench, not by the width ratio W3/W1.
     - The 0.5 V reference steers the reference pair hard at 1.2 V, so the trip is where
       the input pair's imbalance matches the reference tail's current, and the square-law
       relation between W3/W1 and the threshold no longer holds.
   * - The input tail is drawn shorter than the vtail reference device (L = 0.7 um against
       1 um), so that I6/I5 falls as the temperature rises.
     - The input pair works in moderate inversion, where the trip grows with absolute
       temperature. The falling current ratio cancels most of that drift, and the nominal trips
       stay within 15.4 mV of +/-125 mV from -40 to 85 C at every process at 1.2 V (curve below).

Main curves
-----------

.. image:: img/trip_temperature.png

Trip points of the extracted comparator pair against temperature at tt, ss, ff, sf and fs, 1.2 V,
dvcm = 0, without mismatch, with the ideal +/-125 mV and the +/-60 mV limits, from ``make
trip-temperature``.

.. image:: img/residue_settling.png

Residue of the six amplify phases of the residue bench at tt against the time since p2 rose, and
its distance from the value at the end of the phase, with the read instant at 400 ns marked. From
``make plot-settling`` (scripts/plot_settling.py), on the schematic with the extracted comparator
pair.

.. image:: img/model_spectrum.png

Output spectrum of the model for a -1 dBFS sine of 4096 conversions at the worst of the three
corners (ff), from ``make model-plots`` (scripts/plot_model.py). The model's noise is an estimate
from .noise and kT/C.

.. image:: img/model_linearity.png

DNL and INL of the model at the same corner, from the code histogram of a ramp of 65536
conversions with the estimated noise, from the same command: DNL from -0.10 to +0.11 LSB and INL
from -0.13 to +0.14 LSB.

.. image:: img/cmp_pair_layout.png

The drawn comparator pair (60.3 um by 50.0 um), rendered from build/layout/cmp_pair.gds by ``make
layout-png``.

.. image:: img/sequencer_layout.png

The sequencer routed on sg13g2_stdcell by the kit's stock OpenROAD flow (Metal1 to TopMetal2),
from ``make flow-png``.
