# ==============================================================================
# sizing.py    First-cut sizes and currents of the M-SSDA blocks
# ==============================================================================

import argparse
import csv
import math
import pathlib
import sys

import numpy as np

TABLES = pathlib.Path(__file__).resolve().parent / "tables"

# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

RS = 50.0
RTIN = 100.0
RINT = 120.0
ROUT = 50.0
RL = 50.0
LINE_TRANSFER_10GHZ = 1.12

Q1_EMITTERS = 8
Q3_EMITTERS = 10
REFERENCE_EMITTERS = 4
IC1 = 3.0e-3

IREF = 100e-6
I1 = 1.5e-3
UNIT_CURRENT = 8.5e-6
FIXED_UNITS = 24
CODE_MAX = 31
CENTRE_CODE = 12
CODES_SHOWN = (0, 4, 12, 20, 31)

VCC_MIN = 2.375
VCC_NOMINAL = 2.5
VCC_MAX = 2.625
VCE_LIMIT = 1.5

# The Vbe spread is the first-cut hot and cold bound, to be replaced by the
# bias block's measured spread. The tables hold 27 C only.
VBE_HOT = 0.72
VBE_COLD = 0.92

DIVIDER_CURRENT = 0.3e-3
TAP1_RATIO = 0.80
TAP2_RATIO = 0.81
DIODE_TAP1_RATIO = 0.68
DIODE_TAP2_RATIO = 0.73
RPPD_SHEET = 260.0

PMOS_LENGTH_UM = 2.0
PMOS_GM_ID = 5.0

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
    return (FIXED_UNITS + code) * UNIT_CURRENT * Q3_EMITTERS / REFERENCE_EMITTERS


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
    rows = [device_row("Q1", Q1_EMITTERS, IC1, npn)]
    rows += [device_row(f"Q3 code {code}", Q3_EMITTERS, tier2_current(code), npn) for code in CODES_SHOWN]
    rows.append(device_row("Qr1", REFERENCE_EMITTERS, I1, npn))
    rows += [device_row(f"Qr2 code {code}", REFERENCE_EMITTERS, tier2_current(code) * REFERENCE_EMITTERS / Q3_EMITTERS, npn)
             for code in (0, CODE_MAX)]
    table(["device", "emitters", "Ic mA", "uA/emitter", "mA/um2", "Vbe V", "fT GHz",
           "gm mS", "gm ext mS", "1/gm ext", "Cin fF"], rows)
    peak, current = npn.peak_ft()
    print(f"Peak fT {peak:.0f} GHz at {current * 1e3:.2f} mA per emitter. gm ext is Re(y21) and includes re.")


def print_mirrors(npn):
    title("Mirror ratios")
    rows = []
    for name, rf, reference, emitters_rf in (("Q1 / Qr1", "Ic1", "I1", Q1_EMITTERS), ("Q3 / Qr2", "Ic2", "I2", Q3_EMITTERS)):
        ratio = emitters_rf / REFERENCE_EMITTERS
        rows.append([name, f"{emitters_rf} : {REFERENCE_EMITTERS}", f"{ratio:g}", f"{rf} = {ratio:g} {reference}"])
    rows.append(["PMOS I1 / IREF", "by width", f"{I1 / IREF:g}", "I1 = 1.5 mA"])
    rows.append(["DAC unit / IREF", "by width", f"{UNIT_CURRENT / IREF:g}", f"Iu = {UNIT_CURRENT * 1e6:g} uA"])
    table(["pair", "emitters", "ratio", "result"], rows)

    beta_q1 = npn.at(IC1 / Q1_EMITTERS, "beta")
    drop = IC1 / beta_q1 * RTIN
    print("Each reference base resistor is its RF side's base resistance times the ratio,")
    print(f"so Qr1 takes 2 x Rtin = {2 * RTIN:.0f} ohm and Qr2 takes 2.5 x RB2.")
    print(f"Q1 base current {IC1 / beta_q1 * 1e6:.1f} uA drops {drop * 1e3:.2f} mV across Rtin.")
    low, high = tier2_current(0), tier2_current(CODE_MAX)
    share = REFERENCE_EMITTERS / Q3_EMITTERS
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
    print(f"Headroom does not bind. Vsd sits near VCC - Vbe ({VCC_MIN - VBE_COLD:.2f} V at worst, less the DAC switch)")
    print(f"against Vsd sat {vsd_sat:.2f} V, so gm/ID is set low for matching. The diode's Vsg of {vsg:.2f} V")
    print(f"puts IREF near VCC - {vsg:.2f} V.")
    print(f"A diode of 12 whole units gives Iu = {IREF / 12 * 1e6:.2f} uA where integer units are wanted.")


def print_dac():
    title("Trim DAC and tier-2 current")
    rows = []
    for code in CODES_SHOWN:
        units = FIXED_UNITS + code
        rows.append([code, units, f"{units * UNIT_CURRENT * 1e6:.1f}", f"{tier2_current(code) * 1e3:.3f}",
                     f"{math.log(units / (FIXED_UNITS + CENTRE_CODE)):+.3f}"])
    table(["code", "units", "I2 uA", "Ic2 mA", "ln(I/I12)"], rows)
    print(f"{FIXED_UNITS} fixed units and binary 1, 2, 4, 8, 16, each unit Iu = {UNIT_CURRENT * 1e6:g} uA.")


def print_divider():
    title(f"Cascode-base divider ({DIVIDER_CURRENT * 1e3:g} mA at {VCC_NOMINAL} V)")
    total = VCC_NOMINAL / DIVIDER_CURRENT
    segments = [("VCC to VCAS2", 1 - TAP2_RATIO), ("VCAS2 to VCAS1", TAP2_RATIO - TAP1_RATIO), ("VCAS1 to VSS", TAP1_RATIO)]
    table(["plain string", "ohm", "squares"],
          [[name, f"{share * total:.0f}", f"{share * total / RPPD_SHEET:.2f}"] for name, share in segments])

    collector1_drop = IC1 * RINT / 2
    rows = []
    for option, diode, tap1, tap2 in (("plain", False, TAP1_RATIO, TAP2_RATIO),
                                      ("diode", True, DIODE_TAP1_RATIO, DIODE_TAP2_RATIO)):
        for tier, ratio, drop in ((1, tap1, collector1_drop), (2, tap2, 0.0)):
            def tap(vcc, vbe):
                return vbe + ratio * (vcc - vbe) if diode else ratio * vcc

            ce_hot = tap(VCC_MAX, VBE_HOT) - VBE_HOT
            cb_cold = VCC_MAX - drop - tap(VCC_MAX, VBE_COLD) + VBE_COLD
            low = min(tap(VCC_MIN, VBE_COLD) - VBE_COLD, VCC_MIN - drop - tap(VCC_MIN, VBE_HOT) + VBE_HOT)
            rows.append([option, tier, f"{ratio:.2f}", f"{tap(VCC_MAX, 0.82):.3f}",
                         f"{VCE_LIMIT - ce_hot:.3f}", f"{VCE_LIMIT - cb_cold:.3f}", f"{low:.3f}"])
    table(["tap", "tier", "ratio", "VCAS at 2.625", "CE hot margin", "CB cold margin", "Vce min at 2.375"], rows)
    print(f"Margins are to Vce = {VCE_LIMIT} V at {VCC_MAX} V with Vbe {VBE_HOT} V hot and {VBE_COLD} V cold.")
    print("The diode tap is Vbe + ratio (VCC - Vbe), from an npn13G2 diode at the foot of the string.")


def print_gain(npn):
    title(f"Gain at 10 GHz, code {CENTRE_CODE}")
    ic2 = tier2_current(CENTRE_CODE)
    gm1 = Q1_EMITTERS * npn.at(IC1 / Q1_EMITTERS, "gm_ext_ms") * 1e-3
    gm2 = Q3_EMITTERS * npn.at(ic2 / Q3_EMITTERS, "gm_ext_ms") * 1e-3
    load = RL * ROUT / (RL + ROUT)
    factors = [
        ("Input division 2 Rtin/(Rs + Rtin)", 2 * RTIN / (RS + RTIN)),
        (f"Tier 1, Gm1 Rint/2, Gm1 = {gm1 * 1e3:.1f} mS", gm1 * RINT / 2),
        ("Line transfer H (budget value)", LINE_TRANSFER_10GHZ),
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
    print(f"Trim reach about code {CENTRE_CODE}: {span[0]:+.2f} / {span[1]:+.2f} dB, largest step {step:.2f} dB (code 0 to 1).")
    print("Gm is Re(y21) of the table and leaves out the Cc divider and line loss.")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the first-cut sizes of the M-SSDA blocks.")
    parser.add_argument("--tables", type=pathlib.Path, default=TABLES, help="folder of the generated tables")
    arguments = parser.parse_args(argv)

    try:
        npn = NpnTable(arguments.tables / "npn13g2_ft.csv")
        pmos = MosTable(arguments.tables / "sg13_hv_pmos_gmid.csv")
        print_bipolar(npn)
        print_mirrors(npn)
        print_pmos(pmos)
        print_dac()
        print_divider()
        print_gain(npn)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
