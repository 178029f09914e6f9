* Bias loop kick: a 20 nA current step into VBP of cgm_bias from its operating point, trapezoidal integration at 0.5 ns
Vsupply vdd 0 {vdd}
Xbias 0 vbn vcm vdd cgm_bias
* the OTA as on the tracking bench, its inputs and outputs held at the cell's VCM
Ecm cm_in 0 vcm 0 1
Vin_p in_p cm_in dc 0
Vin_n in_n cm_in dc 0
Vout_p out_p cm_in dc 0
Vout_n out_n cm_in dc 0
Xdut in_p in_n out_p out_n 0 vdd vbn vcm ota
Ikick 0 xbias.vbp dc 0 pwl(0 0 200n 0 201n 20n)
.option method=trap
.control
tran 0.5n 2u 0 0.5n
wrdata bias_kick.txt v(xbias.vbp)
.endc
.end
