* OTA common-mode step: three OTAs on one node, as at node 1 of ellip3
* A termination OTA (its outputs fed back to its inputs crossed, so it loads the
* node with -G) and two OTAs whose inputs sit at the bias cell's VCM drive one
* node pair. The node carries node 1's floating array (1.232 pF between the
* sides, no common-mode load) and 0.25 pF from each side to ground. The CMFB
* reference of all three, a copy of the cell's VCM, steps by 10 mV at 100 ns,
* and the node's common mode is written out for the post script, which takes
* the overshoot.
.include $ROOT/benches/ota_bias.inc
Vsupply vdd 0 {vdd}
Ecm_copy vcm_copy 0 vcm_cell 0 1
Vcm_step vcm vcm_copy pulse(0 0.01 100n 1n 1n 1 2)
Einputs inputs 0 vcm_cell 0 1
Xtermination node_n node_p node_p node_n 0 vdd vbn vcm ota
Xsecond inputs inputs node_p node_n 0 vdd vbn vcm ota
Xthird inputs inputs node_p node_n 0 vdd vbn vcm ota
Carray node_p node_n 1.232p
Cload_p node_p 0 0.25p
Cload_n node_n 0 0.25p
.control
tran 0.5n 3u 0 0.5n
let common_mode = (v(node_p) + v(node_n)) / 2
wrdata ota_cm_step.txt common_mode
.endc
.end
