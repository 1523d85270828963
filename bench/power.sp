power of the analog top in the I, 4I and gap states
.include spice/pixel_bank.sp
.include spice/integrator.sp
.include spice/reference_mux.sp
.include spice/pixtherm.sp
.include bench/photodiode.sp
.include bench/pixtherm_bench.sp
* a teraohm from every node lets the operating point settle the plates that float while run is low
.options method=gear reltol=1e-3 rshunt=1e12

* state: column units on (1 or 4) and the clocks running or not
.param clock_delay=2n units=1 running=1
.param cycle=488.28125n run_edge={clock_delay + 10n}

* clock, 2.048 MHz, falling first at clock_delay
vclock clk_s 0 pulse({vddd} 0 {clock_delay} 1n 1n 243.14n 488.28125n)

* controller outputs as the bench holds them in each state, changing after a falling clock edge
* the integrator is reset for the first cycle, as at the start of a phase
vrun run_d 0 pwl(0 0 {run_edge + cycle} 0 {run_edge + cycle + 100p} {vddd * running})
vreset int_reset_d 0 pwl(0 {vddd} {run_edge + cycle} {vddd} {run_edge + cycle + 100p} 0)
vunit0 unit_on0_d 0 {vddd * (units == 1 ? 1 : 0)}
vunit1 unit_on1_d 0 {vddd * (units == 1 ? 0 : 1)}
vunit2 unit_on2_d 0 {vddd * (units == 1 ? 0 : 1)}
vunit3 unit_on3_d 0 {vddd * (units == 1 ? 0 : 1)}
vunit4 unit_on4_d 0 {vddd * (units == 1 ? 0 : 1)}

* bench/run_power.py runs each state as a deck of its own, with the state's units and running
* in the .param line above and a transient that ends where its window does: four whole periods
* after four of settling, where the supply current repeats from period to period; steps of at
* most 5 ns read within 0.05 % of 16 periods at 1 ns (failure note 'Run time of the chain')
.end
