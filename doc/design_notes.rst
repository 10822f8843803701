.. ============================================================================
.. design_notes.rst    Design failures, their causes and fixes
.. ============================================================================

=====================
M-SSDA design notes
=====================

These notes keep each failure met while the first cut was designed, with its
cause and fix, and the records that the design review asked for. Every figure
comes from a schematic simulation. A figure that names a bench comes from
``signoff sim signoff/mssda.toml`` on that bench. A figure that names none
comes from a scratch ngspice run of the schematic with the kit's corner
libraries, made while the block was designed. Those scratch decks are not
kept.

1. Tiers and lines
==================

1.1 Gain 2.5 dB short on the first cut
--------------------------------------
The first cut gave 10.5 dB at 10 GHz at code 12. The Cc divider cost 1.4 dB
with 0.5 pF, and the line rise at 10 GHz was smaller than budgeted. Rint of
120 ohm with Rout of 50 ohm gives about 11.7 dB, not 13 dB. Cc was raised to
1 pF, Rout to 72 ohm and Lm brought close to Rint²C. Raising Rint instead
widened the flatness spread across corners.

1.2 S22 at 32 GHz
-----------------
S22 reached -8 dB at 32 GHz with 0.15 nH output inductors, because the output
node carries about 20 fF rather than the 140 fF budget. The output inductors
were cut to about 50 pH each.

1.3 S11 at 32 GHz
-----------------
S11 reached -6.5 dB at 32 GHz. Lin1 was cut to 0.165 nH with the larger half
of the line on the termination side, and Cpk kept at 10 fF, well below the
Cpi/2 (27 fF) of the paper's SSDA (SSDA and matrix SSDA in InP DHBT, section
III.A). With 27 fF, S11 at 32 GHz is -6.6 dB at slow_hot.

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
on Q3. A 9.9 kohm rppd bleed from each midpoint to VSS draws about 0.14 mA
through the CB device and holds the midpoint near 1.35 V. Biased, it changes
the noise figure by 0.004 dB and the gain by 0.03 dB. Bench ``vce`` gives
1.345 V at tt and 1.353 V at fast_cold for this case.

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

The row stays open in ``signoff/pending``.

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
of the macro is pessimistic by roughly 0.3 dB. The simulator cannot be
changed here, so the item stands in ``signoff/pending``.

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
largest \|Delta\| stays at 0.22.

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

5.3 Operating point on a mismatch sample (F3)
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

The testbench around the macro now starts the operating point near its
solution (``benches/testbench.spice``). Every npn13G2 thermal node starts at
no rise, and in every deck without a supply ramp the unit drains start at the
level that the code selects (0.87 V for a set bit, 0.02 V for a cleared one)
and VB1 at 0.82 V. The bench commands now also stop on a nodeset that names a
node the netlist no longer has, so that a device renamed by a resize cannot
lose its start silently. The first-attempt results are given in the following
table (scratch runs at codes 0, 4, 12, 20 and 31 for 27 C, and 4, 20 and 31
otherwise, at the five locked corners and the five crossings).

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
   * - Adopted (unit drains, thermal nodes, VB1)
     - 50 of 50
     - 12 of 12
     - 2 of 15

With the unit drains alone, 2 of 60 mismatch operating points at tt (samples
10001 to 10030, codes 4 and 20) still stepped, both on sample 10005. With the
thermal nodes added all 60 converged at the first attempt, and with VB1 added
all 20 cold mismatch operating points did (slow and fast_cold, samples 10001
to 10010). The scan of 300 samples at tt described above, repeated with the
same draw, converged at the first attempt for all 1200 operating points,
samples 10005 and 10088 included. The same scan of 40 samples under the
process of each crossing at 27 C and 2.5 V, where the trim runs, converged
at the first attempt for all 800.

The solution is unchanged within the tolerance of the Newton iteration.
``signoff sim signoff/mssda.toml amp trim vce power stab lines --corner tt
--seed 7`` gives the same codes as before, and every figure agrees within
4e-4 dB and 2e-4 ps (trim_process 0.01731 before and 0.01709 dB after, worst
trim_mismatch 0.10506 and 0.10516 dB, tone gain 13.0006 and 13.0010 dB).

Some operating points still step. At 85 C the iteration stalls with Q1
saturated (its collector at 6 mV) and Q2 carrying nothing with 1.97 V across
its base-emitter terminals (seen with self-heating off), on top of the start
hazard of item 1. Nodesets on the reference, the cascode bases, midpoints and
outputs brought the ten corners to 99 of 100 without mismatch, but at
slow_hot 13 of 15 samples still stepped at code 4, so none was adopted. The
transient benches vce and power take their first point with the supply at
0 V, and that unpowered point steps, also at tt and also with the unit drains
and VB1 started at zero. In each seed run of section 5.4, 20 of about 254
ngspice logs still step. They are every macro deck at 85 C (the amp
measurement at fast and slow_hot, the trim_held decks and stab), the dac
block bench at fast and slow_hot, the unpowered first point of vce and power,
and stab at fast_cold, which runs 32 codes in one deck. No mismatch sample
steps. The block benches with decks of their own (tier_in, tier_out, bias,
dac and divider) did not get the start and still step at the crossings,
where ``make crossings`` after the change reproduced the figures of section
5.2 within 5e-4 dB and 0.005 in Rollett K. The item stays open.

5.4 Trim rows under other draws
-------------------------------
The trim rows were run under three further draws of the mismatch samples,
``signoff run signoff/mssda.toml --seed N -j 2 --out build/cross-seedN`` for
N of 1, 2 and 3, on commit 071f1dc (schematic). Every run ended SIGNOFF OPEN
with only the items already open (s21_mean, s21_flatness and
model_agreement), and no run was lost. The trim rows are given in the
following table. The process rows repeat for every draw, because they carry
no mismatch.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Seed 1
     - Seed 2
     - Seed 3
   * - trim_process, codes at tt, slow and fast
     - printed
     - 12, 13, 12
     - 12, 13, 12
     - 12, 13, 12
   * - trim_process, worst (dB)
     - at most 0.5
     - 0.086 (slow)
     - 0.086 (slow)
     - 0.086 (slow)
   * - trim_mismatch, codes of 20 samples
     - printed
     - 7 to 17
     - 8 to 17
     - 8 to 19
   * - trim_mismatch, worst (dB)
     - at most 0.5
     - 0.125 (sample 10006)
     - 0.114 (sample 20018)
     - 0.107 (sample 30014)
   * - trim_held, worst (dB)
     - at most 0.8
     - 0.369 (slow, 85 C, 2.375 V)
     - 0.369 (slow, 85 C, 2.375 V)
     - 0.369 (slow, 85 C, 2.375 V)
   * - untrimmed_mismatch (dB)
     - printed
     - 11.98 to 14.26
     - 11.93 to 13.91
     - 11.70 to 13.96

The codes chosen for the 20 samples, in sample order, are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Seed
     - Codes
   * - 1
     - 12 10 17 10 8 7 11 13 10 10 12 12 13 12 10 12 16 14 12 14
   * - 2
     - 11 13 16 8 12 8 8 15 17 16 14 14 10 10 12 11 15 9 12 12
   * - 3
     - 9 8 11 14 15 14 13 17 15 11 14 14 16 10 13 14 11 12 19 13
