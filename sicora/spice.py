# ---------------------------------------------------------------------------
# sicora/spice.py   ngspice runs and waveform files for the benches
# ---------------------------------------------------------------------------
import os
import re
import subprocess
from array import array
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELL_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# corners for runs outside signoff (the README's conversion)
CORNERS = {
    "tt":   {"process": "tt", "vdd": 1.2,  "temp": 27,  "res": "typ", "cap": "typ"},
    "slow": {"process": "ss", "vdd": 1.0,  "temp": -20, "res": "wcs", "cap": "wcs"},
    "fast": {"process": "ff", "vdd": 1.32, "temp": 85,  "res": "bcs", "cap": "bcs"},
}

SPICEINIT = """\
set ngbehavior=hsa
set num_threads=1
osdi '{osdi}/psp103.osdi'
osdi '{osdi}/psp103_nqs.osdi'
osdi '{osdi}/r3_cmc.osdi'
osdi '{osdi}/mosvar.osdi'
"""

FATAL = re.compile(r"(?i)(^error|\berror\b:|timestep too small|singular matrix|"
                   r"could not find a valid modelname|unknown subckt|fatal|aborted)")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\b")


class SimulationError(RuntimeError):
    pass


class Setup:
    """Models and cells for one run: from signoff's files, or built here for a named corner."""

    def __init__(self, header: str, netlist: str, corner: dict):
        self.header = header
        self.netlist = netlist
        self.corner = corner

    @classmethod
    def from_environment(cls, default_corner="tt", cells=()):
        if "SIGNOFF_HEADER" in os.environ:
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            corner = {
                "process": os.environ["SIGNOFF_PROCESS"],
                "vdd": float(os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"]),
                "name": os.environ.get("SIGNOFF_CORNER", "?"),
                "vref": float(os.environ.get("SIGNOFF_VREF", 0.9)),
                "vcm": float(os.environ.get("SIGNOFF_VCM", 0.45)),
            }
            return cls(header, netlist, corner)
        return cls.standalone(default_corner, cells)

    @classmethod
    def standalone(cls, name, cells=(), temp=None, vdd=None):
        corner = dict(CORNERS[name])
        corner["name"] = name
        corner["vref"], corner["vcm"] = 0.9, 0.45
        if temp is not None:
            corner["temp"] = temp
        if vdd is not None:
            corner["vdd"] = vdd
        header = "\n".join([
            f"* {name} standalone",
            f".lib {MODELS}/cornerMOSlv.lib mos_{corner['process']}",
            f".lib {MODELS}/cornerMOShv.lib mos_{corner['process']}",
            f".lib {MODELS}/cornerRES.lib res_{corner['res']}",
            f".lib {MODELS}/cornerCAP.lib cap_{corner['cap']}",
            f".lib {MODELS}/cornerDIO.lib dio_tt",
            f".temp {corner['temp']}",
            f".param vdd={corner['vdd']}",
            f".param vref={corner['vref']}",
            f".param vcm={corner['vcm']}",
        ]) + "\n"
        netlist = "\n".join(Path(ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
                            for cell in cells)
        return cls(header, netlist, corner)


def workdir() -> Path:
    path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs")
    path.mkdir(parents=True, exist_ok=True)
    return path


def run_folder() -> Path:
    """The folder of a deck bench's run, for its post script."""
    if not os.environ.get("SIGNOFF_DIR"):
        raise SimulationError("SIGNOFF_DIR not set: run through signoff")
    return Path(os.environ["SIGNOFF_DIR"])


def corner_levels() -> dict:
    """vdd, vref and vcm of the run's corner, for a post script."""
    try:
        return {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("vdd", "vref", "vcm")}
    except (KeyError, ValueError) as exc:
        raise SimulationError(f"corner level missing or unreadable: {exc}") from exc


def run(deck: str, name: str, directory: Path | None = None) -> dict:
    """Run one deck in batch mode; return every 'name = value' line it printed."""
    directory = Path(directory or workdir())
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(SPICEINIT.format(osdi=KIT / "libs.tech" / "ngspice" / "osdi"))
    deck_path = directory / f"{name}.sp"
    log_path = directory / f"{name}.log"
    deck_path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=directory, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {log_path}")
    for line in log.splitlines():
        if FATAL.search(line) and "warning" not in line.lower():
            raise SimulationError(f"{name}: {line.strip()} (see {log_path})")
    return parse_figures(log)


def parse_figures(log: str) -> dict:
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def read_figures(path: Path) -> dict:
    """Every 'name = number' line of a file that a deck printed; any other line is an error."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise SimulationError(f"{path}: not readable ({exc.strerror})") from exc
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if not match or line[match.end():].strip():
            raise SimulationError(f"{path}: unparsed line {line!r}")
        figures[match.group(1).lower()] = float(match.group(2))
    if not figures:
        raise SimulationError(f"{path}: no figures")
    return figures


def read_wrdata(path: Path):
    """Columns of an ngspice wrdata file as a list of float lists (x, y pairs kept as written)."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise SimulationError(f"{path}: not readable ({exc.strerror})") from exc
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(f) for f in fields])
        except ValueError as exc:
            raise SimulationError(f"{path}: unparsed line {line!r}") from exc
    if not rows:
        raise SimulationError(f"{path}: no data")
    return rows


def read_raw(path: Path) -> dict:
    """Vectors of a binary ngspice raw file of real data, by name; v(node) becomes node."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: not a binary raw file")

    # header
    fields, names, listing = {}, [], False
    for line in data[:marker].decode("ascii", "replace").splitlines():
        if listing:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        listing = key.strip() == "Variables"
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as exc:
        raise SimulationError(f"{path}: no variable or point count") from exc
    if "complex" in fields.get("Flags", "") or count != len(names) or count < 2 or points < 1:
        raise SimulationError(f"{path}: garbled header")

    # body, written point by point in the machine's byte order
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SimulationError(f"{path}: {len(body)} bytes for {points} points of {count} vectors")
    values = array("d")
    values.frombytes(body)
    vectors = {}
    for index, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = values[index::count]
    return vectors
