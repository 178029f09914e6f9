* Bias loop gain with the ladder: double injection at VBP of the cgm_bias inside the seven-OTA ladder, the amplifier's drains cut from the mirror gates
Vsupply vdd 0 {vdd}
Xdut in_p in_n n1_p n1_n nl_p nl_n out_p out_n vcm vdd 0 ladder
Ecm cm_in 0 vcm 0 1
Vin_p in_p cm_in dc 0
Vin_n in_n cm_in dc 0
Cload_p out_p 0 50f
Cload_n out_n 0 50f
.nodeset v(xdut.xbias.ng)=0.35
* eritile.loop_gain moves the drains on VBP to LOOP_RETURN in its copy of the cell
Vloop xdut.xbias.vbp xdut.xbias.loop_return dc 0 ac 1
Iloop 0 xdut.xbias.vbp dc 0 ac 0
.control
op
let supply_ua = -i(vsupply) * 1e6
print supply_ua
ac dec 20 10 1e9
wrdata loop_voltage.txt v(xdut.xbias.vbp) v(xdut.xbias.loop_return)
alter vloop acmag=0
alter iloop acmag=1
ac dec 20 10 1e9
wrdata loop_current.txt i(vloop)
.endc
.end
