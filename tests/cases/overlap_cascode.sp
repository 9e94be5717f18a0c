* planted overlap: ideal-gate cascode stacks with both switches on for a fixed interval, no load

.include header.spice
.include cells.spice

.param fc=800meg
.param period={1/fc}
.param tedge=20p
.param overlap_gap=-250p

vvdda vdda 0 {vdd}
vvddb vddb 0 {vdd}
vvddd vddd 0 {vdd}
vvssa vssa 0 0
vvssb vssb 0 0
vvss vss 0 0
vvbp vbp 0 0.25
vvbn vbn 0 0.95
vina ina 0 pulse(0 {vdd} {period/4-tedge/2} {tedge} {tedge} {period/2-tedge} {period})
vinb inb 0 pulse({vdd} 0 {period/4-tedge/2} {tedge} {tedge} {period/2-tedge} {period})

xdut ina inb outa outb vdda vddb vddd vssa vssb vss vbp vbn hbridge gap={overlap_gap}

.save v(outa) v(outb) i(vvdda) i(vvddb) i(vvssa) i(vvssb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 2.5n 0 1p
wrdata overlap.txt v(outa) v(outb) i(vvdda) i(vvddb) i(vvssa) i(vvssb)
.endc

.include saves.spice

.end
