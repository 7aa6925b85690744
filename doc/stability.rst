=====================
CB-base stability
=====================

The CB base of each cascode is held at AC ground by a cap_cmim (the decap) and
damped by an rppd in series with a second cap_cmim (the damping branch) beside
it. Inductance at that node gives the cascode a negative output resistance at
high frequency, and in the three-cell amplifier it sets a mode near 250 GHz.
The branch damps only the inductance that it bypasses, so the network is drawn,
estimated and simulated in three parts: the part shared by the decap's and the
branch's paths, the decap's own and the branch's own.

Network
=======

The gain cell ``cascode`` is placed from four cells and three connections, each
judged on its own in ``signoff/primitives.toml`` or ``signoff/deviceless.toml``.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Cell
     - Ports
     - Contents
   * - ``cascode_pair``
     - ``c``, ``b``, ``bcb``, ``gnd``
     - The CE and CB npn13G2 in their tie ring. ``bcb`` is the end of the CB
       base rail.
   * - ``base_decap``
     - ``p``, ``gnd``
     - One cap_cmim, fed on TopMetal1 along 8 µm of its lower edge from its
       corner. Its Metal5 returns to the ring through a column of its own
       (2.1 µm square) beside the feed.
   * - ``damping``
     - ``p``, ``gnd``
     - The rppd, carried across its whole width to Metal2 at its top head and
       to a Metal1 to TopMetal1 rise at its bottom head, then a TopMetal1 lead
       into a cap_cmim. Its Metal5 returns through a column of its own under
       the rise, as wide as the rppd.
   * - ``connection``
     - ``p`` (both ends)
     - A straight strip with a via column at either end. The cascode uses
       three: a Metal1 stub from the rail's end into a pad with Via1 up to
       Metal2 (shared), a Metal2 to TopMetal1 column and a TopMetal1 run into
       the decap (the decap's own), and a Metal2 strip from the pad over the
       ground into the damping rppd's strap (the branch's own).

The paths part at the pad at the end of the rail, which is as near the
transistor as the PCell allows. The decap sits above the pad level and the
damping branch below it, each in its own tie ring, and Metal1 joins the three
rings. Inside the pair's ring, Metal1 ground is drawn under the branch strip up
to 0.22 µm (M1.e) from the pad. No Metal5 joins the two caps. The CB bias
enters the pad on Metal2 from the top of the pair's ring.

The PCell's CB base rail cannot be strapped, because the Metal2 that joins the
CE collector to the CB emitter covers it. So the rail stays in the shared part.
At Nx = 4 it is 7.5 µm long.

Loop estimates
==============

``Cascode.loops()`` estimates the three parts from the drawn plan with the
closed forms of ``lavwideband/inductance.py``. A via column is a bar's partial
self-inductance by Grover's geometric mean distance. A run or a strip lies over
the Metal1 ground, with Hammerstad and Jensen's air-filled L′. A plate fed at
its corner spreads over a quarter plane, which is twice the radial spread over a
half plane. The rail carries the base current spread evenly along it and is fed
from one end, so it counts a third of its bar inductance. The decap's run passes
over the branch strip for 5 µm before the decap's Metal5, and their mutual
inductance (two filaments over a plane with their images) is counted in the
shared part and taken from each own part, which is the T form of two coupled
paths. Past the decap's Metal5 edge the run's field lies between the plate and
the Metal5, and no coupling is counted there. The mutual inductance between a
column and its return is left out, so each own part errs high.

``python3 scripts/loop_table.py`` prints every part for each library cascode.

.. list-table::
   :header-rows: 1
   :widths: 30 23 23 24

   * - Cell
     - Shared
     - Decap's own
     - Branch's own
   * - ``cascode``
     - 2.21 pH
     - 4.79 pH
     - 6.35 pH
   * - ``cascode_nx1``
     - 0.70 pH
     - 4.79 pH
     - 6.35 pH
   * - ``cascode_nx10``
     - 6.02 pH
     - 4.79 pH
     - 6.35 pH
   * - ``cascode_small_decap``
     - 2.21 pH
     - 4.49 pH
     - 9.15 pH
   * - ``cascode_large_decap``
     - 2.21 pH
     - 5.07 pH
     - 6.19 pH

In the default cell the shared part is the rail (1.82 pH), the stub (0.15 pH),
Via1 (0.04 pH) and the coupling (0.20 pH). The branch's own part is led by the
TopMetal1 lead from the middle of the 10 µm rise to the cap's edge (2.68 pH) and
the Metal2 strip (1.52 pH). The 10 Ω branch of ``cascode_small_decap`` is
20 µm wide, which lengthens both.

``tests/test_inductance.py`` holds the rail to Rosa's formula by hand (5.46 pH
for the bar, 1.82 pH counted), the coupling to the filament formula by hand
(0.2005 pH), the decap's plate to the quarter-plane spread by hand (0.892 pH),
and every other part of the default cell to its formula with the plan's
dimensions. It also checks that moving the decap out changes only its own part
and the coupling, that moving the damping cell changes only the branch, and,
in every built cascode, that the two caps' Metal5 meet only through Metal1 and
that each reaches Metal1 at its own column. A probe that returns the damping
cap through the decap's column fails that test.

Stitching
=========

The schematic draws each part as a two-pin element, ``xschem/connection.sym``,
which carries ``lvs_ignore=short`` in the way the line symbol does. The
simulation netlist instantiates a model for each, which
``Cascode.connection_models()`` writes as one inductor of its estimate
(``cascode_shared_loop``, ``cascode_decap_loop`` and ``cascode_branch_loop`` for
the default cell). The LVS netlist shorts them, so it matches the flat view that
signoff compares with the layout. ``lavwideband/connections.py`` cuts them out
of a simulation netlist and makes both ends of each a port of a core netlist,
named by the net's label or, where the net has none, by the instance and pin
(``XL1_p1``). ``Cascode.stitched()`` writes the same network from the library's
own subcircuits. ``tests/test_connections.py`` netlists a gain cell drawn from
the kit's symbols in all three ways and compares the impedance at its CB base
with a hand calculation in ngspice. A second case names the library's models:
with both transistors removed, its simulation netlist gives the impedance at
the CB base that ``Cascode.stitched()`` gives, at 30 GHz and 250 GHz within
0.5 %, and its LVS netlist holds the devices of the cell's LVS view on the same
nets. The kit's npn13G2 symbol writes only ``Nx``, so the case gives each
transistor a format with the cell's emitter size.

Measurement
===========

``lavwideband/ringing.py`` reads the waveforms that ngspice writes with
``wrdata`` and refuses a missing, empty, garbled or truncated file. For each
collector and CB base it splits the record after the main response into 50 ps
windows. A window's amplitude is half its peak-to-peak swing, so that a node
still settling towards its operating point is not read as ringing. The CB base
settles through its 2 pF of decoupling and its bias feed with a time constant
near 2 ns, and the collectors carry a few microvolts of self-heating tail, both
above the floor. The figure is the largest ratio of a window's amplitude to the
one before it. A window under 0.1 % of the node's largest deviation from its DC
point counts as decayed. A pair whose later window has decayed gives 0, and
the count stops at the first decayed window.

Beside it, ``fitted_decay`` fits the record after the same start by the matrix
pencil method and reports the least-damped mode's frequency and its decay per
50 ps. The study looks for that mode below 550 GHz. The line ladders have
section modes from 605 GHz up, which belong to the model and not to the
circuit: in runs of the study's bench at tt with the ladders' sections per
wavelength raised from 20 to 40 and to 80 (a change made for those runs only),
the 608 GHz mode moved to 1124 GHz and to 948 GHz. A node whose windows fell under
the floor may have no mode left to fit. The two figures agree when both lie on
the same side of 0.5 and within 0.05 of each other.

``tests/test_ringing.py`` covers a decaying sine at 0.49 and 0.51 per window,
a growing sine, a response that falls under the floor and one just over it,
two beating modes (279 GHz and 288 GHz, where the window figure reads 0.79 and
the fit 0.41), windows of unequal amplitude in both orders, a slow settle under
a ring, the fit's frequency ceiling, and bad files. A parallel RLC tank rung
down in ngspice (Q = 10.01, 250.40 GHz) reads 0.01976 by the windows and
0.01978 by the fit, against exp(−π·f·50 ps/Q) = 0.0197 by hand.

Three-cell study
================

``lavwideband/stability.py`` builds the amplifier on the library's views: the
4 µm input and 8 µm output lines at a 300 µm pitch with 150 µm half sections at
both ends, 3 µm peaking lines 60 µm long, ``termination_in`` and
``termination_out``, and three cells each stitched through its three parts. The
bench elements are ideal: 50 Ω ports with 1 nF DC blocks, a diode-connected
npn13G2 (Nx = 4) fed by a current that is set until every CE device carries the
requested cell current within 0.25 %, decoupled by ``decap_5p``, and each CB
base fed at its pad through 1 kΩ from a source at 0.618 of the supply. The
transients use trapezoidal integration with a step of at most 0.2 ps for
500 ps. Each case runs four times: a 10 mV pulse of 2.5 ps into the input, and
a 0.1 mA kick of 1.2 ps into each collector. The windows start 50 ps after the
stimulus ends plus the lines' round trip (22.9 ps). The case figure is the
worst of the four runs.

``python3 scripts/ringing_study.py`` runs every corner of the locked limits,
the three parts at 1, 1.5 and 2 times their estimates, the cell current at the
bias reference's typical 6.116 mA and at both edges of its ±15 % window, and
the damping branch removed with 20 pH in the decap's path.

.. list-table:: Window ratio per 50 ps (fitted decay in brackets), 60 µm peaking lines
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - Corner
     - Parts
     - 5.2 mA
     - 6.116 mA
     - 7.03 mA
   * - tt
     - 1
     - 0.221 (0.240)
     - 0.209 (0.245)
     - 0.201 (0.242)
   * - tt
     - 1.5
     - 0.310 (0.268)
     - 0.292 (0.254)
     - 0.266 (0.237)
   * - tt
     - 2
     - 0.461 (0.290)
     - 0.532 (0.277)
     - 0.582 (0.260)
   * - tt
     - no branch
     - 2.687, grows
     - 2.390, grows
     - 2.117, grows
   * - slow
     - 1
     - 0.251 (0.261)
     - 0.250 (0.188)
     - 0.256 (0.169)
   * - slow
     - 1.5
     - 0.206 (0.117)
     - 0.205 (0.153)
     - 0.200 (0.107)
   * - slow
     - 2
     - 0.138 (0.101)
     - 0.140 (0.097)
     - 0.142 (0.149)
   * - slow
     - no branch
     - 0.140 (0.334)
     - 0.129 (0.171)
     - 0.087 (0.087)
   * - fast
     - 1
     - 1.005 (0.700)
     - 0.797 (0.638)
     - 0.754 (0.645)
   * - fast
     - 1.5
     - 1.724 (1.253, grows)
     - 1.768 (1.242, grows)
     - 1.839 (1.195, grows)
   * - fast
     - 2
     - 3.784, grows
     - 3.843, grows
     - 3.749, grows
   * - fast
     - no branch
     - 1.399 (1.952, grows)
     - 1.220 (1.970, grows)
     - 1.131 (1.276, grows)

The least-damped mode lies at 252 GHz to 264 GHz at tt and fast. The fast
corner fails the row at every scale, and already at the estimates. tt passes up
to 1.5 times and fails at 2 times at the two higher currents, where the windows
read higher than the fit. The slow corner passes everywhere, also without the
branch. Without the branch the amplifier grows at tt and fast, as the
specification's planted case requires.

The window figure and the fit disagree (by the rule above) in these cases:
tt at 2 times at every current, where the windows see the 254 GHz modes of the
three cells beat; slow at 1.5 times at every current, at 1 times at 6.116 mA
and 7.03 mA and without the branch at 5.2 mA, where every node falls to the
floor within two or three windows and the fit reads what is left (a 480 GHz
mode at 0.17 to 0.33); and fast at every scale and tt and fast without the
branch, where both figures fail the row by different amounts. The verdict
differs in two of them, tt at 2 times at 6.116 mA and 7.03 mA, where the
windows fail and the fit passes.

These figures were made with the ladders exact at DC and the CB source at
0.618 of the supply. The first run of the study, with R′ at 40 GHz at every
frequency in the ladders and the source at 0.612, gave every case the same
verdict, with 1.100, 0.804 and 0.731 at fast and 1 times and 1.834 to 2.034
at 1.5 times. The source was raised because the exact ladders drop
12 mV less to cell 1, which put the fast corner's CB VCE at 5.2 mA at
1.610 V, past the model card's 1.6 V, where the study refuses to run.

A second simulation checks the fitted mode. ``stability.resonance()`` runs an
``.ac`` of the same netlist with a 1 A AC current into ``c1`` in place of the
kick, fits a rational function to the driving-point impedance around its
sharpest peak and takes the least-damped pole, because the cells' modes
overlap (254 GHz and 259 GHz at tt) and bias a half-power width.
``tests/test_stability.py`` compares it with the transient fit at 6.116 mA and
the estimates, within 2 % in frequency and 15 % in decay. The table gives the
figures of the same calls as that test (``stability.bias``,
``stability.transient``, ``stability.measure`` and ``stability.resonance`` at
6.116 mA), made in one Python session, because no script prints them.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - ``.ac`` pole
     - Kick into ``c1``, fitted
     - Input pulse, fitted (the study's figure)
   * - tt
     - 0.186 at 259.60 GHz (Q = 24.3)
     - 0.195 at 257.29 GHz
     - 0.245 at 253.95 GHz
   * - fast
     - 0.593 at 266.19 GHz (Q = 79.9)
     - 0.599 at 263.73 GHz
     - 0.638 at 263.72 GHz

In a run of the kick deck with a 0.05 ps step (``stability.MAX_STEP`` changed
for that run only) the transient reads 0.186 at 259.39 GHz at tt and 0.592 at
266.01 GHz at fast, within 0.3 % of the ``.ac``, so at the 0.2 ps step the
transient reads the modes about 0.9 % low in frequency and slightly less
damped. The study's figure at tt lies 31 % over the ``.ac``: at its automatic
model order (16) the fit does not separate the 254 GHz and 259 GHz modes, and
a refit of the same record at order 24 (``ringing.fitted_decay`` with
``order=24``) reads 0.194 at 257.26 GHz. That case
stays in the test as a listed miss (xfail).

The worst case at the fast corner holds the lowest current. At 5.2 mA the fast
corner also puts the CB VCE at 1.589 V with this bench's CB bias, past the
1.5 V of the ``vce_limit`` row. The divider is set for the block by the
sizing study. This bench only refuses a bias point with any VCE outside 0.3 V
to 1.6 V (saturation and the model card's vce_max).

Tuning
======

The specification asks for the ringing row at the fast corner with every part
at 1.5 times its estimate at both edges of the current window. The own return
alone does not reach it, so the branch was tuned within its range. Each line is
``python3 scripts/ringing_study.py --corner fast --scale 1 1.5 --current 5.2
7.03`` with the options given.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Options
     - 1 times, 5.2 mA
     - 1 times, 7.03 mA
     - 1.5 times, 5.2 mA
     - 1.5 times, 7.03 mA
   * - none (20 Ω, 1 pF, as built)
     - 1.005
     - 0.754
     - 1.724
     - 1.839
   * - ``--damping-resistance 10``
     - 0.907
     - 0.734
     - 1.703
     - 1.795
   * - ``--damping-resistance 10 --damping-capacitance 2``
     - 0.938
     - 0.744
     - 1.751
     - 1.835
   * - ``--damping-resistance 10 --damping-capacitance 0.5``
     - 0.848
     - 0.718
     - 1.643
     - 1.738
   * - ``--damping-resistance 40 --damping-capacitance 2``
     - 1.132
     - 0.914
     - 2.234
     - 2.203

Where the branch leaves the base cannot move closer, because it already parts
at the rail's end. The rest of the shared part is the rail itself. As a bound
on what a tighter layout could give, ``--scale 1.5 --shared 1.0 --branch 3.0``
(a shared part under half of today's and a branch under half of today's) reads
0.677 at 5.2 mA and 0.577 at 7.03 mA, still over the limit. Runs with almost no
shared part and branch show why. ``python3 scripts/ringing_study.py --corner
fast --scale 1 --current 6.116 --shared 0.01 --branch 0.01`` reads 0.487 with
the decap's own 4.79 pH (``--decap 4.79``) and 0.235 with 20 pH there
(``--decap 20``). A short decap path shunts the branch at 260 GHz and leaves the base
inductive, and only a branch much shorter than the decap's path, behind an
almost absent shared part, makes it resistive.

The peaking line is the stronger lever. ``python3 scripts/ringing_study.py
--peaking-length 120 --scale 1 1.5 2`` reads at the fast corner 0.456, 0.410
and 0.415 at 1 times, 0.423, 0.409 and 0.483 at 1.5 times, and 0.513, 0.518 and
0.509 at 2 times (5.2, 6.116 and 7.03 mA), and at most 0.342 at tt and 0.284
at slow. So with 120 µm the margin case passes, by 0.017 at 7.03 mA. With
90 µm (``--peaking-length 90 --corner fast --scale 1 1.5``) the fast corner
reads 0.686 to 0.827. This runs against the planning study, which
found 120 µm worse, and the peaking line also shapes the gain and the
bandwidth, so the choice belongs to the sizing study. The sizing document
(Choices) takes 120 µm, and the same run with its 30 pF on the CE bias node
(``--peaking-length 120 --bias-decap decap_30p``) reads the same figures to
three decimals.

The case at the fast corner with every part at 1.5 times is out of reach
within the cell with 60 µm peaking lines. Its best figures are 1.643 at
5.2 mA and 1.738 at 7.03 mA. The block is sized with 120 µm lines, so
``signoff/pending`` no longer lists the study's case, and the block's own
bench keeps ``cda:spec:ringing`` and ``lavwideband:block:transient_stability``
open.

Not covered
===========

The estimates leave out the ground that the returns share with the CE emitter
and the cell's place in the block. The study's bench feeds the CE bias from an
ideal current and each CB base through an ideal 1 kΩ, and its ladders follow
the line resistance only at DC, 10 GHz and 40 GHz (``doc/line_model.rst``).
Nothing here is extracted,
and the block's own ``tran`` bench on ``cda_core`` is not built yet.
