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
largest \|Delta\| stays at 0.22.
