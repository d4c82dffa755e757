* zebsel converter fixture

* supplies, with the bias feed apart so that its share can be read
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vbiasfeed avdd_bias 0 {vdd}

* reference and bias
vrefp vrefp_s 0 1.0
rrefp vrefp_s vrefp 50
vrefn vrefn_s 0 0.2
rrefn vrefn_s vrefn 50
iibias avdd_bias ibias 10u
ribias avdd_bias ibias 10meg

* clock and reset, 100 ps edges through 50 ohm
vclk clk_s 0 pulse(0 {dvdd} 1n 100p 100p {tclk/2-100p} {tclk})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {trelease} 0 {trelease+100p} {dvdd})
rrst rst_s rst_n 50

* input through 50 ohm from vin_s, which the deck drives
rin vin_s vin 50

xdut vin vrefp vrefn ibias clk rst_n dout3 dout2 dout1 dout0 drdy avdd dvdd 0 zebsel

* output loads
cd3 dout3 0 10f
cd2 dout2 0 10f
cd1 dout1 0 10f
cd0 dout0 0 10f
cdr drdy 0 10f
