comparator trip points by clocked bisection
.param dvcm=0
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
cdhi dhi 0 5f
cdlo dlo 0 5f

.control
option noinit
set appendwrite
save v(inp) v(inn) v(lat) v(dhi) v(dlo)
+ v(xdut.tin_hi) v(xdut.tref_hi) v(xdut.tin_lo) v(xdut.tref_lo)
+ @n.xdut.xm5_hi.nsg13_lv_nmos[vdss] @n.xdut.xm6_hi.nsg13_lv_nmos[vdss]
+ @n.xdut.xm5_lo.nsg13_lv_nmos[vdss] @n.xdut.xm6_lo.nsg13_lv_nmos[vdss]

foreach side 1 2
  if $side = 1
    set output = dhi
    set below = 0.025
    set above = 0.225
  else
    set output = dlo
    set below = -0.225
    set above = -0.025
  end
  let step = 0
  while step < 9
    let vd = ($below + $above)/2
    let half = vd/2
    alter @vpos_source[pulse] = [ 0 $&half 510n 1n 1n 10u 20u ]
    alter @vneg_source[pulse] = [ 0 $&half 510n 1n 1n 10u 20u ]
    tran 1n 1030n 0 10n
    write trip.raw v(inp) v(inn) v(lat) v(dhi) v(dlo)

    meas tran supply find v(lat) at=1028n
    meas tran decision find v($output) at=1028n
    if decision > supply/2
      set above = "$&vd"
    else
      set below = "$&vd"
    end
    let step = step + 1
  end

  * tails at the decision of the last step
  let level = supply/2
  meas tran edge when v(lat)=$&level rise=1
  let probe = edge + 1n
  if $side = 1
    let vds5 = v(xdut.tin_hi)
    let vds6 = v(xdut.tref_hi)
    let vdsat5 = @n.xdut.xm5_hi.nsg13_lv_nmos[vdss]
    let vdsat6 = @n.xdut.xm6_hi.nsg13_lv_nmos[vdss]
  else
    let vds5 = v(xdut.tin_lo)
    let vds6 = v(xdut.tref_lo)
    let vdsat5 = @n.xdut.xm5_lo.nsg13_lv_nmos[vdss]
    let vdsat6 = @n.xdut.xm6_lo.nsg13_lv_nmos[vdss]
  end
  let vdsmargin5 = vds5 - vdsat5
  let vdsmargin6 = vds6 - vdsat6
  meas tran margin5 find vdsmargin5 at=$&probe
  meas tran margin6 find vdsmargin6 at=$&probe
  if $side = 1
    let hi_tail5_margin_mv = 1e3*margin5
    let hi_tail6_margin_mv = 1e3*margin6
    print hi_tail5_margin_mv hi_tail6_margin_mv
  else
    let lo_tail5_margin_mv = 1e3*margin5
    let lo_tail6_margin_mv = 1e3*margin6
    print lo_tail5_margin_mv lo_tail6_margin_mv
  end
end
.endc
.end
