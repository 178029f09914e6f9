* Constant-gm bias start-up bench: supply ramp from 0 V, with one filter OTA closed as a termination
.param ramp=1e-6
Vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Xbias 0 vbn vcm vdd cgm_bias
* each output drives the opposite input, so the OTA loads its own node as 1/G; 1.6 pF a side
Xdut out_n out_p out_p out_n 0 vdd vbn vcm ota
Cload_p out_p 0 1.6p
Cload_n out_n 0 1.6p
Vramp_length ramp_length 0 {ramp}
* the reference point: the core's gate preset near its working value
.nodeset v(xbias.ng)=0.35
.option method=gear
.control
op
let idd_op_ua = -i(vsupply) * 1e6
let ramp_s = v(ramp_length)
let vbn_op_v = v(vbn)
let vcm_op_v = v(vcm)
let ng_op_v = v(xbias.ng)
let nd_op_v = v(xbias.nd)
print idd_op_ua ramp_s vbn_op_v vcm_op_v ng_op_v nd_op_v
let stop = ramp_s + 21e-6
set stop = "$&stop"
tran 5n $stop 0 10n uic
let idd = -i(vsupply)
let common = (v(out_p) + v(out_n)) / 2
wrdata bias_startup.txt idd v(vdd) v(vbn) v(vcm) common
.endc
.end
