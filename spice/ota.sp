.subckt ota inp inn out ibias vdda vssa

* pmos bias
xinput ibias vdda ota_input_leg
* iota for the nmos bias stack
xlegn vbn ibias vdda vdda sg13_hv_pmos w=4u l=40u
* a quarter of iota for the input cascodes' gate
xlegi vbi ibias vdda vdda sg13_hv_pmos w=1u l=40u

* nmos bias stack
* wide, so that vbn sits only a weakly inverted gate-source drop above vbt and the short
* mirror keeps its cascode saturated
xdion vbn vbn vbt vssa sg13_hv_nmos w=4u l=1u
* the density of the tail and of the branch sinks
xdiot vbt vbt vssa vssa sg13_hv_nmos w=2u l=20u
* tail, 6.5 uA, sets the pair's transconductance
xtail tail vbt vssa vssa sg13_hv_nmos w=24u l=20u
* iota for the pmos cascode bias
xlegp vbpc vbt vssa vssa sg13_hv_nmos w=2u l=20u

* pmos cascode bias
* the fold nodes settle iota times this resistor (0.63 V at 27 C) below vdda instead of a
* source-gate drop, which keeps the folding sources saturated with the output 0.2 V above vcm
* 1.3 Mohm
xrfold vdda sref vssa rppd w=0.5u l=252u b=9
* cascode replica at half the cascodes' density
xrepc vbpc vbpc sref vdda sg13_hv_pmos w=4u l=0.5u

* input pair
* 2500 um2 a device for flicker; its gate capacitance and the lead network then set every
* crossover, between 2.8 and 4.7 MHz
xinp d1 inp tail vssa sg13_hv_nmos w=1000u l=2.5u ng=40
* 2500 um2 a device for flicker
xinn d2 inn tail vssa sg13_hv_nmos w=1000u l=2.5u ng=40

* lead network on the inverting input
* below the zero the capacitor adds to the pair's gate and lowers the crossovers; above it the
* resistor hides the capacitor, and the loop gains phase lead near the crossover
* 1 pF; a larger one gives more lead but slows phi2's settling
xclead inn lead cap_cmim w=25.8u l=25.8u
* 20 kohm, a zero at 8 MHz; the capacitor's bottom plate faces it, away from the virtual ground
xrlead lead vssa vssa rppd w=0.5u l=39u

* input cascodes
* keep the pair's drain junctions (over 120 fF) off the fold nodes; short, so the node between
* pair and cascode stays well above the crossover
xcasi1 f1 vbi d1 vssa sg13_hv_nmos w=20u l=0.5u
* short, as xcasi1
xcasi2 f2 vbi d2 vssa sg13_hv_nmos w=20u l=0.5u
* narrow and long on the tail, so vbi follows the input common mode and leaves the pair 0.2 V
* above saturation; its current joins the tail's
xdioi vbi vbi tail vssa sg13_hv_nmos w=0.3u l=12u

* folding sources, 5.3 uA
* 40 um long, so their flicker current is small against the pair's
xsrc1 f1 ibias vdda vdda sg13_hv_pmos w=44u l=40u
* 40 um long, so their flicker current is small against the pair's
xsrc2 f2 ibias vdda vdda sg13_hv_pmos w=44u l=40u

* pmos cascodes
* short for a fast fold node
xcasp1 n1 vbpc f1 vdda sg13_hv_pmos w=8u l=0.5u
* short for a fast fold node
xcasp2 out vbpc f2 vdda sg13_hv_pmos w=8u l=0.5u

* branch sinks and nmos low-voltage cascode mirror
* the sinks take 1.3 uA of each 2 uA branch from the fixed bias, so the mirror carries only the
* rest and adds little flicker; both must stay below the branch current at every corner, or
* the mirror turns off
* long, quiet
xsink1 m1 vbt vssa vssa sg13_hv_nmos w=5u l=20u
* long, quiet
xsink2 m2 vbt vssa vssa sg13_hv_nmos w=5u l=20u
* narrow and short, so its gate node stays at 20 MHz or more; a longer mirror trades phase
* margin for less flicker
xmir1 m1 n1 vssa vssa sg13_hv_nmos w=0.3u l=6u
* narrow and short, as xmir1
xmir2 m2 n1 vssa vssa sg13_hv_nmos w=0.3u l=6u
* short for a fast mirror
xcasn1 n1 vbn m1 vssa sg13_hv_nmos w=1.2u l=1u
* short for a fast mirror
xcasn2 out vbn m2 vssa sg13_hv_nmos w=1.2u l=1u

* wire estimates
cw1 f1 vssa 2f
cw2 f2 vssa 2f
cw3 n1 vssa 2f
cw4 m1 vssa 2f
cw5 m2 vssa 2f
cw6 tail vssa 2f
cw7 out vssa 3f
cw8 sref vssa 2f
cw9 vbn vssa 2f
cw10 vbt vssa 2f
cw11 vbpc vssa 2f
cw12 d1 vssa 2f
cw13 d2 vssa 2f
cw14 vbi vssa 2f
cw15 lead vssa 2f
.ends

* the ota's own input leg, which alone carries iota; the front end's benches load iota with it
.subckt ota_input_leg ibias vdda
* iota's diode (0.5 uA at 27 C), as long as the folding sources that copy it
xbias ibias ibias vdda vdda sg13_hv_pmos w=4u l=40u
.ends ota_input_leg
