* hbridge periodic testbench, 800 MHz carrier into 25 ohm through a Q 6 resonator

* corner and cells
.include header.spice
.include cells.spice

* carrier and step
.param fc=800meg
.param max_step=2p
.param tedge=20p
.param period={1/fc}

* window
* From rest the load power is within 0.2% of its final value after 11 periods
* at tt and fs and after 12 at ff_cold. The run goes on half a period past the
* window so that the last command in it has its next command inside the data.
* Data starts half a period early because ngspice may put its first saved
* point just after the start time.
.param settle_periods=12
.param measure_periods=2
.csparam fc={fc}
.csparam period={period}
.csparam max_step={max_step}
.csparam data_start={max(settle_periods-0.5,0)*period}
.csparam window_start={settle_periods*period}
.csparam window_stop={(settle_periods+measure_periods)*period}
.csparam stop_time={(settle_periods+measure_periods+0.5)*period}

* load, resonator, supplies and the block
.include load.spice
.include dut.spice

* inputs, 50% points at T/4 and 3T/4 of every period
vina ina 0 pulse(0 {vdd} {period/4-tedge/2} {tedge} {tedge} {period/2-tedge} {period})
vinb inb 0 pulse({vdd} 0 {period/4-tedge/2} {tedge} {tedge} {period/2-tedge} {period})


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&max_step $&stop_time $&data_start $&max_step
print fc period window_start window_stop stop_time > window.txt
wrdata periodic.txt v(ina) v(inb) v(outa) v(outb) v(vdda) v(vddb) v(vddd) v(vssa) v(vssb) v(vss) v(loadp) v(loadn) i(vload) i(vvdda) i(vvddb) i(vvddd) i(vvssa) i(vvssb) i(vvss)
.endc

* switch channel currents, written after the run
.include saves.spice

.end
