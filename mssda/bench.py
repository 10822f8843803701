# ==============================================================================
# bench.py    Trim-then-measure bench commands of the macro
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

from mssda import measure, post, trim
from mssda.simulate import SWEEP, SimulationError, Workspace, provenance, read_columns

TRIM_TEMP = 27.0
TRIM_VDD = 2.5
CENTRE_CODE = 12
TONE_EMF = 2e-3


def corner_conditions():
    try:
        return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SimulationError("SIGNOFF_TEMP or SIGNOFF_VDD unset or unreadable") from error


class Trimmer:
    """Production trim at 27 C and 2.5 V on the sample of the workspace."""

    def __init__(self, workspace):
        self.workspace = workspace
        self.gains = {}

    def touchstone(self, code, temp=TRIM_TEMP, vdd=TRIM_VDD):
        tag = f"code{code:02d}_{temp:g}c_{vdd:g}v".replace("-", "m").replace(".", "p")
        return self.workspace.sparameters(tag, code, temp, vdd, 9e9, 11e9, 3)

    def measure(self, code):
        if code not in self.gains:
            self.gains[code] = trim.read_gain_db(self.touchstone(code))
        return self.gains[code]

    def run(self):
        paths = [self.touchstone(code) for code in trim.CODES]
        for code, path in zip(trim.CODES, paths):
            self.gains[code] = trim.read_gain_db(path)
        return trim.trim(*paths, self.measure)


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def note(workspace, code, temp, vdd):
    print(f"note: {provenance(workspace.netlist.read_text())}; trimmed at {TRIM_TEMP:g} C "
          f"and {TRIM_VDD:g} V to code {code}, measured at {temp:g} C and {vdd:g} V, "
          f"{workspace.summary()}")


def amp(workspace):
    temp, vdd = corner_conditions()
    result = Trimmer(workspace).run()
    s2p, noise, tone = workspace.full("measure", result.code, temp, vdd, TONE_EMF)

    freq, s = measure.read_s2p(s2p)
    figures = measure.small_signal(freq, s)
    noise_freq, inoise = read_columns(noise)
    figures["nf_avg_db"] = measure.nf_average_db(noise_freq, inoise)
    time, output = read_columns(tone)
    figures["tone_gain_db"] = measure.tone_gain_db(time, output, TONE_EMF, 10e9)

    note(workspace, result.code, temp, vdd)
    print_figure("code", result.code)
    for name in ("tone_gain_db", "s21_10g_db", "s21_mean_db", "s21_dev_db", "s11_max_db",
                 "s22_max_db", "nf_avg_db", "gd_var_ps"):
        print_figure(name, figures[name])


def small(workspace):
    temp, vdd = corner_conditions()
    result = Trimmer(workspace).run()
    s2p = workspace.sparameters("measure", result.code, temp, vdd, *SWEEP)
    figures = measure.small_signal(*measure.read_s2p(s2p))

    note(workspace, result.code, temp, vdd)
    print_figure("code", result.code)
    for name in ("s21_10g_db", "s21_mean_db", "s21_dev_db", "s11_max_db", "s22_max_db",
                 "gd_var_ps"):
        print_figure(name, figures[name])


def trim_bench(workspace):
    temp, vdd = corner_conditions()
    trimmer = Trimmer(workspace)
    result = trimmer.run()
    untrimmed = trimmer.measure(CENTRE_CODE)
    if (temp, vdd) == (TRIM_TEMP, TRIM_VDD):
        held = trimmer.measure(result.code)
    else:
        held = trim.read_gain_db(trimmer.touchstone(result.code, temp, vdd))

    print(f"note: {provenance(workspace.netlist.read_text())}; trimmed at {TRIM_TEMP:g} C "
          f"and {TRIM_VDD:g} V to code {result.code} "
          f"({'pass' if result.passed else 'failed part'}), held at "
          f"{temp:g} C and {vdd:g} V, {workspace.summary()}")
    print_figure("code", result.code)
    print_figure("err_db", abs(result.error_db))
    print_figure("held_err_db", abs(held - trim.TARGET_DB))
    print_figure("untrimmed_db", untrimmed)


def plain(workspace, template, post_bench=None):
    deck = workspace.plain(Path(template))
    log = workspace.run(deck, [])
    print(f"note: {provenance(workspace.netlist.read_text())}; "
          f"{workspace.dropped} instances with every pin on one net left out, "
          f"{workspace.summary()}")
    print(log.read_text(), end="")
    if post_bench:
        post.BENCHES[post_bench](workspace.folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="M-SSDA bench commands")
    parser.add_argument("bench", choices=["amp", "small", "trim", "deck"])
    parser.add_argument("template", nargs="?", help="deck with {units ...} probes, for deck")
    parser.add_argument("--post", choices=sorted(post.BENCHES), help="figures from the deck's data")
    args = parser.parse_args(argv)
    try:
        workspace = Workspace.from_environment()
        if args.bench == "deck":
            if not args.template:
                raise SimulationError("deck needs a template")
            plain(workspace, args.template, args.post)
        else:
            {"amp": amp, "small": small, "trim": trim_bench}[args.bench](workspace)
    except (SimulationError, measure.MeasureError, trim.TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
