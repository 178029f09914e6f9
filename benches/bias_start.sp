* Constant-gm bias start from the zero state: released with the supply up (ramp = 0) or on a supply ramp, one filter OTA closed as a termination
.param ramp=0
.param released={ramp == 0 ? 1 : 0}
Vsupply vdd 0 dc {vdd} pwl(0 {released * vdd} {max(ramp, 1e-9)} {vdd})
Xbias 0 vbn vcm vdd cgm_bias
* each output drives the opposite input, so the OTA loads its own node as 1/G; 1.6 pF a side
Xdut out_n out_p out_p out_n 0 vdd vbn vcm ota
Cload_p out_p 0 1.6p
Cload_n out_n 0 1.6p
Vramp_length ramp_length 0 {ramp}
* the reference point: the core's gate preset near its working value
.nodeset v(xbias.ng)=0.35
* the zero state: mirrors off and the core's gate and drain at ground, held while the transient's first point is solved
.ic v(xbias.vbp)={released * vdd} v(xbias.ng)=0 v(xbias.nd)=0
.option method=gear
.control
op
let idd_op_ua = -i(vsupply) * 1e6
let ramp_s = v(ramp_length)
print idd_op_ua ramp_s
let stop = ramp_s + 10e-6
set stop = "$&stop"
tran 5n $stop 0 10n
let idd = -i(vsupply)
let common = (v(out_p) + v(out_n)) / 2
wrdata bias_start.txt idd v(vdd) v(vbn) v(vcm) common
.endc
.end
