* pair, extracted by Magic
* Hand-written extraction for the finger merge: three PMOS fingers of one device, the second with drain and
* source the other way round, two NMOS fingers, a narrower NMOS finger and one whose diffusion the kit computes,
* a capacitor and a resistor.
.subckt pair IN OUT VDD VSS
X0 OUT in_g VDD VDD sg13_lv_pmos ad=1p pd=10u as=2p ps=20u w=10u l=0.13u pre_layout=0
X1 VDD in_g OUT VDD sg13_lv_pmos ad=4p pd=40u as=3p ps=30u w=10u l=0.13u pre_layout=0
X2 OUT in_g VDD VDD sg13_lv_pmos ad=1p pd=10u as=2p ps=20u w=10u l=0.13u pre_layout=0
X3 OUT in_g VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X4 VSS in_g OUT VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X5 OUT in_g VSS VSS sg13_lv_nmos ad=1.5p pd=8.38u as=1.5p ps=8.38u w=8u l=0.13u pre_layout=0
X6 OUT in_g VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=0.13u pre_layout=0
Cw0 IN VSS 1e-15
Rw0 IN in_g 2.5
.ends pair
