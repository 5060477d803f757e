weytrip stage offset bench, the first two cycles of a conversion
.include $ROOT/spice/weytrip.spice

.param vcm={vdd/2}

* power-up ramp of 1 us on every bench source
* the run starts from zero (uic) because the operating point of the switched banks with their
* select latches did not converge reliably
vdda vdda 0 pwl(0 0 1u {vdd})
vrefp_source vrefp_s 0 pwl(0 0 1u {vcm+0.25})
vrefn_source vrefn_s 0 pwl(0 0 1u {vcm-0.25})
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
ibias vdda ibias pwl(0 0 1u 5u)

* input through the source impedance
vinp_source vinp_s 0 pwl(0 0 1u {vcm+vin/2})
vinn_source vinn_s 0 pwl(0 0 1u {vcm-vin/2})
rinp vinp_s vinp 500
rinn vinn_s vinn 500

* 1 MHz clock with 1 ns edges, high first
vclock clock_s 0 pulse({vdd} 0 500n 1n 1n 499n 1u)
rclock clock_s clk 50
vreset rst_n 0 pwl(0 0 3.2u 0 3.201u {vdd})

xdut vdda 0 vinp vinn vrefp vrefn ibias clk dhi dlo amp_a in_a hold dp dn weytrip

* sequencer in Verilator
* The sequencer runs at the edges of its port constraints: it captures dhi and dlo 1 ns after clk
* falls, as a late clock tree would, and its selects reach half swing about 2 ns after clk falls.
aclock [clk] [clk_d] clock_tree
.model clock_tree adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1n fall_delay=1n
ainputs [rst_n dhi dlo] [rst_d dhi_d dlo_d] to_logic
.model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.1n fall_delay=0.1n
asequencer [clk_d rst_d dhi_d dlo_d] [amp_a_d in_a_d hold_d dp_d dn_d valid_d flag_d c8 c7 c6 c5 c4 c3 c2 c1 c0] null sequencer
.model sequencer d_cosim simulation="$ROOT/build/sequencer/sequencer.so" delay=0.75n
aselects [amp_a_d in_a_d hold_d dp_d dn_d] [amp_a_out in_a_out hold_out dp_out dn_out] to_analog
* an unknown output at the operating point would sit at half the supply on every select
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.5n t_fall=0.5n

* output resistance of the sequencer's drivers
ramp_a amp_a_out amp_a 1k
rin_a in_a_out in_a 1k
rhold hold_out hold 1k
rdp dp_out dp 1k
rdn dn_out dn 1k

.save v(xdut.outp) v(xdut.outn) v(xdut.sump) v(xdut.sumn) v(vinp) v(vinn)
.tran 2n 5.2u uic

* input sampled until 3.5 us, held at unity gain to 4 us, then amplified once by bank A
* the residue offset assumes the first digit is 0, so vin must lie within +/-VREF/4
.meas tran vin_held find par('v(vinp)-v(vinn)') at=3.45u
.meas tran held find par('v(xdut.outp)-v(xdut.outn)') at=3.95u
.meas tran summing find par('v(xdut.sump)-v(xdut.sumn)') at=3.95u
.meas tran residue find par('v(xdut.outp)-v(xdut.outn)') at=4.95u
.meas tran hold_offset_mv param='(held-vin_held)*1e3'
.meas tran ota_offset_mv param='summing*1e3'
.meas tran residue_offset_mv param='(residue-2*vin_held)*1e3'
.end
