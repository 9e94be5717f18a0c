* hbridge cascode characterisation: inner-net and switch-node capacitance at 800 MHz

* corner and devices
.include header.spice
.include devices.spice

* cascode bias, the swing of each inner net and the level it rests at, set by rimdrive characterise
.param fc=800meg
.param vbp=0.3
.param vbn=0.9
.param low_n=0
.param high_n=0.6
.param low_p=0.6
.param high_p=1.2
.param rest_n=0.6
.param rest_p=0.6
.csparam fc_now={fc}
.csparam vdd_now={vdd}
.csparam low_n_now={low_n}
.csparam high_n_now={high_n}
.csparam low_p_now={low_p}
.csparam high_p_now={high_p}
.csparam rest_n_now={rest_n}
.csparam rest_p_now={rest_p}
vrail rail 0 {vdd}
vbiasp biasp 0 {vbp}
vbiasn biasn 0 {vbn}

* inner nets driven, switch off, cascode drain following the net
vinn inn 0 dc 0 ac 1
vinnd innd 0 dc 0 ac 1
xinns inn 0 0 0 nswitch
xinnc innd biasn inn inn ncascode
vinp inp 0 dc 0 ac 1
vinpd inpd 0 dc 0 ac 1
xinps inp rail rail rail pswitch
xinpc inpd biasp inp inp pcascode

* switch node driven while the cascode conducts and its inner net follows
vfn fn 0 dc 0 ac 1
vfns fns 0 dc 0 ac 1
xfn fn biasn fns fns ncascode
vfp fp 0 dc 0 ac 1
vfps fps 0 dc 0 ac 1
xfp fp biasp fps fps pcascode

* switch node driven past the cascode's cut-off, inner net resting at the end of its swing
vhn hn 0 dc 0 ac 1
vhns hns 0 {rest_n}
xhn hn biasn hns hns ncascode
vhp hp 0 dc 0 ac 1
vhps hps 0 {rest_p}
xhp hp biasp hps hps pcascode

* Each piece is swept over its own range in quarters by alter, one ac run per
* point, so that the charge-equivalent value can be taken over each range.
* The NMOS inner net follows the node from 0 V up to rest_n and the PMOS one
* from rest_p up to vdd.
.control
set num_threads=1
echo "fraction c_inner_n c_inner_p cp_follow_n cp_follow_p cp_held_n cp_held_p" > cascode_ac.txt
foreach fraction 0 0.25 0.5 0.75 1
  let vinner_n = const.low_n_now + $fraction * (const.high_n_now - const.low_n_now)
  let vinner_p = const.low_p_now + $fraction * (const.high_p_now - const.low_p_now)
  let vfollow_n = $fraction * const.rest_n_now
  let vfollow_p = const.rest_p_now + $fraction * (const.vdd_now - const.rest_p_now)
  let vheld_n = const.rest_n_now + $fraction * (const.vdd_now - const.rest_n_now)
  let vheld_p = $fraction * const.rest_p_now
  alter vinn dc = $&vinner_n
  alter vinnd dc = $&vinner_n
  alter vinp dc = $&vinner_p
  alter vinpd dc = $&vinner_p
  alter vfn dc = $&vfollow_n
  alter vfns dc = $&vfollow_n
  alter vfp dc = $&vfollow_p
  alter vfps dc = $&vfollow_p
  alter vhn dc = $&vheld_n
  alter vhp dc = $&vheld_p
  ac lin 1 $&const.fc_now $&const.fc_now
  let omega = 2 * pi * const.fc_now
  let c_inner_n = imag(-i(vinn)) / omega
  let c_inner_p = imag(-i(vinp)) / omega
  let cp_follow_n = imag(-i(vfn)) / omega
  let cp_follow_p = imag(-i(vfp)) / omega
  let cp_held_n = imag(-i(vhn)) / omega
  let cp_held_p = imag(-i(vhp)) / omega
  echo "$fraction $&c_inner_n $&c_inner_p $&cp_follow_n $&cp_follow_p $&cp_held_n $&cp_held_p" >> cascode_ac.txt
end
.endc

.end
