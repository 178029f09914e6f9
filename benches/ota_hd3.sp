* OTA third harmonic: 200 mVpp differential at 1 MHz, outputs held at VCM
* Each input side carries 50 mV peak in opposite phase. The differential
* output current is written on a uniform 1 ns grid from 0 to 7 us; the post
* script takes the last five whole periods, after 2 us of settling.
.include $ROOT/benches/ota_bias.inc
Vsupply vdd 0 {vdd}
Vcm vcm vcm_cell 0
Ecm cm_in 0 vcm 0 1
Vin_p in_p cm_in sin(0 0.05 1e6 0 0 0)
Vin_n in_n cm_in sin(0 0.05 1e6 0 0 180)
Vout_p out_p cm_in 0
Vout_n out_n cm_in 0
Xdut in_p in_n out_p out_n 0 vdd vbn vcm ota
.control
tran 1n 7u 0 1n
linearize
let output_current = i(vout_p) - i(vout_n)
wrdata ota_hd3.txt output_current
.endc
.end
