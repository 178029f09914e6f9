* Bias loop gain: double injection at VBP of cgm_bias with one filter OTA attached, the amplifier's drains cut from the mirror gates
Vsupply vdd 0 {vdd}
Xbias 0 vbn vcm vdd cgm_bias
* the OTA as on the tracking bench, its inputs and outputs held at the cell's VCM
Ecm cm_in 0 vcm 0 1
Vin_p in_p cm_in dc 0
Vin_n in_n cm_in dc 0
Vout_p out_p cm_in dc 0
Vout_n out_n cm_in dc 0
Xdut in_p in_n out_p out_n 0 vdd vbn vcm ota
* eritile.loop_gain moves the drains on VBP to LOOP_RETURN in its copy of the cell
Vloop xbias.vbp xbias.loop_return dc 0 ac 1
Iloop 0 xbias.vbp dc 0 ac 0
.control
op
let supply_ua = -i(vsupply) * 1e6
print supply_ua
ac dec 20 10 1e9
wrdata loop_voltage.txt v(xbias.vbp) v(xbias.loop_return)
alter vloop acmag=0
alter iloop acmag=1
ac dec 20 10 1e9
wrdata loop_current.txt i(vloop)
.endc
.end
