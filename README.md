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
              [tier_in]   Q1 CE (9 emitters) + Q2 CB, Cpk
                   | OUT1C
                   Lcc || Rcc          series peaking
                   | OUT1
VCC --Rint--^^^^---+---^^^^--Rint-- VCC      intermediate line
                   |
              [tier_out]  Cc, RB2 <- VB2, Q3 CE (10 emitters) + Q4 CB
                   | OUT2
VCC --Rout--^^^^---+---^^^^------------ RFOUT
           Lo1           Lo2

IREF -> [bias] -> VB1, VB2, VGP     TRIM[4:0], VGP -> [trim_dac] -> I2 -> [bias]
VCC  -> [divider] -> VCAS1 (Vbe multiplier), VCAS2 (string)
```

## 1 Results

Every figure below comes from the schematic (no layout is drawn yet), from
the `signoff run signoff/mssda.toml` that `.ci/run` made on a clean clone of
commit e3e7386. The trimmed rows are taken at the code that the production
trim chose at 27 C and 2.5 V under each corner's process (12 at tt, 13 at
the slow corners, 11 at the fast corners). The results at tt and at the worst
corner are given in the following table.

| Row | Limit | tt | Worst | Worst at | Status |
|---|---|---|---|---|---|
| Gain of a 10 GHz tone in transient (dB) | at least 12 | 13.13 | 12.97 | slow | met |
| Mean S21, 1 to 32 GHz (dB) | at least 12 | 13.23 | 12.65 | slow_hot | met |
| S21 from its 10 GHz value, 1 to 32 GHz (dB) | at most 3 | 0.56 | 2.15 | fast_cold | met |
| Noise figure, mean of F over 2 to 30 GHz (dB) | at most 6 | 4.38 | 5.17 | slow_hot | met |
| Largest S11, 1 to 32 GHz (dB) | at most -7 | -8.94 | -8.24 | slow_hot | met |
| Largest S22, 1 to 32 GHz (dB) | at most -7 | -8.36 | -8.12 | slow | met |
| Least Rollett K, 0.1 to 100 GHz, codes 0 to 31 | above 1 | 68.4 | 48.4 | fast_cold | met |
| Largest \|Delta\|, 0.1 to 100 GHz, codes 0 to 31 | below 1 | 0.47 | 0.51 | fast_cold | met |
| S21 at 10 GHz from 13 dB after trim, process (dB) | at most 0.5 | 0.12 | 0.14 | slow | met |
| S21 at 10 GHz from 13 dB after trim, 20 samples (dB) | at most 0.5 | | 0.18 | tt, sample 11 | met |
| S21 at 10 GHz from 13 dB, code held over V and T (dB) | at most 0.8 | 0.07 | 0.31 | tt, 85 C, 2.625 V | met |
| S21 at 10 GHz before trim, process (dB) | printed | 13.12 | 12.81 to 13.26 | tt, slow, fast | |
| S21 at 10 GHz before trim, 20 samples (dB) | printed | | 12.08 to 14.43 | tt | |
| Supply power at code 31 (mW) | at most 60 | 34.6 | | tt | met |
| Largest Vce at 2.625 V, settled (V) | at most 1.5 | 1.36 | 1.39 | slow | met |
| Largest Vce at 2.625 V, reference off (V) | at most 1.5 | 1.41 | 1.43 | fast | met |
| Largest Vce at 2.625 V over power-up (V) | at most 1.5 | 1.42 | 1.44 | fast | met |
| Ic1 settled at tt (mA) | 6.08 to 6.72 | 6.31 | | tt | met |
| Trim DAC monotonic over 32 codes | monotonic | yes | | every corner | met |
| Least collector-base voltage at 2.375 V (V) | at least 0.1 | 0.164 | 0.145 | slow | met |
| Largest Ic an emitter against the card (mA) | at most 3 | 1.53 | 1.88 | fast | met |
| Vbe against the card (V) | 0.65 to 0.96 | 0.76 to 0.90 | 0.693 to 0.939 | fast, slow | met |
| Least Vce against the card (V) | at least 0.4 | 0.76 | 0.70 | fast | met |
| Largest emitter share in Q1, with the thermal loop | at most 1.6 | | 1.31 | fast, sample 2 | met |
| Largest emitter share in Q3, with the thermal loop | at most 1.6 | | 1.31 | fast, sample 4 | met |
| Group-delay variation, 2 to 30 GHz (ps), stretch | at most 10 | 8.98 | 10.16 | fast_cold | missed |
| Noise figure (dB), stretch | at most 5 | 4.38 | 5.17 | slow_hot | missed |
| Model S21 at 10 GHz against the transistors (dB) | at most 0.5 | | | | not built |

Every row with a bench is met at the five corners, and also at the five
crossings of the HBT and passive corners with supply and temperature (design
notes 5.3). The model, the drawn core, the planted faults and the datasheet
are not built yet, and stand with the model row in `signoff/pending`. The
design notes give the sizing, its two reviews and the attempts made.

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

## 3 Files

The circuit is written as hand-made ngspice subcircuits, one block a file.

| Path | Contents |
|---|---|
| cells/ | The five leaf blocks: input tier, output tier, bias, cascode-base divider, trim DAC |
| netlist/mssda.spice | Top level: lines, terminations, lumped inductors, decoupling, estimated wiring |
| models/mssda_inductor.spice | Lumped inductor with a Q of 15 at 20 GHz |
| benches/ | ngspice testbenches of the blocks and the macro |
| mssda/ | Python: sizing tables and script, production trim, bench commands and measurements |
| signoff/ | Sign-off configuration, the locked limits and the list of open items |
| tests/ | Unit tests, with their own inputs in tests/cases/ |
| doc/ | Design review table and design notes |

## 4 Sign-off

The project needs the `signoff` tool, which judges every row of the
specification from the project's benches. Only a run whose last line reads
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items,
all of which stand in `signoff/pending` with their reasons. The project also
needs ngspice with the IHP SG13G2 PDK under `PDK_ROOT`, and Python 3 with the
packages in `requirements.txt`.

The main job, the amplifier bench at tt (trim, then gain, flatness, match and
noise), is run by:

```
signoff sim signoff/mssda.toml amp --corner tt
```

The tests (unit tests, then `signoff run` on every configuration, then the
list of open items) are run by:

```
make test
```

`.ci/run` installs what the flow needs and then runs `make test`.
