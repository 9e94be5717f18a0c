* hbridge cascode leg as an extraction with wire resistance writes it: switch and cascode fingers as separate
* devices, the inner nets, the node and the supplies split into pieces named NET__k and joined by resistors,
* and leg B below a subcircuit of its own, whose port nets are not split. Written for the tracer's tests.

.subckt legb OUTB VDDB VSSB VDDD VSS VBP VBN gpb gnb
X0 PSB__1 gpb VDDB VDDD sg13_lv_pmos w=5u l=0.13u
X1 PSB__2 gpb VDDB VDDD sg13_lv_pmos w=5u l=0.13u
X2 OUTB VBP PSB PSB sg13_lv_pmos w=5u l=0.13u
X3 NSB gnb VSSB VSS sg13_lv_nmos w=5u l=0.13u
X4 OUTB VBN NSB__1 NSB__1 sg13_lv_nmos w=5u l=0.13u
R0 PSB__1 PSB 0.5
R1 PSB__2 PSB 0.5
R3 NSB__1 NSB 0.5
.ends legb

.subckt hbridge INA INB OUTA OUTB VDDA VDDB VDDD VSSA VSSB VSS VBP VBN
X0 psa gpa VDDA VDDD sg13_lv_pmos w=5u l=0.13u
X1 VDDA__1 gpa psa__4 VDDD sg13_lv_pmos w=5u l=0.13u
X2 OUTA VBP psa__1 psa__1 sg13_lv_pmos w=5u l=0.13u
X3 psa__2 VBP OUTA__2 psa__2 sg13_lv_pmos w=5u l=0.13u
X4 nsa__1 gna VSSA VSS sg13_lv_nmos w=5u l=0.13u
X5 OUTA__1 VBN nsa nsa sg13_lv_nmos w=5u l=0.13u
X6 OUTB VDDB VSSB VDDD VSS VBP VBN gpb gnb legb
X7 VDDD VBP VDDD VDDD sg13_lv_pmos w=10u l=1u
X8 VSS VBN VSS VSS sg13_lv_nmos w=10u l=1u
X9 gpa INA VSS VSS sg13_lv_nmos w=2u l=0.13u
X10 gpa INA VDDD VDDD sg13_lv_pmos w=4u l=0.13u
R0 psa__1 psa__2 0.3
R1 psa__2 psa 0.3
R2 psa psa__4 0.3
R3 VDDA VDDA__1 0.2
R4 OUTA OUTA__1 0.1
R5 OUTA OUTA__2 0.1
R6 nsa__1 nsa 0.4
.ends hbridge
