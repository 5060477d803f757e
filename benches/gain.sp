ota incremental dc gain over a staircase of amplify-phase outputs
.param vcm={vdd/2}

vdda vdda 0 {vdd}
vrefp_source vrefp 0 {vcm+0.25}
vrefn_source vrefn 0 {vcm-0.25}
ibias_source vdda ibias 5u
xbias vdda 0 ibias vbp vbpc vbnc vbn vtail vtop bias

* phases from pulse sources through inverters
.subckt inverter y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
vp1_source p1_s 0 pulse(0 {vdd} 1n 1n 1n 494n 1u)
vp2_source p2_s 0 pulse(0 {vdd} 501n 1n 1n 494n 1u)
xdrive1 p1b p1_s vdda 0 inverter
xdrive2 p1 p1b vdda 0 inverter
xdrive3 p2b p2_s vdda 0 inverter
xdrive4 p2 p2b vdda 0 inverter

* Each phase 2 steps the Cs bottom plates by one staircase level, so the output
* reaches the negated level. Ten idle cycles let the output common mode settle first; after
* four, it was still 35 mV high at ff, 1.08 V, 85 C and took headroom from the first level.
* The levels are 10 mV apart over the last 20 mV of each end, where the gain falls fastest.
vstair stair 0 pwl(0 0 10.499u 0
+ 10.5u -0.5 10.999u -0.5 11u 0 11.499u 0
+ 11.5u -0.49 11.999u -0.49 12u 0 12.499u 0
+ 12.5u -0.48 12.999u -0.48 13u 0 13.499u 0
+ 13.5u -0.4 13.999u -0.4 14u 0 14.499u 0
+ 14.5u -0.3 14.999u -0.3 15u 0 15.499u 0
+ 15.5u -0.2 15.999u -0.2 16u 0 16.499u 0
+ 16.5u -0.1 16.999u -0.1 17u 0 17.499u 0
+ 17.5u 0 17.999u 0 18u 0 18.499u 0
+ 18.5u 0.1 18.999u 0.1 19u 0 19.499u 0
+ 19.5u 0.2 19.999u 0.2 20u 0 20.499u 0
+ 20.5u 0.3 20.999u 0.3 21u 0 21.499u 0
+ 21.5u 0.4 21.999u 0.4 22u 0 22.499u 0
+ 22.5u 0.48 22.999u 0.48 23u 0 23.499u 0
+ 23.5u 0.49 23.999u 0.49 24u 0 24.499u 0
+ 24.5u 0.5 24.999u 0.5 25u 0)
einp_source inp_s 0 value={vcm+v(stair)/2}
einn_source inn_s 0 value={vcm-v(stair)/2}
rinp inp_s bottomp 500
rinn inn_s bottomn 500

* amplify configuration, Cs = Cf = 0.5 pF, summing nodes reset to vtop in phase 1
xcsp sump bottomp cap_cmim w=18.2u l=18.2u
xcsn sumn bottomn cap_cmim w=18.2u l=18.2u
xcfp sump outp cap_cmim w=18.2u l=18.2u
xcfn sumn outn cap_cmim w=18.2u l=18.2u
xresetp sump p1 vtop 0 sg13_lv_nmos w=2u l=0.3u ng=1
xresetn sumn p1 vtop 0 sg13_lv_nmos w=2u l=0.3u ng=1
xota vdda 0 sumn sump outp outn vbp vbpc vbnc vbn vrefp vrefn p1 p1b p2 p2b ota

* next stage: the sampling bank and both comparators
xbankp outp vtop cap_cmim w=25.8u l=25.8u
xbankn outn vtop cap_cmim w=25.8u l=25.8u
xcomparatorp outp 0 cap_cmim w=5u l=5u
xcomparatorn outn 0 cap_cmim w=5u l=5u

.control
save v(outp) v(outn) v(sump) v(sumn) v(stair) v(vdda) v(xota.foldp) v(xota.sourcep)
tran 1n 25u
let differential_out = v(outp)-v(outn)
let differential_in = v(sumn)-v(sump)
let common_out = (v(outp)+v(outn))/2
meas tran output_cm find common_out at=17.99u

* stack voltages of the outp side at both ends of its swing
let source_vsd = v(vdda)-v(xota.sourcep)
let pcascode_vsd = v(xota.sourcep)-v(outp)
let ncascode_vds = v(outp)-v(xota.foldp)
meas tran source_vsd_top find source_vsd at=10.99u
meas tran pcascode_vsd_top find pcascode_vsd at=10.99u
meas tran ncascode_vds_bottom find ncascode_vds at=24.99u
meas tran sink_vds_bottom find v(xota.foldp) at=24.99u

* sample each level 10 ns before phase 2 ends
let level = 0
let count = 15
let output = vector(15)
let input = vector(15)
while level < count
  let instant = 10.99u + level*1u
  meas tran vod find differential_out at=$&instant
  meas tran vid find differential_in at=$&instant
  let output[level] = vod
  let input[level] = vid
  let level = level + 1
end

* secant gain between neighbouring levels
let gains = vector(16)
let level = 0
while level < 14
  let gains[level] = (output[level+1]-output[level])/(input[level+1]-input[level])
  let level = level + 1
end

* Incremental gain at each end of the range, from the slope of the parabola through the
* three outermost levels, so that it is read at the end itself and not at a step's midpoint.
let x0 = output[0]
let x1 = output[1]
let x2 = output[2]
let slope = input[0]*(2*x0-x1-x2)/((x0-x1)*(x0-x2)) + input[1]*(x0-x2)/((x1-x0)*(x1-x2)) + input[2]*(x0-x1)/((x2-x0)*(x2-x1))
let gains[14] = 1/slope
let x0 = output[14]
let x1 = output[13]
let x2 = output[12]
let slope = input[14]*(2*x0-x1-x2)/((x0-x1)*(x0-x2)) + input[13]*(x0-x2)/((x1-x0)*(x1-x2)) + input[12]*(x0-x1)/((x2-x0)*(x2-x1))
let gains[15] = 1/slope

let upper_end_db = db(gains[14])
let upper_step_db = db(gains[0])
let middle_db = db(gains[7])
let lower_step_db = db(gains[13])
let lower_end_db = db(gains[15])
let output_top = output[0]
let output_bottom = output[14]
print upper_end_db upper_step_db middle_db lower_step_db lower_end_db output_top output_bottom
let min_gain_db = db(vecmin(abs(gains)))
print min_gain_db
.endc
.end
