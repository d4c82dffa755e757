zebsel fine decisions that turn over conversion by conversion

.include $ROOT/spice/zebsel.spice
.include $ROOT/spice/zebsel_mux4.spice
.include $ROOT/build/logic/zebsel_control.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The synthesised logic is kept, because the RTL view delays each of c and f by its
* slowest path alone, and so cannot give a code that mixes a late decision with an
* earlier one, as the flip-flops of the netlist can.
.param tclk={12.5n/3}
.param trelease=10n

* Step the input 100 ps after each sample phase begins. Levels 2 to 10 mV
* above tap 6 and above tap 14 alternate with a level 20 mV above the tap
* below, so that fine comparator 2 turns over in every conversion and
* decides slowly in some. The last six inputs lie 3 mV above a coarse tap
* after a conversion below it, for the slowest coarse decisions.
vin vin_s 0 pwl(0.000n 0.470 30.267n 0.470 30.367n 0.498 42.767n 0.498 42.867n 0.470
+ 55.267n 0.470 55.367n 0.500 67.767n 0.500 67.867n 0.470 80.267n 0.470 80.367n 0.502
+ 92.767n 0.502 92.867n 0.470 105.267n 0.470 105.367n 0.504 117.767n 0.504 117.867n 0.470
+ 130.267n 0.470 130.367n 0.507 142.767n 0.507 142.867n 0.470 155.267n 0.470 155.367n 0.510
+ 167.767n 0.510 167.867n 0.870 180.267n 0.870 180.367n 0.898 192.767n 0.898 192.867n 0.870
+ 205.267n 0.870 205.367n 0.900 217.767n 0.900 217.867n 0.870 230.267n 0.870 230.367n 0.902
+ 242.767n 0.902 242.867n 0.870 255.267n 0.870 255.367n 0.904 267.767n 0.904 267.867n 0.870
+ 280.267n 0.870 280.367n 0.907 292.767n 0.907 292.867n 0.870 305.267n 0.870 305.367n 0.910
+ 317.767n 0.910 317.867n 0.370 330.267n 0.370 330.367n 0.403 342.767n 0.403 342.867n 0.470
+ 355.267n 0.470 355.367n 0.603 367.767n 0.603 367.867n 0.720 380.267n 0.720 380.367n 0.803)

.include $ROOT/benches/converter.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Record the source voltage as the input. The switches' charge moves the pin
* itself by about 20 mV at each hold.
save clk vin_s xdut.sample_a xdut.cstrobe_d xdut.fstrobe_d
+ xdut.c0_d xdut.c1_d xdut.c2_d xdut.f0_d xdut.f1_d xdut.f2_d
+ dout3 dout2 dout1 dout0 drdy
tran 50p 410n
wrdata alternate.dat v(clk) v(vin_s) v(xdut.sample_a) v(xdut.cstrobe_d) v(xdut.fstrobe_d)
+ v(xdut.c0_d) v(xdut.c1_d) v(xdut.c2_d) v(xdut.f0_d) v(xdut.f1_d) v(xdut.f2_d)
+ v(dout3) v(dout2) v(dout1) v(dout0) v(drdy)
.endc
.end
