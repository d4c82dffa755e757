zebsel power over 16 conversions after reset

.include $ROOT/spice/zebsel.spice
.include $ROOT/spice/zebsel_mux4.spice
.include $ROOT/build/logic/zebsel_control.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=12.5n
.param tclk={period/3}

* Release rst_n 30 ps before the clock edge that starts at 13.5 ns (its
* midpoint at 13.55 ns), inside the flops' recovery window.
.param trelease=13.47n

* mid-scale sine
vin vin_s 0 sin(0.6 0.3 4.7meg)

.include $ROOT/benches/converter.inc

.control
set num_threads=1

* list the devices and save the currents of their supply terminals
listing e > devices.lst
shell python3 $ROOT/meas/power_blocks.py saves devices.lst avdd dvdd
source supply_saves.spiceinit
save avdd dvdd vin_s xdut.sample_d xdut.sample_a dout3 dout2 dout1 dout0 drdy
+ vavdd#branch vdvdd#branch vbiasfeed#branch vrefp#branch
save $supply_currents_1
save $supply_currents_2
save $supply_currents_3
save $supply_currents_4
save $supply_currents_5
save $supply_currents_6
tran 50p 260n

* supplies as vectors for the control block
let vdd_v = v(avdd)[0]
let dvdd_v = v(dvdd)[0]
let half_d = dvdd_v/2
let half_a = vdd_v/2

* average over the 16 conversions after the first sample phase that follows reset
meas tran tstart when v(xdut.sample_d)=$&half_d rise=1
let tstop = tstart + 16*12.5e-9
meas tran i_avdd avg i(vavdd) from=$&tstart to=$&tstop
meas tran i_dvdd avg i(vdvdd) from=$&tstart to=$&tstop
meas tran i_bias avg i(vbiasfeed) from=$&tstart to=$&tstop
meas tran i_ref avg i(vrefp) from=$&tstart to=$&tstop
let avdd_mw = -1e3*vdd_v*i_avdd
let dvdd_mw = -1e3*dvdd_v*i_dvdd
let bias_mw = -1e3*vdd_v*i_bias
let ref_mw = -1e3*vdd_v*i_ref
let total_mw = avdd_mw + dvdd_mw + bias_mw + ref_mw
echo "avdd_mw = $&avdd_mw"
echo "dvdd_mw = $&dvdd_mw"
echo "bias_mw = $&bias_mw"
echo "ref_mw = $&ref_mw"
echo "total_mw = $&total_mw"

* average each supply terminal and hand the totals to the post script
source supply_averages.spiceinit
echo "figure value" > supply_totals.txt
echo "avdd_mw $&avdd_mw" >> supply_totals.txt
echo "dvdd_mw $&dvdd_mw" >> supply_totals.txt
echo "bias_mw $&bias_mw" >> supply_totals.txt
echo "ref_mw $&ref_mw" >> supply_totals.txt
echo "total_mw $&total_mw" >> supply_totals.txt

* first drdy, its code and the code of the input it belongs to
* The hold comes 4 Tc less the shifter delay before its drdy.
meas tran tdrdy when v(drdy)=$&half_d rise=1
let tread = tdrdy + 2e-9
let tsearch = tdrdy - 16.667e-9
meas tran thold when v(xdut.sample_a)=$&half_a fall=1 td=$&tsearch
meas tran vheld find v(vin_s) at=$&thold
meas tran b3 find v(dout3) at=$&tread
meas tran b2 find v(dout2) at=$&tread
meas tran b1 find v(dout1) at=$&tread
meas tran b0 find v(dout0) at=$&tread
let code = 8*(b3 gt half_d) + 4*(b2 gt half_d) + 2*(b1 gt half_d) + (b0 gt half_d)
let expected = floor((vheld - 0.2)/0.05)
let first_drdy_ns = 1e9*tdrdy
let first_code_error = abs(code - expected)
echo "first_drdy_ns = $&first_drdy_ns"
echo "first_code = $&code"
echo "first_code_expected = $&expected"
echo "first_code_error = $&first_code_error"
.endc
.end
