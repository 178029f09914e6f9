* Bias for the OTA benches: the cgm_bias cell on a supply of its own, so that
* the OTA's supply current is read alone. VBN is the cell's own diode, and the
* cell's VCM comes out on vcm_cell for each bench to tie as it needs.
Vbias_supply bias_vdd 0 {vdd}
Xbias 0 vbn vcm_cell bias_vdd cgm_bias
