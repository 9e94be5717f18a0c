* planted overlap: both switches of one leg on, operating point

.include header.spice

vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvssa vssa 0 0
vgp gp 0 0
vgn gn 0 {vdd}
* the switch sizes of hbridge_ideal_gates.spice
xp out gp vdda vddd sg13_lv_pmos w=1000u l=0.13u ng=100
xn out gn vssa 0 sg13_lv_nmos w=400u l=0.13u ng=40

.control
set num_threads=1
op
print -i(vvdda) i(vvssa) v(out) > overlap_dc.txt
.endc

.end
