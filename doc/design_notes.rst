.. ============================================================================
.. design_notes.rst    Design failures, their causes and fixes
.. ============================================================================

=====================
M-SSDA design notes
=====================

The current design is given first, in section 0. Sections 1 to 8 then keep
each failure met while it was designed, with its cause and fix, and the
records that the design reviews asked for, in the order they happened.
Sections 1 to 6 come from schematic simulations. Sections 7 and 8 cover the
drawn core, whose figures say whether they come from the extraction or the
schematic. A figure that names a bench comes from ``signoff sim
signoff/mssda.toml`` on that bench. A figure that names none comes from a
scratch ngspice run with the kit's corner libraries, made while the block was
designed. Those scratch decks are not kept.

0. Current design
=================

0.1 Circuit
-----------
The macro is two npn13G2 cascode tiers in three lumped lines. Tier 1 carries
the gain and sets the noise, and tier 2 runs below unity gain behind a
capacitive divider and carries the 5-bit trim. The cells and
``netlist/mssda.spice`` hold every value, and ``python3 -m mssda.sizing``
prints the operating point with its node, gain and divider budgets. The main
elements are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Block
     - Elements
     - Set by
   * - Input line
     - Cin 35 fF at RFIN, Lin1 0.28 nH, Lin2 0.24 nH, Rtin 100 ohm to VB1
     - S11 at 1 GHz (Rtin) and at the band edge (half-pi port end, 8.4)
   * - Tier 1
     - Q1 nine Nx=1 units against four of Qr1 (225 ohm base resistor), Q2
       one Nx=10, Cpk 2.3 fF, 0.6 pF base bypass behind 20 ohm, 9.9 kohm
       bleed
     - Noise figure and Gm1 Rint/2 (1.8, 1.13); Q2 headroom (1.10)
   * - Series peaking
     - Lcc 0.31 nH with Rcc 120 ohm across
     - Flatness; Rcc keeps the input stable (1.15)
   * - Intermediate line
     - Rint 83.4 ohm a half (rppd and rsil in parallel), Lm 0.155 nH a half
     - Tier-1 gain, +440 ppm/K against the fall of gain when hot (1.13)
   * - Tier 2
     - Cc 414 fF, bottom plate on IN, RB2 5 kohm, Q3 ten Nx=1 units against
       ten of Qr2 (5 kohm base resistor), Q4 one Nx=1, bypass and bleed as
       tier 1
     - Gain at fixed current for the trim centre (1.9, 1.13)
   * - Output line
     - Rout 94.8 ohm, Lo1 0.092 nH, Lo2 0.188 nH
     - Gain and S22 at res wcs
   * - Bias
     - PMOS diode of two devices on IREF, I1 from 27 devices (27 IREF),
       VB1 bypass 16.2 pF, VB2 bypass 2.4 pF, VGP filter 20 kohm and
       1.35 pF
     - Ic1 (IC1 in mssda.sizing) at 9 to 4 from Qr1
   * - Divider
     - VCAS1 from a 2.09 Vbe multiplier with 150 ohm in series, VCAS2 from
       a string over one diode at 0.735, 1.9 pF bypasses
     - Collector-base headroom at 2.375 V and Vce at 2.625 V (1.13, 1.18)
   * - Trim DAC
     - Ten fixed units of IREF/3 and binary bits of 1 to 16 units, 24 um by
       2 um PMOS of four fingers, switches 4 um wide a unit
     - Code range about the trim centre (1.9, 2.2)
   * - Supply
     - Three 5.4 pF capacitors behind 10 ohm and 0.6 pF on VCCL
     - Group delay and stability (1.5, 1.16)
   * - Estimated loads
     - Route 0.1 nH on VCC, VB1, VB2, VCAS1 and VCAS2; emitter returns
       0.45 pH (tier 1) and 3.7 pH (tier 2); 8 fF on IN1, OUT1 and OUT2,
       4 fF on OUT1C, 5 fF on RFIN and RFOUT
     - Stability (4.3); returns drawn in the cells (8.3)

The two tiers and the bias are drawn from the kit's PCells by
``make layout`` and simulated from their capacitance-only extraction in
every row. Their straps and via groups are sized from their currents at
85 C and 2.625 V (8.2). The figures of the current design are those of the
README's results table.

0.2 Superseded values
---------------------
Sections 1 to 8 keep values that later steps replaced. The values in the
following table must not be read as current.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Section
     - Superseded
     - Current
   * - 1.3, 1.13, 1.19, 7.3
     - Lin1 0.155 or 0.209 nH and Lin2 0.179 nH, no Cin
     - Cin 35 fF, Lin1 0.28 nH, Lin2 0.24 nH (8.4)
   * - 1.8
     - Q2 one Nx=4, Rint 82 ohm, Lm 0.27 nH, Cc 400 fF
     - Q2 Nx=10, Rint 83.4 ohm, Lm 0.155 nH, Cc 414 fF (1.13)
   * - 1.18
     - VCAS1 from a 2.24 Vbe multiplier alone
     - 2.09 Vbe with 150 ohm in series
   * - 2.1
     - I1 of 29 devices and Ic1 of 3.047 mA
     - I1 of 27 IREF and Ic1 near 6.3 mA at tt (row ic1_settled)
   * - 2.2
     - DAC switches of 1 um a unit
     - 4 um a unit
   * - 4.1
     - Q1 of eight emitters
     - Nine
   * - 7.1, 7.2
     - Cell sizes and wiring of the first drawing of the core
     - Section 8.5
   * - 7.7
     - Wire widths of 1 um per mA, the input tier's rails joined by 1.2 um
       and the returns not estimated
     - Sections 8.2 and 8.3

1. Tiers and lines
==================

1.1 Gain 2.5 dB short on the first cut
--------------------------------------
The first cut gave 10.5 dB at 10 GHz at code 12. The Cc divider cost 1.4 dB
with 0.5 pF, and the line rise at 10 GHz was smaller than budgeted. Rint of
120 ohm with Rout of 50 ohm gives about 11.7 dB, not 13 dB. Cc was raised to
1 pF, Rout to 75 ohm and Lm brought close to Rint²C. Raising Rint instead
widened the flatness spread across corners. The resizing of 1.8 replaced
these values.

1.2 S22 at 32 GHz
-----------------
S22 reached -8 dB at 32 GHz with 0.15 nH output inductors, because the output
node carries about 20 fF rather than the 140 fF budget. The output inductors
were cut to about 50 pH each.

1.3 S11 at 32 GHz
-----------------
S11 reached -6.5 dB at 32 GHz. Lin1 was cut to 0.155 nH with the larger half
of the line on the termination side, and Cpk kept at 10 fF, well below the
Cpi/2 (27 fF) of the paper's SSDA (SSDA and matrix SSDA in InP DHBT, section
III.A). With 27 fF, S11 at 32 GHz is -6.6 dB at slow_hot.

The resized input tier puts about 108 fF at IN1, and S11 at 32 GHz binds
again at slow_hot. With Cpk at 5 fF it was -7.51 dB there, against -8.07 dB
with 1 fF (scratch runs at Ic1 of 7 mA, attempt 3 of 1.11). Cpk is therefore
the smallest MIM that the rules allow, a 1.2 um square of about 2.3 fF.

1.4 CB base bypass
------------------
With only 3 fF at the CB base and 0.2 nH of route, Rollett K fell to -12 near
89 GHz, as finding R8 predicted. Each tier now has 0.6 pF at its CB base with
20 ohm of damping. 0.15 pF or more was enough.

1.5 Undamped supply decoupling
------------------------------
The large VCC decoupling capacitor resonated with the supply feed and pulled
the least K from about 130 to 30 near 5 GHz. It now has 10 ohm in series.

1.6 Cascode Vce with no reference current
-----------------------------------------
With IREF absent at 2.625 V and 85 C, Q1 and Q3 are off and each cascode
midpoint floats to VCAS less a weak Vbe, which put 1.47 V on Q1 and 1.52 V
on Q3 in the first cut. A 9.9 kohm rppd bleed from each midpoint to VSS
draws about 0.14 mA through the CB device with the reference off and about
0.11 mA biased. In the first cut it changed the noise figure by 0.004 dB and
the gain by 0.03 dB. On the resized point bench ``vce`` gives at most 1.41 V
for this case at the five corners (fast and slow_hot, 2.625 V).

1.7 Flatness at the slow corners
--------------------------------
S21 falls 3.50 dB (slow) and 3.87 dB (slow_hot) from its 10 GHz value at
32 GHz, against 3 dB, and the mean S21 at slow_hot is 11.68 dB against 12 dB
(bench ``amp``, schematic). HBT wcs alone costs 1.7 dB at 32 GHz and rppd wcs
another 0.9 dB. Both act through the intermediate node, where the ten
emitters of Q3 at 77 uA each (fT 75 GHz) put about 84 fF. Three attempts are
recorded here:

1. A damping resistor at the Q3 base, and one across Lm, only tilted the
   response.
2. A multi-corner retune of every line element (Lin1, Lin2, Lm, Lo1, Lo2,
   Cpk, Rint, Rout) left the spread between slow_hot and fast_cold near
   6 dB, so no centring fits 3 dB at both.
3. Q3 of 5 emitters against 2 in Qr2 (the same 10/4 ratio), with Rint of
   132 ohm and Rout of 79 ohm, meets the row at every corner (2.36 dB at
   slow_hot) with S11, S22, noise and K still met. It was not taken, because
   it makes the output tier's device smaller than the input tier's, against
   the specification, and raises the gain sigma before trim from about 0.73
   to 0.88 dB. It needs a review of the plan first.

The resized point of 1.8 meets both rows on the schematic. It changes the
architecture and awaits its design review, so the rows stay in
``signoff/pending`` until then.

1.8 Resized tiers
-----------------
Sections 1.8 to 1.12 record the first resizing and its figures, on the
netlist of that step. Its review (H1 to H6) led to the repaired point of
1.13, which is the committed one.

The resizing spends the unused power on the tier-1 transconductance and
divides the tier-2 input with Cc, so that both line nodes resonate well above
32 GHz. Q1 has nine emitters at 0.7 mA each against four in Qr1, Q2 is one
Nx=4 device, and Q3 keeps ten emitters, now against ten in Qr2. Cc is 400 fF,
and the trim DAC has ten fixed units of IREF/3. ``python3 -m mssda.sizing``
prints the point with its gain, node and divider budgets, and the netlists
hold the values. At tt the middle node carries about 95 fF (benches
``tier_in`` and ``tier_out`` with the 8 fF route), which with Rint of 82 ohm
and 0.27 nH a half puts it near 44 GHz with a Q of 0.92. Gm1 is 119 mS at
10 GHz (bench ``tier_in``, tt), so Gm1 Rint/2 is 4.9 and Gm1/C is
1.25e12 S/F. The supply power at tt is 32.8 mW (bench ``power``).

The figures at the trimmed code are given in the following table, from bench
``amp`` at the five corners and, on a scratch configuration that includes
``signoff/mssda.toml`` and adds the five crossing corners, at the crossings.
The corners hbt_slow_passives_fast and hbt_fast_passives_slow have HBTs at
wcs and passives at bcs, and the reverse.

============================== ==== ===== ===== ===== ===== ====== ======
Corner                         Code Tone  Mean  Flat  NF    S11    S22
                                    dB    dB    dB    dB    dB     dB
============================== ==== ===== ===== ===== ===== ====== ======
tt                             12   13.20 13.27 0.28  4.35  -8.90  -8.78
slow                           13   13.10 12.63 1.71  4.20  -8.24  -8.42
fast                           11   13.16 13.73 1.88  4.62  -9.66  -8.92
slow_hot                       13   12.84 12.26 2.23  5.20  -8.19  -8.38
fast_cold                      11   13.41 14.01 2.18  3.65  -9.48  -8.91
hbt_slow_passives_fast_hot     22   12.67 12.62 0.60  5.52  -9.21  -9.12
hbt_slow_passives_fast_cold    22   12.94 12.98 0.30  4.48  -9.65  -9.07
hbt_fast_passives_slow_hot     5    12.96 13.06 0.42  4.33  -8.21  -8.45
hbt_fast_passives_slow_cold    5    13.17 13.32 0.77  3.40  -8.08  -8.47
fast_hot_low_supply            11   12.76 13.31 1.81  4.64  -9.64  -8.96
============================== ==== ===== ===== ===== ===== ====== ======

Every row that has a bench holds at the ten corners, with the least Rollett K
at 36.5 and the largest \|Delta\| at 0.49 (fast_cold, bench ``stab``), and
the largest Vce at 2.625 V at 1.40 V settled, 1.41 V with the reference off
and 1.43 V over power-up (benches ``vce`` and ``power``). Of the schematic
targets, mean S21 at slow_hot is 0.14 dB short of 12.4 dB. At the slow
process and code 13 the gain at 10 GHz falls 0.27 dB from the trim
conditions, 0.17 dB of it from 85 C and 0.10 dB from 2.375 V (scratch runs
of the committed netlists). Ic1 follows VCC by 1.5 % for 0.125 V (bench
``power`` at tt), through the causes of 2.1. The remaining roll-off cannot be
tilted up without taking fast_cold past 2.4 dB.

1.9 Gain spread before trim and the trim range
----------------------------------------------
The gain before trim follows the HBT corner through Gm1 at 0.7 mA an emitter
and through the Cc division, and the passives through Rint and Rout, so the
two crossings of HBTs against passives add both. S21 at 10 GHz at codes 0,
12 and 31, 27 C and 2.5 V, is given in the following table (scratch runs of
the committed netlists through ``mssda.simulate``).

====================== ====== ======= ======= =========== ===========
Process                Code 0 Code 12 Code 31 13 dB above 13 dB below
                       dB     dB      dB      code 0, dB  code 31, dB
====================== ====== ======= ======= =========== ===========
tt                     6.28   13.18   17.67   6.72        4.67
slow                   6.06   12.77   17.10   6.94        4.10
fast                   6.36   13.46   18.12   6.64        5.12
hbt_slow_passives_fast 3.25   10.21   14.60   9.75        1.60
hbt_fast_passives_slow 9.11   16.00   20.61   3.89        7.61
====================== ====== ======= ======= =========== ===========

Ten fixed units span 1.41 neper of current with the log centre at code 10,
against 0.83 neper with 24. The gain sigma before trim is 0.33 dB at tt
(bench ``trim``, 20 samples), and 0.31 to 0.36 dB at the other processes on
the crossing configuration, so three sigma (1.0 dB) fits inside 1.60 dB at
the narrow end. On the 20 samples of each of the ten corners the trim chose
codes 20 to 24 at hbt_slow_passives_fast and 4 to 6 at
hbt_fast_passives_slow, and every sample trimmed within 0.26 dB. The largest
step, from code 0 to 1, is the one that ``mssda.sizing`` prints, and only
the hbt_fast_passives_slow samples come near it.

The gain sigma is set by the kit's area draw on each npn13G2 instance. The
MOS, resistor and capacitor draws add 0.02, 0.04 and under 0.01 dB. Drawn
one group at a time at tt, code 12, on 40 scratch samples, the HBT groups give
the following sigmas: the nine Q1 emitters 0.31 dB (their area sets both Ic1
and re), Qr2 0.21 dB, Qr1 0.17 dB, Q3 0.15 dB and Q4 0.07 dB, with Q2 and the
divider diode under 0.01 dB. With the HBT draw alone, ten Qr2 emitters
instead of five took the total from 0.53 to 0.45 dB on 60 scratch samples,
while eight Qr1 emitters instead of four changed it by 0.01 dB, so Qr1 keeps
four and its power.

1.10 Tier-1 headroom at 2.375 V
-------------------------------
At 2.375 V the Vcb of Q1 and of Q2 must both stay at 0.1 V or more (design
review G1). The window for VCAS1 runs from Vbe1 + Vbe2 + 0.1 V up to
VCC - Ic1 Rint/2 - 0.1 V, only 0.09 V wide at slow and 0.11 V at slow_hot.
The first cut's tap
ratio of 0.70, with the string at three times its current, left Vcb of Q1
at 0.085 V at slow (scratch runs). The ratio was raised to 0.72 with the
divider near 0.87 mA, which gives the following least Vcb
(bench ``tier_in``, figures vcb_q1_v and vcb_q2_v, on the crossing
configuration for the crossings).

=========================== ======== ========
Corner at 2.375 V           Vcb Q1 V Vcb Q2 V
=========================== ======== ========
slow                        0.117    0.172
slow_hot                    0.197    0.111
hbt_slow_passives_fast_hot  0.200    0.155
hbt_slow_passives_fast_cold 0.117    0.205
fast_hot_low_supply         0.273    0.142
=========================== ======== ========

A string with a 1.5 Vbe multiplier in place of the diode tracks the cold and
hot windows better but gave a least Vcb of 0.109 V against 0.110 V (scratch
runs), so the plain diode was kept at that step. The repaired point of 1.13
takes a 2.24 Vbe multiplier for VCAS1 alone. Q2 at Nx=4 carries at most 2.0 mA an
emitter with Vbe at most 0.94 V, and every npn13G2 stays inside the model
card's range of Ic, Vbe and Vce at the ten corners and codes 0 and 31
(scratch operating points).

1.11 Resizing attempts
----------------------
Every attempt below was judged on scratch runs at the ten corners, with the
trim emulated at 27 C and 2.5 V under each process.

1. The review's capacitive-division point (Ic1 of 6 mA, Q2 Nx=4, Cc 130 fF,
   Rint 100 ohm, a divider at three times the current) reproduced finding
   G4. At hbt_slow_passives_fast_hot the trim ran out at code 31 with
   11.52 dB, and the gain at code 12 spread from 9.15 to 16.32 dB over the
   processes against 5.8 dB of code range. The HBT corner alone moved it by
   2.0 dB each way, the resistors by 1.2 dB and the capacitors by 0.4 dB.
2. Q1 of eight emitters at 5 mA, Cc 250 fF, Qr2 of five and then ten, and
   fourteen and then twelve fixed units widened the code range to 9.9 dB,
   but the top code at hbt_slow_passives_fast reached only 0.07 to 0.34 dB
   above 13 dB with the tt code at 12 to 14. Flatness at slow_hot was
   2.62 dB and the noise figure 5.62 dB at hbt_slow_passives_fast_hot.
3. Q1 of nine emitters, ten fixed units and an optimiser over the line
   values met the targets but for mean S21, with Rtin back at 100 ohm after
   105 ohm had taken S11 to -6.6 dB. Ic1 of 7 mA gave 1 dB more gain but
   S11 of -7.51 dB at slow_hot with a 5 fF Cpk, so Ic1 came back to 6.4 mA
   and Cpk to the smallest MIM. The same point with eight Q1 emitters gave a
   noise figure of 5.70 dB at hbt_slow_passives_fast_hot against 5.52 dB.

The third attempt is the committed point of 1.8, whose figures in 1.8 to
1.10 name their runs.

1.12 Singular matrix in the resized decks
-----------------------------------------
Plain decks of the resized point printed "singular matrix" at an operating
point three times, each resolved by dynamic gmin stepping with the figures
printed (seed 1). Bench ``tier_out`` hit it at code 0 at tt and at
hbt_slow_passives_fast_cold, at an inner node of the divider's lower rppd,
and bench ``stab`` at hbt_slow_passives_fast_hot near codes 1 and 20, at the
divider diode's emitter and a Q3 substrate node. The command benches ``amp``
and ``trim`` met none at the ten corners and their 200 samples. These are
the second form of finding F3, and no gmin stepping was added.

1.13 Repair after the review of the resizing
--------------------------------------------
The review of the resized point (doc/design_review.rst, H1 to H6) found mean
S21 under 12 dB on 5 of 20 samples at slow_hot, Q2 at 0.0935 V of
collector-base voltage with HBTs at bcs and passives at wcs at 2.375 V and
85 C, and a trim step printed too small. The repaired point changes the
following and keeps the rest of 1.8.

=================== ============================ ===================================
Element             Resized point (1.8)          Repaired point
=================== ============================ ===================================
Q2                  one Nx=4                     one Nx=10, Vbe2 about 24 mV lower
VCAS1               string tap, 0.72 of VCC-Vbe  Vbe multiplier, 2.09 Vbe, 150 ohm RS
VCAS2               same string                  own string over one diode, 0.735
Tier-1 collector    on OUT1                      through Lcc 0.31 nH, 120 ohm across
Rint (each half)    rppd, 82 ohm                 rppd and rsil in parallel, 83.4 ohm
Lm (each half)      0.27 nH                      0.155 nH
Cc                  400 fF                       414 fF
Lin1, Lin2          0.21, 0.23 nH                0.209, 0.179 nH
Rout, Lo1, Lo2      89 ohm, 0.09, 0.165 nH       94.8 ohm, 0.092, 0.188 nH
VCC decoupling      5.4 pF behind 10 ohm, 0.6 pF three 5.4 pF behind 10 ohm, 0.6 pF
=================== ============================ ===================================

VCAS1 must fall with temperature as fast as Vbe1 + Vbe2 rises at a fixed
OUT1, about -1.2 mV/K, while a tap of VCC - Vbe gives about -0.55 mV/K. The
multiplier with RS in series gives -1.18 mV/K at the slow process and
+0.29 V/V of supply (scratch runs), and holds its level over the resistor
corners, because R1 and R2 are the same rppd. The rsil share gives Rint
+440 ppm/K, so the tier-1 gain rises with temperature against the fall of
S21 at 85 C and 2.375 V. Lcc parts the larger Q2 collector from OUT1 and
peaks it, and the 120 ohm across Lcc is what keeps the input stable (1.15).
``python3 -m mssda.sizing`` prints the point, with OUT1 near 63 GHz at a Q
of 0.73 and OUT1C near 53 GHz.

The figures at the trimmed code are given in the following table, from
``signoff sim signoff/mssda.toml amp stab vce power`` at the five corners on
commit 6a3a936 (schematic). The crossings are in section 5.

=========== ==== ===== ===== ===== ===== ====== ====== ====== ======
Corner      Code Tone  Mean  Flat  NF    S11    S22    K min  Pdc
                 dB    dB    dB    dB    dB     dB            mW
=========== ==== ===== ===== ===== ===== ====== ====== ====== ======
tt          12   13.13 13.23 0.56  4.38  -8.94  -8.36  68.4   34.6
slow        13   12.97 12.74 0.56  4.19  -8.28  -8.12  87.3   31.3
fast        11   13.12 13.53 1.62  4.68  -9.69  -8.54  52.6   44.3
slow_hot    13   13.06 12.65 1.24  5.17  -8.24  -8.12  85.5   42.3
fast_cold   11   12.98 13.51 2.15  3.73  -9.52  -8.52  48.4   32.8
=========== ==== ===== ===== ===== ===== ====== ====== ====== ======

The power column is bench ``power`` at code 31, at tt and at 2.625 V for
the other corners. The least collector-base voltage at 2.375 V is 0.145 V
(slow, bench ``vce``), the largest Vce at 2.625 V is 1.39 V settled, 1.43 V
with the reference off and 1.44 V over the 0.2 us power-up (benches ``vce``
and ``power``). The group-delay variation, a stretch row, rose from 4.8 to
10.2 ps at fast_cold with the series peaking.

The trim step is the S21 slope against the log of the tier-2 current times
ln((11 + c)/(10 + c)) for code c. ``mssda.sizing`` prints 0.78 dB from the
table's gm alone for code 0 to 1, while a sweep of all 32 codes at tt gives
0.82 dB on the repaired point (0.915 dB on the resized point, in the review),
because the fT of Q3 and Q4 also rises with current (scratch run). From code
4 up every step is 0.58 dB or less at tt and at the fast process, so over
the window the trim uses (section 5) the best code lies within 0.3 dB.

The repair took three attempts, each judged on scratch runs at the five
corners and the crossings with the trim emulated at 27 C and 2.5 V.

1. An optimiser over the lines, with Q2 at Nx=10, Lcc in the tier-1
   collector and the warmer Rint, raised the slow_hot mean to 12.51 dB with
   fast_cold flatness 1.93 dB. Bench ``stab`` then found the input negative
   near 50 GHz (1.15), and bench ``amp`` a group-delay variation of 52 ps
   (1.16).
2. A second string for VCAS1 over two diodes, fitted to the headroom window
   at eleven corners, left 15 mV outside it, because two diodes at 0.3 mA
   give only -1.22 mV/K here. The Vbe multiplier left at least 14 mV inside
   every window with three sigma of mismatch taken off.
3. The 120 ohm across Lcc, the damped decoupling, and a retune of Lm, Lcc
   and Cc gave the point above, with the slow_hot mean at 12.65 dB.

1.14 Two-diode string for VCAS1
-------------------------------
A tap over two diodes, VCAS1 = 2 Vbe + k (VCC - 2 Vbe), gives at most the
tempco of 2 Vbe, which at 0.3 mA is -1.22 mV/K in the kit's model, less the
share of the resistor tap. Fitted at eleven corners, the best string still
missed the cold and hot windows by 15 mV. A Vbe multiplier gains its ratio
on the tempco and replaced it.

1.15 Input turned negative by series peaking
--------------------------------------------
With Lcc alone in the tier-1 collector, S11 rose to +3.5 dB near 50 GHz at
tt and +6.2 dB at fast_cold, and Rollett K fell to -151 (scratch runs at code
12, bench ``stab`` at every code). The inductive load on the Q2 collector,
through Q2's base impedance, turns its emitter negative, and Q1's Cbc
carries that to the input. A rppd across Lcc damps it. 150 ohm left K at 37
over 20 GHz at fast_cold, 220 ohm only 3.6, and 120 ohm was taken, which
gives K of 76 at the crossing with HBTs at bcs at code 31.

1.16 Group delay from undamped decoupling
-----------------------------------------
Two 5.4 pF capacitors placed directly on VCCL raised the mean S21, but they
resonate with the supply feed near 2 GHz, where S21 peaked 0.5 dB and the
group-delay variation reached 53 ps (scratch runs, tt). Each now has 10 ohm
in series, as the first decoupling capacitor has (1.5), which gives 9 ps
and a flat low band.

1.17 Multiplier Vce during the supply ramp
------------------------------------------
With 900 ohm in the collector of QM, its Vce was 1.43 V settled at 2.625 V
but 1.80 V during the supply ramp (bench ``power`` at slow), while QM
carried almost no current and the resistor dropped nothing. A
diode-connected npn13G2 in its place drops a Vbe at any current, so QM stays
near 1.1 V, and vce_power_up was 1.47 V at fast (1.44 V with RS, 1.18).

1.18 Headroom and start-up Vce with mismatch
--------------------------------------------
The review of the repaired point (J1, J2) ran 120 mismatch samples at the
slow process and 2.375 V. With VCAS1 = 2.24 Vbe alone, the collector-base
voltage of Q2 at -20 C had a mean of 0.147 V and a sigma of 16.8 mV, so mean
less three sigma was 0.096 V, while Q1 kept 0.149 V there. At hbt bcs with
passives wcs, 85 C and 2.625 V, the Vce of Q2 peaked at 1.4865 V over the
0.2 us power-up, and 1.4999 V on one sample, because VCAS1 no longer rose
with the supply. 150 ohm in series with the multiplier (RS) adds its
current, which rises as the multiplier falls with temperature and as VCC
rises. Re-centred on the same 120 samples (scratch runs, code 31), mean less
three sigma is 0.128 V for Q2 and 0.117 V for Q1 at -20 C, and 0.118 V and
0.117 V at 85 C. The power-up peak of Q2 is 1.453 V nominal and 1.475 V
at most over 30 samples there, and 1.463 V at most at fast.

1.19 S11 on mismatch samples at slow_hot
----------------------------------------
On 40 mismatch samples at slow_hot and code 12 the largest S11 up to
32 GHz has a mean of -8.14 dB and a sigma of 0.52 dB, and one sample
(seed 18) reaches -6.06 dB, past the -7 dB row (scratch runs of the
committed netlists). S11 climbs from -11 dB at 20 GHz to -6 dB at 32 GHz
on that sample, against -8.2 dB nominal, because the input node's cutoff
sits near 40 GHz and a larger Q1 moves it down. Lin1 and Lin2 scaled by 0.9
to 1.1 moved that sample by under 0.1 dB. Without Lcc it reads -7.29 dB and
with Q2 of four emitters -6.82 dB, so the series peaking adds to it but is
not its cause. Raising the cutoff needs Q1 split over two input-line
sections, which is a change of plan, so the yield at this corner stays a
known margin item (J4).

2. Bias and trim DAC
====================

2.1 Ic1 above its window
------------------------
With 30 PMOS devices in I1 (15 x IREF), Ic1 was 3.153 mA at tt, 5.1 % high.
Q1 runs at about 1.2 V against 0.83 V on Qr1, so self-heating (3.6 %, shown
by a run with selft=0) and the Early effect (1.4 %) lift Ic1 above twice I1.
I1 was cut to 29 devices, and Ic1 is now 3.047 mA (bench ``bias``, tt).

2.2 DAC compression at code 31
------------------------------
At code 31 and slow_hot the DAC gave 543.7 uA with a smallest step ratio of
1.0154. The 4 um bit-4 steering switch starved under body effect, its drain
rose to 2.04 V and the units fell into triode. The switches were sized at
1 um per unit and the feed resistor from I2 to VB2 cut from 250 to 100 ohm,
so the drop is now about 60 mV and the steps hold at every corner (bench
``dac``).

2.3 DAC operating point by gmin stepping
----------------------------------------
Every DAC operating point fell back to gmin stepping and took 15 s a corner.
Nodesets on the unit drains brought it to 3 s.

2.4 Reference sink with no compliance
-------------------------------------
An ideal PTAT current source on IREF drove the pin to about -100 V during the
supply ramp. The bench sink now needs 0.3 V across it, as a real one does.

2.5 Divider taps set for other cascodes
---------------------------------------
The first divider ratios (0.69 and 0.71) assumed cascode devices as large as
the CE devices. The smaller CB devices of the tier cells run 40 to 60 mV
higher in Vbe, so the ratios were raised to 0.70 and 0.735, which keeps at
least 0.1 V of Vce margin for either sizing.

2.6 Bench scripting
-------------------
A ``>`` inside an ngspice ``let`` is a file redirect, so comparisons use
``gt``. Vectors made after an ``op`` are lost with its plot, so results are
kept in the const plot.

3. Sizing tables and trim
=========================

3.1 Two-point AC sweep
----------------------
``ac lin 2`` runs a single frequency in ngspice 45. The table generator runs
three points and drops the middle one.

3.2 Failures that exit 0
------------------------
ngspice can exit 0 after a failed analysis. The table generator and the bench
commands also search each log for errors, aborts and unknown models, and fail
when they find one.

3.3 Collector current off its grid point
----------------------------------------
Driving the emitter put Ic low by the base current. A second pass adds the
base current of the first, which puts Ic within 4e-5 of its grid value.

3.4 Empty Touchstone files
--------------------------
scikit-rf reads a file with no data lines without complaint. The trim
procedure rejects it, and also a file that does not cover 10 GHz or holds
unordered or unusable data.

3.5 Gain budget from the tables
-------------------------------
The gain at code 12 recomputed from the table gm values is 12.58 dB, not the
plan's 13.0 dB, and the trim reach about code 12 is -3.22/+3.23 dB rather
than +/-3.6 dB, because re flattens gm against current (``python3 -m
mssda.sizing``).

3.6 Supply current that never settled
-------------------------------------
The first power post step reported that the supply current never settled,
although it was flat from 2.5 us. Samples within 1 us of the end, which have
no later sample to compare with, were counted as changing. Only samples with
a partner 1 us later are now judged (``tests/test_post.py``).

3.7 Operating point with the reference off
------------------------------------------
The power bench's operating point gave 1.66 mW, because the bench reference
starts one ramp time after t = 0 and an operating point is taken at t = 0.
The deck now sets ramp to 0 for the operating point and back for the
transient, and the two readings agree (16.89 mW at tt, bench ``power``).

3.8 Touchstone output of ngspice
--------------------------------
``wrs2p`` stops with "No Rbase vector given" unless a vector Rbase holds the
reference impedance, so every deck sets ``let Rbase = 50`` before it.

4. Records
==========

4.1 Noise contributors at 10 GHz
--------------------------------
The shares of the noise factor at 10 GHz, tt and code 12 are given in the
following table, from ``signoff sim signoff/mssda.toml noise_listing
--corner tt`` on the schematic. F is 2.981 (4.74 dB).

.. list-table::
   :header-rows: 1

   * - Contributor
     - Share of F
   * - Source
     - 1.000
   * - Q1, eight emitters
     - 1.148
   * - Rtin
     - 0.517
   * - Q3, ten emitters
     - 0.072
   * - Rint, both ends
     - 0.114
   * - Rout
     - 0.050
   * - Lin1 and Lin2 losses
     - 0.038
   * - Q2 and Q4
     - 0.024
   * - Supply decoupling and RB2
     - 0.009

About 0.21 of the Q1 share is the thermal noise of the VBIC parasitic base
resistance RBP. ngspice 45 evaluates that source between the emitter nodes
(read in its ``vbicnoise.c``), where it does not belong, so every noise figure
of the macro is pessimistic by roughly 0.3 dB. The simulator is not changed
here, and no row fails because of it, so this is a caveat of every noise
figure rather than an open item.

4.2 Thermal noise of rppd
-------------------------
A 99.8 ohm rppd on a noiseless 50 ohm port gives 0.4293 nV/sqrt(Hz) at
10 GHz and 27 C, exactly the 4kTR density of its own resistance, against
0.4292 nV/sqrt(Hz) for an ideal 100 ohm resistor (``signoff sim
signoff/mssda.toml rppd_noise --corner tt``). The kit's r3_cmc model makes
thermal noise, so the noise rows include the terminations.

4.3 Route inductance and stability
----------------------------------
The route inductance of every bias and supply feed was swept from 0 to
0.2 nH at fast_cold, codes 0, 12 and 31, by ``signoff sim
signoff/mssda.toml route_sweep --corner fast_cold`` (schematic, run once
outside CI). The least Rollett K falls from 92.2 with no route to 81.2 at
0.1 nH and 70.9 at 0.2 nH, always at code 31 between 3.6 and 8 GHz, and the
largest \|Delta\| stays at 0.22. S11 and flatness bound the route more
tightly (README section 3).

5. Crossings and convergence
============================

5.1 Crossing corners
--------------------
Before the corners count as closed, the macro benches amp, stab, vce and
power and the shortest bench of each block (tier_in, tier_out, bias, dac,
divider and lines) are run once at the crossings of the specification's
ranges. The crossing corners are given in the following table. They stand in
``benches/crossings.toml``, which includes ``signoff/mssda.toml`` and is kept
out of ``signoff/`` so that CI does not run it.

.. list-table::
   :header-rows: 1

   * - Label
     - Corner
     - Process
     - HBT
     - Resistors
     - Capacitors
     - VCC (V)
     - Temperature (C)
   * - A
     - hbt_slow_passives_fast_hot
     - ss
     - wcs
     - bcs
     - bcs
     - 2.375
     - 85
   * - B
     - hbt_slow_passives_fast_cold
     - ss
     - wcs
     - bcs
     - bcs
     - 2.375
     - -20
   * - C
     - hbt_fast_passives_slow_hot
     - ff
     - bcs
     - wcs
     - wcs
     - 2.625
     - 85
   * - D
     - hbt_fast_passives_slow_cold
     - ff
     - bcs
     - wcs
     - wcs
     - 2.625
     - -20
   * - E
     - fast_hot_low_supply
     - ff
     - bcs
     - bcs
     - bcs
     - 2.375
     - 85

``make crossings`` runs every bench at the five crossings into
``build/crossings`` (``JOBS`` sets the job count, 2 by default), keeps the
printout in ``build/crossings.log`` and prints ``spec/table.md``. The
configuration adds a printed row, trim_code, so that the code chosen by the
production trim at 27 C and 2.5 V under each crossing's process stands in
``spec/table.md`` and ``spec/values.csv``. The command exits non-zero when a
row is missed, after printing the table.

5.2 First-cut results at the crossings
--------------------------------------
The figures of the first cut are given in the following table, from ``make
crossings`` at commit 952cd0b (schematic). Rows with a supply in their own
definition are read at 2.625 V, the others at the crossing's own supply.
function_tt reads the same as function, and the stretch noise row the same as
the noise row.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - A
     - B
     - C
     - D
     - E
   * - Code chosen at 27 C, 2.5 V
     - printed
     - 26
     - 26
     - 3
     - 3
     - 12
   * - function, tone gain (dB)
     - at least 12
     - 12.65
     - 12.94
     - 12.96
     - 13.28
     - 12.73
   * - s21_mean (dB)
     - at least 12
     - 12.39
     - 12.77
     - 13.11
     - 13.49
     - 13.60
   * - s21_flatness (dB)
     - at most 3
     - 2.18
     - 1.83
     - 0.58
     - 0.76
     - 2.12
   * - noise_figure (dB)
     - at most 6
     - 5.84
     - 4.79
     - 4.64
     - 3.66
     - 4.94
   * - s11 (dB)
     - at most -7
     - -9.75
     - -9.65
     - -8.19
     - -8.12
     - -9.59
   * - s22 (dB)
     - at most -7
     - -11.89
     - -11.86
     - -10.38
     - -10.42
     - -12.18
   * - rollett_k
     - above 1
     - 104.1
     - 101.6
     - 90.2
     - 87.3
     - 83.8
   * - rollett_delta
     - below 1
     - 0.193
     - 0.197
     - 0.197
     - 0.200
     - 0.216
   * - supply_power (mW)
     - at most 60
     - 18.66
     - 13.60
     - 21.19
     - 15.35
     - 18.95
   * - vce_max at 2.625 V (V)
     - at most 1.5
     - 1.387
     - 1.402
     - 1.338
     - 1.371
     - 1.336
   * - vce_without_reference (V)
     - at most 1.5
     - 1.377
     - 1.361
     - 1.395
     - 1.349
     - 1.391
   * - vce_power_up (V)
     - at most 1.5
     - 1.387
     - 1.402
     - 1.399
     - 1.407
     - 1.394
   * - ic1_settled (mA)
     - 2.85 to 3.15, typical only
     - 3.52
     - 2.49
     - 3.68
     - 2.59
     - 3.59
   * - dac_monotonic
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - group_delay, stretch (ps)
     - at most 10
     - 3.55
     - 3.67
     - 3.70
     - 3.95
     - 7.01

Every binding row holds at every crossing. ic1_settled is judged at tt only,
because the bias is PTAT, and at the crossings it reads 2.49 to 3.68 mA as
the design intends. The stretch noise row (5 dB) is missed at A with 5.84 dB,
where the binding row keeps 0.16 dB of margin.

Two crossings leave the trim little room. At C and D the trim chooses code
3, three codes above the bottom of the range, and at A and B it chooses 26,
five below the top. The spread before trim of 20 samples at tt is 12.37 to
13.98 dB (``signoff sim signoff/mssda.toml trim --corner tt --seed 7``), so a
sample at either end of it, at one of these crossings, may ask for a code
beyond the range. That case was not run, and no row catches it, because
trim_mismatch is judged at tt only. It belongs with finding G4.

The block benches print their figures in ``build/crossings.log``. Ic1 (bench
``tier_in``) reads 2.50 to 3.68 mA, Ic2 at code 12 (bench ``tier_out``) 0.64
to 0.94 mA, the DAC current at code 31 (bench ``dac``) 393 to 556 uA with the
smallest step ratio 1.0185, and the cascode bases (bench ``divider``) 1.87 to
2.09 V for VCAS1.

5.3 Repaired point at the crossings
-----------------------------------
The figures of the repaired point (design notes 1.13 and 1.18) are given in
the following table, from ``make crossings JOBS=2`` at commit 9feab31
(schematic). Rows with a supply in their own definition are read there, the
others at the crossing's own supply.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - A
     - B
     - C
     - D
     - E
   * - Code chosen at 27 C, 2.5 V
     - printed
     - 23
     - 23
     - 5
     - 5
     - 11
   * - function, tone gain (dB)
     - at least 12
     - 12.94
     - 12.81
     - 13.11
     - 12.98
     - 12.80
   * - s21_mean (dB)
     - at least 12
     - 12.95
     - 13.00
     - 13.13
     - 13.12
     - 13.21
   * - s21_flatness (dB)
     - at most 3
     - 0.46
     - 0.80
     - 0.35
     - 0.95
     - 1.60
   * - noise_figure (dB)
     - at most 6
     - 5.53
     - 4.51
     - 4.35
     - 3.44
     - 4.70
   * - s11 (dB)
     - at most -7
     - -9.36
     - -9.70
     - -8.23
     - -8.11
     - -9.68
   * - s22 (dB)
     - at most -7
     - -8.67
     - -8.61
     - -8.03
     - -8.04
     - -8.56
   * - rollett_k, least
     - at least 1
     - 71.8
     - 74.1
     - 52.9
     - 27.7
     - 53.1
   * - rollett_delta, largest
     - at most 1
     - 0.50
     - 0.50
     - 0.45
     - 0.45
     - 0.51
   * - supply_power, code 31 (mW)
     - at most 60
     - 37.9
     - 27.9
     - 43.2
     - 31.8
     - 38.6
   * - vce_max at 2.625 V (V)
     - at most 1.5
     - 1.36
     - 1.39
     - 1.36
     - 1.36
     - 1.36
   * - vce_without_reference at 2.625 V (V)
     - at most 1.5
     - 1.39
     - 1.39
     - 1.44
     - 1.43
     - 1.43
   * - vce_power_up at 2.625 V (V)
     - at most 1.5
     - 1.40
     - 1.40
     - 1.45
     - 1.43
     - 1.44
   * - vcb_min at 2.375 V (V)
     - at least 0.1
     - 0.172
     - 0.158
     - 0.171
     - 0.159
     - 0.187
   * - group_delay, stretch (ps)
     - at most 10
     - 11.74
     - 11.32
     - 6.81
     - 6.65
     - 9.99

Every binding row holds at every crossing, and every npn13G2 stays inside
its card (largest Ic 1.88 mA an emitter, Vbe 0.693 to 0.941 V, least Vce
0.695 V). ic1_settled and function_tt are judged at tt only and read here
as the bias intends (Ic1 5.27 to 7.62 mA), so ``make crossings`` exits
non-zero on ic1_settled. Of the schematic targets the noise figure at A
(5.53 dB against 5.6 dB) and S22 at C (-8.03 dB against -8 dB) are the
closest. The stretch rows miss at A: the noise figure with 5.53 dB and the
group-delay variation with 11.7 ps.

The trim chooses code 23 at A and B and code 5 at C and D, with 8 codes to
the top and 5 to the bottom. With the gain in dB linear in the log of the
tier-2 current at about 9.5 dB a neper, the top code adds about 2.1 dB at A
and B, and code 0 takes about 3.9 dB off at C and D, against a three-sigma
spread before trim of 0.9 to 1.5 dB (section 5.5). The review of the repair
trimmed 20 samples at A and C to codes 17 to 26 and 2 to 7.

The block benches print their figures in ``build/crossings.log``. Ic1 (bench
``tier_in``) reads 5.28 to 7.62 mA, Ic2 at code 12 (bench ``tier_out``) 0.63
to 0.93 mA, the DAC current at code 31 (bench ``dac``) 1171 to 1657 uA with
the smallest step ratio 1.025, and VCAS1 (bench ``divider``) 1.79 to 1.98 V.
No log of the run went through gmin stepping.

5.4 Operating point on a mismatch sample (F3)
---------------------------------------------
Every operating point of the macro decks in the first cut fell back to
dynamic gmin stepping, and the logs carried the VBIC note "The temperature
limiting function received NaN". Of the 144 ngspice logs of ``signoff sim
signoff/mssda.toml amp trim --corner tt --seed 7`` on commit 0fba41f, 127
show it. Where the stepping also failed, or printed "singular matrix" on its
way, the bench command stopped the run, which is finding F3. A scan of 300
samples at tt (scratch configuration, ``--seed 1``, operating points at codes
4, 12, 20 and 31 at 27 C and 2.5 V through the trim bench's own deck writer
and header) found no sample that converged at the first attempt, and one
(seed 10088) that printed "singular matrix" at code 31.

No node lacks a DC path in the powered circuit. In scratch runs a 1 Tohm
resistor from every reachable node to VSS left the failure in place, and
``.option rshunt=1e12`` cleared it in only 3 of 18 combinations of
temperature, supply and code at corner A. The failure comes from the start
of the Newton iteration, in three ways.

1. ngspice starts every junction at its critical voltage with no temperature
   rise. There the self-heated npn13G2 dissipates milliwatts, its
   linearized thermal loop is unstable, and the thermal update is driven to
   NaN within a few iterations, which then reaches every node (the rppd
   "vmax" warnings are the resistor model reporting those voltages). A single
   diode-connected npn13G2 fed through 30 kohm, even unpowered, fails its
   first attempt from 64 C up with the kit's thermal resistance, from between
   70 and 80 C at a half or a fifth of it, from between 80 and 100 C at a
   tenth, and not up to 125 C at a twentieth. A nodeset on its thermal node
   clears it, while rshunt and gmin do not.
2. With every node at 0 V all MOS devices are off, so the unit drains D4 to
   D0 of the trim DAC have no DC path, and the first step throws them, I2 and
   the tier-2 mirror far out. A DC path alone does not help (a 100 Mohm
   resistor from each unit drain to VSS), their level does.
3. At -20 C the iteration stalls with the Qr1 collector VB1 at 2.47 V, close
   to VCC, and the tier-1 mirror never turns on (seen with self-heating off,
   to separate it from item 1).

The kit's own discussion of turning self-heating on by default warns that
circuits larger than one device may not converge with it, and a report of
the same NaN note was answered by turning self-heating off. That would move
Ic1 by 3.6 % (note 2.1), so the start is changed instead.

A first start, on the resized point, was placed in the testbench around the
macro (``benches/testbench.spice``). Every npn13G2 thermal node started at
no rise, and in every deck without a supply ramp the unit drains started at
the level that the code selects (0.87 V for a set bit, 0.02 V for a cleared
one) and VB1 at 0.82 V. The bench commands also stop on a nodeset that names
a node the netlist no longer has, so that a device renamed by a resize
cannot lose its start silently. The first-attempt results are given in the
following table (scratch runs at codes 0, 4, 12, 20 and 31 for 27 C, and 4,
20 and 31 otherwise, at the five locked corners and the five crossings).

.. list-table::
   :header-rows: 1

   * - Start
     - 27 C, 2.5 V
     - -20 C, own supply
     - 85 C, own supply
   * - First cut
     - 8 of 50
     - 0 of 12
     - 0 of 15
   * - Unit drains only
     - 50 of 50
     - 0 of 12
     - 0 of 15
   * - Unit drains and thermal nodes
     - 50 of 50
     - 0 of 12
     - 3 of 15
   * - Unit drains, thermal nodes and VB1
     - 50 of 50
     - 12 of 12
     - 2 of 15

At 85 C the iteration still stalled with Q1 saturated (its collector at
6 mV) and Q2 carrying nothing with 1.97 V across its base-emitter terminals
(seen with self-heating off), the transient benches vce and power stepped at
their unpowered first point, and the block benches with decks of their own
did not get the start. In each seed run of that step 20 of about 254 ngspice
logs still stepped.

The start adopted on the repaired point keeps each part with the circuit it
starts. Every cell holds a nodeset of its own npn13G2 thermal nodes at no
rise, so every deck that instantiates a cell inherits it. The macro
testbench starts the reference, the bias and cascode-base nodes, the tier
midpoints and the tier-1 collector near their 27 C values, with the
reference, the tier-2 midpoint and the tier-1 collector following supply and
code, and the unit drains at the level of their code bit. The decks that ramp
the supply (vce, power, emitters, bias and divider) take their first point
unpowered with uic, so they need no operating point. The block benches with
decks of their own (tier_in, tier_out, dac and line_nodes) start their bias
nodes the same way, and the dac bench sets its code by a parameter so that
its unit drains start at their level.

The levels were chosen by a scan of 150 operating points (scratch runs of
the committed netlists): codes 0, 4, 12, 20 and 31 at 14 conditions of
process (tt, slow, fast and both HBT crossings), supply (2.375, 2.5 and
2.625 V) and temperature (-20, 27 and 85 C), and codes 4 and 31 on ten
mismatch samples at each of four of them. Two variants that differ only in
the start level of VCAS2 gave 1 of 150 and 0 of 150 operating points with
gmin stepping, so the start is sensitive, and the second was taken. On 120
mismatch samples at the slow process at 2.375 V and code 31 (design notes
1.18), one sample at 85 C still steps. Every such point is solved by the
stepping, the strict log scan stays, and the figures are unchanged: the
codes and every figure of the five-corner run agree with the run before the
change within 1e-3 dB and 0.003 in Rollett K. The counts for the full runs
are in section 5.5.

5.5 Trim rows under other draws
-------------------------------
The trim rows were run under three further draws of the mismatch samples,
``signoff run signoff/mssda.toml --seed N -j 2 --out build/seedN`` for N of
1, 2 and 3, on commit 9feab31 (schematic). Every run ended SIGNOFF OPEN with
only model_agreement open, every other row met, and no run was lost. None
of the 972 ngspice logs of the three runs, nor the 108 of the crossing run
of section 5.3, went through gmin or source stepping. The trim rows are
given in the following table. The process rows repeat for every draw,
because they carry no mismatch.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Seed 1
     - Seed 2
     - Seed 3
   * - trim_process, codes at tt, slow and fast
     - printed
     - 12, 13, 11
     - 12, 13, 11
     - 12, 13, 11
   * - trim_process, worst (dB)
     - at most 0.5
     - 0.139 (slow)
     - 0.139 (slow)
     - 0.139 (slow)
   * - trim_mismatch, codes of 20 samples
     - printed
     - 10 to 15
     - 9 to 14
     - 9 to 12
   * - trim_mismatch, worst (dB)
     - at most 0.5
     - 0.169 (sample 10004)
     - 0.177 (sample 20010)
     - 0.186 (sample 30009)
   * - trim_held, worst (dB)
     - at most 0.8
     - 0.309 (tt, 85 C, 2.625 V)
     - 0.309 (tt, 85 C, 2.625 V)
     - 0.309 (tt, 85 C, 2.625 V)
   * - untrimmed_mismatch (dB)
     - printed
     - 12.12 to 13.89
     - 12.29 to 13.98
     - 12.99 to 14.19

The codes chosen for the 20 samples, in sample order, are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Seed
     - Codes
   * - 1
     - 12 15 10 12 12 12 10 10 14 12 11 10 12 13 10 11 13 10 12 10
   * - 2
     - 12 13 11 12 10 11 11 9 11 12 11 13 12 13 14 12 14 14 13 12
   * - 3
     - 11 9 11 11 10 12 12 11 11 11 11 11 10 12 12 12 12 11 12 11

The gain sigma before trim is 0.49, 0.44 and 0.30 dB on the three draws,
and 0.55 dB on the default draw (no --seed), which CI uses. On the first cut
the same three runs (commit 071f1dc) also lost no run, while 20 of about 254
logs in each stepped.

6. Device checks and line-node budget
=====================================

Own rows on bench ``vce`` hold every npn13G2 of the macro inside its model
card and every cascode device above a collector-base margin. Bench
``emitters`` holds the parallel emitters of Q1 and Q3 to an even share of
current, and bench ``line_nodes`` splits the capacitance of the three line
nodes by device and wire. Every figure in this section is from the schematic.

6.1 Card range and cascode headroom
-----------------------------------
Bench ``vce`` reads every device at codes 0 and 31 once the supply ramp has
settled. Voltages are node voltages. The currents of Q2 and Q4 are taken from
the line and route inductor branches, and those of Q1 and Q3 from their
cascode's emitter current less the body current of the midpoint bleed. The
references and the divider devices (QD, QM and QC) are read by instance.
The card of npn13G2 is valid for Ic below 3 mA an emitter, Vbe from 0.65 to
0.96 V and Vce from 0.4 to 2.0 V. Rows card_ic, card_vbe_max, card_vbe_min and card_vce_min hold
these bounds at every corner (G2), and row vcb_min holds the collector-base
voltage of Q1 to Q4 at 0.1 V or more at every corner at 2.375 V (G1, H3).

The worst figure of codes 0 and 31 at each corner's own supply on the
repaired point is given in the following table, from ``signoff sim
signoff/mssda.toml vce`` at the five corners on commit 6a3a936. The device
that sets it is
given in parentheses.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least Vcb (V)
     - Largest Ic an emitter (mA)
     - Largest Vbe (V)
     - Least Vbe (V)
     - Least Vce (V)
   * - tt, 2.5 V
     - 0.201 (Q1)
     - 1.528 (Q4)
     - 0.898 (Q4)
     - 0.760 (Qr2)
     - 0.762 (Qr2)
   * - slow, 2.375 V
     - 0.145 (Q1)
     - 1.273 (Q4)
     - 0.939 (Q4)
     - 0.812 (Qr2)
     - 0.814 (Qr2)
   * - fast, 2.625 V
     - 0.259 (Q1)
     - 1.878 (Q4)
     - 0.847 (Q4)
     - 0.693 (Qr2)
     - 0.695 (Qr2)
   * - slow_hot, 2.375 V
     - 0.154 (Q1)
     - 1.746 (Q4)
     - 0.887 (Q4)
     - 0.711 (Qr2)
     - 0.718 (Qr2)
   * - fast_cold, 2.625 V
     - 0.241 (Q1)
     - 1.355 (Q4)
     - 0.908 (Q4)
     - 0.800 (Qr2)
     - 0.801 (Qr2)

Vbe is the terminal voltage, as in the card's forward Gummel measurement. It
includes the drop on the emitter and base resistances. With ten emitters Q2
carries 0.64 mA each, and Q4 at code 31 now carries the largest current an
emitter and the largest Vbe, 21 mV under the card's bound at slow. At 2.375 V
the least collector-base voltage is 0.164 V at tt, 0.187 V at fast and
0.170 V at fast_cold.

6.2 Q1 collector-base voltage at slow
-------------------------------------
On the first cut, at slow and code 31, Q1 had 0.093 V between collector and
base, against 0.1 V (bench ``vce``). At -20 C Q2 needed 0.940 V of Vbe at
1.29 mA an emitter and Q1 0.876 V, while the divider tap followed a diode at
0.24 mA and sat at 1.909 V. The resized point gave Q2 four emitters and
re-split the taps, and the review then found Q2 short with the HBTs at bcs
and the passives at wcs (H3). The repaired point takes VCAS1 from a 2.24 Vbe
multiplier with RS and gives Q2 ten emitters (1.13, 1.18), which leaves
0.145 V at slow.

6.3 Emitter sharing
-------------------
The kit draws the area of each npn13G2 instance with a sigma of 10 %, and
ngspice scales the instance's thermal resistance by 1/area along with its
currents. Every emitter of Q1 or Q3 therefore settles at the same
temperature, and the simulated ratio of the largest emitter current to the
mean is the area ratio alone. In a scratch run at slow_hot and 2.625 V on one
mismatch sample, a fourteen-fold thermal resistance on the Q1 emitters raised
their rise from 6 K to 164 K, while the current ratios of three emitters
moved only from 1.151 and 1.223 to 1.156 and 1.229. The simulated spread
cannot show an emitter running away.

In silicon the thermal resistance is set by the emitter's geometry, and an
emitter that carries more current runs hotter. With the loop gain
G = Rth P (dIc/dT)/Ic of one emitter at fixed Vbe, the excess of an emitter
over the mean grows by 1/(1 - G). Bench ``emitters`` prints the simulated
share and the share with this loop applied, 1 + (share - 1)/(1 - G), and the
rows emitter_share_q1 and emitter_share_q3 hold the latter. G is measured in
every run by two copies of one emitter, driven at its own base and collector
voltages, with the card's Rth scaled by 0.95 and 1.05 and no area draw.
d(ln Ic)/d(scale) at a scale of 1 is G/(1 - G).

The largest emitter power, its rise and G at code 31, where Q3 carries most,
are given in the following table for the repaired point (``signoff sim
signoff/mssda.toml emitters --corner C --samples 0`` at each corner C, no
mismatch).

.. list-table::
   :header-rows: 1

   * - Corner
     - Q1 power (mW)
     - Q1 rise (K)
     - Q1 G
     - Q3 power (mW)
     - Q3 rise (K)
     - Q3 G
   * - tt
     - 0.744
     - 8.45
     - 0.130
     - 0.165
     - 1.87
     - 0.056
   * - slow
     - 0.612
     - 6.95
     - 0.112
     - 0.123
     - 1.40
     - 0.047
   * - fast
     - 0.906
     - 10.28
     - 0.149
     - 0.225
     - 2.56
     - 0.067
   * - slow_hot
     - 0.811
     - 9.21
     - 0.107
     - 0.179
     - 2.03
     - 0.048
   * - fast_cold
     - 0.676
     - 7.68
     - 0.157
     - 0.153
     - 1.73
     - 0.064

Both devices dissipate most at fast (ff, 85 C, 2.625 V), so the two rows run
their 20 mismatch samples there. The card gives an Nx=1 npn13G2 an Rth of
3.26 K/mW x 4^0.9 = 11.35 K/mW, which with 0.906 mW makes the 10.3 K rise
of a Q1 emitter at 6.4 mA. G = 0.149 then means that Ic rises by about
1.5 %/K at fixed Vbe.

The limit of 1.6 is set from the area draw and G. Over 20 samples the largest
share from the area draw alone has a median of 1.25 and a 99th percentile of
1.36 for 8 emitters, and 1.26 and 1.37 for 10 (scratch calculation, 50,000
sets of 20 Gaussian draws). The limit passes that 99th-percentile draw for G
up to 0.38, which covers the loop gain near 0.3 that the review of the
revised direction estimated for Q1 at higher current.

The 20 samples at fast on the repaired point are summarized in the following
table, from ``signoff sim signoff/mssda.toml emitters`` on commit 6a3a936,
which runs them. Both rows are met.

.. list-table::
   :header-rows: 1

   * - Device
     - Simulated share
     - G
     - Share with the loop
     - Worst sample
   * - Q1
     - 1.052 to 1.265
     - 0.142 to 0.153
     - 1.061 to 1.311
     - 2
   * - Q3
     - 1.084 to 1.288
     - 0.065 to 0.070
     - 1.090 to 1.308
     - 4

6.4 Line-node budget
--------------------
Bench ``line_nodes``, a design bench with no row, measures each line pin of
a tier cell on a copy of the cell at code 12 and 10 GHz. Every pin of a copy follows the macro's node
through a VCVS, so the copy sits at the macro's operating point. The pin
under test also follows the node's AC voltage and is read through a 0 V
source, while every other pin is held at its DC value and grounded at
10 GHz. Im(Y)/omega of the pin, less the named wire and MIM capacitors of the
cell, was the device's share in the tables below. Once the core was drawn,
the named wire capacitors left the cells, so the bench now gives each pin
whole, devices and in-cell wiring, and section 7.2 compares the extraction
with the estimates pin by pin.

The capacitance of each line node of the first cut is given in the following
table, in fF, from ``signoff sim signoff/mssda.toml line_nodes --corner C``
at tt, slow_hot and fast_cold.

.. list-table::
   :header-rows: 1

   * - Node
     - Contribution
     - tt
     - slow_hot
     - fast_cold
   * - IN1
     - Q1, eight emitters
     - 81.8
     - 94.3
     - 70.4
   * -
     - Cpk
     - 9.8
     - 10.7
     - 8.8
   * -
     - Wire in the input tier
     - 3.0
     - 3.0
     - 3.0
   * -
     - Wire in the top level
     - 8.0
     - 8.0
     - 8.0
   * -
     - Total
     - 102.6
     - 116.0
     - 90.2
   * - OUT1
     - Q2 collector
     - 5.4
     - 6.1
     - 4.8
   * -
     - Q3 through Cc, with RB2 and its wire
     - 79.3
     - 90.9
     - 67.9
   * -
     - Cc bottom plate
     - 8.3
     - 8.3
     - 8.3
   * -
     - Wire in the input tier
     - 2.0
     - 2.0
     - 2.0
   * -
     - Wire in the top level
     - 8.0
     - 8.0
     - 8.0
   * -
     - Total
     - 102.9
     - 115.3
     - 90.9
   * - OUT2
     - Q4 collector
     - 2.8
     - 3.2
     - 2.5
   * -
     - Wire in the output tier
     - 2.0
     - 2.0
     - 2.0
   * -
     - Wire in the top level
     - 8.0
     - 8.0
     - 8.0
   * -
     - Total
     - 12.8
     - 13.2
     - 12.5

The same budget for the repaired point of 1.13, where the tier-1 collector
OUT1C sits behind Lcc and the intermediate line node OUT1 carries tier 2
alone, is given in the following table, in fF, from the same command on
commit 6a3a936.

.. list-table::
   :header-rows: 1

   * - Node
     - Contribution
     - tt
     - slow_hot
     - fast_cold
   * - IN1
     - Q1, nine emitters
     - 84.5
     - 95.9
     - 74.6
   * -
     - Cpk
     - 2.4
     - 2.6
     - 2.1
   * -
     - Wire in the input tier
     - 3.0
     - 3.0
     - 3.0
   * -
     - Wire in the top level
     - 8.0
     - 8.0
     - 8.0
   * -
     - Total
     - 97.8
     - 109.5
     - 87.7
   * - OUT1C
     - Q2 collector, Nx=10
     - 22.8
     - 25.6
     - 20.5
   * -
     - Wire in the input tier
     - 2.0
     - 2.0
     - 2.0
   * -
     - Wire in the top level
     - 4.0
     - 4.0
     - 4.0
   * -
     - Total
     - 28.8
     - 31.6
     - 26.5
   * - OUT1
     - Q3 through Cc, with RB2 and its wire
     - 71.1
     - 81.1
     - 61.2
   * -
     - Cc bottom plate
     - 3.9
     - 3.9
     - 3.9
   * -
     - Wire in the top level
     - 8.0
     - 8.0
     - 8.0
   * -
     - Total
     - 83.0
     - 93.0
     - 73.1
   * - OUT2
     - Q4 collector
     - 2.8
     - 3.2
     - 2.5
   * -
     - Wire in the output tier
     - 2.0
     - 2.0
     - 2.0
   * -
     - Wire in the top level
     - 8.0
     - 8.0
     - 8.0
   * -
     - Total
     - 12.8
     - 13.2
     - 12.5

The tier benches at tt give 91.0 fF at the input of the input tier, 25.5 fF
at its output and 75.0 fF at the input of the output tier, against 89.8,
24.8 and 75.0 fF from the pins here less the top-level wire.

On the first cut the pin totals agree with the tier benches, which load the cells
differently (``signoff sim signoff/mssda.toml tier_in --corner tt`` and
``tier_out``). The input tier gives 94.6 fF at its input against 94.9 fF and
7.4 fF at its output against 7.5 fF, and the output tier 87.6 fF at its input
against 87.6 fF and 4.8 fF at its output against 4.6 fF. Once the core is
drawn, its wire estimates leave the cells and the extracted capacitance joins
the pin totals, so the extraction is compared pin by pin.

The bench ``vce`` read the references by instance, and ``emitters`` read
every emitter of Q1 and Q3 by instance. An extraction renames parallel
instances (X0, X1 and so on), so both now find the units by their nets
(section 7.5).

6.5 Bench failures
------------------
The first ``line_nodes`` followed the AC voltage on every pin of a copy, and
Q2 read -51 fF at OUT1 (scratch run at slow_hot and 2.625 V). The output
current of the input tier carries the signal current of Q1, which the node
capacitance must leave out. Every pin but the one under test is now fed
through 1 H with 1 F to ground.

A one-point ``ac`` analysis leaves scalar vectors in ngspice 45, which cannot
be indexed, so the bench reads them whole.

Device vectors named by ``save`` ahead of the case loop of ``vce`` were
missing from the transient plots after ``reset``. The bench reads each
instance's value once the transient has ended, which is that of its last
point. In a scratch run these readings agreed with the branch currents to
1e-7.

7. Drawn core
=============

7.1 Partition and drawing
-------------------------
Each mirror's reference now sits in its tier cell, so that its units can
stand in the RF row. Qr1 with its 225 ohm base resistor moved into the input
tier and Qr2 with its 5 kohm base resistor into the output tier, each cell
gaining a port VB. The bias cell keeps the PMOS mirror, the VGP filter, the
I2 feed resistor and the bypasses of VB1, VB2 and VGP. In the top level the
input tier's VB joins VB1R, beside the bypass, since the 0.1 nH route
estimate lies between the core and Rtin at the end of the input line. The
output tier's VB joins VB2. The figures of the tier, DAC, power and ``vce``
benches were unchanged at tt by the move, and the emitter-sharing
rows moved only because the mismatch draw follows the instance order
(1.296 and 1.325 at fast against 1.311 and 1.308, schematic).

``make layout`` runs layout/draw.py in KLayout, which draws each cell from
the kit's PCells through one module a cell (tier_in.py, tier_out.py,
bias.py) on the primitives of kit.py. Every count and size is read from the
cell's SPICE file. The drawn cells are given in the following table (run
``signoff run signoff/core.toml``, commit bf707d2).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Arrangement
   * - mssda_tier_in
     - 99.41 x 28.04
     - 2,787
     - Two rows in mirror image about the IN bus, Q R Q Q Q R Q over
       Q R Q Q R Q, offset by half a pitch so that Q1 and Qr1 share one
       centroid, a dummy at each row end, rings shared at a 5.8 um pitch.
       Q2 (Nx=10) turned across both MID buses at the east end.
   * - mssda_tier_out
     - 119.17 x 21.20
     - 2,526
     - Two rows of ten in mirror image about the B3 bus, row B row A
       reversed, so that Q3 and Qr2 share one centre both ways, a dummy
       at each row end. Cc at the west edge, its Metal5 plate the IN port.
   * - mssda_bias
     - 141.20 x 124.40
     - 17,565
     - The 29 PMOS in one NWell, seven rows of four with the two diode
       devices at the centroid and an ng=1 dummy at each row end, under
       the five MIM capacitors.

The three cells add up to 22,878 um2 against the plan's 150 x 150 um
(22,500 um2) for the core. They are not yet placed in one cell, and about
4,300 um2 of the bias cell holds no MIM.

7.2 Extracted capacitance against the estimates
-----------------------------------------------
The capacitance of each line net of the tier cells, the sum of its
capacitance to ground and to every other net, is given in the following
table in fF. The first cuts are the extractions of commits 5eaa700 and
3f37481, the final ones those of ``signoff run signoff/core.toml`` on
commit bf707d2, all capacitance only.

.. list-table::
   :header-rows: 1

   * - Cell
     - Net
     - Schematic estimate
     - First cut
     - Final
   * - mssda_tier_in
     - IN
     - 3
     - 11.5
     - 8.62
   * -
     - MID
     - 3
     - 23.0
     - 21.07
   * -
     - OUT
     - 2
     - 6.4
     - 6.54
   * - mssda_tier_out
     - IN (Cc bottom plate)
     - 3.9
     - 5.8
     - 5.79
   * -
     - B3
     - 3
     - 20.6
     - 13.02
   * -
     - MID
     - 3
     - 20.1
     - 14.77
   * -
     - OUT
     - 2
     - 1.3
     - 1.25

Every estimate was low. One npn13G2 base or collector pad extracts at about
0.28 fF before any wire, a via stack to Metal5 adds about 0.3 fF, Q2's
emitter alone is 4.8 fF, and the kit's extraction gives 60 to 80 aF per um
of any thin line, mostly fringe, whatever its layer. A 45 um bus along a row
of units therefore costs about 3 fF, and nine or ten pads about 2.5 fF more.
Cc's own top plate counts 3.85 fF of edge field as wiring.

Each line pin of the tiers, devices and in-cell wiring, is given in the
following table in fF at code 12 and 10 GHz, from ``signoff sim
signoff/mssda.toml line_nodes`` on the extraction and with ``--schematic``,
whose cells now hold no wire estimate, so that the difference is the drawn
wiring as the line sees it.

.. list-table::
   :header-rows: 1

   * - Node
     - Corner
     - Schematic, devices
     - Extracted
     - Drawn wiring
     - Old estimate
   * - IN1 (input tier)
     - tt
     - 86.82
     - 95.70
     - 8.88
     - 3
   * -
     - slow_hot
     - 98.51
     - 107.38
     - 8.87
     -
   * -
     - fast_cold
     - 76.71
     - 85.60
     - 8.88
     -
   * - OUT1C (input tier)
     - tt
     - 22.83
     - 27.17
     - 4.33
     - 2
   * -
     - slow_hot
     - 25.53
     - 29.87
     - 4.35
     -
   * -
     - fast_cold
     - 20.49
     - 24.81
     - 4.33
     -
   * - OUT1 (output tier, through Cc)
     - tt
     - 69.10
     - 82.50
     - 13.39
     - 3.9, and 3 at B3
   * -
     - slow_hot
     - 79.16
     - 92.27
     - 13.11
     -
   * -
     - fast_cold
     - 59.17
     - 72.75
     - 13.58
     -
   * - OUT2 (output tier)
     - tt
     - 2.84
     - 3.80
     - 0.96
     - 2
   * -
     - slow_hot
     - 3.19
     - 4.17
     - 0.98
     -
   * -
     - fast_cold
     - 2.52
     - 3.46
     - 0.95
     -

The top level adds its own estimates on each node (8 fF on IN1, OUT1 and
OUT2, 4 fF on OUT1C), which stay until the macro itself is drawn. The
intermediate line carries the most: 13 fF more than the schematic through
Cc, where 6 fF had been allowed.

7.3 S11 at 32 GHz on the extracted input tier
---------------------------------------------
With the first drawn input tier S11 at 32 GHz at slow_hot went from -8.75 dB
on the schematic to -6.75 dB, against the row's -7 dB (``signoff sim
signoff/mssda.toml amp --corner slow_hot``, all three cells extracted, first
cuts). The IN bus ran on Metal3 under the VSS straps of the emitters on
Metal4 and Metal5, so 10.1 fF of IN's 11.5 fF went to VSS. The input tier
was redrawn in two mirrored rows about one IN bus on Metal2, with the
emitters and VSS taken out on the far side of each row and every DC link at
the east end. IN fell to 8.62 fF and S11 at slow_hot to -7.19 dB, a margin
of 0.19 dB (same bench, final cells).

The input line was retuned on the final cells in scratch copies of the
netlist (``signoff sim`` of each copy, amp at tt, slow_hot and fast_cold).
S11 at 32 GHz is given in the following table in dB.

.. list-table::
   :header-rows: 1

   * - Lin1, Lin2 (nH)
     - tt
     - slow_hot
     - fast_cold
   * - 0.209, 0.179 (committed)
     - -8.50
     - -7.19
     - -9.50
   * - 0.19, 0.179
     - -7.95
     - -6.92
     - -9.00
   * - 0.209, 0.16
     - -8.67
     - -7.26
     - -9.51
   * - 0.19, 0.16
     - -8.13
     - -7.00
     - -9.35

No retune bought more than 0.07 dB, as on the schematic (section 1.19),
since S11 at the band edge follows the capacitance of the input node. The
committed values stay. The core row tier_in_input_c, at most 106 fF so that
S11 keeps its margin (design review K1 and K7), reads 108.8 fF at slow_hot
and is open in signoff/pending. Of the 8.6 fF of wiring on IN, the nine
bases alone extract at about 2.5 fF and a bus along them at about 3 fF
(scratch extractions of probe cells), in any arrangement of nine separate
units. Taking out Cpk would remove about 2.2 fF of MIM, not enough alone to
close the row, and would be a change of the plan.

7.4 Output tier at the band edge
--------------------------------
B3 loads the intermediate line through Cc, and MID sits under Q4's emitter.
The first cut had both buses along two rows of ten, 20.6 and 20.1 fF, and
the output tier's transfer at 32 GHz fell by 1.28 dB from its 10 GHz value
at slow_hot against 0.54 dB on the schematic (``signoff sim
signoff/core.toml tier_out``). The redraw mirrors row B about one B3 bus
and puts MID on the outer side of each row, which gives 13.0 and 14.8 fF and
a fall of 1.09 dB. The mean S21 at slow_hot with the first cut of tier 2
alone extracted was 12.07 dB, and 12.44 dB with the redraw (scratch runs of
the helper configuration that extracts one cell).

The extracted output tier shows a small negative output conductance at
10 GHz (-5.8 uS at tt, -11.4 uS at slow_hot, first cut), where the schematic
gives +5 uS. It is 0.05 % of the 20 mS of the output node's load, and S22
and the Rollett factor hold their rows on the extraction (worst -8.06 dB and
40.9, ``signoff run signoff/mssda.toml`` on commit bf707d2).

7.5 Benches on the extraction
-----------------------------
The extraction renames parallel units X0, X1 and so on, keeps the names of
devices drawn once (XQ2, XQ4) but not of the resistors, and drops the
cells' nodesets. Three failures followed, each fixed as given.

1. ``vce`` and ``power`` read the tier-1 bleed by its name and stopped on
   ``no such device n.xdut.xtier1.xrbl.nr1``. Both now sum or scan the Q1
   units, which the deck command finds by their nets ({units CELL C B E}
   in the deck), and ``emitters`` reads its units the same way.
2. With the thermal nodesets gone, the amp bench stopped at slow and
   slow_hot on a singular matrix at a row-end dummy, and every operating
   point went through gmin stepping. An npn13G2 at zero current has no
   operating point without gmin stepping whatever its connection, which a
   scratch deck with one dummy on VSS and one with its collector on VB
   both showed. The deck command now starts the thermal node of every
   npn13G2 that it finds under the top level and leaves out instances
   whose pins are all on one net (the dummies, which carry no current or
   signal). The amp bench at slow_hot then needed no gmin stepping and
   gave the same figures.
3. The floating nets that the extraction leaves beside resistor bodies
   carry only capacitance and did not disturb the operating point once the
   dummies were left out.

So every bench that holds a drawn cell runs through ``python3 -m
mssda.bench deck``, which also notes in its output which cells were
extracted. The bias and DAC benches load the bias cell with both tier cells,
because the references that sink I1 and I2 are in them.

7.6 Layout failures
-------------------
1. Every layer was flagged off the 5 nm grid, because positions taken from
   PCell shapes fell between grid points (the Q1 emitter centre sits at
   -7.5 nm) and XRBR's 1.466 um length is off the grid. kit.py now snaps
   every coordinate, and XRBR is 1.465 um long (0.07 %).
2. One-via and one-row via stacks leave Metal2 and Metal3 pads under the
   0.144 um2 least area (M2.d, M3.d). The modules grow the inner pads.
3. In the bias array an ng=1 dummy's gate bar lay between its source and
   drain strips, so the strip extensions missed it and LVS saw 16 PMOS
   against 2 with floating gates. The gate bar now runs across the strips.
4. The ptap pSD stood 0.30 um from the npn ring's pSD (pSD.b, 0.31 um).
5. A Metal4 link of VB touched a Q3 column's via pad and LVS shorted VB to
   B3 and MID; widening a rail of the input tier shorted BYP to VSS through
   XRBY's stacks. Both were moved clear.
6. The extraction splits each PMOS of the bias into one device a finger
   (357 in all), so its mismatch is drawn finger by finger, finer than the
   schematic's one draw a device.

7.7 Left open
-------------
Antenna and density rules were not run, and wire widths follow 1 um per mA
because the kit's current-density tables were not readable here. The
extraction is capacitance only, so the IN bus's 13 ohm and any common
emitter return are not simulated; the review found that 20 pH of common
return on tier 1 takes the flatness at slow_hot to 3.26 dB (design review
K8), so the macro's VSS must be a mesh under both tiers. The input tier's
two VSS rails are joined inside by 1.2 um only and must both be fed. Section 8 replaces
these items: the widths follow the kit's limits (8.2), the rails are joined
and the returns estimated (8.3), and a resistance run is recorded (8.6).

8. Repairs before release
=========================

The pre-release review of the drawn core (design review section 7, with the
review of its repair plan in section 8) found faults that DRC, LVS and the
rows cannot see. This section records the repairs. Every figure comes from
the capacitance-only extraction of the redrawn cells unless it says
otherwise.

8.1 Operating-point fallback
----------------------------
ngspice 45 falls back to a transient operating point when gmin and source
stepping fail, and a figure read after it comes from a pseudo-transient end
state. The log scan of ``mssda/simulate.py`` now stops on every failed
stepping ("Dynamic gmin stepping failed", "True gmin stepping failed",
"spice3 gmin stepping failed", "gmin step failed", "source stepping
failed"), on the fallback ("Transient op started", "Transient op finished
successfully", "Transient op failed") and on "received NaN", with the texts
taken from ngspice's own source (``cktop.c``, ``optran.c``). Every command
bench's ``.spiceinit`` carries ``optran 1 1 1 0 10u 0``, which keeps the
first Newton attempt and both steppings but switches the fallback off, and
the plain decks ``divider`` and ``rppd_noise`` open their control section
with the same line. ngspice prints nothing when it reads the line, so a unit
test runs a deck with a floating node and shows that it stops with "The
operating point could not be simulated successfully" and no transient
operating point. Each bench's note counts the gmin and source steppings of
its runs.

Every bench was run at slow_hot and at slow, with its samples where a row has
them. One run stepped: the VB1 impedance probe of bench ``bias`` went
through two gmin steppings at slow and stopped on "The temperature limiting
function received NaN" at slow_hot. It now starts near its solution, with
the node starts of bench ``dac`` scaled by a parameter that stays at 0
through the unpowered transient, because under ``uic`` ngspice takes a
nodeset as an initial condition. The probe's trim sources had no DC value,
so its operating point stood at code 0 under a title of code 12. They now
hold code 12, with the drains of bits 3 and 2 started high, and the probe
gives 8.06 ohm at slow_hot and 9.04 ohm at fast with no stepping (bench
``bias``). No other run stepped.

8.2 Current density
-------------------
``layout/kit.py`` holds the kit's maximum current densities for 11 years at
105 C (SG13G2 process specification, section 2.15) once, and its functions
``line_width`` and ``cut_count`` size every strap and via group of the three
cells from the current that it carries at 85 C and 2.625 V. A line carries
its density times its width: 1 mA/um on Metal1 (no current below 0.36 um,
which the specification does not rate), 2 mA/um on Metal2 to Metal5, 15 and
16 mA/um on the top metals. A cut of Via1 to Via4 carries 0.4 mA, of TopVia1
1.4 mA and of TopVia2 10 mA. The pin currents at the fast corner and code 31,
where they are largest, are given in the following table.

.. list-table::
   :header-rows: 1

   * - Current
     - mA
     - Run
   * - Tier-1 return (Q1, Qr1, bleed)
     - 11.04
     - Bench ``vce``, fast, 2.625 V, code 31 (note of the VSS pins)
   * - Tier-2 return (Q3, Qr2, Q4, bleed)
     - 3.54
     - Same run
   * - I1 on VB1
     - 3.27
     - Bench ``bias``, fast
   * - Bias supply
     - 3.40
     - Bench ``bias``, fast
   * - Ic2 at code 31
     - 1.74
     - Bench ``tier_out``, fast

A single unit's stack is sized for the row's mean current times 1.31, the
largest emitter share of rows emitter_share_q1 and emitter_share_q3. Each
module records every strap and via group with its net, current and box
(``build/gds/CELL.currents.csv``). ``make density`` runs
``layout/density.py`` in KLayout, which rebuilds the nets of each cell from
its metals, cuts and pin labels, counts the cuts of every recorded group on
the drawing, checks that every recorded strap lies on its net, and fails on
any via group of a recorded net that no record names. Only the eight Via1
cuts that the npn13G2 PCell draws over each emitter (3.2 mA) are left to the
unit currents. The main groups are given in the following table (``make
density``, the three cells of this section, no failure among 554 strap and
cut levels).

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 10 18 10

   * - Cell
     - Group
     - Net
     - mA
     - Drawn
     - Limit mA
   * - tier_in
     - Q1 collector, each of 9 (Metal1, Via1 to Via4)
     - MID
     - 1.12
     - 1.85 um, 4 cuts a level
     - 1.85, 1.60
   * - tier_in
     - MID bus, widest section (Metal5)
     - MID
     - 5.58
     - 2.79 um
     - 5.59
   * - tier_in
     - Q2 MID landing, north and south (Via2 to Via4)
     - MID
     - 5.58, 4.47
     - 15, 12 cuts a level
     - 6.00, 4.80
   * - tier_in
     - Q2 collector stacks, each of 5 (Via1 to Via4, TopVia1)
     - OUT
     - 1.55
     - 4 and 2 cuts
     - 1.60, 2.80
   * - tier_in
     - VB link and buses (Metal1)
     - VB
     - 3.27, 2.14
     - 3.27, 2.15 um
     - 3.27, 2.15
   * - tier_in
     - Emitter straps between units (Metal2)
     - VSS
     - 4.45
     - 2.40 um
     - 4.80
   * - tier_in
     - Rails and east link (Metal2)
     - VSS
     - 7.72
     - 3.865 um
     - 7.73
   * - tier_out
     - Q3 collector, each of 10 (Metal1, Via1 to Via4)
     - MID
     - 0.23
     - 0.70 um, 2 cuts
     - 0.70, 0.80
   * - tier_out
     - End columns, rows A and B (Metal2)
     - VSS
     - 3.54
     - 2.80 um
     - 5.60
   * - tier_out
     - Rails (Metal2)
     - VSS
     - 3.54
     - 1.77 um
     - 3.54
   * - tier_out
     - Q4 emitter (Via2 to Via4), collector (Metal1, Via1 to Via4)
     - MID, OUT
     - 1.88
     - 6 cuts, 1.88 um
     - 2.40, 1.88
   * - tier_out
     - VB drop of each row (Via2)
     - VB
     - 0.83
     - 3 cuts
     - 1.20
   * - bias
     - Supply and VB1 trunks (Metal3), buses (Metal4)
     - VCC, VB1
     - 3.40, 3.27
     - 2.0, 3.0 um
     - 4.0, 6.0
   * - bias
     - VB1 riser (Via4, TopVia1, TopVia2)
     - VB1
     - 3.27
     - 16, 4, 1 cuts
     - 6.4, 5.6, 10
   * - bias
     - I2 and VB2 pads (Metal1, Via1)
     - I2, VB2
     - 1.66
     - 1.96 um, 8 cuts
     - 1.96, 3.2

The rails are sized for the whole return of their cell, so that either pin
alone carries it. Besides the faults of the review (the single-via chain of
the output tier's north rail, the Q2 MID landing, the Q1 collector stacks
and the VB link), the sizing found four more: Q4's emitter via on 4 cuts for
1.88 mA, Q4's collector Metal1 at 1.85 um, each row's VB drop in the output
tier on 2 cuts for 0.83 mA, and the bias cell's top n-tap band, whose via
stacks had no metal path to VCC. A continuous ptap strip under a rail also
forms a second rail in Metal1 that carries 20 to 40 % of the rail's current
through its end ties, so both tiers now tie their rails down through
separate tap pieces of one via each (``kit.tap_row``). The sizing functions
have unit tests with known answers.

8.3 Emitter returns
-------------------
Each tier cell stands on its own. The input tier's rails are joined by the
east link, widened to 3.865 um, and each rail is a VSS pin over its length.
The output tier's rails are joined by Metal2 columns over the dummies at
both row ends, and each rail is a VSS pin over its length. The common return
of each tier along its drawn path, from the emitters to the pins, is
estimated from the drawing with the partial inductance of each Metal2 strap
(Rosa's formula for a bar, 0.49 um thick, Grover's for the mutual
inductance of parallel and collinear pieces), the network of pieces carrying
the emitter currents as they enter it. The estimates are given in the
following table in pH.

.. list-table::
   :header-rows: 1

   * - VSS mesh landing
     - Tier 1
     - Tier 2
   * - Along both pins
     - 0.45
     - 3.73
   * - At the middle of each pin
     - 1.08
     - 6.05
   * - One pin alone
     - 7.89
     - 6.67

In the input tier each Q1 emitter sits between two 2.4 um straps 5.8 um
apart, each 9.39 um long to its rail (4.58 pH). Eight straps in parallel in
the north row give 1.17 pH and seven in the south 1.29 pH with their mutual
coupling, the rows carry 5/9 and 4/9 of the current, and the opposite
currents of the two rows take off 0.22 pH, so the straps give 0.39 pH and the
emitter band 0.03 pH. A rail adds 14.9 pH over half its length and the east
link 14.5 pH, which count only where the mesh does not land along the pins.
In the output tier the emitter bands (1.555 um, 62.8 um between the end
columns) carry each Q3 current to both ends in inverse proportion to the
distance, at most a quarter of the tier's current, and the rails are fed at
both ends and drained along their length. ``python3 layout/returns.py
build/gds/mssda_tier_out.currents.csv`` cuts every strap into 0.1 um
filaments and sums their partial self and mutual inductances: the parts
alone add to 4.82 pH, and the band and rail loops, which carry opposite
currents, take off 1.09 pH.

The top netlist carries the values for a mesh that lands along both pins,
0.45 pH for tier 1 and 3.7 pH for tier 2 (LRET1 and LRET2), because both
cells bring out their rails as pins for it. The path through the macro's
VSS mesh is left out until the mesh is drawn, since a return inductance adds
real part to Q1's input, which helps S11 while it costs flatness. S11, mean
S21 and flatness against the tier-1 return are given in the following table,
from bench ``return_sweep`` at slow_hot and code 14 (the code that the
production trim chooses there).

.. list-table::
   :header-rows: 1

   * - Tier-1 return (pH)
     - S11 (dB)
     - Mean S21 (dB)
     - Flatness (dB)
   * - 0
     - -8.43
     - 12.54
     - 1.09
   * - 5
     - -8.47
     - 12.20
     - 2.22
   * - 10
     - -8.47
     - 11.85
     - 3.16
   * - 15
     - -8.46
     - 11.51
     - 3.94
   * - 20
     - -8.45
     - 11.18
     - 4.56

With the half-pi input line S11 no longer leans on the return, while mean
S21 falls 0.07 dB and flatness rises 0.22 dB for every pH. The worst of the
20 samples at slow_hot lies 0.29 dB under the nominal mean S21 (bench
``small``), so the 5 pH that design review K8 allowed the macro's mesh, which
takes the nominal to 12.20 dB, would leave the sample row no margin. The
mesh under tier 1 must keep the common return that it adds under about
1.5 pH.

8.4 Input match on mismatch samples
-----------------------------------
Before the repair, S11 at slow_hot peaked at 32 GHz, where the input node
nears the cutoff of its T section and Zin had fallen to 19.7 - j3.7 ohm. On
20 samples at slow_hot bench ``small`` gave S11 from -8.12 to -6.44 dB
(sigma 0.48 dB), so 8 samples missed the -7 dB row, and mean S21 from 12.09
to 12.49 dB (circuit of commit 09b40cd). The design targets were about
-8.35 dB of nominal S11 and 12.56 dB of nominal mean S21 at slow_hot (design
review W4). Three attempts were made.

1. The single T section retuned. Scaling Lin1 and Lin2 bought at most
   0.07 dB (7.3), and the review of the input line found -7.43 dB at best
   over 12 pairs, too little for a spread of 0.48 dB.
2. A shaped termination. A capacitor of 20 or 40 fF across Rtin gave S11
   of -7.95 or -8.31 dB, but mean S21 fell to 11.97 or 11.36 dB, flatness
   rose to 2.89 or 4.37 dB and the noise figure to 5.49 or 5.91 dB at
   slow_hot (review scratch runs, design review section 9).
3. A half-pi port end, adopted. A cap_cmim Cin from RFIN to VSS makes the
   port end of the section mid-shunt, and both inductors grow. The series
   m-derived form, with 0.1 nH in series with Cin, bought margin only at
   32 GHz, where it is not needed, for one more inductor.

The half-pi end was tuned in scratch copies of the top netlist on the
redrawn tiers with their returns (code 14 at slow_hot and 12 at fast_cold,
45 variants). Larger Lin2 raises the node at the band edge, which lifts mean
S21 and lowers the noise figure at slow_hot, because the termination's noise
is kept off the node there, but it peaks fast_cold. Some of the points are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Cin (fF), Lin1, Lin2 (nH)
     - S11 at 1 GHz, slow_hot (dB)
     - S11 above 15 GHz, slow_hot (dB)
     - Mean S21, slow_hot (dB)
     - Noise figure, slow_hot (dB)
     - Flatness, fast_cold (dB)
   * - 0, 0.209, 0.179 (before)
     - -8.58
     - -7.47
     - 12.46
     - 5.19
     - 1.78
   * - 30, 0.28, 0.22
     - -8.50
     - -8.72
     - 12.50
     - 5.20
     - 2.12
   * - 35, 0.28, 0.24 (adopted)
     - -8.48
     - -8.72
     - 12.51
     - 5.17
     - 2.20
   * - 40, 0.30, 0.24
     - -8.47
     - -9.55
     - 12.53
     - 5.20
     - 2.29
   * - 35, 0.26, 0.24
     - -8.49
     - -8.06
     - 12.47
     - 5.13
     - 2.08

The adopted point keeps S11 at 32 GHz about 1 dB under its 1 GHz value,
which Rtin sets and which varies little between samples. The figures of the
macro at the trimmed code are given in the following table (bench ``amp``,
``signoff run signoff/mssda.toml`` on commit f4efc3b).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Tone (dB)
     - Mean S21 (dB)
     - Flatness (dB)
     - NF (dB)
     - S11 (dB)
     - S22 (dB)
     - Group delay (ps)
   * - tt
     - 13
     - 13.14
     - 13.18
     - 0.56
     - 4.36
     - -8.81
     - -8.28
     - 9.62
   * - slow
     - 14
     - 12.89
     - 12.58
     - 0.80
     - 4.19
     - -8.16
     - -8.06
     - 9.55
   * - slow_hot
     - 14
     - 12.98
     - 12.51
     - 1.19
     - 5.17
     - -8.48
     - -8.06
     - 10.12
   * - fast
     - 12
     - 13.19
     - 13.60
     - 1.66
     - 4.64
     - -9.54
     - -8.45
     - 10.44
   * - fast_cold
     - 12
     - 13.07
     - 13.58
     - 2.20
     - 3.69
     - -9.37
     - -8.43
     - 10.52

On the 20 samples at slow_hot S11 lies from -8.54 to -7.89 dB (sigma
0.22 dB, 3-sigma figure -7.64 dB) and mean S21 from 12.22 to 12.56 dB
(same run), so both sample rows hold. At 32 GHz Zin is not near 50 ohm (the
review found 25.5 + j8.6 ohm with Cin 45 fF), and the spread of S11 there is
unchanged at about 0.5 dB sigma. The gain is a tilt of the input reactance
that moves the band-edge value about 1 dB under the 1 GHz value, not a
flatter image impedance. The same tilt makes the match more sensitive to
series inductance at RFIN (8.7).

Flatness at fast_cold rose from 1.78 to 2.20 dB. It follows the lumped
inductors, as given in the following table (scratch copies of the adopted
netlist, code 14 at slow_hot and 12 at fast_cold).

.. list-table::
   :header-rows: 1

   * - Inductors
     - Flatness, fast_cold (dB)
     - Mean S21, slow_hot (dB)
     - S11, slow_hot (dB)
   * - All at -5 %
     - 1.90
     - 12.39
     - -8.50
   * - As drawn
     - 2.20
     - 12.51
     - -8.48
   * - All at +5 %
     - 2.50
     - 12.63
     - -8.47
   * - All at +10 %
     - 2.78
     - 12.75
     - -8.45
   * - Lin1 and Lin2 at +10 %
     - 2.50
     - 12.61
     - -8.45

The review found 3 of 20 samples over 3 dB at fast_cold with the line
inductors at +10 % on its first point, so the lumped inductors must be held
within 5 % of their values, which keeps the nominal at 2.5 dB with the
sample spread (about 0.36 dB) inside the row.

8.5 Smaller layout repairs
--------------------------
The redrawn cells are given in the following table (``make layout`` and
``signoff run signoff/core.toml``, which passes DRC and LVS on all three).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Changes
   * - mssda_tier_in
     - 99.87 x 30.22
     - 3,018
     - Sizing of 8.2, a 2.4 um VSS strap between every pair of units, the
       rails joined at the east, Cpk and the step to TopMetal1 moved over
       the west dummies, which cuts the IN bus from 45.6 to 35.9 um
   * - mssda_tier_out
     - 119.17 x 21.36
     - 2,545
     - Sizing of 8.2, the rails joined at both ends, B3 moved 0.75 um north
       off BR2
   * - mssda_bias
     - 141.20 x 124.40
     - 17,565
     - Every group recorded, the supply trunks run up to the top n-tap band

The three cells add up to 23,128 um2, about 3 % over the 150 x 150 um
budgeted for the core. The extracted wiring of the line nets is given in
the following table in fF (``signoff run signoff/core.toml``, before on
commit 09b40cd, after on the redrawn cells).

.. list-table::
   :header-rows: 1

   * - Cell
     - Net
     - Before
     - After
   * - mssda_tier_in
     - IN
     - 8.62
     - 7.83
   * -
     - MID
     - 21.08
     - 23.60
   * -
     - OUT
     - 6.54
     - 7.05
   * - mssda_tier_out
     - IN
     - 5.79
     - 5.79
   * -
     - B3
     - 13.02
     - 12.98
   * -
     - MID
     - 14.77
     - 14.75
   * -
     - OUT
     - 1.25
     - 1.21

MID of the input tier grew with the larger collector stacks and the 15
straps, and OUT with the taller bars and the second TopVia1 cut. IN splits
into 1.07 fF for Cpk and its step, 2.81 fF for the bus (79 aF/um) and
3.95 fF for the nine bases with their stubs (probe extractions), so the
core row tier_in_input_c still reads 108.07 fF at slow_hot against 106 fF.
Grouping the Qr1 units at the row ends would shorten the bus further but
moves them off Q1's thermal centroid, and Cpk's plates cannot be swapped,
because netgen does not permute the pins of cap_cmim. The row stays open
after three drawings (112.3, 108.8 and 108.07 fF). With the half-pi input
line S11 holds its rows on every sample, so the row is a margin gate that
the design no longer depends on.

B3 ran over BR2 for 46.7 um, but the coupling was 0.88 fF with the overlap
and 0.85 fF without it, and BR2 beside the Q3 base stacks raised it to
1.25 fF, so B3 moved off BR2 and BR2 stays on the gap line.

Cc's bottom plate faces IN, the intermediate line's node. The two
orientations were compared on the output tier of commit 077172c, with the
figures given in the following table (benches ``tier_out`` and ``amp``,
extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - Bottom plate on IN (kept)
     - Bottom plate on B3
   * - Extracted IN and B3 (fF)
     - 5.79 and 12.98
     - 3.61 and 14.59
   * - cin_ff, tt and slow_hot (fF)
     - 82.54 and 92.34
     - 81.78 and 91.56
   * - Mean S21 at slow_hot (dB)
     - 12.474
     - 12.461
   * - Flatness at slow_hot (dB)
     - 1.677
     - 1.655
   * - S11 at slow_hot (dB)
     - -7.195
     - -7.186

The bottom plate on IN is better by about 0.01 dB in S11 and mean S21, the
two rows with the least margin, and stays. No run here models substrate
resistance, which is what the plate's orientation would mainly move.

Chip fill is kept off both tier cells by NoMetFiller (160/0) over each cell,
which the kit's metal filler honours on every metal. The per-metal nofill
datatypes (Metal1.nofill and so on) were drawn first, but Magic reads them
as obstructions and drops the capacitance of the wiring under them: the IN
wiring of the input tier extracted at 0.40 fF instead of 8.62 fF, and B3 of
the output tier at 0.16 fF instead of 13.4 fF, while DRC and LVS passed.
The extraction with NoMetFiller equals the one without it.

8.6 Resistance record
---------------------
``make resistance`` runs bench ``amp`` on the nominal part and bench
``small`` on 20 mismatch samples at slow_hot, with the wire resistance of
the three drawn cells extracted (``benches/resistance.toml``, kept out of
``signoff/``). Sign-off stays on the capacitance-only extraction. The
record on commit bd82824 (about 2,470 wire resistors) is given in the
following table against the capacitance-only figures of commit f4efc3b, whose circuit is the
same.

.. list-table::
   :header-rows: 1

   * - Figure at slow_hot
     - Capacitance only
     - Resistance and capacitance
   * - Code
     - 14
     - 13
   * - Mean S21 (dB)
     - 12.51
     - 12.157
   * - Flatness (dB)
     - 1.19
     - 1.586
   * - S11 (dB)
     - -8.48
     - -8.48
   * - Noise figure (dB)
     - 5.17
     - 5.20
   * - Mean S21 on 20 samples, worst (dB)
     - 12.22
     - 12.035
   * - S11 on 20 samples, worst (dB)
     - -7.89
     - -8.30

Mean S21 holds 12 dB in the record too, on every sample, with 0.035 dB to
spare. The gap to the
capacitance-only figures is 0.36 dB of mean S21. On the drawing before
this section the review's nominal run gave 12.12 against 12.47 dB.

8.7 Pin parasitics
------------------
The match rows hold at the macro's pins. ``python3 -m mssda.pins`` takes the
amplifier bench's S-parameters and chains a series inductance at each port,
and a shunt capacitance at RFOUT inside the output's series inductance. The
worst S11 and S22 from 1 to 32 GHz are given in the following table in dB
(bench ``amp`` of commit f4efc3b, slow_hot, tt and fast_cold).

.. list-table::
   :header-rows: 1

   * - Case
     - S11 slow_hot
     - S22 slow_hot
     - S11 tt
     - S22 tt
     - S11 fast_cold
     - S22 fast_cold
   * - At the pins
     - -8.48
     - -8.06
     - -8.81
     - -8.28
     - -9.37
     - -8.43
   * - 0.05 nH at each port
     - -7.79
     - -7.83
     - -8.82
     - -7.86
     - -9.39
     - -7.80
   * - 0.1 nH at each port
     - -6.52
     - -7.46
     - -8.10
     - -7.33
     - -9.40
     - -7.13
   * - 0.2 nH at each port
     - -4.30
     - -6.50
     - -5.48
     - -6.19
     - -7.57
     - -5.83
   * - 35 fF at RFOUT
     - -8.48
     - -7.10
     - -8.81
     - -7.54
     - -9.37
     - -7.99
   * - 0.1 nH at each port and 35 fF at RFOUT
     - -6.52
     - -8.67
     - -8.11
     - -9.43
     - -9.40
     - -9.96

A route of 0.05 nH at each pin keeps both rows, and 0.1 nH at RFIN fails
S11 at slow_hot, as it did with the T section (-6.36 dB on the circuit of
commit 09b40cd). A longer route must be absorbed into Lin1 and Lo2, and a
pad's capacitance at RFIN counts against Cin (the review found that Cin of
15 fF with a 30 fF pad keeps -8.46 dB). The 35 fF at RFOUT alone costs
1 dB of S22 but is matched by 0.1 nH of series route.

8.8 Bench time
--------------
The sample rows run on bench ``small``, the trim and the S-parameter sweep
alone: 15.4 s a sample at slow_hot against 100.8 s for bench ``amp``, of
which 89.5 s is the deck with the noise run and the tone (bench runs on the
circuit of commit 09b40cd). The 20 samples at slow_hot take 163 s on 2
cores. ``make test`` took 12 min 17 s on 8 cores on commit f4efc3b, of
which 589 s went to the rows of ``signoff/mssda.toml``, against 11 min 41 s
for the whole of ``.ci/run`` on commit 7a8fdc9.
