Design review
=============

Each finding below is a fault of the plan shown on a concrete case worked by hand from the
specification and the plan alone, before any circuit was drawn, and the plan carries its fix.
Rows 1 to 7 come from the first pass over the plan and row 8 from a second. Rows 9 to 15 come from
a third pass over the drawn comparator, the model, the flow and the CI budget, read beside the
first clean-clone run. Rows 16 to 28 come from a pass over the built converter with both
configurations signed off, in three parts (the comparator pair with its layout and extraction,
the residue stage and the model, the sequencer with its flow and logic bench), beside a
clean-clone CI run on a fresh machine. Row 29 records a fault that a finer gain bench found
later. Rows 20 to 23 and 28 are still open. The last column names the test or run that covers each case, with its
result where it has run, and says where that test does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - ss, 1.08 V, -40 C, input common mode 0.44 V (dvcm = -0.1 V). A short-channel input pair
       leaves its tail M5 with under 60 mV of Vds, I5 falls by 13% or more and the upper trip
       point moves by +54 mV before mismatch.
     - high
     - The input pair is coupled through cap_cmim capacitors whose gate plates are reset in
       phase 1 near vrefp, so both pairs of a comparator share one common mode and both tails
       see the same drain voltage.
     - The trip bench at slow with dvcm = -0.1 V (rows trip_hi and trip_lo). In the full
       sign-off run on the schematic the least Vds - Vdsat over 40 seeds there was 136 mV (M5)
       and 103 mV (M6). On the extracted layout the bench prints the tails' drain voltages
       instead (at least 271 mV for M5 and 244 mV for M6 at slow over 40 seeds), and the trip
       points move by under 1 mV over dvcm = -0.1 to +0.1 V.
   * - 2
     - With the reference pair fully steered, the trip point is where the input pair's imbalance
       over I5 equals I6/I5, so it scales with absolute temperature. Centred at 27 C it lands at
       93 to 103 mV at -40 C and 143 to 154 mV at 85 C, and with 30 mV of 3 sigma the worst
       error reaches 57 to 63 mV against 60 mV.
     - high
     - W6/W5 is sized from trip sweeps at -40, 27 and 85 C with I6/I5 at most 0.85, and the
       ratio is given a temperature slope. The 60 mV is split as 25 mV for process and
       temperature, 5 mV for common mode and supply and 25 mV for 3 sigma of mismatch.
     - ``make ratio-sweep`` with its recorded result in the comparator document (nine points
       within -13.7 and +8.5 mV, I6/I5 at most 0.70), and rows trip_hi and trip_lo at every
       corner (23.5 and 26.9 mV at worst on the schematic, both at slow).
   * - 3
     - Four tail gates of 8 to 29 um2 lifted from vss to vtail on every lat edge take 0.14 to
       0.49 pC. Through about 10 kOhm with 5 pF of decoupling vtail droops 27 to 83 mV, and the
       tails run at 21 to 60% of their current during a 2 ns decision. A bench with an ideal
       vtail cannot show it.
     - high
     - The tail gates stay at vtail, and each tail's current is switched by a wide series NMOS
       driven by lat at full swing. The bias block is placed in the trip, decision and startup
       netlists.
     - The trip and decision benches, built with the bias block, and the startup bench with
       cmp_pair as load (1.49 us at every corner). The tail switches drop 16 mV (M15) and
       13 mV (M16) at slow. The trip and decision benches drive lat and p1 through copies of the
       clock generator's output drivers rather than the whole block, to stay within the time
       budget.
   * - 4
     - At ss, 1.08 V, -40 C minimum-length devices have thresholds near 0.63 V (NMOS) and
       0.64 V (PMOS) at a 0.54 V signal, so a transmission gate is off from about 0.45 to
       0.62 V. A gate sized at typical has about 150 kOhm there, input sampling settles to only
       3.3 time constants and the Cf output switch puts a pole at 3.9 MHz, below the 5.3 MHz
       crossover.
     - medium
     - Every switch that passes 0.29 to 0.79 V is sized from a DC conductance sweep at ss,
       1.08 V, -40 C, with longer channels where they lower the threshold, and their load is
       counted. Switches to vrefp are PMOS, those to vrefn and vtop NMOS.
     - ``make switch-sweep`` with its recorded result in the switch document (sampling time
       constant 3.73 ns at slow, lowest switch pole in the amplify loop 62 MHz against
       19.3 MHz), and rows convert (0 LSB at slow) and stability_diff (68.1 degrees at slow).
   * - 5
     - In phase 1 each OTA output carries only 0.2 to 0.3 pF against 1.5 pF in amplify. The
       common-mode loop's crossover rises 5 to 7 times, and a loop with 45 to 60 degrees in
       amplify has 20 to 28 degrees in every reset phase.
     - medium
     - The stability bench covers the reset configuration as well as hold and amplify, and
       prints the worst of the three.
     - Rows stability_diff and stability_cm, whose bench prints the worst of the hold,
       amplify and reset configurations (68.1 and 76.5 degrees at worst, both at slow).
   * - 6
     - A samples vin, the OTA adds noise in hold, and B resamples the held output. The first
       stage alone is 189 to 205 uV at tt and the total 221 to 278 uV, so sndr_stretch is missed
       (53.7 to 54.0 dB), while a model fed only the amplify-phase noise would print 54.6 dB.
     - medium
     - Bank A amplifies its own held charge in cycle 2, so the input is sampled once. The model
       adds the input's 2kT/C and, for each residue, the OTA's amplify-phase noise and the
       sampling bank's kT/C. The budget is 0.18 mV rms at the fast corner.
     - The sequencer follows the conversion table (bank A amplifies in cycle 2), which the
       convert bench exercises. The noise bench gives the OTA's amplify-phase output noise, an
       estimate from .noise (242 uV rms at tt, 281 uV at fast, OTA document). The model bench
       adds the input's 2kT/C once and, for each residue, that noise with the sampling bank's
       2kT/C, and says that the figure is an estimate (rows sndr and sndr_stretch, model
       document).
   * - 7
     - The plan's own CI items add up to 138 core-minutes. With the agreement runs, the other
       rows, fault reruns and the build, one CI run takes 25 to 34 minutes on 8 cores against
       the 30 minute aim.
     - medium
     - The trip bench takes at most 5 s a run (one decision per bisection step, bracket from
       the expected trip point). The model part of convert runs at tt only. The layout fault
       is aimed at decision. Every run and rerun is counted.
     - CI wall time and each bench's time per run, recorded in the README. In the run that the
       README reports, the trip bench takes 7.0 s a run on average (its budget is 5 s), the
       convert bench 188 s, the agreement 109 to 130 s more in each tt convert run, and the
       whole of .ci/run 28.1 minutes. The layout fault is aimed at the comparator pair's LVS, and
       the fault on the DAC selects at one mid-scale conversion (now row convert_midscale_fast,
       where no agreement runs).
   * - 8
     - Slow corner, cycle 2, d1 = +1. A routed sequencer that takes 6 ns from the falling clk
       to dp still shows large positive slack, because the flow has no port constraints, and
       the convert bench's co-simulated sequencer has no routed delays. p2 may then rise
       before the select is valid, the mdac latch closes on the previous digit, and the residue
       is wrong by VREF or more. If the clock tree delays the capture past the fall of lat
       (1 ns after clk), the precharged outputs (0, 0) are read as digit -1.
     - high
     - The flow's ports are to be constrained from the falling clk edge: selects valid within
       2 ns, and dhi and dlo held only until 1 ns after it. The clock generator's edges are
       checked against the same windows at every corner.
     - Row clock_order (bench clkgen) checks the clock generator's windows at every corner.
       The convert bench runs the co-simulated sequencer at the edges of those windows, with
       its capture 1 ns after clk falls and its selects at half swing about 2 ns after it. The
       flow's SDC (flow/sequencer.sdc) carries both windows, and the routed sequencer has
       1.04 ns of slack on the select outputs at its slow corner and 0.98 ns of hold slack on
       dhi and dlo at its fast corner (sequencer document, ``make flow``).
   * - 9
     - Once the layout, the model and the flow land, the CI run grows by about 40 core-minutes
       (model, agreement runs in the tt convert runs and their fault reruns, layout checks and
       fault, model and logic faults) beyond the 143 CPU-minutes of the first run, and the build
       runs ahead of ``signoff run``: about 34 minutes on 8 cores.
     - high
     - CPU-minutes are counted beside wall time, with limits of 200 CPU-minutes and 30 minutes
       on 8 cores. Every new fault is aimed at a short item, and a looser solver tolerance for
       the convert bench is used only if it gives the same codes at every corner and input.
     - .ci/run prints the wall and CPU time of the whole run on its last line, and the README
       records them with each bench's time per run: 28.1 minutes and 179.7 CPU-minutes in the
       run that it reports, after an earlier run of the same circuits took 30.9 minutes and
       199.9 CPU-minutes. The residue rows then read the model bench's own fit, and the trip
       bench's bracket was widened to 1.9 mV. Every new fault is aimed at a short item (the logic
       fault at the logic bench, the capacitor fault at residue_gain). reltol = 1e-3 stopped 3 of
       24 convert runs with "timestep too small" (crossings document), so the convert bench keeps
       1e-4.
   * - 10
     - The extracted layout might not reach the benches that judge the binding comparator rows:
       a configuration that lists a parent cell hides its child's layout.
     - high (partly wrong)
     - The lock holds the comparator pair's own limits. signoff/weytrip.toml gives cmp_pair its
       layout key and lists leaf cells only, and weytrip.spice has no .include lines, so trip,
       decision, settle, clkgen, startup and convert all simulate the extracted comparator.
       signoff/cmp_pair.toml takes the bias block as a plain include.
     - signoff's note on each row's netlist in the full run, carried into the README's results
       table (trip_hi, trip_lo and decision from the extracted layout in both configurations).
       The extracted nominal trips lie within 3 mV of the schematic's at every corner (comparator
       document).
   * - 11
     - The agreement would compare different draws: the stage does not cancel the OTA offset,
       so a model fed an offset spread and noise against a nominal, noiseless transient
       disagrees by 1 to 2 codes with nothing wrong.
     - medium
     - The agreement uses nominal block runs at tt, the same DC input and no model noise. The
       capacitor-ratio spread goes into the SNDR model only.
     - Row agree: after each convert run at tt without mismatch, weytrip/agree.py runs the
       trip, gain and residue decks nominally on the same corner and cells and the model at the
       same input without noise (model document). The mismatch runs print no agreement figure.
       The offset itself is row convert_mismatch, which the enlarged OTA input pair and sinks
       now meet (converter offset design notes).
   * - 12
     - A model that takes its DAC term from its own thresholds never reads the sequencer's
       selects, so a swapped dp and dn or a wrong bank order leaves logic.failures at 0.
     - medium
     - The model's stage follows the RTL's dp, dn, amp_a, in_a and hold, flags dp and dn
       together, and the logic bench forces some illegal (0, 1) digits.
     - Row logic_bench (tests/logic/logic_bench.sv around model/stage.sv, 10752 conversions
       with thresholds moved by up to 100 mV and forced (0, 1) decisions, sequencer document)
       and the planted fault dac_selects_a_cycle_late, aimed at it.
   * - 13
     - Fitting r = 2v - d VREF over every input puts half the points beyond the OTA's range and
       returns a stage gain near 1.2.
     - medium
     - One G, D and Vos are fitted only over the inputs whose ideal residue lies within range,
       with a test in which a clipped line still gives G = 2.
     - The residue bench's tests (tests/test_residue.py): an ideal line over every input, clipped
       at +/-0.55 V, gives G = 2 to 1e-6. The bench itself fits over the three ranges only and
       gives G = 1.998 at tt (MDAC document).
   * - 14
     - At about 200 CPU-minutes a 2-core machine needs over 100 minutes against CI's 120.
     - medium
     - The same budget as row 9, with CPU-minutes recorded every run.
     - CPU time in the README: 179.7 CPU-minutes then, about 90 minutes on 2 cores. The
       clean-clone run that the README reports now took 149.4 CPU-minutes and 24.0 minutes on 8
       cores, at least 75 minutes on 2 cores and up to about 135 on a machine 1.8 times slower,
       beyond CI's 120.
   * - 15
     - With vrefp and vrefn swapped at the comparator pair, hi trips at -125 mV and lo at
       +125 mV, the digits between them read (0, 1), counted as 0, and every code is unchanged,
       so the planted fault stays missed.
     - low
     - The sequencer sets a status output, digit_error, with each code when any digit of that
       conversion read (0, 1), which no working comparator pair gives. It is meant for
       production test and changes no code.
     - Rows digit_error_fast and digit_error read the flag in the convert bench (0 at every
       corner and input). The planted fault swapped_comparator_reference is aimed at
       digit_error_fast, one conversion at fast, and is caught.
   * - 16
     - The logic bench cannot fail on the sequencer's arithmetic. Its only code check is within
       1 LSB of the input, and copies of the RTL with d9 left out of the sum, with 513 in place
       of 512 in the rounding, or with the code taken from the running sum each gave 0 failures.
       The first conversion after reset and the reset values are never checked.
     - high
     - The logic bench checks every code exactly against floor((raw + 512) / 2), clipped to
       0..511, with raw summed from the digits that the sequencer saw at its falling edges by a
       reference written apart from the RTL, beside the 1 LSB check. It converts an input held
       through reset first and checks every output in reset.
     - Row logic_code (0 misses in 10753 exact checks) and the planted fault rounding_offset,
       which it catches with 5171 misses while logic_bench stays at 0 failures. The three slips
       above gave 2814, 2814 and 5171 misses (sequencer document).
   * - 17
     - rst_n enters the falling-edge registers directly, so a release inside an edge's setup
       and hold window can leave the cycle counter between two states and flag a shortened
       conversion valid.
     - medium
     - Reset asserts at once and releases through two falling-edge registers inside the
       sequencer, and the datasheet's pin table says so. The first conversion starts at the
       third falling edge after the release.
     - Row logic_release: the reset test releases rst_n 41 times from 2 ns before to 2 ns after
       a falling edge and checks each whole first conversion (0 failures, 24 of 41 with the
       rounding fault). The convert bench releases at 0.2 us for a first conversion at 2.5 us.
   * - 18
     - The routed sequencer is judged by the platform's minimal rule deck alone, with no LVS and
       no simulation of the routed netlist.
     - medium
     - The flow bench runs the kit's maximal KLayout deck, with the fifteen whole-chip density
       rules named one by one, the kit's KLayout LVS deck on the routed GDS against its netlist,
       and the reset test and the logic bench on the routed netlist with the standard cells'
       Verilog models in Icarus.
     - Rows flow_route (maximal deck counted), flow_lvs, flow_gate_logic, flow_gate_code,
       flow_gate_reset and flow_gate_release, all 0; each was made to fail by a slip in a copy of
       the routed netlist or GDS (sequencer document).
   * - 19
     - The eight convert inputs sit half an LSB from the ideal code edges, so an ideal stage
       agrees with the transistors' codes as well as the fitted model does.
     - high
     - The convert bench writes the residue of every amplify phase at tt, and the model
       predicts each from the transistor run's previous residue and digit. The limit of
       0.97 mV moves a code edge by a quarter LSB at the input.
     - Row agree_residue: 0.28 mV at most over the eight inputs at tt, against 0.94 mV for an
       ideal stage and 3.54 mV and 2.47 mV for stages at G = 1.99 and D = 0.995, which fail it at
       every input (model document).
   * - 20
     - The model's one die is three independent draws of the trip, gain and residue decks.
     - low
     - Open. It is taken up after the OTA's last change.
     - Not covered yet.
   * - 21
     - The noise estimate uses 1 pF at every corner, counts the sampling switches twice and
       leaves flicker noise out.
     - medium
     - Open. It is taken up after the OTA's last change.
     - Not covered yet.
   * - 22
     - Bank B amplifies only digit 0 in the residue bench, so D comes from bank A alone.
     - medium
     - Open. It is taken up after the OTA's last change.
     - Not covered yet.
   * - 23
     - The OTA settles to 1 mV in about half of the 400 ns that the row allows, so it draws
       more current than it needs.
     - opportunity
     - Open. It is taken up with the OTA's last change.
     - Not covered yet.
   * - 24
     - The drawn comparator releases its input gates 1.8 times later than the schematic, since
       the p1d and p1db lines ran side by side across the cell (7.9 fF between them, switching
       in opposite directions), and nothing checks the release against p2.
     - high
     - The clock generator bench reads p1d on the extracted pair and holds its fall at least
       1 ns before phase 2 starts. The p1d track now lies 1.8 um above p1db (2.02 fF between
       them), and M36 was shortened from 4u to 3u on the extracted netlist, so p1d falls 5.0,
       6.2 and 4.5 ns after p1 at tt, slow and fast.
     - Row clock_order with the new separation: p1d falls 2.60, 4.02 and 1.94 ns before phase 2
       at tt, slow and fast (1.40 ns at ff, 1.32 V, -40 C), against -2.90, -2.07 and -3.25 ns
       of margin that the first drawing gives (clock generator document).
   * - 25
     - The trip rows' input common mode of +/-100 mV tests nothing, because the bench holds it
       through the gates' reset, and C1 and C2 store a common mode that is already there.
     - high
     - The trip bench steps the common mode by dvcm together with the differential input,
       30 ns into the cycle, 1.8 ns or more after p1d has released the gates at every corner.
     - Rows trip_hi and trip_lo: 21.0, 37.7 and 17.2 mV and 22.4, 38.6 and 21.5 mV at tt, slow
       and fast against 60 mV, where the held common mode gave 27.3 and 27.4 mV at slow; the
       worst point is slow at dvcm = +0.1 V (comparator pair document, Input common mode).
   * - 26
     - ``make setup`` fails on a fresh Debian machine, because the system's python3 refuses pip
       outside a virtual environment.
     - high
     - ``make setup`` makes a virtual environment in .venv inside the clone, installing Debian's
       python3-venv where it is missing, and every make target puts .venv/bin first on PATH, so
       the post scripts and command benches that signoff starts run the same Python.
     - The clean-clone run of .ci/run of commit 30b70b6 recorded in the README, started with
       ``env -i`` so that HOME was empty and the system's python3 (3.13) came first on PATH: setup,
       tests and both configurations passed.
   * - 27
     - The crossings table predates the OTA's resize.
     - low
     - The crossings were run again with the present OTA and bias block.
     - ``make crossings``, recorded in the crossings document.
   * - 28
     - Three seeds say nothing of the converter's offset yield.
     - medium
     - Open. It is taken up after the OTA's last change.
     - Not covered yet.
   * - 29
     - At 1.08 V, 85 C the least incremental gain fell to 57.5 dB in the range's last 20 mV,
       hidden by a 0.1 V secant.
     - high
     - Weak-inversion PMOS units, 4 uA output branches, centred common mode.
     - Row gain_hot_low_supply, 65.3 dB.
