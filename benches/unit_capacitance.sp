* unit capacitor tile, P-to-N capacitance at 1 MHz
Xdut p n cap_unit_p
Vp p 0 dc 0 ac 1
Vn n 0 dc 0
.control
ac lin 1 1e6 1e6
let c_pn_ff = abs(i(vn)) / (2 * pi * 1e6) * 1e15
print c_pn_ff
.endc
.end
