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

* each state is averaged over four whole periods after four of settling; the supply current
* repeats from period to period there, and steps of at most 5 ns read within 0.05 % of 16
* periods at 1 ns (failure note 'Run time of the chain')
.control
let first = 4 * 488.28125e-9 + 2e-9
let last = 8 * 488.28125e-9 + 2e-9

alterparam units=1
alterparam running=1
reset
tran 10n 4.2u 0 5n
let supply = -v(vdda) * i(vsupply_a) * 1e6
meas tran power_i avg supply from=$&first to=$&last
set power_i = $&power_i

alterparam units=4
reset
tran 10n 4.2u 0 5n
let supply = -v(vdda) * i(vsupply_a) * 1e6
meas tran power_4i avg supply from=$&first to=$&last
set power_4i = $&power_4i

alterparam running=0
reset
tran 10n 4.2u 0 5n
let supply = -v(vdda) * i(vsupply_a) * 1e6
meas tran power_gap avg supply from=$&first to=$&last
set power_gap = $&power_gap

* five slots of 3200 counted cycles and five gaps of 64 in each phase
let analog = (16000 * ($power_i + $power_4i) + 640 * $power_gap) / 32640
echo power_i_uw = $power_i
echo power_4i_uw = $power_4i
echo power_gap_uw = $power_gap
echo analog_uw = $&analog
.endc
.end
