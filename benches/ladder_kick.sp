* Ladder common-mode kick: seven OTAs on one cgm_bias, 5 uA for 20 ns into every node side from the operating point, trapezoidal integration at 0.5 ns
Vsupply vdd 0 {vdd}
Xdut in_p in_n n1_p n1_n nl_p nl_n out_p out_n vcm vdd 0 ladder
* the input at a copy of the cell's VCM, and the next stage's 50 fF on each output side
Ecm cm_in 0 vcm 0 1
Vin_p in_p cm_in dc 0
Vin_n in_n cm_in dc 0
Cload_p out_p 0 50f
Cload_n out_n 0 50f
.param kick=5u
Ikick_1p 0 n1_p dc 0 pwl(0 0 200n 0 201n {kick} 220n {kick} 221n 0)
Ikick_1n 0 n1_n dc 0 pwl(0 0 200n 0 201n {kick} 220n {kick} 221n 0)
Ikick_lp 0 nl_p dc 0 pwl(0 0 200n 0 201n {kick} 220n {kick} 221n 0)
Ikick_ln 0 nl_n dc 0 pwl(0 0 200n 0 201n {kick} 220n {kick} 221n 0)
Ikick_3p 0 out_p dc 0 pwl(0 0 200n 0 201n {kick} 220n {kick} 221n 0)
Ikick_3n 0 out_n dc 0 pwl(0 0 200n 0 201n {kick} 220n {kick} 221n 0)
* the core's gate preset near its working value, so that seven OTAs don't stall the operating point
.nodeset v(xdut.xbias.ng)=0.35
.option method=trap
.control
tran 0.5n 2.2u 0 0.5n
let common_1 = (v(n1_p) + v(n1_n)) / 2
let common_l = (v(nl_p) + v(nl_n)) / 2
let common_3 = (v(out_p) + v(out_n)) / 2
wrdata ladder_kick.txt common_1 common_l common_3
.endc
.end
