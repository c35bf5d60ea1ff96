..
   ----------------------------------------------------------------------------
   noise_device_entries.rst    no device entries in the integrated noise
   ----------------------------------------------------------------------------

No device entries in the integrated noise
=========================================

**Seen.** The first split of the noise by device group failed with no
onoise_total entry of any device, and once those came, it gave the
stacks' added term 93 % of the noise and no OTA device at all.

**Cause.** ngspice writes a device's own contributions only when the noise
command carries its last argument, pts_per_summary. It then names a MOS
device's entry onoise_total.NAME and a resistor's onoise_total_NAME, and
adds one entry per noise source of each (NAME.1overf, NAME_thermal), so
the first reading took only the resistors.

**Fix.** The benches run `noise v(node) vin dec 20 1 10k 1`, and
lenbandtrim/noise.py reads both forms and drops the per-source entries of a
device already counted (tests/test_noise.py).
