# ==============================================================================
# generate.py    Kit device tables for first-cut sizing
# ==============================================================================

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

TEMPERATURE_C = 27

NPN_VCE = 1.2
NPN_EMITTER_WIDTH_UM = 0.07
NPN_EMITTER_LENGTH_UM = 0.90
NPN_EMITTER_AREA_UM2 = NPN_EMITTER_WIDTH_UM * NPN_EMITTER_LENGTH_UM
NPN_POINTS_PER_DECADE = 20
NPN_IC_FIRST = 10e-6
NPN_IC_LAST = 5e-3
NPN_GM_FREQUENCY = 1e9
NPN_FT_FREQUENCY = 5e9

MOS_VDS = 1.0
MOS_WIDTH_UM = 10.0
MOS_LENGTHS_UM = (0.45, 1.0, 2.0, 4.0)
MOS_VGS_FIRST = 0.20
MOS_VGS_LAST = 1.60
MOS_VGS_STEP = 0.02

# Single-finger junction geometry, the same as the kit computes when as is
# left out. It is given explicitly, as on every MOS of the project.
MOS_DIFFUSION_LENGTH_UM = 0.34

SIGNIFICANT_DIGITS = 5

OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# ngspice can exit with 0 after a failed analysis, so its log is searched too.
LOG_FAULTS = re.compile(r"error|abort|too small|singular|no convergence|unknown model", re.IGNORECASE)


class TableError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Kit and simulator
# ------------------------------------------------------------------------------

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    kit = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not kit.is_dir():
        raise TableError(f"no ngspice folder in the kit at {kit}")
    return kit


def spiceinit_text(kit):
    lines = ["set num_threads=1"]
    for name in OSDI_FILES:
        path = kit / "osdi" / name
        if not path.is_file():
            raise TableError(f"missing OSDI file {path}")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def run_ngspice(deck, outputs, kit):
    with tempfile.TemporaryDirectory(prefix="mssda_tables_") as folder:
        run = pathlib.Path(folder)
        (run / ".spiceinit").write_text(spiceinit_text(kit))
        (run / "table.cir").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "table.cir"], cwd=run,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        if result.returncode != 0:
            raise TableError(f"ngspice exited with {result.returncode}\n{log[-3000:]}")
        fault = LOG_FAULTS.search(log)
        if fault:
            raise TableError(f"ngspice reported '{fault.group(0)}'\n{log[-3000:]}")

        tables = {}
        for name, width in outputs.items():
            path = run / name
            if not path.is_file():
                raise TableError(f"ngspice wrote no {name}\n{log[-3000:]}")
            tables[name] = read_columns(path, width)
        return tables


def read_columns(path, width):
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise TableError(f"unreadable line in {path.name}: {line!r}") from error
        if len(fields) != width:
            raise TableError(f"{path.name} has {len(fields)} columns where {width} were written: {line!r}")
    if not rows:
        raise TableError(f"{path.name} is empty")
    return rows


# ------------------------------------------------------------------------------
# npn13G2 fT against collector current
# ------------------------------------------------------------------------------

def npn_currents():
    count = round(NPN_POINTS_PER_DECADE * math.log10(NPN_IC_LAST / NPN_IC_FIRST))
    return [NPN_IC_FIRST * 10 ** (k / NPN_POINTS_PER_DECADE) for k in range(count + 1)]


# The emitter is fed from a current source and held at AC ground, and the
# collector follows the emitter through a unity VCVS, so Vce stays exactly at
# NPN_VCE while the collector is AC-shorted for h21.
def npn_deck(kit, emitter_currents):
    lines = [
        "npn13G2 fT against collector current",
        f".lib {kit}/models/cornerHBT.lib hbt_typ",
        f".temp {TEMPERATURE_C}",
        "ie e ee dc 1e-4",
        "vee ee 0 -5",
        "ce e 0 1",
        "lb b bb 1e6",
        "vbb bb 0 0",
        "ib 0 b dc 0 ac 1",
        "ec cx 0 e 0 1",
        f"vcx cm cx {NPN_VCE}",
        "vm cm c 0",
        "xq c b e 0 npn13G2 Nx=1",
        ".control",
        "set wr_singlescale",
        "set appendwrite",
        "save i(vm) i(vbb) v(b) v(e) @q.xq.qnpn13g2[gm]",
    ]
    # This ngspice gives a single point for "ac lin 2", so three points are
    # run and the middle one is dropped.
    for current in emitter_currents:
        lines += [
            f"alter ie dc = {current:.9e}",
            "op",
            "let gmi = @q.xq.qnpn13g2[gm]",
            "wrdata op.txt i(vm) i(vbb) v(e) gmi",
            f"ac lin 3 {NPN_GM_FREQUENCY:.6e} {NPN_FT_FREQUENCY:.6e}",
            "let h21 = i(vm)",
            "let ftx = real(frequency)/imag(1/h21)",
            "let gmx = real(i(vm)/v(b))",
            "let cin = imag(1/v(b))/(2*pi*real(frequency))",
            "wrdata ac.txt ftx gmx cin",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def npn_table(kit):
    targets = npn_currents()

    # Second pass adds the first pass's base current, so Ic lands on the grid.
    first = run_ngspice(npn_deck(kit, targets), {"op.txt": 5}, kit)["op.txt"]
    if len(first) != len(targets):
        raise TableError("npn13G2 first pass lost points")
    emitter_currents = [target - row[2] for target, row in zip(targets, first)]
    second = run_ngspice(npn_deck(kit, emitter_currents), {"op.txt": 5, "ac.txt": 4}, kit)
    operating, small_signal = second["op.txt"], second["ac.txt"]
    if len(operating) != len(targets) or len(small_signal) != 3 * len(targets):
        raise TableError("npn13G2 second pass lost points")

    rows = []
    for k, op in enumerate(operating):
        ic, ib, vbe, gm_intrinsic = op[1], -op[2], -op[3], op[4]
        low, high = small_signal[3 * k], small_signal[3 * k + 2]
        if not (math.isclose(low[0], NPN_GM_FREQUENCY) and math.isclose(high[0], NPN_FT_FREQUENCY)):
            raise TableError("npn13G2 AC rows out of order")
        rows.append([
            ic * 1e3,
            ic * 1e3 / NPN_EMITTER_AREA_UM2,
            vbe,
            ic / ib,
            gm_intrinsic * 1e3,
            low[2] * 1e3,
            high[1] * 1e-9,
            high[3] * 1e15,
        ])
    return rows


NPN_COLUMNS = ["ic_ma", "jc_ma_um2", "vbe_v", "beta", "gm_ms", "gm_ext_ms", "ft_ghz", "cin_ff"]

NPN_NOTES = [
    f"npn13G2 Nx=1, hbt_typ, {TEMPERATURE_C} C, self-heating on, Vce = {NPN_VCE} V",
    f"jc is Ic over the drawn emitter {NPN_EMITTER_WIDTH_UM} x {NPN_EMITTER_LENGTH_UM} um",
    "vbe is external, gm_ms intrinsic (operating point), gm_ext_ms Re(y21) at 1 GHz",
    "ft_ghz is f / Im(1/h21) at 5 GHz, which equals f |h21| on the -20 dB/decade slope",
    "cin_ff is Im(y11) / omega at 5 GHz with the collector AC-shorted",
]


# ------------------------------------------------------------------------------
# sg13_hv gm/ID
# ------------------------------------------------------------------------------

def mos_deck(kit, device, length_um):
    sign = 1 if device == "sg13_hv_nmos" else -1
    width = MOS_WIDTH_UM
    area = width * MOS_DIFFUSION_LENGTH_UM
    perimeter = 2 * (width + MOS_DIFFUSION_LENGTH_UM)
    instance = f"@n.xm.n{device}"
    quantities = ["ids", "gm", "gds", "fug", "vdss"]
    saves = " ".join(f"{instance}[{name}]" for name in quantities)
    lets = [f"let {name}x = {instance}[{name}]" for name in quantities]
    return "\n".join([
        f"{device} gm/ID at L = {length_um} um",
        f".lib {kit}/models/cornerMOShv.lib mos_tt",
        f".temp {TEMPERATURE_C}",
        f"vd d 0 {sign * MOS_VDS}",
        "vg g 0 0",
        f"xm d g 0 0 {device} w={width}u l={length_um}u ng=1"
        f" as={area:.6g}p ad={area:.6g}p ps={perimeter:.6g}u pd={perimeter:.6g}u",
        ".control",
        "set wr_singlescale",
        f"save {saves}",
        f"dc vg {sign * MOS_VGS_FIRST} {sign * MOS_VGS_LAST} {sign * MOS_VGS_STEP}",
        *lets,
        "wrdata sweep.txt " + " ".join(f"{name}x" for name in quantities),
        ".endc",
        ".end",
        "",
    ])


def mos_table(kit, device):
    count = round((MOS_VGS_LAST - MOS_VGS_FIRST) / MOS_VGS_STEP) + 1
    rows = []
    for length in MOS_LENGTHS_UM:
        sweep = run_ngspice(mos_deck(kit, device, length), {"sweep.txt": 6}, kit)["sweep.txt"]
        if len(sweep) != count:
            raise TableError(f"{device} L = {length} um gave {len(sweep)} of {count} points")
        for vgs, ids, gm, gds, fug, vdss in sweep:
            ids, gm, gds = abs(ids), abs(gm), abs(gds)
            if ids <= 0:
                raise TableError(f"{device} L = {length} um has no drain current at {vgs} V")
            rows.append([
                length,
                abs(vgs),
                ids / MOS_WIDTH_UM * 1e6,
                gm / ids,
                gds / ids,
                gm / gds,
                fug * 1e-9,
                abs(vdss),
            ])
    return rows


MOS_COLUMNS = ["l_um", "vgs_v", "id_w_ua_um", "gm_id_per_v", "gds_id_per_v", "gm_gds", "ft_ghz", "vdsat_v"]


def mos_notes(device):
    polarity = "magnitudes, source and bulk at 0 V" if device == "sg13_hv_pmos" else "source and bulk at 0 V"
    return [
        f"{device}, mos_tt, {TEMPERATURE_C} C, |Vds| = {MOS_VDS} V, W = {MOS_WIDTH_UM} um, ng = 1, {polarity}",
        f"as = ad = W x {MOS_DIFFUSION_LENGTH_UM} um, ps = pd = 2 (W + {MOS_DIFFUSION_LENGTH_UM} um)",
        "ft_ghz is gm / (2 pi (Cgg + overlaps)), vdsat_v the model's saturation voltage",
    ]


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def number(value):
    if not math.isfinite(value):
        raise TableError(f"non-finite value {value}")
    text = f"{value:.{SIGNIFICANT_DIGITS}g}"
    return "0" if text == "-0" else text


def write_table(path, notes, columns, rows):
    lines = ["# Generated by mssda/tables/generate.py from the kit's models. Do not edit by hand."]
    lines += [f"# {note}" for note in notes]
    lines.append(",".join(columns))
    lines += [",".join(number(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate the npn13G2 fT and sg13_hv gm/ID tables.")
    parser.add_argument("--out", required=True, type=pathlib.Path, help="folder for the CSV tables")
    arguments = parser.parse_args(argv)

    try:
        kit = kit_folder()
        arguments.out.mkdir(parents=True, exist_ok=True)
        write_table(arguments.out / "npn13g2_ft.csv", NPN_NOTES, NPN_COLUMNS, npn_table(kit))
        for device, name in (("sg13_hv_nmos", "sg13_hv_nmos_gmid.csv"), ("sg13_hv_pmos", "sg13_hv_pmos_gmid.csv")):
            write_table(arguments.out / name, mos_notes(device), MOS_COLUMNS, mos_table(kit, device))
    except (TableError, OSError) as error:
        print(f"generate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
