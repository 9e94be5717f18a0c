* hbridge switch characterisation: on resistance and saturation current

* corner and devices
.include header.spice
.include devices.spice

.param vsmall=0.05
.param vsat=1.2
.csparam vdd_now={vdd}
.csparam vsmall_now={vsmall}

* switches on, gate at the rail, small drain-source voltage
vgn gn 0 {vdd}
vdn dn 0 {vsmall}
xn dn gn 0 0 nswitch
vsp sp 0 {vdd}
vgp gp 0 0
vdp sp dp {vsmall}
xp dp gp sp sp pswitch

* one 10 um finger of each kind in saturation
vgsn gsn 0 {vsat}
vdsn dsn 0 {vsat}
xfn dsn gsn 0 0 nfinger
vgsp gsp 0 0
vdsp ssp dsp {vsat}
vssp ssp 0 {vsat}
xfp dsp gsp ssp ssp pfinger

.control
set num_threads=1

* chord resistance at 50 mV
op
let ron_n = const.vsmall_now / (-i(vdn))
let ron_p = const.vsmall_now / (-i(vdp))
let idsat_n = -i(vdsn)
let idsat_p = -i(vdsp)
print ron_n ron_p idsat_n idsat_p > switch_dc.txt

* saturation current at the corner's own supply
alter vgsn dc = $&vdd_now
alter vdsn dc = $&vdd_now
alter vdsp dc = $&vdd_now
alter vssp dc = $&vdd_now
op
let idsat_vdd_n = -i(vdsn)
let idsat_vdd_p = -i(vdsp)
print idsat_vdd_n idsat_vdd_p >> switch_dc.txt

* small sweeps through zero for the slope
set wr_singlescale
set wr_vecnames
dc vdn -0.05 0.05 0.005
let id_n = -i(vdn)
wrdata sweep_n.txt id_n
dc vdp -0.05 0.05 0.005
let id_p = -i(vdp)
wrdata sweep_p.txt id_p
.endc

.end
