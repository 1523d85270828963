* front end at dc: both banks, the bias array and the bias with their loads
* the deck includes spice/pixel_bank.sp and bench/photodiode.sp

* dem state: phase ph (1 or 2) and rotating unit st
.param ph=1 st=1

vdda vdda 0 {vdd}

xbias vbn vbc iota vcm vrst vddbias 0 bias
vbiassupply vdda vddbias 0
* ota input branch on iota, bench estimate of its load
xota iotaload iotaload vdda vdda sg13_hv_pmos w=4u l=2u
viota iotaload iota 0

xarray colsink rep on1 on2 on3 on4 on5 off1 off2 off3 off4 off5 vbn vbc vdda 0 bias_array
vcol col colsink 0

xcol col pc1 pc2 pc3 pc4 pc5 pc6 pc7 pc8 tg rst rs vrst vdda 0 pixel_bank w_sf=2u l_sf=1u
xrep rep pr1 pr2 pr3 pr4 pr5 pr6 pr7 pr8 tg rst rs vrst vdda 0 pixel_bank w_sf=4u l_sf=2u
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
* switched input capacitor as its average load 1/(cin*fclk), bench element, noiseless
rsc col rep 9.77meg noisy=0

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

* unit steering from the level shifters: vstate sets the DEM state, 0 to 4 for the one unit
* on in phase 1 and 5 to 9 for the one left out in phase 2, so that a dc sweep of vstate steps
* through the states, each from the last one's operating point
vstate state 0 {(ph - 1) * 5 + st - 1}
bon1 ons1 0 v = {vdd} * (v(state) < 4.5 ? abs(v(state) - 0) < 0.5 : abs(v(state) - 5) >= 0.5)
bon2 ons2 0 v = {vdd} * (v(state) < 4.5 ? abs(v(state) - 1) < 0.5 : abs(v(state) - 6) >= 0.5)
bon3 ons3 0 v = {vdd} * (v(state) < 4.5 ? abs(v(state) - 2) < 0.5 : abs(v(state) - 7) >= 0.5)
bon4 ons4 0 v = {vdd} * (v(state) < 4.5 ? abs(v(state) - 3) < 0.5 : abs(v(state) - 8) >= 0.5)
bon5 ons5 0 v = {vdd} * (v(state) < 4.5 ? abs(v(state) - 4) < 0.5 : abs(v(state) - 9) >= 0.5)
boff1 offs1 0 v = {vdd} * (1 - (v(state) < 4.5 ? abs(v(state) - 0) < 0.5 : abs(v(state) - 5) >= 0.5))
boff2 offs2 0 v = {vdd} * (1 - (v(state) < 4.5 ? abs(v(state) - 1) < 0.5 : abs(v(state) - 6) >= 0.5))
boff3 offs3 0 v = {vdd} * (1 - (v(state) < 4.5 ? abs(v(state) - 2) < 0.5 : abs(v(state) - 7) >= 0.5))
boff4 offs4 0 v = {vdd} * (1 - (v(state) < 4.5 ? abs(v(state) - 3) < 0.5 : abs(v(state) - 8) >= 0.5))
boff5 offs5 0 v = {vdd} * (1 - (v(state) < 4.5 ? abs(v(state) - 4) < 0.5 : abs(v(state) - 9) >= 0.5))
ron1 ons1 on1 5k
ron2 ons2 on2 5k
ron3 ons3 on3 5k
ron4 ons4 on4 5k
ron5 ons5 on5 5k
roff1 offs1 off1 5k
roff2 offs2 off2 5k
roff3 offs3 off3 5k
roff4 offs4 off4 5k
roff5 offs5 off5 5k
