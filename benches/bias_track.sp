* Constant-gm bias tracking bench: G R of a filter OTA biased by cgm_bias, over temperature and supply
Vsupply vdd 0 {vdd}
Xbias 0 vbn vcm vdd cgm_bias
* the OTA's inputs and outputs held at the cell's VCM; 0.5 V on each input side in opposite phase
Ecm cm_in 0 vcm 0 1
Vin_p in_p cm_in dc 0 ac 0.5
Vin_n in_n cm_in dc 0 ac 0.5 180
Vout_p out_p cm_in dc 0
Vout_n out_n cm_in dc 0
Xdut in_p in_n out_p out_n 0 vdd vbn vcm ota
* the rppd unit of the bias core, whose 1/R sets G
XRreference r_top 0 0 rppd w=1u l=10u b=0 ps=0.18u mm_ok=0
Vreference r_top 0 dc 0.1
.control
foreach temperature -40 27 125
  foreach supply 1.08 1.2 1.32
    option temp=$temperature
    alter vsupply dc=$supply
    op
    let reference = 0.1 / (-i(vreference))
    let tail = v(xdut.sp)
    if v(xdut.sn) < tail
      let tail = v(xdut.sn)
    end
    let headroom = $supply - v(vbn)
    let common = v(vcm)
    set reference = "$&reference"
    set tail = "$&tail"
    set headroom = "$&headroom"
    set common = "$&common"
    ac lin 1 1e6 1e6
    let gain = real(i(vout_p)) / 0.5
    echo $temperature $supply $&gain $reference $tail $headroom $common >> bias_track.txt
  end
end
.endc
.end
