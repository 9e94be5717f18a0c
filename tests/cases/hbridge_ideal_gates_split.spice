* hbridge stand-in as an extraction would write it: the switches of
* hbridge_ideal_gates.spice split into renumbered finger groups, some with
* drain and source swapped, leg B one level down, and OUTA in two RC pieces

.subckt switch_leg OUT GP GN VDDX VSSX VDDD VSS
X0 VDDX GP OUT VDDD sg13_lv_pmos w=500u l=0.13u ng=50
X1 OUT GP VDDX VDDD sg13_lv_pmos w=500u l=0.13u ng=50
X2 VSSX GN OUT VSS sg13_lv_nmos w=400u l=0.13u ng=40
.ends switch_leg

.subckt hbridge INA INB OUTA OUTB VDDA VDDB VDDD VSSA VSSB VSS gap=20p lag=100p edge=50p
VGNA GNA VSS pulse({vdd} 0 {period/4+lag} {edge} {edge} {period/2+gap} {period})
VGPA GPA VSS pulse({vdd} 0 {period/4+lag+edge+gap} {edge} {edge} {period/2-2*edge-gap} {period})
VGNB GNB VSS pulse({vdd} 0 {3*period/4+lag} {edge} {edge} {period/2+gap} {period})
VGPB GPB VSS pulse({vdd} 0 {3*period/4+lag+edge+gap} {edge} {edge} {period/2-2*edge-gap} {period})
X0 VDDA GPA OUTA__1 VDDD sg13_lv_pmos w=250u l=0.13u
+ ng=25
X1 OUTA GPA VDDA VDDD sg13_lv_pmos w=250u l=0.13u ng=25
X2 OUTA__1 GPA VDDA VDDD sg13_lv_pmos w=250u l=0.13u ng=25
X3 VDDA GPA OUTA VDDD sg13_lv_pmos w=250u l=0.13u ng=25
X4 OUTA__1 GNA VSSA VSS sg13_lv_nmos w=200u l=0.13u ng=20
X5 VSSA GNA OUTA VSS sg13_lv_nmos w=200u l=0.13u ng=20
R0 OUTA OUTA__1 1m
X6 OUTB GPB GNB VDDB VSSB VDDD VSS switch_leg
.ends hbridge
