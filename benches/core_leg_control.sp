ridgedrive core_leg_control: dead times of the drawn bridge-half control into a driver stage
* The drawn control drives the driver stage's schematic on PVDD, and the two
* switch gates come back from the driver's far bus ends to the dead-time sense.
* Each dead time is read between the gates at 0.4 V from their source rails.
.include $ROOT/cells/rd_leg_driver.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VVDD   vdd      0  {vdd}
VPVDD  pvdd     0  {vdd}
VMID   mid      0  {vdd/2}

* ------------------------------------------------------------------------------
* Commands
* ------------------------------------------------------------------------------
* Two command pulses of 1 us with 2 ns edges behind the comparator's output
* impedance, so that a dead time far over its limit is still read; BEN held high
VCMD   cmd      0  PWL(0 0  100n 0  102n {vdd}  1100n {vdd}  1102n 0
+                        2100n 0  2102n {vdd}  3100n {vdd}  3102n 0)
RCMD   cmd      in   1k
VBEN   ben_src  0  {vdd}
RBEN   ben_src  ben  1k

* ------------------------------------------------------------------------------
* Control, driver and load
* ------------------------------------------------------------------------------
XCTL   in ben gate_n gate_p nsw_on_b psw_on vdd 0          rd_leg_control
XDRV   nsw_on_b psw_on gate_n gate_p out pvdd 0            rd_leg_driver
RLOAD  out mid  200

.control
set num_threads=1
save v(gate_n) v(gate_p) v(pvdd)
tran 0.1n 4100n
meas tran supply find v(pvdd) at=50n
let low  = 0.4
let high = supply - 0.4
let edge = 1
while edge <= 2
  * output rising: NMOS gate released, then PMOS gate pulled down
  let start = edge*2u - 1.9u
  let stop  = start + 900n
  meas tran n_off when v(gate_n)=$&low fall=1 from=$&start to=$&stop
  meas tran p_on  when v(gate_p)=$&high fall=1 from=$&start to=$&stop
  let dead_ns = (p_on - n_off)*1e9
  echo "dead_ns = $&dead_ns"

  * output falling: PMOS gate released, then NMOS gate pulled up
  let start = start + 1u
  let stop  = start + 900n
  meas tran p_off when v(gate_p)=$&high rise=1 from=$&start to=$&stop
  meas tran n_on  when v(gate_n)=$&low rise=1 from=$&start to=$&stop
  let dead_ns = (n_on - p_off)*1e9
  echo "dead_ns = $&dead_ns"
  let edge = edge + 1
end
rusage all
.endc
.end
