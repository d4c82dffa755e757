* zebsel fine tap multiplexer

.subckt zebsel_mux4 t0 t1 t2 t3 sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b sample sampleb vin out avdd avss

* one gate a quarter, one-hot selects
xgate0 t0 out sel0 sel0b avdd avss zebsel_tgate
xgate1 t1 out sel1 sel1b avdd avss zebsel_tgate
xgate2 t2 out sel2 sel2b avdd avss zebsel_tgate
xgate3 t3 out sel3 sel3b avdd avss zebsel_tgate

* preset to vin while sampling
xpreset vin out sample sampleb avdd avss zebsel_preset

.ends zebsel_mux4
