Preamplifier pair at minimum length
===================================

The first preamplifier used its input pair at L = 0.4 um. The kit's length mismatch is
a fixed 3 nm that does not shrink with gate area, so the pair showed about 2.6%
current mismatch per device, about 4 mV of input offset for the pair alone (offset
bench, 30 samples at tt, scratch runs). The pair now uses L = 0.5 um, which also keeps
to the hv PMOS length rule for a device that can see the full rail.
