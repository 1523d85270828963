.subckt phase_generator clk clkb run runb phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb strobe vdda vssa

* phi2 starts a delay after clk rises and ends as clk falls; phi1 ends as clk rises and
* starts the same delay after clk falls, once phi2 has ended. With run low phi2 never starts
* and phi1 stays on, so the sampling plates are never left floating through a gap

* delayed clock, four stages of about 2.2 ns; one line sets both non-overlap gaps.
* Fewer, slower stages cost the chain's transient a fifth fewer time points than ten of
* 0.9 ns, for the same delay
xclkdelay clkd clk vdda vssa pg_delay

* phi2e = clk and clkd and run
xphi2e_n phi2e_n clk clkd run vdda vssa pg_nand3
* drives the right-plate switches and the late chain
xphi2e phi2e phi2e_n vdda vssa pg_inv wn=0.6u wp=1.2u
* drives the right-plate pmos
xphi2eb phi2eb phi2e vdda vssa pg_inv

* phi1e = not (run and (clk or clkd)) and not phi2
* waiting for phi2 (late) keeps phi1 off where run falls before clkd does
xclkrun_n clkrun_n clk run vdda vssa pg_nand2
xclkdrun_n clkdrun_n clkd run vdda vssa pg_nand2
xphi1e_n phi1e_n clkrun_n clkdrun_n phi2late_n vdda vssa pg_nand3
* drives the right-plate switches and the late chain
xphi1e phi1e phi1e_n vdda vssa pg_inv wn=0.6u wp=1.2u
* drives the right-plate pmos
xphi1eb phi1eb phi1e vdda vssa pg_inv

* late phases, two gate delays behind the early ones
* drives the left-plate pmos
xphi1b phi1b phi1e vdda vssa pg_inv wn=0.6u wp=1.2u
* drives the left-plate nmos and the reference logic
xphi1 phi1 phi1b vdda vssa pg_inv wn=0.6u wp=1.2u
* drives the left-plate pmos
xphi2b phi2b phi2e vdda vssa pg_inv wn=0.6u wp=1.2u
* drives the left-plate nmos and the reference logic
xphi2 phi2 phi2b vdda vssa pg_inv wn=0.6u wp=1.2u

* strobe: the comparator evaluates while clk is low and its latch holds the bit while clk is high
* it waits for phi2 (late) to fall and then two delay stages, so that the comparator's kickback
* never reaches a plate still on the virtual ground and the bit changes in the non-overlap window.
* it is not gated by run: a bit latched in a gap is never integrated or counted
xphi2late_n phi2late_n phi2 vdda vssa pg_inv
xstrobedelay1 strobedelay1 phi2late_n vdda vssa pg_delay_stage
xstrobedelay2 strobeenable strobedelay1 vdda vssa pg_delay_stage
xstrobe_n strobe_n clkb strobeenable vdda vssa pg_nand2
* drives the comparator's tail and precharge gates
xstrobe strobe strobe_n vdda vssa pg_inv wn=0.6u wp=1.2u

* wire estimates of the local gate outputs
cw1 clkrun_n vssa 0.5f
cw2 phi1e_n vssa 0.5f
cw3 clkdrun_n vssa 0.5f
cw4 phi2e_n vssa 0.5f
cw5 strobe_n vssa 0.5f
cw6 phi2late_n vssa 0.5f
.ends phase_generator

.subckt pg_delay y a vdda vssa
* four stages of about 2.2 ns, an even count so that y follows a
xstage1 d1 a vdda vssa pg_delay_stage l=2u
xstage2 d2 d1 vdda vssa pg_delay_stage l=2u
xstage3 d3 d2 vdda vssa pg_delay_stage l=2u
xstage4 y d3 vdda vssa pg_delay_stage l=2u
.ends pg_delay
.subckt pg_delay_stage y a vdda vssa l=1u
* long channel and 18 fF, about 0.9 ns at l = 1 um
xinv y a vdda vssa pg_inv l={l}
xload y vssa cap_cmim w=3.5u l=3.5u
.ends pg_delay_stage

.subckt pg_inv y a vdda vssa wn=0.3u wp=0.6u l=0.45u
xp y a vdda vdda sg13_hv_pmos w={wp} l={l}
xn y a vssa vssa sg13_hv_nmos w={wn} l={l}
.ends pg_inv

.subckt pg_nand2 y a b vdda vssa
* minimum pull-ups, pull-down stack twice minimum
xp1 y a vdda vdda sg13_hv_pmos w=0.6u l=0.45u
xp2 y b vdda vdda sg13_hv_pmos w=0.6u l=0.45u
xn1 y a m vssa sg13_hv_nmos w=0.6u l=0.45u
xn2 m b vssa vssa sg13_hv_nmos w=0.6u l=0.45u
* wire estimate of the stack node
cw1 m vssa 0.1f
.ends pg_nand2

.subckt pg_nand3 y a b c vdda vssa
* minimum pull-ups, pull-down stack three times minimum
xp1 y a vdda vdda sg13_hv_pmos w=0.6u l=0.45u
xp2 y b vdda vdda sg13_hv_pmos w=0.6u l=0.45u
xp3 y c vdda vdda sg13_hv_pmos w=0.6u l=0.45u
xn1 y a m1 vssa sg13_hv_nmos w=0.9u l=0.45u
xn2 m1 b m2 vssa sg13_hv_nmos w=0.9u l=0.45u
xn3 m2 c vssa vssa sg13_hv_nmos w=0.9u l=0.45u
* wire estimates of the stack nodes
cw1 m1 vssa 0.1f
cw2 m2 vssa 0.1f
.ends pg_nand3
