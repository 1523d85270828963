.subckt pixtherm vdda vssa vddd vref col tg rst rs clk run int_reset unit_on4 unit_on3 unit_on2 unit_on1 unit_on0 bit
+ pdc1 pdc2 pdc3 pdc4 pdc5 pdc6 pdc7 pdc8 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6 pdr7 pdr8

* sensing pixels of the column and the replica. The replica's followers have eight times the
* column's gate area, so their flicker stays well under the column's own, and half its W/L, so
* REP sits 7 to 18 mV below COL at I and the two phases' inputs lie either side of zero, where
* the switched input capacitor's load takes the fewest counts
xcolumn col pdc1 pdc2 pdc3 pdc4 pdc5 pdc6 pdc7 pdc8 tg rst rs vrst vdda vssa pixel_bank w_sf=2u l_sf=1u
xreplica rep pdr1 pdr2 pdr3 pdr4 pdr5 pdr6 pdr7 pdr8 vssa vdda vdda vrst vdda vssa pixel_bank w_sf=4u l_sf=4u

* bias
xbias vbn vbc iota vcm vrst vdda vssa bias
xarray col rep on1 on2 on3 on4 on5 off1 off2 off3 off4 off5 vbn vbc vdda vssa bias_array

* modulator
xintegrator col rep fbp vcm intout phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rstint rstintb iota vdda vssa integrator
xcomparator intout vcm strobe bith bithb vdda vssa comparator
xphase clkh clkhb runh runhb phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb strobe vdda vssa phase_generator
xmux bith bithb phi1 phi2 fbp vref clk run int_reset unit_on0 unit_on1 unit_on2 unit_on3 unit_on4 bit
+ clkh clkhb runh runhb rstint rstintb on1 on2 on3 on4 on5 off1 off2 off3 off4 off5 vddd vdda vssa reference_mux

* wire estimates
cw_vref vref vssa 50f
cw_rep rep vssa 30f
cw_vbn vbn vssa 40f
cw_vbc vbc vssa 40f
cw_vrst vrst vssa 60f
cw_vcm vcm vssa 20f
cw_iota iota vssa 10f
cw_intout intout vssa 5f
cw_fbp fbp vssa 3f
cw_bith bith vssa 5f
cw_bithb bithb vssa 5f
cw_strobe strobe vssa 5f
cw_phi1 phi1 vssa 5f
cw_phi1b phi1b vssa 5f
cw_phi1e phi1e vssa 5f
cw_phi1eb phi1eb vssa 5f
cw_phi2 phi2 vssa 5f
cw_phi2b phi2b vssa 5f
cw_phi2e phi2e vssa 5f
cw_phi2eb phi2eb vssa 5f
cw_on1 on1 vssa 10f
cw_on2 on2 vssa 10f
cw_on3 on3 vssa 10f
cw_on4 on4 vssa 10f
cw_on5 on5 vssa 10f
cw_off1 off1 vssa 10f
cw_off2 off2 vssa 10f
cw_off3 off3 vssa 10f
cw_off4 off4 vssa 10f
cw_off5 off5 vssa 10f
cw_clkh clkh vssa 5f
cw_clkhb clkhb vssa 5f
cw_runh runh vssa 5f
cw_runhb runhb vssa 5f
cw_rstint rstint vssa 5f
cw_rstintb rstintb vssa 5f
.ends pixtherm
