ota output noise and closed-loop bandwidth in the amplify configuration
.param vcm={vdd/2}

* The Sparse solver is chosen whatever the init file says, because KLU breaks .noise.
.option sparse

vdda vdda 0 {vdd}
vrefp_source vrefp 0 {vcm+0.25}
vrefn_source vrefn 0 {vcm-0.25}
vhigh high 0 {vdd}
vlow low 0 0
ibias vdda ibias 5u
xbias vdda 0 ibias vbp vbpc vbnc vbn vtail vtop bias

.subckt gate a b on off vdd vss wn=2u wp=3u ng=1
xn a on b vss sg13_lv_nmos w={wn} l=0.3u ng={ng}
xp a off b vdd sg13_lv_pmos w={wp} l=0.3u ng={ng}
.ends

* ota in phase 2
xota vdda 0 inp inn outp outn vbp vbpc vbnc vbn vrefp vrefn low high high low ota

* amplifying bank, digit +1: Cf on the outputs, both Cs halves of each side on its reference
xtop_p topp high sump 0 sg13_lv_nmos w=4u l=0.13u ng=2
xtop_n topn high sumn 0 sg13_lv_nmos w=4u l=0.13u ng=2
xcf_p topp feedbackp cap_cmim w=18.2u l=18.2u
xcf_n topn feedbackn cap_cmim w=18.2u l=18.2u
xfeedback_p outp feedbackp high low vdda 0 gate wn=4u wp=6u ng=2
xfeedback_n outn feedbackn high low vdda 0 gate wn=4u wp=6u ng=2
xcs1_p topp half1p cap_cmim w=12.86u l=12.86u
xcs2_p topp half2p cap_cmim w=12.86u l=12.86u
xcs1_n topn half1n cap_cmim w=12.86u l=12.86u
xcs2_n topn half2n cap_cmim w=12.86u l=12.86u
xref1_p half1p low vrefp vdda sg13_lv_pmos w=3u l=0.13u ng=1
xref2_p half2p low vrefp vdda sg13_lv_pmos w=3u l=0.13u ng=1
xref1_n half1n high vrefn 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
xref2_n half2n high vrefn 0 sg13_lv_nmos w=1.5u l=0.13u ng=1

* differential test signal in series with the ota inputs, where the ota's own noise enters
vprobe_p sump inn dc 0 ac 0.5
vprobe_n sumn inp dc 0 ac -0.5

* sampling bank: Cf and both Cs halves on the outputs, top plates on vtop
xsample_p sampletopp high vtop 0 sg13_lv_nmos w=4u l=0.13u ng=2
xsample_n sampletopn high vtop 0 sg13_lv_nmos w=4u l=0.13u ng=2
xscf_p sampletopp samplefp cap_cmim w=18.2u l=18.2u
xscf_n sampletopn samplefn cap_cmim w=18.2u l=18.2u
xsfeedback_p outp samplefp high low vdda 0 gate wn=4u wp=6u ng=2
xsfeedback_n outn samplefn high low vdda 0 gate wn=4u wp=6u ng=2
xscs1_p sampletopp sample1p cap_cmim w=12.86u l=12.86u
xscs2_p sampletopp sample2p cap_cmim w=12.86u l=12.86u
xscs1_n sampletopn sample1n cap_cmim w=12.86u l=12.86u
xscs2_n sampletopn sample2n cap_cmim w=12.86u l=12.86u
xsout1_p outp sample1p high low vdda 0 gate
xsout2_p outp sample2p high low vdda 0 gate
xsout1_n outn sample1n high low vdda 0 gate
xsout2_n outn sample2n high low vdda 0 gate

* comparator inputs and the top level's wires
xcomparator_p outp 0 cap_cmim w=5u l=5u
xcomparator_n outn 0 cap_cmim w=5u l=5u
cwire_outp outp 0 10f
cwire_outn outn 0 10f
cwire_sump sump 0 5f
cwire_sumn sumn 0 5f

* The switched-capacitor loops have no dc path, so ideal loops through 1 MH inductors set the
* operating point that the switching would reach. They are open from the first frequency of
* the sweeps on, and they make no noise.
edc_p dcp 0 value={v(outp)-vcm+v(vtop)}
edc_n dcn 0 value={v(outn)-vcm+v(vtop)}
ldc_p dcp inn 1e6
ldc_n dcn inp 1e6
ecmdc cmdc 0 value={v(vbn)+0.3*tanh(20*((v(outp)+v(outn))/2-vcm))}
lcmdc cmdc xota.cmfb 1e6

* A poly resistor of the kit and an ideal resistor of the same value, each on its own, to check
* that the poly resistors make their thermal noise in .noise.
xpoly poly 0 0 rppd w=0.5u l=20u b=0
ipoly 0 poly dc 0 ac 1
rplain plain 0 10k
iplain 0 plain dc 0 ac 1

* starting guesses, as in the stability bench
.nodeset v(vbp)={vdd-0.45} v(vbpc)={vdd-0.6} v(vbnc)=0.45 v(vbn)=0.35 v(outp)={vcm} v(outn)={vcm}

.control
op
let output_cm = (v(outp)+v(outn))/2
print output_cm

ac dec 20 10k 10g
let transfer = db(v(outp)-v(outn))
meas ac low_db find transfer at=10k
let corner_db = low_db - 3
meas ac bandwidth when transfer=corner_db fall=1
let bandwidth_mhz = bandwidth/1e6
print low_db bandwidth_mhz

* The figure is an estimate, because ngspice has no periodic noise analysis. The output noise
* of the static amplify configuration is integrated from 10 kHz to 10 GHz, over 1000 times its
* bandwidth.
noise v(outp,outn) vprobe_p dec 20 10k 10g
let ota_noise_uv = onoise_total*1e6
print ota_noise_uv

* kit check
ac lin 1 100k 100k
let poly_ohm = mag(v(poly))
print poly_ohm
alter rplain = $&poly_ohm
noise v(poly) ipoly lin 11 100k 1.1meg
set poly_noise = "$&onoise_total"
noise v(plain) iplain lin 11 100k 1.1meg
let rppd_noise_ratio = $poly_noise/onoise_total
print rppd_noise_ratio
.endc
.end
