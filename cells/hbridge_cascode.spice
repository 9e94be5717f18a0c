* hbridge: H-bridge class-D stage, two mirrored legs
* written by rimdrive netlist from design/hbridge_cascode.toml (hand sizing, cascode first cut)
* chains: 3 stages, taper 2.2314 (pull-up), 2.3713 (pull-down)
* cascode legs, bias vbp = 0.23 V and vbn = 0.98 V from the bench; NMOS cascodes in isolated p-wells on NSA and NSB

.subckt hbridge INA INB OUTA OUTB VDDA VDDB VDDD VSSA VSSB VSS VBP VBN
* leg A
XMNA_PU1 PUA1 INA VSS VSS sg13_lv_nmos w=30u l=0.13u ng=3
XMPA_PU1 PUA1 INA VDDD VDDD sg13_lv_pmos w=150u l=0.13u ng=15
XMNA_PU2 PUA2 PUA1 VSS VSS sg13_lv_nmos w=133.84u l=0.13u ng=14
XMPA_PU2 PUA2 PUA1 VDDD VDDD sg13_lv_pmos w=267.84u l=0.13u ng=27
XMNA_PU3 GPA PUA2 VSS VSS sg13_lv_nmos w=358.56u l=0.13u ng=36
XMPA_PU3 GPA PUA2 VDDD VDDD sg13_lv_pmos w=537.84u l=0.13u ng=54
XMNA_PD1 PDA1 INA VSS VSS sg13_lv_nmos w=30u l=0.13u ng=3
XMPA_PD1 PDA1 INA VDDD VDDD sg13_lv_pmos w=30u l=0.13u ng=3
XMNA_PD2 PDA2 PDA1 VSS VSS sg13_lv_nmos w=56.94u l=0.13u ng=6
XMPA_PD2 PDA2 PDA1 VDDD VDDD sg13_lv_pmos w=85.41u l=0.13u ng=9
XMNA_PD3 GNA PDA2 VSS VSS sg13_lv_nmos w=96.4u l=0.13u ng=10
XMPA_PD3 GNA PDA2 VDDD VDDD sg13_lv_pmos w=241u l=0.13u ng=25
XMPA_SW PSA GPA VDDA VDDD sg13_lv_pmos w=2000u l=0.13u ng=200
XMNA_SW NSA GNA VSSA VSS sg13_lv_nmos w=800u l=0.13u ng=80
XMPA_CS OUTA VBP PSA PSA sg13_lv_pmos w=2000u l=0.13u ng=200
XMNA_CS OUTA VBN NSA NSA sg13_lv_nmos w=800u l=0.13u ng=80
* leg B
XMNB_PU1 PUB1 INB VSS VSS sg13_lv_nmos w=30u l=0.13u ng=3
XMPB_PU1 PUB1 INB VDDD VDDD sg13_lv_pmos w=150u l=0.13u ng=15
XMNB_PU2 PUB2 PUB1 VSS VSS sg13_lv_nmos w=133.84u l=0.13u ng=14
XMPB_PU2 PUB2 PUB1 VDDD VDDD sg13_lv_pmos w=267.84u l=0.13u ng=27
XMNB_PU3 GPB PUB2 VSS VSS sg13_lv_nmos w=358.56u l=0.13u ng=36
XMPB_PU3 GPB PUB2 VDDD VDDD sg13_lv_pmos w=537.84u l=0.13u ng=54
XMNB_PD1 PDB1 INB VSS VSS sg13_lv_nmos w=30u l=0.13u ng=3
XMPB_PD1 PDB1 INB VDDD VDDD sg13_lv_pmos w=30u l=0.13u ng=3
XMNB_PD2 PDB2 PDB1 VSS VSS sg13_lv_nmos w=56.94u l=0.13u ng=6
XMPB_PD2 PDB2 PDB1 VDDD VDDD sg13_lv_pmos w=85.41u l=0.13u ng=9
XMNB_PD3 GNB PDB2 VSS VSS sg13_lv_nmos w=96.4u l=0.13u ng=10
XMPB_PD3 GNB PDB2 VDDD VDDD sg13_lv_pmos w=241u l=0.13u ng=25
XMPB_SW PSB GPB VDDB VDDD sg13_lv_pmos w=2000u l=0.13u ng=200
XMNB_SW NSB GNB VSSB VSS sg13_lv_nmos w=800u l=0.13u ng=80
XMPB_CS OUTB VBP PSB PSB sg13_lv_pmos w=2000u l=0.13u ng=200
XMNB_CS OUTB VBN NSB NSB sg13_lv_nmos w=800u l=0.13u ng=80
* bias decoupling
XMP_DCP VDDD VBP VDDD VDDD sg13_lv_pmos w=1000u l=2u ng=100
XMN_DCN VSS VBN VSS VSS sg13_lv_nmos w=1000u l=2u ng=100
.ends hbridge
