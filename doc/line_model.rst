==========
Line model
==========

The input, output and peaking lines of the amplifier are TopMetal2 strips over
the slotted Metal1 ground plane of the ``microstrip`` primitive. No field
solver is installed, so each line is described in closed form by
``lavwideband/linemodel.py`` from the kit's metal stack, which
``lavwideband/stack.py`` reads from ``libs.tech/parasitics/itf/sg13g2_typ.itf``.
The model gives the per-length R, L and C of a strip of a given width and
writes a line of a given length as an RLC ladder for ngspice.

Stack
=====

In the ITF file a conductor sits on the dielectric listed below it and is
embedded in the dielectrics listed above it. The reader stacks the dielectrics
from the bottom, places each conductor, and fails on a missing file, a missing
Metal1 or TopMetal2, a missing or unreadable field, an unreadable line, a gap
in the oxide between the two metals, and a strip whose sides do not lie in one
dielectric.

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Quantity
     - Value
     - From the ITF file
   * - TopMetal2 thickness t
     - 3.0 µm
     - ``CONDUCTOR TopMetal2``
   * - TopMetal2 sheet resistance
     - 0.011 Ω/sq (ρ = 3.3·10⁻⁸ Ω m)
     - ``RPSQ``
   * - Height h, top of Metal1 to bottom of TopMetal2
     - 9.73 µm
     - ox1 to oxTopMetal1, less the Metal1 thickness
   * - Oxide permittivity below the strip
     - 4.1
     - the same layers, in series
   * - Dielectric beside the strip
     - oxide, 3.0 µm, εr 4.1
     - two ``oxTopMetal2`` layers of 1.5 µm
   * - Cover above the strip
     - nitride 0.4 µm (εr 6.6), then air
     - ``nitTop`` and ``air``
   * - Metal1 thickness and sheet resistance
     - 0.42 µm, 0.110 Ω/sq
     - ``CONDUCTOR Metal1``

Inductance
==========

The strip's inductance does not depend on the dielectric, so L′ is that of
the same strip in air. It is taken from the zero-thickness impedance of
Hammerstad and Jensen (E. Hammerstad and Ø. Jensen, "Accurate models for
microstrip computer-aided design", IEEE MTT-S International Microwave
Symposium Digest, 1980, pp. 407–409) at the width ratio u₁ = w/h + Δu₁ that
their thickness correction gives.

.. math::

   Z_{01}(u) = \frac{\eta_0}{2\pi}\ln\left(\frac{f(u)}{u} + \sqrt{1 + \frac{4}{u^2}}\right),
   \quad f(u) = 6 + (2\pi - 6)\,e^{-(30.666/u)^{0.7528}}

   \Delta u_1 = \frac{t}{\pi h}\ln\left(1 + \frac{4e}{(t/h)\coth^2\sqrt{6.517\,u}}\right),
   \quad L' = \frac{Z_{01}(u_1)}{c_0}

Capacitance
===========

Hammerstad and Jensen give the effective permittivity εslab of a strip on a
slab of oxide with air above, with the thickness correction
Δuᵣ = ½(1 + 1/cosh√(εr − 1))·Δu₁. On this stack that value is far too low,
because the oxide reaches the top of the strip and a nitride layer covers it.
The model starts from εslab, takes q = (εslab − 1)/(εr − 1) as the share of
the field below the strip, and moves the rest of the field towards the
permittivity of each layer above the strip's bottom face.

.. math::

   \varepsilon_\mathrm{eff} = \varepsilon_\mathrm{slab} + (1 - q)\sum_i(\varepsilon_i - 1)
   \left(e^{-2 z_i/h} - e^{-2 z_{i+1}/h}\right),
   \quad C' = \frac{\varepsilon_\mathrm{eff}}{c_0^2\,L'}

Here zᵢ and zᵢ₊₁ are the bottom and top of layer i above the strip's bottom
face (the oxide beside the strip from 0 to 3.0 µm, the nitride to 3.4 µm, and
air above), and the top layer is taken as unbounded. For a single cover of the
substrate's own permittivity this is the exponential cover correction used for
embedded microstrip in board impedance calculation, in which the effective
permittivity moves from the surface value towards εr as 1 − exp(−2c/h) for a
cover of thickness c. Its primary source was not read for this project, and
the sum over several layers is the project's own extension. The form was
chosen because it gives the slab model with no cover and the oxide's
permittivity with oxide everywhere, and the tests hold both limits. It is
checked against two other computations (see Checks), Magic's total strip
capacitance at 4 µm and 8 µm, within 3.1 %, and the quasi-static field study
of the design review, which found εeff of about 3.3 at 3 µm to 12 µm. The
model gives 3.36 to 3.51 there, 2 % to 6 % above the study.

Resistance
==========

The conductor loss is found with Wheeler's incremental inductance rule
(H. A. Wheeler, "Formulas for the skin effect", Proc. IRE, vol. 30, no. 9,
pp. 412–424, 1942). Each conductor surface recedes by a small step, and
R′ = (Rs/μ0)·∂L′/∂n on the strip and on the ground with L′ as above. The
surface resistance is Rs = ρ/δ with δ = √(ρ/(π f μ0)), but never less than the
sheet resistance, so a conductor thinner than its skin depth keeps its sheet
value. The strip's part never falls below its DC value ρ/(w t). The Metal1
ground is 0.42 µm thick and its skin depth at 40 GHz is 0.54 µm, so the
ground return is taken at its sheet resistance.

At DC the ladder carries the strip's own ρ/(w t) (1.375 Ω/mm at 8 µm).
The return current then spreads over the ground, which the model takes as
unbounded, so the ground adds nothing. Over the line's own 60 µm Metal1 plane
it would add R□·l/W, about 1.8 Ω/mm at full width, and the cell's layout
extraction carries that part where the return runs. Above a few GHz the
return gathers under the strip and R′ follows Wheeler's rule above.

Ladder
======

``linemodel.ladder(name, model, length)`` writes a subcircuit of N π
sections with half of each section's C to ground at both ends. The series
branch is the DC resistance, then a parallel Rs and Ls, then L. Rs and Ls are
chosen so that the series resistance equals R′ at 10 GHz and at 40 GHz, and
L is L′ less the inductance that Rs and Ls add at 40 GHz. The form is exact
at DC, and exact in R and L at 40 GHz and in R at 10 GHz
(``Line.series_impedance``). For the 8 µm line ``Line.skin_branch()`` puts
the branch's corner at 10.3 GHz, with Rs = 4.93 Ω/mm and L 1.2 % under L′. Against the model's R′
the ladder's series resistance reads as follows
(``python3 scripts/line_table.py --ladder``).

.. ladder-table-start

===============  =======  =======  =======  =======  ======  =======  =======  =======
Frequency (GHz)  1        3        5        20       30      60       100      250
===============  =======  =======  =======  =======  ======  =======  =======  =======
3 um             -29.7 %  -26.0 %  -19.4 %  +8.0 %   +5.6 %  -11.3 %  -28.8 %  -54.3 %
4 um             -35.7 %  -29.8 %  -19.5 %  +10.4 %  +6.6 %  -12.0 %  -29.8 %  -55.1 %
8 um             -51.4 %  -39.7 %  -25.7 %  +12.3 %  +7.1 %  -11.9 %  -30.0 %  -55.5 %
===============  =======  =======  =======  =======  ======  =======  =======  =======

.. ladder-table-end

Below 10 GHz the ladder lies under the model, because the model keeps the
ground at its sheet value down to DC, while the ladder falls to the strip
alone. Above 40 GHz it rises only to DC + Rs (6.30 Ω/mm at 8 µm), while the
model goes on with √f, so the ladder damps the section modes near 260 GHz
less than the model does. The former ladder, with R′ at 40 GHz at every
frequency, read 6.00 Ω/mm there.

N is the smallest count for which no section is longer than a twentieth of a
wavelength at 100 GHz (about 81 µm at 4 µm width), so a 300 µm line has four
sections. The subcircuit has exactly two pins, ``p1`` and ``p2``, and its
capacitors return to the global ground node 0. A line is named from its
width and length (``tl_w4_l300``).

The xschem symbol ``xschem/microstrip.sym`` has the same two pins, a
``model`` attribute that names the ladder, and ``lvs_ignore=short``. A
simulation netlist holds the ladder. An LVS netlist, written with
``--tcl "set lvs_ignore 1"``, joins the two nets of the line into one. A net
label may stand on one side of a line only, because xschem reports
"Net shorted" and exits with status 10 when both sides carry a label.
``xschem/xschemrc`` sets the library path itself (xschem's devices, the kit's
symbols and ``xschem/``), because with the kit's ``xschemrc`` sourced, xschem
in batch mode exited with status 1 before it ran a script.

Validity and what is neglected
==============================

The model refuses a width outside 0.1 h to 3 h (0.97 µm to 29.19 µm on this
stack) and a strip thicker than half of h. The amplifier's widths are 3 µm,
4 µm and 8 µm, and the ``microstrip`` primitive's range (2 µm to 20 µm) lies
inside.

The following are neglected.

- Dielectric loss, because the ITF file gives no loss tangent.
- Dispersion. The model is quasi-static, and no dispersion term of Hammerstad
  and Jensen is applied.
- The slits of the ground plane, the ground's finite width and the field that
  reaches the silicon past it (the field study puts 8 % of a 4 µm strip's C′
  past a 60 µm ground), and the silicon's loss.
- The internal inductance of the strip, and R′ away from DC, 10 GHz and
  40 GHz as tabled above.
- End effects, bends, and coupling between lines.

Figures
=======

The table is printed by ``python3 scripts/line_table.py`` from the kit's
typical stack, and a test requires that it matches the script's output.

.. line-table-start

==========  ========  =======  =============  =================  =====================  =====================  ==========  ==========  =============
Width (um)  Z0 (ohm)  eps_eff  eps_eff, slab  R' at DC (ohm/mm)  R' at 10 GHz (ohm/mm)  R' at 40 GHz (ohm/mm)  L' (pH/um)  C' (fF/um)  Delay (ps/mm)
==========  ========  =======  =============  =================  =====================  =====================  ==========  ==========  =============
3           83.1      3.359    2.500          3.667              5.47                   9.36                   0.5081      0.0736      6.114
4           77.7      3.384    2.552          2.750              4.91                   8.24                   0.4770      0.0789      6.136
8           63.2      3.458    2.712          1.375              3.77                   6.00                   0.3921      0.0981      6.202
==========  ========  =======  =============  =================  =====================  =====================  ==========  ==========  =============

.. line-table-end

Checks
======

Each check is a test in ``tests/test_linemodel.py``, ``tests/test_stack.py``
or ``tests/test_xschem.py`` and runs with ``make test``. The figures below are
those of the same computations in those tests, on the kit's typical stack.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Check
     - Computed another way by
     - Result
   * - Z0 and delay of a 300 µm ladder at 40 GHz (3, 4 and 8 µm)
     - ngspice, from the open and short input impedances:
       Z0 = √(Zoc Zsc), tanh(γℓ) = √(Zsc/Zoc)
     - Z0 0.26 % to 0.30 % above √(L′/C′), delay 0.10 % to 0.12 % above
       √(L′C′), tolerance 1 %
   * - Series impedance per length of the same ladder at 40 GHz
     - γ·Z0 from the same runs, against R′ + jωL′
     - R 0.44 % to 0.46 % and ωL 0.22 % to 0.23 % above, tolerances 2 %
       and 0.5 %
   * - DC resistance of a 300 µm ladder of the 8 µm line
     - ρ·l/(w t) of the strip, 0.4125 Ω, and an ngspice ``.op`` with
       15 mA through the ladder
     - the ladder's DC elements equal it, and the drop reads 6.1875 mV
       against 6.1875 mV, tolerance 1 %
   * - The same ladder against a second line model
     - ngspice's lossy transmission line (LTRA) with the same R′, L′ and C′
     - Zoc and Zsc within 0.24 %, tolerance 2 %
   * - L′ of a thin strip
     - (μ0/2π)·ln(8h/w + w/4h)
     - within 0.5 % at w/h of 0.2, 0.4 and 1
   * - C′ of the strip (4 µm and 8 µm)
     - Magic's total capacitance of the drawn ``microstrip`` at 150 µm and
       300 µm, so that the ends drop out
     - 78.9 against 80.3 aF/µm (−1.8 %) and 98.1 against 95.2 aF/µm
       (+3.1 %), tolerance 8 %. The slab model lies 26 % and 19 % low.
   * - Limits of the cover weighting
     - no cover, and oxide everywhere
     - εslab and 4.1 exactly
   * - Skin depth and the strip's resistance
     - copper at 1 GHz (2.09 µm), the √f rise from 40 GHz to 160 GHz, and
       bounds between the bottom face alone and the whole perimeter
     - as stated
   * - Ground return
     - a line current over a sheet, Rsheet/(2πh)
     - within 15 %
   * - Cut-off of a loaded section, cells ten times the line's capacitance
     - fC = 1/(π√(LC)) with the section's L and C, against a 40-section
       ladder in ngspice (the lowest frequency where 20 sections pass less
       than −40 dB)
     - 52.5 GHz against 51.6 GHz, tolerance 3 %
   * - Cut-off of the output section (8 µm, 300 µm, 26 fF of cell)
     - the periodic-structure condition cos βd = cos kd − (ωC Z0/2)·sin kd
       = −1 for a line loaded at each tap
     - 153.3 GHz against 153.9 GHz, tolerance 2 %
   * - Output-line attenuation per section (InP DHBT distributed amplifiers
       paper, section III, eq. 4)
     - αO = ½·√(LO/C′)·(1/r′) against ngspice, ten sections of lossless LO
       with r′ = 1.5 kΩ and C′ = 26 fF at each tap, at 10 GHz
     - 0.0220 Np against 0.0224 Np, tolerance 3 %
   * - The same with the line's ladder in place of LO
     - ½·√(LO/(C′ + C))·(1/r′) + R/(2Z), with the line's own C and R
     - 0.03491 Np against 0.03488 Np, tolerance 5 %
   * - Ladder in an xschem netlist
     - a schematic in ``tests/cases/xschem`` netlisted for simulation and for
       LVS, and the simulation netlist run with its ladder
     - the line is kept, shorted, and refused between two labels, as stated

Only Magic's total is compared. On the default microstrip (4 µm strip,
slotted 60 µm plane, drawn 150 µm and 300 µm long and taken as the
difference), ``lavwideband.magic.strip_capacitance`` gives 43.4 aF/µm to the
substrate and 36.9 aF/µm to ``gnd``, so 54 % of the total lands on the
substrate (46 % for an 8 µm strip). Solid ground strips of 20 µm and 28 µm,
drawn outside the library for the same comparison, gave the same split,
because the kit's extraction rules look only 8 µm past a strip's edge
(``sidehalo 8``). So Magic cannot show what the wider plane gains, and its
split is not the field study's (36 % past 20 µm and 8 % past 60 µm). Magic also stores the overlap
area of two layers in 32 bits of its 5 nm units, so an overlap of more than
53 687 µm² wraps and gives a wrong split and total. ``lavwideband/magic.py``
refuses such a layout. A 20 µm by 2000 µm strip (40 000 µm²) stays under it.

The cut-off of a section whose line carries about half of its capacitance
is not that of a lumped section. For the output section above the lumped
fC = 1/(π√(LC)) gives 124.7 GHz, while the ladder and the periodic-structure
condition give 153 GHz to 154 GHz. So the sizing code must use the periodic
condition for the output and input lines.

Each check has a planted probe in ``tests/faults`` (the cover weighting
inverted, a ladder shunt at half its value, R′ at 40 GHz as the ladder's DC
resistance, the skin depth with 2πf, the
attenuation without its factor of one half, the height taken from the bottom
of Metal1, a third pin on the symbol, and ``lvs_ignore`` removed), and
``tests/test_probes.py`` requires that each makes its test fail.
