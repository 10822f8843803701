# M-SSDA macro

The M-SSDA is a hard macro on IHP SG13G2 that gives 13 dB of trimmed, flat
50-ohm gain from 1 to 32 GHz with a noise figure below 6 dB. It sits at the
front of a broadband acquisition chip, ahead of the sampler, and runs from one
2.5 V supply (2.375 to 2.625 V, -20 to 85 C).

It is a two-tier matrix single-stage distributed amplifier. Two npn13G2
cascode tiers share one intermediate artificial line, whose impedance is
raised above that of the input and output lines for gain, so the gains of the
tiers multiply. The input tier carries the gain and sets the noise, and the
output tier runs below unity gain and carries a 5-bit current trim.

```
             Lin1          Lin2
RFIN ----+--^^^^---+---^^^^---Rtin-- VB1
                   |
              [tier_in]   Q1 CE (8 emitters) + Q2 CB, Cpk
                   | OUT1
VCC --Rint--^^^^---+---^^^^--Rint-- VCC      intermediate line
                   |
              [tier_out]  Cc, RB2 <- VB2, Q3 CE (10 emitters) + Q4 CB
                   | OUT2
VCC --Rout--^^^^---+---^^^^------------ RFOUT
           Lo1           Lo2

IREF -> [bias] -> VB1, VB2, VGP     TRIM[4:0], VGP -> [trim_dac] -> I2 -> [bias]
VCC  -> [divider] -> VCAS1, VCAS2
```

## 1 Results

RESULTS_TABLE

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
