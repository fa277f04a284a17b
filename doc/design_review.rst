=============
Design review
=============

The plan was reviewed four times, twice before any cell was drawn, once
after the first cells and once after the energy study, whose items 15 to 19
stand in Section 8. The first review worked schematic decks with the kit's
hv models and found nine faults, all of which changed the plan. The second
listed five cases from reading the plan, and the shortest simulation or hand
calculation that would show each was run for it. The third took the plan as
changed after the second and found five faults in the changed parts. Every
case stays in this table with the test or run that covers it. A case whose
part is not built yet names the pending row of ``signoff/pending`` that holds
it open.

1. First review
===============

The following table gives the nine faults of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1.1
     - Dropping the internal precharge of sabl_xor2_x1 could not fail a history
       row limited to 1 percent. With the always-on bridge the clean cell read
       0.005 to 0.012 percent and the faulty one 0.12 to 0.45 percent, and a
       50 ps step blurred the two. The patch had no build step.
     - high
     - The energy decks drive inputs that fall 0, 0.2 and 0.5 ns after CLK,
       with a 5 ps step, reltol 1e-4 and a halving check, against a history
       limit of 0.05 percent. Every fault entry carries a build command. The
       bridge stays, because replacing it raised the clean spread.
     - History bench on the extracted sabl_xor2_x1, clean and patched, then
       ``signoff run --only spec,faults``. Not built yet:
       ``plan:cell:sabl_xor2_x1``, ``plan:fault:xor_no_internal_precharge``.
   * - 1.2
     - A pSD hint over the NMOS half turned the NMOS source and drain into P+,
       because the kit's GDS output adds the hint after its last subtraction.
       The GDS read back held no sg13_hv_nmos.
     - high
     - The pSD hint covers only the upper band, from the well edge to the top
       edge, and is cut around every ntap1.
     - drc and lvs of hv_inv_x1 and hv_tap in ``.ci/run``;
       ``layout-1.1``, ``layout-1.3`` and ``layout-2.1`` read pSD back from the
       GDS, the last one with a hint one grid step into the NMOS diffusion.
   * - 1.3
     - While equalised, the trng_meta_x1 pair sits at 1.49 to 1.55 V (typ) and
       buffers pass that level on to R and R_N.
     - high
     - R and R_N are held in a set-reset latch whose inputs are disabled while
       CLK is high, and resolution time is measured on the pair.
     - Extracted cell at both corners, offsets of both signs. Not built yet:
       ``plan:cell:trng_meta_x1``. Cases 2.3 to 2.5 below stand against this
       latch.
   * - 1.4
     - A set-reset latch in dr_dff_x1 drew 33 to 38 fC on a flip and under
       2.3 fC on a hold, so the register's charge tracked the Hamming distance.
     - high
     - Return-to-zero storage in which every node switches each cycle, chosen
       by a study of at least two candidates, with a spread figure.
     - Energy bench of dr_dff_x1 over its four transitions of D and the block
       correlation. Not built yet: ``plan:cell:dr_dff_x1``,
       ``plan:spec:dr_dff_x1_spread``.
   * - 1.5
     - A register capturing on the rising edge saw D = D_N = 0 at the slow
       corner, where the data are complete about 0.69 ns after the edge.
     - high
     - dr_dff_x1 captures at the falling edge; the block runs a 10 ns clock.
     - Verilog and extracted ngspice runs of the block at the slow corner,
       checking q against d xor k. Not built yet: ``plan:block:demonstrator``.
   * - 1.6
     - Magic writes the save time into every ``.mag`` and ``use`` line, so a
       rebuilt view never equalled the committed one.
     - high
     - ``od::views`` sets every timestamp to 0 and keeps device subcells beside
       the cell.
     - ``rebuild-1.1`` to ``rebuild-1.3`` (two drawings 2 s apart and the
       committed views) and the rebuilt check of ``signoff run``.
   * - 1.7
     - The rule-move test widened M1.b in the Magic copy only, which
       ``od::rules`` overrides with the KLayout value, so no edge moved.
     - medium
     - The test widens M1.b in both copies; a second case widens the Magic copy
       alone and expects ``od::rules check`` to report it.
     - ``rulemove-1.1`` to ``rulemove-2.2``.
   * - 1.8
     - The planned flow needed about 103 minutes on two cores.
     - high
     - A budget of about 100 CPU-minutes, 5 by 5 delay tables, 3 by 3
       constraint tables, each study run once, block vectors in chunks; CI
       prints every step's minutes.
     - ``.ci/run`` prints the minutes of each step and its total. With three
       cells, the routed chain block and four mutants it took 1.7 min on
       8 cores and 2.3 min under ``taskset -c 0,1`` (runs of 2026-12-19 on
       clean clones). The budget itself is open until characterisation and
       the block simulation exist.
   * - 1.9
     - The block left out hv_nand2_x1 and hv_xor2_x1, and the routed check
       needs every row cell.
     - high
     - A static check lane of hv_xor2_x1 and hv_nand2_x1 computes the parity
       of y and an all-ones flag.
     - ``signoff run --only routed`` now runs on the chain block that
       ``make block`` places and routes from hv_inv_x1, hv_tap and hv_fill1.
       The block with every row cell is open as ``plan:block:demonstrator``.

2. Second review
================

The following table gives the five cases of the second review. Cases 2.3 to
2.5 were run as schematic decks of the planned trng_meta_x1 circuit in
``bench/review/`` (``bench/review/run.sh``, typ corner, 25 C), with W 1 um on
every device, 2 fF on each internal node and 5 fF on R and R_N.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 2.1
     - The router treats Y and Y_N as unrelated nets. A 10 um longer Y wire at
       0.15 fF/um adds 1.5 fF, 4.95 fC at 3.3 V, or 2.5 percent of a 200 fC
       cycle, against a cell spread limit of 0.1 percent (about 0.4 um of
       difference). The kit LEF's Metal2 values give 0.093 fF/um for a 0.20 um
       wire, which still leaves 1.5 percent. Single cells with equal loads
       cannot show it.
     - high
     - Not built yet. Each pair must be routed as one matched pair, with a
       limit on the extracted mismatch of every routed pair. The limit on the
       lane correlation was replaced by the lane spread of case 3.5.
     - Hand calculation above. Open as ``plan:spec:routed_pair_mismatch``.
   * - 2.2
     - When CLK falls, the SABL gates release D and D_N while the inverted
       clock starts the sense stage of dr_dff_x1. A 0.3 ns earlier XOR clock
       leaf and a 0.2 ns release lose the bit, and no timing arc covers the
       falling CLK to falling output.
     - high
     - Half built. The Liberty of both corners holds the release arc of
       sabl_and2_x1 and sabl_xor2_x1 (the ``cell_fall`` table of each CLK
       arc), at the slowest side state, for the hold check to read with an
       early derate. dr_dff_x1, its hold check against the release with
       routed clock skew, and the routed simulation that compares q with the
       sum are not built.
     - Rows ``sabl_*_release_tables`` of ``signoff run`` compare the release
       tables with ngspice at both corners, with the pairs held and falling
       after CLK. Open as ``plan:timing:register_hold``.
   * - 2.3
     - Mismatch, not noise, decides the random bit. The planned pair gave an
       offset sigma of 11.2 mV over 40 mismatch samples against 0.80 mV of
       kT/C noise across the pair (14 times), and 77.5 percent of the samples
       lie beyond three noise sigmas, so most chips give a nearly constant bit.
     - high
     - Not built yet. The cell needs offset trim or a loop that nulls the
       pair's offset, and bit balance must run over mismatch samples as well
       as noise, with a stated limit.
     - ``bench/review/case3_trng_offset.sp``. Open as
       ``plan:spec:trng_bit_share``.
   * - 2.4
     - The set-reset latch that holds R draws more charge on a toggle than on
       a hold. The planned cell drew 902.9 fC (0 to 0), 956.7 fC (0 to 1),
       904.8 fC (1 to 1) and 956.6 fC (1 to 0): 52.8 fC more on a toggle, a
       spread of 5.6 percent, so the supply shows when the mask bit changes.
     - high
     - Not built yet. The latch must be balanced, for example by a companion
       that toggles whenever R holds, and the cell gets a charge-spread figure
       over the four transitions of R with its block load.
     - ``bench/review/case4_trng_latch_charge.sp``. Open as
       ``plan:spec:trng_r_charge_spread``.
   * - 2.5
     - The latch is enabled while both pair nodes are still near mid-supply.
       At the sizes above the pair equalises at 1.35 V, below the 1.42 V at
       which the gating gates would lift R_N by 10 percent, and R dipped by
       only 2.1 percent at offsets of 1 mV and 0.1 mV. With a pair PMOS of
       2 um the pair equalises at 1.54 V, near the plan's 1.5 V, and a pair
       held there drives the latch to R = R_N = 1.
     - high
     - Not built yet. The pair's equalised level must stay below the
       threshold of the gating gates at every corner, or a metastability
       filter must assert set or reset only once the nodes differ by more than
       a threshold voltage. R and R_N are checked for glitches at small
       offsets.
     - ``bench/review/case5_trng_latch_glitch.sp``. Open as
       ``plan:review:trng_latch_midlevel``.

3. Third review
===============

The third review worked the parts of the plan that had changed to answer the
second, with only the requirements and the changed plan in hand. It ran
schematic decks at the typ corner with the kit's hv models, a Markov model of
the trim loop and a Monte Carlo model of the lane correlation. These runs are
not kept in the project and were not repeated here, so the figures below are
those that the review reports. The following table gives its five cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 3.1
     - The fat tracks were planned at twice the kit's pitch, so a fat centre
       lay midway between the pins only for pairs on tracks 2k and 2k+1. A
       sabl_xor2_x1 at site 21 with Y and Y_N on its tracks 2 and 3 has its
       pair centre at 11.28 um, 0.48 um from the nearest fat centre, and the
       split leaves one wire on an empty track. With random site parity a
       two-pin pair fits at both ends only one time in four. A cell flipped to
       FN has its pair the other way round, and 20 of the block's 32 pairs had
       an end that is not a pin pair (the encoders' inverted inputs, the tie
       nets and the register ports).
     - high
     - Fat tracks have the kit's pitch and are offset by half a pitch, so the
       centre of every pair lies on one wherever the cell is placed. The true
       wire is found from the pin geometry at each end, and the two wires may
       change sides at a via. A pair is fat-routed only when every one of its
       pins belongs to a pin pair of a dual-rail cell or to a pair of block
       ports. The static nets of the encoders and ties are single-rail nets on
       VDD.
     - ``pins-1.1`` checks that every signal pin of the drawn cells is centred
       on its Metal2 track within 1 nm. ``od::views`` refuses a dual-rail cell
       whose pin pairs are not on two adjacent Metal2 tracks with equal
       shapes, and ``synth-2.x`` checks the pairs of both SABL gates and of
       their fat LEF. The routed pair mismatch and the tests of the split
       script (a flipped cell, a side change at a via) need the demonstrator,
       because the block has no fat wire and no split script yet. Not built
       yet: ``plan:spec:routed_pair_mismatch``, ``plan:block:demonstrator``.
   * - 3.2
     - A chain of 200 hv devices took 76.3 s for 8053 time points at a 5 ps
       step, which is 47 us for each device and time point. At that rate 200
       block vectors of about 530 devices at 5 ps need about 157 CPU-minutes a
       corner and the random-bit bench about 94 CPU-minutes, while the plan
       then allowed 110 CPU-minutes for the whole run.
     - high
     - The block deck uses a maximum step of 20 ps, checked once against
       10 ps, with 32 vectors a corner in CI and 200 vectors (or the user's
       file) in ``make noise``. The random-bit benches start from the settled
       trim and run 200 cycles on 3 mismatch samples. The budget table is
       built from the measured rates.
     - ``.ci/run`` prints the minutes of every step and the total. A run under
       ``taskset -c 0,1`` that ends within 60 minutes can only show the budget
       once characterisation and the block simulation exist. Not built yet:
       ``oddrail:liberty``, ``plan:study:block_correlation``.
   * - 3.3
     - In the Markov model, trim packets of 0.8 noise sigma (the bound of the
       first plan) give consecutive bits a lag-1 correlation of -0.26, and
       the next bit equals the last only 37 percent of the time. The loop
       holds the share of ones at 0.5 with a standard deviation of 0.002, so
       a limit on the share cannot detect the fault.
     - high
     - Packets of about 0.1 noise sigma (lag-1 correlation about -0.04),
       benches that start from the settled trim, and a limit of 0.21 on the
       bit autocorrelation at lags 1 to 4.
     - Bit autocorrelation over the mismatch samples at both corners, and a
       run with packets eight times larger that must fail the limit. Not
       built yet: ``plan:cell:trng_meta_x1``,
       ``plan:spec:trng_bit_autocorrelation``.
   * - 3.4
     - R drives four rpfl gates, about 19.4 fC an input at 3.3 V with 1 um
       and 2 um devices, while R_N drives nothing. R draws about 90 fC from
       VDD when it rises and none when it falls. This is a spread of at least
       4.1 percent against the limit of 1 percent, whatever the companion
       latch does.
     - high
     - rpfl_xnor2_x1 takes R_N on dummy gates equal to its R devices, R and
       R_N are routed as a fat pair, and the outputs of the companion latch
       carry dummy loads equal to the stated load of R.
     - R charge spread bench at both corners with R and R_N loaded as in the
       block. Not built yet: ``plan:cell:rpfl_xnor2_x1``,
       ``plan:cell:trng_meta_x1``, ``plan:spec:trng_r_charge_spread``.
   * - 3.5
     - A pair with a routed mismatch charges one rail more when its value is
       1, which follows the Hamming weight. In the Monte Carlo model of 1000
       seeds of 200 vectors, with 1.65 fC a pair at value 1, the median
       correlation with the Hamming distance was 0.049 and only 0.3 percent
       of the seeds passed 0.2. A badly routed lane therefore passes a limit
       on the correlation.
     - medium
     - The secure lane is limited to a per-cycle charge spread of 1 percent
       over the vectors. The correlations with the Hamming distance and the
       Hamming weight are reported and not gated.
     - Lane spread figure in CI, and a block with one pair routed as two
       ordinary nets, which must raise it. Not built yet:
       ``plan:block:demonstrator``, ``plan:spec:secure_lane_spread``.

4. SABL synthesis
=================

The cases below were found while ``od::synth sabl`` was built and the two
SABL gates were taken through ``signoff run``. Each was seen in a run of this
project, and the runs named in the last column show it fixed or still open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 4.1
     - ``od::device`` mirrored the drain and source rectangles of a flipped
       device and then swapped their names as well, so every flipped device
       reported its drain where its source was. hv_inv_x1 flips no device,
       which hid it. The router connected the nets of the right half of a
       SABL gate to the wrong terminals.
     - high
     - The swap is removed. A flipped device has its drain on the right, as
       the comment of ``od::device`` says.
     - ``signoff run --only lvs`` on sabl_and2_x1 and sabl_xor2_x1, whose
       right halves are made of flipped devices (19 and 23 devices match).
   * - 4.2
     - Via1 and Via2 painted at the size of the cut (0.19 um) gave no cut in
       the GDS, because the kit's cifout writes Via1 by ``squares-grid 5 190
       220`` and needs a border of 0.005 um. Magic's own extraction of the
       ``.mag`` still connected the layers, so only the extraction of the GDS
       showed every gate pad and every stacked wire open.
     - high
     - A cut is painted grown by Mn.c on every side.
     - ``signoff run --only lvs`` on both gates, which extracts the GDS.
   * - 4.3
     - Magic grows the pSD of an hv PMOS about 0.13 um past the top of the
       cell. Under hv_tap of the flipped row above, whose pSD was cut up to
       its top edge, this left slivers of pSD (pSD.a, pSD.b). The abutment
       check met it only once five cells were in its sample.
     - high
     - hv_tap keeps its well tie one pSD.a and one pSD.d below its top edge,
       so a band of pSD runs along the edge and the grown pSD merges with it.
     - ``signoff run --only abutment,routed``.
   * - 4.4
     - With every device drawn by itself, a SABL gate has 14 to 17 nets whose
       NMOS terminals take a via in one of two rows only. The router found no
       route on Metal1 and Metal2 for either gate in 60 rounds of
       negotiation.
     - medium
     - Routing uses Metal3 as well, kept off the pin zone from one row below
       the pins up, where the block router reaches the pins from Metal3. The
       LEF carries Via2 and Metal3 obstructions. The plan's Metal1 and Metal2
       routing is not met; sharing diffusion between series devices would
       free tracks and is not tried yet.
     - ``signoff run --only lef,routed`` (the block routes to every pin);
       ``make cells`` prints the seconds of each gate.
   * - 4.5
     - A shape that crosses the centre line is its own mirror image, so a net
       whose mirror is another net can't cross it. The decision-diagram DPDN
       of an XOR has such nets (the edges from the nodes of one half to the
       top node of the other), and the cross-coupled sense pair has two.
       The halves of sabl_xor2_x1 can't be exact mirror images.
     - medium
     - Y and Y_N and the sense nodes are routed first, as mirror images where
       the grid allows, and dummy wire is added to the lighter net until the
       extracted capacitances agree within 1 percent.
     - ``synth-1.x`` counts the shapes that differ between the halves and is
       a listed miss; the balance rows of both gates pass.
   * - 4.6
     - A Via2 on a Via1 leaves a piece of Metal2 of 0.058 um2 against M2.d
       (0.144 um2), and the growth that mends it found no room in three of
       six functions tried.
     - medium
     - The router stacks no vias, and a small piece grows by at least the
       layer's width at either end. With the rows of case 4.7 sabl_ao21_x1
       (A&B|C) draws, and sabl_oa21_x1 ((A|B)&C) now stops earlier, with 9
       nets still in conflict after the router's last resort.
     - ``make extra`` listed it in ``build/extra/misses``. Since case 6.4,
       ``od::synth`` tries the other input orders and sabl_oa21_x1 draws in
       {C A B}; its pending rows are gone.
   * - 4.7
     - The block's supply straps drop via stacks onto the Metal1 rails where
       they cross a row, with a Metal2 pad 0.145 um either side of the rail
       line. The SABL pins and top Metal2 row reached 0.27 um from the rail
       line, and the routed check found M2.b three times in the block.
     - high
     - The router keeps Metal2 and Metal3 one Metal2 spacing and one via pad
       (0.355 um) from the top and bottom edges, and the pins take the two
       highest rows that clear it.
     - ``signoff run --only routed``.
   * - 4.8
     - SABL models and Liberty functions read the true rails only, so a
       pair arriving after CLK raised an output the transistors hold low.
     - high
     - Each output's function sums its DPDN paths over both rails.
     - Rows ``sabl_*_model_late_pairs``; ``switch-1.8``.


5. Characterisation
===================

The cases below were found while ``make lib`` was built and its Liberty was
taken through ``signoff run`` and the second simulations of ``make libcheck``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 5.1
     - The evaluation delay of a SABL gate depends on what the cycle before
       left on its inner nodes. Tables taken from the second of two equal
       cycles alone read CLK to Y_N of sabl_and2_x1 (typ, 212 ps, 3.48 fF)
       as 282.4 ps, where ``signoff`` simulated 287.4 to 295.3 ps in a first
       cycle after a long precharge, 4.4 percent under its slowest state
       against a 5 percent limit.
     - medium
     - Every delay and transition table of a clocked cell holds the slower
       of the first cycle after a long precharge and the second of two
       equal cycles. The same point now reads 294.8 ps.
     - ``signoff run`` (arcs).
   * - 5.2
     - Internal energy came from the supply current summed over the time
       points, and time steps of up to 0.2 ns lose part of a heavy load's
       charge. The rising-output energy of hv_inv_x1 at 88.6 fF read 36.5 fJ
       against 50.6 fJ at a 20 ps step, and the second simulation differed
       by 9.7 percent at its middle point against a 10 percent limit.
     - medium
     - Each point carries a charge meter, a current-controlled source that
       copies the supply current into a 1 pF capacitor, which the solver
       integrates with the circuit. The second simulation now differs by
       3.1 percent.
     - ``make libcheck`` (``bench/char_check/check.py``).
   * - 5.3
     - ngspice ``Error:`` lines were not caught, because ``\b`` in a Tcl
       regular expression is a backspace, not a word boundary. A failed
       measure was then reported only by its ``failed!`` line, and an error
       line with every value present passed.
     - high
     - The reader matches ``\y``.
     - ``char-1.5``, ``char-1.7``.
   * - 5.4
     - The model reader refused the rise-only specify lines (``(A => Y) =
       0.349;``) that the specify writer adds for late-input arcs, so a
       second ``make lib`` on the committed views failed for both SABL gates.
     - high
     - The reader takes a single delay as well as a pair.
     - ``char-6.3`` to ``char-6.5``, ``char-7.5``.
   * - 5.5
     - ``signoff`` does not simulate the late-input arcs of the SABL gates,
       because no legal input sequence holds a pair low after CLK rises.
     - medium
     - A deck of its own simulates A to Y of sabl_and2_x1 at one grid
       point. It gave 417.6 ps against 417.8 ps in the Liberty. The other
       13 late arcs rest on the characteriser alone.
     - ``make libcheck`` (``bench/char_check/sabl_late.py``).
   * - 5.6
     - ``signoff`` simulates with a relative tolerance of 1e-3, and at the
       lightest loads reads output transitions up to about 3 percent
       shorter than the characteriser's runs at 1e-4 (sabl_xor2_x1, slow,
       CLK to Y fall at 3.42 fF: 89.3 ps against 92.0 ps with a 20 ps step).
     - low
     - None. The characteriser keeps the tighter tolerance, and every
       transition lies within the 5 percent of the arcs check.
     - ``signoff run`` (arcs).
   * - 5.7
     - ``make lib`` spends 15.5 CPU-minutes of ngspice on three logic
       cells at two corners (2 workers, run of 2026-12-21), against about 6
       that the plan's budget of 20 for twelve cells leaves. Half of it goes
       to the release lags around the held release.
     - low
     - None yet. Runs are split by arc and slew, which was the cheapest
       split tried, and each carries the time steps of one ramp.
     - ``make lib`` prints its CPU and wall minutes.
   * - 5.8
     - Release tables held the pairs high through the precharge. Pairs
       falling with CLK or 0.2 or 0.5 ns later release sabl_xor2_x1 up to
       45 percent later.
     - high
     - Release tables hold the slowest of both.
     - Rows ``sabl_*_release_tables``; ``char-9.5``.
   * - 5.9
     - Lags 0, 0.2 and 0.5 ns straddled the slowest release, where the set
       rail falls during the output's fall: 23 percent fast between them.
     - high
     - Lags around the held release, refined at the slowest.
     - Rows ``sabl_*_release_tables``; ``char-9.8`` to ``char-9.18``.

6. Repairs after use
====================

The cases below were found when the landed work was used as a new user
would use it, and when realistic slips were planted in copies of the tree.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 6.1
     - The interactive session of the README changed three committed files.
       The model of hv_inv_x1 lost its specify block, and two device views
       got other port numbers and a split checkpaint, because Magic numbers
       the ports of generated devices across a session and splits a
       checkpaint after a DRC check. The SABL session did the same to
       sabl_xor2_x1 and four device views.
     - high
     - ``od::views`` writes under ``build/views/`` unless ``OD_VIEWS`` names
       another folder, and only ``make views`` renews ``views/``. Device
       ports are numbered in label order and every checkpaint is kept as one
       box. A model written again keeps its specify block while its pins and
       function are unchanged.
     - ``session-1.2``, ``session-1.3`` (both README sessions, verbatim, in a
       scratch clone), ``session-1.6`` (the inverter session over the
       committed views), ``views-5.1`` to ``views-7.7``.
   * - 6.2
     - ``od::synth sabl -fn {A|B} -name hv_inv_x1`` replaced the committed
       inverter, and ``-name sg13g2_inv_1`` was accepted as well.
     - high
     - A name is a lower-case letter followed by lower-case letters, digits
       and underscores. A name of the kit's standard cell library is
       refused, and so is the name of a library cell unless the call comes
       from its recipe, equals the call its recipe makes or gives
       ``-replace 1``. The check runs before anything is drawn.
     - ``usage-1.1`` to ``usage-1.16``.
   * - 6.3
     - Bad input gave bare messages or none: ``-wn 0.1`` reported a terminal
       that reaches no router row, ``od::views`` after a failed ``od::synth``
       reported an unsound pin pair, a name with a space was refused only by
       ``od::views``, the planned styles were unknown, an empty ``-fn`` gave
       the usage text, ``make extra`` and a batch run on a name without a
       recipe gave no reason or a traceback, and ``JOBS=1 make test`` ran
       four Magic processes at once.
     - medium
     - Each names its problem. The width check measures the contact strips
       of generated devices, since the kit's generator draws no hv device
       narrower than 0.3 um whatever width it is given, and gives the
       smallest -wn that draws (0.845 um) or the largest that fits
       (1.025 um). The suites start their Magic processes through one pool
       that ``JOBS`` bounds.
     - ``usage-2.1`` to ``usage-3.6``, ``usage-4.4``, ``usage-4.8``,
       ``usage-5.1`` (a gate drawn at the smallest -wn), ``session-2.1`` to
       ``session-3.3``.
   * - 6.4
     - The router's failure ended two of six three-input functions of a
       review, and both drew when another input order was given with ``-order``.
     - medium
     - Without ``-order``, ``od::synth`` tries every input order, fewest
       devices first and ties in lexicographic order, and its message names
       each order tried with its failure.
     - ``usage-4.1`` to ``usage-4.7``; ``make extra``, in which
       sabl_oa21_x1 draws in its fifth order (datasheet, Section 3.4).
   * - 6.5
     - Three planted bugs passed every suite that loads their code: one arc
       of the Liberty with cell_rise and cell_fall swapped, the internal
       energy halved, and Y and Y_N swapped in the SABL network.
     - high
     - The Liberty is read back with unequal values for every arc, the
       energy arithmetic is set against a hand value, and every network is
       checked at switch level against its function, in ``od::synth`` and
       in ``od::views``. The bridge, whose gate is a supply, counts as a
       weak device.
     - ``char-5.4`` to ``char-5.7``, ``char-9.1`` to ``char-9.3``,
       ``switch-1.1`` to ``switch-4.9``; ``make mutants`` catches 7 of 7.
   * - 6.6
     - A second ``od::synth`` of one name in a session drew over what the
       first had left, since ``od::begin`` loaded the existing cell.
     - medium
     - ``od::begin`` deletes a cell of that name before it creates it.
     - ``usage-4.7``.
   * - 6.7
     - The pending row of the routed pair mismatch said that the block holds
       no dual-rail pair, while it routes four as plain nets.
     - low
     - ``make block`` extracts the block with OpenRCX and prints every
       pair's mismatch, and the row gives the figures. The pairs stay far
       over the limit until the fat-wire routing exists.
     - ``make block`` (``build/block/pairs.txt``), ``tests/pairs_test.py``.
   * - 6.8
     - Trying every input order made sabl_oa21_x1 the longest step of CI.
       Four orders fail after 60 rounds of the router, 5.5 to 7 minutes
       each, before {C A B} draws, so ``make extra`` took 27.8 minutes on
       six cores and 32.5 on two, against 3 minutes for the synthesis study
       in the plan's budget. In the CI runs of commit f20f00c the whole job
       took 30.8 minutes on six cores and 37.8 on two (``taskset -c 2-7``
       and ``taskset -c 0,1`` at the same time on one machine).
     - medium
     - ``.ci/run`` starts ``make extra`` first and runs it beside the other
       steps. A router that gives up on a hopeless order sooner, or a
       faster router, is left to the balanced layouts, which rebuild the
       router's part.
     - ``.ci/run`` prints the minutes of every step and of ``make extra``.

7. Energy study
===============

The cases below came up while the energy benches, the static peers and the
kit references were built and run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 7.1
     - The extracted SABL gates spread far more than their schematics. The
       energy bench gives a NED of 9.47 and 9.93 percent for sabl_and2_x1
       and 6.03 and 6.24 percent for sabl_xor2_x1 at typ and slow, against
       1 percent, and a history spread of 3.98 and 4.19 percent for
       sabl_xor2_x1 against 0.05 percent. The energies of sabl_xor2_x1 group
       by the previous input state, as a charge taken by the released input
       rails from the precharged sense nodes would.
     - high
     - None in this step. A review traced the spread to unequal coupling of
       the input wires to the sense nodes, and the balanced layout of the
       SABL gates comes next. The rows stand in ``signoff/pending`` with
       these figures.
     - ``signoff run`` spec rows ``sabl_and2_x1_energy_spread``,
       ``sabl_xor2_x1_energy_spread`` and ``sabl_xor2_x1_history``
       (datasheet, Section 6).
   * - 7.2
     - The fault ``xor_no_internal_precharge`` can't be judged, because
       signoff's faults check needs its row to pass without the patch, and
       the history row fails on the unpatched cell.
     - medium
     - The entry stands in ``signoff/pending`` with the history figures of
       the cell with and without the patch, until the balanced layout meets
       the row.
     - ``signoff run`` faults check; the patched cell through
       ``bench/energy/energy.py`` (datasheet, Section 6).
   * - 7.3
     - The characteriser stopped on hv_xor2_x1 at the slow corner with an
       ngspice measure out of its interval. Its load axis follows its input
       capacitance, which the two input inverters and four gates per input
       make three times that of hv_inv_x1, while two PMOS in series pull Y
       up, so the heaviest load had not settled within the 3 ns that every
       half period allowed beyond its ramps.
     - medium
     - Every half period now allows 6 ns beyond three ramps. The quiet time
       costs few time steps, and the tables of the other cells moved by
       about 0.1 percent.
     - ``make lib``; signoff's arcs check on both peers at both corners.
   * - 7.4
     - With the two static peers in the block, the second estimate of the
       pair ground capacitances gave 1.53 on b_n, outside 0.7 to 1.4. b_n
       runs beside other wires on Metal3, so most of its capacitance is
       coupling, which the isolated-wire figure of the LEF leaves out.
     - low
     - The net stands in ``block/estimate.misses`` as a listed miss that
       does not fail ``make block``. Every other pair net is still judged,
       and a listed net that comes inside the band fails until its line is
       removed.
     - ``tests/pairs_test.py``; ``make block`` prints the listed miss.
   * - 7.5
     - A gate that does not evaluate would still give 16 energies, and the
       bench read only the supply current.
     - medium
     - The bench measures the outputs late in every evaluation and
       precharge against the function named in its command, and fails on a
       wrong level.
     - ``bench/energy/energy_test.py``.
   * - 7.6
     - The energy benches run over their budget of 10 minutes on two cores.
       In the CI run of commit 5ab2f70 under ``taskset -c 0,1`` the spec
       check of ``signoff run`` took 7.5 minutes, ``make energycheck`` 2.5
       and ``make kitref`` 0.9, 10.9 in all, and the faults check, which
       simulates every spec bench again in a clean copy before the patched
       sabl_xor2_x1, took 4.3 beside its row of 4. On six cores
       (``taskset -c 2-7``, at the same time) the same steps took 2.7, 0.8,
       0.4 and 2.1 minutes. The whole job took 46.1 and 33.8 minutes.
     - low
     - The decks keep only the vectors that their measures read, which
       saved about an eighth of the run time of a SABL bench. The 5 ps step,
       the 8 ns cycle and the three release times stay, because the
       one-point checks show the 8 ns cycle is needed at the history limit.
     - ``.ci/run`` prints the minutes of every step; the check's own
       seconds are in the signoff output.

8. Balanced SABL layouts
========================

The cases below cover the fourth review of the plan (its items 15 to 19)
and what came up while the SABL gates were drawn again as a true half, its
mirror image and a crossover. That construction stands on branch
balanced-sabl-wip (commit 89bf1a9) and is not merged, because the routed
block did not finish with its cells (case 8.17); main keeps the first
layouts, whose energy figures are those of the CI run of commit 5098d1d
(datasheet, Section 6), and gains the figures, benches, checks and repairs
that the cases below name. A case fixed on the branch only says so.

Before anything was redrawn, groups of coupling capacitors were removed
from or equalised in the extracted netlists of commit 5098d1d, one group at
a time, and the energy bench was run again on each copy
(``bench/energy/diagnose.py``, which writes ``doc/coupling_diagnosis.rst``
with every group and the exact commands). The following table gives the
groups that decide the spread, at typ.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Group changed
     - and2 NED (%)
     - and2 history (%)
     - xor2 NED (%)
     - xor2 history (%)
   * - none (extracted netlist)
     - 9.47
     - 4.45
     - 6.03
     - 3.98
   * - (a) inputs to the precharged nets removed
     - 3.18
     - 1.94
     - 5.09
     - 2.10
   * - (f) every capacitor on an input removed
     - 7.13
     - 2.59
     - 1.45
     - 0.95
   * - (j) every complementary pair equalised
     - 4.54
     - 0.88
     - 1.93
     - 0.48
   * - (f) and (j) together
     - 1.59
     - 0.67
     - 0.03
     - 0.02
   * - (l) every coupling capacitor removed
     - 1.26
     - 0.52
     - 0.00
     - 0.00

Groups that touch one kind of net alone (inputs to Y, to CLK, to each
other, to the supplies, or the couplings of Y, SEN or CLK) changed the
spread by less than (a) or raised it, because their terms partly cancel
the unequal coupling of the input rails. The input pairs and the
complementary pairs as a whole decide the spread, and sabl_and2_x1 keeps
1.26 percent with no coupling at all, which its devices alone give.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 8.1
     - Fourth review, item 15. An encoder resolved at the rising edge on
       the d it held before, while the Verilog model and the A-to-Y arc
       follow the new d, and no check in OpenSTA looked at the encoder's
       CLK.
     - high
     - None in this step. The encoders, the register and the block's
       OpenSTA run belong to the demonstrator, which is not written yet.
     - The routed block simulation and the data checks of the OpenSTA run
       of the block, at both corners; ``plan:timing:encoder_data_check``
       and ``plan:block:demonstrator`` in ``signoff/pending``.
   * - 8.2
     - Fourth review, item 16. Equal totals could not meet the history
       limit: a falling input rail draws VDD squared times its coupling to
       the nets held at VDD, and 0.02 fF of difference costs the whole
       limit. The drawn gates differed by 0.43 to 2.0 fF (diagnosis above).
     - high
     - The balance benches print ``coupling_fF`` and ``pair_pct``
       (``bench/balance/balance.py``) and both gates have project rows of
       0.02 fF and 1 percent. On branch balanced-sabl-wip both rails of
       every input pair are drawn as mirror images from their pins at the
       centre line to their gates; the first layouts of main miss both rows
       (1.15 and 2.01 fF).
     - ``signoff run`` spec rows ``sabl_*_coupling_balance`` and
       ``sabl_*_pair_balance``; ``tests/balance_test.py``.
   * - 8.3
     - Fourth review, item 17. A drawn mirror shorts the cross-coupled
       sense pair, because the wire that takes SEN_N to the true half's
       sense gates has an image that takes SEN across at the same place.
       The top-node joins break the mirror the same way.
     - high
     - On branch balanced-sabl-wip, every net with devices on both sides of
       the centre line is routed as three parts, one in each half and a join between two Metal2 stubs
       on the middle rows. The parts in the halves are routed in mirror
       pairs. The joins of SEN and SEN_N, and of TOP and TOP_N, are each a
       straight Metal1 wire, the true net's some rows above the middle row
       and the false net's as many below, so each pair is a point image
       about the cell's centre point with equal layers, length and vias.
       No shield tracks are drawn beside them, because the middle rows
       hold the stubs of the other joins, and the coupling row judges the
       crossover instead.
     - On the branch, ``synth-1.1`` and ``synth-1.2`` (every part outside
       the joins mirrored), ``synth-1.13`` (equal wires of each input
       pair), ``synth-1.14`` (point images) and ``synth-1.17`` (the report
       itself). On main the first layouts stand, and ``synth-1.1`` and
       ``synth-1.2`` stay listed misses.
   * - 8.4
     - Fourth review, item 18. Drawing every cell in one Magic process and
       redrawing cells in the tests did not fit two cores.
     - high
     - ``make cells`` now draws one Magic a cell, as many at a time as
       there are cores. The suites still draw the SABL gates of their own,
       because ``make test`` runs before ``make cells`` on a fresh clone and
       in CI; the branch lets ``tests/synth.test`` read the gates of
       ``make cells`` instead.
     - ``.ci/run`` under ``taskset -c 0,1`` prints the minutes of every
       step (closing note of this change).
   * - 8.5
     - Fourth review, item 19. Released at 0 ns after the falling edge, a
       clocked stand-in of the flip-flop captured nothing, so a spread
       judged at the earliest release would be judged on a failed capture.
     - medium
     - None in this step. dr_dff_x1 is the next cell.
     - The capture row of the dr_dff_x1 energy bench at both corners;
       ``plan:cell:dr_dff_x1`` and ``plan:spec:dr_dff_x1_spread``.
   * - 8.6
     - With every coupling capacitor removed from its extracted netlist,
       sabl_and2_x1 of commit 5098d1d still spread its energy by 1.26
       percent, and so did the balanced layout with dummies and the internal
       precharge (1.22 percent). The AND conducts from its true top node
       through one path of two devices and from its false one through three,
       so the sense pair resolves differently with the output.
     - high
     - On the branch sabl_and2_x1 is drawn with ``-precharge dual``, which
       removed the charge that its internal nodes kept from the previous
       inputs (history spread 0.90 against 2.0 percent on the same layout at
       typ). The remaining spread of the function itself stays a miss.
     - ``signoff run`` spec row ``sabl_and2_x1_energy_spread`` (pending);
       the coupling-free run by ``bench/energy/couplings.py --remove-net
       '*'`` in the closing note of this change.
   * - 8.7
     - A DPDN is its own mirror image only for self-dual functions, and the
       AND2 has one device on its true top node against three on its false
       one. A dummy that takes only a gate and a drain would leave its
       source floating, and a floating node takes charge only when its
       gate's rail was high in the previous cycle, which is a history term.
     - high
     - On the branch, the mirror takes every input rail to its complement,
       TOP to TOP_N and the nodes of each level pairwise to each other. Every device
       whose image is no device of the network gets a dummy there, with the
       image's gate and drain, and the dummies on one drain share one
       source node. They then come in pairs on complementary rails, so the
       shared node is joined to its drain in every evaluation, and both
       rails of every input keep equal gate counts.
     - ``tests/odd.test``-style switch check of every drawn network
       (``od::switch_check`` in ``od::synth``); lvs of both gates.
   * - 8.8
     - With a root node for each side's footer and no internal precharge,
       the root of a side took charge during the release only when the
       released inputs had left that side's devices on, and the spread of
       sabl_and2_x1 rose from 5.6 to 6.2 percent in a trial layout.
     - medium
     - On the branch, each footer feeds a root node of its own only where
       the internal precharge sets both roots in every cycle; otherwise the root stays
       one node and is joined across the centre line.
     - Energy bench of both gates (both now have the internal precharge).
   * - 8.9
     - In the centre arrangement the DPDN of sabl_xor2_x1, with four
       dummies and two shared dummy nodes, routed but did not mirror, and
       the three-input functions of ``make extra`` left 26 to 40 nets in
       conflict after five rounds.
     - high
     - On the branch, ``od::synth`` draws the edge arrangement first, with the sense
       devices and inverters at the centre line and the DPDN outside them;
       then the first input order with the mirror that needs the fewest
       dummies, in which an input may go to itself; then the centre
       arrangement, kept only where every part outside the joins mirrors;
       then the next two orders in the edge arrangement. An attempt is given
       up when more than 24 nets clash after five rounds. Both library gates
       are drawn in the edge arrangement, sabl_xor2_x1 with the fewest
       dummies (none), so the rails of its B are not mirror images.
       On the branch sabl_oa21_x1, sabl_xor3_x1 and sabl_ao21_x1 do not
       draw; drawing them needs the shared diffusion and a denser routing
       grid. On main they draw with the first construction, as before.
     - ``make extra`` on the branch (its misses).
   * - 8.10
     - The negotiated router dropped a mirror pair for good once both nets
       clashed with anything after the sixth round, and its last resort
       routed every net alone, so pairs that had routed as mirror images
       came out unpaired.
     - medium
     - On the branch, a pair is dropped only when it clashes with its own
       image, and the last resort routes a pair again as a pair first. The router stops
       negotiating after ten rounds without fewer clashing nets, keeps the
       cut spacing between the parts of one net, and leaves the crossover,
       which has no terminals of its own, in place.
     - The mirror report of each gate on the branch.
   * - 8.11
     - A slow setup deck of the characteriser stopped at its first time
       step with KLU on the balanced sabl_and2_x1 ("timestep too small"),
       and a run with 1 fS from every node to ground stopped at typ
       instead. A shunt of 10 fS and more ran, but would add some 8 pA to
       leakage figures of 0.02 to 0.6 pA.
     - medium
     - A run that stops on a time step too small is run once more with
       ngspice's own sparse solver, and the deck is rewritten so that it
       shows the solver of its log. No shunt is added.
     - ``make lib``; ``char-2.7`` and ``char-2.8``.
   * - 8.12
     - signoff refused a bench that read the input pin capacitances from the
       committed Liberty, because a command bench must read the extracted
       netlist it judges. The simulation that replaced it found the Liberty
       below the worst legal state by 31 to 55 percent, because the
       characteriser measures pin capacitance with CLK low only.
     - medium
     - ``bench/balance/pincap.py`` simulates the rise and fall capacitance of
       every input pin on the extracted netlist over every legal state with
       CLK low and high, judges the pin pairs on the worst, and prints the
       difference from the Liberty on the characteriser's own states
       (0.1 to 0.7 percent). The characteriser's states are not changed in
       this step.
     - ``tests/libpairs_test.py``; spec rows ``sabl_*_input_pin_pairs``.
   * - 8.13
     - The diagnosis found that the steps of sabl_xor2_x1's energies with
       the previous state of an input match VDD squared times the input
       rails' coupling difference only once their coupling to VDD is counted
       as well (18.8 fJ against 18.7 measured, and 21.9 without).
     - low
     - None. The coupling row keeps the plan's definition, over the nets
       held at VDD by the precharge, and the diagnosis table prints both.
     - ``doc/coupling_diagnosis.rst``.
   * - 8.14
     - A test body that set a global named ``report`` made ``tests/all.tcl``
       fail to read the results of the suites, and the Magic process that
       runs it still ended with exit status 0, so ``make test`` passed
       without a verdict.
     - high
     - ``tests/all.tcl`` keeps the list of misses and the file of the
       results in a namespace of its own, and stops with exit status 1 when
       the results can't be read. The test on the branch uses another name.
     - ``make test``.
   * - 8.15
     - With its input pins one pair above the other and Metal3 of the cell
       crossing the centre line on the lower row of each pin, detailed
       routing of the block found no valid access pattern for either SABL
       gate (DRT-0085): the two pins of a pair sit on adjacent tracks and
       need their Via2 on different rows.
     - high
     - On the branch, one router row stays free between two pin pairs, Metal3 of the cell
       crosses the centre line only there, and it stays off both rows of
       every pin.
     - ``make block``; signoff's routed check.
   * - 8.16
     - The balanced gates first came out 79 to 81 sites wide, and the
       block's tap rows, whose taps stand at most 36 sites apart, hold no
       cell wider than 68 sites between two taps, so detailed placement of
       the block failed (DPL-0036).
     - high
     - On the branch, ``od::synth`` leaves two free tracks at the centre line for each net
       with devices on both sides, at least four, and no more than keep the
       cell within 68 sites; the joins that do not cross straight take
       their stubs among the devices. The gates are 67 and 63 sites wide.
     - ``make block``.
   * - 8.17
     - With the balanced gates of the branch (67 and 63 sites, input pins one
       pair above the other at the centre line, CLK pins on both sides),
       OpenROAD placed the block and found valid pin access, but its
       detailed router spent 13 minutes and 76 CPU-minutes in the pin query
       of the global route guides without finishing, against 0.3 minutes
       for the first layouts.
     - high
     - None in this step. The branch is not merged, main keeps the first
       layouts, and ``plan:layout:balanced_sabl`` holds the construction
       open with the figures of the branch.
     - ``make block`` on branch balanced-sabl-wip.
