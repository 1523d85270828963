comparator decision time and energy at 1 mV beyond its trip point

.param centre=0

vdda vdda 0 {vdd}
vssa vssa 0 0

* inputs near vcm: centre, then +1 mV, -1 mV and +1 mV about it, changed while strobe is low
vcm cm vssa {vdd/2}
vcentre c vssa {centre/2}
vdiff d vssa pwl(0 0.5m 480n 0.5m 490n -0.5m 968n -0.5m 978n 0.5m)
binp inp0 vssa v=v(cm)+v(c)+v(d)
binn inn0 vssa v=v(cm)-v(c)-v(d)
rinp inp0 inp 100k
rinn inn0 inn 100k
cinp inp vssa 100f
cinn inn vssa 100f

* strobe from the phase generator, 3 ns edges, 60 ns pulse every 488 ns
vstr str0 vssa pulse(0 {vdd} 100n 3n 3n 60n 488.28125n)
rstr str0 strobe 1k

vsup vdda vdd_cmp 0
xcmp inp inn strobe q qb vdd_cmp vssa comparator
* reference mux switches and a level shifter
cq q vssa 20f
cqb qb vssa 20f

.nodeset v(q)=0 v(qb)={vdd}
* the default charge tolerance (10 fC) is above the charges here
.options method=gear reltol=1e-4 chgtol=1e-16
.control
* trip point by bisection on the first decision, within +-20 mV to 0.08 mV. The input
* pair is skewed on purpose (5 to 8 mV), so 1 mV about zero never flips the latch.
* The first strobe sees centre + 1 mV.
set lowv = -0.02
set highv = 0.02
repeat 9
  let mid = ($lowv + $highv)/2
  let shift = mid - 1m
  set midv = "$&mid"
  set shiftv = "$&shift"
  alterparam centre=$shiftv
  reset
  tran 0.1n 170n
  meas tran bit find v(q) at=165n
  let half = v(vdda)[0]/2
  if bit gt half
    set highv = $midv
  else
    set lowv = $midv
  end
end
let trip = ($lowv + $highv)/2
set tripv = "$&trip"

* +1, -1 and +1 mV about the trip point
alterparam centre=$tripv
reset
tran 0.1n 1.5u
let trip_mv = $tripv*1e3
let half = v(vdda)[0]/2
meas tran strobe1 when v(strobe)=$&half rise=1
meas tran q1 when v(q)=$&half rise=1
meas tran strobe2 when v(strobe)=$&half rise=2
meas tran q2 when v(q)=$&half fall=1
meas tran strobe3 when v(strobe)=$&half rise=3
meas tran q3 when v(q)=$&half rise=2
let up1 = (q1-strobe1)*1e9
let down = (q2-strobe2)*1e9
let up2 = (q3-strobe3)*1e9
let decision_ns = up1
if down gt decision_ns
  let decision_ns = down
end
if up2 gt decision_ns
  let decision_ns = up2
end
meas tran charge integ i(vsup) from=0.2u to=1.4648u
let energy_pj = charge*v(vdda)[0]/3*1e12
let power_uw = energy_pj*2.048
print trip_mv up1 down up2 decision_ns energy_pj power_uw
.endc
.end
