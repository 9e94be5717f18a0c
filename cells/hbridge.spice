* hbridge: H-bridge class-D stage, two mirrored legs
* written by rimdrive netlist from design/hbridge.toml (study tpe100, trial 87, seed 1)
* chains: 3 stages, taper 2.0983 (pull-up), 2.0715 (pull-down)

.subckt hbridge INA INB OUTA OUTB VDDA VDDB VDDD VSSA VSSB VSS
* leg A
XMNA_PU1 PUA1 INA VSS VSS sg13_lv_nmos w=23.01u l=0.13u ng=3
XMPA_PU1 PUA1 INA VDDD VDDD sg13_lv_pmos w=69.02u l=0.13u ng=7
XMNA_PU2 PUA2 PUA1 VSS VSS sg13_lv_nmos w=42.9u l=0.13u ng=5
XMPA_PU2 PUA2 PUA1 VDDD VDDD sg13_lv_pmos w=150.08u l=0.13u ng=16
XMNA_PU3 GPA PUA2 VSS VSS sg13_lv_nmos w=115.68u l=0.13u ng=12
XMPA_PU3 GPA PUA2 VDDD VDDD sg13_lv_pmos w=289.42u l=0.13u ng=29
XMNA_PD1 PDA1 INA VSS VSS sg13_lv_nmos w=23.01u l=0.13u ng=3
XMPA_PD1 PDA1 INA VDDD VDDD sg13_lv_pmos w=28.74u l=0.13u ng=3
XMNA_PD2 PDA2 PDA1 VSS VSS sg13_lv_nmos w=21.45u l=0.13u ng=3
XMPA_PD2 PDA2 PDA1 VDDD VDDD sg13_lv_pmos w=85.77u l=0.13u ng=9
XMNA_PD3 GNA PDA2 VSS VSS sg13_lv_nmos w=63.42u l=0.13u ng=7
XMPA_PD3 GNA PDA2 VDDD VDDD sg13_lv_pmos w=158.56u l=0.13u ng=16
XMPA_SW OUTA GPA VDDA VDDD sg13_lv_pmos w=850u l=0.13u ng=85
XMNA_SW OUTA GNA VSSA VSS sg13_lv_nmos w=460u l=0.13u ng=46
* leg B
XMNB_PU1 PUB1 INB VSS VSS sg13_lv_nmos w=23.01u l=0.13u ng=3
XMPB_PU1 PUB1 INB VDDD VDDD sg13_lv_pmos w=69.02u l=0.13u ng=7
XMNB_PU2 PUB2 PUB1 VSS VSS sg13_lv_nmos w=42.9u l=0.13u ng=5
XMPB_PU2 PUB2 PUB1 VDDD VDDD sg13_lv_pmos w=150.08u l=0.13u ng=16
XMNB_PU3 GPB PUB2 VSS VSS sg13_lv_nmos w=115.68u l=0.13u ng=12
XMPB_PU3 GPB PUB2 VDDD VDDD sg13_lv_pmos w=289.42u l=0.13u ng=29
XMNB_PD1 PDB1 INB VSS VSS sg13_lv_nmos w=23.01u l=0.13u ng=3
XMPB_PD1 PDB1 INB VDDD VDDD sg13_lv_pmos w=28.74u l=0.13u ng=3
XMNB_PD2 PDB2 PDB1 VSS VSS sg13_lv_nmos w=21.45u l=0.13u ng=3
XMPB_PD2 PDB2 PDB1 VDDD VDDD sg13_lv_pmos w=85.77u l=0.13u ng=9
XMNB_PD3 GNB PDB2 VSS VSS sg13_lv_nmos w=63.42u l=0.13u ng=7
XMPB_PD3 GNB PDB2 VDDD VDDD sg13_lv_pmos w=158.56u l=0.13u ng=16
XMPB_SW OUTB GPB VDDB VDDD sg13_lv_pmos w=850u l=0.13u ng=85
XMNB_SW OUTB GNB VSSB VSS sg13_lv_nmos w=460u l=0.13u ng=46
.ends hbridge
