==============================
Drawn preamp core: failures met
==============================

1. Design
=========

layout/pcells.py writes the kit's PCells (one static cell for each size) to
build/pcells/preamp_pcells.gds, and layout/preamp.py places them with gdstk
into build/gds/preamp.gds. Every MOS sits in a tile with its gate strap, drain
and source bars and a tie ring (substrate for NMOS, well for PMOS). The PMOS
tiles form the top row and the NMOS tiles the bottom row, and one channel of
M3 tracks between the rows carries every net except IN. Terminals drop to the
tracks on M2, and the capacitors above the top row drop on M4.

The load mirror and load cascodes are drawn with 40 um fingers (two for MP1
and MP2, three for MPC1 and MPC2), because a single 120 um finger would reach
the feedback array. lvs merges the fingers and compares the total width. The
SETTLE resistor RFX (rhigh, 1 um by 68 um, straight) lies in the bottom row,
turned so that both heads face the channel, inside a substrate tie ring on vss.

The hold of the compensation plate ends the top row: its two pieces MHR
(0.5 um by 8 um, on comp) and MHS (0.5 um by 120 um), each one finger along
x, the replica MHQ in four 25 um fingers and the mirror MHP. The row there
lies under the drops of the MIMs on the right, whose outline already set
the block's width, so the area stays where it was. MHR is drawn with comp
at its left end, towards the rest of the comp track, and MHS with hold_mid
at its left end. lvs takes a MOS's source and drain in either order. An
earlier placement, at the left end of the bottom row, kept the comp track
shorter but made the block 1.32 times as large.

The input pair is three segments of 20 fingers (dummy unit at each end, units
in ABBA order), with well ties between the segments. The feedback units and
the 4 pF compensation capacitor sit inside a ring of dummy units, whose plates,
a TopMetal1 frame and M5 strips in every gap are on vss. IN leaves the array
on TopMetal2 over the frame, straight down to the pair, and a vss M5 strip
runs between the pair and the drops of PRE, PREA, comp and outa.

Besides the ports, the internal nets that the channel's benches probe carry
labels on their M3 tracks: vrf, vrfs, outa, tail, fold1, fold2, mirror, pbias,
ncas, pcas, comp and range_a.

The tail's gate filter (MRT, a 0.5 by 55 um PMOS, and CT, a 5 pF MIM) was
taken out of the core with its pbf track, and the tail's gate joined pbias
(operating-point note, sections 10 and 11).

doc/preamp_layout.png is generated from the GDS by layout/snapshot.py
(`make layout_png`).

2. Failures and fixes
=====================

The table lists each failure in the order it was met, with the check that
showed it.

.. list-table::
   :header-rows: 1

   * - Check
     - Failure
     - Cause
     - Fix
   * - lvs
     - 9 cap_cmim against 8, one unit on a net of its own
     - the PREA and PRE bars under the dummy row stopped at their drops, short
       of the fourth column's lines
     - the bars run over every column line
   * - drc
     - off-grid active, poly and contacts
     - tile origins computed from tile outlines were off the 5 nm grid
     - every reference origin is snapped
   * - drc
     - V1.b1 to V4.b1
     - via arrays of more than three rows and columns need 0.29 um spacing
     - the cut filler widens the spacing for such arrays
   * - drc
     - V4.c and V4.c1 at the MIM top-plate drops
     - the via box was 0.8 um wide on a 0.6 um M4 drop
     - the via box is the drop's width
   * - drc
     - M5.b where the shield met a dummy plate corner
     - the shield ended on the array's edge
     - the shield stops 2 um below the array
   * - drc
     - TM1.b beside the IN spine
     - a 2 um spine in the 4.94 um gap between top plates
     - narrower TopMetal1 (1.66 um, also clear of TM1.a rounding)
   * - drc
     - LU.a in the middle of the input pair
     - 50 um fingers with ties only around the pair leave P+ 27 um from a tie
     - the pair is three PCells with well-tie columns between them
   * - extraction
     - 2.04 fF from IN to PRE
     - the kit's cmim covers the plate with TopMetal1, and Magic couples its
       edge to the bottom plate's margin, near 1 fF a unit
     - the feedback units are drawn with a 2.5 um top pad and a neck to
       TopMetal1 straps in the column gaps: 0.73 fF
   * - faults
     - a shield left floating still passed lvs
     - a net with no device on it is not compared
     - the layout fault leaves out the array's drop vias instead
   * - lvs
     - rhigh 0 in the layout against 1, vrf and vrfs unmatched
     - the schematic moved MFX to vrfs and added RFX from vrfs to vrf
     - an RFX tile in the bottom row and a vrfs track, MFX redrawn at
       0.5/0.45 um

3. Figures
==========

From `signoff extract signoff/preamp.toml preamp` on the core without the
tail filter and with the plate hold, the layout adds 0.73 fF from IN to PRE
and none from IN to outa or VDD. IN also has 117 fF to the pair's tail (gate
heads over the well and the M1 bus), 36 fF to fold1, 32 fF to vss, 6.3 fF to
PREA and 6.2 fF to fold2, as before. Magic finds 1797 fF of wiring in all
(1920 fF with the filter and the hold, 1766 fF with the filter alone).

The hold changed no coupling of IN. The comp track, which runs on to MHR,
has 78 fF: 39 fF to vss and 23 fF to outa, which only adds to the 4 pF. The
hold line has 103 fF, 91 fF of it to vss, and 1.0 fF to vrf, whose drop
crosses MHS; hold_mid has 6.7 fF. The area figure is 1.343e5 um2 (1.531e5
with the filter and the hold, 1.523e5 before the hold). On this core drc
and lvs pass in `signoff run signoff/preamp.toml` (SIGNOFF PASS, which also
runs the planted fault: the array's drop vias left out fail lvs).

Magic extracts the body of RFX as a node of its own, with 13.3 fF to vss and
under 0.1 fF to vrf and vrfs, and sign-off ties that node to ground through
1e15 ohm. That capacitance is therefore left out of the simulations.

The table gives drawn_gain_ratio from `signoff run signoff/preamp.toml -j 2`,
in which every sample passed the bench's operating-point check.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples with a value
     - gain_ratio
   * - typical
     - 10 of 10
     - 9.717 to 9.740
   * - slow
     - 10 of 10
     - 9.749 to 9.769
   * - fast
     - 10 of 10
     - 9.686 to 9.717

Over the 30 samples, PRE sits up to 5.1 mV from IN (the servo's offset), the
reset gate line up to 10.2 mV from its replica (the buffer's) and IN within
0.6 mV of VREF.

With the plate hold drawn, `signoff sim signoff/preamp.toml preamp_ratio
--samples 3` gave 9.695 to 9.712 at typical, 9.733 to 9.745 at slow and
9.658 to 9.686 at fast. These are other samples than those of the table,
as the new extraction lists its devices in another order.

4. Still open
=============

The extracted netlist names its devices X0 to X147, one for each finger, so a
probe of a schematic device inside the preamp (the noise bench's xm1, xm2,
xmn1 and xmn2) finds nothing in it. Net names are kept, because sign-off
renames every matched net after the schematic, with or without a label.
