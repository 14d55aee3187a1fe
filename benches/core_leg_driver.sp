ridgedrive core_leg_driver: switch path resistance through two drawn driver stages
* Stage A holds its PMOS switch on and stage B its NMOS switch on, as the two
* conducting halves of the bridge at full scale. 7 mA is forced from OUT of A
* to OUT of B, so the path runs from the PVDD port of A to the PVSS port of B
* through both switches with their straps and vias. Each port is read at its
* label, which the wire-resistance extraction keeps as the net's terminal.

VPVDD pvdd 0 {vdd}

* ------------------------------------------------------------------------------
* Static commands
* ------------------------------------------------------------------------------
* PSW_ON high turns the PMOS on; NSW_ON_B low turns the NMOS on
VPA   psw_on_a   0 {vdd}
VNA   nsw_on_b_a 0 {vdd}
VPB   psw_on_b   0 0
VNB   nsw_on_b_b 0 0

XA  nsw_on_b_a psw_on_a gate_n_a gate_p_a out_a pvdd 0 rd_leg_driver
XB  nsw_on_b_b psw_on_b gate_n_b gate_p_b out_b pvdd 0 rd_leg_driver

* ------------------------------------------------------------------------------
* Full-scale current
* ------------------------------------------------------------------------------
IPATH out_a out_b dc 7m

.control
set num_threads=1
op
let p_switch_ohm = (v(pvdd) - v(out_a)) / 7e-3
let n_switch_ohm = v(out_b) / 7e-3
let path_ohm = p_switch_ohm + n_switch_ohm
print p_switch_ohm n_switch_ohm path_ohm
.endc
.end
