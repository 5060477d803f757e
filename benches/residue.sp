mdac residue against stage input and digit, two chains of three amplify phases
.include $ROOT/spice/weytrip.spice

.param vcm={vdd/2}
.param first_input=-0.14
.param second_input=0.14

* power-up ramp of 1 us on every source, from zero (uic), as in the settle bench
vdda vdda 0 pwl(0 0 1u {vdd})
ibias vdda ibias pwl(0 0 1u 5u)
cibias ibias 0 1p

* The references come straight from the bench sources, as in the trip bench. Through 10 ohm with
* 1 pF on the pin, as in the settle bench, 2 of 10 mismatch samples at slow stopped with
* "timestep too small" at vrefp as the comparators decided.
vrefp_source vrefp 0 pwl(0 0 1u {vcm+0.25})
vrefn_source vrefn 0 pwl(0 0 1u {vcm-0.25})

* input through the source impedance, moved to the second chain's start while bank A does not sample
vinp_source vinp_s 0 pwl(0 0 1u {vcm+first_input/2} 7.502u {vcm+first_input/2} 7.503u {vcm+second_input/2})
vinn_source vinn_s 0 pwl(0 0 1u {vcm-first_input/2} 7.502u {vcm-first_input/2} 7.503u {vcm-second_input/2})
rinp vinp_s vinp 500
rinn vinn_s vinn 500

* 1 MHz clock with 1 ns edges, held high through the ramp
vclock_ramp clock_ramp 0 pwl(0 0 1u {vdd})
vclock clock_s clock_ramp pulse(0 {-vdd} 1.5u 1n 1n 499n 1u)
rclock clock_s clk 50
cclock clk 0 10f

* Four cycles of sample and hold come first, and the fourth hold starts the first chain. The output
* common mode starts up to 0.37 V low (fast) and halves each clock cycle, and 50 mV low it still
* moved the fitted gain by 0.1% in trial runs at fast. The digits follow the ideal residues, so
* that each chain comes near the edges of the digit ranges without leaving them.
*
* clk falls (us)   1.5 to 4.5   5.5     6.5    7.5    8.5     9.5     10.5   11.5
* phase 2          A holds      A, -1   B, 0   A, +1  A holds A, +1   B, 0   A, -1
* ideal input (V)  -0.14        -0.14   +0.22  +0.44  +0.14   +0.14   -0.22  -0.44

* selects 1 ns after clk falls, through the sequencer's driver resistance
vin_a in_a_s 0 pwl(0 0 1u {vdd} 4.502u {vdd} 4.503u 0 7.502u 0 7.503u {vdd} 8.502u {vdd} 8.503u 0)
vhold hold_s 0 pwl(0 0 1u {vdd} 5.502u {vdd} 5.503u 0 8.502u 0 8.503u {vdd} 9.502u {vdd} 9.503u 0)
vamp_a amp_a_s 0 pwl(0 0 1u {vdd} 6.502u {vdd} 6.503u 0 7.502u 0 7.503u {vdd} 10.502u {vdd} 10.503u 0
+ 11.502u 0 11.503u {vdd})
vdp dp_s 0 pwl(0 0 7.502u 0 7.503u {vdd} 8.502u {vdd} 8.503u 0 9.502u 0 9.503u {vdd} 10.502u {vdd} 10.503u 0)
vdn dn_s 0 pwl(0 0 5.502u 0 5.503u {vdd} 6.502u {vdd} 6.503u 0 11.502u 0 11.503u {vdd})
rin_a in_a_s in_a 1k
ramp_a amp_a_s amp_a 1k
rhold hold_s hold 1k
rdp dp_s dp 1k
rdn dn_s dn 1k

xdut vdda 0 vinp vinn vrefp vrefn ibias clk dhi dlo amp_a in_a hold dp dn weytrip

.save v(vinp) v(vinn) v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(xdut.outp) v(xdut.outn) v(hold) v(dp) v(dn)

.control
* The step is limited to 2 ns, as in the settle and convert benches. With 5 ns, 2 of 10 mismatch
* samples at tt stopped with "timestep too small" at ibias as the comparators decided.
tran 2n 11.92u uic
let residue = v(xdut.outp) - v(xdut.outn)
let input = v(vinp) - v(vinn)
write residue.raw residue input v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(hold) v(dp) v(dn)
.endc
.end
