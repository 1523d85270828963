clock level shifter driving the phase generator
.options method=gear reltol=1e-4

* supplies
vsupply_a vdda 0 {vdd}
vsupply_d vddd 0 {vddd}

* 2.048 MHz clock at vddd through a standard-cell driver, rising first at 20 ns
vclock clk_d 0 pulse(0 {vddd} 20n 1n 1n 243.14n 488.28125n)
xbuf_clock clk_l clk_d vddd 0 sg13g2_buf_2
cw_clk_l clk_l 0 10f

xshift clk_l clkh clkhb vddd vdda 0 level_up

* phase generator as in the analog top, run held high at vdda
vrun runh 0 {vdd}
vrunb runhb 0 0
xphase clkh clkhb runh runhb phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb strobe vdda 0 phase_generator

* wire estimates of the analog top
cw_clkh clkh 0 5f
cw_clkhb clkhb 0 5f
cw_strobe strobe 0 5f
cw_phi1 phi1 0 5f
cw_phi1b phi1b 0 5f
cw_phi1e phi1e 0 5f
cw_phi1eb phi1eb 0 5f
cw_phi2 phi2 0 5f
cw_phi2b phi2b 0 5f
cw_phi2e phi2e 0 5f
cw_phi2eb phi2eb 0 5f

.control
save v(clk_l) v(clkh) v(vddd) v(vdda)
tran 0.1n 1000n 0 5n

let input_half = v(vddd)[0] / 2
let output_half = v(vdda)[0] / 2
set input_level = "$&input_half"
set output_level = "$&output_half"

* both edges of two periods; an edge that never comes fails its measure and voids the run
meas tran rise1 trig v(clk_l) val=$input_level rise=1 targ v(clkh) val=$output_level rise=1
meas tran rise2 trig v(clk_l) val=$input_level rise=2 targ v(clkh) val=$output_level rise=2
meas tran fall1 trig v(clk_l) val=$input_level fall=1 targ v(clkh) val=$output_level fall=1
meas tran fall2 trig v(clk_l) val=$input_level fall=2 targ v(clkh) val=$output_level fall=2

let rise_ns = max(rise1, rise2) * 1e9
let fall_ns = max(fall1, fall2) * 1e9
let delay_ns = max(rise_ns, fall_ns)
print rise_ns fall_ns delay_ns
.endc
.end
