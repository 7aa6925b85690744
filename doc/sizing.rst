======
Sizing
======

The amplifier has three cascode cells with Nx = 4 at 6.116 mA per cell, on a
4 µm TopMetal2 input line and an 8 µm output line tapped every 300 µm with
150 µm half sections at the ends. Each collector reaches the output line
through a 3 µm by 120 µm peaking line. The CE bias node is decoupled by 30 pF
(``decap_30p``) and the CB bases are held by ``divider_cda`` (991.2 Ω over
1808.8 Ω, a ratio of 0.646). Every value below comes from ngspice runs of the
kit's VBIC model and of the library's SPICE views with the line model's
ladders. The sizes are constants of ``lavwideband/sizing.py``, so the studies
and later benches read them from one place.

The amplifier benches of these studies hold ideal elements that the block will
not have: a current into a diode-connected npn13G2 for the CE bias (except in
the headroom runs that use ``bias_reference``), a controlled source at 0.618
of the supply behind 1 kΩ for each CB base (except in the headroom runs that
use the divider), 1 nF DC blocks and 50 Ω ports. Mismatch, the corner
crossings and extracted views are not part of this study.

Choices
=======

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Quantity
     - Choice
     - Reason
   * - Cell count
     - 3
     - The count with the greatest least gain-bandwidth product over the
       three corners, both at equal cell current and at equal total current
       (`Cell count`_). A fourth cell at 6.116 mA draws 91.4 mW at 3.3 V,
       past the 80 mW row.
   * - Nx
     - 4
     - At 1.529 mA per emitter fT is 334 GHz at tt for every Nx, so Nx trades
       gain against bandwidth and power. Nx = 5 draws 86.3 mW. Nx = 3 loses
       2.2 dB of gain at tt (`Nx and peaking line`_).
   * - Cell current
     - 6.116 mA
     - The typical current of ``bias_reference``. The three cells, the
       reference and the divider draw 71.2 mW at tt and 3.3 V, and 79.3 mW at
       the fast corner's sections at 85 °C (`Bias window and divider`_).
   * - Input line
     - 4 µm, 300 µm pitch
     - The loaded impedance is 44.5 Ω to 49.4 Ω from 1 to 100 GHz at every
       corner, and the periodic cut-off is 112 GHz at slow.
   * - Output line
     - 8 µm, 300 µm pitch
     - The loaded impedance is 44.6 Ω to 49.9 Ω. Its loss at 100 GHz is
       0.25 dB to 0.44 dB per section against 1.7 dB to 3.1 dB on the input
       line, as the InP DHBT distributed amplifiers paper (section III) finds
       for its cascode cell.
   * - Section length
     - 300 µm, 150 µm ends
     - With the cell's 39 fF to 49 fF at each tap, 300 µm of line brings both
       lines' loaded impedance to 44.5 Ω to 49.9 Ω, near the 50 Ω ports and
       terminations. The ladders model each 300 µm section as four π
       sections of 75 µm, under a twentieth of a wavelength at 100 GHz
       (81 µm).
   * - Peaking line
     - 3 µm by 120 µm
     - Bandwidth 123.3 GHz at tt and 109.1 GHz at slow, against 96.6 GHz and
       69.7 GHz with 60 µm, at the same gain. The ringing study passes the
       0.5 limit with every loop part at 1.5 times its estimate (at most
       0.483 at the fast corner) and fails at 2 times (`Ringing at the chosen
       length`_).
   * - CE bias decap
     - 30 pF
     - With 5 pF the CE bias node is not a signal ground at 1 GHz, and S21
       then reads 0.66 dB higher at 1 GHz than at 30 pF at tt
       (`Predicted S21`_).
   * - CB divider
     - 0.646 of 2800 Ω
     - The only ratios that keep every cascode VCE at or under 1.5 V at 3.6 V
       in both cases of design review T1 lie from 0.644 to 0.648. 0.646
       leaves 7.6 mV (`Bias window and divider`_).

Device
======

The CE device is run alone at the cell current and at the VCE that the cell
gives it, with its base voltage iterated to within 0.1 % of the current
(``python3 scripts/device_table.py``, each corner at its own temperature).
Cπ is cbe + cbex + cbeo and Cμ is cbc + cbcx + cbep + cbco. cbep lies
between the extrinsic base and the parasitic base, which the model ties to the
collector through rbp, so it appears at the terminals as base-collector
capacitance (−Im y12/ω at 1 GHz is 7.34 fF against 7.37 fF for Cμ at tt and
6.116 mA).
rb is rbx at the device's temperature plus 1/gx, where gx is qb/rbi. The card's
``xrb`` scales rbx only, so rbi does not follow temperature. The devices run
16 K to 30 K above ambient.

======  =====  =====  ======  ====  =====  =======  ======  ======  ======  ======
corner  Ic mA  VCE V  rise K  beta  gm mS  rpi ohm  Cpi fF  Cmu fF  rb ohm  re ohm
======  =====  =====  ======  ====  =====  =======  ======  ======  ======  ======
tt      5.2    1.145  19.4    549   138.5  3103     40.94   7.33    19.87   6.94
tt      6.116  1.131  22.6    512   157.0  2483     45.03   7.37    19.24   6.92
tt      7.03   1.117  25.6    479   174.6  2041     49.01   7.42    18.68   6.89
slow    5.2    0.969  16.5    221   117.1  1461     44.76   8.36    23.56   8.25
slow    6.116  0.949  19.0    207   133.0  1173     49.21   8.47    22.83   8.23
slow    7.03   0.929  21.4    194   148.5  965      53.60   8.62    22.18   8.21
fast    5.2    1.306  22.1    1880  175.5  8355     37.38   6.51    16.26   5.57
fast    6.116  1.296  25.8    1728  197.9  6671     41.06   6.53    15.73   5.54
fast    7.03   1.287  29.5    1598  219.0  5460     44.63   6.55    15.25   5.50
======  =====  =====  ======  ====  =====  =======  ======  ======  ======  ======

The emitter resistance degenerates the internal gm by about half, so the
amplifier is sized on the device's two-port at its terminals (design review
R6). The effective transconductance is Re y21 at 1 GHz and fT is f·\|h21\| at
20 GHz, where \|h21\| falls at 20 dB per decade.

======  =====  =========  ======  ======  ======
corner  Ic mA  Re y21 mS  Gin µS  Cin fF  fT GHz
======  =====  =========  ======  ======  ======
tt      5.2    70.29      163.8   34.62   324
tt      6.116  74.91      192.3   35.89   334
tt      7.03   78.83      221.4   37.07   340
slow    5.2    58.94      345.6   38.60   243
slow    6.116  62.79      403.3   40.09   249
slow    7.03   66.08      462.3   41.55   253
fast    5.2    88.59      61.0    30.96   457
fast    6.116  94.25      71.8    32.09   469
fast    7.03   99.10      83.0    33.13   478
======  =====  =========  ======  ======  ======

The printed ``beta`` is the DC ratio ic/ib, so gm/beta is not gπ (3.08e-4 S
against 4.05e-4 S at tt and 6.116 mA). ``tests/test_device.py`` keeps that
comparison as a listed miss.

Cell
====

The cascode is run as the amplifier holds it, with its CB-base decap and
damping branch behind the three loop inductances and its collector at the
supply less the drop of three cells' current in 50 Ω (same command). Port 1 is
the CE base and port 2 the collector.

======  =====  ======  ======  ==========  ========  ===========  =========  ======  ======  =========
corner  Ic mA  CE VCE  CB VCE  r' 1G kohm  C' 1G fF  r' 40G kohm  C' 40G fF  Cin fF  Gin µS  Re y21 mS
======  =====  ======  ======  ==========  ========  ===========  =========  ======  ======  =========
tt      6.116  1.131   1.252   3044        10.34     16.96        9.95       43.35   193.4   74.71
slow    6.116  0.949   1.133   3231        11.72     11.41        11.25      48.62   405.4   62.37
fast    6.116  1.296   1.386   819         9.13      24.90        8.80       38.71   72.7    94.17
======  =====  ======  ======  ==========  ========  ===========  =========  ======  ======  =========

At 1 GHz Re y22 is at most 2.1 % of \|y22\| (fast), so r′ there swings with
the CB VCE and matters little. At 40 GHz it is 11 kΩ to 25 kΩ. The cell's input
capacitance is the CE device's Cin plus its Cμ, because the CB emitter holds
the CE collector nearly still.

Lines
=====

Each section's loss is half its loaded impedance times the tap's conductance
and half its series resistance over that impedance (the InP DHBT distributed
amplifiers paper, section III, eq. 4, and its input-line counterpart). The
input tap is the cell's y11. The output tap is the cell's y22 seen through its
peaking line. The line model gives L′, C′ and the ladder's series resistance
(``python3 scripts/sizing_table.py --corner tt slow fast``, 120 µm peaking
lines).

======  ===  ====  =======  =======  =====  ========  ========
corner  GHz  Z in  in taps  in line  Z out  out taps  out line
======  ===  ====  =======  =======  =====  ========  ========
tt      1    46.2  0.039    0.078    49.2   0.000     0.038
tt      40   46.8  0.413    0.230    49.0   0.018     0.160
tt      100  49.0  2.114    0.233    46.0   0.135     0.177
slow    1    44.5  0.078    0.082    48.5   0.000     0.038
slow    40   45.5  0.624    0.236    48.3   0.025     0.162
slow    100  49.2  2.910    0.232    44.6   0.260     0.182
fast    1    47.9  0.015    0.076    49.8   0.000     0.037
fast    40   48.2  0.261    0.223    49.6   0.013     0.157
fast    100  49.4  1.443    0.231    47.1   0.078     0.173
======  ===  ====  =======  =======  =====  ========  ========

Impedances are in ohm and losses in dB per 300 µm section. The input taps
dominate above 40 GHz, so the base resistance and the input line limit the
bandwidth, as the paper also finds.

The lumped cut-off 1/(π√(LC)) of a section understates the loaded line's,
because a 300 µm section is not short at that frequency. The periodic cut-off
is where the Bloch condition cos θ − (ωCZ0/2) sin θ = −1 is met, with θ the
unloaded section's electrical length and C the tap's capacitance.

======  ============  ==============  =============  ===============  ===============  ================
corner  input lumped  input periodic  output lumped  output periodic  input delay ps   output delay ps
======  ============  ==============  =============  ===============  ===============  ================
tt      102.8         117.3           133.1          170.3            3.10             2.39
slow    99.0          111.7           131.3          166.6            3.22             2.42
fast    106.5         122.9           134.8          173.8            2.99             2.36
======  ============  ==============  =============  ===============  ===============  ================

Cut-offs are in GHz with the taps read at 1 GHz. The input line's loaded
sections are 0.7 ps to 0.8 ps slower than the output line's, so the two waves
drift apart by about 1.5 ps over the two inner sections. That was not tuned
here.

Predicted S21
=============

``sizing.predicted`` solves the amplifier as a nodal network: the line model's
lines as exact transmission-line two-ports between the taps, the cell's
two-port at each tap, the peaking lines, both terminations at their corner's
resistance and 50 Ω ports. The second computation is an ``.ac`` run of the
amplifier on the library's views and the ladders (same command). The
terminations read 49.94 Ω and 50.00 Ω at tt, 53.51 Ω and 55.32 Ω at slow and
46.61 Ω and 44.87 Ω at fast.

======  ===  =========  ========  ==========
corner  GHz  predicted  .ac run   difference
======  ===  =========  ========  ==========
tt      1    14.84      14.99     −0.15
tt      40   13.76      13.43     +0.32
tt      100  14.11      13.91     +0.21
slow    1    13.83      13.93     −0.10
slow    40   11.40      11.09     +0.31
slow    100  10.57      10.35     +0.22
fast    1    16.16      16.38     −0.22
fast    40   16.44      16.10     +0.33
fast    100  17.67      17.39     +0.27
======  ===  =========  ========  ==========

S21 is in dB, with the CE bias node decoupled by 30 pF in the ``.ac`` run.
With 5 pF the run reads 15.65 dB at 1 GHz at tt (−0.81 dB against the
prediction), because the termination's cold end is then 32 Ω of reactance in
parallel with the bias diode. ``tests/test_sizing.py`` holds the prediction to
the run at 1 GHz at tt within 1 dB.

Cell count
==========

``python3 scripts/cell_count.py`` runs 2 to 5 cells at equal cell current
(6.116 mA) and at equal total current (18.348 mA shared), Nx = 4, 120 µm
peaking lines, each at the three corners, swept to 250 GHz. Power is read at
3.3 V at every corner: the cells' current from the bench plus 3.262 mA for
``bias_reference`` and the divider, taken from one run of the three-cell
amplifier with both at tt. Area is an estimate, not a layout: the line length
plus one ``decap_30p`` (147.22 µm) at each end, times two 60 µm line planes,
the cascode's drawn height (61.4 µm) and the peaking line.

At tt, equal cell current:

=====  =========  ===============  ==========  ==============  ==========  ==========
Cells  Gain (dB)  Bandwidth (GHz)  Delay (ps)  Delay dev (ps)  Power (mW)  Area (mm2)
=====  =========  ===============  ==========  ==============  ==========  ==========
2      11.07      133.1            7.30        0.99            51.1        0.270
3      14.33      123.3            9.81        0.80            71.2        0.360
4      16.59      121.0            12.45       1.03            91.4        0.450
5      18.30      106.4            15.29       1.24            111.5       0.541
=====  =========  ===============  ==========  ==============  ==========  ==========

At tt, equal total current:

=====  ==========  =========  ===============  ==========  ==============  ==========
Cells  Per cell    Gain (dB)  Bandwidth (GHz)  Delay (ps)  Delay dev (ps)  Power (mW)
=====  ==========  =========  ===============  ==========  ==============  ==========
2      9.174 mA    12.19      128.7            7.42        0.83            71.2
3      6.116 mA    14.33      123.3            9.81        0.80            71.2
4      4.587 mA    15.69      122.9            12.35       0.94            71.2
5      3.670 mA    16.66      111.5            15.02       1.05            71.2
=====  ==========  =========  ===============  ==========  ==============  ==========

At slow, where the gain and the bandwidth are least:

=====  ====================  =========================  ====================  =========================
Cells  Gain, equal cell      Bandwidth, equal cell      Gain, equal total     Bandwidth, equal total
=====  ====================  =========================  ====================  =========================
2      9.81                  112.6                      10.82                 105.7
3      12.81                 109.1                      12.81                 109.1
4      14.85                 83.1                       14.03                 86.2
5      16.04                 53.4                       14.90                 67.3
=====  ====================  =========================  ====================  =========================

Two cells at 6.116 mA cannot be biased at the fast corner on this bench,
because only 12.2 mA flows through the output termination and the CB VCE
reaches 1.742 V at 3.6 V. The choice takes, among the counts that meet the
gain, bandwidth and power rows at every corner where they ran, the greatest
gain-bandwidth product 10^(G/20)·BW at the corner where it is least, with the
fewer cells on a tie.

==============  ==  ====  ====  ======================
Current         tt  slow  fast  least over the corners
==============  ==  ====  ====  ======================
equal per cell  3   3     3     3
equal total     5   3     5     3
==============  ==  ====  ====  ======================

On SG13G2 a fourth cell still adds gain: 2.3 dB at tt at equal cell current,
as the planning study of the lavwideband architecture (Sizing) found, and 1.4
dB at equal total current. At equal cell current it breaks the power row. At
equal total current more cells win at tt and fast, where the bandwidth stays
above 110 GHz, but at slow the fourth cell costs 23 GHz of bandwidth and its
product falls under three cells'. The InP DHBT distributed amplifiers paper
(section III) found three cells optimal, with no gain or bandwidth from a
fourth. Here the fourth cell gives gain at the cost of bandwidth at the slow
corner, and three cells remain the choice.

Nx and peaking line
===================

Same command, three cells at 1.529 mA per emitter at tt, 120 µm peaking
lines:

==  ============  =========  ===============  ==========  ===========  ==============  ==========
Nx  Current (mA)  Gain (dB)  Bandwidth (GHz)  RL in (dB)  RL out (dB)  Delay dev (ps)  Power (mW)
==  ============  =========  ===============  ==========  ===========  ==============  ==========
3   4.587         12.11      135.4            26.0        24.5         1.10            56.1
4   6.116         14.33      123.3            21.7        24.9         0.80            71.2
5   7.645         15.96      114.4            16.8        23.3         1.14            86.3
6   9.174         17.21      106.9            14.0        20.5         1.62            101.4
==  ============  =========  ===============  ==========  ===========  ==============  ==========

Peaking-line length, three cells at 6.116 mA:

======  ===========  =========  ===============  ===========  ========
corner  length (µm)  Gain (dB)  Bandwidth (GHz)  RL out (dB)  Least mu
======  ===========  =========  ===============  ===========  ========
tt      60           14.34      96.6             23.1         4.12
tt      90           14.33      124.4            24.5         3.75
tt      120          14.33      123.3            24.9         3.33
slow    60           12.83      69.7             22.0         3.74
slow    90           12.82      76.5             21.1         3.36
slow    120          12.81      109.1            20.0         2.99
fast    60           16.13      133.3            19.6         4.41
fast    90           16.13      142.1            21.7         4.22
fast    120          16.14      135.3            24.4         3.86
======  ===========  =========  ===============  ===========  ========

Ringing at the chosen length
----------------------------

``python3 scripts/ringing_study.py --peaking-length 120 --bias-decap
decap_30p`` runs the three-cell ringing study of the CB-base stability
document with the chosen lines and decap. The largest window ratio
per 50 ps at each corner over 5.2, 6.116 and 7.03 mA:

======  ===============  ==================  ================
corner  loops at 1 time  loops at 1.5 times  loops at 2 times
======  ===============  ==================  ================
tt      0.342            0.284               0.280
slow    0.284            0.134               0.075
fast    0.456            0.483               0.518
======  ===============  ==================  ================

The limit is 0.5. The CB bases in that study are fed from a source at 0.618
of the supply through 1 kΩ, not from ``divider_cda``.

Bias window and divider
=======================

``python3 scripts/headroom.py`` runs the three-cell amplifier on its lines
(120 µm peaking lines) with ``bias_reference`` and a divider at the three
corners' model sections, each at −40 °C, 27 °C and 85 °C and at 3.0 V, 3.3 V
and 3.6 V. It also runs the two cases of design review T1 with the cell
current held by an ideal reference: 5.2 mA (−15 %) at 3.6 V and 7.03 mA
(+15 %) at 3.0 V, each at −40 °C and 85 °C. The VCE limit is 1.5 V at 3.6 V.
The CE floor at 3.0 V and 85 °C is 0.68 V (`CE floor`_).

======  ========  ====================  ================================  ==========================  ============  ============  ======================
Ratio   Total     Largest VCE at 3.6 V  At                                Lowest CE VCE at 3 V, 85 C  Limit margin  Floor margin  Largest power at 3.3 V
======  ========  ====================  ================================  ==========================  ============  ============  ======================
0.600   2800 ohm  1.6536 V              low edge, fast, -40 C, cell 1 CB  0.8313 V                    −153.6 mV     +151.3 mV     76.6 mW
0.620   2800 ohm  1.5844 V              low edge, fast, -40 C, cell 1 CB  0.8925 V                    −84.4 mV      +212.5 mV     77.7 mW
0.640   2800 ohm  1.5152 V              low edge, fast, -40 C, cell 1 CB  0.9538 V                    −15.2 mV      +273.8 mV     78.9 mW
0.643   2800 ohm  1.5045 V              low edge, fast, -40 C, cell 1 CB  0.9633 V                    −4.5 mV       +283.3 mV     79.1 mW
0.644   2800 ohm  1.4993 V              low edge, fast, -40 C, cell 1 CB  0.9664 V                    +0.7 mV       +286.4 mV     79.1 mW
0.645   2800 ohm  1.4959 V              low edge, fast, -40 C, cell 1 CB  0.9694 V                    +4.1 mV       +289.4 mV     79.2 mW
0.646   2800 ohm  1.4924 V              low edge, fast, -40 C, cell 1 CB  0.9725 V                    +7.6 mV       +292.5 mV     79.3 mW
0.647   2800 ohm  1.4938 V              low edge, fast, 85 C, cell 1 CE   0.9755 V                    +6.2 mV       +295.5 mV     79.3 mW
0.648   2800 ohm  1.4975 V              low edge, fast, 85 C, cell 1 CE   0.9788 V                    +2.5 mV       +298.8 mV     79.4 mW
0.649   2800 ohm  1.5009 V              low edge, fast, 85 C, cell 1 CE   0.9818 V                    −0.9 mV       +301.8 mV     79.4 mW
0.660   2800 ohm  1.5399 V              low edge, fast, 85 C, cell 1 CE   1.0158 V                    −39.9 mV      +335.8 mV     80.1 mW
0.680   2800 ohm  1.6113 V              low edge, fast, 85 C, cell 1 CE   1.0777 V                    −111.3 mV     +397.7 mV     81.4 mW
0.646   1400 ohm  1.4965 V              low edge, fast, 85 C, cell 1 CE   1.0107 V                    +3.5 mV       +330.7 mV     83.7 mW
0.646   5600 ohm  1.4979 V              low edge, fast, -40 C, cell 1 CB  0.8965 V                    +2.1 mV       +216.5 mV     76.8 mW
======  ========  ====================  ================================  ==========================  ============  ============  ======================

The script sweeps every 0.005 and then every 0.001 about the best. The
supply splits between the CE and CB devices of the cell at the low edge of the
window, whose collector sits at about 2.82 V at 3.6 V. A cold device has the
larger VBE, so the CB device takes the larger share at −40 °C and the CE
device at 85 °C, and the two bound the ratio from either side. One step of
0.001 moves about 3.5 mV between them. The library's ``divider`` (0.643) is
4.5 mV past the limit, so the block uses ``divider_cda``. The 1400 Ω divider
draws 83.7 mW at the fast corner's sections at 85 °C and 3.3 V, and the
5600 Ω divider keeps only 2.1 mV, because the CB base current drops more in
its Thevenin resistance. ``divider_cda`` carries at most 1.445 mA at 3.6 V
against its 2 mA rating.

With ``divider_cda`` and ``bias_reference``, the cell current lies from
−12.9 % (slow sections, 85 °C, 3.0 V) to +19.4 % (fast sections, 85 °C,
3.6 V) of 6.116 mA, and within −9.8 % and +11.8 % at 3.3 V. The largest
power at 3.3 V is 79.3 mW, at the fast corner's sections and 85 °C, which
lies outside the locked corners. Every cascode VCE in the 39 runs:

=========  ======  ===========  ======  ===================  ======================  ======================
Case       Corner  Temperature  Supply  Cell currents (mA)   CE VCE (V)              CB VCE (V)
=========  ======  ===========  ======  ===================  ======================  ======================
reference  tt      -40 C        3 V     5.794, 5.795, 5.795  0.9828, 0.9827, 0.9827  1.1488, 1.1441, 1.1418
reference  tt      -40 C        3.3 V   6.089, 6.089, 6.090  1.1736, 1.1736, 1.1735  1.2139, 1.2090, 1.2065
reference  tt      -40 C        3.6 V   6.422, 6.422, 6.423  1.3640, 1.3639, 1.3638  1.2737, 1.2685, 1.2659
reference  tt      27 C         3 V     5.853, 5.854, 5.855  1.0207, 1.0206, 1.0205  1.0967, 1.0920, 1.0896
reference  tt      27 C         3.3 V   6.128, 6.128, 6.130  1.2109, 1.2108, 1.2107  1.1651, 1.1602, 1.1577
reference  tt      27 C         3.6 V   6.444, 6.445, 6.447  1.4004, 1.4003, 1.4003  1.2280, 1.2228, 1.2202
reference  tt      85 C         3 V     5.854, 5.855, 5.857  1.0561, 1.0561, 1.0560  1.0539, 1.0492, 1.0469
reference  tt      85 C         3.3 V   6.119, 6.120, 6.122  1.2458, 1.2457, 1.2456  1.1241, 1.1192, 1.1167
reference  tt      85 C         3.6 V   6.437, 6.439, 6.441  1.4343, 1.4342, 1.4342  1.1872, 1.1820, 1.1795
reference  slow    -40 C        3 V     5.408, 5.409, 5.410  0.9611, 0.9611, 0.9610  1.1515, 1.1471, 1.1449
reference  slow    -40 C        3.3 V   5.626, 5.627, 5.628  1.1519, 1.1518, 1.1518  1.2251, 1.2205, 1.2182
reference  slow    -40 C        3.6 V   5.867, 5.867, 5.869  1.3423, 1.3422, 1.3421  1.2953, 1.2905, 1.2882
reference  slow    27 C         3 V     5.382, 5.383, 5.385  0.9927, 0.9926, 0.9925  1.1192, 1.1149, 1.1127
reference  slow    27 C         3.3 V   5.581, 5.583, 5.585  1.1827, 1.1826, 1.1825  1.1963, 1.1918, 1.1895
reference  slow    27 C         3.6 V   5.807, 5.809, 5.811  1.3720, 1.3719, 1.3719  1.2697, 1.2650, 1.2627
reference  slow    85 C         3 V     5.325, 5.326, 5.329  1.0225, 1.0224, 1.0223  1.0919, 1.0876, 1.0855
reference  slow    85 C         3.3 V   5.517, 5.518, 5.521  1.2117, 1.2116, 1.2116  1.1708, 1.1664, 1.1642
reference  slow    85 C         3.6 V   5.746, 5.747, 5.751  1.3999, 1.3998, 1.3997  1.2447, 1.2401, 1.2378
reference  fast    -40 C        3 V     6.173, 6.173, 6.174  1.0014, 1.0013, 1.0012  1.1615, 1.1565, 1.1540
reference  fast    -40 C        3.3 V   6.584, 6.584, 6.585  1.1921, 1.1920, 1.1920  1.2151, 1.2098, 1.2071
reference  fast    -40 C        3.6 V   7.067, 7.068, 7.069  1.3822, 1.3821, 1.3821  1.2595, 1.2538, 1.2509
reference  fast    27 C         3 V     6.369, 6.370, 6.371  1.0422, 1.0421, 1.0421  1.0886, 1.0835, 1.0809
reference  fast    27 C         3.3 V   6.757, 6.757, 6.759  1.2325, 1.2324, 1.2323  1.1455, 1.1401, 1.1373
reference  fast    27 C         3.6 V   7.218, 7.218, 7.220  1.4219, 1.4218, 1.4217  1.1933, 1.1875, 1.1845
reference  fast    85 C         3 V     6.460, 6.461, 6.462  1.0806, 1.0805, 1.0805  1.0307, 1.0255, 1.0229
reference  fast    85 C         3.3 V   6.837, 6.838, 6.840  1.2703, 1.2702, 1.2701  1.0891, 1.0836, 1.0809
reference  fast    85 C         3.6 V   7.298, 7.299, 7.301  1.4588, 1.4587, 1.4587  1.1373, 1.1314, 1.1284
low edge   tt      -40 C        3.6 V   5.204, 5.205, 5.206  1.3816, 1.3815, 1.3815  1.4384, 1.4342, 1.4321
low edge   tt      85 C         3.6 V   5.209, 5.210, 5.212  1.4596, 1.4595, 1.4595  1.3485, 1.3443, 1.3422
low edge   slow    -40 C        3.6 V   5.207, 5.208, 5.209  1.3549, 1.3549, 1.3548  1.3908, 1.3865, 1.3844
low edge   slow    85 C         3.6 V   5.205, 5.206, 5.209  1.4156, 1.4155, 1.4155  1.3188, 1.3146, 1.3126
low edge   fast    -40 C        3.6 V   5.200, 5.200, 5.201  1.4024, 1.4024, 1.4023  1.4924, 1.4882, 1.4861
low edge   fast    85 C         3.6 V   5.187, 5.188, 5.189  1.4903, 1.4902, 1.4902  1.3961, 1.3918, 1.3897
high edge  tt      -40 C        3 V     7.022, 7.022, 7.024  0.9648, 0.9647, 0.9646  0.9829, 0.9773, 0.9744
high edge  tt      85 C         3 V     7.021, 7.022, 7.025  1.0320, 1.0318, 1.0318  0.9009, 0.8953, 0.8925
high edge  slow    -40 C        3 V     7.028, 7.028, 7.030  0.9297, 0.9296, 0.9295  0.9174, 0.9118, 0.9089
high edge  slow    85 C         3 V     7.022, 7.025, 7.029  0.9727, 0.9726, 0.9725  0.8598, 0.8542, 0.8514
high edge  fast    -40 C        3 V     7.030, 7.030, 7.031  0.9920, 0.9919, 0.9918  1.0547, 1.0490, 1.0462
high edge  fast    85 C         3 V     7.038, 7.039, 7.041  1.0720, 1.0718, 1.0718  0.9599, 0.9542, 0.9513
=========  ======  ===========  ======  ===================  ======================  ======================

The held runs stop within 0.25 % of their current (5.187 mA at the fast
corner's sections and 85 °C), which errs towards a higher VCE at the low edge.
The 7.6 mV margin holds on the schematic views at the locked corners' sections
only. Mismatch, the crossing of wcs HBT with bcs RES (design review R8) and the
extracted cells are not run here, and ``signoff/pending`` keeps them.

CE floor
========

The CE floor is the VCE below which the CE device's fT falls more than 10 %
under its value at 1.2 V (same command as `Device`_, Nx = 4). It is highest
with the slow corner's sections at 85 °C and the top of the window (7.03 mA),
at 0.671 V, and is taken as 0.68 V.

========  ======  =====  ===============  ===========
sections  temp C  Ic mA  fT at 1.2 V GHz  limit VCE V
========  ======  =====  ===============  ===========
tt        27      6.116  335              0.492
tt        85      5.2    292              0.550
tt        85      6.116  301              0.581
tt        85      7.03   308              0.611
slow      85      5.2    247              0.602
slow      85      6.116  254              0.637
slow      85      7.03   259              0.671
fast      85      7.03   370              0.545
========  ======  =====  ===============  ===========

With the fast corner's sections at 85 °C and 7.03 mA the limit is 0.545 V.
``tests/test_sizing.py`` holds the floor to the highest of the three corners'
sections.

Gain-bandwidth products of Table I
==================================

The InP DHBT distributed amplifiers paper (Table I) gives each amplifier's
mean gain, bandwidth and gain-bandwidth product. Recomputed as 10^(G/20)·BW
(``python3 scripts/sizing_table.py``), two of its three products reproduce
within 1 %.

==========================  =======  =============  ==========  ==============  ==========
Topology                    Gain dB  Bandwidth GHz  Quoted GHz  Recomputed GHz  Reproduces
==========================  =======  =============  ==========  ==============  ==========
conventional DA             12.8     180            724         785.7           no (+8.5 %)
single-stage DA             7.5      192            455         455.3           yes
2-cascaded single-stage DA  16       235            1480        1482.7          yes
==========================  =======  =============  ==========  ==============  ==========

The conventional DA's 724 GHz stays a compared value only.
