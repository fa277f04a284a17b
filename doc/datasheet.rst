=======================
oddrail hv cell library
=======================

The library is drawn on rows of sg13_hv_nmos and sg13_hv_pmos devices for a
3.3 V supply in IHP SG13G2. Every cell sits on one row template, so any two
cells abut in either orientation and rows that share a rail can be flipped.
Every figure below was produced by the run named beside it.

1. Row template
===============

``od::template hv12`` derives the row from the kit's technology LEF
(``sg13g2_tech.lef``) and from the rule values that ``od::rules load`` reads
from the Magic DRC section and the KLayout rule table. No dimension is typed in
the code. The NMOS devices lie in the lower band and the PMOS devices in the
upper band.

The following table gives the values of the template and their sources. The
values are read back by ``tests/template.test``.

=========================  ============  ==========================================
Item                       Value (um)    Source
=========================  ============  ==========================================
Site ``oddrail_hv``        0.48          Metal2 PITCH of the LEF, symmetry Y
Row height                 5.04          12 times the Metal1 PITCH (0.42)
Supply rails               0.32 wide     centred on the cell edges, Metal1; each
                                         ends M1.b short of the contacts of the
                                         outer devices, M1.a as the floor
NWell and pSD edge         2.10          Metal1 track line 5
NMOS diffusion band        0.27 to 1.48  Gat.b / 2 + Gat.c above the edge, NW.d1
                                         below the well edge
PMOS diffusion band        2.72 to 4.77  NW.c1 above the well edge, Gat.b / 2 +
                                         Gat.c below the top edge
NWell top                  5.39          NW.c1 above the PMOS band, so the well
                                         reaches into the flipped row above
Cell side margins          0.105, 0.09   Act.b / 2 for diffusion, Gat.b / 2 and
                                         M1.b / 2 for poly and Metal1
Thick oxide                cell box      MASKHINTS_THKOX over the whole cell
pSD                        2.10 to 5.04  MASKHINTS_PSD over the upper band, cut
                                         by pSD.d around every ntap1
Tap pitch                  37.44         LU.a and LU.b (20) less one tap width
                                         (2.40), in whole sites
=========================  ============  ==========================================

The mask hints are kept only in the Magic session that sets them, so
``od::views`` sets them again from the template before it writes the GDS. The
lower band carries no pSD hint, because the kit's GDS output adds the hint after
its last subtraction and an NMOS under pSD is read back as no device. The
ThickGateOx boxes of neighbouring cells merge into one marker along the row.

Signal pins are Metal1 strips that cover a Metal2 track (x on multiples of
0.48 um inside the cell) with room for a Via1 and its enclosures. Cells carry
no taps. The placer inserts ``hv_tap`` at a pitch of at most 37.44 um
(``od::tap_pitch``).

2. Cells
========

The following table lists the cells drawn so far. Area, size and wiring
capacitance are the figures of ``signoff run signoff/oddrail.toml`` (signoff
1.6c) on the views committed with this datasheet, run by ``.ci/run``. The same
run passed drc, lvs, pex, lef, abutment, original, logic, lock and rebuilt for
both cells.

============  ============  ==========  ============  ===========================
Cell          Size (um)     Area (um2)  Wiring (fF)   Devices
============  ============  ==========  ============  ===========================
hv_inv_x1     1.92 x 5.04   9.677       1.473         MN W 1.0 L 0.45, MP W 2.0
                                                      L 0.40
hv_tap        2.40 x 5.04   12.096      0.222         ntap1 and ptap1, 1.0 x 1.0
============  ============  ==========  ============  ===========================

The kit's sg13g2_inv_1, a 1.2 V cell on a 3.78 um row, is 1.44 x 3.78 um
(5.443 um2) in the kit's LEF, so hv_inv_x1 takes 1.78 times its area. Delay,
slew and energy of the cells are not characterised yet, so no comparison with
the kit's timing is given.

2.1 hv_inv_x1
-------------

The following table gives the pins of the inverter.

=====  =========  ======  =====================================================
Pin    Direction  Layer   Position (um)
=====  =========  ======  =====================================================
A      input      Metal1  x 0.855 to 1.065, y 1.535 to 2.245 (track x 0.96)
Y      output     Metal1  x 0.375 to 0.675, y 0.34 to 4.70 (track x 0.48)
VDD    inout      Metal1  top rail
VSS    inout      Metal1  bottom rail
=====  =========  ======  =====================================================

The input strip lies exactly one M1.b from the output strip, so a wider M1.b in
both rule files moves it and the inner rail edges by the difference, as
``tests/rulemove.test`` checks.

2.2 hv_tap
----------

hv_tap ties the NWell to VDD through an ntap1 in the upper band and the
substrate to VSS through a ptap1 in the lower band. Each tie is 1.0 um square,
because the kit's DRC deck takes a narrower ntap1 for a buried-layer shape
(NBL.a). The cell is five sites wide so that the NWell encloses the ntap1 by
NW.e1 (0.62 um) inside the cell itself. The pSD hint is cut across the whole
cell from pSD.d below the ntap1 to the top edge.

3. Cells to come
================

The SABL gates, dr_dff_x1, rpfl_xnor2_x1, trng_meta_x1, the static peers and
the demonstrator block are not drawn yet. The second review of the plan set
the following requirements on them, which stand in ``signoff/pending`` until
they are met.

* Y and Y_N of every routed pair are routed as a matched pair, and the
  extracted mismatch of every routed pair and the correlation of the register
  lane carry limits.
* SABL gates get an arc for the earliest fall of an output after the fall of
  CLK, and the hold time of dr_dff_x1 is checked against it with the routed
  clock skew at both corners. The routed simulation compares q with the sum.
* trng_meta_x1 nulls the offset of its pair by trim or feedback, and its bit
  balance is run over mismatch samples as well as noise, with a stated limit.
* The latch that holds R draws the same charge on a hold as on a toggle, and
  a charge-spread figure over the four transitions of R, with its block load,
  is measured.
* The equalised level of the pair stays below the threshold of the gates that
  set and reset the latch at every corner, or a metastability filter sits
  between them, and R and R_N are checked for glitches at small offsets.
