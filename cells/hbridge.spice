* hbridge: H-bridge class-D stage, two mirrored legs
* written by rimdrive netlist from design/hbridge.toml (hand sizing, first cut)
* chains: 3 stages, taper 5.5032 (pull-up), 4.0548 (pull-down)

.subckt hbridge INA INB OUTA OUTB VDDA VDDB VDDD VSSA VSSB VSS
* leg A
XMNA_PU1 PUA1 INA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMPA_PU1 PUA1 INA VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNA_PU2 PUA2 PUA1 VSS VSS sg13_lv_nmos w=11u l=0.13u ng=2
XMPA_PU2 PUA2 PUA1 VDDD VDDD sg13_lv_pmos w=22.02u l=0.13u ng=3
XMNA_PU3 GPA PUA2 VSS VSS sg13_lv_nmos w=36.36u l=0.13u ng=4
XMPA_PU3 GPA PUA2 VDDD VDDD sg13_lv_pmos w=145.35u l=0.13u ng=15
XMNA_PD1 PDA1 INA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMPA_PD1 PDA1 INA VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNA_PD2 PDA2 PDA1 VSS VSS sg13_lv_nmos w=8.11u l=0.13u ng=1
XMPA_PD2 PDA2 PDA1 VDDD VDDD sg13_lv_pmos w=16.22u l=0.13u ng=2
XMNA_PD3 GNA PDA2 VSS VSS sg13_lv_nmos w=65.8u l=0.13u ng=7
XMPA_PD3 GNA PDA2 VDDD VDDD sg13_lv_pmos w=32.88u l=0.13u ng=4
XMPA_SW OUTA GPA VDDA VDDD sg13_lv_pmos w=1000u l=0.13u ng=100
XMNA_SW OUTA GNA VSSA VSS sg13_lv_nmos w=400u l=0.13u ng=40
* leg B
XMNB_PU1 PUB1 INB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMPB_PU1 PUB1 INB VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNB_PU2 PUB2 PUB1 VSS VSS sg13_lv_nmos w=11u l=0.13u ng=2
XMPB_PU2 PUB2 PUB1 VDDD VDDD sg13_lv_pmos w=22.02u l=0.13u ng=3
XMNB_PU3 GPB PUB2 VSS VSS sg13_lv_nmos w=36.36u l=0.13u ng=4
XMPB_PU3 GPB PUB2 VDDD VDDD sg13_lv_pmos w=145.35u l=0.13u ng=15
XMNB_PD1 PDB1 INB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMPB_PD1 PDB1 INB VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNB_PD2 PDB2 PDB1 VSS VSS sg13_lv_nmos w=8.11u l=0.13u ng=1
XMPB_PD2 PDB2 PDB1 VDDD VDDD sg13_lv_pmos w=16.22u l=0.13u ng=2
XMNB_PD3 GNB PDB2 VSS VSS sg13_lv_nmos w=65.8u l=0.13u ng=7
XMPB_PD3 GNB PDB2 VDDD VDDD sg13_lv_pmos w=32.88u l=0.13u ng=4
XMPB_SW OUTB GPB VDDB VDDD sg13_lv_pmos w=1000u l=0.13u ng=100
XMNB_SW OUTB GNB VSSB VSS sg13_lv_nmos w=400u l=0.13u ng=40
.ends hbridge
