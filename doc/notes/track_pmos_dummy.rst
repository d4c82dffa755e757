Track-and-hold PMOS dummy
=========================

With both a PMOS switch and a half-size PMOS dummy beside the NMOS switch and its
dummy, the pedestal at ss_hot jumped by about 14 mV near vin = 1.0 V (track bench,
scratch runs). The PMOS hardly conducts between 0.2 and 1.0 V, so its channel charge
is not the charge its dummy was sized against. The PMOS dummy was removed and the main
PMOS reduced to 1 um, and the NMOS dummy alone cancels the injection.
