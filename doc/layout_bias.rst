..
   ----------------------------------------------------------------------------
   layout_bias.rst    layout of the bias block
   ----------------------------------------------------------------------------

Layout of the bias block
========================

The cell ``bias`` of cells/bias.spice: the NMOS reference diode (xdiode),
the two 1 uA sinks (xsink_pre, xsink_amp2), all nfet_01v8 W/L 4/8, and the
2 pF MIM (xcdec) on the gate line. layout/bias.tcl draws it with the kit's
device generators and hand-drawn wires (``make layout``):

.. code-block:: sh

   make layout     # build/layout/bias.gds
   $PYTHON_EXE layout/plot.py --gds build/layout/bias.gds --cell bias \
       --out doc/plots/layout_bias.png --width 800

.. image:: plots/layout_bias.png
   :width: 100%

The cell is 74.3 x 20.4 um, 1515 um2.

1 Floor plan
------------

::

   VDD (metal 1, passes the block)
   +---- p-tap guard ring (VSS) ----------------+ +-----------+
   | VSS (metal 2)                              | |           |
   | row T   D   P   R   A   D                  | |  xcdec    |
   | ib_pre  (metal 3)  ------------------------+-+  20 x 20  |
   | IBIAS   (metal 3)  --------------- via3 -m4-+-> top      |
   | ib_amp2 (metal 3)  ------------------------+ |  plate    |
   | row B   D   A   R   P   D                  | |  (VSS     |
   | VSS (metal 2)                              | |  bottom)  |
   +--------------------------------------------+ +-----------+
   ports IBIAS, ib_pre, ib_amp2 at the left edge

* Each mirror device is two units of W/L 2/8 (the extraction merges the
  parallel units into W/L 4/8). The units stand in a 2 x 5 array at a
  pitch of 9.6 um: R the diode, P the preamp's sink, A amp2's sink, D a
  dummy with gate, source and drain on VSS.
* Row T has its sources at the left contacts, row B is mirrored (sources
  right), so that the drain stubs of the two rows never share a column
  (failure note "The bias block's two sinks shorted between the rows").
* Drains and the inner gate contacts reach the three metal 3 tracks between
  the rows through metal 2 stubs; the sources go outwards to the VSS lines
  (metal 2), which join the guard ring and, through a metal 3 tab 0.8 um
  outside capm, the MIM's bottom plate (failure note "Vias and a track too
  near the bias block's MIM").
* The block draws nothing from VDD; a metal 1 line labelled VDD carries the
  supply past it. It has no n-well, so no well diode goes to the level
  above.

2 Matching
----------

Every device has one unit in each row, in mirrored columns (P at columns 1
and 3, A at 3 and 1, R at 2 in both), so the three share the array's
centroid and a linear gradient in either direction reaches them alike. The
dummies at both ends of each row give every active unit the same
neighbours on both sides.

3 Checks
--------

``signoff run signoff/bias.toml`` on commits 4451b30 and 02ea99e (the same figures): **SIGNOFF PASS** (lock,
drc in KLayout's and Magic's decks with no violation, lvs, pex, the row
bias_out at tt, slow and fast, and the planted fault). Extracted wiring:
86.6 fF in all.

The row bias_out is the block's own (signoff/bias.toml): the sink current
farther from 1 uA, from benches/bias_block.sp on the extracted block, with
IBIAS 1 uA || 100 MOhm and each sink loaded by its amplifier's reference
diode, held within 0.95 uA to 1.05 uA because both amplifiers were sized
for 1 uA and copy it to their tails and loads.

=======  ============  =============  ============  ==================
Corner   ib_pre (uA)   ib_amp2 (uA)   bias_out      IBIAS node (V)
=======  ============  =============  ============  ==================
tt       1.0076        0.9941         1.0076        0.662
slow     1.0002        0.9875         0.9875        0.693
fast     1.0141        1.0006         1.0141        0.624
=======  ============  =============  ============  ==================

The sinks differ by their drain voltages (1.12 V under the preamp's lvt
diode, 0.69 V under amp2's, at tt) through the channel-length modulation
of L = 8 um. Source: the run's bench logs (build/signoff/bias/spec/).

Planted fault (tests/faults/bias_rows_unmirrored.patch): row B not
mirrored, so the two sinks' drains meet; caught by lvs ("the ports ib_pre
and ib_amp2 are shorted").
