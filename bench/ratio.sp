unit currents at the real column levels in every dem state
.include spice/pixel_bank.sp
.include bench/photodiode.sp
.include bench/unit_steering.sp
.include bench/frontend_board.sp
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

foreach p 1 2
  foreach s 1 2 3 4 5
    alterparam ph=$p
    alterparam st=$s
    reset
    op
    wrdata ratio_{$p}{$s}.txt i(vcol) v(col) v(rep)
  end
end
quit
.endc
.end
