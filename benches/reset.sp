zebsel reset release and first conversion

.include $ROOT/spice/zebsel.spice
.include $ROOT/spice/zebsel_mux4.spice
.include $ROOT/build/logic/zebsel_control.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Use the default sparse solver. With KLU the operating point of the extracted core
* with the synthesised logic failed at tt, while the sparse solver finds it by gmin
* stepping or by ngspice's transient operating point at every corner. The bench judges
* the phases and the code after rst_n release, when every latch has been strobed.
.option sparse
.param tclk={12.5n/3}

* Release rst_n 30 ps before the clock edge that starts at 1 ns + 2 tclk (its
* midpoint 50 ps later), inside the flops' recovery window.
.param trelease={1n+2*tclk-30p}

* DC input at the middle of code 10
vin vin_s 0 0.725

.include $ROOT/benches/converter.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk rst_n vin_s xdut.sample_d xdut.cstrobe_d xdut.fstrobe_d dout3 dout2 dout1 dout0 drdy avdd dvdd
tran 50p 70n
wrdata reset.dat v(clk) v(rst_n) v(vin_s) v(xdut.sample_d) v(xdut.cstrobe_d) v(xdut.fstrobe_d)
+ v(dout3) v(dout2) v(dout1) v(dout0) v(drdy)
.endc
.end
