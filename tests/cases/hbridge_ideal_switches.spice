* hbridge stand-in: ideal switches with a fixed on resistance and a linear node capacitance
* Each switch conductance follows its leg input linearly, the PMOS over the
* upper half of the input edge and the NMOS over the lower half, so the two
* never conduct together. cp is the whole off-state capacitance of a node.

.subckt hbridge INA INB OUTA OUTB VDDA VDDB VDDD VSSA VSSB VSS ron=2 cp=0.8p
* leg A
BPA VDDA OUTA I = V(VDDA,OUTA) / {ron} * max(0, min(1, 2 * V(INA,VSS) / V(VDDD,VSS) - 1))
BNA OUTA VSSA I = V(OUTA,VSSA) / {ron} * max(0, min(1, 1 - 2 * V(INA,VSS) / V(VDDD,VSS)))
CPA OUTA VSS {cp}
* leg B
BPB VDDB OUTB I = V(VDDB,OUTB) / {ron} * max(0, min(1, 2 * V(INB,VSS) / V(VDDD,VSS) - 1))
BNB OUTB VSSB I = V(OUTB,VSSB) / {ron} * max(0, min(1, 1 - 2 * V(INB,VSS) / V(VDDD,VSS)))
CPB OUTB VSS {cp}
.ends hbridge
