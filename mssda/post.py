# ==============================================================================
# post.py    Figures of the plain benches from their written data
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from mssda import measure
from mssda.simulate import provenance

CODES = range(32)
ROUTES = ("1e-15", "0.05e-9", "0.1e-9", "0.15e-9", "0.2e-9")
ROUTE_CODES = (0, 12, 31)
RETURNS = ("0.01e-12", "5e-12", "10e-12", "15e-12", "20e-12")


def source(folder):
    """Which cells of the run are extracted and which are schematic."""
    netlist = Path(os.environ.get("SIGNOFF_NETLIST") or folder / "cells.spice")
    if not netlist.is_file():
        raise measure.MeasureError(f"no netlist {netlist} to say what was simulated")
    return provenance(netlist.read_text())


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR unset")
    return Path(folder)


# ------------------------------------------------------------------------------
# Stability over the trim codes
# ------------------------------------------------------------------------------

def worst_stability(paths, low=0.1e9, high=100e9):
    """Least K and largest |Delta| over several sweeps, with where they fall."""
    worst_k = (np.inf, None, None)
    worst_delta = (-np.inf, None, None)
    for label, path in paths:
        freq, s = measure.read_s2p(path)
        inside = measure.band_mask(freq, low, high)
        k, delta = measure.rollett(s[inside])
        index = int(np.argmin(k))
        if k[index] < worst_k[0]:
            worst_k = (float(k[index]), label, float(freq[inside][index]))
        index = int(np.argmax(delta))
        if delta[index] > worst_delta[0]:
            worst_delta = (float(delta[index]), label, float(freq[inside][index]))
    return worst_k, worst_delta


def stability(folder):
    worst_k, worst_delta = worst_stability(
        (code, folder / f"stab_code{code}.s2p") for code in CODES)

    print(f"note: {source(folder)}; {len(CODES)} codes; least K at code {worst_k[1]}, "
          f"{worst_k[2] / 1e9:.3g} GHz; largest |Delta| at code {worst_delta[1]}, "
          f"{worst_delta[2] / 1e9:.3g} GHz")
    print(f"k_min = {worst_k[0]:.6g}")
    print(f"delta_max = {worst_delta[0]:.6g}")


def route_sweep(folder):
    for route in ROUTES:
        worst_k, worst_delta = worst_stability(
            (code, folder / f"route{route}_code{code}.s2p") for code in ROUTE_CODES)
        henry = float(route)
        print(f"note: {source(folder)}; route {henry * 1e9:.2f} nH: least K {worst_k[0]:.4g} at code "
              f"{worst_k[1]}, {worst_k[2] / 1e9:.3g} GHz; largest |Delta| {worst_delta[0]:.3g}")
        print(f"k_min_route{henry * 1e12:.0f}p = {worst_k[0]:.6g}")


def return_sweep(folder):
    for value in RETURNS:
        freq, s = measure.read_s2p(folder / f"return{value}.s2p")
        figures = measure.small_signal(freq, s)
        henry = float(value)
        print(f"note: {source(folder)}; tier-1 return {henry * 1e12:.0f} pH: "
              f"S11 {figures['s11_max_db']:.2f} dB, mean S21 {figures['s21_mean_db']:.2f} dB, "
              f"flatness {figures['s21_dev_db']:.2f} dB")
        tag = f"{henry * 1e12:.0f}p"
        print(f"s11_max_db_return{tag} = {figures['s11_max_db']:.6g}")
        print(f"s21_mean_db_return{tag} = {figures['s21_mean_db']:.6g}")
        print(f"s21_dev_db_return{tag} = {figures['s21_dev_db']:.6g}")


# ------------------------------------------------------------------------------
# Supply power after power-up
# ------------------------------------------------------------------------------

def read_table(path, names):
    path = Path(path)
    try:
        header = path.read_text().splitlines()[0].split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, IndexError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    missing = [name for name in names if name not in header]
    if missing or data.shape[1] != len(header) or data.shape[0] < 2:
        raise measure.MeasureError(f"{path} lacks {', '.join(missing) or 'data'}")
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path} holds a NaN or an infinity")
    return {name: data[:, header.index(name)] for name in names}


def settling_index(time, current, window=1e-6, tolerance=1e-3):
    """First sample from which the current moves less than tolerance over window.

    The change is taken against the final current, and every later sample must
    hold as well.
    """
    time, current = measure.checked(time, current)
    later = np.searchsorted(time, time + window * (1 - 1e-9))
    usable = later < time.size
    if not np.any(usable):
        raise measure.MeasureError("record is shorter than the settling window")
    change = np.full(time.size, np.inf)
    change[usable] = np.abs(current[later[usable]] - current[usable])
    bound = tolerance * abs(current[-1])
    failing = np.nonzero(usable & (change > bound))[0]
    start = 0 if failing.size == 0 else failing[-1] + 1
    if start >= time.size or not usable[start]:
        raise measure.MeasureError("supply current never settles within the record")
    return int(later[start])


def power(folder):
    table = read_table(folder / "power.data", ["time", "supply", "idd", "ic1", "vce_peak"])
    reading = settling_index(table["time"], table["idd"])
    pdc = table["supply"][reading] * table["idd"][reading] * 1e3

    print(f"note: {source(folder)}; supply ramp then reading at "
          f"{table['time'][reading] * 1e6:.3g} us, the first settled sample")
    print(f"pdc_mw = {pdc:.6g}")
    print(f"settle_us = {table['time'][reading] * 1e6:.6g}")
    print(f"ic1_ma = {table['ic1'][reading] * 1e3:.6g}")
    print(f"vce_peak_v = {np.max(table['vce_peak']):.6g}")


# ------------------------------------------------------------------------------
# Noise contributors
# ------------------------------------------------------------------------------

def read_listing(path):
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    for line in lines:
        if " = " not in line:
            continue
        name, value = line.rsplit(" = ", 1)
        try:
            values[name.strip()] = float(value)
        except ValueError as error:
            raise measure.MeasureError(f"unreadable line in {path}: {line}") from error
    return values


def noise_shares(values, source_ohm=50.0):
    """Share of the noise factor of each instance of the macro.

    ngspice lists every device's output noise density with one entry a
    source under it, so a device total is an entry that others extend.
    Lettered units of one device, such as the nine Q1 units XQ1A to XQ1I,
    are summed under one name.
    """
    if "inoise_spectrum" not in values:
        raise measure.MeasureError("listing has no inoise_spectrum")
    names = [name for name in values if name.startswith("onoise_")]
    totals = [name for name in names
              if any(other.startswith(name + "_") for other in names)]
    if not totals:
        raise measure.MeasureError("listing has no device contributions")

    groups = {}
    for name in totals:
        path = name.split(".")[1:-1]
        if path and path[0] == "xdut":
            path = path[1:]
        key = ".".join(path) or name
        groups[key] = groups.get(key, 0.0) + values[name] ** 2

    stems = {}
    for key in groups:
        stem = key[:-1] if key[-1].isalpha() and key[-2:-1].isdigit() else key
        stems.setdefault(stem, []).append(key)
    merged = {}
    for stem, keys in stems.items():
        label = stem + "*" if len(keys) > 1 else keys[0]
        merged[label] = sum(groups[key] for key in keys)

    excess = float(measure.noise_factor(values["inoise_spectrum"], source_ohm)) - 1
    total = sum(merged.values())
    return 1 + excess, {key: excess * value / total for key, value in merged.items()}


def noise(folder, rows=12):
    factor, shares = noise_shares(read_listing(folder / "noise_listing.txt"))
    print(f"note: {source(folder)}; noise factor {factor:.3f} at 10 GHz; source 1.000")
    for key, share in sorted(shares.items(), key=lambda item: -item[1])[:rows]:
        print(f"note: {key:<24s} {share:.3f}")
    print(f"f_10g = {factor:.6g}")


BENCHES = {"stab": stability, "route": route_sweep, "returns": return_sweep, "power": power,
           "noise": noise}


def main(argv=None):
    parser = argparse.ArgumentParser(description="M-SSDA bench post-processing")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](run_folder())
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
