* OTA third harmonic: 200 mVpp differential at 1 MHz, outputs held at VCM
* Each input side carries 50 mV peak in opposite phase. The differential
* output current is written on a uniform 1 ns grid from 0 to 7 us; the post
* script takes the last five whole periods, after 2 us of settling.
.include $ROOT/benches/ota_bias.inc
XMbias_diode0 vbn vbn 0 0 sg13_lv_nmos w=4u l=2u ng=2
XMbias_diode1 vbn vbn 0 0 sg13_lv_nmos w=4u l=2u ng=2
XMbias_diode2 vbn vbn 0 0 sg13_lv_nmos w=4u l=2u ng=2
XMbias_diode3 vbn vbn 0 0 sg13_lv_nmos w=4u l=2u ng=2
Vsupply vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vin_p in_p 0 sin({vcm} 0.05 1e6 0 0 0)
Vin_n in_n 0 sin({vcm} 0.05 1e6 0 0 180)
Vout_p out_p 0 {vcm}
Vout_n out_n 0 {vcm}
Xdut in_p in_n out_p out_n 0 vdd vbn vcm ota
.control
tran 1n 7u 0 1n
linearize
let output_current = i(vout_p) - i(vout_n)
wrdata ota_hd3.txt output_current
.endc
.end
