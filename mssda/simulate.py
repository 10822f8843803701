# ==============================================================================
# simulate.py    ngspice decks of the macro under a sign-off header
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
AMPLIFIER = ROOT / "benches/amp.sp"
SWEEP = (1e9, 40e9, 391)

# ngspice's own words when an operating point falls back (cktop.c, optran.c)
# or a device's limiting function is handed a NaN
FALLBACK = (
    "Dynamic gmin stepping failed",
    "True gmin stepping failed",
    "spice3 gmin stepping failed",
    "gmin step failed",
    "source stepping failed",
    "Transient op started",
    "Transient op finished successfully",
    "Transient op failed",
    "received NaN",
)
FAILURE = re.compile(
    r"^\s*error\b|\berror:|aborted|timestep too small|singular matrix|"
    r"could not find|unknown subckt|no such vector|non-existent node|"
    + "|".join(re.escape(message) for message in FALLBACK),
    re.IGNORECASE | re.MULTILINE,
)
GMIN_STEPPING = re.compile(r"Starting (?:\w+ )?gmin stepping", re.IGNORECASE)
SOURCE_STEPPING = re.compile(r"Starting source stepping", re.IGNORECASE)

# The first three fields keep ngspice's first Newton attempt, gmin stepping and
# source stepping. The step size of 0 turns off the transient fallback that
# ngspice 45 takes when both steppings fail, so that such a run stops with an
# error instead of handing on a pseudo-transient end state as its operating
# point.
OPTRAN = "optran 1 1 1 0 10u 0"


class SimulationError(RuntimeError):
    pass


class Workspace:
    """One sign-off run folder, its process and mismatch header and its cells.

    The header's temperature and supply lines are dropped, so that each deck
    can set its own while keeping the corner's models and the sample's seed.
    """

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.netlist, self.dropped = inert_dropped(Path(netlist), self.folder / "netlist.spice")
        self.header = self._process_lines(Path(header))
        self.corner_header = Path(header).read_text()
        self.count = 0
        self.gmin = 0
        self.source = 0
        self._write_spiceinit()

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                   os.environ["SIGNOFF_NETLIST"])

    @staticmethod
    def _process_lines(path):
        if not path.is_file():
            raise SimulationError(f"no header {path}")
        kept = []
        for line in path.read_text().splitlines():
            word = line.strip().lower()
            if word.startswith(".temp") or re.match(r"\.param\s+vdd\s*=", word):
                continue
            kept.append(line)
        if not any(line.lower().startswith(".lib") for line in kept):
            raise SimulationError(f"header {path} loads no model library")
        return "\n".join(kept)

    def _write_spiceinit(self):
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        for name in OSDI:
            if not (kit / name).is_file():
                raise SimulationError(f"kit OSDI model {kit / name} is missing")
            lines.append(f"osdi {kit / name}")
        lines.append(OPTRAN)
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    # --------------------------------------------------------------------------
    # Decks
    # --------------------------------------------------------------------------

    def bench(self, template, name, temp, vdd, parameters, variables):
        """A bench deck written from a plain deck, under the header's process lines.

        The deck's .temp and .param vdd take the given conditions, each named
        .param its value, and each named control variable (set NAME = VALUE)
        its value, or it is left unset for None. Every given name must be in
        the deck. An include of cells.spice becomes the sign-off netlist, an
        include that the header already makes is dropped, and every npn13G2
        gets its thermal start ahead of the control section.
        """
        template = Path(template)
        lines = template.read_text().splitlines()
        values = {name.lower(): value for name, value in {"vdd": vdd, **parameters}.items()}
        missing = {*values, *variables}
        text = [lines[0], self.header]
        sources = []
        control = False
        for line in lines[1:]:
            words = line.split()
            keyword = words[0].lower() if words else ""
            if keyword == ".control":
                text += thermal_starts(sources)
                control = True
            elif keyword == ".temp":
                line = f".temp {temp:g}"
            elif keyword == ".param":
                line = assigned(line, values, missing)
            elif keyword == ".include":
                path = Path(words[1])
                if path.name == "cells.spice":
                    path = self.netlist
                elif path.name in self.header:
                    continue
                path = path if path.is_absolute() else ROOT / path
                if not path.is_file():
                    raise SimulationError(f"{template.name} includes {path}, which is missing")
                sources.append(path.read_text())
                line = f".include {path}"
            elif control and keyword == "set":
                found = re.match(r"\s*set\s+(\w+)\s*=", line, re.IGNORECASE)
                if found and found.group(1) in variables:
                    variable = found.group(1)
                    missing.discard(variable)
                    if variables[variable] is None:
                        continue
                    line = f"set {variable} = {variables[variable]}"
            text.append(line)
        if missing:
            raise SimulationError(f"{template.name} sets no {', '.join(sorted(missing))}")
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(text) + "\n")
        return path

    def plain(self, template):
        """A plain bench deck under the corner's own header, with its npn units found.

        Each {units CELL C B E} in the deck becomes the instance names of the
        npn13G2 units of CELL on those collector, base and emitter nets, as the
        sign-off netlist names them, so that a probe still reaches every emitter
        once the extraction has renamed them. The deck's own copy of a cell that
        the sign-off netlist holds is dropped, and every npn13G2 gets its
        thermal start.
        """
        netlist = self.netlist.read_text()
        cells = subcircuits(netlist)
        lines = template.read_text().splitlines()
        text = [lines[0], self.corner_header, f".include {self.netlist}"]
        sources = [netlist]
        for line in lines[1:]:
            include = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
            if include:
                path = Path(include.group(1))
                if path.stem.lower() in cells:
                    continue
                path = path if path.is_absolute() else ROOT / path
                if path.is_file() and ROOT in path.parents:
                    sources.append(path.read_text())
                line = f".include {path}"
            text.append(UNITS.sub(lambda found: " ".join(units(cells, *found.group(1).split())),
                                  line))
        sources.append("\n".join(text))
        control = next((index for index, line in enumerate(text)
                        if line.strip().lower() == ".control"), len(text))
        text[control:control] = thermal_starts(sources)
        path = self.folder / template.name
        path.write_text("\n".join(text) + "\n")
        return path

    def run(self, deck, outputs):
        log = deck.with_suffix(".log")
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    capture_output=True, text=True)
        except FileNotFoundError as error:
            raise SimulationError("ngspice is not installed") from error
        log.write_text(result.stdout + result.stderr)
        self.count += 1
        text = log.read_text()
        gmin, source = steppings(text)
        self.gmin += gmin
        self.source += source
        reason = scan(text)
        if result.returncode != 0 or reason:
            raise SimulationError(f"{deck.name}: {reason or f'exit {result.returncode}'}; see {log}")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise SimulationError(f"{deck.name} wrote no {output}; see {log}")
        return log

    def summary(self):
        return (f"{self.count} ngspice runs with {self.gmin} gmin and {self.source} "
                f"source steppings")

    # --------------------------------------------------------------------------
    # Analyses
    # --------------------------------------------------------------------------

    def amplifier(self, name, code, temp, vdd, sweep, tone_emf=None):
        """S-parameters of the amplifier bench at one code, and with a tone EMF
        also its noise run (2 to 30 GHz) and 10 GHz tone transient."""
        start, stop, points = sweep
        outputs = {"sweep_out": f"{name}.s2p", "noise_out": None, "tone_out": None}
        if tone_emf is not None:
            outputs.update(noise_out=f"{name}.noise", tone_out=f"{name}.tone")
        variables = {**outputs, "sweep_points": int(points), "sweep_start": f"{start:g}",
                     "sweep_stop": f"{stop:g}"}
        parameters = {"code": int(code), "tone": tone_emf or 0.0}
        deck = self.bench(AMPLIFIER, name, temp, vdd, parameters, variables)
        written = [output for output in outputs.values() if output]
        self.run(deck, written)
        return [self.folder / output for output in written]

    def sparameters(self, name, code, temp, vdd, start, stop, points):
        return self.amplifier(name, code, temp, vdd, (start, stop, points))[0]

    def full(self, name, code, temp, vdd, tone_emf):
        return self.amplifier(name, code, temp, vdd, SWEEP, tone_emf)


def scan(text):
    """The line of an ngspice log that voids its run, or None for a clean log."""
    found = FAILURE.search(text)
    if not found:
        return None
    start = text.rfind("\n", 0, found.start()) + 1
    end = text.find("\n", found.end())
    return text[start:end if end >= 0 else len(text)].strip()


def steppings(text):
    """Counts of gmin and of source stepping in an ngspice log."""
    return len(GMIN_STEPPING.findall(text)), len(SOURCE_STEPPING.findall(text))


def assigned(line, values, missing):
    """A .param line with the given values in place of its own."""
    def value(found):
        name = found.group(1)
        if name.lower() not in values:
            return found.group(0)
        missing.discard(name.lower())
        number = values[name.lower()]
        return f"{name}={number if isinstance(number, int) else format(number, 'g')}"

    return re.sub(r"(\w+)\s*=\s*(\S+)", value, line)


def model_index(words):
    """Index of an instance line's model or subcircuit name, its last word
    that is no parameter."""
    return max(index for index, word in enumerate(words) if "=" not in word)


def inert_dropped(source, target):
    """A copy of a netlist without the instances whose every pin is on one net.

    Such an instance (a row-end dummy of a drawn cell) carries no current and
    no signal, but an npn13G2 at zero current leaves the operating point to
    gmin stepping, whatever its thermal start. Returns the copy and the count
    of instances dropped.
    """
    if not source.is_file():
        raise SimulationError(f"no netlist {source}")
    kept = []
    dropped = 0
    for line in re.sub(r"\n\+", " ", source.read_text()).splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            model = model_index(words)
            nets = {word.lower() for word in words[1:model]}
            if model > 2 and len(nets) == 1:
                dropped += 1
                continue
        kept.append(line)
    target.write_text("\n".join(kept) + "\n")
    return target, dropped


UNITS = re.compile(r"\{units\s+([^}]*)\}")


def instances(text):
    """Instance lines of each subcircuit of a netlist and of its top level,
    continuations joined and lowered."""
    joined = re.sub(r"\n\+", " ", text)
    cells = {}
    top = []
    current = None
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = cells.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            (top if current is None else current).append([word.lower() for word in words])
    return cells, top


def subcircuits(text):
    """Instance lines of each subcircuit of a netlist."""
    return instances(text)[0]


def provenance(text):
    """Which cells of a netlist come from an extraction (wiring capacitors Cw0,
    Cw1 and so on) and which from their schematic."""
    extracted, schematic = [], []
    current = None
    wired = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current, wired = words[1], False
        elif keyword == ".ends" and current:
            (extracted if wired else schematic).append(current)
            current = None
        elif current and re.fullmatch(r"cw\d+", keyword):
            wired = True
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(extracted))
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    return "; ".join(parts)


def thermal_starts(texts):
    """A nodeset of zero rise on the thermal node of every npn13G2 under the
    top level of the given texts.

    The cells start their own thermal nodes on the schematic, but an extraction
    renames the units and drops the nodesets, and an npn13G2 left to find its
    own temperature can stop the operating point at a singular matrix.
    """
    cells = {}
    top = []
    for text in texts:
        found, outside = instances(text)
        for name, lines in found.items():
            cells.setdefault(name, lines)
        top.extend(outside)

    def model(words):
        return words[model_index(words)]

    starts = []

    def walk(path, cell, depth):
        if depth > 8:
            raise SimulationError(f"{path} nests too deep")
        for words in cells[cell]:
            name = model(words)
            if name == "npn13g2":
                starts.append(f"{path}.{words[0]}.t")
            elif name in cells:
                walk(f"{path}.{words[0]}", name, depth + 1)

    for words in top:
        name = model(words)
        if name == "npn13g2":
            starts.append(f"{words[0]}.t")
        elif name in cells:
            walk(words[0], name, 1)
    return [f".nodeset v({node})=0" for node in dict.fromkeys(starts)]


def units(cells, cell, collector, base, emitter):
    """Names of the npn13G2 instances of a cell on the given nets."""
    if cell.lower() not in cells:
        raise SimulationError(f"the netlist has no subcircuit {cell}")
    nets = [collector.lower(), base.lower(), emitter.lower()]
    found = []
    for words in cells[cell.lower()]:
        if words[model_index(words)] == "npn13g2" and words[1:4] == nets:
            found.append(words[0])
    if not found:
        raise SimulationError(f"{cell} has no npn13G2 on {' '.join(nets)}")
    return found


def read_columns(path, columns=2):
    """Two-column wrdata output: the scale and one vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] < columns:
        raise SimulationError(f"{path} holds too little data")
    return data[:, 0], data[:, 1]
