* hbridge, extracted by Magic
* Hand-written extraction of tests/cases/sizing_three_stage.toml for the parasitic estimate: switch fingers
* only, net names as Magic writes them, one coupling between two switching nets per leg and caps to substrate.
.subckt hbridge INA INB OUTA OUTB VDDA VDDB VDDD VSSA VSSB VSS
X0 OUTA gpa VDDA VDDD sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X1 VDDA gpa OUTA VDDD sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X2 OUTA gpa VDDA VDDD sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X3 OUTA gna VSSA VSS sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X4 VSSA gna OUTA VSS sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X5 OUTB gpb VDDB VDDD sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X6 VDDB gpb OUTB VDDD sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X7 OUTB gpb VDDB VDDD sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X8 OUTB gnb VSSB VSS sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X9 VSSB gnb OUTB VSS sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
Cw0 INA VSS 1e-15
Cw1 OUTA VDDA 2e-14
Cw2 OUTA VSS 4e-15
Cw3 OUTA gpa 1e-15
Cw4 VDDD gpa 8e-15
Cw5 VSS gpa 3e-15
Cw6 VSS gna 2e-15
Cw7 VDDD gna 2e-15
Cw8 VDDA VSS 4e-15
Cw9 VSS VSSA 1.6e-15
Cw10 VDDD pua1 9e-16
Cw11 pua1 pua2 9e-16
Cw12 VSS pua2 2.7e-15
Cw13 VSS pda1 1.2e-15
Cw14 VDDD pda2 2.4e-15
Cw15 OUTB VDDB 2e-14
Cw16 OUTB VSS 8e-15
Cw17 OUTB gpb 1e-15
Cw18 VDDD gpb 8e-15
Cw19 VSS gpb 3e-15
Cw20 VSS gnb 2e-15
Cw21 VDDD gnb 2e-15
Cw22 VDDB VSS 4e-15
Cw23 VSS VSSB 1.6e-15
Cw24 VDDD pub1 9e-16
Cw25 pub1 pub2 9e-16
Cw26 VSS pub2 2.7e-15
Cw27 VSS pdb1 1.2e-15
Cw28 VDDD pdb2 2.4e-15
.ends hbridge
