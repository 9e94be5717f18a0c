* hbridge three-level stream testbench, 3.2 GHz bits into 25 ohm through a Q 6 resonator

* corner and cells
.include header.spice
.include cells.spice

* bit rate and step
.param fbit=3.2g
.param max_step=2p
.param tedge=20p
.csparam max_step={max_step}

* load, resonator, supplies and the block
.include load.spice
.include dut.spice

* leg inputs from the stream and the stop time, written by the runner
.include inputs.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&max_step $&stop_time 0 $&max_step
print stop_time > window.txt
wrdata dsm.txt v(ina) v(inb) v(outa) v(outb) v(vdda) v(vddb) v(vddd) v(vssa) v(vssb) v(vss) v(loadp) v(loadn) i(vload) i(vvdda) i(vvddb) i(vvddd) i(vvssa) i(vvssb) i(vvss)
.endc

* switch channel currents, written after the run
.include saves.spice

.end
