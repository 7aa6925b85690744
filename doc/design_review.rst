=============
Design review
=============

This table is the project's record of the findings of the design review of the
plan (R1 to R8, and one further note), of a second review of the plan (S1
to S3), of a review of the plan's changes (T1 to T5), of a review after the second slice (U1, V1 to V4
and W1) and of a run of the kit's rules outside signoff (X1). Each row gives
the failing case, its severity, the fix adopted or the reason for none, and the test or run that covers it. Where that test belongs to
a part that is not built yet, the row names the part and its row key in
``signoff/pending``. The figures in the failing cases are those of the
reviews, not runs of this project, except where a command is named. The cases
of S1 and S2 were found by reading the plan. S2 was then checked with one small
ngspice run of the kit's rppd, given below. S3 rests on a field study made
during the review, and the project's line model was checked against Magic
instead, also given below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The npn13G2 PCell (Nx = 4) draws its own pSD Activ ring, 0.5 µm wide
       and about 2.5 µm from the collector strips, with no contacts. LU.b
       accepts it as a tie, so a lone npn13G2 with no project tie passes the
       full kit deck with 0 errors and a fault that must fail ``drc`` can
       never be caught.
     - high
     - The project's own rule ``rules/substrate_tie.py`` (a KLayout script)
       requires a contacted pSD tie on ``gnd`` within 20 µm of every
       npn13G2, rppd and cap_cmim. It is a CI gate, and the planted fault
       targets it.
     - For the primitives, ``make rules`` runs the rule on every primitive's
       GDS in CI, ``tests/test_substrate_tie.py`` holds its cases, and the
       fault ``tests/faults/no_tie_ring.patch`` (the cascode's ring removed,
       applied to a copy) must fail it. The fault is a ``[[fault]]`` entry of
       ``signoff/primitives.toml`` and runs in
       ``signoff run signoff/primitives.toml``. On ``cda`` the rule and the
       fault wait for the block layout (``lavwideband:rule:substrate_tie_cda``
       and ``lavwideband:fault:no_tie_ring_cda``).
   * - R2
     - A 300 µm loaded output section (about 125 pH, 24 fF of line and 26 fF
       of cell) shortened to 180 µm drops its delay from about 2.5 ps to
       1.74 ps on one of three signal paths. In ladder simulations of three
       Nx = 4 cascodes the mean S21 moved from 14.68 dB to 14.57 dB and the
       group-delay deviation from 1.04 ps to 0.89 ps (0.06 ps to 0.21 ps in a
       second model), far inside the limits of 8 dB and 4 ps. No locked row
       measures flatness.
     - high
     - A line check compares every TopMetal2 segment measured in the GDS with
       the schematic's line parameters within 1 µm and runs on ``cda`` as a
       CI gate. The fault entry that targets ``spec:group_delay`` stays as a
       listed miss. The design is not changed to make a row see the fault.
     - The line check failing on the patched copy, and the pending row
       printing the group-delay change from the same run. The line measurer
       that the check will use is built (``lavwideband/extract.py``), and
       ``tests/test_extract.py`` measures a default microstrip drawn 40 %
       shorter as 90 µm against 150 µm. The check and the fault wait for the
       layout and the extraction (``lavwideband:rule:line_length`` and
       ``lavwideband:fault:short_output_segment``).
   * - R3
     - All collector current flows through the output termination, 18 mA at
       tt and about 25 mA at the fast corner and 3.6 V. The plan had quoted
       0.3 mA per µm of width (85 µm needed). The kit's PCell rates rppd at
       1.2 mA per µm of width (``ipspec``) and 0.3 mA per head contact
       (``ikspec``), so a 40 µm resistor holds, but no check in the flow
       held it to a rating.
     - medium
     - The plan states the kit's ratings. The rows ``resistor_current``
       (largest rppd current as a share of its rating) and
       ``collector_current`` (at most 3 mA per emitter) are judged on the
       ``op`` bench at 3.6 V at every corner. The width is set from the
       fast-corner current, and the resistor's substrate capacitance is
       absorbed into the last half-section.
     - The ``op`` bench at every corner, pytest cases just past each rating,
       and S22 at 40 GHz at every corner. The cases are in
       ``tests/test_rppd.py``, which also holds the drawn width of every
       library termination and divider to its current parameter. The rating
       figure is built (``lavwideband/ratings.py``) and judged on the
       primitives' ``op`` bench at every corner (T3). The block's ``op``
       bench and S22 wait for the block (``cda:spec:resistor_current``).
   * - R4
     - The via stack from Metal1 to TopMetal1, the cap_cmim plate and the
       Metal5 return form a loop of about 10 pH to 20 pH, which resonates
       near 41 GHz with 1 pF and near 29 GHz with 2 pF. An R and C extraction
       treats the capacitor as ideal to 100 GHz, so the μ row cannot see the
       negative output resistance of the cascode.
     - medium
     - Every short connection whose inductance matters above 30 GHz (CB-base
       decoupling, CE emitter path, termination decoupling) is cut in
       ``cda_core`` at a labelled tap and stitched with a closed-form partial
       inductance from its drawn via stack, or is shown to be under 5 pH by
       the same estimate.
     - The ``ac`` bench at the fast corner with those inductances at 0, 1 and
       3 times their estimate, recording μ
       (``lavwideband:block:extraction`` and
       ``lavwideband:block:inductance_sweep``). The cascode's own loop
       estimate, out to the decap's centre, is built and held under 20 pH by
       ``tests/test_inductance.py``.
   * - R5
     - The CE bases are biased only through the input termination, so
       opening it switches the cells off. S21 is then capacitive feedthrough
       that rises with frequency and lies more than 3 dB under its mean from
       the first point. The bandwidth has no falling crossing, and a figure
       without a value would void the yield run instead of failing it.
     - medium
     - The bandwidth is 1 GHz when S21 already lies 3 dB under its 1 GHz to
       30 GHz mean at 1 GHz, and the sweep's end frequency (120 GHz) when it
       never falls that far.
       Every figure has a value for every response.
     - Both cases in ``tests/cases``, and the open-termination fault run
       completing with ``input_match`` failing
       (``lavwideband:block:benches`` and
       ``lavwideband:fault:open_input_termination``).
   * - R6
     - At 6 mA and tt the VBIC gm is 0.154 S, but the transconductance at the
       terminals at 1 GHz is 0.0743 S, because the model's ``re`` is 7.13 Ω
       at Nx = 4. Sizing on the internal gm predicts a low-frequency S21 of
       21.2 dB against 14.9 dB and an input capacitance of 48 fF against
       35 fF.
     - medium
     - The effective transconductance and the input admittance are taken
       from a small-signal ``.ac`` run of the CE device with its emitter
       path.
     - ``lavwideband/device.py`` takes the CE device's and the cell's
       two-ports from ``.ac`` runs: 74.91 mS and 35.89 fF at tt and
       6.116 mA (``doc/sizing.rst``). ``tests/test_sizing.py`` holds the
       sizing code's predicted S21 at 1 GHz to an ``.ac`` run of the
       three-cell amplifier on the library's views and ladders at tt within
       1 dB (−0.15 dB). The same test against the schematic ``ac`` bench
       comes with the block (``lavwideband:block:benches``).
   * - R7
     - A reference made of one rppd from ``vcc`` into a diode moves the cell
       current by about +41 % and −27 % across the corners and supply. The
       power at the fast corner and 3.3 V is 76.4 mW, 3.6 mW under the
       80 mW limit.
     - medium
     - The reference holds the cell current within ±15 % of typical at 3.3 V
       over the three corners. A self-biased reference gets a start-up path.
       S2 extends the requirement over temperature.
     - ``bias_reference`` (``doc/bias_reference.rst``) in front of three
       cascodes: ``benches/bias_reference_op.sp`` at the three corners and at
       3.0, 3.3 and 3.6 V, and supply ramps from 0 V in 1 ns and 1 µs at every
       corner (``python3 scripts/bias_sweep.py``, ``tests/test_bias.py``). At
       3.3 V the cell current lies from −9.8 % (slow) to +7.3 % (fast) of its
       typical 6.116 mA.
   * - R8
     - With wcs HBT and bcs RES at 85 °C and 3.6 V, the CB VCE is 1.495 V by
       estimate, 5 mV under its 1.5 V limit.
     - low
     - That crossing runs first among the crossing runs outside CI. If it
       misses, it becomes a row of the project's configuration.
     - The crossing run, recorded with its figures
       (``lavwideband:block:crossings``).
   * - Note
     - The fault that halves Nx and bias of every CE device fails
       ``spec:gain`` at the slow corner only, by about 1.4 dB.
     - not rated
     - No change, because that is a real catch.
     - The planted fault (``lavwideband:fault:halved_ce``).
   * - S1
     - No bench can detect an internal oscillation. Rollett μ above 1 proves
       stability only when the circuit has no growing natural mode, and
       ``.ac`` returns finite S-parameters for an oscillating circuit too. A
       60 µm peaking line (about 32 pH) with about 20 fF at the collector
       resonates near 200 GHz, where the 347 GHz fT device still has gain.
       The μ row stops at 100 GHz, the sweep at 120 GHz, and ``p1db`` looks
       only at the 10 GHz tone.
     - high
     - A transient bench on the stitched netlist applies a short pulse at
       each corner with a time step of at most 0.2 ps. It fails unless the
       ringing at every cell's collector and CB base decays.
     - Each cascode carries the damping branch beside its CB-base decap,
       each with a return of its own (``doc/stability.rst``). The three-cell
       study (``python3 scripts/ringing_study.py``) runs the pulse and the
       kicks with trapezoidal integration at 0.2 ps and reads the figure of
       T4. It passes tt and slow at the loop estimates and at 1.5 times, and
       misses the fast corner with 60 µm peaking lines. With the sizing's
       120 µm lines it passes at 1.5 times (at most 0.483). The block's own
       bench is not built yet (``lavwideband:block:transient_stability``).
   * - S2
     - A PTAT reference can meet ±15 % over the three locked corners only
       because each corner pairs resistance with temperature (slow is hot
       with high R, fast is cold with low R). By the case's estimate a fast
       chip at 85 °C reads about +33 % and draws about 26.5 mA, which is
       87 mW at 3.3 V against the 80 mW limit. The fast-and-hot crossing
       planned at 3.0 V reads 79.5 mW and appears to pass.
     - medium
     - The reference must hold ±15 % from −40 °C to 85 °C at each process
       corner (PTAT plus a VBE-derived current is one way). Power is checked
       at the fast-and-hot crossing at 3.3 V.
     - ``bias_reference`` sums a PTAT current and a VBE-derived current.
       Its temperature sweep at 3.3 V at typ, wcs and bcs and at both
       crossings of cornerHBT and cornerRES reads from −10.6 % to +11.5 %
       (``python3 scripts/bias_sweep.py``, ``test_sweep_within_window``), and
       ``signoff run signoff/primitives.toml`` holds the extracted cells to
       ±15 % at the three corners at −40 °C, 27 °C and 85 °C (row
       ``bias_cell_current``). The reference's bench draws 79.1 mW at fast and
       85 °C at 3.3 V. The block's own power check there is not run yet
       (``lavwideband:block:reference_temperature``).
   * - S3
     - Hammerstad and Jensen describe a strip on a slab with air above, while
       here the oxide reaches the top of the 3 µm strip and a 0.4 µm nitride
       covers it. A quasi-static field solution of the kit's stack gives
       εeff of about 3.3 at 3 µm to 12 µm width, against 2.5 to 2.8 from the
       slab model, so the slab C′ is 14 % to 25 % low and Z0 7 % to 16 %
       high. A 20 µm Metal1 ground strip also leaves 36 % of a 4 µm strip's
       C′ on the lossy silicon.
     - not rated
     - L′ from the air-filled strip (Hammerstad and Jensen with their
       thickness correction), C′ from an effective permittivity for the
       strip buried in oxide to its top and covered by nitride
       (``doc/line_model.rst``), and a slotted Metal1 ground plane 60 µm wide
       by default under the strip.
     - ``tests/test_linemodel.py``: the model's C′ against Magic's total
       strip capacitance at 4 µm and 8 µm (within 8 %, found −1.8 % and
       +3.1 %, while the slab model lies 26 % and 19 % low), the two limit
       cases (no cover gives the slab model, oxide everywhere gives 4.1), and
       the review's figures (slab 2.45 to 2.85, stack within 7 % of 3.3 at
       3 µm and 12 µm). The plane is drawn by the ``microstrip`` primitive
       and judged by signoff's drc in ``signoff/deviceless.toml`` and, inside
       the fixtures, in ``signoff/primitives.toml``.
   * - T1
     - The old reference's current rose with the supply, so the output
       termination absorbed part of the step to 3.6 V. A held current does
       not, and the ±15 % window allows 0.14 V less drop. With a constant
       cell current the CB VCE at 3.6 V is 1.42 V at slow, 1.50 V at slow with
       the current 15 % low, and 1.55 V with wcs HBT and bcs RES at 85 °C.
     - high
     - The divider ratio is set with the cell current at both edges of the
       window (−15 % at 3.6 V, +15 % at 3.0 V), and the ``op`` bench keeps
       both cases.
     - ``python3 scripts/headroom.py`` runs both window cases and the
       reference at the three corners' sections from −40 °C to 85 °C and
       3.0 V to 3.6 V on the amplifier with its lines. Only ratios from 0.644
       to 0.648 keep every cascode VCE at or under 1.5 V at 3.6 V, and the
       library's 0.643 is 4.5 mV past it. ``divider_cda`` (0.646, judged in
       ``signoff/primitives.toml``) leaves 7.6 mV (``doc/sizing.rst``). The
       two cases on the block's ``op`` bench come with the block
       (``lavwideband:block:divider_window``).
   * - T2
     - The rppd sheet spread (234, 260 and 286 Ω/sq) is not a temperature
       slope, and a plain diode mirror adds +6.8 % and −8.6 % by itself, so a
       fixed voltage over rppd reaches +18.8 % at the fast corner (79.2 mW at
       3.3 V in the reviewer's deck).
     - high as raised, held in part
     - The reference uses a mirror whose base-current drop through the
       termination is compensated, and the fast-corner power is budgeted
       with the reference's own current.
     - ``bias_reference`` puts a compensation resistor (R3, 150 Ω) in the
       reference device's base. It repeats a quarter of the CE base-current
       drop in the termination, which cancels the cornerHBT shift of the
       VBE-derived current. The full value (600 Ω) overcompensates and reads
       −12.2 % at bcs HBT with wcs RES and −40 °C, against −10.6 % at 150 Ω
       (``python3 scripts/bias_sweep.py --compensation 50 150 300 600``). The
       sheet spread passes into the cell current in full (+11.1 % and
       −9.1 %), so the window holds with 3.5 % to spare. The reference's own
       2.06 mA at tt counts in the bench's supply current
       (``doc/bias_reference.rst``).
   * - T3
     - The rppd PCell draws one row of contacts per head. At 21 µm its 61
       contacts rate 18.3 mA against about 25.5 mA in the output termination
       at the fast corner and 3.6 V. The kit's PCell reports only the width
       limit.
     - medium
     - The width is set by the larger of the two ratings, and the rating
       figure gives both.
     - ``lavwideband/rppd.py`` sizes every termination and divider from both
       ratings, and ``tests/test_rppd.py`` holds cases just past each rating
       and the drawn width of every library resistor against its current.
       ``lavwideband/ratings.py`` prints ``op.rppd_current_ratio`` with both
       ratings of the worst rppd, and ``tests/test_ratings.py`` holds it.
       The row ``resistor_current`` of ``signoff/primitives.toml`` judges
       ``termination_out`` at every corner (see T3 below). On the block it
       waits for ``cda:spec:resistor_current``.
   * - T4
     - "Decays" passes the undamped 20 pH case (0.89 per 50 ps), and Gear
       integration at a 0.2 ps step damps a 252 GHz mode to 0.60 per 50 ps by
       itself.
     - medium
     - The figure is the ratio of the ringing amplitudes in two consecutive
       50 ps windows at every collector and CB base, with a limit of 0.5 and
       trapezoidal integration. A case with no damping branch and 20 pH
       must fail it.
     - ``lavwideband/ringing.py`` reads the figure, and the three-cell study
       runs it with trapezoidal integration; without the branch and with
       20 pH the study grows at tt and fast (``doc/stability.rst``). The
       block's bench and its planted case are not built yet
       (``lavwideband:block:transient_stability``).
   * - T5
     - The via column from Metal1 to TopMetal1 is about 1.6 pH, under the
       5 pH cut-off of R4, while the lateral run to the cap adds about
       0.26 pH per µm (11 pH beside the cell, 24 pH at 80 µm).
     - low
     - The estimate covers the whole loop out to the cap's centre, and the
       loop is always stitched in.
     - ``Cascode.loops()`` estimates the loop in three parts from the drawn
       plan, the PCell's rail included, and ``tests/test_inductance.py``
       holds parts of it to hand calculations (see T5 below). No single bound
       holds the loop. The parts are stitched as inductors in the three-cell
       study and written as connection models for the block's netlists
       (see U1 and V3).
   * - U1
     - The built cascode returned its damping cap through the decap's Metal5
       and return column, so about half of its loop was shared by both paths,
       and the branch damps only what it bypasses.
     - high
     - The branch leaves the base at the end of the rail and returns through
       its own column, and the loop is estimated as shared, decap's own and
       branch's own parts.
     - ``doc/stability.rst``: the shared part is 2.21 pH at Nx = 4, of which
       1.82 pH is the PCell's rail, and ``tests/test_inductance.py`` checks
       in every built cascode that the caps' Metal5 meet only through Metal1.
       The margin case misses at the fast corner with 60 µm peaking lines
       and passes with the sizing's 120 µm (``doc/stability.rst``).
   * - V1
     - The margin case was run at 8.6 mA per cell, a current the reference no
       longer gives, and a lower current is worse.
     - high
     - The margin case runs at both edges of the reference's window.
     - The three-cell study runs 5.2 mA, 6.116 mA and 7.03 mA per cell. At the
       fast corner 5.2 mA is the worst case at 1 times (1.005 against 0.754
       at 7.03 mA).
   * - V2
     - With the input pulse alone, modes at 279 GHz and 288 GHz beat, and the
       window ratio read 0.98 on a response whose least-damped mode decays at
       0.41.
     - high
     - Each collector is also kicked in a separate run, a fitted decay is
       recorded beside the window figure, and disagreements are listed.
     - ``lavwideband/ringing.py`` (matrix pencil) and
       ``tests/test_ringing.py`` (two beating modes read 0.79 by the windows
       and 0.41 by the fit). The study lists its disagreements in
       ``doc/stability.rst``.
   * - V3
     - The decap, the branch and the base were one net inside one
       subcircuit, so nothing could place an inductor between them.
     - high
     - The decap and the branch are reached through connections drawn as
       two-pin elements, simulated as their estimates, shorted for LVS and cut
       in a core netlist at labelled taps.
     - ``xschem/connection.sym``, ``Cascode.connection_models()``,
       ``lavwideband/connections.py`` and ``tests/test_connections.py``. The
       cell is drawn as ``cascode_pair``, ``base_decap``, ``damping`` and
       three ``connection`` cells, each signed off on its own.
   * - V4
     - The line ladder carried R′ at 40 GHz at DC (6.0 Ω/mm against
       1.4 Ω/mm for an 8 µm strip), so an ``op`` bench fed through the lines
       read every VCE 12 mV to 15 mV low in the T1 case.
     - medium
     - Each section carries the strip's DC resistance in series with a
       parallel R and L that brings it to R′ at 10 GHz and 40 GHz, and its
       series L is trimmed so that R and L are exact at 40 GHz.
     - ``doc/line_model.rst`` states the form and its error from 1 GHz to
       250 GHz. ``tests/test_linemodel.py`` holds the DC resistance to
       ρ·l/(w t), an ngspice ``.op`` of 15 mA through 300 µm of the 8 µm
       line to the same drop, and the 40 GHz series impedance to R′ + jωL′.
   * - W1
     - A seeded draw of the substrate-tie rule failed two valid layouts (a
       tie's Metal1 rejoined through GatPoly), and reading the rule found
       four wrong layouts that pass (PWell:block over a tie ring, gates across
       a tie's Activ, a Metal1.slit between the text and the ring, a path
       only through TopMetal2 under IND).
     - score
     - The rule follows the kit's LVS connectivity: ties less PWell:block,
       recog_diode and GatPoly, Cont to GatPoly outside resistor markers,
       metals less their slits, top metals less IND, and a tie counts only
       in the substrate piece of its device.
     - ``tests/test_tie_cases.py``, each case edited from a built cell and
       each mend with a probe. The GatPoly case reads 73.36 µm before the
       mend and 1.5 µm after. With PWell:block exactly over the damping
       ring's Activ the rppd's opening holds no tie, so the rule reports no
       tie rather than the review's 34.2 µm. The gates case reads 43.47 µm
       against the review's 43.2 µm, with the cuts at the labelled side's
       corners.
   * - X1
     - Sixteen items of M1.e and M2.e, space beside a metal line wider than
       0.3 µm (Metal1) or 0.39 µm (Metal2) over a run of more than 1 µm, in
       the cascode, cascode pair and bias reference cells: Metal2 over a base
       rail 0.235 µm from the npn13G2 PCell's emitter Metal2 (0.24 µm asked),
       and the cascode's ground tongue 0.18 µm from the CB base pad (0.22 µm
       asked), as ``rules/wide_space.py`` reported them on the cells then
       drawn. The kit's deck, and signoff's drc, report none of them,
       because the deck measures each metal to its own wide part with
       KLayout's shielding, and two wide lines then shield each other.
     - high
     - Metal2 over a base rail stops 0.24 µm below the emitter Metal2 (0.02
       µm above the rail's Via1 cuts), and the tongue keeps 0.22 µm. The
       project's rule ``rules/wide_space.py`` measures M1.e, M1.f, Mn.e,
       Mn.f (Metal2 to Metal5) and TM2.bR without shielding, with the kit's
       values, and ``make rules`` runs it on every built GDS as a CI gate.
     - ``tests/test_wide_space.py``: for each rule a case one grid step past
       its space, its width and its run, both lines wide, a notch, two
       violations in both orders, unreadable input, the rule values against
       the kit's table, the kit's ``run_drc.py`` on two wide lines (no item),
       and every library cell. Two probes narrow the drawn gaps again and
       seven plant bugs in the rule and its GDS reading; each fails its test.

R1 substrate-tie ring
=====================

The rule counts as a tie only pSD Activ that lies outside NWell, PWell:block,
recog_diode, GatPoly and the npn13G2 device marker, is contacted, and connects
through the metal stack (or through contacted field GatPoly) to a ``gnd``
label in the top cell, with each metal read less its slits and the top metals
less IND (see W1). The ring that the npn13G2 PCell draws just
outside its marker carries no contact, so it is never a tie, and a cell with
no ``gnd`` label is reported as an error rather than a pass. Tracing stops at
metal resistor markers and at TopVia1 on a MIM plate, to avoid shorting a
resistor or a capacitor into ``gnd``. The distance is taken edge to edge from
the device marker, and a device with no contacted tie on the net fails.

What signoff's drc and lvs report on a cascode without its ring is recorded
below.

Ring removal and signoff
------------------------

The cascode was built from a copy with ``tests/faults/no_tie_ring.patch``
applied and judged with ``signoff run signoff/primitives.toml --only drc,lvs``.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Check
     - Result on the cascode without its ring
   * - drc
     - Passes with no violation, as R1 predicts.
   * - lvs
     - Fails. The layout has 6 nets against 5 in the schematic, and port
       ``gnd`` lacks the substrate terminals of both npn13G2, which land on
       an unmatched net ``untied_substrate``.

So signoff's lvs does see a lone cascode whose ring is removed. The project's
rule stays the gate, because lvs sees the fault only while no other shape in
the cell ties the substrate, and lvs does not bound the distance to a tie.

R2 shortened output segment
===========================

The fault entry that targets ``spec:group_delay`` is expected not to catch the
shorter segment, because the three signal paths shift almost evenly and the
deviation changes by less than 0.2 ps against a 4 ps limit. The entry is kept
and listed in ``signoff/pending`` as a miss with the group-delay change
printed from the same run. The catch is made by the line check on the same
patched copy.

S1 internal oscillation
=======================

The peaking-line length sets both the gain roll-off and the stability of the
cell (InP DHBT distributed amplifiers paper, section III). Its resonance with
the collector capacitance lies above every frequency that the ``ac`` bench
judges, so only a time-domain run can show a growing mode. The pulse is
applied on the stitched netlist, so that the line ladders and the via
inductances of R4 are part of the loop, and the 0.2 ps step gives about 25
points per period at 200 GHz.

The damping branch was first judged in one cell, through its output
resistance with the collector held by a source, which is not the circuit the
review studied, and that check is gone. The three-cell study
(``python3 scripts/ringing_study.py``) runs the amplifier on the lines with the
loop's three parts stitched and reads the locked figure. With 60 µm peaking
lines it holds tt and slow and misses the fast corner, where the cells ring at
about 260 GHz (``doc/stability.rst``).

S2 reference over temperature
=============================

The figures in the table are the case's estimate. The resistor half of the
case was checked with ``python3 scripts/ptat_spread.py``, which runs ngspice on
an rppd (2 µm by 20 µm) in each cornerRES section at −40 °C, 27 °C and 85 °C
and scales an ideal PTAT current, absolute temperature over the resistance,
to its value at typ and 27 °C.

.. list-table::
   :header-rows: 1

   * - cornerRES
     - −40 °C
     - 27 °C
     - 85 °C
   * - typ
     - −21.6 %
     - 0.0 %
     - +18.1 %
   * - bcs
     - −13.1 %
     - +10.9 %
     - +31.0 %
   * - wcs
     - −28.7 %
     - −9.0 %
     - +7.5 %

The locked slow corner (wcs at 85 °C) reads +7.5 % and the fast corner (bcs
at −40 °C) −13.1 %, so both pass ±15 %, while bcs at 85 °C reads +31.0 % and
wcs at −40 °C −28.7 %. The case holds for a plain PTAT core. The locked corners never place a low resistance together with a high
temperature, so a PTAT reference, whose current rises with temperature and
falls with resistance, reads best where the corners test it. The power
row is judged at 3.3 V, so the fast-and-hot crossing at 3.0 V alone would hide
the overrun.

T3 output termination
=====================

Every termination and divider takes its width from the larger of the two
ratings (``lavwideband/rppd.py``). The PCell draws one contact bar across each
head, and the kit rates it by the contacts that fit across at a 0.34 µm pitch,
about 0.88 mA per µm, so the contact rating binds at every legal width.
``termination_out`` is sized for 35 mA, which gives 117 contacts per head and
39.74 µm, 7.375 µm long for 50 Ω at typ.

The rating figure was first run with ``termination_out`` sized for 30 mA. The
primitives' ``op`` bench mirrors 8.5 mA from a bench diode into each of three
cascodes, the estimated 25.5 mA in all, but the termination carried 29.5 mA at
the fast corner and read 0.983 of its rating. The CE devices heat more than
the diode, and ``python3 scripts/mirror_heating.py`` shows that the mirror is
exact within 0.03 % with the VBIC self-heating off and 8 % to 16 % high with it
on. The termination was then sized for 35 mA, and
``signoff run signoff/primitives.toml`` reads 0.801, 0.762 and 0.840 at tt,
slow and fast at 3.6 V. The bias reference of T2 holds the cell current with
this heating included (``doc/bias_reference.rst``).

T5 CB-base loop
===============

``Cascode.loops()`` estimates the loop from the drawn plan in three parts. The
shared part is a third of the PCell's CB base rail (fed from its end with the
base current spread along it), the Metal1 stub to the pad, Via1 and the mutual
inductance of the decap's run and the branch's strip where they run side by
side. The decap's own part is its rise from Metal2 to TopMetal1, the run, the
plate fed at its corner and its own return column. The branch's own part is
the Metal2 strip, the path through the rppd, the rise, the lead, the plate and
its own return column. ``python3 scripts/loop_table.py`` gives 2.21, 4.79 and
6.35 pH for the default cascode. The mutual inductance between a column and
its return is left out, so the own parts err high. ``doc/stability.rst`` gives
every part and the checks.
