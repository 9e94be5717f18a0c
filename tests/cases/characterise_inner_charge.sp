* cascode characterisation cross-check: inner-net charge by a constant current

.include header.spice
.include devices.spice

.param vbp=0.3
.param vbn=0.9
.param low_n=0
.param high_n=0.6
.param low_p=0.6
.param high_p=1.2
.param icharge=1m
.param tstop=4n
.csparam low_n_now={low_n}
.csparam high_n_now={high_n}
.csparam low_p_now={low_p}
.csparam high_p_now={high_p}
.csparam tstop_now={tstop}
vrail rail 0 {vdd}
vbiasp biasp 0 {vbp}
vbiasn biasn 0 {vbn}

* Each net is held 50 mV below its swing until 4 ps and charged upwards by 1 mA
* from 10 ps. A resistor can't hold it, because the off switch leaks about
* 0.1 uA, so an ideal switch lets it go. The cascode drain follows the net
* through a unity-gain source, as in the admittance bench, so that the current
* source charges the net alone.
vhold hold 0 pulse(1 0 4p 1p)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1t
vrestn restn 0 {low_n-0.05}
shn inn restn hold 0 holdswitch
iinn 0 inn pulse(0 {icharge} 10p 1p)
xinns inn 0 0 0 nswitch
einnd innd 0 inn 0 1
xinnc innd biasn inn inn ncascode
vrestp restp 0 {low_p-0.05}
shp inp restp hold 0 holdswitch
iinp 0 inp pulse(0 {icharge} 10p 1p)
xinps inp rail rail rail pswitch
einpd inpd 0 inp 0 1
xinpc inpd biasp inp inp pcascode

.control
set num_threads=1
tran 1p $&tstop_now
meas tran t_low_n when v(inn)=$&low_n_now cross=1
meas tran t_high_n when v(inn)=$&high_n_now cross=1
meas tran t_low_p when v(inp)=$&low_p_now cross=1
meas tran t_high_p when v(inp)=$&high_p_now cross=1
print t_low_n t_high_n t_low_p t_high_p > characterise_inner_charge.txt
.endc

.end
