==============
Bias reference
==============

The CE bases of the amplifier are fed from the cold end of the input
termination, which ``bias_reference`` holds at the VBE of an npn13G2 reference
device. The reference device (Nx = 1) carries a current summed from a PTAT
current and a VBE-derived current, both over rppd, so that the cell current
stays within ±15 % of its typical value over process and from −40 °C to
85 °C. Its base sits behind a compensation resistor that partly repeats the
base-current drop of the three CE devices in the termination, and a follower
drives ``vbe`` so that the CE base currents are not taken from the reference
current. A start-up path injects current into the core until the PTAT branch
conducts.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - ``vcc``
     - inout
     - supply, 3.0 V to 3.6 V
   * - ``vbe``
     - output
     - CE base bias, about 0.9 V, to the cold end of ``termination_in``
   * - ``gnd``
     - inout
     - ground and substrate tie

Circuit
=======

Q1 (Nx = 1) and Q2 (Nx = 8) share one base line, and R1 lies under Q2's
emitter. The pmos mirror M1 and M2 forces equal currents in both, so the
current through R1 is n·VT·ln 8 over R1, less the difference of the two
devices' emitter resistances (``BiasReference.ptat_current()``). Q3 holds the
base line one VBE under Q1's collector, and the current it delivers into R2 is
the VBE of Q1 over R2. Q3's collector current is mirrored by M4. M5 copies the
PTAT current six times and M6 the VBE-derived current twelve times into the
collector of Q4, the reference device.

Q4 has one emitter against the four of each CE device, so it runs at the CE
devices' current density with a quarter of one cell's current. Q5 holds ``vbe``
one VBE under Q4's collector and supplies the CE base currents, and R4 gives Q5
a standing current. R3 lies between ``vbe`` and Q4's base. At 3.6 V the
reference's own npn13G2 run above the specification's 1.5 V VCE limit, because
Q5's collector is on ``vcc`` and Q2, Q3 and Q4 hang from pmos drains under it,
so the reference as drawn misses the row ``vce_limit``.

M3 copies the PTAT current into node ``s``, which the long nmos M8 pulls
towards ground with a small current. While the PTAT branch is off, ``s``
falls and the pmos M7 injects current into the base line. Once the core runs,
M3 lifts ``s`` to within 0.04 V of ``vcc`` and M7 is off.

.. list-table::
   :header-rows: 1
   :widths: 10 20 30 40

   * - Device
     - Model
     - Size
     - Function
   * - M1, M2
     - sg13_hv_pmos
     - 4 fingers of 10 µm by 1 µm
     - PTAT core mirror
   * - M3
     - sg13_hv_pmos
     - 4 fingers of 10 µm by 1 µm
     - start-up sense
   * - M4
     - sg13_hv_pmos
     - 6 fingers of 10 µm by 1 µm
     - VBE branch mirror input
   * - M5
     - sg13_hv_pmos
     - 24 fingers of 10 µm by 1 µm
     - PTAT current into Q4, six times
   * - M6
     - sg13_hv_pmos
     - 72 fingers of 10 µm by 1 µm
     - VBE-derived current into Q4, twelve times
   * - M7
     - sg13_hv_pmos
     - 1 µm by 0.45 µm
     - start-up injector
   * - M8
     - sg13_hv_nmos
     - 0.5 µm by 10 µm
     - start-up pull-down, gate on ``vcc``
   * - Q1, Q2
     - npn13G2
     - Nx = 1 and Nx = 8
     - PTAT core
   * - Q3
     - npn13G2
     - Nx = 1
     - base-line follower of the VBE branch
   * - Q4
     - npn13G2
     - Nx = 1
     - reference device
   * - Q5
     - npn13G2
     - Nx = 1
     - follower onto ``vbe``
   * - R1
     - rppd
     - 1 µm wide, 1100 Ω
     - PTAT resistor
   * - R2
     - rppd
     - 1 µm wide, 6800 Ω
     - VBE resistor
   * - R3
     - rppd
     - 4 µm wide, 150 Ω
     - base-current compensation
   * - R4
     - rppd
     - 1 µm wide, 8200 Ω
     - follower load

Every npn13G2 has the cascode's 0.9 µm by 0.07 µm emitter. Every pmos finger is
10 µm wide, the kit's largest, and the mirror ratios are finger counts. R1 and
R2 have one width and one orientation, so their ratio tracks. M8 is 10 µm long,
the longest nmosHV in the kit's PCell limits.

The operating point at tt, 27 °C and 3.3 V in the bench below gives the
following. The values come from an ngspice ``op`` of the bench's circuit on the
schematic views (``python3 scripts/bias_sweep.py --operating-point``).

.. list-table::
   :header-rows: 1
   :widths: 55 20 25

   * - Quantity
     - Value
     - By hand
   * - PTAT current, through R1
     - 51.7 µA
     - 50.9 µA
   * - VBE-derived current, Q3
     - 112.4 µA
     - 0.771 V over 6800 Ω, 113.4 µA
   * - Reference device current, Q4
     - 1.677 mA
     - 6 × 51.7 µA + 12 × 112.4 µA, 1.659 mA
   * - Cell current, each CE device
     - 6.118 mA
     - 6.116 mA from the stepped bench
   * - Reference supply current
     - 2.061 mA (6.80 mW)
     - 
   * - Drop of the CE base currents in the termination
     - 1.81 mV
     - 3 × 12.05 µA × 50 Ω, 1.81 mV
   * - Drop of Q4's base current in R3
     - 0.47 mV
     - 3.15 µA × 150 Ω, 0.47 mV

The PTAT current lies 1.6 % over its hand value. Q2 carries 1 µA of weak
avalanche current out of its base at 1.6 V across its collector junction, and
the two devices heat differently. The cell current is 3.65 times Q4's current,
not 4, because Q4 runs at 1.70 V and the CE device at 1.20 V, so Q4 is the
hotter, and because R3 repeats only a quarter of the termination drop.

Choice of the sum
=================

Both currents are taken over rppd, so the cornerRES spread of the sheet
resistance (234, 260 and 286 Ω/sq) reaches the cell current in full, +11.1 %
and −9.1 %. The window of ±15 % then leaves about 4 % for temperature, the
cornerHBT sections and the self-heating of Q4 and the CE devices. The
PTAT share of Q4's current (0.31 mA of 1.68 mA) was set so that the cell
current is flat over temperature at typ, and R3 so that the base-current drop
in the termination cancels the shift of the VBE-derived current with the
cornerHBT section. A full compensation, R3 equal to three cells times four
emitters times 50 Ω, overcompensates. ``python3 scripts/bias_sweep.py
--compensation 50 150 300 600`` repeats the temperature sweep below for other
values of R3.

.. list-table::
   :header-rows: 1

   * - R3
     - Typical cell current
     - Worst deviation
     - At
   * - 50 Ω
     - 6.088 mA
     - +11.61 %
     - bcs, 85 °C
   * - 150 Ω
     - 6.116 mA
     - +11.53 %
     - bcs, 85 °C
   * - 300 Ω
     - 6.158 mA
     - +11.42 %
     - bcs, 85 °C
   * - 600 Ω
     - 6.242 mA
     - −12.16 %
     - bcs HBT with wcs RES, −40 °C

The cell current scales with R1 and R2 together. The library builds the default
and both ends of the three ranges.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Default
   * - ``ptat_resistance`` (R1)
     - 550 Ω to 2200 Ω
     - 1100 Ω
   * - ``vbe_resistance`` (R2)
     - 3400 Ω to 13600 Ω
     - 6800 Ω
   * - ``compensation_resistance`` (R3)
     - 50 Ω to 600 Ω
     - 150 Ω

Only the default values are characterised. ``bias_reference_high`` oscillates
at 3.6 V with ``decap_30p`` on ``vbe``, and ``bias_reference_low`` can stay off
after a fast supply ramp at −40 °C and 3.0 V. The range ends are built for drc
and lvs and are not usable references.

Bench
=====

``benches/bias_reference_op.sp`` places the reference in front of
``termination_in``, whose far end feeds the CE bases of three default cascodes
(Nx = 4). ``termination_out`` feeds their collectors from ``vcc`` and the
``divider`` their CB bases, as in the amplifier's DC path. The reference draws
its supply through an ammeter of its own. The deck prints the cell current
(the first CE device's collector current), the reference's supply current, the
bench's supply current, ``vbe`` and both VCE of the first cascode.

The bench steps the supply from 0 V up to its value and reads the last point.
A plain ``op`` of the self-biased core with the self-heated VBIC devices did
not converge at bcs, 3.6 V and 0 °C, while the stepped sweep
reaches the same point as every ``op`` that converges (within 0.1 % at tt,
``tests/test_bias.py``). It steps by 10 mV. With 50 mV steps the sweep
stopped at bcs HBT with wcs RES at 85 °C, where the VBIC thermal node of Q1
received NaN at 1.6 V. The 10 mV sweep converges at every point of this
document, but a changed core may need its own check. A sweep that ngspice
leaves short of the supply fails the bench.

``python3 scripts/bias_sweep.py`` runs the bench on the schematic views at
every process case from −40 °C to 85 °C at 3.3 V, at the three locked corners
at 3.0, 3.3 and 3.6 V, and the supply ramps below. The process cases pair the
pmos section with the npn13G2 section and the capacitor section with the rppd
section. The tables in this document are its output.
``lavwideband/bias.py`` holds the bench runner and the measurement that picks
the worst deviation.

Cell current over temperature
=============================

Deviation from the typical cell current of 6.1161 mA (typ, 27 °C, 3.3 V), at
3.3 V.

.. list-table::
   :header-rows: 1

   * - Process
     - −40 °C
     - −10 °C
     - 10 °C
     - 27 °C
     - 55 °C
     - 85 °C
   * - typ
     - −0.7 %
     - −0.2 %
     - −0.1 %
     - 0.0 %
     - 0.0 %
     - −0.1 %
   * - wcs
     - −8.2 %
     - −8.4 %
     - −8.6 %
     - −8.8 %
     - −9.3 %
     - −9.8 %
   * - bcs
     - +7.3 %
     - +8.8 %
     - +9.6 %
     - +10.2 %
     - +10.9 %
     - +11.5 %
   * - wcs HBT, bcs RES
     - +10.8 %
     - +10.7 %
     - +10.5 %
     - +10.2 %
     - +9.8 %
     - +9.2 %
   * - bcs HBT, wcs RES
     - −10.6 %
     - −9.5 %
     - −8.9 %
     - −8.6 %
     - −8.1 %
     - −7.8 %

The script runs ten temperatures, of which six are shown. The worst deviation
is +11.53 % at bcs and 85 °C, so every case holds ±15 % with 3.4 % to spare.

``signoff run signoff/primitives.toml`` runs the same deck on the Magic
extraction of the three cells at the three locked process corners, each at
−40 °C, 27 °C and 85 °C and 3.3 V, and holds the cell current between 5.2 mA and
7.03 mA (the row ``bias_cell_current``, ±15 % of 6.116 mA rounded inwards). Its
figures equal those of the schematic views to six digits, because the
extraction adds capacitance only.

.. list-table::
   :header-rows: 1

   * - Corner
     - −40 °C
     - 27 °C
     - 85 °C
   * - tt
     - 6.074 mA
     - 6.116 mA
     - 6.110 mA
   * - slow
     - 5.617 mA
     - 5.576 mA
     - 5.514 mA
   * - fast
     - 6.562 mA
     - 6.739 mA
     - 6.822 mA

Cell current over supply
========================

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - Cell current
     - Deviation
     - Reference
     - Bench supply
     - CE VCE
     - CB VCE
   * - tt
     - 3.0 V
     - 5.844 mA
     - −4.4 %
     - 2.046 mA
     - 20.64 mA
     - 1.011 V
     - 1.114 V
   * - tt
     - 3.3 V
     - 6.116 mA
     - 0.0 %
     - 2.061 mA
     - 21.57 mA
     - 1.201 V
     - 1.184 V
   * - tt
     - 3.6 V
     - 6.429 mA
     - +5.1 %
     - 2.081 mA
     - 22.64 mA
     - 1.389 V
     - 1.248 V
   * - slow
     - 3.0 V
     - 5.323 mA
     - −13.0 %
     - 1.883 mA
     - 18.79 mA
     - 1.013 V
     - 1.108 V
   * - slow
     - 3.3 V
     - 5.514 mA
     - −9.8 %
     - 1.901 mA
     - 19.48 mA
     - 1.201 V
     - 1.188 V
   * - slow
     - 3.6 V
     - 5.741 mA
     - −6.1 %
     - 1.929 mA
     - 20.28 mA
     - 1.389 V
     - 1.263 V
   * - fast
     - 3.0 V
     - 6.157 mA
     - +0.7 %
     - 2.283 mA
     - 21.95 mA
     - 0.992 V
     - 1.179 V
   * - fast
     - 3.3 V
     - 6.562 mA
     - +7.3 %
     - 2.297 mA
     - 23.30 mA
     - 1.182 V
     - 1.235 V
   * - fast
     - 3.6 V
     - 7.039 mA
     - +15.1 %
     - 2.314 mA
     - 24.86 mA
     - 1.371 V
     - 1.282 V

The reference's own current moves by less than 2 % from 3.0 V to 3.6 V, but
the cell current moves by about 5 % per 0.3 V. The divider passes a share of
the supply step to the CE device, whose VCE rises by 0.19 V per 0.3 V, and the
extra self-heating raises its current at a fixed VBE. The window is a
requirement at 3.3 V only. At 3.6 V the fast corner reads +15.1 %, and at 3.0 V
the slow corner −13.0 %. For the divider window of design review T1 this
direction helps, because the current is higher where the VCE margin is
smallest (3.6 V) and lower where saturation threatens (3.0 V). A reference
cannot remove this part without sensing the CE device's VCE.

Power
=====

The reference draws 2.06 mA at tt and 3.3 V (6.8 mW), of which 1.68 mA is
Q4's current, a quarter of one cell's current, because Q4 works at the CE
devices' current density. Over the temperature sweep at 3.3 V the reference
draws at most 2.35 mA (wcs HBT with bcs RES at −40 °C). The whole bench, three
cells with the reference, both terminations and the divider, draws at most
23.98 mA at 3.3 V, 79.1 mW, in that same case, and 23.30 mA (76.9 mW) at the
fast corner. That is the amplifier's DC path less its lines, so the power row
of the block has under 1 mW to spare at this cell current. The sizing of the
block must take this into account.

Start-up
========

Each point below ramps the supply from 0 V in 1 ns and in 1 µs, runs to 1 µs
and 3 µs, and reads the time after the ramp's end from which the cell current
stays within 1 % of the bench's operating point at the same point, where 0 ns
means that it was settled when the ramp ended. The points are the three locked
corners at their own temperature and supply, and every
process case at −40 °C and 85 °C at 3.0 V.

.. list-table::
   :header-rows: 1

   * - Process
     - Temperature
     - Supply
     - Settled, 1 ns ramp
     - Settled, 1 µs ramp
     - Operating point
   * - typ
     - 27 °C
     - 3.3 V
     - 63.0 ns
     - 0.0 ns
     - 6.116 mA
   * - wcs
     - 85 °C
     - 3.0 V
     - 64.8 ns
     - 0.0 ns
     - 5.323 mA
   * - bcs
     - −40 °C
     - 3.6 V
     - 66.5 ns
     - 0.0 ns
     - 7.039 mA
   * - typ
     - −40 °C
     - 3.0 V
     - 65.3 ns
     - 0.0 ns
     - 5.783 mA
   * - typ
     - 85 °C
     - 3.0 V
     - 64.1 ns
     - 0.0 ns
     - 5.847 mA
   * - wcs
     - −40 °C
     - 3.0 V
     - 66.2 ns
     - 0.0 ns
     - 5.401 mA
   * - bcs
     - −40 °C
     - 3.0 V
     - 66.2 ns
     - 0.0 ns
     - 6.157 mA
   * - bcs
     - 85 °C
     - 3.0 V
     - 64.6 ns
     - 0.0 ns
     - 6.448 mA
   * - wcs HBT, bcs RES
     - −40 °C
     - 3.0 V
     - 68.8 ns
     - 0.0 ns
     - 6.505 mA
   * - wcs HBT, bcs RES
     - 85 °C
     - 3.0 V
     - 67.3 ns
     - 0.0 ns
     - 6.439 mA
   * - bcs HBT, wcs RES
     - −40 °C
     - 3.0 V
     - 67.2 ns
     - 0.0 ns
     - 5.150 mA
   * - bcs HBT, wcs RES
     - 85 °C
     - 3.0 V
     - 64.8 ns
     - 0.0 ns
     - 5.348 mA

The first start-up path had a 1 µm long injector. At −40 °C and 3.0 V it hung
at typ, wcs, bcs and wcs HBT with bcs RES. The PTAT core stayed off while the
injector and Q3 held the base line at 0.62 V, where R2 carries 91 µA, and R2
needs about 124 µA at −40 °C before the base line reaches the core's VBE of
about 0.84 V. With the injector 0.45 µm long every point starts.

At 27 °C and 3.3 V the kit's models start the reference even with the injector
removed, because the off-state current of M1, amplified by Q3, lifts the base
line. So the ramps do not show on their own that the injector is needed. A
separate test holds the gates of both mirrors at ``vcc`` and Q3's base at 0 V,
and requires the injector alone to lift the base line above 0.5 V. A second
test requires ``s`` within 0.1 V of ``vcc`` at every locked corner, so that
the injector is off in operation.

Layout
======

The default cell is 131.44 µm by 48 µm over the tie ring's pSD (6309 µm²).
Both pmos rows lie in one NWell tied to ``vcc`` by an ntap between them, the
npn13G2 row lies below, and the rppd column at the right holds R3, R4, R2 and
R1 in one orientation. The README gives the floorplan and the current paths.
``signoff run signoff/primitives.toml`` passes drc, lvs and pex for
``bias_reference``, ``bias_reference_low`` and ``bias_reference_high``, and
``make rules`` finds R3 9.2 µm from a contacted tie on ``gnd`` in each.

Checks
======

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Test
   * - PTAT current against its hand value
     - ``tests/test_bias.py::test_ptat_current_by_hand``, within 5 %
       (found +1.6 %), and R1 read from the same run within 0.5 %
   * - Stepped supply against a plain ``op``
     - ``test_stepped_supply_equals_plain_op``, cell and reference current
       within 0.1 % at tt, 27 °C and 3.3 V
   * - Every process case and temperature within ±15 %
     - ``test_sweep_within_window``
   * - Start-up at every point, both ramps
     - ``test_starts_up``
   * - Injector lifts the base line, and is off in operation
     - ``test_startup_injects_when_core_is_off``,
       ``test_startup_released_in_operation``
   * - Worst deviation, window edges, bad input
     - unequal deviations in both orders and of both signs, 0.01 % inside
       and past each edge, and a missing, unreadable, non-finite or
       non-positive current or typical value, which must fail
   * - Bench output and waveform files
     - a missing, unreadable, non-finite figure or an empty output, and a
       truncated, unreadable or one-row waveform or a missing file, which
       must fail

Each of these tests has a probe in ``tests/faults`` that plants the fault it
guards in a copy and must make it fail (``tests/test_probes.py``).

Not covered
===========

- The crossings of the cornerHBT and cornerRES sections are run on the
  schematic views only. signoff runs the extracted cells at the locked
  corners, and its figures equal the schematic's there.
- Mismatch of the reference is not simulated.
- The metal of the 2 mA path is not checked against the kit's current
  ratings, which are given only in its process specification.
