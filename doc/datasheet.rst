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
values are read back by ``tests/template.test`` and ``tests/taps.test``.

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
                                         by pSD.d around every well tie
Tap distance               17.28         LU.a, LU.b, the row height and the tap
                                         and tie widths (Section 5)
=========================  ============  ==========================================

The mask hints are kept only in the Magic session that sets them, so
``od::views`` sets them again from the template before it writes the GDS. The
lower band carries no pSD hint, because the kit's GDS output adds the hint after
its last subtraction and an NMOS under pSD is read back as no device. The
ThickGateOx boxes of neighbouring cells merge into one marker along the row.

Signal pins are centred on a Metal2 track (x on multiples of 0.48 um inside
the cell). The pins of the static cells are Metal1 strips with room for at
least two Via1 landings and their enclosures, and those of the SABL gates are
Metal2 strips reached from Metal3 (Section 3.4). Cells carry no taps.

2. Operating corners
====================

The cells are specified at the two corners of the following table, which the
sign-off configuration takes from its locked limits. So far only the logic
check of ``signoff run`` simulates the cells, at both corners.

======  ==============  ======  ===========
Corner  Models          VDD     Temperature
======  ==============  ======  ===========
typ     ``mos_tt``      3.3 V   25 C
slow    ``mos_ss``      3.0 V   125 C
======  ==============  ======  ===========

3. Cells
========

The following table lists the cells drawn so far. Area and wiring capacitance
are the figures of ``signoff run signoff/oddrail.toml`` (signoff 1.6c) on the
views and GDS of commit e68a42c of 2026-12-20, which passed drc, lvs, pex, lef,
abutment, original, logic, lock, rebuilt, routed and faults for all five
cells.

============  ============  ==========  ============  ===========================
Cell          Size (um)     Area (um2)  Wiring (fF)   Devices
============  ============  ==========  ============  ===========================
hv_inv_x1     1.92 x 5.04   9.677       1.528         MN W 1.0 L 0.45, MP W 2.0
                                                      L 0.40
hv_tap        1.92 x 5.04   9.677       0.189         ptap1 and n+ well tie,
                                                      0.68 x 0.68 each
hv_fill1      0.48 x 5.04   2.419       0.133         none
hv_nand2_x1   6.24 x 5.04   31.45       4.537         4, Section 3.6
hv_xor2_x1    12.96 x 5.04  65.32       15.06         12, Section 3.6
sabl_and2_x1  24.48 x 5.04  123.38      36.39         19, Section 3.4
sabl_xor2_x1  24.48 x 5.04  123.38      37.69         23, Section 3.4
============  ============  ==========  ============  ===========================

The rows of hv_nand2_x1 and hv_xor2_x1 come from the drc, lvs, pex, lef,
abutment and original checks of ``signoff run signoff/oddrail.toml`` on
2026-12-20, on the working tree after commit 5a2f723 in which they were
added.

The kit's sg13g2_inv_1, a 1.2 V cell on a 3.78 um row, is 1.44 x 3.78 um
(5.443 um2) in the kit's LEF, so hv_inv_x1 takes 1.78 times its area. The
kit's sg13g2_fill_1 is 0.48 x 3.78 um (1.814 um2). The kit's cells tie their
wells inside every cell, so it has no tap cell to compare. Section 3.5 sets
the timing and energy of the logic cells beside the kit's.

3.1 hv_inv_x1
-------------

The following table gives the pins of the inverter.

=====  =========  ======  =====================================================
Pin    Direction  Layer   Position (um)
=====  =========  ======  =====================================================
A      input      Metal1  x 0.855 to 1.065, y 1.535 to 2.245 (track x 0.96)
Y      output     Metal1  x 0.285 to 0.675, y 0.34 to 4.70 (track x 0.48)
VDD    inout      Metal1  top rail
VSS    inout      Metal1  bottom rail
=====  =========  ======  =====================================================

Both signal pins are centred on their tracks. The NMOS drain lies one M1.b to
the left of the input strip, and the output strip is widened about track 1
until it covers the drain contacts. A wider M1.b in both rule files therefore
moves the devices to the left and narrows the output strip on both sides,
while the pins stay on their tracks. The drain fits between the tracks up to
an M1.b of 0.245 um, and at 0.25 um ``od`` stops with the rule in its message,
as ``tests/rulemove.test`` checks.

3.2 hv_tap
----------

hv_tap ties the substrate to VSS through a ptap1 in the lower band and the
NWell to VDD through plain n+ diffusion in the upper band. The well tie is not
drawn as an ntap1, because Magic's GDS output writes nBuLay under any NWell
that holds an ntap1, and in a block that buried layer meets the nBuLay that
the kit's deck derives under the wide well of two flipped rows (NBL.a and
NBL.b). ``tests/layout.test`` reads the GDS of every cell back and finds no
nBuLay. The cell takes the fewest sites whose NWell encloses a contacted tie
by NW.e1 (0.62 um) on both sides inside the cell itself, four sites with a
tie 0.68 um wide. The well tie ends one pSD.a and one pSD.d below the top
edge, and the pSD hint is cut across the whole cell from pSD.d below the tie
to pSD.d above it. A band of pSD therefore runs along the top edge, where the
pSD that Magic grows past the top of a PMOS cell in the flipped row above
merges with it (design review, case 4.3).

3.3 hv_fill1
------------

hv_fill1 is one site wide and holds the rails, the NWell and the mask hints
and no device. Its LEF class is CORE SPACER, and hv_tap's is CORE WELLTAP.

3.4 SABL gates
--------------

sabl_and2_x1 and sabl_xor2_x1 are sense-amplifier based logic gates that
``od::synth sabl`` draws from their function alone (Tiri and Verbauwhede, A
logic level design methodology for a secure DPA resistant ASIC or FPGA
implementation, Section 3). While CLK is low, two PMOS precharge both sense
nodes SEN and SEN_N to VDD and the output inverters hold Y and Y_N low. When
CLK rises, the footer pulls the root of the differential pull-down network
(DPDN) to VSS, the DPDN connects the root to exactly one of its two top nodes,
and the cross-coupled sense amplifier pulls the sense node above that top node
to VSS, so one output rises. Y is high when the function is 1. The inputs are
precharged pairs (low while CLK is low, one of each pair rising once in
evaluation), which the sign-off configuration states as ``legal`` and
``precharge = "!CLK"``. An output rises only while CLK is high and every pair
has one rail high, so the Verilog model and the Liberty function of each
output are the sum of the DPDN paths to its top node, over both rails. The
following table gives the functions of both gates.

============  ===========================  ===================================
Cell          Y                            Y_N
============  ===========================  ===================================
sabl_and2_x1  CLK & A & B                  CLK & (A & B_N | A_N & B |
                                           A_N & B_N)
sabl_xor2_x1  CLK & (A & B_N | A_N & B)    CLK & (A & B | A_N & B_N)
============  ===========================  ===================================

``bench/logic/model_late.py``, a command bench of ``signoff/oddrail.toml``,
runs the model of each gate in Icarus Verilog and its extracted netlist in
ngspice on the sequence of the energy bench (Section 6), 8 ns cycles with
10 fF on each output, the pairs set 1 ns before CLK rises in even cycles and
1.5 ns after it in odd ones and released 0.2 ns after CLK falls. It compares
both outputs 0.5 ns before CLK rises, 1 ns after it and 0.5 ns before it
falls, and the rows ``sabl_and2_x1_model_late_pairs`` and
``sabl_xor2_x1_model_late_pairs`` allow no disagreement at either corner.

The DPDN is a quasi-reduced ordered decision diagram of the function. Every
diagram node is a circuit node and every edge one sg13_hv_nmos gated by X or
X_N, so every path from the root to a top node holds one device a level and
every node is connected to a top node in every evaluation. The always-on
bridge NMOS between the top nodes then discharges every internal node once
in each evaluation. With ``-precharge dual`` every internal node and the root
take a PMOS on CLK that sets them to VDD in each precharge, which removes the
charge that the previous inputs leave on them. sabl_xor2_x1 is drawn with it
and sabl_and2_x1 without. The input order is the one with the fewest devices
(A before B for both gates), and ``tests/odd.test`` checks the diagrams, the
device counts and the switch-level evaluation against hand values.

The following table gives the devices. Widths are ratios of the DPDN width
``-wn`` (1.0 um for both gates), lengths are the kit minima of the hv devices
(Gat.a3 0.45 um for NMOS, Gat.a4 0.40 um for PMOS).

========================  ======  ======  ===========  =============  =============
Group                     Type    Ratio   W (um)       sabl_and2_x1   sabl_xor2_x1
========================  ======  ======  ===========  =============  =============
DPDN                      NMOS    1.0     1.0          6              6
Sense pair                NMOS    1.0     1.0          2              2
Sense pair                PMOS    1.0     1.0          2              2
Precharge of SEN, SEN_N   PMOS    1.0     1.0          2              2
Bridge                    NMOS    0.5     0.5          1              1
Footer, one a side        NMOS    1.0     1.0          2              2
Output inverters          NMOS    1.0     1.0          2              2
Output inverters          PMOS    2.0     2.0          2              2
Internal precharge        PMOS    0.5     0.5          0              4
Total                                                  19             23
========================  ======  ======  ===========  =============  =============

The layout places the NMOS devices in the lower band and the PMOS devices in
the upper band, the true half to the left of the centre line and the false
half, drawn with flipped devices, to the right. From the centre line out each
half holds the sense pair, the output inverter, the DPDN devices from the top
level down to the root edges, ordered so that neighbours share a node where
they can, and the footer. The bridge sits on the centre line with its gate
taken up in poly to a contact under the VDD rail. A grid router with negotiated
congestion connects the nets on Metal1, Metal2 and Metal3, with Y, Y_N, SEN
and SEN_N routed first as mirror images, and then adds dummy wire to the
lighter net of each of these two pairs until Magic's extraction of the cell
gives capacitances within 1 percent. The DPDN of the XOR has nets that cross
the centre line, so the two halves are mirror images only in part (design
review, case 4.5). Metal3 stays off the pin zone from one row below the pins
up.

The following table gives the pins. Every pin is a Metal2 strip 0.20 um wide
from y 3.48 to 4.27 um, centred on a Metal2 track, and each pair takes two
adjacent tracks at the same height. Both gates are 51 sites wide, with the
same pin positions.

=====  =========  =============  =====  =========  =============
Pin    Direction  Track x (um)   Pin    Direction  Track x (um)
=====  =========  =============  =====  =========  =============
A      input      11.04          A_N    input      11.52
Y      output     12.00          Y_N    output     12.48
B      input      12.96          B_N    input      13.44
CLK    input      13.92          VDD    inout      top rail
VSS    inout      bottom rail
=====  =========  =============  =====  =========  =============

``views/lef/fat/`` holds the fat LEF of each gate, in which every pair is one
pin named after its true pin, whose Metal2 rectangle covers both pins of the
pair, and the other layers of the pair's ports are obstructions.

The following table gives the figures of both gates. Sizes, areas and
wiring capacitance come from ``signoff run signoff/oddrail.toml`` (signoff
1.6c) on the views and GDS of commit e68a42c, drawn by ``make views`` on
2026-12-20, and the capacitances of the pairs from its balance benches, which
sum every extracted capacitor on a net (``bench/balance/balance.py``). The
mismatch is \|C(P) - C(Q)\| / C(P) with P the true net, limited to 5 percent.
The synthesis times are those that ``make cells`` printed in the same
drawing, one Magic process on this machine.

=============================  ================  ================
Item                           sabl_and2_x1      sabl_xor2_x1
=============================  ================  ================
Size (um)                      24.48 x 5.04      24.48 x 5.04
Area (um2)                     123.38            123.38
Devices                        19                23
Wiring capacitance (fF)        36.39             37.69
C(Y), C(Y_N) (fF)              3.217, 3.205      2.713, 2.701
Output pair mismatch           0.359 %           0.436 %
C(SEN), C(SEN_N) (fF)          6.106, 6.157      5.488, 5.522
Sense pair mismatch            0.843 %           0.624 %
Synthesis time                 69.1 s            75.8 s
Kit cell, size (um)            sg13g2_and2_1,    sg13g2_xor2_1,
                               2.40 x 3.78       3.84 x 3.78
Area against the kit cell      13.6 times        8.5 times
=============================  ================  ================

The kit's cells are 1.2 V single-rail cells on a 3.78 um row, so the ratio
holds the cost of the hv devices, of both rails and of the precharge. Their
delay and energy are compared in Section 3.5.

The balance figure was checked once against a hand calculation.
``bench/balance/wire_check.tcl`` draws one Metal1 wire of 10 x 0.5 um and one
of 5 x 1 um alone over field, extracts them with Magic as ``signoff extract``
does, and compares the capacitance to substrate with area times the tech
file's ``defaultareacap`` for Metal1 (35.015 aF/um2) plus perimeter times its
``defaultperimeter`` (39.585 aF/um). Both wires gave the hand figure to the
fourth digit (1.00636 fF and 0.65009 fF), and the check stops outside a ratio
of 0.9 to 1.1. ``make test`` runs it.

The fault ``xor_rail_jog`` of ``tests/faults/`` adds one Metal1 detour to Y
of sabl_xor2_x1 after the dummy wiring. In the faults check of the same run it
added 1.90 um of Metal1, C(Y) rose to 3.120 fF against 2.701 fF on Y_N, and
the output pair mismatch rose from 0.436 % to 13.42 %, which fails the
balance row as it must.

Four further functions are drawn by ``make extra`` and judged by
``signoff/synth_extra.toml`` (drc, lvs and logic at typ and slow) in CI.
Without ``-order``, ``od::synth`` tries the input orders fewest devices first
until one draws. The following table gives the ``make extra`` of 2026-12-20 on
commit e1ebb5a, on 8 cores with other runs beside it, after which all four
passed ``signoff run signoff/synth_extra.toml --only drc,lvs,logic``.

========================  ========  ========================================
Cell                      Seconds   Input order
========================  ========  ========================================
sabl_or2_x1 (A|B)         65.9      {A B}, the first
sabl_ao21_x1 (A&B|C)      105.9     {A B C}, the first
sabl_xor3_x1 (A^B^C)      150.2     {A B C}, the first
sabl_oa21_x1 ((A|B)&C)    1657.8    {C A B}, the fifth; {A B C}, {B A C},
                                    {A C B} and {B C A} left 7 to 11 nets
                                    in conflict after 60 rounds
========================  ========  ========================================

Runs of sabl_oa21_x1 in one order each, made beside it, took 333 to 413 s for
an order that fails in the router and 236 s for {C A B}, so the study's
longest cell now takes most of ``make extra``. {C B A}, which is never reached,
stopped after 137 s on a Metal2 piece of SEN below its minimum area.

3.5 Timing and power
--------------------

``make lib`` characterises every logic cell at both corners of Section 2 with
ngspice on the netlist that ``signoff extract`` writes, and writes
``views/lib/oddrail_typ.lib`` and ``views/lib/oddrail_slow.lib``. hv_tap and
hv_fill1 are in both files with their area and supply pins. The
characteriser measures as sign-off does. Delays run between the 50 percent
crossings and transitions between 20 and 80 percent, every input edge is a
straight ramp whose 20 to 80 percent time is the slew index, and
``[models]`` of ``signoff/oddrail.toml`` states the same ramp.

The tables are 4 by 4, with a fifth point on an axis where a pilot run shows
a bend. Loads run geometrically from the cell's lightest input capacitance to
16 times it, and slews from the cell's fastest output transition at the
lightest load to its slowest at the heaviest. Every delay and transition
table holds the slowest legal side state. A SABL gate has the following arcs,
each with its own tables.

===================  ===========================  ==============================
Arc                  Tables                       Meaning
===================  ===========================  ==============================
CLK to Y, Y_N        ``cell_rise``,               evaluation, with every input
                     ``rise_transition``          pair set before CLK rises
CLK to Y, Y_N        ``cell_fall``,               release, from the fall of CLK
                     ``fall_transition``          to the fall of the output, the
                                                  slowest of pairs held high and
                                                  pairs that fall with CLK or
                                                  at lags around the release
                                                  of held pairs, refined
                                                  either side of the slowest
A, A_N, B, B_N to    ``cell_rise``,               late input, whose rail rises
Y, Y_N               ``rise_transition``          after CLK (its pair low until
                                                  then)
===================  ===========================  ==============================

A SABL gate's delay depends on what the cycle before left on its inner
nodes. In the ``make lib`` runs behind the committed Liberty, CLK to Y of
sabl_and2_x1 at the typical corner, 80.65 ps and 22.11 fF, took 398.1 ps in
the first cycle after a long precharge and 388.8 ps in the second of two equal
cycles. Each table of a clocked cell holds the slower of the two. The release
tables also hold one cycle with the pairs low in precharge, in which the set
rail of every pair rises 0.2 ns after the CLK rise ends and falls a lag after
the CLK fall starts, on the CLK ramp, as a driving SABL gate releases it. In
a cascade on one CLK that lag is the driver's own release. The release is
slowest where the set rail falls while the output falls, so the lags follow
the release of held pairs: at each grid point and side state they are 0 and
the held delay plus -0.75, -0.25, 0.25 and 0.75 times the release span, half
the sum of the CLK ramp and the held fall transition. The characteriser
then runs 0.25 and then 0.125 times the span either side of the slowest lag
of each table, each time halving the bracket around it. Held pairs give the
faster release: at the grid points of the release bench below, the tables lie
up to 45 percent above the held release of sabl_xor2_x1 and up to 32 percent
above that of sabl_and2_x1. The energy tables hold the second cycle with the
pairs held, less leakage, and on a rising output less C V squared of the load.

.. include:: timing.rst

Two figures were compared with simulations written apart from the
characteriser, at one grid point of the typical tables. ``make libcheck``
runs both and fails outside the limits given.

=============================================  ============  ============  ==========
Figure (typ)                                   Liberty       Second run    Limit
=============================================  ============  ============  ==========
hv_inv_x1 cell_rise, 218 ps and 35.2 fF        213.6 ps      213.8 ps      5 % or 2 ps
hv_inv_x1 cell_fall, same point                186.0 ps      186.6 ps      5 % or 2 ps
hv_inv_x1 internal energy of a cycle           57.6 fJ       55.8 fJ       10 %
hv_inv_x1 energy added by 35.2 fF more load    \-            378.3 fJ      5 % of C V
                                                             (382.8 by     squared
                                                             hand)
sabl_and2_x1 A to Y (late), 212 ps, 22.1 fF    417.8 ps      417.6 ps      5 % or 2 ps
=============================================  ============  ============  ==========

The second runs are ``bench/char_check/inv_delay.sp`` and
``bench/char_check/sabl_late.sp``, read by ``check.py`` and ``sabl_late.py``
beside them. ``signoff`` does not simulate the late-input arcs again, because
no legal input sequence holds a pair low after CLK rises, and it times the
release with the pairs held high only, so its arcs check reads the release
tables of sabl_xor2_x1 as up to 39 percent slow and CLK to Y of sabl_and2_x1
at the typical corner as 10 percent slow (pending row
``oddrail:arcs:sabl_*/fall``).

The release tables are simulated again by ``bench/char_check/release.py``, a
command bench of ``signoff/oddrail.toml`` whose rows
``sabl_and2_x1_release_tables`` and ``sabl_xor2_x1_release_tables`` allow no
point outside 5 percent or 2 ps. At the first, middle and last grid point of
``cell_fall`` and ``fall_transition`` of both outputs it runs every legal state
with the pairs held and with the set rails falling from 0 to 0.3 ns past the
table's ``cell_fall`` after the CLK fall starts, in steps of 0.05 ns, in two
cycles each, and compares the slowest with the table. Its lags do not follow
the characteriser's, which are placed by the held release. The following
table gives the largest differences from the tables, from ``signoff sim`` of
both benches at both corners on the committed Liberty, written by ``make
lib`` on 2026-12-21 with the lags above. The last column takes the held
pairs alone, as the arcs check does.

=================  ===========  =================  ===========
Cell, corner       cell_fall    fall_transition    Held pairs
=================  ===========  =================  ===========
sabl_and2_x1 typ   +0.20 %      \-4.04 %           \-24.3 %
sabl_and2_x1 slow  +0.24 %      \-0.75 %           \-22.8 %
sabl_xor2_x1 typ   +0.39 %      \-1.57 %           \-31.0 %
sabl_xor2_x1 slow  +0.45 %      \-2.88 %           \-30.0 %
=================  ===========  =================  ===========

3.6 Static peers
----------------

hv_nand2_x1 and hv_xor2_x1 are complementary static gates in the same hv rows,
drawn by ``od::synth static`` from ``!(A&B)`` and ``A^B``, and they are the
peers against which the energy spread of the SABL gates is set (Section 6).
The pull-down network conducts where the function is 0 and the pull-up
network is its dual. The XOR is built as the complement of (A and B) or
(A_N and B_N), with one inverter inside the cell for each input, so it holds
12 devices. Every NMOS is 1.0 um and every PMOS 2.0 um wide, the sizes of
hv_inv_x1, and series devices are not widened. The following table gives the
networks.

=============  ===========================  ===========================
Cell           NMOS network                 PMOS network
=============  ===========================  ===========================
hv_nand2_x1    A and B in series            A and B in parallel
hv_xor2_x1     A and B in series, in        A and B in parallel, in
               parallel with a_n and b_n    series with a_n and b_n in
               in series, and two input     parallel, and two input
               inverters                    inverters
=============  ===========================  ===========================

Each device stands in a column of its own, with the NMOS and PMOS of one gate
net on a shared poly line, and the grid router of the SABL gates connects
them on Metal1 and Metal2. Metal3 is left to the block. The pins are Metal2
strips 0.20 um wide on adjacent site tracks right of the devices, with a free
track on each side, which makes hv_nand2_x1 13 sites and hv_xor2_x1 27 sites
wide. The kit's sg13g2_nand2_1 is 1.92 x 3.78 um and sg13g2_xor2_1 is 3.84 x
3.78 um on their 1.2 V row, so the peers take 4.3 and 4.5 times their area.
Sharing diffusion between neighbouring devices would shrink both, and is not
done, so that the peers are built as the SABL gates are. Their timing stands
beside the kit's in Section 3.5.

4. Views
========

``od::views`` writes the views of a cell into a temporary folder and renames
them into place once all of them are written, and refuses a cell that was not
drawn in the same session or whose ``od::synth`` failed. It writes under
``build/views/`` unless ``OD_VIEWS`` names another folder, and only ``make
views`` renews the committed views. A generated device is saved with its ports
numbered in the order of its labels and every layout with its checkpaint as one
box, since Magic numbers device ports across a session and splits the
checkpaint after a DRC check. A device view therefore does not depend on what
the session drew before. The following table lists the view files.

================================  ===========  ===================================
File                              Committed    Contents
================================  ===========  ===================================
``views/mag/CELL.mag``            yes          layout, with the generated device
                                               cells beside it, every
                                               timestamp set to 0 and the
                                               checkpaint kept as one box
``views/spice/CELL.spice``        yes          schematic from the transistor
                                               network, device terminals in the
                                               order drain, gate, source, bulk
``views/lef/CELL.lef``            yes          abstract from Magic ``lef write
                                               -pinonly``; pins on Metal1 or
                                               Metal2, obstructions on Metal1 to
                                               Metal3, antenna areas with their
                                               layer
``views/lef/fat/CELL.lef``        yes          fat LEF of a dual-rail cell, each
                                               pin pair one pin
``views/lef/oddrail_site.lef``    yes          the ``oddrail_hv`` site
``views/verilog/CELL.v``          yes          functional model, with a specify
                                               block from the typical tables;
                                               a model written again keeps
                                               the block while its pins and
                                               function are unchanged
``views/lib/oddrail_CORNER.lib``  yes          Liberty of each corner, written
                                               by ``make lib``
``build/gds/CELL.gds``            no           GDS with the mask hints, the file
                                               that sign-off judges
================================  ===========  ===================================

5. Taps and the routed block
============================

``make block`` places and routes ``block/oddrail_block.v``, a chain of 16
hv_inv_x1 beside a sabl_and2_x1 that drives the A pair of a sabl_xor2_x1, with
two hv_inv_x1 that make the complements of the single-rail inputs and a static
check lane of one hv_xor2_x1 and one hv_nand2_x1 on the same inputs, in
OpenROAD 26Q2. The dual-rail pairs are ordinary nets in this block. The script reads the kit's technology LEF and the
committed LEF views, builds rows on ``oddrail_hv``, makes the routing tracks
from each layer's own PITCH and OFFSET in the technology LEF (the other
direction takes the pitch of the nearest layer that runs that way, so Via1
lands where Metal1 and Metal2 tracks cross), inserts the taps, lays Metal1
rails of the template's width and Metal4 straps with ``block/pdn.tcl``, places,
fills every gap with hv_fill1 and routes on Metal2 to Metal4. A KLayout script
merges the routed DEF with the cell GDS into ``build/block/6_final.gds``, which
the routed check of ``signoff run`` takes through the kit's DRC deck and LVS.

Taps are inserted by ``tapcell -tapcell_master hv_tap -endcap_master hv_tap
-distance 17.28``. With hv_tap as the end cap, every row starts and ends with a
tap. OpenROAD 26Q2 places the taps of inner rows every 2 D (34.56 um), with
alternate rows shifted by D, and those of the top and bottom rows every D, and
moves a tap that would overlap the end cap to abut it. Between two taps of one
row a diffusion therefore lies at most D - w / 2 across from a tie of its own
row (w = 0.68 um), and less than one row height H = 5.04 um above or below it.
D is the largest whole number of sites for which that distance stays one tap
width W = 1.92 um inside LU.a and LU.b (20 um).

    sqrt((D - w / 2)^2 + H^2) <= min(LU.a, LU.b) - W

The bound gives D at most 17.70 um, so D = 36 sites = 17.28 um, and the worst
distance is 17.67 um. Ties in the neighbouring rows lie closer still, and are
not counted. ``od::tap_distance`` computes D from the rules, the block script
takes it from there, and the script stops if any row does not start and end
with a tap or holds two taps more than 2 D apart.

Every row is filled end to end, so the ThickGateOx of the cells forms one band
over the whole core and no two cells meet at a corner only, which the kit's
deck would report as TGO.e and TGO.f. Where rows end, the band ends with them.
All rows of the block have the same extent, so the band's outline is the core
rectangle. A block whose rows end at different places (rows cut around a
macro) must keep each row end at least TGO.e (0.86 um) from any other
ThickGateOx or join it along an edge, which nothing checks before the deck.

The following table gives the figures of the block from the ``make block`` of
2026-12-20 on the working tree after commit 5a2f723, with the two static peers
added.

=====================================  ========================================
Item                                   Value
=====================================  ========================================
Die                                    63.36 x 40.32 um
Core                                   57.60 x 30.24 um, 6 rows of 120 sites
Instances                              18 hv_inv_x1, 1 hv_nand2_x1,
                                       1 hv_xor2_x1, 1 sabl_and2_x1,
                                       1 sabl_xor2_x1, 24 hv_tap, 410 hv_fill1
Tap distance                           17.28 um
Via1 access points, hv_inv_x1          A 3, Y 9, in each orientation (R0, MX)
Via2 access points, SABL gates         3 or 4 a pin (sabl_and2_x1 in MX,
                                       sabl_xor2_x1 in R0)
Via2 access points, static peers       3 or 4 a pin (both in R0)
=====================================  ========================================

``make block`` then extracts the routed block with OpenRCX and the kit
platform's ``rcx_patterns.rules`` (corner X, the platform's defaults) and
writes the capacitance of every dual-rail pair of the netlist to
``build/block/pairs.txt``. Each figure is the SPEF total of the net, ground and
coupling, without pin capacitance, which the SPEF does not hold. The pairs are
routed as plain nets, so they are far from the 5 percent limit of a routed
pair, and the row stays in ``signoff/pending``. The following table gives the
figures of the same ``make block``.

===================  ==========  ==========  ==========
Pair                 C(X)        C(X_N)      Mismatch
===================  ==========  ==========  ==========
a, a_n               6.702 fF    0.960 fF    85.67 %
b, b_n               8.681 fF    4.803 fF    44.67 %
and_y, and_y_n       4.065 fF    4.334 fF    6.21 %
q, q_n               3.805 fF    3.979 fF    4.36 %
===================  ==========  ==========  ==========

The input pairs differ in the netlist as well: a and b reach five cell
inputs each, a_n one and b_n two. As a second estimate, ``block/pairs_estimate.py``
takes each pair net's routed length on each layer from the DEF, multiplies it
by the technology LEF's ground capacitance of a minimum-width wire (0.0930,
0.0920 and 0.0918 fF/um on Metal2 to Metal4) and compares the sum with the
SPEF's ground capacitance. Seven of the eight nets gave ratios of 0.86 to
0.99, and ``make block`` fails outside 0.7 to 1.4, which a factor of 2 in
either direction would leave. b_n gave 1.53. It runs beside other wires on
Metal3, so most of its capacitance is coupling, which the isolated-wire figure
leaves out, and it stands as a listed miss in ``block/estimate.misses``.

The SABL gates keep their Metal2 and Metal3 one Metal2 spacing and one via
pad away from the rail lines. The supply straps drop via stacks onto the
rails wherever they cross a row, and a pin that reached the rail line came
within 0.13 um of such a stack's Metal2 in a first routing of this block
(M2.b in the routed check).

6. Energy study
===============

A dual-rail cell must draw the same supply energy in every cycle, whatever
its inputs were and are. ``bench/energy/energy.py`` measures this on the
extracted netlist of a two-input cell as a signoff command bench, so
``signoff run`` simulates it at both corners. The cell sits on a supply of
its own, and its VSS returns to ground through 1 ohm. Each input is driven by
an hv_inv_x1 on another supply, and the outputs drive one more gate of the
same kind on a third supply, whose second input is held at 1 for the AND
family and at 0 for the XOR family. The sequence of input states 0, 0, 1, 0,
2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0 (A is the high bit), after two warm-up
cycles in state 3, holds each of the 16 pairs of previous and current state
exactly once.

A SABL gate runs full cycles of 8 ns, CLK low for the first half. The true
rail of each input pair rises 0.2 ns after CLK rises, as a driving gate of the
same phase would deliver it, and falls 0, 0.2 or 0.5 ns after CLK falls, one
ngspice run for each release time. Each window runs from 1 ns before one fall
of CLK to 1 ns before the next, so it holds the release of the previous inputs
and the evaluation of the current ones. A static cell's inputs change a
quarter cycle into each 8 ns cycle, and its windows run from cycle edge to
cycle edge. The energy of a window is the integral of the supply source's
current (``meas tran ... integ``) times the supply voltage, which includes the
heat of the 1-ohm resistor, and the resistor's largest energy in a window is
printed apart as ``rvss_fJ``. The decks use a largest time step of 5 ps and a
relative tolerance of 1e-4. The bench also reads the outputs late in every
evaluation and precharge, and fails when a level is not that of the function.

The bench prints the following figures. Each figure of a SABL gate is the
worst of its three release times, and the 16 energies are those of the
release time with the largest NED.

=================  =============================================================
Figure             Definition
=================  =============================================================
``e_PP_CC_fJ``     energy of the window whose previous state is PP and whose
                   current state is CC (bits A and B)
``ned_pct``        (largest - least) / largest of the 16 energies
``nsd_pct``        population standard deviation over the mean
``history_pct``    largest over CC of (largest - least over PP) / mean
``mean_fJ``        mean of the 16 energies
``rvss_fJ``        largest energy of the VSS resistor in one window
``release_ns``     release time of the printed energies (SABL gates)
=================  =============================================================

The kit's sg13g2_nand2_1 and sg13g2_xor2_1 pass through the same bench at
1.2 V with the kit's ``cornerMOSlv.lib`` (``mos_tt`` at 25 C, ``mos_ss`` at
125 C), on the netlists that ``signoff extract`` writes, driven by the kit's
sg13g2_inv_1 (``make kitref``). The tables below are written by ``make
energydoc`` from those runs.

.. include:: energy.rst

.. image:: energy.png
   :width: 100%

The SABL gates meet the specification's spread ratio of 0.2 against their
static peers by a wide margin, and miss the library's own limit of 1 percent
NED and the history limit of 0.05 percent by far. The rows stand in
``signoff/pending`` with these figures.

A diagnosis on the extracted netlists (``bench/energy/diagnose.py``, whose
table is ``doc/coupling_diagnosis.rst``) removed or equalised one group of
coupling capacitors at a time and ran the bench again. Equalising the
couplings of every complementary pair, with those of the input rails
removed, brought sabl_xor2_x1 to 0.03 percent NED and 0.02 percent history
at typ (0.05 and 0.02 at slow), while sabl_and2_x1 kept 1.26 percent with no
coupling capacitor at all, because its two top nodes conduct through
different networks (design review, Section 8). The balance benches now print
the figures that judge this, each with a project row: ``pair_pct``, the
largest \|C(X) - C(X_N)\| / max over the input, output, sense, top and DPDN
pairs (limit 1 percent), and ``coupling_fF``, the largest difference between
the two rails of an input pair in their coupling to the nets held at VDD
while the inputs are released (limit 0.02 fF). ``bench/balance/pincap.py``
simulates the input capacitance of every pin on the extracted netlist over
every legal state, and judges each pin pair against 5 percent. The first
layouts give 53.2 and 41.0 percent, 1.15 and 2.01 fF and 16.0 and 24.7
percent for sabl_and2_x1 and sabl_xor2_x1. A balanced construction, with the
true half, its drawn mirror, a point-symmetric crossover and a mirrored DPDN,
is drawn on branch balanced-sabl-wip and is not merged (design review, case
8.17).

The static peers draw nearly nothing when no input changes and a negative
energy on some transitions in which a rising input pushes charge back into
the supply, so their NED lies near or above 100 percent, as the kit's cells
do. hv_xor2_x1 drew no negative window, because its input inverters switch
on every change of an input, and its NED is 100.0 percent.

The fault ``xor_no_internal_precharge`` of ``tests/faults/`` drops
``-precharge dual`` from the recipe of sabl_xor2_x1. In the faults check of
the same CI run, which draws, extracts and simulates the patched cell in a
copy of the tree, the history spread rose from 3.98 to 4.43 percent at typ
and from 4.19 to 5.79 percent at slow. signoff's faults check needs the history row to pass without the patch,
so the entry stands in ``signoff/pending`` until the layout meets the row.

Four checks of the figure are run once, on the extracted sabl_and2_x1 at
typ, by ``make energycheck`` (``bench/energy/check.py``). The following table
gives the ``make energycheck`` of the same CI run. Each check fails outside
its limit.

===========================================  =====================  ==============
Check                                        Result                 Limit
===========================================  =====================  ==============
hv_inv_x1 with 200 fF against none, one      2168.9 fJ against      2 percent
output rise, against C VDD squared           2178.0 fJ; the fall
                                             draws 17.6 fJ
``meas integ`` against a trapezoid of the    0.038 fJ at most       0.25 fJ
written supply current, every window
2.5 ps against 5 ps largest step, 4 ns       0.04 fJ (0.009 % of    0.2 % of the
cycles, every energy                         the mean); NED 9.531   mean
                                             against 9.538 %
4 ns against 8 ns cycles, every energy       0.51 fJ (0.112 % of    0.5 % of the
                                             the mean); NED 9.538   mean, NED
                                             against 9.474 %        0.25 points
===========================================  =====================  ==============

The largest difference between 4 ns and 8 ns cycles, 0.112 percent of the
mean, is more than twice the history limit of 0.05 percent, so the benches
keep 8 ns cycles.

7. Cells to come
================

dr_dff_x1, rpfl_xnor2_x1, trng_meta_x1 and the demonstrator block are not
drawn yet. The second and third reviews of the
plan set the following requirements on them, which stand in
``signoff/pending`` until they are met.

* Y and Y_N of every routed pair are routed as a matched pair on fat tracks
  shifted by half a pitch, the extracted mismatch of every routed pair is
  limited to 5 percent, and the per-cycle charge spread of the secure lane to
  1 percent.
* The hold time of dr_dff_x1 is checked against the release arcs of the SABL
  gates (Section 3.5) with the routed clock skew at both corners. The routed
  simulation compares q with the sum.
* trng_meta_x1 nulls the offset of its pair with a trim loop of small packets,
  and its bit share over mismatch samples and its bit autocorrelation carry
  limits.
* The latch that holds R draws the same charge on a hold as on a toggle, R_N
  carries a load equal to R's, and a charge-spread figure over the four
  transitions of R, with its block load, is measured.
* The equalised level of the pair never reaches the latch, because a
  metastability filter sits between them, and R and R_N are checked for
  glitches at small offsets.
