comparator decision time 5 mV beyond the trip point
.param dvcm=0
.param cload=20f
.param vcm={vdd/2}

* supplies and references
vdda vdda 0 {vdd}
vrefp_source refp 0 {vcm+0.25}
vrefn_source refn 0 {vcm-0.25}

* bias and clocks
ibias vdda ibias 5u
xbias vdda 0 ibias vbp vbpc vbnc vbn vtail vtop bias
vclock clock_s 0 pulse({vdd} 0 500n 1n 1n 499n 1u)
rclock clock_s clk 50
xclock vdda 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb lat clkgen

* inputs equal in phase 1, differential in phase 2
vcm_source common 0 {vcm+dvcm}
vpos_source inp_s common pulse(0 0 510n 1n 1n 10u 20u)
vneg_source common inn_s pulse(0 0 510n 1n 1n 10u 20u)
rinp inp_s inp 500
rinn inn_s inn 500

xdut vdda 0 inp inn refp refn lat p1 p1b vtail dhi dlo cmp_pair

* the complementary buffers carry the same load as the outputs
cdhi dhi 0 {cload}
cdlo dlo 0 {cload}
cdhi_b xdut.dhi_b 0 {cload}
cdlo_b xdut.dlo_b 0 {cload}

.control
option noinit
save v(inp) v(inn) v(lat) v(dhi) v(dlo) v(xdut.dhi_b) v(xdut.dlo_b)
set worst = 0

foreach side 1 2
  if $side = 1
    set output = dhi
    set complement = xdut.dhi_b
    set below = 0.025
    set above = 0.225
  else
    set output = dlo
    set complement = xdut.dlo_b
    set below = -0.225
    set above = -0.025
  end

  * trip point, 8 steps
  let step = 0
  while step < 8
    let vd = ($below + $above)/2
    let half = vd/2
    alter @vpos_source[pulse] = [ 0 $&half 510n 1n 1n 10u 20u ]
    alter @vneg_source[pulse] = [ 0 $&half 510n 1n 1n 10u 20u ]
    tran 1n 1030n 0 10n
    meas tran supply find v(lat) at=1028n
    meas tran decision find v($output) at=1028n
    if decision > supply/2
      set above = "$&vd"
    else
      set below = "$&vd"
    end
    let step = step + 1
  end

  * 5 mV above the trip the output rises, 5 mV below its complement does
  foreach offset 0.005 -0.005
    let vd = ($below + $above)/2 + $offset
    let half = vd/2
    alter @vpos_source[pulse] = [ 0 $&half 510n 1n 1n 10u 20u ]
    alter @vneg_source[pulse] = [ 0 $&half 510n 1n 1n 10u 20u ]
    tran 1n 1030n 0 10n
    meas tran supply find v(lat) at=1028n
    let level = supply/2
    meas tran edge when v(lat)=$&level rise=1 from=900n
    if $offset > 0
      set node = $output
    else
      set node = $complement
    end

    * a missing crossing leaves the decision at the end of the run
    let crossing = 1030n
    meas tran crossing when v($node)=$&level rise=1 from=900n
    let delay = (crossing - edge)*1e9
    echo "$output $offset delay $&delay ns"
    if delay > $worst
      set worst = "$&delay"
    end
  end
end

let delay_ns = $worst
print delay_ns
.endc
.end
