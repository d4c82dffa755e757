* zebsel comparator

.subckt zebsel_comparator inp inn strobe strobeb eq eqb vbp q qb avdd avss

* preamplifier
xpre inp inn pre_p pre_n eq eqb vbp avdd avss zebsel_preamp

* StrongARM latch
xarm pre_p pre_n strobe strobeb arm_p arm_n avdd avss zebsel_strongarm

* SR latch
xsr arm_p arm_n q qb avdd avss zebsel_srlatch

* wire loads between blocks
xw1 pre_p avss cparasitic c=10f
xw2 pre_n avss cparasitic c=10f
xw3 arm_p avss cparasitic c=10f
xw4 arm_n avss cparasitic c=10f

.ends zebsel_comparator
