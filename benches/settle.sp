mdac residue settling after a full-scale step
.include $ROOT/spice/weytrip.spice

.param vin=0.45
.param vcm={vdd/2}

* supplies and references
vdda vdda 0 {vdd}
vrefp_source vrefp_s 0 {vcm+0.25}
vrefn_source vrefn_s 0 {vcm-0.25}
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
ibias vdda ibias 5u

* input through the source impedance
vinp_source vinp_s 0 {vcm+vin/2}
vinn_source vinn_s 0 {vcm-vin/2}
rinp vinp_s vinp 500
rinn vinn_s vinn 500

* The clock starts high, so that the operating point is taken in phase 1 with
* the summing nodes reset. Four cycles of sample and hold bring the ota's output
* common mode near its final value, then a float phase and one amplify phase
* held for 5 us follow. The residue 400 ns in is the same as in a normal 495 ns
* phase.
vclock clock_s 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 1u 0 1.001u {vdd} 1.5u {vdd} 1.501u 0
+ 2u 0 2.001u {vdd} 2.5u {vdd} 2.501u 0 3u 0 3.001u {vdd} 3.5u {vdd} 3.501u 0
+ 4u 0 4.001u {vdd} 4.5u {vdd} 4.501u 0)
rclock clock_s clk 50

* selects change 1 ns after clk falls
vin_a in_a 0 pwl(0 {vdd} 3.502u {vdd} 3.503u 0)
vamp_a amp_a 0 {vdd}
vhold hold 0 pwl(0 {vdd} 4.502u {vdd} 4.503u 0)
vdp dp 0 pwl(0 0 4.502u 0 4.503u {vdd})
vdn dn 0 0

xdut vdda 0 vinp vinn vrefp vrefn ibias clk dhi dlo amp_a in_a hold dp dn weytrip

.save v(vdda) v(xdut.p2) v(xdut.outp) v(xdut.outn)

.control
tran 10n 9.5u
meas tran supply find v(vdda) at=0.1u
let half = supply / 2
meas tran amplify_start when v(xdut.p2)=$&half rise=1 td=4.4u
let early = amplify_start + 400e-9
let late = amplify_start + 4.98e-6
let residue = v(xdut.outp) - v(xdut.outn)
meas tran held find residue at=3.995u
meas tran residue_400ns find residue at=$&early
meas tran residue_final find residue at=$&late
let residue_mv = residue_400ns * 1000
let final_mv = residue_final * 1000
let error_mv = abs(residue_400ns - residue_final) * 1000
let held_mv = held * 1000
print held_mv residue_mv final_mv
print error_mv
.endc
.end
