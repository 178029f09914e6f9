* OTA small-signal bench: G and its phase at 1, 10 and 22 MHz, go, input admittance and supply current
.include $ROOT/benches/ota_bias.inc
Vsupply vdd 0 {vdd}
Vcm vcm vcm_cell 0
* differential drive of 1 V, 0.5 V on each input side; the outputs held at VCM
Ecm cm_in 0 vcm 0 1
Vin_p in_p cm_in dc 0 ac 0.5
Vin_n in_n cm_in dc 0 ac 0.5 180
Vout_p out_p cm_in dc 0 ac 0
Vout_n out_n cm_in dc 0 ac 0
Xdut in_p in_n out_p out_n 0 vdd vbn vcm ota
* an rppd unit of the bias core's geometry, for G R
XRreference r_top 0 0 rppd w=1u l=10u b=0 ps=0.18u
Vreference r_top 0 dc 0.1
.control
op
let supply_ua = -i(vsupply) * 1e6
let reference_ohm = 0.1 / (-i(vreference))
print supply_ua reference_ohm
ac lin 1 1e6 1e6
wrdata ota_ac_1meg.txt i(vout_p) i(vout_n) i(vin_p)
ac lin 1 10e6 10e6
wrdata ota_ac_10meg.txt i(vout_p) i(vout_n) i(vin_p)
ac lin 1 22e6 22e6
wrdata ota_ac_22meg.txt i(vout_p) i(vout_n) i(vin_p)
* go: the inputs held, 0.5 V on each output side in opposite phase
alter vin_p acmag=0
alter vin_n acmag=0
alter vout_p acmag=0.5
alter vout_n acmag=0.5
alter vout_n acphase=180
ac lin 1 1e6 1e6
wrdata ota_ac_go.txt i(vout_p) i(vout_n)
.endc
.end
