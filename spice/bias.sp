.subckt bias vbn vbc iota vcm vrst vdda vssa
* core nmos 16/2 um, weak inversion at 250 na
xn1 ng ng vssa vssa sg13_hv_nmos w=16u l=2u
* eight times the core nmos for a ln 8 delta-vgs
xn2 np ng ns vssa sg13_hv_nmos w=16u l=2u m=8
* 250 kohm rppd sets 250 na at 27 c
xr1 ns vssa vssa rppd w=0.5u l=47u b=9
* core pmos, five units of 2/4 um, long for supply rejection
xp3 np np vdda vdda sg13_hv_pmos w=2u l=4u m=5
xp4 ng np vdda vdda sg13_hv_pmos w=2u l=4u m=5

* start-up: xs2 pulls su up until the core runs and xs3 wins
* pull-up 0.5/4 um, a 1/32 copy of the divider's top diode, 10 to 25 na
xs2 su top vdda vdda sg13_hv_pmos w=0.5u l=4u
* sensor as wide as the core nmos so that it always wins
xs3 su ng vssa vssa sg13_hv_nmos w=16u l=2u
* kick 1/1 um, pulls the core pmos gate down
xs1 np su vssa vssa sg13_hv_nmos w=1u l=1u

* unit sink reference, one pmos unit (50 na)
xp5 vbn np vdda vdda sg13_hv_pmos w=2u l=4u
* cascode replica in two 1/1 um halves, as in the array
xnca vbn vbc nm vssa sg13_hv_nmos w=1u l=1u
xncb vbn vbc nm vssa sg13_hv_nmos w=1u l=1u
* mirror replica in two 2/20 um halves, as in the array, whose narrow halves carry
* about 7 % less than one 4/20 um device at the same gate voltage
xnma nm vbn vssa vssa sg13_hv_nmos w=2u l=20u
xnmb nm vbn vssa vssa sg13_hv_nmos w=2u l=20u

* cascode gate, one pmos unit (50 na)
xp6 vbc np vdda vdda sg13_hv_pmos w=2u l=4u
* narrow diode 0.3/18 um lifts vbc about 0.2 v above the cascode vgs
xnb vbc vbc vssa vssa sg13_hv_nmos w=0.3u l=18u

* ota bias sink, twice the core nmos (500 na)
xni ni ng vssa vssa sg13_hv_nmos w=16u l=2u m=2
* cascode 16/1 um keeps its drain near the core's, 14 % error without it
xnic iota vbc ni vssa sg13_hv_nmos w=16u l=1u

* divider between two equal pmos diodes, so that vcm stays at vdda/2
* diodes 4 x 2/2 um, each in its own well
xdt top top vdda vdda sg13_hv_pmos w=2u l=2u m=4
xd1 top upper vssa rhigh w=0.5u l=28u b=9
xd2 upper vcm vssa rhigh w=0.5u l=28u b=9
xd3 vcm lower vssa rhigh w=0.5u l=28u b=9
xd4 lower bottom vssa rhigh w=0.5u l=28u b=9
xdb vssa vssa bottom bottom sg13_hv_pmos w=2u l=2u m=4
* isolation between vcm and vrst, no dc current
xd5 vcm vrst vssa rhigh w=0.5u l=28u b=9

* decoupling, 4 pf on vcm and 2 pf on vrst
xcm vcm vssa cap_cmim w=51.6u l=51.6u
xcr vrst vssa cap_cmim w=36.5u l=36.5u
* 0.5 pf on vbc holds the cascodes while units are steered
xcb vbc vssa cap_cmim w=18.3u l=18.3u

* wire estimates
cwng ng vssa 5f
cwnp np vssa 5f
cwsu su vssa 2f
cwtop top vssa 2f
cwvbn vbn vssa 10f
cwvbc vbc vssa 10f
cwni ni vssa 2f
cwupper upper vssa 2f
cwlower lower vssa 2f
cwbottom bottom vssa 2f
cwnm nm vssa 2f
cwns ns vssa 2f
.ends bias
