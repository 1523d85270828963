front end dc levels over temperature in every dem state
.include spice/pixel_bank.sp
.include bench/photodiode.sp
.include bench/unit_steering.sp
.include bench/frontend_board.sp
.options method=gear reltol=1e-4

.control
op
let bias_uw = i(vbiassupply) * v(vdda) * 1e6
let total_uw = -i(vdda) * v(vdda) * 1e6
let vcm_level = v(vcm)
let vrst_level = v(vrst)
echo vcm_v = $&vcm_level
echo vrst_v = $&vrst_level
let iota_current = i(viota) * 1e9
echo iota_na = $&iota_current
echo bias_power_uw = $&bias_uw
echo frontend_power_uw = $&total_uw

set wr_singlescale
set wr_vecnames
option numdgt=9

foreach p 1 2
  foreach s 1 2 3 4 5
    alterparam ph=$p
    alterparam st=$s
    reset
    dc temp -20 85 5
    wrdata frontend_{$p}{$s}.txt v(col) v(rep) i(vcol)
  end
end

* noise at the corner temperature, one state of each phase
* the spectrum is the plot before the integrated noise
alterparam ph=1
alterparam st=1
reset
noise v(col) vnoise dec 10 1 100
setplot previous
let n = onoise_spectrum * 1e9
let n1 = n[0]
let n10 = n[10]
let n100 = n[20]
echo col_noise_1hz_est_nv = $&n1
echo col_noise_10hz_est_nv = $&n10
echo col_noise_100hz_est_nv = $&n100
noise v(rep) vnoise dec 10 1 100
setplot previous
let n = onoise_spectrum * 1e9
let n1 = n[0]
let n10 = n[10]
let n100 = n[20]
echo rep_noise_1hz_est_nv = $&n1
echo rep_noise_10hz_est_nv = $&n10
echo rep_noise_100hz_est_nv = $&n100
noise v(col, rep) vnoise dec 10 1 100
setplot previous
let n = onoise_spectrum * 1e9
let n1 = n[0]
let n10 = n[10]
let n100 = n[20]
echo input_noise_1hz_est_nv = $&n1
echo input_noise_10hz_est_nv = $&n10
echo input_noise_100hz_est_nv = $&n100

alterparam ph=2
reset
noise v(col) vnoise dec 10 1 100
setplot previous
let n = onoise_spectrum * 1e9
let n1 = n[0]
let n10 = n[10]
let n100 = n[20]
echo col_noise_1hz_phase2_est_nv = $&n1
echo col_noise_10hz_phase2_est_nv = $&n10
echo col_noise_100hz_phase2_est_nv = $&n100
noise v(col, rep) vnoise dec 10 1 100
setplot previous
let n = onoise_spectrum * 1e9
let n1 = n[0]
let n10 = n[10]
let n100 = n[20]
echo input_noise_1hz_phase2_est_nv = $&n1
echo input_noise_10hz_phase2_est_nv = $&n10
echo input_noise_100hz_phase2_est_nv = $&n100
quit
.endc
.end
