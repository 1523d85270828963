.subckt ota inp inn out ibias vdda vssa

* bias input and pmos mirrors
* a third of the sources' width, so every branch runs at three times the density of iota
* (0.5 uA at 27 C) and the loop crosses over at 4.6 MHz or more in phi2, for 0.5 % settling
xbias ibias ibias vdda vdda sg13_hv_pmos w=2u l=20u
* 0.75 uA into the nmos diode
xlegn vbn ibias vdda vdda sg13_hv_pmos w=3u l=20u

* nmos bias and tail
* 0.75 uA, more strongly inverted than the mirror, so its cascodes leave it saturated
xdion vbn vbn vssa vssa sg13_hv_nmos w=0.3u l=16u
* tail, about 3 uA
xtail tail vbn vssa vssa sg13_hv_nmos w=1.2u l=16u
* 0.75 uA for the pmos bias stack
xlegp vbpc vbn vssa vssa sg13_hv_nmos w=0.3u l=16u

* pmos bias stack, the fold nodes settle one source gate voltage below vdda
* source replica at the same density
xrep stack stack vdda vdda sg13_hv_pmos w=3u l=20u
* cascode replica at the same density
xrepc vbpc vbpc stack vdda sg13_hv_pmos w=2u l=1u

* input pair
* 100 um2, weak inversion, transit frequency twice the reset crossover
xinp f1 inp tail vssa sg13_hv_nmos w=40u l=2.5u ng=4
* 100 um2, weak inversion, transit frequency twice the reset crossover
xinn f2 inn tail vssa sg13_hv_nmos w=40u l=2.5u ng=4

* folding sources, 2.6 uA
* long channel keeps their flicker gain low
xsrc1 f1 ibias vdda vdda sg13_hv_pmos w=10.5u l=20u
* long channel keeps their flicker gain low
xsrc2 f2 ibias vdda vdda sg13_hv_pmos w=10.5u l=20u

* pmos cascodes
* wide and short for a high fold-node pole
xcasp1 n1 vbpc f1 vdda sg13_hv_pmos w=4u l=1u
* wide and short for a high fold-node pole
xcasp2 out vbpc f2 vdda sg13_hv_pmos w=4u l=1u

* nmos low-voltage cascode mirror
* narrow and long, low flicker gain with little gate capacitance
xmir1 m1 n1 vssa vssa sg13_hv_nmos w=0.6u l=10u
* narrow and long, low flicker gain with little gate capacitance
xmir2 m2 n1 vssa vssa sg13_hv_nmos w=0.6u l=10u
* short for a high mirror pole
xcasn1 n1 vbn m1 vssa sg13_hv_nmos w=1u l=1u
* short for a high mirror pole
xcasn2 out vbn m2 vssa sg13_hv_nmos w=1u l=1u

* output zero near 16 MHz for phase margin in reset and hold, where the
* mirror pole would otherwise sit close to the crossover
* 50 kohm
xrz out zero vssa rhigh w=0.5u l=17u
* 200 fF
xcz zero vssa cap_cmim w=11.5u l=11.5u

* wire estimates
cw1 f1 vssa 2f
cw2 f2 vssa 2f
cw3 n1 vssa 2f
cw4 m1 vssa 2f
cw5 tail vssa 2f
cw6 out vssa 3f
cw7 m2 vssa 2f
cw8 stack vssa 2f
cw9 vbn vssa 2f
cw10 vbpc vssa 2f
.ends
