* switch characterisation cross-check: off-state node and gate charge by a constant current

.include header.spice
.include devices.spice

.param icharge=1m
.param tstop=4n
.csparam vdd_now={vdd}
.csparam tstop_now={tstop}
vrail rail 0 {vdd}

* NMOS nodes rest at 0 V on 1 Gohm and are charged past vdd by 1 mA from 10 ps.
* PMOS nodes rest at vdd, where the off PMOS leaks, and are discharged past 0 V.
* The resistors take about 1 nA, a millionth of the charging current.
inn 0 nn pulse(0 {icharge} 10p 1p)
rnn nn 0 1g
xn nn 0 0 0 nswitch
inp np 0 pulse(0 {icharge} 10p 1p)
rnp np rail 1g
xp np rail rail rail pswitch
ign 0 gn pulse(0 {icharge} 10p 1p)
rgn gn 0 1g
xgn 0 gn 0 0 nswitch
igp gp 0 pulse(0 {icharge} 10p 1p)
rgp gp rail 1g
xgp rail gp rail rail pswitch

.control
set num_threads=1
tran 1p $&tstop_now
meas tran t_nn when v(nn)=$&vdd_now cross=1
meas tran t_np when v(np)=0 cross=1
meas tran t_gn when v(gn)=$&vdd_now cross=1
meas tran t_gp when v(gp)=0 cross=1
print t_nn t_np t_gn t_gp > switch_charge.txt
.endc

.end
