* hbridge stand-in: the full-size switches of the first cut driven by ideal gate sources
* The gates take their timing from the bench's period and vdd parameters, not
* from INA and INB. The node of each leg rises after the leg input rises, as
* in the block. gap is the time from the end of one switch's turn-off edge to
* the start of the other's turn-on edge, so a negative gap plants an overlap.

.subckt hbridge INA INB OUTA OUTB VDDA VDDB VDDD VSSA VSSB VSS gap=20p lag=100p edge=50p
* leg A, input rising at a quarter period
VGNA GNA VSS pulse({vdd} 0 {period/4+lag} {edge} {edge} {period/2+gap} {period})
VGPA GPA VSS pulse({vdd} 0 {period/4+lag+edge+gap} {edge} {edge} {period/2-2*edge-gap} {period})
XMPA_SW OUTA GPA VDDA VDDD sg13_lv_pmos w=1000u l=0.13u ng=100
XMNA_SW OUTA GNA VSSA VSS sg13_lv_nmos w=400u l=0.13u ng=40
* leg B, half a period later
VGNB GNB VSS pulse({vdd} 0 {3*period/4+lag} {edge} {edge} {period/2+gap} {period})
VGPB GPB VSS pulse({vdd} 0 {3*period/4+lag+edge+gap} {edge} {edge} {period/2-2*edge-gap} {period})
XMPB_SW OUTB GPB VDDB VDDD sg13_lv_pmos w=1000u l=0.13u ng=100
XMNB_SW OUTB GNB VSSB VSS sg13_lv_nmos w=400u l=0.13u ng=40
.ends hbridge
