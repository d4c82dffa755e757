* zebsel comparator

.subckt zebsel_comparator inp inn strobeb eq eqb vbp qb set reset avdd avss

* preamplifier
xpre inp inn pre_p pre_n eq eqb vbp avdd avss zebsel_preamp

* StrongARM latch, whose strobe pin is unused inside
xarm pre_p pre_n avss strobeb set reset resetb avdd avss zebsel_strongarm

* SR latch
xsr set resetb qb avdd avss zebsel_srlatch

* wire loads between blocks
xw1 pre_p avss cparasitic c=10f
xw2 pre_n avss cparasitic c=10f
xw3 set avss cparasitic c=10f
xw4 reset avss cparasitic c=10f

.ends zebsel_comparator
