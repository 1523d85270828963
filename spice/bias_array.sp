.subckt bias_array col rep on1 on2 on3 on4 on5 off1 off2 off3 off4 off5 vbn vbc vdda vssa
* mirror 4/20 um, large gate for matching and flicker, in two 2/20 um halves placed about
* the array's centre
xm1a m1 vbn vssa vssa sg13_hv_nmos w=2u l=20u
xm1b m1 vbn vssa vssa sg13_hv_nmos w=2u l=20u
xm2a m2 vbn vssa vssa sg13_hv_nmos w=2u l=20u
xm2b m2 vbn vssa vssa sg13_hv_nmos w=2u l=20u
xm3a m3 vbn vssa vssa sg13_hv_nmos w=2u l=20u
xm3b m3 vbn vssa vssa sg13_hv_nmos w=2u l=20u
xm4a m4 vbn vssa vssa sg13_hv_nmos w=2u l=20u
xm4b m4 vbn vssa vssa sg13_hv_nmos w=2u l=20u
xm5a m5 vbn vssa vssa sg13_hv_nmos w=2u l=20u
xm5b m5 vbn vssa vssa sg13_hv_nmos w=2u l=20u
xm6a m6 vbn vssa vssa sg13_hv_nmos w=2u l=20u
xm6b m6 vbn vssa vssa sg13_hv_nmos w=2u l=20u

* cascode 2/1 um, weak inversion for a low saturation voltage, in two 1/1 um halves beside
* the mirror's
xc1a c1 vbc m1 vssa sg13_hv_nmos w=1u l=1u
xc1b c1 vbc m1 vssa sg13_hv_nmos w=1u l=1u
xc2a c2 vbc m2 vssa sg13_hv_nmos w=1u l=1u
xc2b c2 vbc m2 vssa sg13_hv_nmos w=1u l=1u
xc3a c3 vbc m3 vssa sg13_hv_nmos w=1u l=1u
xc3b c3 vbc m3 vssa sg13_hv_nmos w=1u l=1u
xc4a c4 vbc m4 vssa sg13_hv_nmos w=1u l=1u
xc4b c4 vbc m4 vssa sg13_hv_nmos w=1u l=1u
xc5a c5 vbc m5 vssa sg13_hv_nmos w=1u l=1u
xc5b c5 vbc m5 vssa sg13_hv_nmos w=1u l=1u
xc6a c6 vbc m6 vssa sg13_hv_nmos w=1u l=1u
xc6b c6 vbc m6 vssa sg13_hv_nmos w=1u l=1u

* steering pairs 1/0.5 um, drop negligible at 50 na
xs1 col on1 c1 vssa sg13_hv_nmos w=1u l=0.5u
xd1 vdda off1 c1 vssa sg13_hv_nmos w=1u l=0.5u
xs2 col on2 c2 vssa sg13_hv_nmos w=1u l=0.5u
xd2 vdda off2 c2 vssa sg13_hv_nmos w=1u l=0.5u
xs3 col on3 c3 vssa sg13_hv_nmos w=1u l=0.5u
xd3 vdda off3 c3 vssa sg13_hv_nmos w=1u l=0.5u
xs4 col on4 c4 vssa sg13_hv_nmos w=1u l=0.5u
xd4 vdda off4 c4 vssa sg13_hv_nmos w=1u l=0.5u
xs5 col on5 c5 vssa sg13_hv_nmos w=1u l=0.5u
xd5 vdda off5 c5 vssa sg13_hv_nmos w=1u l=0.5u

* replica unit, always on, with an idle dummy so that its node matches the others
xs6 rep vdda c6 vssa sg13_hv_nmos w=1u l=0.5u
xd6 vdda vssa c6 vssa sg13_hv_nmos w=1u l=0.5u

* 2 pf reservoirs, 36.5 um square
xcc col vssa cap_cmim w=36.5u l=36.5u
xcr rep vssa cap_cmim w=36.5u l=36.5u

.ends bias_array
