* ----------------------------------------------------------------------------
* conditions.spice    bench inputs shared by every bench and the trim
* ----------------------------------------------------------------------------
* One value at every corner. vcoarse sits in the middle of its window, which
* pseudo_resistor block runs at the slow and fast corners and the fast DAC
* span give ("Trim DAC, VCOARSE and the trim window", section 3, in
* doc/trim_dac.rst).

.param ibias   = 1u
.param vcoarse = 0.150
