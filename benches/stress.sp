zebsel hv device voltages over reset and six conversions

.include $ROOT/spice/zebsel.spice
.include $ROOT/spice/zebsel_mux4.spice
.include $ROOT/build/logic/zebsel_control.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk={12.5n/3}
.param trelease=5n

* ramp over the whole input range, so that every comparator decides both ways
vin vin_s 0 pwl(0 0.2 85n 1.0)

.include $ROOT/benches/converter.inc

.control
set num_threads=1

* list the hv devices and save the nodes that they touch
listing e > devices.lst
shell python3 $ROOT/meas/hv_stress.py commands devices.lst
source stress_saves.spiceinit
save $stress_nodes_1
save $stress_nodes_2
save $stress_nodes_3
save $stress_nodes_4
tran 50p 85n

* largest voltage across each pair of terminals
source stress_maxima.spiceinit
.endc
.end
