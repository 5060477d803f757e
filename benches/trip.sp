comparator trip points by clocked bisection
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
* cycle). The whole clock generator costs four times as much per decision and would put the
* bench far over its time budget.
vlatn latn 0 pulse(0 {vdd} 21.9n 0.3n 0.3n 501.6n 1u)
xlat lat latn vdda 0 clock_driver wn=1u wp=2u
vp1n p1n 0 pulse(0 {vdd} 21.7n 0.3n 0.3n 579n 1u)
xp1 p1 p1n vdda 0 clock_driver wn=1u wp=2u
vp1bn p1bn 0 pulse({vdd} 0 21.7n 0.3n 0.3n 579n 1u)
xp1b p1b p1bn vdda 0 clock_driver wn=1u wp=2u
cwire_lat lat 0 10f
cwire_p1 p1 0 10f
cwire_p1b p1b 0 10f

* After each resume ngspice drops a source corner that lies within 5e-5 of the maximum step
* (2.5 ps) after an accepted point, so a 50 ns step can end just before latn falls and the next
* step takes the whole lat edge. The marker's corner 1 ns ahead of every lat rise makes the
* solver reach that edge in short steps. It drives nothing. It falls slowly and ends on the next
* p1 edge, because a sharp fall of its own cost 11 time points a cycle.
vmark mark 0 pulse(0 {vdd} 522.8n 0.1n 498.7n 0.1n 1u)
rmark mark 0 1meg

.subckt clock_driver out in vdd vss wn=1u wp=2u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends

* inputs equal at vcm in phase 1, differential and shifted by dvcm from 10 ns into phase 2
* The common mode steps with the differential input at 30 ns, 1.8 ns or more after p1d has
* released the input gates at every corner, because C1 and C2 reject a common mode that is already
* there while the gates are reset.
vcm_source common 0 pulse({vcm} {vcm+dvcm} 30n 1n 1n 570n 1u)
vpos_source inp_s common pulse(0 0 30n 1n 1n 570n 1u)
vneg_source common inn_s pulse(0 0 30n 1n 1n 570n 1u)
rinp inp_s inp 500
rinn inn_s inn 500

xdut vdda 0 inp inn refp refn lat p1 p1b vtail dhi dlo cmp_pair
cload_dhi dhi 0 5f
cload_dlo dlo 0 5f

.control
option noinit

* The operating point goes straight to ngspice's transient solution, 2 us in 20 ns steps, which
* gives the same decisions as 4 us. Newton, gmin and source stepping fail in about half of the
* mismatch samples at ss, because the decided latch leaves its internal nodes without current,
* and their failed attempts cost 1 s. Steps of 10 ns stopped at ibias in one mismatch sample at
* slow, and steps of 100 ns stalled on one tail sizing. Where 10 ns steps finish, 20 ns steps give
* the same trip points within one bisection step.
optran 0 0 0 20n 2u 0
set appendwrite
save v(inp) v(inn) v(lat) v(dhi) v(dlo)
+ v(xdut.tin_hi) v(xdut.tref_hi) v(xdut.tin_lo) v(xdut.tref_lo)

* One continuous run, stopped 116 ns after each rising lat edge, once p1 has reset the input
* gates. The decision is read there and the next input is set while the inputs are equal, so
* every cycle is one clocked decision. Only the next stop is set, and it fires at or after its
* time, because a stop on equal time is never met when the resume drops its breakpoint.
let limit = 28
let ends = vector(limit)
let pause = 640e-9
stop when time ge $&pause

* Each search starts at its expected trip and steps outward by 7.5 mV, doubling, until the
* decision changes. Bisection then closes the bracket to 1.9 mV or less. The upper search
* starts at +VREF/4, and the lower one at the negated upper trip, since process and temperature
* move both trips outward or inward together.
let side = 1
let expected = 0.125
let vd = expected
let stride = 7.5e-3
let below = 0
let above = 0
let have_below = 0
let have_above = 0
let hi_cycle = -1
let lo_cycle = -1
let half = vd/2
alter @vpos_source[pulse] = [ 0 $&half 30n 1n 1n 570n 1u ]
alter @vneg_source[pulse] = [ 0 $&half 30n 1n 1n 570n 1u ]
tran 0.5n 28u 0 50n
set run = $curplot

let cycle = 0
while cycle < limit
  let last = length(time) - 1
  let ends[cycle] = last
  let level = v(lat)[last]/2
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

  let closed = 0
  if have_above and have_below
    if above - below < 1.9e-3
      let closed = 1
    else
      let vd = (above + below)/2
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

  if closed
    if side = 1
      let hi_cycle = cycle
      let side = 2
      let vd = -(above + below)/2
      let stride = 7.5e-3
      let have_below = 0
      let have_above = 0
    else
      let lo_cycle = cycle
      break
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

* tail headroom 1 ns after lat rises in the last decision of each search
* Only the drain voltages are read, because the extracted netlist renumbers the devices and an
* operating-point probe such as vdss cannot find them there.
let level = v(lat)[0]/2
let start = hi_cycle*1e-6
meas tran edge when v(lat)=$&level rise=1 from=$&start
let probe = edge + 1e-9
meas tran tail5 find v(xdut.tin_hi) at=$&probe
meas tran tail6 find v(xdut.tref_hi) at=$&probe
let hi_tail5_vds_mv = 1e3*tail5
let hi_tail6_vds_mv = 1e3*tail6
print hi_tail5_vds_mv hi_tail6_vds_mv

let start = lo_cycle*1e-6
meas tran edge when v(lat)=$&level rise=1 from=$&start
let probe = edge + 1e-9
meas tran tail5 find v(xdut.tin_lo) at=$&probe
meas tran tail6 find v(xdut.tref_lo) at=$&probe
let lo_tail5_vds_mv = 1e3*tail5
let lo_tail6_vds_mv = 1e3*tail6
print lo_tail5_vds_mv lo_tail6_vds_mv

* one plot a decision, as the trip extractor reads them
let count = lo_cycle + 1
let cycle = 0
while cycle < count
  let first = 0
  if cycle > 0
    let first = ends[cycle-1]
  end
  let final = ends[cycle]
  set first = "$&first"
  set final = "$&final"
  setplot new
  let time = {$run}.time[$first,$final]
  let lat = {$run}.v(lat)[$first,$final]
  let inp = {$run}.v(inp)[$first,$final]
  let inn = {$run}.v(inn)[$first,$final]
  let dhi = {$run}.v(dhi)[$first,$final]
  let dlo = {$run}.v(dlo)[$first,$final]
  setscale time
  write trip.raw lat inp inn dhi dlo
  setplot $run
  let cycle = cycle + 1
end
let decisions = count
print decisions
.endc
.end
