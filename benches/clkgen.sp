clock generator phase order with its real loads
.param vin=0.2
.param vcm={vdd/2}

* The blocks are wired as in the top level, with the clock generator on a supply of its own so
* that its power is metered apart.
xbias vdda 0 ibias vbp vbpc vbnc vbn vtail vtop bias
xclock vdd_clock 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb lat clkgen
xmdac vdda 0 vinp vinn vrefp vrefn vtop sump sumn outp outn p1 p1e p2 p2e amp_a in_a hold dp dn mdac
xota vdda 0 sumn sump outp outn vbp vbpc vbnc vbn vrefp vrefn p1 p1b p2 p2b ota
xcmp vdda 0 outp outn vrefp vrefn lat p1 p1b vtail dhi dlo cmp_pair

* estimated wire loads of the top level
cwire_outp outp 0 10f
cwire_outn outn 0 10f
cwire_sump sump 0 5f
cwire_sumn sumn 0 5f
cwire_p1 p1 0 10f
cwire_p1b p1b 0 10f
cwire_p2 p2 0 10f
cwire_p2b p2b 0 10f
cwire_lat lat 0 10f
cwire_vtop vtop 0 10f
cwire_vtail vtail 0 10f

* power-up ramp of 1 us on every source, from zero (uic), as in the convert bench
vclock_supply vdd_clock 0 pwl(0 0 1u {vdd})
vanalog_supply vdda 0 pwl(0 0 1u {vdd})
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

* 1 MHz clock with 1 ns edges, high through the ramp
vclock clock_s 0 pwl(0 0 1u {vdd} 1.5u {vdd} 1.501u 0 2u 0 2.001u {vdd} 2.5u {vdd} 2.501u 0
+ 3u 0 3.001u {vdd} 3.5u {vdd} 3.501u 0)
rclock clock_s clk 50
cclock clk 0 10f

* selects toggling as in a conversion, 1 ns after clk falls, through the driver resistance
vin_a in_a_s 0 pwl(0 0 1u {vdd} 1.502u {vdd} 1.503u 0)
vamp_a amp_a_s 0 pwl(0 0 1u {vdd} 2.502u {vdd} 2.503u 0 3.502u 0 3.503u {vdd})
vhold hold_s 0 pwl(0 0 1u {vdd} 1.502u {vdd} 1.503u 0)
vdp dp_s 0 pwl(0 0 2.502u 0 2.503u {vdd} 3.502u {vdd} 3.503u 0)
vdn dn_s 0 pwl(0 0 3.502u 0 3.503u {vdd})
rin_a in_a_s in_a 1k
ramp_a amp_a_s amp_a 1k
rhold hold_s hold 1k
rdp dp_s dp 1k
rdn dn_s dn 1k

.save v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(lat)
+ v(xmdac.p2l) v(xcmp.p1d) v(xcmp.p1db) i(vclock_supply) i(vanalog_supply)

.control
tran 1n 3.7u uic
meas tran supply find v(clk) at=2.2u
let half = supply / 2

* edges after clk rises at 3 us
meas tran rise_clk when v(clk)=$&half rise=1 td=2.9u
meas tran rise_p2e when v(p2e)=$&half fall=1 td=2.9u
meas tran rise_p2eb when v(p2eb)=$&half rise=1 td=2.9u
meas tran rise_lat when v(lat)=$&half rise=1 td=2.9u
meas tran rise_p2 when v(p2)=$&half fall=1 td=2.9u
meas tran rise_p2b when v(p2b)=$&half rise=1 td=2.9u
meas tran rise_p2l when v(xmdac.p2l)=$&half fall=1 td=2.9u
meas tran rise_p1e when v(p1e)=$&half rise=1 td=2.9u
meas tran rise_p1eb when v(p1eb)=$&half fall=1 td=2.9u
meas tran rise_p1 when v(p1)=$&half rise=1 td=2.9u
meas tran rise_p1b when v(p1b)=$&half fall=1 td=2.9u

* edges after clk falls at 3.5 us
meas tran fall_clk when v(clk)=$&half fall=1 td=3.4u
meas tran fall_lat when v(lat)=$&half fall=1 td=3.4u
meas tran fall_p1e when v(p1e)=$&half fall=1 td=3.4u
meas tran fall_p1eb when v(p1eb)=$&half rise=1 td=3.4u
meas tran fall_p1 when v(p1)=$&half fall=1 td=3.4u
meas tran fall_p1b when v(p1b)=$&half rise=1 td=3.4u
meas tran fall_p2e when v(p2e)=$&half rise=1 td=3.4u
meas tran fall_p2eb when v(p2eb)=$&half fall=1 td=3.4u
meas tran fall_p2 when v(p2)=$&half rise=1 td=3.4u
meas tran fall_p2b when v(p2b)=$&half fall=1 td=3.4u
meas tran fall_p1d when v(xcmp.p1d)=$&half fall=1 td=3.4u

* A phase is off once both of its gate signals have crossed, and on once either has.
let pair = vector(2)
let quad = vector(4)

let pair[0] = rise_p2e
let pair[1] = rise_p2eb
let p2e_to_lat_ns = (rise_lat - vecmax(pair)) * 1e9

let pair[0] = rise_p2
let pair[1] = rise_p2b
let lat_to_p2_ns = (vecmin(pair) - rise_lat) * 1e9
let p2_off = vecmax(pair)
let quad[0] = rise_p1e
let quad[1] = rise_p1eb
let quad[2] = rise_p1
let quad[3] = rise_p1b
let p2_to_p1_ns = (vecmin(quad) - p2_off) * 1e9
let p2l_to_p1_ns = (vecmin(quad) - rise_p2l) * 1e9
let rise_sequence_ns = (vecmax(quad) - rise_clk) * 1e9

let clk_to_lat_ns = (fall_lat - fall_clk) * 1e9

let pair[0] = fall_p1e
let pair[1] = fall_p1eb
let p1e_off = vecmax(pair)
let pair[0] = fall_p1
let pair[1] = fall_p1b
let p1e_to_p1_ns = (vecmin(pair) - p1e_off) * 1e9
let p1_off = vecmax(pair)
let quad[0] = fall_p2e
let quad[1] = fall_p2eb
let quad[2] = fall_p2
let quad[3] = fall_p2b
let p1_to_p2_ns = (vecmin(quad) - p1_off) * 1e9
let clk_to_p2_ns = (vecmin(quad) - fall_clk) * 1e9
let fall_sequence_ns = (vecmax(quad) - fall_clk) * 1e9
let p1_to_p1d_ns = (fall_p1d - p1_off) * 1e9
let p1d_to_p2_ns = (vecmin(quad) - fall_p1d) * 1e9

* least margin against each minimum separation
let slack = vector(9)
let slack[0] = p2e_to_lat_ns
let slack[1] = lat_to_p2_ns - 3
let slack[2] = p2_to_p1_ns - 1
let slack[3] = clk_to_lat_ns - 1
let slack[4] = p1e_to_p1_ns - 0.5
let slack[5] = p1_to_p2_ns - 1
let slack[6] = clk_to_p2_ns - 4
let slack[7] = p2l_to_p1_ns
let slack[8] = p1d_to_p2_ns - 1
let margin_ns = vecmin(slack)

meas tran clock_current avg i(vclock_supply) from=2.5u to=3.5u
let clock_power_uw = -clock_current * supply * 1e6

print p2e_to_lat_ns lat_to_p2_ns p2_to_p1_ns clk_to_lat_ns p1e_to_p1_ns p1_to_p2_ns clk_to_p2_ns
print p2l_to_p1_ns p1_to_p1d_ns p1d_to_p2_ns rise_sequence_ns fall_sequence_ns clock_power_uw
print margin_ns
.endc
.end
