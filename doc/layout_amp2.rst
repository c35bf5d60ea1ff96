..
   ----------------------------------------------------------------------------
   layout_amp2.rst    layout of the second amplifier
   ----------------------------------------------------------------------------

==================================
Layout of the second amplifier
==================================

The drawn cell is ``amp2`` of cells/amp2.spice with its OTA
(cells/amp2_ota.spice): R1 and R2, Cs, Clfp, the BAND switches, the hold
switches, the BAND buffer and the two-stage Miller OTA with its nulling
resistor. layout/amp2.tcl draws it in Magic with the kit's device
generators and hand-painted wires, flat in one cell (the generated devices
are its only subcells), and writes build/layout/amp2.gds (``make layout``
runs it):

.. code-block:: sh

   mkdir -p build/layout && cd build/layout
   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
         ../../layout/amp2.tcl
   cd ../.. && $PYTHON_EXE layout/plot.py --gds build/layout/amp2.gds \
         --out doc/plots/layout_amp2.png --cell amp2

.. image:: plots/layout_amp2.png
   :width: 70%

The cell is 233.5 x 336.0 um, 78 444 um2 (signoff's amp2.area_um2 in the
run of section 4).

1 Floor plan
============

::

      VDD (metal 4, over the array) -------------------+
   +--[ R1 / R2 : 122 bars, p-tap ring ]--+            |  +--[ Clfp ]------+
   |  D A B B A B B ... A B B D           |  [PMOS   ] |  | dummy row 6    |
   |  (0.35 x 251.05 um bars,             |  [switches]   | active rows    |
   |   pitch 0.83 um)                     |  [NMOS   ]----| 1 to 5         |
   |                                      |  tracks m3    | (3 columns)    |
   |                                      |    |  clfp_top bus (m4) ------ |
   |                                      |    |          | dummy row 0    |
   +--in--fb-------------------sum--sum---+    |          +----------------+
          |                     |    sum bus (m4) --+
          fb (m2) ----+         +---------- [D][Cs][D]  (bottom plates: fb)
                 vcm (m2) -----------------------------------------+
   [ NMOS row  ][PMOS bias row | pair ] Rz  [ Cc_a ][ Cc_b ]
   VSS, out (m3 at y 3)

* R1 and R2 fill the left column (x -2 to 102, y 71 to 329) in a substrate
  tap ring on VSS, with in, fb and sum leaving the array's bottom edge on
  metal 2.
* The switch column (x 111 to 123, y 241 to 290) sits between the resistor
  array and Clfp, beside both of Clfp's plates: the bottom plate (metal 3)
  is reached at y 255, the top plates through a metal-4 bus between rows 3
  and 4. NMOS rows (the BAND buffer, the hold switches and the series
  gates) sit in a p-tap ring, PMOS rows in an n-well with an n-tap ring.
  Eight metal-3 tracks run up the column: sum, fb and vcm on the left,
  band_p, band_n, BAND, clfp_top and clfp_bot on the right.
* Clfp (x 134 to 231, y 106 to 325) is 7 rows of 3 MIM units.
* Cs and its two dummies (y 41 to 59) sit under the array's sum and fb
  exits; Cs's top plate joins the sum bus (metal 4, y 65.3), which runs
  from the OTA's inverting input to the sum exits and to the switch column.
* The OTA fills the bottom (y 2 to 31): NMOS row, PMOS bias row and input
  pair, the nulling resistor and the two Miller units.
* VSS: the OTA's p-tap ring, the resistor ring and the switch column's
  p-tap ring are joined in metal 1. VDD: the OTA's n-tap ring rises on
  metal 4 over the resistor array and runs over its top to the switch
  column's n-tap ring.
* Ports, labelled on metal in the top cell and numbered in the order of the
  .subckt line: in (metal 2, the R1 exit), out (metal 3, the OTA's output
  line at y 3), fb (metal 2, the R2 exit line), BAND (metal 3, its track
  under the switch column), vcm (metal 2, the line from the switch column
  to the pair), ib (metal 3, from the bias row's gate bar), VDD and VSS
  (metal 1, on the OTA's n-tap and p-tap rings). The inner nets sum (on the
  sum bus) and band_p (on its track) are labelled for the benches' probes.
  out and fb are separate ports, joined at the level above.

2 Matching
==========

R1 and R2
---------

One generated array of 122 res_high_po_0p35 bars, all 0.35 um wide and
251.05 um long, at a pitch of 0.83 um. Bars 0 and 121 are dummies with both
ends on the tap ring. Between them the bars run A B B A B B ..., A for R1
and B for R2, so both resistors are spread over the whole array with the
same bar and the same neighbours:

* R1 is the 40 A bars (k = 1 + 3j) in series from in (bottom of bar 1) to
  sum (bottom of bar 118); each of the schematic's ten 1004 um segments is
  four bars.
* R2 is the 80 B bars in series from sum (bottom of bar 120) to fb (bottom
  of bar 2); each of the schematic's ten 2009 um segments is eight bars.
* 40 x 251.05 = 10 042 um against 10 040 um, 80 x 251.05 = 20 084 um
  against 20 090 um: both within 0.03 %, one bar length for both.
* Jumpers between bar ends: at the top, the B pairs in metal 1 and the A
  skips (over two B bars) in metal 2; at the bottom, the A skips in metal 2
  and the B skips (over one A bar) in metal 3, at two heights in the end
  pads, so no jumper crosses another on its own layer.

LVS merges the series bars and compares the total length of each resistor
(section 4 shows that a change of 10 % fails it).

Input pair
----------

xpair_a and xpair_b (W/L 10/1, lvt) are one generated device of four
fingers W/L 5/1 in the order A B B A, with the tail on the two shared
source diffusions, mir on both outer drains and out1 on the middle one:
both sides have the same centroid. A dummy finger with gate, source and
drain on VDD sits at each end. The B gates (inp) are joined by a bar over
their top pads, the A gates (inn) by a metal-2 line under the row.

OTA mirrors and bias
--------------------

* NMOS row, ten fingers W/L 4/4: mirror_b, drive_0 to drive_7, mirror_a,
  so the two mirror halves sit at the two ends, symmetric about the row's
  centre, and the second-stage units between them share drains pairwise.
  A dummy finger on VSS at each end.
* PMOS row, twelve fingers W/L 4/2: bias_diode, tail_0 and tail_1,
  load_0 to load_7, and a dummy finger, all gates on one bar (ib); a dummy
  finger on VDD at the left end. The diode, tail and loads are the same
  unit in one row, as the unit mirrors of the schematic need.

Cs and Clfp
-----------

* Cs (17.85 x 17.85 um) sits between two dummy units of its own size in
  one row; all three bottom plates are one metal-3 strip on fb.
* Clfp is 7 rows of 3 units of 29.7 x 29.7 um at a pitch of 33.0 x 31.5 um:
  rows 1 to 5 are the 15 active units, rows 0 and 6 dummies at both ends
  of every column. All bottom plates are one metal-3 plate on clfp_bot.
* Every dummy's top plate is strapped to its own bottom-plate tab, so it is
  a shorted device on its bottom plate's net and LVS drops it.
* Both arrays are drawn from their unit's size (cs_w and clfp_w in
  layout/amp2.tcl), with the offsets of the kit's generator as a function
  of it, so that a change of size is one line in the script and one in
  cells/amp2.spice.

3 Checks while drawing
======================

=========================================================  =============================
command                                                    result
=========================================================  =============================
``signoff extract signoff/amp2.toml amp2`` (first build)   mismatch: band_p split (see
                                                           doc/failures/
                                                           amp2_layout_first_cut.rst)
``signoff run signoff/amp2.toml --only drc`` (first build  FAIL in both decks: metal-1
after the LVS fix)                                         spacing and area, metal-2
                                                           spacing, metal-3 width and
                                                           area (same note)
both again after the fixes                                 match; drc PASS, zero errors
=========================================================  =============================

The first complete cut had Clfp as 3 rows of 7 units with a dummy column
at each end, over the full width of the cell (370.4 x 336.0 um, 124 443
um2, SIGNOFF PASS at the same phase margins to 0.1 deg). Clfp was then
turned into 7 rows of 3 beside the switch column, which gave 79 150 um2;
the smaller Cs and Clfp units of section 4 give the present 78 444 um2.

4 Sign-off
==========

``signoff run signoff/amp2.toml -j 2`` on commit decb7b8 (the layout script
and cells/amp2.spice as on commit 028b40c, Cs 17.85 um and Clfp units
29.7 um square), capacitance only:

=========  ==================================================================
check      result
=========  ==================================================================
drc        PASS: zero errors in the KLayout deck and in Magic's full rules
           (density and antenna rules are not run)
lvs        PASS: netgen, 74 devices and 8 ports match after merging
           (shorted dummies dropped)
pex        PASS: capacitance only, amp2.wiring_fF = 2253
spec       PASS: amp2_loop.phase_margin_deg, worse of both settings, at
           least 55 deg (table below)
faults     PASS: the planted fault amp2_clfp_column_open fails lvs
lock       PASS
=========  ==================================================================

The run ended SIGNOFF PASS (6 passed; lef, rebuilt and goals not
applicable), amp2.area_um2 = 78444.

Phase margin of the extraction (benches/amp2_loop.sp, amp2 drawn and
extracted, bias and vcm from their schematics, 2.5 pF on OUT), from that
run, and of the schematic (``signoff sim signoff/amp2.toml amp2_loop
--corner C --schematic``, same commit):

=======  ================  ================  ===============  ==============
corner   spike, extracted  field, extracted  row (worse)      row, schematic
=======  ================  ================  ===============  ==============
tt       94.7 deg          83.8 deg          83.77 deg        84.84 deg
slow     96.7 deg          86.2 deg          86.15 deg        87.37 deg
fast     92.3 deg          80.3 deg          80.34 deg        81.46 deg
=======  ================  ================  ===============  ==============

Cs and Clfp are sized on the extraction (the failure note "amp2's high
cut-offs low on the extraction"): Magic counts the metal 4 over metal 3
inside each MIM unit on top of the kit's model, so the first cut's
extraction (Cs 18.35 um, Clfp units 30.4 um, commit a37d75e) gave 13.09 kHz
and 266.0 Hz at tt against the schematic's 14.02 kHz and 279.2 Hz. The
present units give the extraction those cut-offs back. The closed-loop
response of the extraction (benches/amp2_response.sp, ``signoff sim
signoff/amp2.toml amp2_response --corner C``) against the schematic of the
same units (``--schematic``), both on the cells and layout of commit
028b40c:

==============================  ==========================  ==========================
figure                          extracted slow / tt / fast  schematic slow / tt / fast
==============================  ==========================  ==========================
gain at 1 kHz (dB)              5.99 / 6.00 / 6.00          5.99 / 6.00 / 6.01
high cut-off, spike (kHz)       11.84 / 13.98 / 16.83       12.62 / 15.00 / 18.19
high cut-off, field (Hz)        230.0 / 278.6 / 345.9       240.3 / 292.4 / 365.3
peaking, spike (dB)             0 / 0 / 0                   0 / 0 / 0
supply current (uA)             10.94 / 11.07 / 11.21       10.94 / 11.07 / 11.21
output noise, 1 Hz-10 kHz (uV)  131.4 / 133.8 / 137.1       133.0 / 135.5 / 138.9
==============================  ==========================  ==========================

Wiring capacitance of the extraction (Magic, parasitics "c"), same layout:

=====================  =========  ==================================================
nets                   C          note
=====================  =========  ==================================================
clfp_top - clfp_bot    1242 fF    4.6 % of Clfp's 26.8 pF: mostly metal 4 over
                                  metal 3 inside each unit, which the MIM model
                                  already holds (as in the preamp's arrays)
fb - sum               47.7 fF    7.3 % of Cs's 0.651 pF: the same overlap in the
                                  Cs unit, and the sum bus over the fb plate
out - comp             131.8 fF   4.5 % of the Miller capacitor, the same overlap
clfp_bot - VSS         312 fF     Clfp's bottom plate with its dummies
fb - VSS               40.4 fF
out - VSS              35.7 fF
sum - VSS              22.7 fF
R bars' inner nodes    128 fF     in all, on top of the kit's end capacitors
=====================  =========  ==================================================

With both channel configurations now simulating this extraction (amp2's
layout key), the channel's high cut-offs (channel_ac, preamp and amp2
extracted, run from a scratch configuration of that bench and the two rows
highcut_spike and highcut_lfp, ``signoff run ... -j 2``) are 11.77 / 13.92
/ 16.76 kHz and 230.8 / 279.1 / 347.8 Hz at slow / tt / fast. At the
crossings of the ranges both passives crossings lie 3.8 % or more inside
each limit (Crossings of the specification ranges, section 4).

5 Planted layout fault
======================

tests/faults/amp2_clfp_column_open.patch is a deliberate test bug for the
fault check of signoff/amp2.toml: the metal-4 bus that joins Clfp's
columns of top plates stops at column 1 instead of column 2, so the five
active units of column 2 float on a top plate of their own and Clfp is
10 units. The fault check applies it to a copy, rebuilds the layout there
(``make -B layout``) and requires lvs to fail, which it does ("cap_mim_m3_1:
4 in the layout, 3 in the schematic", an unmatched top-plate net).

A second slip was tried by hand and not kept: eight R2 bars shorted by a
metal-1 strap (one schematic segment of R2). LVS failed on it too
("xr2_seg0 is res_high_po W=0.35 L=20090 in the schematic and W=0.35
L=18076 in the layout").

The channel's planted circuit fault, tests/faults/clfp_single_plate.patch
(Clfp switched on its summing-node plate only, caught by the row
highcut_spike), now plants the same fault in cells/amp2.spice and in
layout/amp2.tcl, since the channel simulates amp2's extraction: the
output-side series gates and the bottom-plate hold switches are taken out
and Clfp's bottom-plate track is joined to the fb track. The faulted layout
matches the faulted schematic (``signoff extract signoff/amp2.toml amp2``
in a patched copy). Run from a scratch configuration with channel_ac, the
rows highcut_spike and highcut_lfp and this fault (``signoff run ... -j
2``), the fault is caught when the layout is rebuilt after the patch
(``build = "make -B layout"``): highcut_spike reads 35.8 kHz to 60.3 kHz at
the three corners. Without that build step the patched schematic is not
simulated and the fault is not caught ("no item of spec:highcut_spike went
from pass to fail"), so the fault entries of both channel configurations
need that build key.

6 Open points
=============

* Magic counts metal 4 over metal 3 inside each MIM unit, about 4.5 % to
  7 % on Cs, Clfp and the Miller capacitor. Cs and Clfp are now sized so
  that this extraction, which the sign-off simulates, is centred. If that
  overlap is shielded by the MIM's top plate in silicon, as the kit's model
  assumes, the silicon follows the schematic, whose high cut-offs now read
  7 % and 5 % higher: at the crossing ss_passives_low the schematic gives
  20.51 kHz and 405.1 Hz, over the 20 kHz and 400 Hz limits, and at
  ff_passives_high 11.17 kHz and 216.9 Hz (``signoff sim
  build/crossings/crossings.toml amp2_response --corner C --schematic``,
  on cells/amp2.spice of commit 028b40c). Which of the two the silicon follows decides whether
  the units go back towards their former sizes, or R2 takes the
  architecture's T-network (section 3.3) for more room on both sides.
* About 100 x 100 um under Clfp (x 134 to 231, y 0 to 105) is empty.
