Power above the limit
=====================

The power bench at tt gives 5.87 mW against the 4.5 mW limit: 5.22 mW from AVDD, 0.29
mW from DVDD, 0.32 mW for the reference and 0.03 mW for the bias current (second whole
sign-off run). The plan's budget was 3.6 mW. The excess comes from two blocks. The
StrongARM latches with their output inverters and the SR latches draw about 0.25 mW
each, 1.5 mW for six against 0.4 mW planned. Each up-shifter draws about 0.5 mW,
because its wide pull-downs fight the cross-coupled PMOS pair on every edge, against
0.5 mW planned for all four with the T/H drive. The row stays open.
