* hbridge switch characterisation: off-state node and gate capacitance at 800 MHz

* corner and devices
.include header.spice
.include devices.spice

.param fc=800meg
.csparam fc_now={fc}
.csparam vdd_now={vdd}
vrail rail 0 {vdd}

* switches off, drain driven
vnn nn 0 dc 0 ac 1
xn nn 0 0 0 nswitch
vnp np 0 dc 0 ac 1
xp np rail rail rail pswitch

* gates driven, drain and source on the source rail
vgn gn 0 dc 0 ac 1
xgn 0 gn 0 0 nswitch
vgp gp 0 dc 0 ac 1
xgp rail gp rail rail pswitch

* Each bias point is set by alter and measured by its own ac run, from 0 V to
* vdd in quarters, so that the charge-equivalent value can be taken over the swing.
.control
set num_threads=1
echo "fraction bias cnode_n cnode_p cgate_n cgate_p" > switch_ac.txt
foreach fraction 0 0.25 0.5 0.75 1
  let vbias = $fraction * const.vdd_now
  alter vnn dc = $&vbias
  alter vnp dc = $&vbias
  alter vgn dc = $&vbias
  alter vgp dc = $&vbias
  ac lin 1 $&const.fc_now $&const.fc_now
  let omega = 2 * pi * const.fc_now
  let cnode_n = imag(-i(vnn)) / omega
  let cnode_p = imag(-i(vnp)) / omega
  let cgate_n = imag(-i(vgn)) / omega
  let cgate_p = imag(-i(vgp)) / omega
  echo "$fraction $&vbias $&cnode_n $&cnode_p $&cgate_n $&cgate_p" >> switch_ac.txt
end
.endc

.end
