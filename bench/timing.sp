clock path and phi2 settling of the analog top
.include spice/pixel_bank.sp
.include spice/integrator.sp
.include spice/reference_mux.sp
.include spice/pixtherm.sp
.include bench/photodiode.sp
.include bench/pixtherm_bench.sp
* a teraohm from every node lets the operating point settle the plates that float while run is low;
* the looser vntol and abstol carry the run through a falling clock edge at fast_cold, where the
* kit's transistors otherwise went to NaN
.options method=gear reltol=1e-3 rshunt=1e12 vntol=1e-5 abstol=1e-10

* start shifts the sources for a run that goes on from an earlier one's node voltages
.param cycle=488.28125n clock_delay=2n start=0
.param run_edge={clock_delay + 2 * cycle + 10n}
.param first_fall={clock_delay + cycle * ceil((start - clock_delay) / cycle) - start}
.param running={start > run_edge ? 1 : 0}
.param change={max(run_edge - start, 1p)}

* clock, 2.048 MHz, falling first at clock_delay
vclock clk_s 0 pulse({vddd} 0 {first_fall} 1n 1n 243.14n 488.28125n)

* controller outputs after two cycles of integrator reset: run high, one unit on
vrun run_d 0 pwl(0 {vddd * running} {change} {vddd * running} {change + 100p} {vddd})
vreset int_reset_d 0 pwl(0 {vddd * (1 - running)} {change} {vddd * (1 - running)} {change + 100p} 0)
vunit0 unit_on0_d 0 {vddd}
vunit1 unit_on1_d 0 0
vunit2 unit_on2_d 0 0
vunit3 unit_on3_d 0 0
vunit4 unit_on4_d 0 0
.end
