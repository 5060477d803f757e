weytrip convert bench, one DC input a run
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
* pin and wire capacitance of the bias input, as in the other benches that hold the bias block
cibias ibias 0 1p

* input through the source impedance
vinp_source vinp_s 0 pwl(0 0 1u {vcm+vin/2})
vinn_source vinn_s 0 pwl(0 0 1u {vcm-vin/2})
rinp vinp_s vinp 500
rinn vinn_s vinn 500

* 1 MHz clock with 1 ns edges, high first
vclock clock_s 0 pulse({vdd} 0 500n 1n 1n 499n 1u)
rclock clock_s clk 50
* The release passes two falling-edge registers, so the first conversion starts at 2.5 us.
vreset rst_n 0 pwl(0 0 0.2u 0 0.201u {vdd})

xdut vdda 0 vinp vinn vrefp vrefn ibias clk dhi dlo amp_a in_a hold dp dn weytrip
* the sequencer's input pins and the route to them, the load of the row decision
cload_dhi dhi 0 20f
cload_dlo dlo 0 20f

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
acode [valid_d flag_d c8 c7 c6 c5 c4 c3 c2 c1 c0] [valid flag b8 b7 b6 b5 b4 b3 b2 b1 b0] to_analog
* an unknown output at the operating point would sit at half the supply on every select
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.5n t_fall=0.5n

* output resistance of the sequencer's drivers
ramp_a amp_a_out amp_a 1k
rin_a in_a_out in_a 1k
rhold hold_out hold 1k
rdp dp_out dp 1k
rdn dn_out dn 1k

bcode code 0 v=(v(b0)+2*v(b1)+4*v(b2)+8*v(b3)+16*v(b4)+32*v(b5)+64*v(b6)+128*v(b7)+256*v(b8))/{vdd}

.save v(code) v(valid) v(flag) i(vdda) v(dhi) v(dlo) v(xdut.outp) v(xdut.outn) v(vinp) v(vinn)
+ v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(hold) v(dp) v(dn)

* the input and supply as vectors for the measures
.csparam input_volts={vin}
.csparam supply_volts={vdd}

.control
* A 20 ns maximum step leaves every code, flag and power within its printed resolution, and
* ngspice's own trtol of 1 for decks with XSPICE devices stays: trtol 7 and 2 stopped runs at
* slow or moved the residues (converter design notes, Convert bench time step and tolerance).
tran 2n 11.7u 0 20n uic

* the conversion starts at 2.5 us and its code is out at 11.5 us
meas tran code_read find v(code) at=11.65u
meas tran flag_read find v(flag) at=11.65u
meas tran supply_current avg i(vdda) from=1.7u to=11.7u
let code_ideal = floor(256 * (input_volts / 0.5 + 1))
let code_error_lsb = abs(code_read - code_ideal)
let digit_error = flag_read gt (0.5 * supply_volts)
let power_uw = -supply_current * supply_volts * 1e6
print code_ideal code_error_lsb digit_error power_uw

* residues of every amplify phase, for the agreement with the model
let residue = v(xdut.outp) - v(xdut.outn)
let input = v(vinp) - v(vinn)
write convert.raw residue input v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(hold) v(dp) v(dn)
.endc
.end
