* Ladder differential response: seven OTAs on one cgm_bias, 1 V differential at the cell's VCM into A_in, node 3 with 50 fF a side
Vsupply vdd 0 {vdd}
Xdut in_p in_n n1_p n1_n nl_p nl_n out_p out_n vcm vdd 0 ladder
Ecm cm_in 0 vcm 0 1
Vin_p in_p cm_in dc 0 ac 0.5
Vin_n in_n cm_in dc 0 ac 0.5 180
Cload_p out_p 0 50f
Cload_n out_n 0 50f
.nodeset v(xdut.xbias.ng)=0.35
.control
op
let supply_ua = -i(vsupply) * 1e6
print supply_ua
ac dec 200 10k 200meg
let output = v(out_p) - v(out_n)
wrdata ladder_ac.txt output
.endc
.end
