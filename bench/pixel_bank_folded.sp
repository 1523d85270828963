.subckt pixel_bank col pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 tg rst rs vrst vdda vssa w_sf=2u l_sf=1u
* the eight pixels of spice/pixel_bank.sp as one of eightfold devices, for the chain's
* transients: in that bench they are identical, driven alike and free of mismatch, so their
* nodes move together; the photodiodes are joined on one node
x1 col pd1 tg rst rs vrst vdda vssa pixel_eightfold w_sf={w_sf} l_sf={l_sf}
vjoin2 pd2 pd1 0
vjoin3 pd3 pd1 0
vjoin4 pd4 pd1 0
vjoin5 pd5 pd1 0
vjoin6 pd6 pd1 0
vjoin7 pd7 pd1 0
vjoin8 pd8 pd1 0
.ends pixel_bank

.subckt pixel_eightfold col pd tg rst rs vrst vdda vssa w_sf=2u l_sf=1u
* spice/pixel.sp with every device and wire estimate eight times
xtg fd tg pd vssa sg13_hv_nmos w=0.5u l=0.5u m=8
xrst vrst rst fd vssa sg13_hv_nmos w=0.5u l=0.5u m=8
xsf vdda fd sfo vssa sg13_hv_nmos w={w_sf} l={l_sf} m=8
xrs sfo rs col vssa sg13_hv_nmos w=0.6u l=0.45u m=8
cfd fd vssa 4f
csfo sfo vssa 2.4f
.ends pixel_eightfold
