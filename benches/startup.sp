bias and ota start-up from a 10 us supply ramp with the clock running
.param vcm={vdd/2}

* supply, bench current and references ramp together, with the bias and ota supplies
* kept apart for their power figures
vdda vdda 0 pwl(0 0 10u {vdd})
vdda_bias supply_bias 0 pwl(0 0 10u {vdd})
vdda_ota supply_ota 0 pwl(0 0 10u {vdd})
ibias_source supply_bias ibias pwl(0 0 10u 5u)
vrefp_source vrefp 0 pwl(0 0 10u {vcm+0.25})
vrefn_source vrefn 0 pwl(0 0 10u {vcm-0.25})
vcm_source common 0 pwl(0 0 10u {vcm})
vclk_source clk_s 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclk clk_s clk 500
cclk clk 0 10f

xbias supply_bias 0 ibias vbp vbpc vbnc vbn vtail vtop bias
xclock vdda 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb lat clkgen

* ota in the amplify configuration with a zero input
rinp common bottomp 500
rinn common bottomn 500
xcsp sump bottomp cap_cmim w=18.2u l=18.2u
xcsn sumn bottomn cap_cmim w=18.2u l=18.2u
xcfp sump outp cap_cmim w=18.2u l=18.2u
xcfn sumn outn cap_cmim w=18.2u l=18.2u
xresetp sump p1 vtop 0 sg13_lv_nmos w=2u l=0.3u ng=1
xresetn sumn p1 vtop 0 sg13_lv_nmos w=2u l=0.3u ng=1
xota supply_ota 0 sumn sump outp outn vbp vbpc vbnc vbn vrefp vrefn p1 p1b p2 p2b ota
xbankp outp vtop cap_cmim w=25.8u l=25.8u
xbankn outn vtop cap_cmim w=25.8u l=25.8u

* replica of the comparator tail reference, to read the vtail current
evtail_copy tail_copy 0 vtail 0 1
vtail_meter tail_copy tail_replica 0
xtail_replica tail_replica vtail 0 0 sg13_lv_nmos w=2u l=1u ng=1

* comparators on the ota outputs
xcomparators vdda 0 outp outn vrefp vrefn lat p1 p1b vtail dhi dlo cmp_pair
cdhi dhi 0 5f
cdlo dlo 0 5f

.control
save v(vbp) v(vbpc) v(vbnc) v(vbn) v(vtail) v(vtop) v(outp) v(outn)
+ i(vdda_bias) i(vdda_ota) i(vtail_meter) v(supply_bias) v(supply_ota)
tran 5n 25u
let output_cm = (v(outp)+v(outn))/2

* levels, tail current and power over the last cycle
let bias_draw = -i(vdda_bias)*v(supply_bias)
let ota_draw = -i(vdda_ota)*v(supply_ota)
meas tran bias_power avg bias_draw from=24u to=25u
meas tran ota_power avg ota_draw from=24u to=25u
meas tran tail_current find i(vtail_meter) at=24.99u
let bias_power_uw = bias_power*1e6
let ota_power_uw = ota_power*1e6
let tail_current_ua = tail_current*1e6
print bias_power_uw ota_power_uw tail_current_ua

* Switched nets are sampled at the end of each phase against their own final value
* in that phase, so the periodic switching kicks do not count as start-up.
let settle_us = 0
foreach net vbp vbpc vbnc vbn vtail vtop output_cm
  let wave = $net
  meas tran final_amplify find wave at=24.99u
  meas tran final_reset find wave at=24.49u
  let last_outside = 0
  let cycle = 1
  while cycle < 25
    let instant = cycle*1u-10n
    meas tran sample find wave at=$&instant
    if abs(sample-final_amplify) > 0.02*abs(final_amplify)
      let last_outside = instant
    end
    let instant = cycle*1u-510n
    meas tran sample find wave at=$&instant
    if abs(sample-final_reset) > 0.02*abs(final_reset)
      let last_outside = instant
    end
    let cycle = cycle+1
  end
  let settle_$net = last_outside/1u-10
  if settle_$net < 0
    let settle_$net = 0
  end
  let level_$net = final_amplify
  print level_$net settle_$net
  if settle_$net > settle_us
    let settle_us = settle_$net
  end
end
print settle_us
.endc
.end
