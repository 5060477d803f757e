mdac residue settling after a full-scale step
.include $ROOT/spice/weytrip.spice

* A full-scale input gives the largest residue, 2 vin - VREF = 0.5 V. The stage is symmetric,
* so a negative input mirrors this step.
.param vin=0.5
.param vcm={vdd/2}
.param positive={vin > 0 ? vdd : 0}
.param negative={vin < 0 ? vdd : 0}

* power-up ramp of 1 us on every source, from zero (uic), because the operating point with the
* select latches holding and bank B floating does not converge reliably
vdda vdda 0 pwl(0 0 1u {vdd})
vrefp_source vrefp_s 0 pwl(0 0 1u {vcm+0.25})
vrefn_source vrefn_s 0 pwl(0 0 1u {vcm-0.25})
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
ibias vdda ibias pwl(0 0 1u 5u)

* pin and wire capacitance of the references and the bias input
cvrefp vrefp 0 1p
cvrefn vrefn 0 1p
cibias ibias 0 1p

* input through the source impedance
vinp_source vinp_s 0 pwl(0 0 1u {vcm+vin/2})
vinn_source vinn_s 0 pwl(0 0 1u {vcm-vin/2})
rinp vinp_s vinp 500
rinn vinn_s vinn 500

* Phase 1 lasts through the ramp. Four cycles of sample and hold bring the ota's output common
* mode near its final value, then a float phase and one amplify phase held for 5 us follow.
vclock clock_s 0 pwl(0 0 1u {vdd} 1.5u {vdd} 1.501u 0 2u 0 2.001u {vdd} 2.5u {vdd} 2.501u 0
+ 3u 0 3.001u {vdd} 3.5u {vdd} 3.501u 0 4u 0 4.001u {vdd} 4.5u {vdd} 4.501u 0
+ 5u 0 5.001u {vdd} 5.5u {vdd} 5.501u 0)
rclock clock_s clk 50
cclock clk 0 10f

* selects from the sequencer, 1 ns after clk falls, through its driver resistance
vin_a in_a_s 0 pwl(0 0 1u {vdd} 4.502u {vdd} 4.503u 0)
vamp_a amp_a_s 0 pwl(0 0 1u {vdd})
vhold hold_s 0 pwl(0 0 1u {vdd} 5.502u {vdd} 5.503u 0)
vdp dp_s 0 pwl(0 0 5.502u 0 5.503u {positive})
vdn dn_s 0 pwl(0 0 5.502u 0 5.503u {negative})
rin_a in_a_s in_a 1k
ramp_a amp_a_s amp_a 1k
rhold hold_s hold 1k
rdp dp_s dp 1k
rdn dn_s dn 1k

xdut vdda 0 vinp vinn vrefp vrefn ibias clk dhi dlo amp_a in_a hold dp dn weytrip

.save v(vdda) v(xdut.p2) v(xdut.outp) v(xdut.outn)

.control
* The step is limited to 2 ns, as in the convert bench. With 10 ns the time step stopped at a
* comparator decision at fast.
tran 2n 10.5u uic
meas tran supply find v(vdda) at=1.2u
let half = supply / 2
meas tran amplify_start when v(xdut.p2)=$&half rise=1 td=5.4u
let early = amplify_start + 400e-9
let late = amplify_start + 4.98e-6
let residue = v(xdut.outp) - v(xdut.outn)
meas tran held find residue at=4.995u
meas tran residue_final find residue at=$&late

* Measures keep 7 digits, so the error is taken from a difference vector rather than as the
* difference of two measures.
let error = residue - residue_final
meas tran error_400ns find error at=$&early
let absolute = abs(error)
meas tran settled_at when absolute=1e-3 fall=last td=5.5u
let held_mv = held * 1000
let residue_mv = residue_final * 1000
let ideal_mv = (2 * held - 0.5 * held / abs(held)) * 1000
let error_mv = abs(error_400ns) * 1000
let error_uv = error_mv * 1000
let settle_1mv_ns = (settled_at - amplify_start) * 1e9
print held_mv residue_mv ideal_mv settle_1mv_ns error_uv
print error_mv
.endc
.end
