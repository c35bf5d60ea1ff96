..
   ----------------------------------------------------------------------------
   layout_trim_dac.rst    layout of the trim DAC
   ----------------------------------------------------------------------------

=========================
Layout of the trim DAC
=========================

The drawn DAC is the cell ``trim_dac`` of cells/trim_dac.spice (typed out by
tools/gen_trim_dac.py). layout/trim_dac.tcl draws it in Magic by hand: the
unit strips, the bit slices, the Rref switch, the wells, taps and wires are
painted; the kit's generators give the twelve res_high_po_0p35 segments and
the MIM. ``make layout`` writes build/layout/trim_dac.gds. The plot is made
by the preamp's plot script with its options:

.. code-block:: sh

   make layout
   $PYTHON_EXE layout/plot.py --gds build/layout/trim_dac.gds \
       --out doc/plots/layout_trim_dac.png --cell trim_dac --width 700

.. image:: plots/layout_trim_dac.png
   :width: 60%

The cell is 112.6 x 232.1 um, 26 139 um2 (signoff's lvs figure
trim_dac.area_um2).

1 Floor plan
============

::

   y 231 +---- n-tap ring (VDD) ---------------+
         | dummy row (27 strips)               |     trunks      right column
         | unit row 2 (25 units, 2 dummies)    |  ref b0 .. b5
         |   channel: 7 metal-2 tracks --------|--> |  |  |       +-----------+
         | unit row 1       MIM (10 pF, vg)    |    |  |  |       | resistor  |
         |   channel ------ over the array ----|--> |  |  |       | bank      |
         | unit row 0                          |    |  |  |       | D R R R R |
         |   channel --------------------------|--> |  |  |       | L Dp      |
         | dummy row (27 strips)               |    |  |  |       | R R R R D |   Rref
   y 0   +-------------------------------------+    |  |  |       +-----------+  switch
                                                     '--'--'-->  GDRIVE inverter     VCOARSE ->
                                                               bit slices 5 .. 0     TRIM5 .. 0 ->
         x -5                                 77   79     86  88               101  VSS VDD 107.5

* Left, the unit array in one n-well (VDD) inside an n-tap ring: 5 rows of
  27 long PMOS strips. The outer ring of strips is dummies; the inner
  3 x 25 holds the 75 unit cells, 150 devices (section 2).
* The MIM of vg (cap_mim_m3_1, 50 x 100 um) lies over the array's centre.
  The array is wired in li, metal 1 and metal 2 only, so metal 3 and 4 are
  free for the MIM's plates.
* Right of the array, seven metal-3 trunks: ref, then cell_b0 to cell_b5.
  Each joins its net's metal-2 tracks in the three channels (via2) and leaves
  in metal 2 to its slice or, for ref, to Rref's foot.
* The right column: the seven slices at the bottom (bit 0 to 5, then the
  GDRIVE inverter), the resistor bank above them, the Rref switch beside the
  bank, and two metal-3 straps (VSS at x = 105, VDD at x = 106) that join
  the slices' rails. The digital inputs and VCOARSE leave on metal 2 at the
  right edge.

2 Unit array
============

2.1 The unit and its neighbours
-------------------------------

A unit cell is one vertical p+ strip of W = 1.5 um with two gates of
L = 20 um: xunit_*_a at the bottom (source on VDD), xunit_*_b at the top
(drain on the bit's cell node), and a 0.21 um uncontacted middle, like the
preamp's long NMOS unit. A poly bridge beside the strip joins both gates,
with a poly-contact strip and li along it. Columns are 3.0 um apart, with an
n-tap strip between every two: the middle diffusion lies 20 um from either
end, and latch-up wants a tap within 15 um. Every strip, dummies included,
thus sees the same neighbours.

Under every row an n-tap row takes the sources in metal 1. A metal-1 gate
line crosses each unit row at mid-height and joins the gates (ref); it rises
in metal 2, over the tap strip right of column 12, to the row's ref track.
Above each unit row a channel of seven metal-2 tracks, 0.8 um apart (ref,
b0, ..., b5 from the bottom), takes the drains, which rise in metal 1 from
the top contact to their net's track.

Dummies have a middle of 0.34 um, contacted and joined in li to the gate
strip, so that with every terminal on VDD both halves are shorted devices
that LVS drops (as in the preamp's OTA). The dummy rows tie gates to a
metal-1 VDD line and their drains to the ring or the next tap row; the
dummy columns tie gate, middle and drain to the ring in li. The left dummy
column has its bridge on the outer side.

2.2 Which unit sits where
-------------------------

The placement map of layout/trim_dac.tcl, row 0 at the bottom, column 0 at
the left (R a reference-diode unit, 0 to 5 a unit of that bit):

::

   row 2   5 1 5 4 5 3 5 R 5 4 5 2 5 4 5 R 5 3 5 4 5 R 5 4 5
   row 1   R 5 4 3 R 5 4 2 R 5 4 3 0 3 4 5 R 2 4 5 R 3 4 5 R
   row 0   5 4 5 R 5 4 5 3 5 R 5 4 5 2 5 4 5 R 5 3 5 4 5 1 5

Rows 0 and 1 are typed; row 2 is row 0 turned about the centre, and row 1
reads the same both ways. So the unit at (r, c) and the one at
(2 - r, 24 - c) always belong to the same group, and bit 0 is the centre
unit (row 1, column 12). Every group, the reference diode's 12 units too,
is a set of such pairs about the centre, so all seven centroids fall on the
array's centre. The script prints them to its log on every build (row 1.000,
column 12.000 for all seven groups, 12, 1, 2, 4, 8, 16 and 32 units).

A linear gradient of threshold or oxide across the array, in any direction,
then moves every group by its centroid's value, which is the same for all:
the step from code 31 to 32, bit 5 against bits 0 to 4, sees none, and
neither does the ratio of any bit to the reference diode. Bit 5 takes every
second place of rows 0 and 2 and a quarter of row 1; the other groups are
spread between, so that no group sits in one patch and a curved gradient
is averaged too.

3 Bit slices
============

Each slice holds one bit's two buffer inverters (W/L 0.42/0.15 and
0.84/0.15) and its steering pair (W/L 1/0.5), painted by hand on the
block's own supply: a VSS p-tap row, the NMOS diffusion, the PMOS
diffusions in an n-well, and a VDD n-tap row, 7 um a slice.

* The inverters share their rail contacts: bit_p | gate 2 | rail | gate 1 |
  bit_n along both diffusions, with one vertical gate for each inverter.
  TRIM enters gate 1 below the NMOS and leaves on metal 2 to the right edge.
* bit_n runs in li to gate 2 and to the steering gate on; bit_p in metal 1
  to the gate off.
* The steering pair shares its source, the cell node: vg | on | cell | off
  | dump. cell_bK arrives in metal 2 from its trunk; vg and dump go down to
  via stacks and up to two metal-4 lines that run over all slices to the
  load and dump heads of the resistor bank.
* The GDRIVE slice holds inverter 1 only; its output gdrive_n runs in metal
  1 and metal 2 to the gate of the Rref switch.

4 Resistor bank and Rref switch
===============================

Twelve res_high_po_0p35 segments of one width side by side at the
generator's pitch of 0.83 um, all centred on one line:

::

   D  R0 R1 R2 R3  L  Dp  R4 R5 R6 R7  D

R0 to R7 are Rref (8 x 106 um), L the load and Dp the dump (137 um each), D
dummies (106 um, both heads on VSS). The load and the dump sit at the
centre with four Rref segments either side, so Rref, the load and the dump
share one centroid and the ratio Rload/Rref does not follow a linear
gradient of the sheet resistance. Rref is a serpentine joined at the heads
in metal 1: ref at R0's foot, R3's foot to R4's in metal 2 under the load
and dump heads, rref_bot at R7's foot. The load's and dump's feet are
joined in metal 1 (VCOARSE). A p-tap ring (VSS) surrounds the bank.

The Rref switch (W/L 20/0.15, one finger) stands right of the bank with a
p-tap strip along its source.

5 Ports
=======

Every port is labelled on metal in the top cell:

=========  ========  ===================================================
Port       Layer     Where
=========  ========  ===================================================
TRIM5..0   metal 2   right edge, one line a slice
GDRIVE     metal 2   right edge, top slice
VCOARSE    metal 2   right edge, from the load and dump feet
vg         metal 4   on the line from the MIM's top plate to the vg line
ref        metal 3   on the ref trunk
VDD        metal 3   VDD strap (x = 106), joined to the array's ring
VSS        metal 3   VSS strap (x = 105), joined to the slices, the bank's
                     ring, the switch and the MIM's bottom plate
=========  ========  ===================================================

The schematic holds no well diode, so none moved to the level above. The
wire-load estimates (cw_*) of tools/gen_trim_dac.py are removed, since the
benches now simulate the extraction.

6 Checks
========

``signoff run -j 2 signoff/trim_dac.toml`` on commit d8bbf52 (layout,
configuration and fault unchanged since a6eb161, where the same run without
-j gave the same verdict and figures) ended:

::

   PASS  lock         2 of 2 items passed
   PASS  pex          1 of 1 items passed   (3911 fF of wiring, "c")
   PASS  lvs          1 of 1 items passed   (200 devices and 12 ports match)
   PASS  drc          1 of 1 items passed   (no violation, KLayout and Magic)
   PASS  spec         2 of 2 items passed
   PASS  faults       1 of 1 items passed
   figures: trim_dac.area_um2=26139
   SIGNOFF PASS trim_dac: 6 passed; not applicable: lef, rebuilt, goals

Density and antenna rules were not run (signoff's notes). The DNL row's
bench, benches/trim_dac_block.sp, instantiates trim_dac by name and gets
its extraction; it also holds bias, vcm and gate_ref, which are not drawn
and come from the deck's own includes of their schematics (signoff notes
213 kit devices that are in no layout). In the specification's mode none
of them carries the DAC's current. The first drawing failed DRC twice
before this run: see the failure notes "Gate contact too near the p+ unit
strip" and "Metal 3 under the minimum area on the via stacks".

7 Planted fault
===============

tests/faults/trim_dac_msb_units_on_bit4.patch types 4 for 5 in the first
place of the placement map (row 0, column 0). Row 2, being row 0 turned,
follows at its last place, so two units of the most significant group
drain into bit 4's track: 30 units on cell_b5 and 18 on cell_b4, and the
step from code 31 to 32 shrinks by four units. [[fault]] rebuilds the
layout with ``make -B layout`` and expects lvs to fail. In the run above
lvs caught it: "unmatched nets of the layout: ... (20 pfet_01v8
source/drain), ... (32 pfet_01v8 source/drain); unmatched nets of the
schematic: cell_b4 (18 pfet_01v8 source/drain), cell_b5 (34 pfet_01v8
source/drain)".

8 Figures from the extraction
=============================

The block run trim_dac_block on the extracted DAC (capacitance only), from
the sign-off run of section 6 (build/signoff/trim_dac/spec), no mismatch.
DNL is taken against the end-point step; the schematic's figures are in
"Trim DAC, VCOARSE and the trim window", section 2.

=========================  ========  ========  ========
Figure                     slow      tt        fast
=========================  ========  ========  ========
Step (mV)                  6.462     8.020     9.756
Span, code 0 to 63 (mV)    407.1     505.3     614.6
Largest DNL (LSB)          0.0104    0.0082    0.0070
Current out of VCOARSE     2.73 uA   3.68 uA   4.96 uA
Its change over the codes  0.013 nA  0.021 nA  0.036 nA
=========================  ========  ========  ========

The row trim_dac_dnl (at most 0.5 LSB) is met at all three corners; the
worst is 0.0104 LSB at slow. Without mismatch the extraction's figures
equal the schematic's within the last digit: the DAC is static, and the
3.9 pF of wiring (471 fF on vg beside the 10 pF MIM, 950 fF on ref) only
loads DC nodes.

With mismatch (20 fixed-seed samples at tt, `signoff sim -j 2
signoff/trim_dac.toml trim_dac_block --corner tt --samples 20`, extracted
DAC) the step lies between 7.965 mV and 8.067 mV (sigma 0.029 mV), the DNL
at the carry from code 31 to 32 has a sigma of 0.053 LSB, and the largest
DNL of any sample is 0.083 LSB. The kit's mismatch model draws every device
on its own and knows nothing of its place, so these figures show the units'
random mismatch only; what the common centroid removes, a gradient across
the array, is not in them.

9 Open
======

* The channel's configurations still simulate the DAC's schematic, now
  without its wire-load estimates, until trim_dac gets its layout key
  there.
* The array and the MIM over it are drawn for matching and are not yet
  checked for density (no density = true) or antennas.
