.subckt level_up in out outb vddd vdda vssa

* input inverter at vddd
* minimum lv inverter, drives one pull-down
xinvp inb in vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xinvn inb in vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* lv pull-downs take the vddd swing; hv cascodes gated at vddd keep their drains below vddd.
* With only vddd on its gate the cascode sets the pull-down current. At vddd 0.95 V, sf and
* -20 C a 6 um cascode sinks 95 uA against the 32 uA that the latch pmos gives as the latch
* starts to flip. A 1 um cascode sank 17 uA against 26 uA there, and the shifter hung.
* Two fingers keep the cascode's drain capacitance on the latch down
xdown1 down1 in vssa vssa sg13_lv_nmos w=3u l=0.13u
xcasc1 latchb vddd down1 vssa sg13_hv_nmos w=6u l=0.45u ng=2
xdown2 down2 inb vssa vssa sg13_lv_nmos w=3u l=0.13u
xcasc2 latch vddd down2 vssa sg13_hv_nmos w=6u l=0.45u ng=2

* cross-coupled load, weak so that the pull-downs win, short enough for a fast pull-up
xlatch1 latchb latch vdda vdda sg13_hv_pmos w=0.3u l=0.8u
xlatch2 latch latchb vdda vdda sg13_hv_pmos w=0.3u l=0.8u

* output inverters keep the load off the latch, which flips cleanly only when lightly loaded.
* The wide nmos lowers their threshold, so the output switches early on the latch's slower
* rising edge
xoutp out latchb vdda vdda sg13_hv_pmos w=0.6u l=0.45u
xoutn out latchb vssa vssa sg13_hv_nmos w=0.6u l=0.45u
xoutbp outb latch vdda vdda sg13_hv_pmos w=0.6u l=0.45u
xoutbn outb latch vssa vssa sg13_hv_nmos w=0.6u l=0.45u

* wire estimates
cw1 inb vssa 0.3f
cw2 down1 vssa 0.2f
cw3 down2 vssa 0.2f
cw4 latch vssa 0.5f
cw5 latchb vssa 0.5f
.ends level_up
