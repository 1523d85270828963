* unit steering as in the analog top: the controller's unit_on lines at vddd, each through its
* driver's resistance, into the reference multiplexer's level shifters
.subckt unit_steering u1 u2 u3 u4 u5 on1 on2 on3 on4 on5 off1 off2 off3 off4 off5 vddd vdda vssa
rdrive1 u1 in1 1k
rdrive2 u2 in2 1k
rdrive3 u3 in3 1k
rdrive4 u4 in4 1k
rdrive5 u5 in5 1k
xunit1 in1 on1 off1 vddd vdda vssa level_up
xunit2 in2 on2 off2 vddd vdda vssa level_up
xunit3 in3 on3 off3 vddd vdda vssa level_up
xunit4 in4 on4 off4 vddd vdda vssa level_up
xunit5 in5 on5 off5 vddd vdda vssa level_up

* wire estimates as in the analog top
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
.ends unit_steering
