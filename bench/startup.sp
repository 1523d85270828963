bias start-up from a supply ramp and from the dead state
.include spice/pixel_bank.sp
.include bench/photodiode.sp
.include bench/unit_steering.sp
.options method=gear reltol=1e-4

* supply ramp from zero after 1 us, its length set by ramp; with dead=1 it stands at vdd
.param ramp=1u dead=0 col_level=0 rep_level=0
vdda vdda 0 dc {vdd} pwl(0 {dead*vdd} 1u {dead*vdd} {1u + ramp} {vdd})

vddd vddd 0 {vddd}

xbias vbn vbc iota vcm vrst vdda 0 bias
* the ota's own input leg on iota
xotaleg iota vdda ota_input_leg

xarray col repsink on1 on2 on3 on4 on5 off1 off2 off3 off4 off5 vbn vbc vdda 0 bias_array
vrep rep repsink 0
xcol col pc1 pc2 pc3 pc4 pc5 pc6 pc7 pc8 tg rst rs vrst vdda 0 pixel_bank w_sf=2u l_sf=1u
xrep rep pr1 pr2 pr3 pr4 pr5 pr6 pr7 pr8 tg rst rs vrst vdda 0 pixel_bank w_sf=4u l_sf=4u
xpc1 pc1 0 photodiode
xpc2 pc2 0 photodiode
xpc3 pc3 0 photodiode
xpc4 pc4 0 photodiode
xpc5 pc5 0 photodiode
xpc6 pc6 0 photodiode
xpc7 pc7 0 photodiode
xpc8 pc8 0 photodiode
xpr1 pr1 0 photodiode
xpr2 pr2 0 photodiode
xpr3 pr3 0 photodiode
xpr4 pr4 0 photodiode
xpr5 pr5 0 photodiode
xpr6 pr6 0 photodiode
xpr7 pr7 0 photodiode
xpr8 pr8 0 photodiode

* imager column line
ccolumn col 0 1p
* row lines follow the supply through their drivers
rtg tg 0 2k
rrst vdda rst 2k
rrs vdda rs 2k

* unit_on from the controller at vddd, phase 1 state 1
vu1 u1 0 {vddd}
vu2 u2 0 0
vu3 u3 0 0
vu4 u4 0 0
vu5 u5 0 0
xsteer u1 u2 u3 u4 u5 on1 on2 on3 on4 on5 off1 off2 off3 off4 off5 vddd vdda 0 unit_steering

* dead state at full supply, held through the operating point and released at t = 0: no
* current in the core or its outputs, and the sense node low as the running core leaves it,
* so the start-up must raise its own kick. The lines are held at their operating levels
* because the operating point does not converge with them left to leakage. uic is not used:
* it starts the kit's device-internal nodes at 0 v, which alone starts the core. With dead=0
* every hold is 0 v, where the ramps start anyway
.ic v(xbias.ng)=0 v(xbias.np)={dead*vdd} v(xbias.su)=0 v(vbn)=0 v(vbc)=0
.ic v(col)={dead*col_level} v(rep)={dead*rep_level}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

op
wrdata startup_op.txt i(vrep)
let col_op = v(col)
let rep_op = v(rep)
alterparam col_level = $&col_op
alterparam rep_level = $&rep_op

tran 20n 502u 0 100n
wrdata startup_fast.txt v(vdda) i(vrep)

alterparam ramp=5m
reset
tran 1u 5.501m 0 2u
wrdata startup_slow.txt v(vdda) i(vrep)

* just after t = 0 i(vrep) carries the followers' charge into the replica reservoir, near
* the unit current, and falls below half within a few microseconds
alterparam dead=1
reset
tran 20n 500u 0 100n
wrdata startup_dead.txt v(vdda) i(vrep)
quit
.endc
.end
