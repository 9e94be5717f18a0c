* hbridge cascode characterisation: on resistance of the cascodes and of the stacks

* corner and devices
.include header.spice
.include devices.spice

.param vsmall=0.05
.param vbp=0.3
.param vbn=0.9
.csparam vsmall_now={vsmall}
vrail rail 0 {vdd}
vbiasp biasp 0 {vbp}
vbiasn biasn 0 {vbn}

* cascodes alone, gate at the bias, source and bulk on the rail, small drain-source voltage
vdcn dcn 0 {vsmall}
xcn dcn biasn 0 0 ncascode
vdcp rail dcp {vsmall}
xcp dcp biasp rail rail pcascode

* stacks, switch gate at the rail, the same voltage across switch and cascode together
vgn gn 0 {vdd}
vdsn dsn 0 {vsmall}
xsn innern gn 0 0 nswitch
xsnc dsn biasn innern innern ncascode
vdsp rail dsp {vsmall}
xsp innerp 0 rail rail pswitch
xspc dsp biasp innerp innerp pcascode

.control
set num_threads=1
op
let ron_cascode_n = const.vsmall_now / (-i(vdcn))
let ron_cascode_p = const.vsmall_now / (-i(vdcp))
let ron_stack_n = const.vsmall_now / (-i(vdsn))
let ron_stack_p = const.vsmall_now / (-i(vdsp))
print ron_cascode_n ron_cascode_p ron_stack_n ron_stack_p > cascode_dc.txt
.endc

.end
