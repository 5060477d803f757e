Sequencer design notes
======================

Reset release reached the cycle counter directly
------------------------------------------------

rst_n went straight into the falling-edge registers as a synchronous reset.

Cause: a release inside the setup and hold window of a falling edge can be seen by some bits of
the cycle counter and not by others. The counter then starts between its reset value and its next
one, and a shortened conversion is flagged valid. The benches released reset mid-phase, so none
could show it.

Fix: rst_n clears two falling-edge registers, armed[0] and armed[1], at once, and only armed[1]
resets the rest. The release now reaches the counter two cycles later, always at an edge, and the
first conversion starts at the third falling edge after the release. The reset test sweeps the
release across a falling edge (row logic_release).

Logic bench blind to the sequencer's arithmetic
-----------------------------------------------

Copies of the RTL with d9 left out of the sum, with 513 in place of 512 in the rounding, or with
the code taken from the running sum all passed the logic bench.

Cause: the bench compared each code with floor(256 (v/VREF + 1)) within 1 LSB, and the RSD code
already lies within 1 LSB of it with room to spare on many inputs, so an error of one in the sum
passed.

Fix: the bench sums the digits that the sequencer sees at its falling edges itself and checks
every code exactly against floor((raw + 512) / 2) (row logic_code), beside the 1 LSB check. The
three copies then gave 2814, 5171 and 2814 exact misses.

Random thresholds differed between simulators
---------------------------------------------

The logic bench drew 7099 forced illegal digits in Verilator and 7101 in Icarus from the same seed.

Cause: the two random thresholds were drawn as the two arguments of one call, and the simulators
evaluate a call's arguments in different orders.

Fix: the bench draws them into two variables, one after the other. Both simulators now give 7101.

Unknown outputs counted where none were
---------------------------------------

The first sweep of the reset test on a faulty copy of the RTL counted 600 unknown outputs, where
the outputs printed at the same instants had no x in them.

Cause: in Icarus 13, $isunknown on the result of an automatic function that packed the outputs
returned true for outputs without x or z, from the first failed release on. What inside the
simulator causes it was not traced.

Fix: the outputs are packed into a continuous wire, and $isunknown reads the wire.
