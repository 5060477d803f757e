ota loop gain by Tian's probe in the hold, amplify and reset configurations
.param vcm={vdd/2}

vdda vdda 0 {vdd}
vrefp_source vrefp 0 {vcm+0.25}
vrefn_source vrefn 0 {vcm-0.25}
vcm_source vcm 0 {vcm}
vhigh high 0 {vdd}
vlow low 0 0

.subckt gate a b on off vdd vss
xn a on b vss sg13_lv_nmos w=2u l=0.3u ng=1
xp a off b vdd sg13_lv_pmos w=2u l=0.3u ng=1
.ends

.subckt nswitch a b on vss
xn a on b vss sg13_lv_nmos w=2u l=0.3u ng=1
.ends

* hold: bank A with both caps fed back, bank B idle
ibias_hold vdda ibias_hold 5u
xbias_hold vdda 0 ibias_hold vbp_hold vbpc_hold vbnc_hold vbn_hold vtail_hold vtop_hold bias
xota_hold vdda 0 inp_hold inn_hold outp_hold outn_hold vbp_hold vbpc_hold vbnc_hold vbn_hold
+ vrefp vrefn low high high low ota
vdiff_hold_p loadp_hold outp_hold dc 0 ac 0
vdiff_hold_n outn_hold loadn_hold dc 0 ac 0
idiff_hold_p 0 outp_hold dc 0 ac 0
idiff_hold_n outn_hold 0 dc 0 ac 0
xgate_hold_p loadp_hold bottomp_hold high low vdda 0 gate
xgate_hold_n loadn_hold bottomn_hold high low vdda 0 gate
xcf_hold_p topp_hold bottomp_hold cap_cmim w=18.2u l=18.2u
xcs_hold_p topp_hold bottomp_hold cap_cmim w=18.2u l=18.2u
xcf_hold_n topn_hold bottomn_hold cap_cmim w=18.2u l=18.2u
xcs_hold_n topn_hold bottomn_hold cap_cmim w=18.2u l=18.2u
xtop_hold_p topp_hold inn_hold high 0 nswitch
xtop_hold_n topn_hold inp_hold high 0 nswitch
xcomparator_hold_p loadp_hold 0 cap_cmim w=5u l=5u
xcomparator_hold_n loadn_hold 0 cap_cmim w=5u l=5u

* amplify: Cf fed back, Cs on the references, bank B sampling the output
ibias_amplify vdda ibias_amplify 5u
xbias_amplify vdda 0 ibias_amplify vbp_amplify vbpc_amplify vbnc_amplify vbn_amplify vtail_amplify vtop_amplify bias
xota_amplify vdda 0 inp_amplify inn_amplify outp_amplify outn_amplify vbp_amplify vbpc_amplify vbnc_amplify vbn_amplify
+ vrefp vrefn low high high low ota
vdiff_amplify_p loadp_amplify outp_amplify dc 0 ac 0
vdiff_amplify_n outn_amplify loadn_amplify dc 0 ac 0
idiff_amplify_p 0 outp_amplify dc 0 ac 0
idiff_amplify_n outn_amplify 0 dc 0 ac 0
xgate_amplify_p loadp_amplify feedbackp_amplify high low vdda 0 gate
xgate_amplify_n loadn_amplify feedbackn_amplify high low vdda 0 gate
xcf_amplify_p topp_amplify feedbackp_amplify cap_cmim w=18.2u l=18.2u
xcf_amplify_n topn_amplify feedbackn_amplify cap_cmim w=18.2u l=18.2u
xcs_amplify_p topp_amplify referencep_amplify cap_cmim w=18.2u l=18.2u
xcs_amplify_n topn_amplify referencen_amplify cap_cmim w=18.2u l=18.2u
xrefp_amplify referencep_amplify low vrefp vdda sg13_lv_pmos w=2u l=0.3u ng=1
xrefn_amplify referencen_amplify high vrefn 0 sg13_lv_nmos w=2u l=0.3u ng=1
xtop_amplify_p topp_amplify inn_amplify high 0 nswitch
xtop_amplify_n topn_amplify inp_amplify high 0 nswitch
xsample_amplify_p loadp_amplify samplep_amplify high low vdda 0 gate
xsample_amplify_n loadn_amplify samplen_amplify high low vdda 0 gate
xbank_amplify_p sampletopp_amplify samplep_amplify cap_cmim w=25.8u l=25.8u
xbank_amplify_n sampletopn_amplify samplen_amplify cap_cmim w=25.8u l=25.8u
xsampletop_amplify_p sampletopp_amplify vtop_amplify high 0 nswitch
xsampletop_amplify_n sampletopn_amplify vtop_amplify high 0 nswitch
xcomparator_amplify_p loadp_amplify 0 cap_cmim w=5u l=5u
xcomparator_amplify_n loadn_amplify 0 cap_cmim w=5u l=5u

* reset: outputs shorted, banks off, summing nodes held at vtop
ibias_reset vdda ibias_reset 5u
xbias_reset vdda 0 ibias_reset vbp_reset vbpc_reset vbnc_reset vbn_reset vtail_reset vtop_reset bias
xota_reset vdda 0 inp_reset inn_reset outp_reset outn_reset vbp_reset vbpc_reset vbnc_reset vbn_reset
+ vrefp vrefn high low low high ota
xbanka_reset_p outp_reset vcm low high vdda 0 gate
xbanka_reset_n outn_reset vcm low high vdda 0 gate
xbankb_reset_p outp_reset vcm low high vdda 0 gate
xbankb_reset_n outn_reset vcm low high vdda 0 gate
xhold_reset_p inp_reset vtop_reset high 0 nswitch
xhold_reset_n inn_reset vtop_reset high 0 nswitch
xcomparator_reset_p outp_reset 0 cap_cmim w=5u l=5u
xcomparator_reset_n outn_reset 0 cap_cmim w=5u l=5u

* common-mode probes across the series resistor of each cmfb net
vcm_hold xota_hold.cmfb_gate xota_hold.cmfb dc 0 ac 0
icm_hold 0 xota_hold.cmfb dc 0 ac 0
vcm_amplify xota_amplify.cmfb_gate xota_amplify.cmfb dc 0 ac 0
icm_amplify 0 xota_amplify.cmfb dc 0 ac 0
vcm_reset xota_reset.cmfb_gate xota_reset.cmfb dc 0 ac 0
icm_reset 0 xota_reset.cmfb dc 0 ac 0

* The switched-capacitor loop has no dc path, so ideal loops through 1 MH inductors set the
* operating point that the switching would reach. They are open above a few kilohertz, where the sweep starts.
edc_hold_p dcp_hold 0 value={v(loadp_hold)-vcm+v(vtop_hold)}
edc_hold_n dcn_hold 0 value={v(loadn_hold)-vcm+v(vtop_hold)}
ldc_hold_p dcp_hold inn_hold 1e6
ldc_hold_n dcn_hold inp_hold 1e6
edc_amplify_p dcp_amplify 0 value={v(loadp_amplify)-vcm+v(vtop_amplify)}
edc_amplify_n dcn_amplify 0 value={v(loadn_amplify)-vcm+v(vtop_amplify)}
ldc_amplify_p dcp_amplify inn_amplify 1e6
ldc_amplify_n dcn_amplify inp_amplify 1e6
ecmdc_hold cmdc_hold 0 value={v(vbn_hold)+0.3*tanh(20*((v(outp_hold)+v(outn_hold))/2-vcm))}
lcmdc_hold cmdc_hold xota_hold.cmfb 1e6
ecmdc_amplify cmdc_amplify 0 value={v(vbn_amplify)+0.3*tanh(20*((v(outp_amplify)+v(outn_amplify))/2-vcm))}
lcmdc_amplify cmdc_amplify xota_amplify.cmfb 1e6
ecmdc_reset cmdc_reset 0 value={v(vbn_reset)+0.3*tanh(20*((v(outp_reset)+v(outn_reset))/2-vcm))}
lcmdc_reset cmdc_reset xota_reset.cmfb 1e6

* starting guesses, without which the operating point fails at ss, 1.32 V, -40 C
.nodeset v(vbp_hold)={vdd-0.45} v(vbpc_hold)={vdd-0.6} v(vbnc_hold)=0.45 v(vbn_hold)=0.35
.nodeset v(vbp_amplify)={vdd-0.45} v(vbpc_amplify)={vdd-0.6} v(vbnc_amplify)=0.45 v(vbn_amplify)=0.35
.nodeset v(vbp_reset)={vdd-0.45} v(vbpc_reset)={vdd-0.6} v(vbnc_reset)=0.45 v(vbn_reset)=0.35
.nodeset v(outp_hold)={vcm} v(outn_hold)={vcm} v(outp_amplify)={vcm} v(outn_amplify)={vcm}
+ v(outp_reset)={vcm} v(outn_reset)={vcm}

.control
op
print v(outp_hold) v(outn_hold) v(outp_amplify) v(outp_reset) v(inp_hold) v(inp_amplify)
+ v(xota_hold.cmfb) v(vbn_hold)

* differential voltage and current, then common-mode voltage and current
alter vdiff_hold_p acmag=1
alter vdiff_hold_n acmag=1
alter vdiff_amplify_p acmag=1
alter vdiff_amplify_n acmag=1
ac dec 20 10k 10g
alter vdiff_hold_p acmag=0
alter vdiff_hold_n acmag=0
alter vdiff_amplify_p acmag=0
alter vdiff_amplify_n acmag=0
alter idiff_hold_p acmag=1
alter idiff_hold_n acmag=1
alter idiff_amplify_p acmag=1
alter idiff_amplify_n acmag=1
ac dec 20 10k 10g
alter idiff_hold_p acmag=0
alter idiff_hold_n acmag=0
alter idiff_amplify_p acmag=0
alter idiff_amplify_n acmag=0
alter vcm_hold acmag=1
alter vcm_amplify acmag=1
alter vcm_reset acmag=1
ac dec 20 10k 10g
alter vcm_hold acmag=0
alter vcm_amplify acmag=0
alter vcm_reset acmag=0
alter icm_hold acmag=1
alter icm_amplify acmag=1
alter icm_reset acmag=1
ac dec 20 10k 10g

* Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -(ac1.v(outp_hold)-ac1.v(outn_hold))/(ac1.v(loadp_hold)-ac1.v(loadn_hold))
let through = (-ac2.i(vdiff_hold_p)-ac2.i(vdiff_hold_n))/2
let ti = (1-through)/through
let t_hold_diff = (tv*ti-1)/(tv+ti+2)
let tv = -(ac1.v(outp_amplify)-ac1.v(outn_amplify))/(ac1.v(loadp_amplify)-ac1.v(loadn_amplify))
let through = (-ac2.i(vdiff_amplify_p)-ac2.i(vdiff_amplify_n))/2
let ti = (1-through)/through
let t_amplify_diff = (tv*ti-1)/(tv+ti+2)
let tv = -ac3.v(xota_hold.cmfb)/ac3.v(xota_hold.cmfb_gate)
let through = -i(vcm_hold)
let ti = (1-through)/through
let t_hold_cm = (tv*ti-1)/(tv+ti+2)
let tv = -ac3.v(xota_amplify.cmfb)/ac3.v(xota_amplify.cmfb_gate)
let through = -i(vcm_amplify)
let ti = (1-through)/through
let t_amplify_cm = (tv*ti-1)/(tv+ti+2)
let tv = -ac3.v(xota_reset.cmfb)/ac3.v(xota_reset.cmfb_gate)
let through = -i(vcm_reset)
let ti = (1-through)/through
let t_reset_cm = (tv*ti-1)/(tv+ti+2)

foreach loop hold_diff amplify_diff hold_cm amplify_cm reset_cm
  let magnitude_$loop = db(t_$loop)
  let phase_$loop = 180/pi*cph(t_$loop)
  meas ac crossover_$loop when magnitude_$loop=0 fall=last
  meas ac lag_$loop find phase_$loop at=crossover_$loop
  meas ac low_gain_$loop find magnitude_$loop at=10k
  let pm_$loop = 180+lag_$loop
  let crossover_mhz_$loop = crossover_$loop/1e6
  print pm_$loop crossover_mhz_$loop low_gain_$loop
end

let diff_pm_deg = pm_hold_diff
if pm_amplify_diff < diff_pm_deg
  let diff_pm_deg = pm_amplify_diff
end
let cm_pm_deg = pm_hold_cm
if pm_amplify_cm < cm_pm_deg
  let cm_pm_deg = pm_amplify_cm
end
if pm_reset_cm < cm_pm_deg
  let cm_pm_deg = pm_reset_cm
end
print diff_pm_deg cm_pm_deg
.endc
.end
