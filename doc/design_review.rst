.. ============================================================================
.. design_review.rst    Design review findings and their tests
.. ============================================================================

========================
M-SSDA design review
========================

1. Review of the plan
=====================

The plan was reviewed before design work by readers who had only the
specification and the plan. They worked concrete cases by hand from the kit's
model cards, at the worst corner with real loads, and reported only faults that
they could show with a failing case. A second reading of the plan added cases
S1 and S2. Each accepted finding, its fix and the test or run that covers it
are given in the following table. Benches and rows are named as in
``signoff/mssda.toml`` and the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every line was a T section with L = R²C. The intermediate node peaks
       +3.3 dB at ωRC = 1.7, and the input and output nodes add +1.8 and
       +0.9 dB, so S21 at 25 GHz sat 3.5 to 4.5 dB above its 10 GHz value at
       tt and about 7.8 dB above it at fast.
     - Blocks s21_flatness
     - The product of the three line transfers is budgeted. The intermediate
       line keeps L = Rint²C, and the input and output lines are scaled below
       R²C so that their roll-off offsets the peak.
     - Bench ``lines`` at tt, fast_cold and slow_hot; row s21_flatness at every
       corner
   * - R2
     - The input section (100 ohm, 100 fF, 1.0 nH) sits at cut-off at 32 GHz,
       so S11 crosses -7 dB at 30 GHz. S22 reaches -6.8 dB with 165 fF on the
       output node.
     - Blocks s11
     - The input node is held to 85 fF with Cpk and the output node to 140 fF,
       with a short source-side input inductor.
     - Rows s11 and s22 at slow and fast_cold
   * - R3
     - The noise budget left out the two intermediate terminations and used DC
       shares of the input termination, and Gm1 = 50 mS needed about five
       emitters with 25 ohm of rb + re. F came to 5.8 to 6.2 dB at slow_hot.
     - May block noise_figure
     - Q1 has 8 emitters at 3.0 mA, Rint is 120 ohm, tier 1 carries the gain
       and tier 2 runs below unity gain. Noise is budgeted as F(f) from
       .noise.
     - Row noise_figure at slow_hot and fast; contributor listing at 10 GHz in
       the design notes
   * - R4
     - With real gm/(1 + gm re), the line rise at 10 GHz and the Cc divider,
       gain sat 4 dB off the budget and the trim range about code 16 reached
       only -3.0/+1.6 dB.
     - Blocks trim rows
     - Tier 2 takes the gain correction, and 13 dB falls near code 12, the
       logarithmic centre of 24 to 55 units.
     - Bench ``trim``, figures untrimmed_db and code at tt, slow, fast and on
       20 samples
   * - R5
     - One RF and one reference instance per tier vary 14 % in ratio, because
       the kit draws one area deviation per npn13G2 instance, so a seed of 20
       can fall outside the trim reach.
     - Blocks trim_mismatch
     - Every emitter of Q1, Q3, Qr1 and Qr2 and every DAC unit is a separate
       instance.
     - Rows trim_mismatch and untrimmed_mismatch on 20 samples
   * - R6
     - The trim had no defined result at the range ends. A part 2.4 dB low
       predicts code 39, identical files give a slope of zero, and a slope of
       0.02 dB predicts a code near 8e5.
     - A bad part passes
     - The prediction is clamped to 0 to 31 and only neighbours in range are
       measured. A slope at or below zero or below 1 dB per neper is rejected,
       and a best error above 0.5 dB fails the part.
     - ``tests/test_trim.py``
   * - R7
     - 1 uF bench blocks charge over milliseconds, so the supply reading was
       100 mW at 20 us and 11 mW at 1 ms with tier 1 still off.
     - Blocks supply_power as benched
     - 100 pF blocks, and a reading only once the supply current changes by
       less than 0.1 % over 1 us. The bench prints the settling time, Ic1 and
       the peak Vce of the ramp.
     - Bench ``power`` at tt, own row ic1_settled
   * - R8
     - With 0.1 nH of route to a bypass at the divider, the CB emitter
       resistance turns negative from 64 to 76 GHz, so \|S22\| can exceed 1.
       Extraction has no inductance, so an ideal route would pass.
     - Blocks rollett_k at fast_cold
     - A damped cap_cmim bypass at each CB base inside its tier cell, and
       0.1 nH of estimated route inductance on every bias feed of the top
       level.
     - Rows rollett_k and rollett_delta; route sweep 0 to 0.2 nH at fast_cold
       in the design notes
   * - S1
     - Every row is judged on the schematic in a configuration of kind models.
       20 fF more on the intermediate node than budgeted drops the 32 GHz
       response by about 2 dB, which the schematic rows cannot see.
     - Blocks sign-off on the extracted core
     - The drawn core (tier_in, tier_out, bias) is to be simulated extracted
       in the top level, and the amp, trim, stab and vce rows judged on it.
     - Not built yet, listed in ``signoff/pending``
   * - S2
     - At 2.625 V with IREF absent the divider still holds VCAS near 0.8 VCC,
       while Q1 and Q3 are off. The cascode midpoint floats to VCAS minus a
       low-current Vbe, so the CE device sees about 1.6 V.
     - Breaks the 1.5 V Vce rule
     - A bleed rppd from each cascode midpoint to VSS holds every Vce below
       1.5 V with no reference current.
     - Own rows vce_without_reference (bench ``vce``, reference off) and
       vce_power_up (bench ``power``, reference starting after the supply),
       both at 2.625 V at every corner

2. Review of the first cut
==========================

The first cut was run at its five corners, at four crossings of process,
passives, supply and temperature, and on a second draw of the mismatch
samples. The findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At the trimmed code S21 at 32 GHz lay 3.87 dB under its 10 GHz value
       at slow_hot and 2.03 dB over it at fast_cold, and mean S21 at
       slow_hot was 11.68 dB. The intermediate node resonated near 27 GHz.
     - Blocks s21_flatness and s21_mean
     - Both tiers, the lines, the divider and the trim range were resized
       (design notes 1.8 to 1.11) and repaired after their review (1.13 to
       1.18), which puts the input node near 52 GHz and the intermediate
       node near 63 GHz with Q1 still smaller than Q3.
     - Rows s21_flatness and s21_mean at every corner; bench ``amp`` at the
       crossings (``make crossings``)
   * - F2
     - The noise figure was 5.84 dB with slow HBTs, fast passives, 85 C and
       2.375 V, against 6 dB.
     - May block noise_figure
     - Gm1 doubled with the resizing, and the crossing is run with the
       corners.
     - Bench ``amp`` at the crossings (``make crossings``), design notes
       5.3
   * - F3
     - One mismatch sample of another seed stopped its operating point with a
       singular matrix at a VBIC inner base and a NaN in the temperature
       limiting, and the run gave no value.
     - Blocks trim_mismatch under another seed
     - The start of the Newton iteration drove the self-heated VBIC
       temperature to NaN. Every cell now starts its thermal nodes at no
       rise, every biased deck starts near its bias point, and ramp decks
       start unpowered (design notes 5.4).
     - Trim rows on three further seeds, with no log through gmin stepping
       (design notes 5.5); benches ``amp``, ``trim`` and ``power`` at every
       corner in CI
   * - F4
     - The parallel emitters of Q1 and Q3 share one base and one emitter node
       with no ballast, so at higher current density one emitter of a sample
       could take more than its share.
     - May block every row in silicon
     - No ballast is needed. The spread is shown with the thermal loop of a
       fixed thermal resistance applied (design notes 6.3).
     - Own rows emitter_share_q1 and emitter_share_q3, bench ``emitters`` on
       20 samples at fast
   * - F5
     - A 'tool:' row for ngspice's placement of the VBIC RBP noise stood in
       the list of open items, though no row failed because of it.
     - Holds a release for nothing
     - Taken off the list and kept as a caveat of every noise figure.
     - Design notes 4.1

3. Review of the revised direction
==================================

The capacitive-division direction was worked through at the worst corners
with short runs of the input tier on the project's own divider, and a run of
the direction with three repairs found G4 at a crossing. The findings are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - With Ic1 doubled, OUT1 sat at 1.99 V at slow_hot and Q1 kept only
       +4 mV of collector-base voltage (-5 mV at slow). Q2's base current
       pulled the 0.3 mA divider down by 70 mV.
     - Breaks the headroom rule
     - Q2 of 4 emitters and a divider near 0.9 mA with re-split taps.
     - Own row vcb_min (bench ``vce``)
   * - G2
     - Q2 of two emitters at 6.2 to 7.6 mA left its model card (above 3 mA
       an emitter, Vbe near 1 V).
     - Every hot row rests on an extrapolated device
     - Q2 of 4 emitters.
     - Own rows card_ic, card_vbe_max, card_vbe_min and card_vce_min
       (bench ``vce``) at every corner
   * - G3
     - The scratch point chose codes 19 to 24, so with a gain sigma near
       0.74 dB one of 20 samples was likely pinned at code 31.
     - Puts trim_mismatch at risk
     - The trim centres at code 12 at tt through Cc and Rout at fixed
       current, and the reference of Q3 has as many emitters as Q3.
     - Rows trim_process and trim_mismatch with the chosen code printed
   * - G4
     - With the HBTs at wcs and the passives at bcs the trim ran out of code
       at 11.5 dB, because the division Cc/(Cc + Cin3) falls with Cc at bcs
       together with Rint.
     - Blocks trim_process, function and s21_mean there
     - The code range was widened to 10 fixed units of 33.3 uA plus 31
       switched, and the gain sigma before trim cut to about 0.35 dB, so
       13 dB is reachable with more than three sigma to spare at every
       process corner and crossing (design notes 1.11).
     - Benches ``amp`` and ``trim`` at the crossings (``make crossings``),
       trim rows on three further seeds

4. Review of the resizing
=========================

The resized point was reviewed before it was adopted, by a reader who had
only the specification, the changed plan and the candidate netlists and who
ran concrete cases on the schematic with the kit's corner and mismatch
libraries. Each finding, its fix and the test or run that covers it are given
in the following table. The repaired point is design notes 1.13.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - At slow_hot, trimmed at 27 C and 2.5 V, mean S21 was 11.96 to
       11.99 dB on 5 of 20 mismatch samples, 12.26 dB nominal. S21 at
       10 GHz fell 0.24 to 0.31 dB from the trim conditions and the mean
       sat 0.50 to 0.73 dB below it.
     - Blocks s21_mean
     - Rint of rppd and rsil in parallel for +440 ppm/K, Lcc with 120 ohm
       across it in the tier-1 collector, Q2 of 10 emitters, and a retune
       of the lines. The slow_hot mean is 12.65 dB nominal.
     - Row s21_mean at every corner (bench ``amp``), the crossings
       (``make crossings``) and the seed runs of design notes 5.5
   * - H2
     - On the same samples flatness reached 2.76 dB and S11 -7.56 dB,
       against targets of 2.4 and -8 dB.
     - Costs margin
     - The same change. Flatness at slow_hot is 1.24 dB nominal.
     - Rows s21_flatness and s11 at every corner and crossing
   * - H3
     - With HBTs at bcs and passives at wcs at 2.375 V and 85 C, Q2 kept
       0.0935 V of collector-base voltage nominal and 0.046 V with
       mismatch. At slow_hot it fell to 0.069 V with mismatch.
     - Breaks the headroom rule
     - VCAS1 from a 2.24 Vbe multiplier of its own, which falls about
       1.4 mV/K, and Q2 of 10 emitters. The own row now reads every corner
       at 2.375 V.
     - Own row vcb_min (bench ``vce``) at every corner at 2.375 V, and at
       the crossings
   * - H4
     - A supply ramp of 10 ns took Q2 to 1.81 V of Vce and Q4 to 1.70 V
       (3 ns, 2.34 V), through the cascode-base bypasses.
     - Breaks the Vce rule
     - The datasheet states a least VCC rise time of 0.2 us, the ramp of
       bench ``power``. The bypasses stay, because they hold the cascode
       bases at RF.
     - Row vce_power_up (bench ``power``, 0.2 us ramp) at every corner
   * - H5
     - Fast process, sample 2, code 8, 27 C, 2.5 V: the operating point
       failed through gmin and source stepping (1 of 3200 sweep runs).
     - Blocks a row on that sample
     - Every npn13G2 thermal node starts at no rise inside its cell, the
       testbench starts the bias nodes near the solution, and supply-ramp
       decks start unpowered with uic (design notes 5.4).
     - The operating-point scan and the seed runs of design notes 5.4 and
       5.5
   * - H6
     - The largest trim step is 0.915 dB at tt (code 0 to 1), while the
       sizing script printed 0.78 dB.
     - Costs margin
     - The sizing script labels its figure as the gm step alone, and the
       design notes give the simulated step and the code window that the
       trim uses (1.13).
     - Rows trim_process and trim_mismatch (bench ``trim``)

5. Review of the repair
=======================

The repaired point was reviewed in the same way before it was adopted, by a
fresh reader with only the specification, the changed plan and the
netlists. Each finding, its fix and the test or run that covers it are given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - Slow process, -20 C, 2.375 V, 120 mismatch samples: the
       collector-base voltage of Q2 had a mean of 0.147 V and a sigma of
       16.8 mV, so mean less three sigma was 0.096 V, and one sample gave
       0.0985 V. Q1 kept 0.149 V at three sigma there.
     - Breaks the headroom rule
     - 150 ohm (RS) in series with the VCAS1 multiplier flattens VCAS1 to
       about -1.2 mV/K and re-centres it, 25 mV lower at -20 C. On 120
       samples mean less three sigma is now 0.117 V or more for Q1 and Q2
       at -20 and 85 C (design notes 1.18).
     - Own row vcb_min at every corner at 2.375 V (bench ``vce``), and the
       120-sample scratch run of design notes 1.18
   * - J2
     - HBTs at bcs, passives at wcs, 85 C, 2.625 V, code 31, 0.2 us ramp:
       the Vce of Q2 peaked at 1.4865 V nominal and 1.4999 V on one
       sample, because VCAS1 no longer rose with the supply.
     - Breaks the Vce rule
     - RS gives VCAS1 +0.29 V/V of supply. The peak is now 1.453 V nominal
       and 1.475 V at most over 30 samples (design notes 1.18).
     - Row vce_power_up at every corner and crossing (bench ``power``)
   * - J3
     - Slow_hot, production trim, 20 samples: mean S21 12.18 to 12.67 dB,
       below the 12.4 dB target on a strong tier-1 sample trimmed to a low
       code. The row (12 dB) holds.
     - Costs margin
     - Not fixed. A retune of the peaking for the upper band trades
       directly against fast_cold flatness, which has 0.25 dB left to its
       target.
     - Row s21_mean (bench ``amp``) and the seed runs of design notes 5.5
   * - J4
     - Slow_hot, S11 at 32 GHz on mismatch samples: -7.10 to -7.16 dB on
       three of 20 (nominal -8.24 dB). On the committed draw order one of
       40 samples at code 12 reaches -6.06 dB, past the -7 dB row, with a
       mean of -8.14 dB and a sigma of 0.52 dB. The input node's cutoff sits
       near 40 GHz, and a sample with a larger Q1 moves it down.
     - Costs margin (the row is judged on the nominal corners)
     - Not fixed. Lin1 and Lin2 scaled from 0.9 to 1.1 moved that sample
       by under 0.1 dB, and without Lcc it still read -7.29 dB. Splitting
       Q1 over two input-line sections would raise the cutoff and is left
       for a change of plan.
     - 40-sample S11 scan at slow_hot (design notes 1.19)
   * - J5
     - HBTs at wcs, passives at bcs, 85 C, 2.375 V, 20 samples: noise
       figure 5.516 dB mean, 5.633 dB at most (target 5.6 dB). The row
       (6 dB) holds.
     - Costs margin
     - Not fixed. The target is met on the nominal crossing (5.53 dB).
     - Row noise_figure at the crossings (``make crossings``)

6. Review of the drawn-core plan
================================

Before the core was drawn, the references Qr1 and Qr2 moved from the bias
cell into their tier cells, so that each can stand in its RF row. That
change of partition, the floorplan, the bench changes, the core rows and the
planted faults were reviewed by a fresh reader with only the specification
and the changed plan, who worked failing cases in scratch runs of the
schematic and of the first drawn input tier (capacitance-only extraction).
Each finding, its fix and the test or run that covers it are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The first drawn input tier, extracted, gave S11 of -6.62 dB at
       slow_hot (-8.60 dB on the schematic) with 11.5 fF of wiring on IN,
       10.1 fF of it to VSS under the emitter straps. With 5 fF from IN to
       MID on the schematic, S11 at slow_hot fails (-6.99 dB) while the
       input capacitance reads 109.9 fF.
     - Breaks the S11 row
     - The input tier was redrawn as two mirrored rows about one IN bus on
       Metal2, with no VSS metal along it: IN 8.62 fF, IN to MID 0.28 fF,
       S11 -7.19 dB at slow_hot with the whole core extracted. Lin1 and
       Lin2 retuned by up to 10 % gave no more than 0.07 dB (design notes
       7.3). The core row on the input capacitance is set at 106 fF and
       stays open at 108.8 fF.
     - Row s11 on the extraction; core row tier_in_input_c (open)
   * - K2
     - The extracted core stopped at slow and slow_hot with a singular
       matrix at a row-end dummy, the cells' thermal nodesets being lost
       in the extraction, and ``vce`` and ``power`` failed on the bleed
       resistor's schematic name.
     - Stops the sign-off
     - Every bench holding a drawn cell runs through the deck command,
       which starts the thermal node of every npn13G2 it finds, leaves out
       instances with every pin on one net, and finds the units of a
       mirror by their nets. Ic1 is summed over the Q1 units (design notes
       7.5).
     - Every row on the extraction; unit tests of the netlist reader
   * - K3
     - Coupling of the RF nets into the references, 2 to 50 fF in
       scratch runs: IN to BR1 fails S11 between 20 and 50 fF, MID to VB2
       fails flatness at 50 fF. The drawn values are 0.2 to 2.4 fF.
     - Holds
     - None
     - Scratch runs of the review
   * - K4
     - Qr2's collector behind the 0.1 nH route from its bypass: least K
       unchanged to the third digit, a 100 uA kick into VB2 rings at about
       9.5 ps and has decayed to 0.12 mV after 50 ps, route sweep 0 to
       0.2 nH keeps K above 41.
     - Holds
     - None
     - Row rollett_k; ``route_sweep``
   * - K5
     - The reviewer asked for tier 1's VB on the tier side of its route
       too, which costs 0.13 to 0.28 dB of noise figure.
     - Consistency
     - Not adopted. Qr1 and the VB1 bypass are both in the core, while
       Rtin sits at the far end of the input line, so the 0.1 nH route
       estimate lies between VB1R and Rtin, where it is.
     - Row noise_figure
   * - K6
     - Thermal coupling in the interleaved row, estimated from a point
       source on silicon at the drawn pitch: Ic1 moves by -0.03 to -0.37 %
       interleaved, against +0.6 to +1.7 % with a separate reference.
     - Holds
     - None
     - Row ic1_settled
   * - K7
     - The planned core rows missed what matters: the input-capacitance
       limit of 110 fF passed a cell that failed S11, the output tier's row
       was blind to MID (30 fF more left the mean S21 at 12.035 dB), and
       the I1/IREF row could only fail where LVS already does.
     - Weak gate
     - Input capacitance at most 106 fF; the output tier's transfer at
       32 GHz against 10 GHz at least -1.5 dB; the bias row reads VB1's
       impedance at 1 GHz, at most 10 ohm, in place of the mirror ratio.
     - Rows of signoff/core.toml
   * - K8
     - A common emitter return of tier 1 is seen by neither extraction
       mode: 20 pH raised the flatness at slow_hot to 3.26 dB, and 0.3 ohm
       cost 0.27 dB of S21.
     - Risk, not modelled
     - Not fixed. The macro's VSS must be drawn as a mesh under both tiers
       with tier 1's common return under about 5 pH; the input tier brings
       VSS out on both of its rails for it (design notes 7.7).
     - Open item of the macro's own layout
   * - K9
     - The drawn cells lost their estimated wire loads, which LVS refuses
       as ideal elements, so a schematic run of them has no wiring.
     - Record
     - The rows are judged on the extraction; a ``--schematic`` run is a
       design comparison only, and section 7.2 of the design notes gives
       the extracted capacitance against the old estimates.
     - Line-node comparison, design notes 7.2
   * - K10
     - The plan named one circuit fault, and nothing that exercises the
       drawn core.
     - Gap
     - A Qr1 unit left out of the drawn input tier is caught by LVS; bit 3
       of the DAC with four units is caught by dac_monotonic. The fault
       that moves a figure of the model comes with the model.
     - Faults of signoff/core.toml and signoff/mssda.toml

7. Pre-release review of the drawn core
=======================================

The landed project, with every row judged on the capacitance-only extraction
of the drawn core, was read by three reviewers: one on the layout, tracing
the GDS, one on the benches and netlists against the specification, and one
on style. Their runs outside the project added a second mismatch draw at
slow_hot, one run with wire resistance extracted and the crossings on the
extraction. Each finding, its fix and the test or run that covers it are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - ngspice falls back to a transient operating point when gmin and
       source stepping fail, and the bench's log scan stopped on neither the
       fallback, failed stepping nor "received NaN", so a row could read a
       pseudo-transient end state.
     - Every row
     - The scan stops on each stepping failure, the fallback and NaN, with
       the texts of ngspice's own source. The fallback is switched off with
       optran in every command bench and plain deck, and each bench's note
       counts its gmin and source steppings. The bias bench's VB1 probe,
       which stepped at slow and stopped on NaN at slow_hot, got a start
       (design notes 8.1).
     - Unit tests with a case log for each message; the CI run, in which
       no log steps or falls back
   * - P2
     - The output tier's north VSS rail and row A (up to 1.64 mA at 85 C)
       reached the cell's only VSS pin through one Via2, one Via3 and one
       Via4, four times their rating, with about 54 ohm of hidden common
       emitter resistance.
     - Electromigration, every row
     - The rails are joined by Metal2 columns at both row ends and each is
       a VSS pin along its length. Every strap and via group is sized from
       its current at 85 C and 2.625 V with the kit's limits held once in
       layout/kit.py.
     - ``make density``, which counts the cuts of every recorded group on
       the drawing and fails on an unrecorded one; the table of design
       notes 8.2
   * - P3
     - The tiers' emitter returns were neither drawn to stand alone nor
       estimated, and 20 pH of common return fails flatness at slow_hot.
     - Flatness at slow_hot
     - Each tier cell stands alone with a VSS pin along each rail. The
       in-cell returns, 0.45 pH for tier 1 and 3.7 pH for tier 2, are
       estimated from the drawing and carried in the top netlist.
     - Every row; bench ``return_sweep`` at slow_hot (design notes 8.3)
   * - P4
     - In the input tier the Q2 MID landing ran 0.58 to 0.70 mA a cut, the
       Q1 collector stacks 0.36 to 0.42 mA a cut on two cuts, and the VB
       link on Metal1 2.3 mA/um.
     - Electromigration
     - Q1 collectors on four cuts a level, the MID landing on 15 and 12
       cuts, the VB link 3.27 um wide, every width from the current.
     - ``make density``; unit tests of the sizing functions
   * - P5
     - On 20 samples at slow_hot, 8 missed S11 at -7 dB (worst -6.44 dB)
       with -7.19 dB nominal, because S11 peaked at 32 GHz where the input
       node nears its cutoff.
     - Yield
     - The input line's port end became a half-pi section: Cin 35 fF at
       RFIN, Lin1 0.28 nH, Lin2 0.24 nH, reviewed as V1 to V7.
     - Rows s11_samples, s21_mean_samples and s11_3sigma on bench
       ``small``
   * - P6
     - Series resistance of the RF nets is unseen by the capacitance-only
       extraction: the resistance run gave mean S21 12.12 against 12.47 dB.
     - Margin
     - More cuts on MID and the Q1 collectors (P4); BR2 moved off B3. Sign-off
       stays on capacitance.
     - ``make resistance``, recorded in design notes 8.6
   * - P7
     - Cc's bottom plate faces the intermediate line, and nothing kept chip
       fill off the tier rows and the RF buses.
     - Margin
     - The plate was judged by bench: the bottom plate on IN is better by
       0.01 dB in S11 and mean S21 and stays. NoMetFiller is drawn over both
       tier cells. The per-metal nofill datatypes were tried and rejected,
       because Magic reads them as obstructions and drops the wiring
       capacitance of the nets under them.
     - Rows tier_out_input_c and tier_in_input_c; design notes 8.5
   * - P8
     - The benches' DC blocks and bias choke are ideal, and 0.1 nH at each
       port moves S11 and S22 by most of their margin.
     - User information
     - The match rows are stated at the macro's pins, and the sensitivity
       to series inductance and pad capacitance is recorded.
     - ``python3 -m mssda.pins``, design notes 8.7
   * - P9
     - Superseded values read as current in the design notes, the sizing
       script's PMOS at gm/ID 5.0 against the cells' 4.4, Ic1 written four
       ways, and the amplifier bench in Python strings.
     - Consistency
     - The notes open with the current design; the sizing script takes
       gm/ID 4.4; Ic1 is written in mssda.sizing alone; benches/amp.sp is a
       plain deck that the commands only parameterise.
     - Read; bench ``amp`` gave identical figures before and after

8. Review of the repair plan
============================

The plan of the repairs above was read by a fresh reviewer against the
landed project before work began. Each finding, its fix and the test or run
that covers it are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A TopMetal1 feed to the middle of the IN bus and a west join of the
       input tier's rails add 2 to 2.3 fF to IN, about 0.3 dB of S11.
     - Breaks a met row
     - The IN bus stays on Metal2, fed from the west, and the rails are
       joined by the widened east link.
     - Row s11; row tier_in_input_c
   * - W2
     - The capacitance-only extraction flatters mean S21 by 0.35 dB and
       understates S11 by 1.2 dB at slow_hot.
     - Margin
     - A resistance run at slow_hot, nominal and 20 samples, is recorded
       after the redraw, and mean S21 must hold 12 dB in it.
     - ``make resistance``, design notes 8.6
   * - W3
     - One return estimate cannot be safe for both S11 and flatness: a
       common emitter inductance adds real part to Q1's input.
     - Risk
     - The netlist carries the drawn in-cell path alone, and S11, flatness
       and mean S21 are recorded against the return from 0 to 20 pH.
     - Bench ``return_sweep``, design notes 8.3
   * - W4
     - A nominal S11 of -8 dB passes a fresh 20-sample draw only about two
       times in three at a sigma of 0.48 dB.
     - Yield
     - Design to about -8.35 dB nominal S11 and 12.56 dB mean S21 at
       slow_hot, and print S11's 3-sigma figure.
     - Rows s11_samples and s11_3sigma
   * - W5
     - The sample rows on the amp bench would cost about 30 CPU-minutes,
       77 s a sample of it in the tone transient.
     - CI time
     - The sample rows run on bench ``small``, the trim and the
       S-parameter sweep alone, 15 s a sample at slow_hot.
     - CI time, design notes 8.8

9. Review of the input line
===========================

The change of the input line was reviewed by a fresh reader with only the
specification and the changed plan (the half-pi port end with Cin 45 fF,
Lin1 0.30 nH and Lin2 0.25 nH on the extraction before the redraw), who
ran about 420 scratch decks. Each finding, its fix and the test or run that
covers it are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At the fixed code 14, mean S21 on 20 samples at slow_hot reached
       11.76 dB on sample 8. Trimmed as production trims it (code 17), the
       same sample gives 12.62 dB.
     - Blocks a row as first run
     - The sample rows run bench ``small``, which trims each sample at
       27 C and 2.5 V before it measures.
     - Row s21_mean_samples
   * - V2
     - With an assumed 10 pH of tier return the present line met S11 on
       every sample, and flatness and mean S21 became the binding rows, so
       the topology was chosen on a netlist about to change.
     - Risk
     - The drawn returns (0.45 and 3.7 pH) were added first, and the line
       was retuned on that netlist to Cin 35 fF, Lin1 0.28 nH and Lin2
       0.24 nH.
     - Rows at five corners; bench ``return_sweep``
   * - V3
     - Flatness at fast_cold rose from 1.87 to 2.43 dB, and with both line
       inductors at +10 % 3 of 20 samples passed 3 dB.
     - Margin
     - The retune holds fast_cold at 2.20 dB nominal. The inductors must be
       held within 5 %, which gives 2.50 dB with all of them at +5 %.
     - Row s21_flatness; design notes 8.4
   * - V4
     - Pad and bond parasitics at RFIN: 0.1 nH in series fails S11 with
       either line, and the half-pi end is the more sensitive to 0.2 nH.
     - Risk
     - The match rows hold at the macro's pins, and the sensitivity is
       recorded for the user. A pad's shunt capacitance counts against
       Cin.
     - Design notes 8.7; README section 2
   * - V5
     - A cap_cmim inserted before Rtin shifts the mismatch draw of every
       later device, so seed N is a different sample in the two decks.
     - Risk to comparisons
     - Cin stands last in the top netlist, so that every device before it
       keeps its draw.
     - Read
   * - V6
     - The plan claimed Zin stays near 50 ohm, but at 32 GHz it is
       25.5 + j8.6 ohm. The gain in S11 is a reactance tilt, and the spread
       at 32 GHz is unchanged (0.50 dB sigma).
     - Text
     - The design notes describe the margin as it is.
     - Design notes 8.4
   * - V7
     - The group-delay variation at slow_hot rose from 9.92 to 10.15 ps
       with Cin 45 fF.
     - Stretch row
     - Cin 35 fF.
     - Row group_delay (stretch)

The reviewer found stability (least K 26.4 and largest \|Delta\| 0.548 at
every corner, two crossings and codes 0, 12 and 31), the noise figure (5.61
dB at worst over ten crossings), S11 over those crossings (-7.98 dB at
worst), the trim range at the crossings and the tolerance of each new value
at plus or minus 10 % holding. The present line retuned over 12 inductor
pairs reached -7.43 dB at best, a capacitor across Rtin cost mean S21,
flatness and noise figure, and the m-derived variant with 0.1 nH in the
shunt arm bought margin only at 32 GHz, where it is not needed.

10. Conditions of use
=====================

The finding on the conditions of the rows is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The documents omitted the input level, the shared ground and the
       top-level route estimates on which binding rows depend.
     - User information
     - README sections 1, 2 and 3 state them.
     - Read
