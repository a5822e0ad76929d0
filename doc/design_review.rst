Design review
=============

The tapline plan was examined in a design review before any cell was drawn
(Design review of the tapline plan). Every finding changed the plan, and every
change must be shown to hold in the built design by a run or a test. The tables
below give, for each finding, the case that fails without the change, its
severity, the fix and the run that covers it.

A run that does not exist yet is named by its key on the pending list, and it
stays there until the part that it guards is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A clamp gate coupled from the signal cannot tell a normal edge from a
       4 V stress edge. The coupling ratio would have to lie between 0.200 and
       0.208, and at ff (1.32 V edges) no ratio works.
     - high
     - The clamp gate is tied through its gate resistor to ``VSSD``, so the
       clamp conducts while the digital ground is above the quiet ground and
       never on a signal edge.
     - Row ``rx_input_current`` of bench ``rx_offset`` (0.2 V of ground
       offset at every corner, −40 °C and 125 °C), and row ``crossing_ratio``
       of the crossing bench, at most 0.35 (CI run of commit b04775a)
   * - R2
     - The kit's antenna-diode models carry about 2e5 Ω·µm² of series
       resistance, so a 10 µm square link is a 1.6 to 2.1 kΩ resistor and a
       500 V discharge drops about 260 V across it.
     - high
     - The link is made of the kit's ESD diodes (``diodevss_2kv`` and
       ``diodevdd_2kv``, about 5.7 and 8.3 Ω), drawn with the ``esd`` PCell and
       signed off on the project's own extraction.
     - ``tests/test_crossing.py`` compares the crossing deck's ``VSSD``
       minus ``VSSQ`` peak at ±500 V with the kit link's DC drop at the peak
       current plus the bus drops of the CDM dissertation, Section 2.5,
       Equation 2.1 (schematic, tt). The drawn link waits:
       ``plan:cell:tapline_apd_1``, ``plan:bench:apd_link`` (drop at 1.33 A)
   * - R3
     - A receiver is about 20 µm wide, so two do not fit a 48-site slice, and a
       slice wide enough for both leaves its middle more than 20 µm from a tie
       (LU.a, LU.b).
     - high
     - Each receiver has its own slice, the pitch is 56 sites until the
       receiver and the 4:1 multiplexer are drawn, and a slice wider than 40 µm
       gets a tap/end leaf in its middle.
     - ``plan:cell:tapline_rx_1``, ``plan:macro:tapline_bringup`` (drc)
   * - R4
     - At negative polarity, with the driver input at ``VSSD`` and ``VDDD``
       floating, the receiver gate hardly moves with or without the clamp, so a
       dead clamp passes the ratio row.
     - high
     - The digital domain has 100 pF and a rail clamp, the driver input is tied
       low and high in turn, magnitudes count, the bare receiver must see at
       least 1 V, and the source has a 2 ns and a 10 ns rise.
     - Rows ``crossing_stress`` (without clamps at least 2.00 V at 500 V
       and above) and ``crossing_ratio`` of the crossing bench, with the
       driver input low and high and both rises, at tt, ss and ff (CI run of
       commit b04775a)
   * - R5
     - The unit-step estimate counted two stages, so a correct step of about
       55 ps would be compared with about 110 ps.
     - high
     - Each step is compared with one Liberty ``A`` to ``Y`` delay of
       ``tapline_dly_1`` at the hop load and slew.
     - ``plan:spec:unit_step_estimate``
   * - R6
     - With a one-site halo, a kit cell's NWell comes within 0.24 µm of the
       macro's, where NWells on different nets need 1.80 µm (NW.b1).
     - high
     - The macro outline includes 5 empty sites on each side and one empty row
       at the top and bottom.
     - ``plan:macro:halo_drc`` (drc of the macro with kit cells placed against
       its outline)
   * - R7
     - The CI budget filled 60 minutes exactly on 2 cores before installs, and
       the count of runs could reach 200 core-minutes.
     - high
     - CI stays under 40 minutes on 8 cores. Each issue times and counts its
       runs, an arc is characterised in one ngspice process with a secant
       search, radar rows run at tt and ss, and no job takes more than a third
       of the budget.
     - the stage times that ``make test`` prints (``== stage NAME: N s``)
   * - R8
     - Package and die ring near 2 to 3 GHz with a Q of 40 or more, so a single
       clock frequency passes or fails the ripple ratio depending on where its
       harmonic lands.
     - medium
     - The ripple bench sweeps the clock from 100 MHz to 1 GHz and compares the
       worst ripple of each variant, the decap's series resistance is stated,
       and the second estimate is taken well below resonance.
     - ``plan:bench:ripple``, ``plan:spec:ripple_ratio``
   * - R9
     - The platform's default fill list places ``sg13g2_decap_4`` and
       ``sg13g2_decap_8``, which can break M1.b and put a gate oxide on a rail.
     - medium
     - The routed block is filled with fill cells only.
     - ``plan:block:routed``, ``plan:check:gate_oxide``

The smaller points of the first review changed the plan as follows.

.. list-table::
   :header-rows: 1
   :widths: 35 40 25

   * - Point
     - Change
     - Covered by
   * - The radar macro was counted with eight DCAP slices.
     - It has ten, so 60 slices above the link.
     - ``plan:macro:tapline_radar``
   * - A pending row for the kit-diode link in the crossing bench would have
       nothing failing under it.
     - The stand-in is a project row of the pending list instead.
     - ``plan:project:kit_diode_link``
   * - First-level multiplexer outputs differ by about 23 µm of Metal2 at each
       group boundary, which shortens those steps by 6 to 13 ps at tt.
     - The wires between multiplexer levels are drawn with equal length.
     - ``plan:tool:tiler``, ``plan:bench:delay_bringup``
   * - A single-via Metal2 landing pad in the supply stacks is below the
       Metal2 minimum area of 0.144 µm² (Mn.d).
     - The pads are drawn to the minimum area.
     - ``plan:macro:tapline_bringup`` (drc)

Second review
-------------

A second review raised three cases against the plan. The first two
were run as short schematic-level ngspice decks on the kit's models. The decks
are in ``studies/review``, and ``studies/review/run.sh`` runs them in
``build/studies/review`` and prints every result line. Each figure below names
its deck, and the deck name carries the corner.

.. list-table::
   :header-rows: 1
   :widths: 24 10 26 22 18

   * - Case
     - Held
     - Run and figure
     - Rule for the unbuilt part
     - Covered by
   * - The clamp's own gate oxide takes the full ground stress, and no row
       measures it.
     - yes
     - In ``clamp_oxide_ff`` the clamp gate-source peak is 3.99 V at a 4 V
       step and 11.60 V at 2000 V, while the receiver gate stays at 0.43 V and
       0.85 V.
     - Every thin-oxide gate of ``tapline_rx_1`` within 1.65 V, clamp gate
       bounded to ``VSSQ``.
     - ``tapline_rx_1`` is drawn with the divider and the MOS bound of the
       receiver revision, and signoff ``lvs`` matches its 18 devices. The
       rerun of the crossing study gives a clamp gate-source peak of 1.43 V
       at +2000 V (``crossing_ss_plan``). Row ``crossing_oxide`` of the
       crossing bench in ``signoff/macro.toml`` probes every thin oxide of
       the extracted receiver at tt, ss and ff. In the CI run of commit
       b04775a the worst within the discharge is 1.54 V (``MCLAMP`` gate to
       source, ss, +2000 V, 2 ns), but
       after a negative stress with the driver input low it reaches 1.99 V
       at ff (finding X1 below), so the row is open:
       ``macro:spec:crossing_oxide``.
   * - A ground step during an ``SCK`` edge shifts the code twice.
     - yes
     - In ``sck_double_shift_ff`` a rising edge shifts twice for steps
       starting from 1.97 to 2.01 ns, and a falling edge shifts once for steps
       starting from 2.31 to 2.34 ns.
     - Hysteresis of at least 0.25 V in the first stage, one shift per rising
       edge under 0.2 V ground steps.
     - ``signoff run signoff/macro.toml``, rows ``rx_hysteresis``,
       ``rx_threshold_low``, ``rx_threshold_high``, ``sck_single_shift`` and
       ``sck_no_false_shift`` on the extracted receiver at tt, ss and ff,
       each at −40 °C and 125 °C, and the fault
       ``rx_trigger_feedback_narrow``. The macro datasheet waits:
       ``plan:doc:macro_datasheet``.
   * - The serial bit order of the tap code is not defined.
     - yes
     - No run is needed. The Tapline architecture, Signal flow and Slices and
       the macro, gives no order.
     - Most significant bit first, bit 0 in the flip-flop nearest ``SDI``.
     - ``plan:doc:macro_datasheet``, ``plan:test:tiler_bit_order``,
       ``plan:bench:delay_bringup``

Clamp gate oxide
~~~~~~~~~~~~~~~~

The clamp gate follows ``VSSD`` through its 20 kΩ gate resistor, and no steady
current flows in that resistor. In a ground stress the clamp's thin oxide
therefore carries the whole difference between ``VSSD`` and ``VSSQ``, while the
crossing rows (the Tapline architecture, Benches) look only at the receiver
NMOS gate, which the clamp holds low.

The decks stress ``VSSD`` in two ways, with ``VSSQ`` grounded and both supplies
unpowered. The first is a 4 V step held for 250 ns, the stress figure of the
plan. The second is the human-body network charged to 2000 V, with a 2 ns and a
10 ns rise,
discharged into ``VSSD`` through the kit's ``diodevdd_2kv`` and
``diodevss_2kv`` models as the link. Bus resistances are left out, and the
driver input is tied high. The planned clamp's gate voltage hardly depends on
the corner. The ff corner (−40 °C) gives the highest junction forward drop, so
it is the worst corner for a diode bound, and the ss corner (125 °C) gives the
weakest clamp, so it is the worst for conduction.

.. list-table:: Planned clamp, ``clamp_oxide_ff`` (V)
   :header-rows: 1

   * - Stress
     - ``VSSD`` peak
     - Clamp gate-source
     - Clamp gate-drain
     - Receiver gate
   * - 4 V step, positive
     - 4.00
     - 3.99
     - 3.88
     - 0.43
   * - 4 V step, negative
     - −4.00
     - 4.00
     - 3.02
     - −1.00
   * - 2000 V, 10 ns rise, positive
     - 11.05
     - 11.04
     - 10.57
     - 0.60
   * - 2000 V, 2 ns rise, positive
     - 11.63
     - 11.60
     - 11.09
     - 0.85
   * - 2000 V, 10 ns rise, negative
     - −8.11
     - 8.10
     - 7.09
     - −1.02
   * - 2000 V, 2 ns rise, negative
     - −8.50
     - 8.49
     - 7.47
     - −1.02

The case held, and it is worse than the plan's 4 V figure suggests, because the
kit's link models put 11.6 V between the grounds at 2000 V. ``clamp_oxide_ss``
gives the same clamp gate voltage to within 0.05 V.

Junction diodes from the clamp gate to ``VSSQ`` (``dantenna`` and
``dpantenna``, square, after the gate resistor) bound the clamp gate, but they
also remove the drive that lets the clamp pull the receiver gate down. The
wide variant is a 120 µm clamp behind 1 kΩ with a 40 kΩ gate resistor and
8 µm diodes.

.. list-table:: Bounded clamp, positive stress, gate-source / gate-drain / receiver gate (V)
   :header-rows: 1

   * - Variant and stress
     - ``clamp_oxide_ff``
     - ``clamp_oxide_ss``
   * - 5 µm diodes, 4 V step
     - 1.74 / 1.60 / 0.88
     - 1.53 / 1.33 / 1.18
   * - 10 µm diodes, 4 V step
     - 1.19 / 1.55 / 2.16
     - 0.96 / 2.17 / 2.78
   * - 10 µm diodes, 2000 V, 10 ns rise
     - 1.83 / 1.28 / 1.72
     - 1.56 / 1.64 / 3.20
   * - 10 µm diodes, 2000 V, 2 ns rise
     - 1.88 / 2.66 / 3.31
     - 1.61 / 3.29 / 3.96
   * - wide, 2000 V, 10 ns rise
     - 1.64 / 1.60 / 1.26
     - 1.38 / 1.32 / 1.45
   * - wide, 2000 V, 2 ns rise
     - 1.68 / 1.63 / 1.71
     - 1.41 / 1.39 / 1.94

At negative stress every bounded variant keeps the clamp gate within 1.84 V and
the receiver gate no lower than −1.03 V. With the planned clamp and resistors, a
diode large enough to hold the clamp gate near 1 V moves the stress to the
receiver gate (10 µm), and a smaller one leaves the clamp gate above 1.65 V at
ff (5 µm). The wide variant stays within 1.65 V at the 10 ns rise and exceeds it
at the 2 ns rise, so the fast row is the one that sizes the receiver. Note that
the kit's
antenna-diode models are fitted in reverse bias (finding R2), so the forward
bound in these decks is a model figure that the drawn cell's sign-off must
confirm.

With the driver input tied low instead, a negative 2000 V pulse charges the
digital domain through the receiver, because its ideal-diode rail clamp conducts
one way only. The receiver gate then reaches +1.51 V late in the pulse
(``clamp_oxide_ff``, ``slow_down_plan_low``). The crossing bench must report the
driver state that sets each peak.

``tapline_rx_1`` must now carry this rule. Every thin-oxide gate of the
receiver, the clamp's included, stays within 1.65 V of its source, drain and
bulk at every crossing row (each level, polarity, rise, corner and driver
state). 1.65 V is the thin-oxide gate-source maximum in the SG13G2 Process
Specification, Sections 2.1 and 2.2, taken because the kit gives no figure for
a pulse of 100 ns. The clamp gate is bounded to ``VSSQ`` and does not follow
``VSSD`` freely, and the clamp, its gate resistor, the bounding devices and the
series resistor are sized together against the 2000 V, 2 ns row. The crossing
bench reports the clamp's gate-source and gate-drain peaks beside the receiver
NMOS gate. ``tapline_rx_bare`` is exempt, because it exists to show the
unprotected stress.

Ground step during an ``SCK`` edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planned receiver is a plain inverter pair behind 500 Ω with an input corner
above 10 GHz, so a ground step reaches its input unfiltered. In the rising case,
``VSSD`` sits 0.2 V above ``VSSQ``, ``SCK`` rises by the supply in 2.4 ns
(1.0 to 3.4 ns), and ``VSSD`` falls to ``VSSQ`` in 0.1 ns. In the falling case
``VSSD`` rises by 0.2 V during a falling edge, and any rising ``Y`` is an extra
shift. The decks start the step every 10 ps around the moment ``Y`` switches.
ff is the worst corner, and its window is the widest.

.. list-table:: Step start times that give a wrong shift count
   :header-rows: 1

   * - Deck
     - Rising edge, two shifts
     - Falling edge, one extra shift
   * - ``sck_double_shift_ff``
     - 1.97 to 2.01 ns
     - 2.31 to 2.34 ns
   * - ``sck_double_shift_tt``
     - 1.99 to 2.00 ns
     - 2.37 to 2.38 ns

The window is a few tens of picoseconds per edge, but a step inside it leaves a
wrong code until the next load, and no planned bench applies ground noise while
shifting.

``sck_hysteresis`` sizes the rule. It puts an ideal trigger of a given
hysteresis behind 500 Ω and 30 fF and starts the step 0 to 200 ps after the
input reaches the upper threshold.

.. list-table:: Hysteresis width against a 0.2 V, 0.1 ns step, ``sck_hysteresis``
   :header-rows: 1

   * - ``SCK`` edge
     - Two shifts at
     - One shift from
   * - 2.4 ns
     - 0.10 V
     - 0.15 V
   * - 24 ns
     - 0.18 V
     - 0.20 V

The slower the edge, the less the input climbs during the step, so the width
needed approaches the full step. A step cannot take the input from the upper
threshold below the lower one when the hysteresis is wider than the step, so a
width above 0.2 V holds for a monotonic edge of any length.

``tapline_rx_1`` must now carry this rule. The first stage has hysteresis of at
least 0.25 V at every corner, which is the 0.2 V ground step of normal
operation plus 0.05 V of margin. Both thresholds stay at least 0.1 V inside
the input swing at ss with 0.2 V of ground offset of either sign, which puts the
lower threshold at 0.3 V or above and the upper at 0.78 V or below. The receiver
bench requires exactly one shift per rising ``SCK`` edge and none per falling
edge, with the step started every 10 ps across edges of 2.4 ns and 24 ns at
every corner. Finding V3 of the receiver revision review replaced the
10 ps sweep with a coarse grid and a bisection. The macro datasheet must give 24 ns as the slowest ``SCK``
edge.

Bit order of the tap code
~~~~~~~~~~~~~~~~~~~~~~~~~

The plan says that the code is shifted in on ``SDI`` and that bit k drives
track k, but not which end of the register holds bit 0 or which bit is sent
first. The case held without a run.

The code is sent most significant bit first. A load is exactly N rising ``SCK``
edges (3 for bringup, 5 for radar). After it, bit 0 is in the flip-flop nearest
``SDI``, bit k is in select slice k counted upward from the receivers, and bit k
drives track k. A flip-flop's bit index is then its distance from ``SDI`` in
both configurations, so the tiler places select slice k for bit k without
knowing the code width. If the least significant bit were sent first, bit 0
would sit in the farthest flip-flop and every bit would move with the width.
When more than N edges are sent, the last N bits are kept. The macro datasheet
states this order, and the tiler and the delay benches are written to it.

Tap width review
----------------

Drawing ``tapline_tap_1`` changed the plan's 3-site tap. The ``ntap1`` PCell
always draws nBuLay 0.24 µm around its diffusion, so with the 1.0 µm ``ntap1``
of the plan the nBuLay is 1.48 µm wide and crosses both side edges of a 1.44 µm
cell. signoff's abutment run placed a tap, a ``sg13g2_fill_1`` and a tap in a
row and found nBuLay gaps of 0.44 and 0.92 µm under NBL.b (1.5 µm). A
6-site tap with the ``ntap1`` turned by 90 degrees was proposed, and before it
was drawn its cases were worked through against the plan and the kit's rule
values. No flow was run for that.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The turned ``ntap1`` draws NWell only 0.24 µm around its diffusion, so
       without the row's NWell the tap's well is an island. Beside a
       ``sg13g2_fill_1`` the NWell space is 0.57 µm (NW.b, 0.62 µm), and
       taps of neighbouring rows placed a few sites apart leave nBuLay necks
       and gaps under NBL.a and NBL.b.
     - high
     - The tap draws the row's NWell band (−0.24 to 3.60 µm by 1.75 to
       4.17 µm) across its whole width, with the PCell's well inside it.
     - ``tests/test_tap.py`` (NWell band), signoff ``abutment`` and ``drc``
   * - T2
     - The plan does not say which rail the first slice puts against the link.
       With ``VDDQ`` at its bottom, the gap to a ground-net NWell of the link
       can shrink to 2.19 µm (NBL.d, 2.2 µm) and to its nBuLay to 3.19 µm
       (NBL.c, 3.2 µm).
     - medium
     - The first slice above the link puts ``VSSQ`` at its bottom.
     - ``plan:macro:link_rail``
   * - T3
     - An nBuLay 0.75 µm inside the side edge meets NBL.b but not NBL.e
       (1.0 µm to unrelated N+ diffusion) for a neighbour whose N+ diffusion
       lies at its own edge.
     - low
     - The drawing derives its width from NBL.b, NBL.e, NW.d and Act.b and
       assumes neighbours keep N+ diffusion Act.b/2 inside their edges, as
       every kit cell and ``tapline_dly_1`` do. The receiver keeps its clamp
       1.0 µm from the nBuLay.
     - ``tests/test_tap.py`` (NBL.e inset), ``plan:cell:tapline_rx_1``
   * - T4
     - NBL.a is met at the PCell's minimum (0.78 µm gives 1.26 µm of nBuLay),
       so NBL.a is not the reason for a 1.0 µm ``ntap1``.
     - low
     - The 1.0 µm width is kept, because the issue asks for it, and the test
       of NBL.a stays as a lower bound.
     - ``tests/test_tap.py`` (ntap width)
   * - T5
     - Two wider taps raise the slice pitch above the plan's 56 sites.
     - low
     - The pitch is confirmed in the slice issue, with 14 sites of taps.
     - ``plan:macro:slice_pitch``
   * - T6
     - LU.a is only in the kit's maximal deck, so the fault "tap slice's only
       ntap removed" is caught only where that deck runs.
     - low
     - None needed. signoff's ``drc`` reports LU.a.
     - signoff ``faults`` (``tap_without_ntap``, caught by LU.a on
       ``tapline_dly_1``)

Drawing the turned 6-site tap then failed abutment on other rules. The kit's
cells draw diffusion strips across their full width at both rail edges, and the
turned ``ntap1`` came within 30 nm of the mirrored row's strip (Act.b). Across
a shared ``VSS`` rail the two rows' nBuLay count as different nets, so NBL.c
(3.2 µm) applies, and taps of neighbouring rows offset by a few sites overlap
their nBuLay only partly (nmosi.d, 0.62 µm). Those rules leave a window of
1.43 µm for the nBuLay height, and a turned ``ntap1`` needs 1.48 µm. The tap
is therefore 7 sites wide with the ``ntap1`` unturned, and its nBuLay lies
0.94 µm inside each side edge.

These cases were worked through and held: two flipped slices
in the same column, slices sharing ``VSS``, the 5-site side margin and the
one-row top margin against kit cells and digital taps (NBL.c, NBL.d, NBL.e,
NW.b1), the routed block's end caps, and latch-up distances in a slice with a
20 µm receiver.

Receiver revision review
------------------------

The first revision of the receiver (the clamp gate bounded by antenna diodes, a
larger series resistor and clamp, two 4 kV diodes each way in the link) went
through one more design review against the requirements and the plan, with the
reviewer's own schematic decks (Design review of the tapline plan, Review of the receiver
and link revision). Each finding changed the plan, and the receiver of
``tapline_rx_1`` is drawn to the fixed plan. The study ``studies/crossing`` of
the shared plan sized the fix, and its figures below come from a rerun of its
``run.sh`` for this table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The kit fits ``dantenna`` and ``dpantenna`` in reverse bias only. With
       the same junctions at 0 Ω or 300 Ω of series resistance the clamped
       gate reached 1.73 V and 1.70 V at ss, +2000 V, against 1.55 V on the
       kit's models.
     - high
     - The clamp gate sits on an ``rhigh`` divider from ``VSSD`` and is
       bounded by two diode-connected ``sg13_lv_nmos`` in series each way.
     - ``tapline_rx_1`` as drawn holds the divider and the bound and no
       antenna diode (signoff ``lvs``, 18 devices). The rerun of
       ``crossing_ss_plan`` gives a clamped gate of 0.77 V and a clamp
       gate-source of 1.43 V at +2000 V. On the extracted receiver, with
       the bus resistances, the crossing bench gives a clamp gate-source of
       1.54 V at ss, +2000 V, 2 ns, and a receiver NMOS gate-source of
       0.73 V (CI run of commit b04775a; row ``crossing_oxide``, open for
       finding X1 only).
   * - V2
     - The clamp gate followed ``VSSD`` down to −0.84 V at ff, −250 V, so the
       with-clamp over without-clamp ratio stayed at 0.81 for any series
       resistor.
     - high
     - A reverse clamp, an NMOS from the gate node to ``VSSQ`` with its gate
       tied to ``VSSQ`` through ``rhigh``.
     - ``MREVERSE`` and ``XRREVERSE`` in the drawing (signoff ``lvs``). The
       rerun of ``crossing_ff_plan`` gives a worst ratio of 0.39, at −250 V
       (0.504 V against 1.296 V). Row ``crossing_ratio`` of the crossing
       bench holds on the extracted receivers at every level, polarity,
       rise, driver state and corner, at most 0.35 (tt, −250 V), and the fault
       ``clamp_gate_resistor_cut`` breaks it with 0.85 to 0.98 at positive
       stress (CI run of commit b04775a).
   * - V3
     - Stepping the ground every 10 ps across both edges would have taken
       15,840 transients, 23 to 63 minutes on 8 cores, and the reverse-biased
       antenna diode stalled ngspice.
     - high
     - The step start is swept on a coarse grid and bisected to 10 ps around
       the first stage's switching moment, and the receiver has no antenna
       diode.
     - Bench ``rx_ground_step`` of ``signoff/macro.toml``: 9 grid points and
       5 or 9 bisection steps for each edge, 64 transients at each corner and
       temperature, 384 in all. ``tests/test_rx_benches.py`` checks that the
       search closes on the switching moment and finds a double shift in a
       12 ps window.
   * - V4
     - A 10 µm square diode did not fit two rows, and a 40 µm receiver tied
       only at the slice ends left its middle 21.9 µm from a ptap (LU.b).
     - medium
     - The receiver is a block of whole rows with its own ties, no wider than
       a slice's free space, and the link uses one 4 kV diode each way.
     - ``tapline_rx_1`` is 31 sites by 3 rows (14.88 µm by 11.34 µm) with its
       own ``ptap1`` and ``ntap1``, and signoff ``drc`` runs LU.a and LU.b on
       it alone. The link waits: ``plan:cell:tapline_apd_1``.
   * - V5
     - The normal-operation bound was checked only at ff and −40 °C, while the
       clamp's threshold is lowest at ff and 125 °C, where 0.2 V of offset drew
       20 µA.
     - medium
     - The divider halves the offset on the clamp gate, both receiver benches
       run at −40 °C and 125 °C at every corner, and the input current is
       bound at 10 µA.
     - Row ``rx_input_current`` of ``signoff/macro.toml`` at tt, ss and ff,
       each at −40 °C and 125 °C.

Crossing bench
--------------

Building the crossing bench on the extracted receivers raised one more case
(X1), and a run of the block on extracted leaves raised another (X2). Both
were found by runs, not by a reviewer, and neither has changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - After a −2000 V stress with the driver input low, the receiver's
       protection current (from ``VSSQ`` through the clamps and the series
       resistor into the driver output) charges the digital domain's
       100 pF to about 2 V through the driver's PMOS, and the bench's rail
       clamp, an ideal diode, conducts the other way only. Once ``VSSD``
       returns, the driver output and the receiver gate sit near 2 V with
       the quiet domain unpowered: +1.99 V at ff, +1.82 V at tt and
       +1.69 V at ss on the extracted receiver (CI run of commit b04775a),
       every thin oxide on the gate node above 1.65 V. A 100 ns window ends
       while the gate node is still below 0 V and misses it.
     - high
     - Proposed, not built: a PMOS of 1 µm from the gate node to ``VDD``,
       gate and drain on ``VDD``, brings the worst oxide to 1.21 V at ff on
       the schematic (``studies/aftermath``). It changes the receiver, so it
       needs a design review and a new drawing of ``tapline_rx_1``.
     - The crossing bench's aftermath window (to 20 µs), row
       ``crossing_oxide``, open as ``macro:spec:crossing_oxide``.
       ``tests/test_crossing.py`` checks that a later peak counts where it is
       worse and that a run whose discharge has not ended fails.
   * - X2
     - With the quiet supply at 1.32 V, the digital supply at 1.08 V and
       ``VSSD`` 0.2 V below ``VSSQ``, no code loads at ss and −40 °C.
     - medium
     - The documents take the digital supply at ``VDD``.
     - No bench.

Selector review
---------------

The first drawn ``tapline_mux4_1`` put its output NAND4 in one stack with
``N0`` next to ``Y``. A review of the plan's revision worked a line of leaves
and the multiplexer through at tt and ss on its own decks (the shared
Selector balance study). The findings changed the plan (the Tapline
architecture, Central leaves, Remaining leaves and Signal flow), and the
library's rows in ``signoff/tapline.spec.toml`` now hold each of them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In a NAND4 drawn as one stack the input next to ``Y`` is the fastest,
       because the nodes below it are already discharged. The landed cell's
       tt Liberty gave ``D0`` to ``Y`` 7 to 14 ps faster rising and 17 to
       20 ps faster falling than ``D1`` to ``D3`` (60 ps, 4 fF), and a line of
       eight extracted ``tapline_dly_1`` stepped by 90, 80, 72 and 80 ps at
       tt.
     - high
     - The NAND4's pull-down is four stacks in rotated order, each input once
       at every stack position, and the 2:1's output NAND2 two stacks in
       opposite order.
     - Rows ``mux4_input_spread``, ``mux2_input_spread``,
       ``line_step_spread`` and ``line_step_least`` (benches ``selector`` and
       ``line``), and the fault ``mux4_single_stack``. Figures in the README,
       Library rows.
   * - S2
     - A contact needs Cnt.a + 2 × Cnt.c = 0.30 µm of Activ, so a stack of
       0.24 µm cannot hold its ``Y`` and ``VSS`` contacts without widened
       ends.
     - high
     - Every stack is at least 0.30 µm. The cell uses 0.30 µm stacks, which
       the rerun study gives a spread of 0.3 / 0.2 ps at tt and
       1.1 / 0.2 ps at ss on the schematic.
     - The stick drawer refuses an NMOS run narrower than 0.30 µm
       (``tests/test_stick.py``), and the kit's DRC passes on the drawn cell
       (``drc`` in ``signoff/tapline.toml``).
   * - S3
     - With rotated stacks on the schematic, 0.5 fF more on ``N0`` alone
       slowed ``D0`` by 3.7 / 2.6 ps at tt, and data edges one unit stage
       apart raised the falling spread to 1.35 ps at tt.
     - high
     - The rows bound the spread as a fraction of the mean delay (at most
       0.03), their bench toggles the other data inputs one unit stage
       apart, and the NAND4 sits between mirrored NAND3 pairs.
     - The ``selector`` bench and its unit tests
       (``tests/test_selector.py``). The drawn cell's ``N`` nets still differ
       by up to 2 fF of wiring, because each crosses the cell on its own
       Metal1 level; see the README, Library rows.

Review of the drawn selector
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn ``tapline_mux4_1`` departs from the plan's description: it has three
select inverters (an ``S0`` inverter on each side, so that only ``S0`` and
``S1`` cross the NAND4), its NAND4 PMOS stand apart from the stacks, and it is
76 sites wide. A fresh reviewer, given the requirements, the plan and these
facts, worked cases through them at ss on the extracted cells of this change,
with its own decks. Its cases on the code tracks (bit 0 now drives 215 fF, and
the farthest select settles 1.57 ns after ``CK`` at ss), the width of the other
slices and the line's least step held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The plan's mux slice (tap, ``tapline_mux4_1``, 8 track sites, tap; 98
       sites) leaves the NAND4's stacks up to 21.4 µm from the nearest ptap,
       2.7 µm of them more than 20 µm from both. The kit's LU.b deck flags
       nothing, because it judges whole Activ shapes that touch no tie.
     - high
     - Put the track zone outside the right tap (98 sites, worst 19.44 µm) or
       give the slice a third tap (105 sites). The routed block places the
       cell in a 77-site gap between taps (19.68 µm at most).
     - Open as ``plan:macro:slice_pitch``. The routed block's floorplan is
       checked by ``tests/test_flow.py`` (every gap between taps within
       20 µm of a tie).
   * - R2
     - With the leaves in the plan's slice order, the four tap wires of a
       group would be 8.5, 8.4, 30.0 and 39.4 µm long, and the line of the
       ``line`` bench then steps with a spread of 2.22 / 2.04 at tt and
       2.17 / 2.11 at ss. With equal taps it is 1.05 / 1.12.
     - high
     - The tiler draws the tap wires of a group at equal length, as it does
       the hops and the first-level mux outputs.
     - Open as ``plan:tool:tiler``. The ``line`` bench states its one tap
       length and its source.
   * - R3
     - ``tapline_sdff_1``'s datasheet quoted 150 fF for the radar load (ten
       selects of 11 fF); bit 0 now drives eight ``S0`` pins of 22 fF, the
       track and the next ``D``, about 215 fF.
     - low
     - The description file gives 0.215 pF, and the datasheet quotes CK to
       Q at that load.
     - ``rebuilt`` in ``signoff/tapline.toml``.
   * - R4
     - The pending list and the README still gave the old slice pitch.
     - low
     - Both give at least 98 sites and refer to R1.
     - Read, no run.
   * - R5
     - ``make block-timing`` reports only the flip-flops' ``D`` pins, so the
       block's 2.0 ns bound from ``IN`` to ``OUT`` is not checked at ss. The
       reviewer's STA gave 0.95 ns at tt and 1.53 ns at ss.
     - low
     - Report ``IN`` to ``OUT`` and ``LAST`` at both corners in the chain
       timing.
     - Not covered yet; named in the closing note of this change.
