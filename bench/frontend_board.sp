* front end at dc: both banks, the bias array and the bias with their loads
* the deck includes spice/pixel_bank.sp, bench/photodiode.sp and bench/unit_steering.sp

* dem state: phase ph (1 or 2) and rotating unit st
.param ph=1 st=1

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

xbias vbn vbc iota vcm vrst vddbias 0 bias
vbiassupply vdda vddbias 0
* the ota's own input leg on iota
viota iotaload iota 0
xotaleg iotaload vdda ota_input_leg

xarray colsink rep on1 on2 on3 on4 on5 off1 off2 off3 off4 off5 vbn vbc vdda 0 bias_array
vcol col colsink 0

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
* noise input reference, no part of the circuit
vnoise nref 0 dc 0 ac 1
rnoise nref 0 1k noisy=0

* row lines through driver resistance
vtg tgs 0 0
rtg tgs tg 2k
vrst rsts 0 {vdd}
rrst rsts rst 2k
vrs rss 0 {vdd}
rrs rss rs 2k

* unit_on from the controller at vddd: vstate sets the DEM state, 0 to 4 for the one unit on
* in phase 1 and 5 to 9 for the one left out in phase 2, so that a dc sweep of vstate steps
* through the states, each from the last one's operating point
vstate state 0 {(ph - 1) * 5 + st - 1}
bu1 u1 0 v = {vddd} * (v(state) < 4.5 ? abs(v(state) - 0) < 0.5 : abs(v(state) - 5) >= 0.5)
bu2 u2 0 v = {vddd} * (v(state) < 4.5 ? abs(v(state) - 1) < 0.5 : abs(v(state) - 6) >= 0.5)
bu3 u3 0 v = {vddd} * (v(state) < 4.5 ? abs(v(state) - 2) < 0.5 : abs(v(state) - 7) >= 0.5)
bu4 u4 0 v = {vddd} * (v(state) < 4.5 ? abs(v(state) - 3) < 0.5 : abs(v(state) - 8) >= 0.5)
bu5 u5 0 v = {vddd} * (v(state) < 4.5 ? abs(v(state) - 4) < 0.5 : abs(v(state) - 9) >= 0.5)
xsteer u1 u2 u3 u4 u5 on1 on2 on3 on4 on5 off1 off2 off3 off4 off5 vddd vdda 0 unit_steering
