# M-SSDA macro

The M-SSDA is a hard macro on IHP SG13G2 designed to give 13 dB of trimmed,
flat 50-ohm gain from 1 to 32 GHz with a noise figure below 6 dB. It sits at
the front of a broadband acquisition chip, ahead of the sampler, and runs
from one 2.5 V supply (2.375 to 2.625 V, -20 to 85 C). The rows that are
still open are listed in section 1.

It is a two-tier matrix single-stage distributed amplifier. Two npn13G2
cascode tiers share one intermediate artificial line, whose impedance is
raised above that of the input and output lines for gain, so the gains of the
tiers multiply. The input tier carries the gain and sets the noise, and the
output tier runs below unity gain and carries a 5-bit current trim.

```
             Lin1          Lin2
RFIN ----+--^^^^---+---^^^^---Rtin-- VB1
                   |
              [tier_in]   Q1 CE (9 emitters) + Q2 CB, Cpk, Qr1 (4) on VB1
                   | OUT1C
                   Lcc || Rcc          series peaking
                   | OUT1
VCC --Rint--^^^^---+---^^^^--Rint-- VCC      intermediate line
                   |
              [tier_out]  Cc, RB2, Q3 CE (10 emitters) + Q4 CB, Qr2 (10) on VB2
                   | OUT2
VCC --Rout--^^^^---+---^^^^------------ RFOUT
           Lo1           Lo2

IREF -> [bias] -> I1 on VB1, VB2, VGP     TRIM[4:0], VGP -> [trim_dac] -> I2 -> [bias]
VCC  -> [divider] -> VCAS1 (Vbe multiplier), VCAS2 (string)
```

The two tiers and the bias are drawn from the kit's PCells (section 3). Each
mirror's reference stands interleaved in its tier's RF rows. The port end of
the input line is a half-pi section, with Cin (35 fF) at RFIN.

## 1 Results

Every row below is judged with the drawn core (tier_in, tier_out, bias)
simulated from its capacitance-only extraction inside the top-level lines,
with each tier's drawn emitter return as an estimated inductance, while the
divider and the trim DAC are schematic. The figures come from `signoff run
signoff/mssda.toml` on commit f4efc3b, run by `make test`. The trimmed rows
are taken at the code that the production trim chose at 27 C and 2.5 V under
each corner's process (13 at tt, 14 at the slow corners, 12 at the fast
corners).

Every gain row is small-signal and holds for inputs of -50 dBm available or
less, the level of the tone row. S21 for the production trim must be
measured at that level or below. At larger inputs the gain rises and the
second harmonic grows, and no linearity figure is specified.

The last column but one gives the worst figure of the extracted core before
the repairs of the drawn core, from the run on commit bf707d2 that the
release before this one cites. The results are given in the following
table.

| Row | Limit | tt | Worst, extracted | Worst at | Before repairs | Status |
|---|---|---|---|---|---|---|
| Gain of a 10 GHz tone in transient (dB) | at least 12 | 13.14 | 12.89 | slow | 12.94 | met |
| Mean S21, 1 to 32 GHz (dB) | at least 12 | 13.18 | 12.51 | slow_hot | 12.47 | met |
| S21 from its 10 GHz value, 1 to 32 GHz (dB) | at most 3 | 0.56 | 2.20 | fast_cold | 1.87 | met |
| Noise figure, mean of F over 2 to 30 GHz (dB) | at most 6 | 4.36 | 5.17 | slow_hot | 5.19 | met |
| Largest S11, 1 to 32 GHz (dB) | at most -7 | -8.81 | -8.16 | slow | -7.19 | met |
| Largest S22, 1 to 32 GHz (dB) | at most -7 | -8.28 | -8.06 | slow | -8.06 | met |
| Largest S11 on 20 samples at slow_hot (dB) | at most -7 | | -7.89 | sample 10 | -6.44 | met |
| Least mean S21 on 20 samples at slow_hot (dB) | at least 12 | | 12.22 | sample 18 | 12.09 | met |
| S11 at slow_hot, mean plus 3 sigma of 20 samples (dB), stretch | at most -7 | | -7.64 | slow_hot | | met |
| Least Rollett K, 0.1 to 100 GHz, codes 0 to 31 | above 1 | 53.2 | 41.0 | fast | 40.9 | met |
| Largest \|Delta\|, 0.1 to 100 GHz, codes 0 to 31 | below 1 | 0.51 | 0.55 | fast_cold | 0.53 | met |
| S21 at 10 GHz from 13 dB after trim, process (dB) | at most 0.5 | 0.12 | 0.12 | tt | 0.15 | met |
| S21 at 10 GHz from 13 dB after trim, 20 samples (dB) | at most 0.5 | | 0.15 | tt, sample 8 | 0.14 | met |
| S21 at 10 GHz from 13 dB, code held over V and T (dB) | at most 0.8 | | 0.31 | tt, 85 C, 2.625 V | 0.34 | met |
| S21 at 10 GHz before trim, process (dB) | printed | 12.78 | 12.43 to 12.98 | tt, slow, fast | 12.48 to 12.98 | |
| S21 at 10 GHz before trim, 20 samples (dB) | printed | | 11.99 to 13.36 | tt | 12.03 to 13.39 | |
| Supply power at code 31 (mW) | at most 60 | 34.6 | | tt | 34.6 | met |
| Largest Vce at 2.625 V, settled (V) | at most 1.5 | 1.36 | 1.39 | slow | 1.39 | met |
| Largest Vce at 2.625 V, reference off (V) | at most 1.5 | 1.41 | 1.43 | fast | 1.43 | met |
| Largest Vce at 2.625 V over power-up (V) | at most 1.5 | 1.42 | 1.44 | fast | 1.44 | met |
| Ic1 settled at tt (mA) | 6.08 to 6.72 | 6.31 | | tt | 6.31 | met |
| Trim DAC monotonic over 32 codes | monotonic | yes | | every corner | yes | met |
| Least collector-base voltage at 2.375 V (V) | at least 0.1 | 0.164 | 0.145 | slow | 0.145 | met |
| Largest Ic an emitter against the card (mA) | at most 3 | 1.53 | 1.88 | fast | 1.88 | met |
| Vbe against the card (V) | 0.65 to 0.96 | 0.76 to 0.90 | 0.693 to 0.939 | fast, slow | 0.693 to 0.939 | met |
| Least Vce against the card (V) | at least 0.4 | 0.76 | 0.70 | fast | 0.70 | met |
| Largest emitter share in Q1, with the thermal loop | at most 1.6 | | 1.26 | fast, sample 4 | 1.26 | met |
| Largest emitter share in Q3, with the thermal loop | at most 1.6 | | 1.31 | fast, sample 3 | 1.31 | met |
| Group-delay variation, 2 to 30 GHz (ps), stretch | at most 10 | 9.62 | 10.52 | fast_cold | 10.54 | missed |
| Noise figure (dB), stretch | at most 5 | 4.36 | 5.17 | slow_hot | 5.19 | missed |
| Model S21 at 10 GHz against the transistors (dB) | at most 0.5 | | | | | not built |

The sample rows of the column before repairs come from bench `small` on
the circuit of commit 09b40cd, which is that of bf707d2, seed 1. The redraw
and Cin reorder the mismatch draws, so the samples of the two runs are
different draws. No ngspice log of
the run went through gmin or source stepping or fell back to a transient
operating point.

The drawn core has its own rows in `signoff/core.toml`, judged on each cell
alone at the five corners (`signoff run signoff/core.toml`, commit f4efc3b),
as given in the following table.

| Row | Limit | tt | Worst | Worst at | Status |
|---|---|---|---|---|---|
| Input-tier capacitance at 10 GHz (fF) | at most 106 | 96.2 | 108.1 | slow_hot | open |
| Output-tier capacitance through Cc at 10 GHz (fF) | at most 100 | 82.5 | 92.3 | slow_hot | met |
| Output-tier transfer at 32 GHz against 10 GHz (dB) | at least -1.5 | -0.75 | -1.09 | slow_hot | met |
| Impedance of VB1 at 1 GHz (ohm) | at most 10 | 8.55 | 9.04 | fast | met |

Every binding row of the specification is met at the five corners on the
extraction. The input tier's capacitance row, the model, its fault and the
datasheet stand in `signoff/pending`. The design notes give the current
design first, then the sizing, the drawing, the reviews and the attempts
made.

## 2 Ports

The pins of the macro are listed in the following table.

| Pin | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | DC about 0.9 V | RF input, AC-coupled outside the macro |
| RFOUT | output | DC at VCC | RF output, fed from VCC through a bias choke outside the macro |
| VCC | supply | 2.375 to 2.625 V | Single supply |
| VSS | ground | 0 V | Ground and substrate |
| IREF | input | about VCC - 1.1 V | PTAT reference current, 100 uA at 27 C, sunk from the pin |
| TRIM4 to TRIM0 | input | 0 or VCC | Static trim code, a high pin sets its bit |

The supply must rise from 0 V to its final level in 0.2 us or more. A faster
ramp drives the cascode bases through their bypass capacitors ahead of the
supply and takes Vce of Q2 and Q4 past 1.5 V (1.81 V for Q2 at 10 ns).

The match rows hold at the macro's pins, with the benches' DC blocks and
bias choke ideal. The chip's route from a pin to its pad or next stage adds
to the match, as given in the following table for the worst S11 and S22 from
1 to 32 GHz (`python3 -m mssda.pins` on the amplifier bench's S-parameters of
commit f4efc3b, slow_hot and tt).

| In series with each port, shunt at RFOUT | S11 slow_hot (dB) | S22 slow_hot (dB) | S11 tt (dB) | S22 tt (dB) |
|---|---|---|---|---|
| None | -8.48 | -8.06 | -8.81 | -8.28 |
| 0.05 nH | -7.79 | -7.83 | -8.82 | -7.86 |
| 0.1 nH | -6.52 | -7.46 | -8.10 | -7.33 |
| 0.2 nH | -4.30 | -6.50 | -5.48 | -6.19 |
| 35 fF at RFOUT | -8.48 | -7.10 | -8.81 | -7.54 |

A route of 0.05 nH or less at each RF pin keeps both rows. A longer one must
be absorbed into Lin1 and Lo2, and a pad's capacitance at RFIN counts against
Cin. The assembly of the macro must also hold the added common return of
the input tier's VSS under about 1.5 pH (design notes 8.3), and the lumped
inductors within 5 % of their values (design notes 8.4).

The rows hold with VSS and the grounds of both ports joined at the macro. An
inductance shared between VSS and the port grounds feeds the output back to
the input. One well below that of a 0.05 nH pin route already takes K below
1 and S22 above -7 dB.

## 3 Drawn core

`make layout` draws the input tier, the output tier and the bias from the
kit's PCells with KLayout (layout/draw.py, one module a cell on the
primitives of layout/kit.py), reading every count and size from the cells'
SPICE files, and writes build/gds/CELL.gds. Each cell passes the kit's DRC
with no error and matches its schematic in LVS (`signoff run
signoff/core.toml`, commit f4efc3b). Antenna and density rules were not run.
Every strap and via group that carries current is sized from its current at
85 C and 2.625 V against the kit's current-density limits, and `make
density` counts the cuts of each on the drawing. Each tier cell brings out
its VSS as a pin along each rail, and NoMetFiller keeps chip fill off both
tiers. The cells are given in the following table.

| Cell | Size (um) | Area (um2) | Plot |
|---|---|---|---|
| mssda_tier_in | 99.87 x 30.22 | 3,018 | doc/layout_mssda_tier_in.png |
| mssda_tier_out | 119.17 x 21.36 | 2,545 | doc/layout_mssda_tier_out.png |
| mssda_bias | 141.20 x 124.40 | 17,565 | doc/layout_mssda_bias.png |

The three cells add up to 23,128 um2, about 3 % over the 150 x 150 um
budgeted for the core, and are not yet placed together. Every row is judged
with the top level's estimated routes of 0.1 nH on VCC, VB1, VB2, VCAS1 and
VCAS2. The rows fail with 0.2 nH on each route (S11 and flatness), so the
drawn top level must keep each route near its estimate.

The plots are made by `make plots` (layout/png.py).

![Input tier](doc/layout_mssda_tier_in.png)

![Output tier](doc/layout_mssda_tier_out.png)

![Bias](doc/layout_mssda_bias.png)

## 4 Files

The circuit is written as hand-made ngspice subcircuits, one block a file.

| Path | Contents |
|---|---|
| cells/ | The five leaf blocks: input tier, output tier, bias, cascode-base divider, trim DAC |
| netlist/mssda.spice | Top level: lines, terminations, lumped inductors, decoupling, estimated wiring |
| models/mssda_inductor.spice | Lumped inductor with a Q of 15 at 20 GHz |
| layout/ | KLayout scripts of the drawn core, its current-density check, the output tier's return estimate and the plot script |
| benches/ | ngspice testbenches of the blocks and the macro, the crossing and resistance configurations |
| mssda/ | Python: sizing tables and script, production trim, bench commands, measurements and the pin-parasitic match |
| signoff/ | Sign-off configurations of the macro and of the drawn core, the locked limits and the list of open items |
| tests/ | Unit tests, with their own inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | Design review table, design notes and layout plots |

## 5 Sign-off

The project needs the `signoff` tool, which judges every row of the
specification from the project's benches. Only a run whose last line reads
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items,
all of which stand in `signoff/pending` with their reasons. The project also
needs ngspice, KLayout, Magic and Netgen with the IHP SG13G2 PDK under
`PDK_ROOT`, and Python 3 with the packages in `requirements.txt`.

There are two configurations. `signoff/core.toml` runs DRC, LVS and the
capacitance extraction of the three drawn cells and judges one or two own
rows on each, with the planted layout fault (a Qr1 unit left out of the
input tier, caught by LVS). `signoff/mssda.toml` judges every row of the
specification with those cells simulated from their extraction, with the
planted circuit fault (bit 3 of the DAC with four units, caught by the
monotonic row). Its table labels every value "schematic", as signoff does
for this kind of configuration; the note at the head of each bench's
command.log states which cells were extracted.

The main job, the amplifier bench at tt (trim, then gain, flatness, match and
noise), is run by:

```
signoff sim signoff/mssda.toml amp --corner tt
```

The tests (unit tests, the layout and its current-density check, then
`signoff run` on every configuration, then the list of open items) are run
by:

```
make test
```

`.ci/run` installs what the flow needs and then runs `make test`.

Two records run outside CI, each keeping its printout and table beside its
run folder: `make crossings` runs the block and macro benches at the
crossings of process, passives, supply and temperature, and `make
resistance` runs the amplifier and small-signal benches at slow_hot with the
drawn core's wire resistance extracted.
