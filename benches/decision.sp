comparator decision time 5 mV beyond the trip point
.param vcm={vdd/2}

* The references come straight from the bench sources. Through 10 ohm, with 1 pF or 10 pF on
* the pin, one mismatch sample in 30 at slow stopped with "timestep too small" at refp while a
* latch resolved, and the comparators draw only gate charge from them.
vdda vdda 0 {vdd}
vrefp_source refp 0 {vcm+0.25}
vrefn_source refn 0 {vcm-0.25}

* The bench current source gets the 1 pF of its pin and wiring. A bare current source leaves
* ibias a cascode drain with 5 fF on it, and the time step collapses there at lat edges.
ibias vdda ibias 5u
cpin_ibias ibias 0 1p
xbias vdda 0 ibias vbp vbpc vbnc vbn vtail vtop bias

* lat, p1 and p1b come through copies of the clock generator's output drivers, fed with 0.3 ns
* edges and timed as its outputs at tt (clk falls at 20 ns and rises at 520 ns of each 1 us
* cycle), as in the trip bench.
vlatn latn 0 pulse(0 {vdd} 21.9n 0.3n 0.3n 501.6n 1u)
xlat lat latn vdda 0 clock_driver wn=1u wp=2u
vp1n p1n 0 pulse(0 {vdd} 21.7n 0.3n 0.3n 579n 1u)
xp1 p1 p1n vdda 0 clock_driver wn=1u wp=2u
vp1bn p1bn 0 pulse({vdd} 0 21.7n 0.3n 0.3n 579n 1u)
xp1b p1b p1bn vdda 0 clock_driver wn=1u wp=2u
cwire_lat lat 0 10f
cwire_p1 p1 0 10f
cwire_p1b p1b 0 10f

* marker with a corner 1 ns ahead of every lat rise, as in the trip bench, so that a resume
* cannot step over the lat edge; it drives nothing
vmark mark 0 pulse(0 {vdd} 522.8n 0.1n 0.1n 50n 1u)
rmark mark 0 1meg

.subckt clock_driver out in vdd vss wn=1u wp=2u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends

* inputs equal in phase 1, differential from 10 ns into phase 2 until p1 rises
vcm_source common 0 {vcm}
vpos_source inp_s common pulse(0 0 30n 1n 1n 570n 1u)
vneg_source common inn_s pulse(0 0 30n 1n 1n 570n 1u)
rinp inp_s inp 500
rinn inn_s inn 500

xdut vdda 0 inp inn refp refn lat p1 p1b vtail dhi dlo cmp_pair

* The complementary buffers carry the same load as the outputs, so that a decision of either
* sign is timed on the same edge.
cload_dhi dhi 0 {cload}
cload_dlo dlo 0 {cload}
cload_dhi_b xdut.dhi_b 0 {cload}
cload_dlo_b xdut.dlo_b 0 {cload}

.control
option noinit

* The operating point goes straight to ngspice's transient solution, 4 us in 10 ns steps, which
* leaves the bias settled to 1 uV. Newton, gmin and source stepping fail in about half of the
* mismatch samples at ss, because the decided latch leaves its internal nodes without current,
* and their failed attempts cost 1 s. Steps of 100 ns stalled on one tail sizing, and steps of
* 20 ns stopped at ibias with the drawn layout, and on the schematic without its wire loads.
optran 0 0 0 10n 4u 0
save v(inp) v(inn) v(lat) v(dhi) v(dlo) v(xdut.dhi_b) v(xdut.dlo_b)

* One continuous run, stopped 116 ns after each rising lat edge. Only the next stop is set, on
* time ge, because a resume can drop a stop breakpoint that lies within 2.5 ps of a time point.
let limit = 32
let pause = 640e-9
stop when time ge $&pause

* Each comparator's trip is bracketed to 0.94 mV as in the trip bench. The next two cycles
* decide 5 mV above and 5 mV below its centre, and the delay is taken from lat to the output
* that rises, dhi or dlo above the trip and its complement below it.
let side = 1
let phase = 0
let vd = 0.125
let stride = 7.5e-3
let below = 0
let above = 0
let have_below = 0
let have_above = 0
* a delay that is never measured stays at 1 us and fails the row
let delays = vector(4)*0 + 1000
let half = vd/2
alter @vpos_source[pulse] = [ 0 $&half 30n 1n 1n 570n 1u ]
alter @vneg_source[pulse] = [ 0 $&half 30n 1n 1n 570n 1u ]
tran 0.5n 32u 0 50n

let cycle = 0
while cycle < limit
  let last = length(time) - 1
  let level = v(lat)[last]/2

  if phase = 0
    if side = 1
      let decided = v(dhi)[last]
    else
      let decided = v(dlo)[last]
    end
    if decided > level
      let above = vd
      let have_above = 1
    else
      let below = vd
      let have_below = 1
    end
    if have_above and have_below
      let vd = (above + below)/2
      if above - below < 0.95e-3
        let trip = vd
        let vd = trip + 5e-3
        let phase = 1
      end
    else
      if have_above
        let vd = above - stride
      else
        let vd = below + stride
      end
      let stride = 2*stride
      if abs(vd) > 0.5
        echo "no trip point within the full scale"
        break
      end
    end
  else
    let start = cycle*1e-6
    let edge = start
    let crossing = start + 1e-6
    meas tran edge when v(lat)=$&level rise=1 from=$&start
    if side = 1
      if phase = 1
        meas tran crossing when v(dhi)=$&level rise=1 from=$&start
      else
        meas tran crossing when v(xdut.dhi_b)=$&level rise=1 from=$&start
      end
    else
      if phase = 1
        meas tran crossing when v(dlo)=$&level rise=1 from=$&start
      else
        meas tran crossing when v(xdut.dlo_b)=$&level rise=1 from=$&start
      end
    end
    let delays[2*(side-1) + phase-1] = 1e9*(crossing - edge)
    if phase = 1
      let vd = trip - 5e-3
      let phase = 2
    else
      if side = 2
        break
      end
      let side = 2
      let phase = 0
      let vd = -trip
      let stride = 7.5e-3
      let have_below = 0
      let have_above = 0
    end
  end

  let half = vd/2
  alter @vpos_source[pulse] = [ 0 $&half 30n 1n 1n 570n 1u ]
  alter @vneg_source[pulse] = [ 0 $&half 30n 1n 1n 570n 1u ]
  let cycle = cycle + 1
  delete all
  let pause = cycle*1e-6 + 640e-9
  stop when time ge $&pause
  resume
end

let hi_above_ns = delays[0]
let hi_below_ns = delays[1]
let lo_above_ns = delays[2]
let lo_below_ns = delays[3]
print hi_above_ns hi_below_ns lo_above_ns lo_below_ns
let delay_ns = vecmax(delays)
print delay_ns
.endc
.end
