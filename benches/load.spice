* hbridge bench load, resonator and supplies, shared by the periodic and stream benches

* load and resonator halves
.param rload=25
.param lres=29.84n
.param cres=1.326p
la outa na {lres/2}
ca na loadp {2*cres}
vload loadp loads 0
rload loads loadn {rload}
cb loadn nb {2*cres}
lb nb outb {lres/2}
* The series capacitors leave the load floating, so 1 Gohm holds its DC level.
rfloat loadn 0 1g

* supplies
vvdda vdda 0 {vdd}
vvddb vddb 0 {vdd}
vvddd vddd 0 {vdd}
vvssa vssa 0 0
vvssb vssb 0 0
vvss vss 0 0


.save v(ina) v(inb) v(outa) v(outb) v(vdda) v(vddb) v(vddd) v(vssa) v(vssb) v(vss)
.save v(loadp) v(loadn) i(vload) i(vvdda) i(vvddb) i(vvddd) i(vvssa) i(vvssb) i(vvss)
