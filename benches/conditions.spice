* ----------------------------------------------------------------------------
* conditions.spice    bench inputs shared by every bench and the trim
* ----------------------------------------------------------------------------
* One value at every corner. vcoarse is placed from pseudo_resistor block runs
* at the slow and fast corners (doc/vcoarse_placement.rst).

.param ibias   = 1u
.param vcoarse = 0.220
