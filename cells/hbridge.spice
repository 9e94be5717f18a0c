* hbridge: H-bridge class-D stage, two mirrored legs
* written by rimdrive netlist from design/hbridge.toml (hand sizing, second cut)
* chains: 3 stages, taper 2.7144 (pull-up), 2.7144 (pull-down)

.subckt hbridge INA INB OUTA OUTB VDDA VDDB VDDD VSSA VSSB VSS
* leg A
XMNA_PU1 PUA1 INA VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
XMPA_PU1 PUA1 INA VDDD VDDD sg13_lv_pmos w=40u l=0.13u ng=4
XMNA_PU2 PUA2 PUA1 VSS VSS sg13_lv_nmos w=45.25u l=0.13u ng=5
XMPA_PU2 PUA2 PUA1 VDDD VDDD sg13_lv_pmos w=90.5u l=0.13u ng=10
XMNA_PU3 GPA PUA2 VSS VSS sg13_lv_nmos w=147.3u l=0.13u ng=15
XMPA_PU3 GPA PUA2 VDDD VDDD sg13_lv_pmos w=221.03u l=0.13u ng=23
XMNA_PD1 PDA1 INA VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
XMPA_PD1 PDA1 INA VDDD VDDD sg13_lv_pmos w=10u l=0.13u ng=1
XMNA_PD2 PDA2 PDA1 VSS VSS sg13_lv_nmos w=21.72u l=0.13u ng=3
XMPA_PD2 PDA2 PDA1 VDDD VDDD sg13_lv_pmos w=32.56u l=0.13u ng=4
XMNA_PD3 GNA PDA2 VSS VSS sg13_lv_nmos w=42.1u l=0.13u ng=5
XMPA_PD3 GNA PDA2 VDDD VDDD sg13_lv_pmos w=105.27u l=0.13u ng=11
XMPA_SW OUTA GPA VDDA VDDD sg13_lv_pmos w=1000u l=0.13u ng=100
XMNA_SW OUTA GNA VSSA VSS sg13_lv_nmos w=400u l=0.13u ng=40
* leg B
XMNB_PU1 PUB1 INB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
XMPB_PU1 PUB1 INB VDDD VDDD sg13_lv_pmos w=40u l=0.13u ng=4
XMNB_PU2 PUB2 PUB1 VSS VSS sg13_lv_nmos w=45.25u l=0.13u ng=5
XMPB_PU2 PUB2 PUB1 VDDD VDDD sg13_lv_pmos w=90.5u l=0.13u ng=10
XMNB_PU3 GPB PUB2 VSS VSS sg13_lv_nmos w=147.3u l=0.13u ng=15
XMPB_PU3 GPB PUB2 VDDD VDDD sg13_lv_pmos w=221.03u l=0.13u ng=23
XMNB_PD1 PDB1 INB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
XMPB_PD1 PDB1 INB VDDD VDDD sg13_lv_pmos w=10u l=0.13u ng=1
XMNB_PD2 PDB2 PDB1 VSS VSS sg13_lv_nmos w=21.72u l=0.13u ng=3
XMPB_PD2 PDB2 PDB1 VDDD VDDD sg13_lv_pmos w=32.56u l=0.13u ng=4
XMNB_PD3 GNB PDB2 VSS VSS sg13_lv_nmos w=42.1u l=0.13u ng=5
XMPB_PD3 GNB PDB2 VDDD VDDD sg13_lv_pmos w=105.27u l=0.13u ng=11
XMPB_SW OUTB GPB VDDB VDDD sg13_lv_pmos w=1000u l=0.13u ng=100
XMNB_SW OUTB GNB VSSB VSS sg13_lv_nmos w=400u l=0.13u ng=40
.ends hbridge
