Design review table
===================

This table tells you, for each finding of the reviews of the plan, which test
or run of the project covers it, or which row of ``signoff/pending`` holds it
while the part it concerns is not built.  The findings themselves, with their
failing cases, are in "Design review of the plan, first round" (DR-1 to
DR-14, its later findings DR-15 to DR-19 and its third turn DR-20 to DR-24);
the second review's four cases follow the table.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 72 20

   * - ID
     - covered by
     - status
   * - DR-1
     - The template's HVTP band (y 2.34 to 2.72) and an LVTN that stays off
       VGND.  The seam study puts every ``ag_`` cell with every kit neighbour
       in two rows mirrored about VPWR and about VGND, in both orders and
       flips, under the kit's KLayout deck; the band-free copies stay in as
       the known failing case (``make seam``; test seam-3.1).
     - built
   * - DR-2
     - ``ag_tdl_1`` pulsed, its hold measured like window_hold.
     - pending: ``agtrip:ag_tdl_1``
   * - DR-3
     - ``cells/xschemrc`` sets ``lvs_netlist 1`` and
       ``scripts/xschem_cdl.sh`` rewrites line 1 relative to the repository;
       tests cdl-1.1 and cdl-1.2 build the CDL in two copies at different
       paths, and ``[[rebuilt]]`` compares the committed CDL with a fresh
       build.
     - built
   * - DR-4
     - Block test period chosen with delta and the aperture to spare.
     - pending: ``agtrip:block_err``
   * - DR-5
     - Hold repair margin is the budget less the endpoint's Liberty hold.
     - pending: ``agtrip:block``
   * - DR-6
     - The ERR trial configuration before ``ag_edfxtp_1`` is drawn.
     - pending: ``agtrip:err_trial``
   * - DR-7
     - window_ns and window_hold_ns bisected directly.
     - pending: ``agtrip:window_bench``
   * - DR-8
     - Delayed-clock cut in schematic and layout; undecided levels fail.
     - pending: ``agtrip:fault:delayed_clock_cut``
   * - DR-9
     - The seam study's Magic DRC selects ``drc(full)``, then ``drc
       euclidean on``, ``drc check``, ``drc catchup`` and ``drc count
       total``, and fails on a line it cannot parse (``make seam``, the kit
       pair).
     - built
   * - DR-10
     - Every time quantity of a corner follows ``ag_inv_1``'s FO4 measured
       first at that corner (``char/run.tcl scale``); each point's maximum
       step is its input slew over 20, so a session costs the same time
       points at tt and ss (95,304 and 95,226 for ``ag_inv_1``, ``make
       char`` at 10bfcf3); each session prints its CPU seconds and time
       points; test char-3.1 compares the FO4 point with a run at a quarter
       of the step.  Bracketed bisection and 3 x 3 constraint grids come
       with the first flop.
     - built for the combinational cells; pending: ``agtrip:ag_dfxtp_1``
   * - DR-11
     - Block transient at ss only, state by ``.ic``, two one-thread runs.
     - pending: ``agtrip:block_err``
   * - DR-12
     - Vmin bench timed from ``ag_inv_1``'s FO4 at the supply tried.
     - pending: ``agtrip:vmin_bench``
   * - DR-13
     - The PSDM fault's ``build`` is ``make cells`` (layout only); the block
       reading the committed ``lib/`` and ``lef/`` comes with the block.
     - built for the PSDM fault; pending: ``agtrip:block``
   * - DR-14
     - The next release's corners with their own rows, time scaled from FO4.
     - pending: ``agtrip:next:corners_045v``, ``agtrip:next:corners_temp``
   * - DR-15
     - The sizing study picks the least worst-arc delay at ss under FO2 and
       FO4 plus 1 fF (``make sizing`` at 8e10cc7, its decks from the
       characteriser's deck writer).  On the extracted netlists (``make
       sizing-extracted`` at 8e10cc7) the worst arc at ss FO4 fell from
       393.9 to 182.9 ns (inverter), 456.9 to 250.2 ns (nand2) and 2266.2
       to 587.8 ns (xor2, now four nand2).  The ledger's path probe (``make
       path`` at 8e10cc7) sums 1796.3 ns at ss with a dual-rail prefix carry
       and the sum with clr in one a22oi; a ripple carry sums 3457.2 ns.
       Planning figures: the flops and the cells not drawn yet are probe
       netlists.  The adder's worst path from the committed
       Liberty (``make block`` at 25a83e4, "Adder timing at ss"): 1543.9 ns
       at ss with the three drawn cells and no wires, 2362.7 ns with the
       ledger's flop allowance, against the 2000 ns period.
     - built; pending for the cells the ledger needs: ``agtrip:ag_dfxbp_1``,
       ``agtrip:ag_o21ai_1``, ``agtrip:ag_a22oi_1``, and for the adder's
       period: ``agtrip:adder_timing``
   * - DR-16
     - ``ag_edfxtp_1``'s comparator reads the master latch's stored node, or
       is enabled past the worst CLK-to-Q; the window bench's early-D case.
     - pending: ``agtrip:ag_edfxtp_1``
   * - DR-17
     - Aperture of at most 70 ns at ss on the extracted cell, probed before
       the cell is drawn.
     - pending: ``agtrip:window_bench``
   * - DR-18
     - Delta between OpenSTA and ngspice within 50 ns at ss on a chain of
       cells.  The chain bench ("Characterisation at 0.5 V", section "Path
       accuracy") times four random ten-stage chains of the three cells on
       their extracted netlists.  With charge over swing as pin capacitance
       (``make chain`` at 8e10cc7) OpenSTA was 159 to 222 ns over ngspice at
       ss; with each pin's delay-equivalent capacitance (``make chain`` at
       f92f063) it is +18.7 to +68.6 ns at ss, three of eight launches over
       50 ns, and -0.0 to +19.6 ns at tt; test chain-5.1 holds chain 4 at tt
       within 25 ns.
     - built; pending: ``agtrip:chain_delta``
   * - DR-19
     - A CPU ledger of at most 90 CPU-minutes for a whole CI run, with
       ``signoff``'s re-simulation as its own row: "CI budget" gives the
       characterisation by cell and corner, the re-simulation, the
       projection to every cell of the plan and the CI wall times on 8 and
       2 cores at this landing.
     - built for the three cells; pending until the block, its error test
       and the Vmin bench are measured: ``agtrip:cpu_ledger``
   * - DR-20
     - A fourth window figure, window_open, bisected like the others by the
       window bench; the comparator samples only after the master's worst
       recovery; the block test keeps late endpoints inside [window_open +
       delta, window_ns - delta] and every endpoint out of delta of [T -
       setup, T + window_open]; the cell is drawn to keep that band narrow.
     - pending: ``agtrip:window_bench``, ``agtrip:ag_edfxtp_1``,
       ``agtrip:block_err``
   * - DR-21
     - Delta is 50 ns absolute on the tested block's worst path, first
       measured on a chain of cells; the block error test runs on a block of
       the adder cells and the Q/Q_N flop, which can meet the spec period.
     - pending: ``agtrip:chain_delta``, ``agtrip:block_err``
   * - DR-22
     - The window bench and the block test drive the clock pin with one
       stated edge, the routed block's from OpenSTA; until ``ag_inv_4``
       exists the block's clock port carries it in OpenSTA
       (``set_input_transition``) and in ngspice alike.
     - pending: ``agtrip:window_bench``, ``agtrip:block_err``
   * - DR-23
     - The Vmin bench times a sequential cell from its own CLK-to-Q measured
       first at the supply tried, with a test case of a cell slower than FO4
       predicts.
     - pending: ``agtrip:vmin_bench``
   * - DR-24
     - The pin capacitance the Liberty states is the linear capacitor that
       gives an ``ag_inv_1`` the 50% delay of four gates on the pin
       ("Characterisation at 0.5 V", section "Conventions"; ``make char`` at
       f92f063), within 2% of a second simulation (test char-8.1); the rest of
       the pin's charge is the input pin's own internal energy.  Tests
       power-6 to power-9 compare one net's energy a cycle (``ag_inv_1``
       into four ``ag_inv_1`` and 1 fF) from ``report_power`` with ngspice's
       supply charge on freshly extracted netlists at tt and ss, within 5%;
       a pin capacitance at 0.90 or 0.81 of charge with no input energy
       fails.
     - built: tests char-8.1, power-6 to power-9

Second review: four cases
-------------------------

Case 1: ag_tdl_1's Liberty setup would call "on time" what its ERR flags
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Held for the plan.  The setup criterion of the architecture (Q takes the
wrong value) fits a flop, not a pulsed latch: while the pulse is open Q is
right and ERR rises, so a late carry would show positive slack in OpenSTA and
still raise ERR, and the block test would count it as a mismatch.

Rule for the part: for ag_tdl_1 the setup against CLK's rise is the latest D
change that raises no ERR; OpenSTA's late list uses it, and the window bench
checks it (works at the figure, fails 30% short).  Status: not built yet
(``agtrip:ag_tdl_1``, ``agtrip:case4-1``).

Case 2: flush LVTN against the kit's gates and HVTP
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Held in part, and fixed in the template.  Measured on the kit's GDS (all
one-row cells with a gate, ``rules/sky130.tcl`` part 2): kit nfet gates start
0.235 um above VGND, so an LVTN reaching y = -0.19 lay 0.045 um from them
(lvtn.3a asks 0.18); an LVTN up to y = 1.015 lay 0.235 um from a neighbour's
HVTP, which starts at y = 1.25 flush to the shared edge (lvtn.9 asks 0.38).
The side claim did not hold: the kit's gates are at least 0.395 um from their
cell edges (it is the kit's diffusion that comes to 0.135 um).

Fix: the template's LVTN is a rectangle inset from the left and right edges
by tpl.lvtn_x = 0.26 um and from VGND by tpl.lvtn_y0 = 0.19 um, up to
tpl.lvtn_y1 = 0.97 um (each derived in ``rules/sky130.tcl`` from lvtn.2,
lvtn.4b and lvtn.9 and the kit's edge numbers); every nfet_01v8_lvt gate sits
inside it by lvtn.4b.  Two ag_ cells then keep lvtn.2 across any edge or
rail, and the kit's gates and HVTP keep lvtn.3a and lvtn.9 from it.  The seam
study checks the drawn-mask distances that neither the kit's KLayout deck nor
Magic's device-to-device rules state (lvtn.3a, lvtn.4b, lvtn.9, hvtp.4) on
two-row mirrored arrays of every ag_ cell with every kit neighbour
(``studies/seam``, ``tests/seam.test``); the kit's deck judges lvtn.2 on the
same arrays.

Case 3: ag_tdl_1 has no minimum detection window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Held for the plan: the window row measures ag_edfxtp_1 only, so a short
ag_tdl_1 pulse would let a late carry be captured wrong with ERR low.

Rule for the part: ag_tdl_1 flags every D change up to at least 200 ns after
CLK rises at ss, with its hold (earliest change never flagged) at most 300 ns;
both measured by the window bench, which fails otherwise.  Status: not built
yet (``agtrip:ag_tdl_1``, ``agtrip:case4-3``).

Case 4: Liberty setup at the edge of failure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Held for the plan: with setup at the last point where Q is right, CLK-to-Q
there can be far longer than the delay table says, and the next stage's path
starts late although OpenSTA shows slack.

Rule for the part: the Liberty setup of ag_dfxtp_1 (and of ag_edfxtp_1's Q)
is where CLK-to-Q has grown by at most 10% over its value with early D, and
the cell still fails 30% short of it; the wrong-value point is kept as a
separate figure for the block test.  The flop sizing bench finds setup by
this criterion at schematic level (``make flop``; tests flop-1.x to flop-5.x);
the check 30% short of it and the wrong-value figure wait for the
characteriser's sequential benches.  Status: not built yet
(``agtrip:ag_dfxtp_1``, ``agtrip:case4-4``).
