# lavwideband

lavwideband is a library of layout primitives for IHP SG13G2 and, built only from it, a three-cell conventional distributed amplifier (`cda`) for an optical-link front end. Each primitive is a parameter class that checks its legal range and then writes three views from the same values: a GDS drawn with klayout.db and the kit's SG13_dev PCells, a SPICE subcircuit for LVS and simulation, and a pin list.

| Primitive | Devices | Ports | Notes |
|---|---|---|---|
| `cascode` | two npn13G2 (Nx from 1 to 10), two cap_cmim, rppd | `c`, `b`, `bcb`, `gnd` | the gain cell, placed from the four cells below and three connections: the CB base is decoupled by a cap_cmim (0.5 to 2 pF, 1 pF by default) and damped by an rppd (10 to 40 ohm, 20 by default) in series with a second cap_cmim (0.5 to 2 pF, 1 pF by default), each reached through a connection of its own and each returning to the Metal1 ring through a column of its own |
| `cascode_pair` | two npn13G2 (Nx from 1 to 10) | `c`, `b`, `bcb`, `gnd` | CE under CB, the CE emitter taken to the Metal1 ground on both sides, inside a contacted tie ring; `bcb` is the end of the CB base rail |
| `base_decap` | cap_cmim | `p` (TopMetal1), `gnd` | the CB base's decap, 0.5 to 2 pF, fed at its lower left corner, its Metal5 returned to the ring through its own column |
| `damping` | rppd, cap_cmim | `p` (Metal2), `gnd` | the damping branch: an rppd of 10 to 40 ohm carried across its width to Metal2 and to a TopMetal1 rise, into a cap_cmim of 0.5 to 2 pF with its own return column |
| `connection` | none | `p` (both ends) | a straight strip on one metal with a via column at either end, drawn from the cascode's plan; a wire in LVS, an inductor of its estimate in simulation |
| `microstrip` | none | `p` (both ends), `gnd` | TopMetal2 strip from 2 to 20 um wide (TM2.a, in 10 nm steps so that it is centred) over a Metal1 ground plane 38 to 80 um wide (60 by default) and at least 9.73 um beyond each strip edge, solid for 30 um under the strip (Slt.c) with a row of slits on each side |
| `tie_ring` | Activ, pSD, Cont, Metal1 | `gnd` | a continuous row of contacts, so every part of the Activ is within 6 um of one (LU.d1) |
| `microstrip_fixture` | rppd | `p`, `gnd` | the strip and its plane ending through a via stack in an rppd to `gnd`, with a tie ring that joins the plane |
| `decap` | cap_cmim (1 or 2 by 2 units) | `plus` (TopMetal1), `minus` (Metal5) | a square array of equal units from 0.1 to 30 pF, inside a tie ring joined to `minus` through a via stack |
| `termination` | rppd | `a`, `b`, `sub` | one straight rppd of 20 to 200 ohm that carries 0 to 40 mA DC, its heads brought out on Metal2 across their whole width, inside a tie ring on `sub` |
| `divider` | two rppd | `top`, `mid`, `bottom`, `sub` | two straight rppd of 200 ohm to 10 kohm in series for 0.1 to 3 mA DC, with the tap `mid` on Metal2 to the right, inside one tie ring on `sub` |
| `bias_reference` | five npn13G2, seven sg13_hv_pmos, one sg13_hv_nmos, four rppd | `vcc`, `vbe`, `gnd` | the CE bias: a PTAT current and a VBE-derived current summed by pmos mirrors into an npn13G2 reference device, buffered onto `vbe` by a follower, with a start-up path, inside a tie ring on `gnd` |

The amplifier itself is not drawn yet. `signoff/pending` lists every part of the specification that is not built.

## Set-up

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, ngspice, Magic, netgen, xschem, Python 3.11 and the sign-off command `signoff`, which the project requires. On a fresh machine:

```
make        # builds every layout and netlist from source, runs the project's rules and signoff on every configuration
make test   # makes a venv in .venv and runs the tests with pytest
```

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `signoff/primitives.toml` must end so. `signoff/deviceless.toml` and `signoff/cda.toml` end `SIGNOFF OPEN`, with every open item in `signoff/pending`, so neither is signed off.

## Layout

Layouts run in `klayout -zz -r` with `KLAYOUT_PATH` set to the kit's `libs.tech/klayout`, which the Makefile does. PCell parameters are passed as strings with units (`"0.9u"`). Every coordinate is on the 5 nm grid, and a length parameter off that grid is refused, because the kit's PCells draw a length as given. The parameter checks, SPICE views and pin lists import without KLayout.

| Command | Writes |
|---|---|
| `make primitives` | `build/gds/CELL.gds`, `build/spice/CELL.spice` and `build/pins/CELL.json` for every library cell |
| `make rules` | the wide-space rule and the substrate-tie rule on every built GDS; it fails when any cell fails |
| `make signoff` | `signoff run` on `signoff/primitives.toml`, `signoff/deviceless.toml` and `signoff/cda.toml` |
| `make pending` | prints `signoff/pending` |

The pin list gives each pin's name, net, layer, box in um and direction. Pins are listed in the port order of the `.subckt`, and a net drawn as two pins (the two ends of a microstrip) lists them one after the other. The three views of a cell are staged outside the build folder and moved into place only when all three are written, so a failing render or GDS write leaves the build folder as it was.

`tests/test_views.py` holds the three views to each other: every pin of the list is a pin shape of its layer with exactly its box, every label lies on its pin, and every device parameter that the SPICE carries is measured on the drawn shapes (npn13G2 Nx, le and we, rppd w, l and b, the w and l of every cap_cmim, so their count too, and the w, l and ng of every MOS device). Each rppd of the SPICE is also found by the two nets of its ends, through the metal and vias to the pins, so that a divider whose two lengths changed places fails although the sizes still pair up (signoff's lvs also finds that case). A net without a pin is named by the npn13G2 terminals on it, which tells the bias reference's R1 (on Q2's emitter) from R2 (on the core's bases) although both end on `gnd`. The emitter size is held by this test alone. On a copy whose npn13G2 PCells were drawn with a 1 um emitter against 0.9 um in the SPICE, `signoff run signoff/primitives.toml --only lvs` passed the cascode. The npn13G2 model scales with Nx only, so the emitter size does not reach the simulation. Each of these checks, and the write, tied-limit, PTAT spread and loop-estimate tests, has a planted probe in `tests/faults/probe_*.patch`. `tests/test_probes.py` applies each probe to a copy and requires its test to fail.

## Bias reference

`bias_reference` holds the CE bases, through `termination_in`, at the VBE of an npn13G2 reference device (Nx = 1) that carries a PTAT current and a VBE-derived current summed by pmos mirrors, with a compensation resistor in its base, a follower onto `vbe` and a start-up path. `doc/bias_reference.rst` describes the circuit and its results. `python3 scripts/bias_sweep.py` runs `benches/bias_reference_op.sp` (the reference in front of three default cascodes) on the schematic views at five process cases from -40 C to 85 C at 3.3 V, at the three locked corners at 3.0, 3.3 and 3.6 V, and the supply ramps from 0 V. The cell current stays within +11.5 % and -10.6 % of its typical 6.116 mA (tt, 27 C, 3.3 V). `signoff run signoff/primitives.toml` runs the same deck on the extracted cells at the three corners, each at -40 C, 27 C and 85 C, and holds the cell current between 5.2 mA and 7.03 mA (the row `bias_cell_current`). The reference draws 2.06 mA at tt and 3.3 V.

The layout is drawn from the devices, sizes and nets of `BiasReference`, which its SPICE view lists. The default cell is 131.44 um by 48 um over the tie ring's pSD.

Both pmosHV rows lie in one NWell. The upper row holds M4 and M6 on gate `h`, and the lower row holds M3, M1, M2 and M5 on gate `g`, with the injector M7 at its left end. Each row's gates are joined by a poly bar along its outer side, contacted under every gate and strapped on Metal1, and the row and its bar lie in ThickGateOx. A 1 um ntap on `vcc` runs between the rows along the whole upper row, contacted over its whole length. The contact columns of every finger are widened on Metal1 to hold Via1. The sources take Via1 into a Metal2 `vcc` plate that covers the inner half of both rows and the ntap, and the drains take Via1 into a Metal2 band per device on the outer half. M2 and M4 reach down or up from their drain bands onto their own gate bars.

The npn13G2 row lies under the lower pmos row in the order Q3, Q1, Q2, Q4, Q5, with their pSD outlines abutting. Q1 and Q2 share one Metal1 base line, which also takes Q3's emitter. The collectors rise on Metal2 to Metal3 drops from the drains of M1, M2 and M5 and from the `vcc` plate, and the drop to Q4 comes down from M6's drain through M5's. Q3's collector takes `h` from M4's drop along a Metal2 jog. Q3's base reaches Q1's collector (`a`), and Q5's base reaches Q4's collector (`x`), on Metal1 round the side of the device. Four Metal3 tracks under the row carry `vb`, `e2`, `bref` and `vbe` to the rppd column at the right, which holds R3, R4, R2 and R1, all straight and in one orientation, so that R1 stands beside R2. Each lower head drops to its track on Metal2. The upper heads of R1, R2 and R4 rise to the ring on Metal1, and R3's upper head joins R4's lower head on Metal2. The start-up nmos M8 (10 um long, the kit's longest nmosHV) lies along the bottom left, with its source in the ring, its drain under the Metal3 drop of `s` from M3, and its gate contacted to `vcc` at its left end.

| Pin | Layer | Place |
|---|---|---|
| `vcc` | Metal2 | left edge, the 12.4 um height of the `vcc` plate |
| `vbe` | Metal2 | bottom edge, 1 um wide, 5 um left of the rppd column |
| `gnd` | Metal1 | the tie ring's left side |

The output mirror carries about 2 mA from `vcc` through M5 and M6 into Q4. The `vcc` plate is 12.4 um of Metal2, `x` comes down on 3 um of Metal3, Q4's emitter reaches the ring through 2 um of Metal2 and ten Via1, and the ring's Metal1 is 2 um wide. The PCell's collector rail of Q4 holds four Via1. The follower's 0.1 mA and the core currents run on metal 0.4 um to 2.4 um wide. As for the resistor straps, these widths are not checked against the kit's current ratings.

The ring is 2 um wide, and its opening rises with the longest rppd, so `bias_reference_high` (R2 52.665 um long) is 68.175 um high. In all three cells the device furthest from a tie is R3, 9.2 um from the ring's right side. `BiasReference.check()` refuses a resistance that no rppd of its width reaches with the PCell's 0.5 um body. Every range stops inside that reach: the compensation resistor at 50 ohm is 0.5 um long. `tests/test_parameters.py` shows the refusal at 49.5 ohm on a copy of the class whose range is widened.

## Decoupling capacitor

A decap is specified by its capacitance at cap_typ, area and edge together (1.5 fF/um2 and 0.04 fF/um). It is drawn as a square array of equal square cmim PCells, each within the 5625 um2 of MIM.g, so one unit serves up to 8.4495 pF (75 um) and two by two units serve up to 30 pF. The unit side is rounded to 10 nm, which keeps the PCell's Vmim array centred and the drawn value within 0.2 % of the request. A single parameter was chosen because the amplifier asks for a capacitance, and the square array keeps the plates and the loop to the decoupled node short (design review R4). The range stops at two by two because every unit then has an edge on the array's outline, 1.5 um from the tie ring, while a larger array would need ties inside it. A larger decoupling is made of several cells. The amplifier is to use `decap_10p` for the shared CB-base decoupling and `decap_30p` for the CE bias. Each cascode draws its own CB-base decap and damping capacitor.

The units are placed 1.2 um apart, so that their Metal5 plates meet. The top plates are joined by one TopMetal1 rectangle flush with the PCells' own, and the bottom plates by one Metal5 rectangle that reaches over a via stack down to the tie ring's Metal1. No TopVia1 is drawn. Every use of a decap has `minus` at ground, so the cell's substrate tie is on `minus`. The SPICE view repeats one `cap_cmim` instance per unit.

`python3 scripts/decap_capacitance.py` runs ngspice on each decap's SPICE view in `build/spice` at each cornerCAP section. After `make primitives` it printed the following. The hand value is the units' area and perimeter times the cap_typ coefficients. cornerCAP scales the area part only, by 0.9 at bcs and 1.1 at wcs.

| Cell | Units | Side | By hand | cap_typ | cap_bcs | cap_wcs |
|---|---|---|---|---|---|---|
| `decap_100f` | 1 by 1 | 8.11 um | 0.099956 pF | 0.099956 pF | 0.09009 pF | 0.10982 pF |
| `decap_1p` | 1 by 1 | 25.77 um | 1.0003 pF | 1.0003 pF | 0.90065 pF | 1.0999 pF |
| `decap` | 1 by 1 | 36.46 um | 1.9998 pF | 1.9998 pF | 1.8004 pF | 2.1992 pF |
| `decap_5p` | 1 by 1 | 57.68 um | 4.9997 pF | 4.9997 pF | 4.5007 pF | 5.4988 pF |
| `decap_10p` | 2 by 2 | 40.77 um | 9.9993 pF | 9.9992 pF | 9.0019 pF | 10.997 pF |
| `decap_30p` | 2 by 2 | 70.66 um | 30.002 pF | 30.002 pF | 27.007 pF | 32.998 pF |

signoff's lvs merges parallel cap_cmim and compares only their summed area, within 1 %. On a copy whose `decap_10p` schematic held two 57.66 um units, or four units of 81.54 um by 20.385 um, against four drawn 40.77 um units, `signoff run --only lvs` passed, and it also passed one unit 1 um longer than drawn. A swapped plate failed. So the unit count, w and l are held by `tests/test_views.py` alone.

## Resistors

The termination and the divider size every rppd from two figures, its resistance at typ and the largest DC current it must carry (`lavwideband/rppd.py`). Its width is the larger of two widths on the 10 nm grid, so that the body stays centred on the 5 nm grid:

- the least width whose rating carries the current, where the rating is the lesser of 1.2 mA per um of width (`ipspec`) and 0.3 mA per head contact (`ikspec`),
- the least width at which the resistance is reached with a body of at least 0.5 um, the PCell's minimum length.

The body length then gives the resistance at typ from 260 ohm per square, with the width widened by 12 nm as in the model card, plus 35 ohm um per head. The PCell draws one contact bar across each head and rates it by the 0.16 um contacts that fit across the head at a 0.34 um pitch. At 0.88 mA per um the contacts rate below the width at every legal width, so they set the width of every resistor that is sized by its current. The output termination (50 ohm, 35 mA) is 39.74 um wide, where 29.17 um would have met the width rating alone.

A termination takes 20 to 200 ohm, which covers line impedances well to either side of 50 ohm, and 0 to 40 mA, which leaves margin over the output termination's current at the fast corner and 3.6 V (design review T3). A current of 0 mA is for a termination that carries no DC. At 40 mA the resistor is 45.52 um wide. A divider takes 200 ohm to 10 kohm for each resistor and 0.1 to 3 mA. Below 0.1 mA the CB base currents would load the tap, and at 10 kohm and 3 mA the body is still drawn straight, 129.42 um long. The default divider is 1000 ohm over 1800 ohm (a ratio of 0.64) for 2 mA, and `divider_cda` (991.2 ohm over 1808.8 ohm, 0.646) is the ratio that the sizing chose for the block. Unloaded, the default divider draws 1.44 mA from 3.6 V at `res_bcs` and -40 C (ngspice on `build/spice/divider.spice`), and the top resistor carries the CB base currents of the three cells as well.

Both primitives bring each head out through a Metal1 strap and three rows of Via1 to Metal2, across the whole width of the head. The Metal2 strap and its pin are 40 nm narrower than the body, so at the resistor's rated current the metal carries at most about 1 mA per um of width. A block connects to the pins on Metal2 or through its own via stack. Note that the straps are not yet checked against the kit's metal and via current ratings, which are given only in its process specification (a PDF).

Their tie rings are on `sub`, which the substrate-tie rule reads from `build/ties/CELL.net`. `tests/test_rppd.py` compares the resistance formula with the kit's model in ngspice at one point (w = 2 um, l = 5 um) within 0.5 %, and the SPICE view of every library termination with 260 ohm per square of its drawn body plus its two heads within 2 %.

## CB-base decoupling

The inductance at the CB base gives the cascode a negative output resistance at high frequency, and in the three-cell amplifier it sets a mode near 250 GHz. The cascode is therefore drawn in parts. The pair's CB base rail ends in a pad where two paths part: a TopMetal1 run into `base_decap`, and a Metal2 strip over the ground into the rppd of `damping`. Each cap returns to the Metal1 ring through a column of its own, so only the PCell's rail, the stub to the pad and the coupling of the two paths are shared. `Cascode.loops()` estimates the shared part, the decap's own and the branch's own from the drawn plan, and `python3 scripts/loop_table.py` prints them for every library cascode (2.21, 4.79 and 6.35 pH for the default cell). The schematic draws the three parts as two-pin connections (`xschem/connection.sym`), which the simulation netlist carries as inductors of their estimates, the LVS netlist shorts, and `lavwideband/connections.py` cuts into taps for a core netlist.

`python3 scripts/ringing_study.py` runs the three-cell amplifier on the library's views and the line model's ladders with the three parts stitched, pulses its input and kicks each collector, and reads the ringing ratio of the locked row `ringing` with `lavwideband/ringing.py`. With 60 um peaking lines the fast corner misses the row: it rings at 0.75 to 1.01 per 50 ps with the parts at their estimates and grows at 1.5 times. With 120 um peaking lines it passes at 1.5 times (at most 0.483), and the sizing takes that length. `doc/stability.rst` gives the network, the estimates, the measurement, the study and the tuning attempts with their best figures.

## Sizing

The amplifier is sized from the npn13G2's and the cascode cell's two-ports at their terminals, because the model's emitter resistance halves the internal gm (design review R6). The chosen sizes are constants of `lavwideband/sizing.py`: three cells with Nx = 4 at 6.116 mA, a 4 um input and an 8 um output line at a 300 um pitch, 3 um by 120 um peaking lines, 30 pF (`decap_30p`) on the CE bias node and `divider_cda` (0.646) on the CB bases. `doc/sizing.rst` gives the tables and the reasons, each with the command that made it.

| Command | Prints |
|---|---|
| `python3 scripts/device_table.py` | the CE device's operating point (gm, rpi, Cpi, Cmu, rb, re), its terminal values at 1 GHz and fT, the cell's r', C' and input admittance, and fT against VCE with the CE floor (0.68 V) |
| `python3 scripts/sizing_table.py --corner tt slow fast` | loss per section of both loaded lines, the lumped and periodic cut-offs, the nodal model's S21 against an `.ac` run of the amplifier, and the gain-bandwidth products of the InP paper's Table I |
| `python3 scripts/cell_count.py` | 2 to 5 cells at equal cell and equal total current at the three corners (gain, bandwidth, match, delay, mu, power, area), the chosen count, and the Nx and peaking-line variants |
| `python3 scripts/headroom.py` | every cascode VCE and the cell current with `bias_reference` over corners, -40 C to 85 C and 3.0 V to 3.6 V, the two window cases of design review T1, and the divider ratio sweep and choice |

`lavwideband/figures.py` computes the ac figures of the specification (mean S21, -3 dB bandwidth with both rules of design review R5, return loss, group-delay deviation from the unwrapped phase, the least Rollett mu) from any response. The nodal model's S21 lies within 0.22 dB of the amplifier's `.ac` run at 1 GHz at the three corners, and `tests/test_sizing.py` holds it within 1 dB at tt. A fourth cell adds 2.3 dB at tt but draws 91.4 mW at 6.116 mA per cell, and at equal total current it loses 23 GHz of bandwidth at the slow corner, so three cells are chosen. Only divider ratios from 0.644 to 0.648 keep every cascode VCE at or under 1.5 V at 3.6 V, and `divider_cda` leaves 7.6 mV. These studies run on benches with ideal sources for the bias and the ports, without mismatch.

## Line model

The lines are modelled in closed form, because no field solver is installed. `lavwideband/stack.py` reads TopMetal2, Metal1 and the dielectrics between and above them from the kit's `libs.tech/parasitics/itf/sg13g2_typ.itf`. `lavwideband/linemodel.py` gives the per-length R, L and C of a TopMetal2 strip over the Metal1 plane and writes a line as a SPICE ladder of π sections, none longer than a twentieth of a wavelength at 100 GHz, with two pins (`p1`, `p2`) and its ground on node 0. Each section's series resistance is the strip's DC value in series with a parallel R and L, so the ladder is exact at DC (bias fed through the lines) and matches R' at 10 GHz and 40 GHz. `doc/line_model.rst` gives the equations and their sources, the validity range, what is neglected, the figures for the amplifier's widths (printed by `python3 scripts/line_table.py`) and the checks.

| Width | Z0 | eps_eff | R' at DC | R' at 40 GHz | L' | C' |
|---|---|---|---|---|---|---|
| 3 um | 83.1 ohm | 3.359 | 3.667 ohm/mm | 9.36 ohm/mm | 0.508 pH/um | 0.0736 fF/um |
| 4 um | 77.7 ohm | 3.384 | 2.750 ohm/mm | 8.24 ohm/mm | 0.477 pH/um | 0.0789 fF/um |
| 8 um | 63.2 ohm | 3.458 | 1.375 ohm/mm | 6.00 ohm/mm | 0.392 pH/um | 0.0981 fF/um |

The xschem symbol `xschem/microstrip.sym` has the same two pins and `lvs_ignore=short`, so a schematic simulates the ladder and its LVS netlist (`--tcl "set lvs_ignore 1"`) joins the line's two nets. Label a line's net on one side only: xschem exits with status 10 ("Net shorted") when both sides carry a label. `xschem/xschemrc` sets the symbol path.

`lavwideband/extract.py` measures the TopMetal2 lines of a built GDS (`python3 -m lavwideband.extract GDS [CELL]`). A line is a straight TopMetal2 rectangle at least twice as long as it is wide, and its taps are its ends and every TopVia2 group under it. It refuses a bend or a T. `microstrip_fixture_wide`, whose strip is 5 um long and 20 um wide, is read across instead of along, and `tests/test_extract.py` keeps that cell as a listed miss (xfail). The measurer will write `lines.spice` and serve the line-length rule once the amplifier's layout exists.

`lavwideband/magic.py` runs Magic's extraction on a GDS and returns the capacitance of a net. The tests compare the model's C' with Magic's total strip capacitance at 4 um and 8 um. Magic's split between `gnd` and the substrate is not used, because the kit's extraction looks only 8 um past a strip's edge.

## Substrate-tie rule

The kit's LU.b accepts the uncontacted pSD ring that the npn13G2 PCell draws, so removing a cell's tie ring cannot fail the kit's DRC. `rules/substrate_tie.py` requires a contacted pSD tie within 20 um of every npn13G2, rppd and cap_cmim, on the net that the cell names for its tie (`gnd`, `sub` for a termination or a divider, and `minus` for a decap). The build writes that net to `build/ties/CELL.net`. It runs as a gate in CI, and the planted fault `tests/faults/no_tie_ring.patch` must make it fail.

The rule traces the net as the kit's LVS deck connects it. A tie is pSD Activ outside NWell, PWell:block, recog_diode and GatPoly. Contacts also join GatPoly, except under the PolyRes and RES markers. Each metal is read less its slit (n/24), and TopMetal1 and TopMetal2 also less IND (27/0). A tie holds down a device only where no PWell:block separates their substrate. `tests/test_tie_cases.py` runs six cases edited from built cells by the scripts in `tests/cases/substrate_tie`: a decap ring rejoined through GatPoly or through Metal2 and Via1 (both pass), and PWell:block over the cascode's damping ring, gates across a decap ring's Activ, a Metal1.slit across the fixture's ground and a `sub` path through TopMetal2 under IND (all fail).

## Wide-space rule

The kit's rules M1.e, M1.f, Mn.e, Mn.f (Metal2 to Metal5) and TM2.bR ask for a larger space beside a metal line wider than a given width, over a parallel run longer than a given length (M2.e: 0.24 um beside a line wider than 0.39 um over more than 1 um). The kit's KLayout deck measures each from the metal to its own wide part, with KLayout's shielding, so where both lines are wide each shields the other and the deck finds no violation. In `tests/test_wide_space.py::test_kit_deck_misses_two_wide_lines`, the kit's `run_drc.py` (its `metaln` table) finds M2.e at 0.235 um beside a Metal2 line 0.39 um wide, and nothing between two lines 0.395 um wide at 0.235 um over 1.005 um. `rules/wide_space.py` measures these rules without shielding, with the kit's values (a test compares them with the kit's rule table), and reports each gap with its place and the least space of the cell. `make rules` runs it on every built GDS, and CI fails when a cell fails.

The rule holds two places in the library at their limits: the cascode's Metal1 ground tongue keeps 0.22 um (M1.e) from the CB base pad, and Metal2 over an npn13G2 base rail (the cascode pair's CE base, the bias reference's Q2 and Q4 bases) stops 0.24 um (M2.e) below the PCell's emitter Metal2, 0.02 um above the rail's Via1 cuts. `tests/test_wide_space.py` measures both gaps in the built cells, and two probes that narrow them fail `test_rule_passes_on_primitive`. The kit's `run_drc.py` (main rule set, `--no_density`) was run once on all 47 library cells built from this tree and found no violation; that run is not a CI gate.

## Sign-off configurations

| Configuration | Cells | Verdict |
|---|---|---|
| `signoff/primitives.toml` | every cascode, cascode_pair, base_decap, damping, microstrip_fixture, decap, termination, divider and bias_reference cell of the table below | `SIGNOFF PASS` |
| `signoff/deviceless.toml` | every microstrip, tie_ring and connection cell of the table below | `SIGNOFF OPEN`: drc must pass, lvs and spec stand open |
| `signoff/cda.toml` | `cda` | `SIGNOFF OPEN`: not drawn yet (`layout = ""`) |

Every parameter of every primitive is built at the low and at the high end of its range by at least one cell, and a test holds the library to that, but the bias reference's range ends fail in operation (Bias reference, Choice of the sum). Combinations of ends are not all built (no fixture has a 20 um strip that is also 2000 um long).

| Cell | Values (um unless given) | Configuration |
|---|---|---|
| `cascode` | Nx = 4, decap 1 pF, damping 20 ohm and 1 pF | primitives |
| `cascode_nx1` | Nx = 1, decap 1 pF, damping 20 ohm and 1 pF | primitives |
| `cascode_nx10` | Nx = 10, decap 1 pF, damping 20 ohm and 1 pF | primitives |
| `cascode_small_decap` | Nx = 4, decap 0.5 pF, damping 10 ohm and 2 pF | primitives |
| `cascode_large_decap` | Nx = 4, decap 2 pF, damping 40 ohm and 0.5 pF | primitives |
| `cascode_pair` | Nx = 4 | primitives |
| `cascode_pair_nx1` | Nx = 1 | primitives |
| `cascode_pair_nx10` | Nx = 10 | primitives |
| `base_decap` | 1 pF, 25.77 square | primitives |
| `base_decap_small` | 0.5 pF, 18.2 square | primitives |
| `base_decap_large` | 2 pF, 36.46 square | primitives |
| `damping` | 20 ohm and 1 pF: rppd 10 wide, 0.5 long | primitives |
| `damping_low` | 10 ohm and 0.5 pF: rppd 20 wide, 0.5 long | primitives |
| `damping_high` | 40 ohm and 2 pF: rppd 10 wide, 1.27 long | primitives |
| `microstrip_fixture` | strip 4 wide, 150 long, ground 60, rppd 2 by 2 | primitives |
| `microstrip_fixture_narrow` | strip 2 wide, 150 long, ground 38, rppd 0.5 by 0.5 | primitives |
| `microstrip_fixture_wide` | strip 20 wide, 5 long, ground 80, rppd 10 by 20 | primitives |
| `microstrip_fixture_long` | strip 4 wide, 2000 long, ground 60, rppd 2 by 2 | primitives |
| `decap` | 2 pF, one 36.46 unit | primitives |
| `decap_100f` | 0.1 pF, one 8.11 unit | primitives |
| `decap_1p` | 1 pF, one 25.77 unit | primitives |
| `decap_5p` | 5 pF, one 57.68 unit | primitives |
| `decap_10p` | 10 pF, two by two 40.77 units | primitives |
| `decap_30p` | 30 pF, two by two 70.66 units | primitives |
| `termination` | 50 ohm, 10 mA: rppd 11.52 wide, 1.95 long | primitives |
| `termination_out` | 50 ohm, 35 mA: rppd 39.74 wide, 7.375 long | primitives |
| `termination_in` | 50 ohm, 5 mA: rppd 5.74 wide, 0.835 long | primitives |
| `termination_low` | 20 ohm, 0 mA: rppd 9.96 wide, 0.5 long | primitives |
| `termination_high` | 200 ohm, 40 mA: rppd 45.52 wide, 34.755 long | primitives |
| `divider` | 1000 and 1800 ohm, 2 mA: rppd 2.34 wide, 8.775 and 16.01 long | primitives |
| `divider_cda` | 991.2 and 1808.8 ohm, 2 mA: rppd 2.34 wide, 8.695 and 16.09 long | primitives |
| `divider_low` | 200 and 200 ohm, 0.1 mA: rppd 0.99 wide, 0.5 long | primitives |
| `divider_high` | 10000 and 10000 ohm, 3 mA: rppd 3.36 wide, 129.42 long | primitives |
| `bias_reference` | ptat 1100, vbe 6800 and compensation 150 ohm: R1 4.01, R2 26.195 and R3 2.045 long | primitives |
| `bias_reference_low` | ptat 550, vbe 3400 and compensation 50 ohm: R1 1.87, R2 12.96 and R3 0.5 long | primitives |
| `bias_reference_high` | ptat 2200, vbe 13600 and compensation 600 ohm: R1 8.29, R2 52.665 and R3 8.99 long | primitives |
| `microstrip` | 4 wide, 150 long, ground 60 | deviceless |
| `microstrip_narrow` | 2 wide, 5 long, ground 38 | deviceless |
| `microstrip_wide` | 20 wide, 2000 long, ground 80 | deviceless |
| `tie_ring` | opening 7 by 7, ring 0.6 | deviceless |
| `tie_ring_small` | opening 2 by 2, ring 0.6 | deviceless |
| `tie_ring_large` | opening 500 by 500, ring 4 | deviceless |
| `cascode_shared_connection` | Metal1, 2.825 long, 0.72 wide, a column to Metal2 at its end | deviceless |
| `cascode_decap_connection` | TopMetal1, 15.7 long, 5.42 wide, a column from Metal2 at its start | deviceless |
| `cascode_branch_connection` | Metal2, 14.98 long, 2 wide | deviceless |
| `connection_low` | Metal1, 0.5 long, 0.3 wide | deviceless |
| `connection_high` | TopMetal1, 40 long, 8 wide | deviceless |

A microstrip, a tie ring or a connection holds no device. signoff's lvs refuses such a schematic ("the schematic holds no device"), and its spec check finds no bench that could measure one, so `signoff/deviceless.toml` ends `SIGNOFF OPEN` with both items in `signoff/pending` under reasons that start with `tool:`. Its drc judges each cell on its own and must pass. In place of lvs, `tests/test_views.py` checks that the pins of one net share one piece of metal, that pieces of different nets are apart, and that every label lies on its own pin. The default strip and ring are also judged inside `microstrip_fixture`, whose rppd gives lvs a device to match.

`signoff/primitives.toml` and `signoff/cda.toml` include the locked limits of their name, copied unchanged from the shared lock with `rsync -rl --exclude pending ../shared/lock/ .`. `signoff/deviceless.toml` judges primitives too and includes the primitives' limits. The primitives carry two benches, `benches/primitives_op.sp`, whose rating figures are described below, and `benches/bias_reference_op.sp` of the bias reference.

## Device ratings

signoff has no current-density check, so the project measures its own rating figures from the operating point of the `op` bench. `python3 -m lavwideband.ratings` is the bench's `post` script and runs after each run of its deck.

| Figure | Value | Rating | Row |
|---|---|---|---|
| `op.rppd_current_ratio` | largest rppd current, by magnitude, as a share of its rating | the lesser of 1.2 mA per um of width (`ipspec`) and 0.3 mA per head contact (`ikspec`) | `resistor_current`, at most 1 at 3.6 V |
| `op.ic_per_emitter_ma` | largest npn13G2 collector current divided by its Nx | 3 mA per emitter | `collector_current`, at most 3 mA |

The deck sets `option savecurrents` and writes its operating point as an ASCII raw file (`op.raw`) beside it. The script reads that file and the deck as signoff ran it (`run.sp` in the run folder, with the `cells.spice` that it includes), so the w of an rppd and the Nx of an npn13G2 are those of the extracted layout. The collector current is the `ic` of the VBIC device inside npn13G2, which is positive when current flows into the collector, so current out of a collector never sets the figure. ngspice saves no current for the r3_cmc device inside rppd, and its `ibody` can be asked for only by a device name, which a deck cannot know in an extracted netlist because the devices are renumbered. The rppd current is therefore read from the model's flow unknowns at its two heads (`n.PATH.nr1#flow(b_re1)` and `b_re2`), and the larger magnitude is taken.

The PCell draws one row of contacts per head at a 0.34 um pitch, so the contact rating is always the lesser of the two. A 21 um rppd has 61 contacts per head and is rated 18.3 mA, against 25.2 mA by its width. After the two figures the script prints the worst device of each kind, with both ratings of the rppd.

Devices placed on the top level of the deck, such as the mirror reference, belong to the bench and are not judged. For any of the following the script exits non-zero and prints no figure, so the rows fail:

- a missing, empty or unreadable netlist or raw file, or a raw file that is not one real operating point
- an rppd or npn13G2 of a cell that the operating point lacks, or an npn13G2 of the operating point that the netlist lacks
- an rppd without w, an npn13G2 without a whole Nx, or either with `m`
- cells that hold no rppd or no npn13G2

`benches/primitives_op.sp` holds the DC path of the amplifier's output. The output termination `termination_out` feeds the collectors of three extracted default cascodes from the supply, and the `divider` sets their CB bases. A bench diode-connected npn13G2 of the same size (Nx = 4) mirrors 8.5 mA into each CE device, so that the termination carries the estimated fast-corner current of 25.5 mA (design review T3). Both rows are judged at 3.6 V. `signoff run signoff/primitives.toml` gives:

| Corner | `rppd_current_ratio` | worst rppd | `ic_per_emitter_ma` |
|---|---|---|---|
| tt | 0.801 | `xterm.x0`, 28.10 mA of 35.1 mA | 2.347 |
| slow | 0.762 | `xterm.x0`, 26.75 mA of 35.1 mA | 2.242 |
| fast | 0.840 | `xterm.x0`, 29.50 mA of 35.1 mA | 2.460 |

The mirror delivers 8 % to 16 % more than its reference, because the CE devices heat more than the bench diode. `python3 scripts/mirror_heating.py` runs the same bench on the schematic views at 3.6 V with the VBIC self-heating on and off (`selft`):

| Corner | Self-heating | Reference | CE device | Ratio |
|---|---|---|---|---|
| tt | on | 8.409 mA | 9.39 mA | 1.1166 |
| tt | off | 8.438 mA | 8.44 mA | 1.0003 |
| slow | on | 8.288 mA | 8.967 mA | 1.0820 |
| slow | off | 8.339 mA | 8.342 mA | 1.0003 |
| fast | on | 8.471 mA | 9.84 mA | 1.1616 |
| fast | off | 8.484 mA | 8.487 mA | 1.0002 |

The CE currents with self-heating on equal those of the extracted run above, which is the second simulation for the collector figure. With `termination_out` sized for 30 mA (33.96 um, 100 contacts per head) the same bench read 0.983 at fast (`signoff run signoff/primitives.toml --only spec`), so it is sized for 35 mA (39.74 um, 117 contacts, rated 35.1 mA). The bias reference (`doc/bias_reference.rst`) holds the cell current over temperature with this heating included, because its temperature sweep runs the same self-heated devices.

`tests/test_ratings.py` holds the figures to cases in `tests/cases/ratings` just past each rating, with the worst device in either order, current out of a collector, and missing or garbled inputs. It also compares the figures of a real ngspice operating point with a hand calculation. Each of these checks has a planted probe.
