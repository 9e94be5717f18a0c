* planted overlap: both stacks of one cascode leg on, operating point

.include header.spice

vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvssa vssa 0 0
vgp gp 0 0
vgn gn 0 {vdd}
vvbp vbp 0 0.25
vvbn vbn 0 0.95
* the stacks of hbridge_ideal_gates_cascode.spice
xp ps gp vdda vddd sg13_lv_pmos w=1000u l=0.13u ng=100
xpc out vbp ps ps sg13_lv_pmos w=1000u l=0.13u ng=100
xn ns gn vssa 0 sg13_lv_nmos w=400u l=0.13u ng=40
xnc out vbn ns ns sg13_lv_nmos w=400u l=0.13u ng=40

.control
set num_threads=1
op
print -i(vvdda) i(vvssa) v(out) > overlap_dc_cascode.txt
.endc

.end
