# ==============================================================================
# sizing.py    Sizes and currents of the M-SSDA blocks
# ==============================================================================

import argparse
import csv
import math
import pathlib
import sys

import numpy as np

from mssda.trim import CODE_MAX, FIXED_UNITS, UNIT_CURRENT

TABLES = pathlib.Path(__file__).resolve().parent / "tables"

# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

RS = 50.0
RTIN = 100.0
RINT = 83.4
ROUT = 94.8
RL = 50.0

Q1_EMITTERS = 9
Q2_EMITTERS = 10
Q3_EMITTERS = 10
Q4_EMITTERS = 1
Q1_REFERENCE_EMITTERS = 4
Q3_REFERENCE_EMITTERS = 10

IREF = 100e-6
I1 = 27 * IREF
# Self-heating and the Early effect lift Ic1 above 9/4 I1, as measured by the
# power bench at tt (design notes 2.1 gives the cause).
IC1 = 6.4e-3
CENTRE_CODE = 12
CODES_SHOWN = (0, 4, 12, 20, 31)

# Line elements and the coupling capacitor
LIN1 = 0.28e-9
LIN2 = 0.24e-9
CIN = 35e-15
LM_HALF = 0.155e-9
LCC = 0.31e-9
RCC = 120.0
CC = 414e-15
ROUTE_C = 8e-15

# Node capacitances the tables do not hold (Miller, collector and wiring), from
# the tier benches at tt: input side of tier 1 with Cpk, output side of tier 1,
# and tier 2 seen through Cc, all at 10 GHz.
TIER1_INPUT_C = 91e-15
TIER1_OUTPUT_C = 25.5e-15
TIER2_INPUT_C = 75.0e-15
COLLECTOR_ROUTE_C = 4e-15

VCC_MIN = 2.375
VCC_NOMINAL = 2.5
VCC_MAX = 2.625
VCE_LIMIT = 1.5
VCB_LIMIT = 0.1

# VCAS1 from a Vbe multiplier, VCAS2 from a string over one diode
MULTIPLIER_RT = 735.7
MULTIPLIER_RS = 150.0
MULTIPLIER_R1 = 6632.0
MULTIPLIER_R2 = 6088.0
MULTIPLIER_RATIO = 1 + MULTIPLIER_R1 / MULTIPLIER_R2
DIVIDER_CURRENT = 0.87e-3
TAP2_RATIO = 0.735

PMOS_LENGTH_UM = 2.0
PMOS_GM_ID = 4.4

# Pelgrom coefficients of sg13_hv_pmos, from the kit's mismatch library
# (sigma of Vth 4.5 mV um, of the mobility factor 0.4 % um).
PMOS_AVT_MV_UM = 4.5
PMOS_ABETA_PERCENT_UM = 0.4


class SizingError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def load_table(path):
    try:
        lines = [line for line in pathlib.Path(path).read_text().splitlines()
                 if line and not line.startswith("#")]
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error}") from error
    rows = list(csv.DictReader(lines))
    if not rows:
        raise SizingError(f"{path} holds no rows")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}
    except (TypeError, ValueError) as error:
        raise SizingError(f"{path} has a garbled value") from error


class NpnTable:
    def __init__(self, path):
        self.columns = load_table(path)
        self.log_current = np.log(self.columns["ic_ma"] * 1e-3)

    def at(self, current_per_emitter, column):
        log_current = math.log(current_per_emitter)
        if not self.log_current[0] <= log_current <= self.log_current[-1]:
            raise SizingError(f"{current_per_emitter:.3g} A per emitter is outside the npn13G2 table")
        return float(np.interp(log_current, self.log_current, self.columns[column]))

    def peak_ft(self):
        k = int(np.argmax(self.columns["ft_ghz"]))
        return self.columns["ft_ghz"][k], self.columns["ic_ma"][k] * 1e-3


class MosTable:
    def __init__(self, path):
        self.columns = load_table(path)

    # Interpolates on the strong-inversion side of the gm/ID peak, where gm/ID
    # falls monotonically with Vgs.
    def at(self, length_um, gm_id, column):
        rows = np.isclose(self.columns["l_um"], length_um)
        if not rows.any():
            raise SizingError(f"L = {length_um} um is not in the MOS table")
        ratio = self.columns["gm_id_per_v"][rows]
        peak = int(np.argmax(ratio))
        falling = ratio[peak:][::-1]
        if not falling[0] <= gm_id <= falling[-1]:
            raise SizingError(f"gm/ID = {gm_id} is outside the table at L = {length_um} um")
        return float(np.interp(gm_id, falling, self.columns[column][rows][peak:][::-1]))

    def lengths(self):
        return sorted(set(self.columns["l_um"].tolist()))


# ------------------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------------------

def title(text):
    print()
    print(text)
    print("-" * len(text))


def table(headers, rows):
    cells = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(headers[k]), *(len(row[k]) for row in cells)) for k in range(len(headers))]
    for row in [headers] + cells:
        line = [row[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(row[1:], widths[1:])]
        print("  ".join(line).rstrip())


def db(ratio):
    return 20 * math.log10(ratio)


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

def tier2_current(code):
    return (FIXED_UNITS + code) * UNIT_CURRENT * Q3_EMITTERS / Q3_REFERENCE_EMITTERS


def device_row(name, emitters, collector_current, npn):
    per_emitter = collector_current / emitters
    gm = emitters * npn.at(per_emitter, "gm_ms") * 1e-3
    gm_ext = emitters * npn.at(per_emitter, "gm_ext_ms") * 1e-3
    return [
        name, emitters, f"{collector_current * 1e3:.3f}", f"{per_emitter * 1e6:.1f}",
        f"{npn.at(per_emitter, 'jc_ma_um2'):.2f}", f"{npn.at(per_emitter, 'vbe_v'):.3f}",
        f"{npn.at(per_emitter, 'ft_ghz'):.0f}", f"{gm * 1e3:.1f}", f"{gm_ext * 1e3:.1f}",
        f"{1 / gm_ext:.1f}", f"{emitters * npn.at(per_emitter, 'cin_ff'):.0f}",
    ]


def print_bipolar(npn):
    title("npn13G2 devices (Vce 1.2 V, 27 C, one instance per emitter)")
    rows = [device_row("Q1", Q1_EMITTERS, IC1, npn), device_row("Q2", Q2_EMITTERS, IC1, npn)]
    rows += [device_row(f"Q3 code {code}", Q3_EMITTERS, tier2_current(code), npn) for code in CODES_SHOWN]
    rows += [device_row(f"Q4 code {code}", Q4_EMITTERS, tier2_current(code), npn) for code in (CENTRE_CODE, CODE_MAX)]
    rows.append(device_row("Qr1", Q1_REFERENCE_EMITTERS, I1, npn))
    rows += [device_row(f"Qr2 code {code}", Q3_REFERENCE_EMITTERS,
                        tier2_current(code) * Q3_REFERENCE_EMITTERS / Q3_EMITTERS, npn) for code in (0, CODE_MAX)]
    table(["device", "emitters", "Ic mA", "uA/emitter", "mA/um2", "Vbe V", "fT GHz",
           "gm mS", "gm ext mS", "1/gm ext", "Cin fF"], rows)
    peak, current = npn.peak_ft()
    print(f"Peak fT {peak:.0f} GHz at {current * 1e3:.2f} mA per emitter. gm ext is Re(y21) and includes re.")
    print("Q2 is one Nx=10 instance and Q4 one Nx=1 instance, so their rows are per device at the same density.")


def print_mirrors(npn):
    title("Mirror ratios")
    rows = []
    for name, rf, reference, emitters_rf, emitters_reference in (
            ("Q1 / Qr1", "Ic1", "I1", Q1_EMITTERS, Q1_REFERENCE_EMITTERS),
            ("Q3 / Qr2", "Ic2", "I2", Q3_EMITTERS, Q3_REFERENCE_EMITTERS)):
        ratio = emitters_rf / emitters_reference
        rows.append([name, f"{emitters_rf} : {emitters_reference}", f"{ratio:g}", f"{rf} = {ratio:g} {reference}"])
    rows.append(["PMOS I1 / IREF", "by width", f"{I1 / IREF:g}", f"I1 = {I1 * 1e3:g} mA"])
    rows.append(["DAC unit / IREF", "by width", f"{UNIT_CURRENT / IREF:.4g}", f"Iu = {UNIT_CURRENT * 1e6:.1f} uA"])
    table(["pair", "emitters", "ratio", "result"], rows)

    beta_q1 = npn.at(IC1 / Q1_EMITTERS, "beta")
    drop = IC1 / beta_q1 * RTIN
    print("Each reference base resistor is its RF side's base resistance times the ratio,")
    print(f"so Qr1 takes 9/4 x Rtin = {RTIN * Q1_EMITTERS / Q1_REFERENCE_EMITTERS:.0f} ohm and Qr2 takes RB2.")
    print(f"Ic1 {IC1 * 1e3:.2f} mA against {I1 * Q1_EMITTERS / Q1_REFERENCE_EMITTERS * 1e3:.3f} mA from the ratio alone.")
    print(f"Q1 base current {IC1 / beta_q1 * 1e6:.1f} uA drops {drop * 1e3:.2f} mV across Rtin.")
    low, high = tier2_current(0), tier2_current(CODE_MAX)
    share = Q3_REFERENCE_EMITTERS / Q3_EMITTERS
    print(f"I2 {low * share * 1e6:.0f} to {high * share * 1e6:.0f} uA, Ic2 {low * 1e3:.2f} to {high * 1e3:.2f} mA "
          f"over codes 0 to {CODE_MAX}.")


def print_pmos(pmos):
    title(f"sg13_hv_pmos mirror and DAC unit at gm/ID = {PMOS_GM_ID:g} /V (|Vds| 1 V, 27 C)")
    rows = []
    for length in pmos.lengths():
        density = pmos.at(length, PMOS_GM_ID, "id_w_ua_um")
        unit_width = UNIT_CURRENT * 1e6 / density
        sigma_vth = PMOS_AVT_MV_UM / math.sqrt(unit_width * length)
        sigma_beta = PMOS_ABETA_PERCENT_UM / math.sqrt(unit_width * length)
        sigma = math.hypot(PMOS_GM_ID * sigma_vth * 0.1, sigma_beta)
        rows.append([
            f"{length:g}", f"{pmos.at(length, PMOS_GM_ID, 'vgs_v'):.3f}", f"{pmos.at(length, PMOS_GM_ID, 'vdsat_v'):.3f}",
            f"{density:.3f}", f"{pmos.at(length, PMOS_GM_ID, 'gm_gds'):.0f}",
            f"{IREF * 1e6 / density:.1f}", f"{I1 * 1e6 / density:.0f}", f"{unit_width:.2f}", f"{sigma:.2f}",
            "chosen" if math.isclose(length, PMOS_LENGTH_UM) else "",
        ])
    table(["L um", "Vsg V", "Vsd sat V", "ID/W uA/um", "gm/gds", "W IREF um", "W I1 um", "W unit um",
           "sigma unit %", ""], rows)

    vsg = pmos.at(PMOS_LENGTH_UM, PMOS_GM_ID, "vgs_v")
    vsd_sat = pmos.at(PMOS_LENGTH_UM, PMOS_GM_ID, "vdsat_v")
    print(f"Every device on VGP has L = {PMOS_LENGTH_UM:g} um, so the ratios follow W alone.")
    print(f"Headroom does not bind. Vsd sits near VCC - Vbe less the DAC switch and feed")
    print(f"against Vsd sat {vsd_sat:.2f} V, so gm/ID is set low for matching. The diode's Vsg of {vsg:.2f} V")
    print(f"puts IREF near VCC - {vsg:.2f} V.")
    print(f"A diode of 12 fingers gives {IREF / 12 * 1e6:.2f} uA a finger; a DAC unit has 4 fingers and I1 324.")


def print_dac():
    title("Trim DAC and tier-2 current")
    rows = []
    for code in CODES_SHOWN:
        units = FIXED_UNITS + code
        rows.append([code, units, f"{units * UNIT_CURRENT * 1e6:.1f}", f"{tier2_current(code) * 1e3:.3f}",
                     f"{math.log(units / (FIXED_UNITS + CENTRE_CODE)):+.3f}"])
    table(["code", "units", "I2 uA", "Ic2 mA", "ln(I/I12)"], rows)
    centre = math.sqrt(FIXED_UNITS * (FIXED_UNITS + CODE_MAX)) - FIXED_UNITS
    print(f"{FIXED_UNITS} fixed units and binary 1, 2, 4, 8, 16, each unit Iu = {UNIT_CURRENT * 1e6:.1f} uA.")
    print(f"The code range spans {math.log((FIXED_UNITS + CODE_MAX) / FIXED_UNITS):.3f} neper of current, "
          f"with its log centre at code {centre:.1f}.")


def multiplier_vcas1(npn, vcc):
    vcas1 = MULTIPLIER_RATIO * 0.85
    for _ in range(40):
        total = (vcc - vcas1) / MULTIPLIER_RT
        top = vcas1 - total * MULTIPLIER_RS
        collector = total - top / (MULTIPLIER_R1 + MULTIPLIER_R2)
        if collector <= 0:
            raise SizingError(f"the Vbe multiplier has no collector current at {vcc} V")
        vcas1 = 0.5 * vcas1 + 0.5 * (MULTIPLIER_RATIO * npn.at(collector, "vbe_v") + total * MULTIPLIER_RS)
    return vcas1, collector


def print_divider(npn):
    ratio = MULTIPLIER_RATIO
    title(f"Cascode bases (VCAS1 = {ratio:.3f} Vbe, VCAS2 string {DIVIDER_CURRENT * 1e3:g} mA at {VCC_NOMINAL} V)")
    diode = npn.at(DIVIDER_CURRENT, "vbe_v")
    total = (VCC_NOMINAL - diode) / DIVIDER_CURRENT
    table(["element", "ohm"], [["VCC to VCAS1 (RT)", f"{MULTIPLIER_RT:.0f}"], ["VCAS1 to VX (RS)", f"{MULTIPLIER_RS:.0f}"],
                               ["VX to base (R1)", f"{MULTIPLIER_R1:.0f}"],
                               ["base to VSS (R2)", f"{MULTIPLIER_R2:.0f}"],
                               ["VCC to VCAS2", f"{(1 - TAP2_RATIO) * total:.0f}"],
                               ["VCAS2 to diode", f"{TAP2_RATIO * total:.0f}"]])

    vbe1 = npn.at(IC1 / Q1_EMITTERS, "vbe_v")
    vbe2 = npn.at(IC1 / Q2_EMITTERS, "vbe_v")
    vbe3 = npn.at(tier2_current(CENTRE_CODE) / Q3_EMITTERS, "vbe_v")
    vbe4 = npn.at(tier2_current(CODE_MAX) / Q4_EMITTERS, "vbe_v")
    rows = []
    for vcc in (VCC_MIN, VCC_MAX):
        vcas1, collector = multiplier_vcas1(npn, vcc)
        vcas2 = diode + TAP2_RATIO * (vcc - diode)
        out1 = vcc - IC1 * RINT / 2
        rows.append([f"{vcc:.3f}", f"{collector * 1e3:.2f}", f"{vcas1:.3f}", f"{vcas1 - vbe2 - vbe1:.3f}",
                     f"{out1 - vcas1:.3f}", f"{out1 - vcas1 + vbe2:.3f}", f"{vcas2:.3f}", f"{vcas2 - vbe4:.3f}",
                     f"{vcc - vcas2 + vbe4:.3f}"])
    table(["VCC", "IQM mA", "VCAS1", "Vcb Q1", "Vcb Q2", "Vce Q2", "VCAS2", "Vce Q3", "Vce Q4 c31"], rows)
    print(f"27 C, table Vbe: Q1 {vbe1:.3f}, Q2 {vbe2:.3f}, Q3 {vbe3:.3f}, Q4 at code 31 {vbe4:.3f}, diode {diode:.3f} V.")
    print(f"VCAS1 is {ratio:.2f} times the Vbe of QM plus the multiplier's current in RS, so it falls with")
    print("temperature about as fast as Vbe1 + Vbe2 rises, and rises with VCC. Every Vcb of Q1 and Q2 must stay")
    print(f"{VCB_LIMIT} V or more at {VCC_MIN} V and every Vce at {VCE_LIMIT} V or less at {VCC_MAX} V, over the corners")
    print("with mismatch (design notes 1.13).")


def node(inductance, capacitance, resistance):
    f0 = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    return f0, math.sqrt(inductance / capacitance) / resistance


def print_lines(npn):
    title("Line nodes at tt")
    gm1 = Q1_EMITTERS * npn.at(IC1 / Q1_EMITTERS, "gm_ext_ms") * 1e-3
    input_c = TIER1_INPUT_C + ROUTE_C
    middle_c = TIER2_INPUT_C + ROUTE_C
    collector_c = TIER1_OUTPUT_C + COLLECTOR_ROUTE_C
    rows = []
    f0, q = node(LIN1 * LIN2 / (LIN1 + LIN2), input_c, RS * RTIN / (RS + RTIN))
    rows.append(["input IN1", f"{input_c * 1e15:.0f}", f"{LIN1 * 1e9:.3f} | {LIN2 * 1e9:.3f}",
                 f"{RS:.0f} | {RTIN:.0f}", f"{f0 / 1e9:.0f}", f"{q:.2f}"])
    f0, q = node(LM_HALF / 2, middle_c, RINT / 2)
    rows.append(["middle OUT1", f"{middle_c * 1e15:.0f}", f"{LM_HALF * 1e9:.2f} | {LM_HALF * 1e9:.2f}",
                 f"{RINT:.1f} | {RINT:.1f}", f"{f0 / 1e9:.0f}", f"{q:.2f}"])
    f0 = 1 / (2 * math.pi * math.sqrt(LCC * collector_c))
    rows.append(["collector OUT1C", f"{collector_c * 1e15:.0f}", f"{LCC * 1e9:.2f}", f"{RCC:.0f} across",
                 f"{f0 / 1e9:.0f}", f"{RCC / (2 * math.pi * f0 * LCC):.2f}"])
    table(["node", "C fF", "L nH", "R ohm", "f0 GHz", "Q"], rows)
    print(f"Cin {CIN * 1e15:.0f} fF at RFIN makes the port end a half-pi section; with Lin1 it resonates "
          f"at {1 / (2 * math.pi * math.sqrt(LIN1 * CIN)) / 1e9:.0f} GHz.")
    print(f"Gm1 {gm1 * 1e3:.1f} mS over the {middle_c * 1e15 + collector_c * 1e15:.0f} fF of OUT1 and OUT1C is "
          f"{gm1 / (middle_c + collector_c):.3g} S/F, and Gm1 Rint/2 = {gm1 * RINT / 2:.2f}.")
    print("f0 = 1/(2 pi sqrt(L C)) and Q = sqrt(L/C)/R, with the two branches of each node in parallel.")
    print("Lcc peaks the Q2 collector into OUT1, and RCC across it sets its Q = RCC/(2 pi f0 Lcc).")


def print_gain(npn):
    title(f"Gain at 10 GHz, code {CENTRE_CODE}")
    ic2 = tier2_current(CENTRE_CODE)
    gm1 = Q1_EMITTERS * npn.at(IC1 / Q1_EMITTERS, "gm_ext_ms") * 1e-3
    gm2 = Q3_EMITTERS * npn.at(ic2 / Q3_EMITTERS, "gm_ext_ms") * 1e-3
    cin3 = TIER2_INPUT_C * CC / (CC - TIER2_INPUT_C)
    division = CC / (CC + cin3)
    load = RL * ROUT / (RL + ROUT)

    # Middle node at 10 GHz against DC, branches Rint/2 + j w Lm/2 against C
    omega = 2 * math.pi * 10e9
    branch = complex(RINT / 2, omega * LM_HALF / 2)
    middle_c = TIER1_OUTPUT_C + COLLECTOR_ROUTE_C + TIER2_INPUT_C + ROUTE_C
    rise = abs(1 / (1 / branch + 1j * omega * middle_c)) / (RINT / 2)

    factors = [
        ("Input division 2 Rtin/(Rs + Rtin)", 2 * RTIN / (RS + RTIN)),
        (f"Tier 1, Gm1 Rint/2, Gm1 = {gm1 * 1e3:.1f} mS", gm1 * RINT / 2),
        ("Middle node at 10 GHz against DC", rise),
        (f"Cc division, Cc/(Cc + {cin3 * 1e15:.0f} fF)", division),
        (f"Tier 2, Gm2 (RL || Rout), Gm2 = {gm2 * 1e3:.1f} mS at {ic2 * 1e3:.3f} mA", gm2 * load),
    ]
    rows = [[name, f"{value:.3f}", f"{db(value):+.2f}"] for name, value in factors]
    rows.append(["Total", "", f"{sum(db(value) for _, value in factors):.2f}"])
    table(["factor", "value", "dB"], rows)

    span = []
    for code in (0, CODE_MAX):
        gm = Q3_EMITTERS * npn.at(tier2_current(code) / Q3_EMITTERS, "gm_ext_ms") * 1e-3
        span.append(db(gm / gm2))
    step = db(npn.at(tier2_current(1) / Q3_EMITTERS, "gm_ext_ms") / npn.at(tier2_current(0) / Q3_EMITTERS, "gm_ext_ms"))
    print(f"Trim reach about code {CENTRE_CODE} from gm alone: {span[0]:+.2f} / {span[1]:+.2f} dB, "
          f"largest gm step {step:.2f} dB (code 0 to 1).")
    print("Gm is Re(y21) of the table. The Cc division holds the Q3 input as the tier bench measures it,")
    print("with its Miller part, and the input node is left out. The simulated step is larger, because the")
    print("fT of Q3 and Q4 rises with current too (0.82 dB from code 0 to 1 at tt, design notes 1.13).")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the sizes of the M-SSDA blocks.")
    parser.add_argument("--tables", type=pathlib.Path, default=TABLES, help="folder of the generated tables")
    arguments = parser.parse_args(argv)

    try:
        npn = NpnTable(arguments.tables / "npn13g2_ft.csv")
        pmos = MosTable(arguments.tables / "sg13_hv_pmos_gmid.csv")
        print_bipolar(npn)
        print_mirrors(npn)
        print_pmos(pmos)
        print_dac()
        print_divider(npn)
        print_lines(npn)
        print_gain(npn)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
