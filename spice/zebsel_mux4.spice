* zebsel fine tap multiplexer

.subckt zebsel_mux4 t0 t1 t2 t3 c0 c0b c1 c1b c2 c2b connect connectb sample sampleb vin out avdd avss

* quarters 0 and 1 by c0
xsel0 t0 low c0b c0 avdd avss zebsel_tgate
xsel1 t1 low c0 c0b avdd avss zebsel_tgate

* quarters 2 and 3 by c2
xsel2 t2 high c2b c2 avdd avss zebsel_tgate
xsel3 t3 high c2 c2b avdd avss zebsel_tgate

* upper or lower half by c1
xsel4 low pick c1b c1 avdd avss zebsel_tgate
xsel5 high pick c1 c1b avdd avss zebsel_tgate

* series connect gate
xconnect pick out connect connectb avdd avss zebsel_tgate

* preset to vin while sampling
xpreset vin out sample sampleb avdd avss zebsel_preset

* wire loads between the gates
xw1 low avss cparasitic c=10f
xw2 high avss cparasitic c=10f
xw3 pick avss cparasitic c=10f

.ends zebsel_mux4
