clock generator phase order with its real loads
.param vcm={vdd/2}

* separate supplies, so that the clock generator and the mdac drivers are metered apart
vclock_supply vdd_clock 0 {vdd}
vmdac_supply vdd_mdac 0 {vdd}

* 1 MHz clock with 1 ns edges, phase 2 first
vclock clock_s 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclock clock_s clk 50

xclock vdd_clock 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb lat clkgen

* comparator and ota gates, with the wire loads of the top level
clat lat 0 110f
cp1 p1 0 110f
cp1b p1b 0 110f
cp2 p2 0 60f
cp2b p2b 0 60f

* the mdac on p1, p1e, p2 and p2e, with its selects toggling as in a conversion
vrefp_source vrefp 0 {vcm+0.25}
vrefn_source vrefn 0 {vcm-0.25}
vtop_source vtop 0 0.2
vinp_source vinp 0 {vcm+0.1}
vinn_source vinn 0 {vcm-0.1}
vsump sump 0 0.2
vsumn sumn 0 0.2
voutp outp 0 {vcm+0.1}
voutn outn 0 {vcm-0.1}
vin_a in_a 0 pwl(0 {vdd} 1.001u {vdd} 1.002u 0)
vamp_a amp_a 0 pulse(0 {vdd} 1.001u 1n 1n 999n 2u)
vhold hold 0 0
vdp dp 0 pulse(0 {vdd} 2.001u 1n 1n 999n 2u)
vdn dn 0 0
xmdac vdd_mdac 0 vinp vinn vrefp vrefn vtop sump sumn outp outn p1 p1e p2 p2e amp_a in_a hold dp dn mdac

.save v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(lat)
+ i(vclock_supply) i(vmdac_supply)

.control
tran 1n 3.1u
meas tran supply find v(clk) at=0.9u
let half = supply / 2

* edges after clk rises at 1.5 us
meas tran rise_clk when v(clk)=$&half rise=1 td=1.4u
meas tran rise_p2e when v(p2e)=$&half fall=1 td=1.4u
meas tran rise_p2eb when v(p2eb)=$&half rise=1 td=1.4u
meas tran rise_lat when v(lat)=$&half rise=1 td=1.4u
meas tran rise_p2 when v(p2)=$&half fall=1 td=1.4u
meas tran rise_p2b when v(p2b)=$&half rise=1 td=1.4u
meas tran rise_p1e when v(p1e)=$&half rise=1 td=1.4u
meas tran rise_p1eb when v(p1eb)=$&half fall=1 td=1.4u
meas tran rise_p1 when v(p1)=$&half rise=1 td=1.4u
meas tran rise_p1b when v(p1b)=$&half fall=1 td=1.4u

* edges after clk falls at 2 us
meas tran fall_clk when v(clk)=$&half fall=1 td=1.9u
meas tran fall_lat when v(lat)=$&half fall=1 td=1.9u
meas tran fall_p1e when v(p1e)=$&half fall=1 td=1.9u
meas tran fall_p1eb when v(p1eb)=$&half rise=1 td=1.9u
meas tran fall_p1 when v(p1)=$&half fall=1 td=1.9u
meas tran fall_p1b when v(p1b)=$&half rise=1 td=1.9u
meas tran fall_p2e when v(p2e)=$&half rise=1 td=1.9u
meas tran fall_p2eb when v(p2eb)=$&half fall=1 td=1.9u
meas tran fall_p2 when v(p2)=$&half rise=1 td=1.9u
meas tran fall_p2b when v(p2b)=$&half fall=1 td=1.9u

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

* least margin against each minimum separation
let slack = vector(7)
let slack[0] = p2e_to_lat_ns
let slack[1] = lat_to_p2_ns - 3
let slack[2] = p2_to_p1_ns - 1
let slack[3] = clk_to_lat_ns - 1
let slack[4] = p1e_to_p1_ns - 0.5
let slack[5] = p1_to_p2_ns - 1
let slack[6] = clk_to_p2_ns - 4
let margin_ns = vecmin(slack)

meas tran clock_current avg i(vclock_supply) from=1u to=3u
meas tran mdac_current avg i(vmdac_supply) from=1u to=3u
let clock_power_uw = -clock_current * supply * 1e6
let driver_power_uw = -mdac_current * supply * 1e6

print p2e_to_lat_ns lat_to_p2_ns p2_to_p1_ns clk_to_lat_ns p1e_to_p1_ns p1_to_p2_ns clk_to_p2_ns
print rise_sequence_ns fall_sequence_ns clock_power_uw driver_power_uw
print margin_ns
.endc
.end
