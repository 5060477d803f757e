MDAC switches
=============

Every mdac switch that passes the signal range is a transmission gate with L = 0.3 um and a PMOS
1.5 times as wide as its NMOS. Switches to vrefp are PMOS alone, and switches to vrefn, vtop and
the summing nodes are NMOS alone, all at minimum length. The sizes come from a DC conductance
sweep at ss, 1.08 V and -40 C. There, a minimum-length NMOS and PMOS are both nearly off around
VCM (0.54 V), so a transmission gate of minimum length has a dead band in the middle of the
signal range.

Sweep
-----

``make switch-sweep`` runs scripts/switch_sweep.py and leaves its table in
build/switch_sweep.txt. For each corner the script writes one DC deck that holds every candidate
and every switch as drawn in xschem/mdac.sch (same W, L and fingers), each gate at full swing and
each switch between the swept node and a 1 mV source. The conductance is the probe current over
1 mV. The corners are ss at 1.08 V and -40 C, tt at 1.2 V and 27 C, and ff at 1.32 V and 85 C.
All three take 1.4 s together. The figures come from the kit's device models at the drawn sizes,
not from the mdac netlist.

A switch is judged over the voltages that it passes: VCM +/- 0.25 V for a transmission gate
(0.29 to 0.79 V at ss), 0.2 V to VCM - 0.25 V for an NMOS switch (vtop to vrefn), and
VCM + 0.25 V for a PMOS switch (vrefp).

Choice of length
----------------

Least conductance over VCM +/- 0.25 V of transmission gates with a 1 um NMOS:

================ ========== ========== ========== ========== ============
gate             gate um2   ss (uS)    tt (uS)    ff (uS)    ss per um2
================ ========== ========== ========== ========== ============
1/1, l=0.13      0.26       5.4        126.0      343.9      21
1/2, l=0.13      0.39       8.2        196.0      564.0      21
1/1, l=0.2       0.40       21.5       130.6      248.3      54
1/1, l=0.25      0.50       30.0       124.1      217.3      60
1/1, l=0.3       0.60       34.6       115.4      195.3      58
1/1.5, l=0.3     0.75       45.4       159.4      261.3      61
1/2, l=0.3       0.90       54.2       198.6      326.5      60
1/1, l=0.4       0.80       37.3       98.5       162.7      47
1/1, l=0.5       1.00       36.3       85.0       139.0      36
================ ========== ========== ========== ========== ============

A longer channel lowers the threshold of both devices in this kit, so the dead band at ss closes
from l = 0.13 to l = 0.25 and the conductance per gate area peaks between l = 0.25 and 0.3. Beyond
0.4 the lower drive outweighs the lower threshold. L = 0.3 with a 1.5 times wider PMOS gives the
flattest conductance over the range. The added gate area is counted in the drivers and in the
phase loads of the clock generator bench.

Drawn switches
--------------

Conductance at ss, 1.08 V, -40 C against the voltage passed (uS):

====== ============ ============ ============ ============ ============ ============
V      TG, Cs half  TG, Cf       vrefp        vrefn        top plate    sum reset
====== ============ ============ ============ ============ ============ ============
0.29   931          1862         off          540          1525         331
0.34   746          1493         off          367          1043         223
0.39   568          1136         off          222          638          133
0.44   401          802          0.1          111          324          64
0.49   255          509          0.9          39           117          21
0.54   148          296          6.3          7.6          24           4.0
0.59   99           198          33           1.0          3.3          0.5
0.64   113          225          100          0.1          0.4          off
0.69   163          325          200          off          off          off
0.74   222          445          320          off          off          off
0.79   285          570          453          off          off          off
====== ============ ============ ============ ============ ============ ============

The transmission gates are 2u / 3u for each Cs half and 4u / 6u (ng=2) for Cf, so every bottom
plate has the same time constant. The vrefp switch is a 3u PMOS, the vrefn switch a 1.5u NMOS,
the top-plate switches to vtop and to the summing node 4u NMOS (ng=2), and the summing-node reset
a 1u NMOS. The top-plate column holds for both top-plate switches.

Least conductance over the passed range and time constant with the capacitance that each switch
carries:

=================== ======= ========= ========= ========= ======== ======== ========
switch              C (pF)  ss (uS)   tt (uS)   ff (uS)   ss (ns)  tt (ns)  ff (ns)
=================== ======= ========= ========= ========= ======== ======== ========
input, Cs half      0.25    97        315       511       2.57     0.79     0.49
input, Cf           0.5     195       630       1023      2.57     0.79     0.49
output, Cs half     0.25    97        315       511       2.57     0.79     0.49
output, Cf          0.5     195       630       1023      2.57     0.79     0.49
vrefp               0.25    453       742       1068      0.55     0.34     0.23
vrefn               0.25    540       925       1199      0.46     0.27     0.21
top plate to vtop   1.0     1525      2566      3288      0.66     0.39     0.30
top plate to sum    1.0     1525      2566      3288      0.66     0.39     0.30
summing node reset  0.1     331       581       766       0.30     0.17     0.13
=================== ======= ========= ========= ========= ======== ======== ========

The transmission gates are weakest at 0.60 V at ss, 0.78 V at tt and at the top of the range at
ff.

Budget
------

The sampling time constant of one side is the 500 ohm source, the three bottom-plate gates of
bank A in parallel and the top-plate switch to vtop, in series with the 1 pF that the side
samples, each switch at its least conductance. It is 3.73 ns at ss against the budget of 5 ns,
and 1.68 ns at tt and 1.29 ns at ff.

The switches in the amplify loop are the Cf output gate, the top-plate switch to the summing node
and the reference switches. Their lowest pole, taken as the least conductance over the
capacitance carried, is 62 MHz at ss (Cf output gate). The amplify-phase loop crossover at slow is
6.44 MHz (stability bench, ``signoff sim signoff/weytrip.toml stability --corner slow``), so the
budget of three times the crossover, 19.3 MHz, is met with a factor of 3.2 to spare. The script
takes the crossover as ``--crossover-mhz``.

Note that the hold configuration crosses over at 42 MHz at slow, below three times the 62 MHz
figure. In that configuration the switches sit in series with the 1 pF of fed-back capacitance,
and their pole is set by the much smaller summing-node capacitance rather than by the 1 pF, so it
lies well above the crossover. The stability bench simulates the hold configuration with the real
switches and gives 68.1 deg of phase margin at slow.
