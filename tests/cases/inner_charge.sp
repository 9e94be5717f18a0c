* inner net charged through a switch and dumped

.include header.spice

.param c_inner=1p
.param v_start=0.35
.param f_rep=400meg
.param w_switch=10u
.param period={1/f_rep}
.param t_edge=20p
.param cycles=6
.csparam c_inner_now={c_inner}
.csparam v_start_now={v_start}
.csparam f_rep_now={f_rep}
.csparam vdd_now={vdd}
.csparam period_now={period}
.csparam tstop_now={cycles*period}
.csparam top_at={(cycles-0.2)*period}
.csparam bottom_at={(cycles-1)*period}

vsup sup 0 {vdd}
vstart start 0 {v_start}

* drive the rail-side switch from 2% to 80% of each period
vgate gate 0 pulse({vdd} 0 {0.02*period} {t_edge} {t_edge} {0.78*period-t_edge} {period})
xswitch inner gate sup sup sg13_lv_pmos w={w_switch} l=0.13u ng=1
cinner inner 0 {c_inner}

* Dump the net from 85% to 98% of each period with an ideal switch, which adds no capacitance of its own.
vdump dump 0 pulse(0 1 {0.85*period} {t_edge} {t_edge} {0.13*period-t_edge} {period})
sdump inner start dump 0 dumpswitch
.model dumpswitch sw vt=0.5 vh=0.1 ron=1 roff=1g

.ic v(inner)={v_start}

.control
set num_threads=1
tran 1p $&tstop_now uic

* integrate the supply power over every period after the first
let p_supply = -v(sup) * i(vsup)
meas tran e_window integ p_supply from=$&period_now to=$&tstop_now
let e_cycle = e_window * $&period_now / ($&tstop_now - $&period_now)

* read the swing of the last period
meas tran v_top find v(inner) at=$&top_at
meas tran v_bottom find v(inner) at=$&bottom_at

* report the deck's values with the measurements
let c_inner = $&c_inner_now
let v_start = $&v_start_now
let f_rep = $&f_rep_now
let vdd = $&vdd_now
print c_inner v_start f_rep vdd e_cycle v_top v_bottom > inner_charge.txt
.endc

.end
