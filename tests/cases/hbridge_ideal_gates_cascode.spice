* hbridge cascode stand-in: the switches of hbridge_ideal_gates.spice with cascodes of the same widths, driven
* by ideal gate sources. The cascode gates sit on VBP and VBN, which the bench drives. gap is the time from
* the end of one switch's turn-off edge to the start of the other's turn-on edge, so a negative gap plants an
* overlap.

.subckt hbridge INA INB OUTA OUTB VDDA VDDB VDDD VSSA VSSB VSS VBP VBN gap=20p lag=100p edge=50p
* leg A, input rising at a quarter period
VGNA GNA VSS pulse({vdd} 0 {period/4+lag} {edge} {edge} {period/2+gap} {period})
VGPA GPA VSS pulse({vdd} 0 {period/4+lag+edge+gap} {edge} {edge} {period/2-2*edge-gap} {period})
XMPA_SW PSA GPA VDDA VDDD sg13_lv_pmos w=1000u l=0.13u ng=100
XMNA_SW NSA GNA VSSA VSS sg13_lv_nmos w=400u l=0.13u ng=40
XMPA_CS OUTA VBP PSA PSA sg13_lv_pmos w=1000u l=0.13u ng=100
XMNA_CS OUTA VBN NSA NSA sg13_lv_nmos w=400u l=0.13u ng=40
* leg B, half a period later
VGNB GNB VSS pulse({vdd} 0 {3*period/4+lag} {edge} {edge} {period/2+gap} {period})
VGPB GPB VSS pulse({vdd} 0 {3*period/4+lag+edge+gap} {edge} {edge} {period/2-2*edge-gap} {period})
XMPB_SW PSB GPB VDDB VDDD sg13_lv_pmos w=1000u l=0.13u ng=100
XMNB_SW NSB GNB VSSB VSS sg13_lv_nmos w=400u l=0.13u ng=40
XMPB_CS OUTB VBP PSB PSB sg13_lv_pmos w=1000u l=0.13u ng=100
XMNB_CS OUTB VBN NSB NSB sg13_lv_nmos w=400u l=0.13u ng=40
* bias decoupling
XMP_DCP VDDD VBP VDDD VDDD sg13_lv_pmos w=500u l=2u ng=50
XMN_DCN VSS VBN VSS VSS sg13_lv_nmos w=500u l=2u ng=50
.ends hbridge
