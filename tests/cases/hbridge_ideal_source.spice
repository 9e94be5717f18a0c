* hbridge stand-in: ideal square-wave source, for the periodic bench formulas
* Each node copies its input scaled to its own supply. While the node is high
* its load current is drawn from VDDx, so the supply power equals the power
* the source delivers.

.subckt hbridge INA INB OUTA OUTB VDDA VDDB VDDD VSSA VSSB VSS
* leg A
BOA OUTA RA V = V(INA,VSS)*V(VDDA,VSSA)/V(VDDD,VSS)
VRA RA VSSA 0
BSA VDDA VSSA I = -i(VRA)*V(INA,VSS)/V(VDDD,VSS)
* leg B
BOB OUTB RB V = V(INB,VSS)*V(VDDB,VSSB)/V(VDDD,VSS)
VRB RB VSSB 0
BSB VDDB VSSB I = -i(VRB)*V(INB,VSS)/V(VDDD,VSS)
.ends hbridge
