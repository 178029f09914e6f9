* Bench bias for the OTA benches: a constant-gm core with ideal mirrors.
* A beta multiplier (K = 4, one rppd unit of the bias cell's geometry in the
* source of the 4x device) whose two branches are forced to equal currents by
* an ideal current-controlled source, so its current follows the kit's
* process, temperature and resistor corner the way the bias cell's will. A
* second ideal source copies bias_ratio of that current into a diode of four
* tail units, which sets VBN for every OTA on the bench (VBN is a gate voltage, so one diode serves them all). The OTA itself has
* no ideal element; these sources stand in for the cgm_bias cell until it
* exists. The core runs from its own supply, so the OTA's supply current is
* read alone.
.param vcm=0.6 bias_ratio=0.242
Vbias_supply bias_vdd 0 {vdd}
XMbias_ref bias_gate bias_gate 0 0 sg13_lv_nmos w=10u l=0.5u ng=4
XMbias_k bias_drain bias_gate bias_source 0 sg13_lv_nmos w=40u l=0.5u ng=16
XRbias bias_source 0 0 rppd w=1u l=10u b=0 ps=0.18u
Vbias_sense bias_vdd bias_drain 0
Fbias_mirror bias_vdd bias_gate Vbias_sense 1
Fbias_out bias_vdd vbn Vbias_sense {bias_ratio}
.nodeset v(bias_gate)=0.45
