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
FAILURE = re.compile(
    r"^\s*error\b|\berror:|aborted|timestep too small|singular matrix|"
    r"could not find|unknown subckt|no such vector|non-existent node",
    re.IGNORECASE | re.MULTILINE,
)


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
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    # --------------------------------------------------------------------------
    # Decks
    # --------------------------------------------------------------------------

    def deck(self, name, control, code, temp, vdd, tone=0.0, ramp=0.0):
        includes = [self.netlist, ROOT / "netlist/mssda.spice"]
        if "mssda_inductor" not in self.header:
            includes.insert(0, ROOT / "models/mssda_inductor.spice")
        text = [
            f"mssda {name}",
            self.header,
            f".temp {temp:g}",
            f".param vdd={vdd:g}",
            *[f".include {path}" for path in includes],
            f".param code={int(code)} tone={tone:g} ramp={ramp:g} reference=1",
            f".include {ROOT / 'benches/testbench.spice'}",
            *thermal_starts([self.netlist.read_text(), *[path.read_text() for path in
                             (ROOT / "netlist/mssda.spice", ROOT / "benches/testbench.spice")]]),
            ".control",
            control.strip(),
            ".endc",
            ".end",
        ]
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
        found = FAILURE.search(text)
        if result.returncode != 0 or found:
            reason = found.group(0) if found else f"exit {result.returncode}"
            raise SimulationError(f"{deck.name}: {reason}; see {log}")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise SimulationError(f"{deck.name} wrote no {output}; see {log}")
        return log

    # --------------------------------------------------------------------------
    # Analyses
    # --------------------------------------------------------------------------

    def sparameters(self, name, code, temp, vdd, start, stop, points):
        output = f"{name}.s2p"
        control = f"""
sp lin {points} {start:g} {stop:g} 0
let Rbase = 50
wrs2p {output}
"""
        self.run(self.deck(name, control, code, temp, vdd), [output])
        return self.folder / output

    def full(self, name, code, temp, vdd, tone_emf):
        """S-parameters 1 to 40 GHz, .noise 2 to 30 GHz and a 10 GHz tone."""
        control = f"""
sp lin 391 1e9 40e9 0
let Rbase = 50
wrs2p {name}.s2p
noise v(port2) Vport1 lin 57 2e9 30e9
setplot noise1
wrdata {name}.noise inoise_spectrum
tran 0.5p 3n
linearize v(port2)
wrdata {name}.tone v(port2)
"""
        outputs = [f"{name}.s2p", f"{name}.noise", f"{name}.tone"]
        self.run(self.deck(name, control, code, temp, vdd, tone=tone_emf), outputs)
        return [self.folder / output for output in outputs]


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
