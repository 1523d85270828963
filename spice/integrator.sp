.subckt integrator_network col rep fbp vcm vg out phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rstint rstintb vdda vssa

* input capacitor, two 25 fF units, bottom plate on the left
* 25 fF unit
xcin1 rin lin cap_cmim w=4.03u l=4.03u
* 25 fF unit
xcin2 rin lin cap_cmim w=4.03u l=4.03u

* feedback capacitor, bottom plate on fbp
* 25 fF unit
xcfb rfb fbp cap_cmim w=4.03u l=4.03u

* integrating capacitor, bottom plate on out
* 25 fF unit
xcint1 vg out cap_cmim w=4.03u l=4.03u
* 25 fF unit
xcint2 vg out cap_cmim w=4.03u l=4.03u
* 25 fF unit
xcint3 vg out cap_cmim w=4.03u l=4.03u
* 25 fF unit
xcint4 vg out cap_cmim w=4.03u l=4.03u

* left plate of cin, late phases
* minimum, settles 50 fF in a few ns
xl1n lin phi1 col vssa sg13_hv_nmos w=0.3u l=0.45u
* minimum, conducts where col is high
xl1p lin phi1b col vdda sg13_hv_pmos w=0.3u l=0.4u
* minimum, settles 50 fF in a few ns
xl2n lin phi2 rep vssa sg13_hv_nmos w=0.3u l=0.45u
* minimum, conducts where rep is high
xl2p lin phi2b rep vdda sg13_hv_pmos w=0.3u l=0.4u

* right plate of cin, early phases
* every right-plate switch works at vcm, where the pmos half's channel charge at 0.55 um equals
* the nmos half's at 0.3 um (1.03 fC each at typ; the balance width is 0.51 to 0.61 um over the
* corners), so the charge that a switch takes on closing and leaves on opening cancels
* minimum, charge injection small
xr1n rin phi1e vcm vssa sg13_hv_nmos w=0.3u l=0.45u
* channel charge of the nmos half
xr1p rin phi1eb vcm vdda sg13_hv_pmos w=0.55u l=0.4u
* minimum, charge injection small
xr2n rin phi2e vg vssa sg13_hv_nmos w=0.3u l=0.45u
* channel charge of the nmos half
xr2p rin phi2eb vg vdda sg13_hv_pmos w=0.55u l=0.4u

* right plate of cfb, early phases
* minimum, charge injection small
xf1n rfb phi1e vcm vssa sg13_hv_nmos w=0.3u l=0.45u
* channel charge of the nmos half
xf1p rfb phi1eb vcm vdda sg13_hv_pmos w=0.55u l=0.4u
* minimum, charge injection small
xf2n rfb phi2e vg vssa sg13_hv_nmos w=0.3u l=0.45u
* channel charge of the nmos half
xf2p rfb phi2eb vg vdda sg13_hv_pmos w=0.55u l=0.4u

* reset across cint
* wide for a low resistance in the loop during reset
xrstn vg rstint out vssa sg13_hv_nmos w=2u l=0.45u
* channel charge of the nmos half at vcm (7.2 fC at typ; the balance lies at 3.8 to 4.4 um
* over the corners), so that opening the reset leaves little charge on cint
xrstp vg rstintb out vdda sg13_hv_pmos w=4u l=0.4u

* wire estimates
cw1 lin vssa 2f
cw2 rin vssa 1f
cw3 rfb vssa 1f
cw4 vg vssa 3f
cw5 out vssa 3f
.ends

.subckt integrator col rep fbp vcm out phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rstint rstintb ibias vdda vssa
xota vcm vg out ibias vdda vssa ota
xnetwork col rep fbp vcm vg out phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rstint rstintb vdda vssa integrator_network
.ends
