..
   ----------------------------------------------------------------------------
   model_electrode_doublet.rst    model 4 % to 6 % high at the low codes
   ----------------------------------------------------------------------------

Model 4 % to 6 % high a decade below the trim
=============================================

**Seen.** With Cin and Cf from the netlist, the model's pole lay above the
transistors' low cut-off by 1 % at the code a decade above 1.6 Hz, 2 % to
4 % at the trimmed code and 4.7 % to 6.0 % at the code a decade below, at
every corner (`signoff sim signoff/lenbandtrim.toml model --corner CORNER`,
preamp extracted).

**Cause.** Every bench drives IN through the electrode, 1 nF || 100 MOhm
(and 10 kOhm), in series with Cin. With Cin that adds a zero at
1/(2 pi 100 MOhm 1 nF) = 1.59 Hz and a pole at 1/(2 pi 100 MOhm
(1 nF + Cin)), 2 % lower. Below the pair the gain is 2 % (Cin/1 nF) under
the 1 kHz reference, which moves the -3 dB point of a first-order high-pass
down by twice that; above it nothing moves. The transistors' figure is that
-3 dB point, the model's was the bare pole.

**Fix.** models/lowcut.va takes the electrode (rel, cel) and puts its pole
and zero in front of the high-pass on IN to OUT, and the model bench and
the spread read the model's low cut-off as the trim reads the transistors':
the -3 dB point from an .ac of the compiled model against its gain at
1 kHz. V(FC) stays the channel's own pole. The errors fell to 0.3 % to
2.9 % at the three corners.
