.subckt reference_mux bit bitb phi1 phi2 fbp vref clk_l run_l rstint_l u1_l u2_l u3_l u4_l u5_l bit_l
+ clk clkb run runb rstint rstintb on1 on2 on3 on4 on5 off1 off2 off3 off4 off5 vddd vdda vssa

* cfb's left plate: vref in phi1 with bit low and in phi2 with bit high, vssa otherwise
* the sr latch drops both bit and bitb before it flips, so the two selects never overlap
xselvref_n selvref_n phi1 bitb phi2 bit vdda vssa rm_aoi22
xselvref selvref selvref_n vdda vssa rm_inv
xselgnd_n selgnd_n phi1 bit phi2 bitb vdda vssa rm_aoi22
xselgnd selgnd selgnd_n vdda vssa rm_inv
* minimum nmos switches: 25 fF settles in well under 1 ns. A pmos half would never conduct at
* 0 and 0.3 V. The plate's charge is fixed once the right plate's early switch opens, so the
* left plate's kick as a switch opens does not matter
xswitchrefn fbp selvref vref vssa sg13_hv_nmos w=0.3u l=0.45u
xswitchgndn fbp selgnd vssa vssa sg13_hv_nmos w=0.3u l=0.45u

* 20 fF holds the plate while both switches are open between the phases; a parasitic
* to ground on the left plate takes its charge from the reference, not the integrator
xhold fbp vssa cap_cmim w=3.6u l=3.6u

* logic interface
xclk clk_l clk clkb vddd vdda vssa level_up
xrun run_l run runb vddd vdda vssa level_up
xrstint rstint_l rstint rstintb vddd vdda vssa level_up
xunit1 u1_l on1 off1 vddd vdda vssa level_up
xunit2 u2_l on2 off2 vddd vdda vssa level_up
xunit3 u3_l on3 off3 vddd vdda vssa level_up
xunit4 u4_l on4 off4 vddd vdda vssa level_up
xunit5 u5_l on5 off5 vddd vdda vssa level_up
xbit bit bit_l vddd vssa level_down

* wire estimates
cw1 selvref vssa 2f
cw2 selgnd vssa 2f
cw3 selvref_n vssa 2f
cw4 selgnd_n vssa 2f
.ends reference_mux

.subckt rm_inv y a vdda vssa
* drives one switch gate
xp y a vdda vdda sg13_hv_pmos w=0.6u l=0.45u
xn y a vssa vssa sg13_hv_nmos w=0.3u l=0.45u
.ends rm_inv

.subckt rm_aoi22 y a1 a2 b1 b2 vdda vssa
* two in series each way, twice minimum
xpa1 m a1 vdda vdda sg13_hv_pmos w=1.2u l=0.45u
xpa2 m a2 vdda vdda sg13_hv_pmos w=1.2u l=0.45u
xpb1 y b1 m vdda sg13_hv_pmos w=1.2u l=0.45u
xpb2 y b2 m vdda sg13_hv_pmos w=1.2u l=0.45u
xna1 y a1 na vssa sg13_hv_nmos w=0.6u l=0.45u
xna2 na a2 vssa vssa sg13_hv_nmos w=0.6u l=0.45u
xnb1 y b1 nb vssa sg13_hv_nmos w=0.6u l=0.45u
xnb2 nb b2 vssa vssa sg13_hv_nmos w=0.6u l=0.45u
* wire estimates of the stack nodes
cw1 m vssa 0.2f
cw2 na vssa 0.1f
cw3 nb vssa 0.1f
.ends rm_aoi22
