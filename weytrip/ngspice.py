"""Running a bench deck by hand, outside signoff, at any process, supply and temperature.

The deck body is the bench as committed in benches/: it instantiates the cells by name and holds no
models. The kit's corner libraries, the temperature, vdd and the cells' netlists are added here, in
the same way that signoff adds them, so a hand run and a signoff run simulate the same circuit.
"""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the comparator pair as drawn, extracted by make (signoff extract), which make trip and make convert simulate
CMP_PAIR_EXTRACTED = ROOT / "build" / "extracted" / "cmp_pair.spice"
# the five leaf cells of the converter, the comparator pair as drawn
CONVERTER_CELLS = (CMP_PAIR_EXTRACTED, "ota", "mdac", "clkgen", "bias")
# sf and fs take typical passives, as in the crossings' corners
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}
CORNERS = {"tt": (1.2, 27.0), "ss": (1.08, -40.0), "ff": (1.32, 85.0)}
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"unable to open|undefined parameter|could not find a valid modelname", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def corner(process, vdd=None, temp=None):
    """Supply and temperature of a process corner as the configuration's corners pair them, unless given."""
    default_vdd, default_temp = CORNERS[process]
    return (default_vdd if vdd is None else vdd), (default_temp if temp is None else temp)


def corner_options(parser):
    """--corner, --vdd and --temp of a hand run."""
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS), help="process corner")
    parser.add_argument("--vdd", type=float, help="supply in V (default: the corner's)")
    parser.add_argument("--temp", type=float, help="temperature in C (default: the corner's)")


def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")


def header(process, vdd, temp, seed=None):
    """Model libraries of one corner, with mismatch when a seed is given."""
    if process not in PASSIVES:
        raise SimulationError(f"process {process!r} is not one of {', '.join(PASSIVES)}")
    models = kit_folder() / "models"
    end = "_mismatch" if seed else ""
    passive = PASSIVES[process]
    # the kit has diode corners for ss and ff only
    diode = process if process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}", "RES": f"res_{passive}{end}",
                "CAP": f"cap_{passive}{end}", "HBT": f"hbt_{passive}{end}",
                "DIO": f"dio_{diode}"}
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".option seed={seed or 1} method=gear reltol=1e-4", f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    osdi = sorted((kit_folder() / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def netlists(names):
    """Netlist files of the named cells under build/netlist; a path is taken as it is."""
    paths = [name if isinstance(name, Path) else ROOT / "build" / "netlist" / f"{name}.spice" for name in names]
    if missing := [path for path in paths if not path.is_file()]:
        raise SimulationError(f"no netlist {missing[0]}; run make first")
    return paths


def run(deck, folder, process, vdd, temp, cells, seed=None, params=None, minutes=10):
    """Run a bench deck in its own folder and return the log. Any ngspice error raises."""
    return execute(deck, folder, header(process, vdd, temp, seed), netlists(cells), params, minutes)


def run_signoff(deck, folder, params=None, minutes=10, seed=None):
    """Run a bench deck inside a signoff command or post script, on the corner and cells that signoff gives,
    and with the kit's mismatch models drawn from the seed when one is given."""
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError:
        raise SimulationError("SIGNOFF_NETLIST is not set, so this is no signoff run") from None
    if not netlist.is_file():
        raise SimulationError(f"signoff's netlist {netlist} is missing")
    header_text = signoff_header()
    if seed:
        header_text = mismatch(header_text, seed)
    return execute(deck, folder, header_text, [netlist], params, minutes)


def signoff_header():
    """The corner's models and options as signoff gives them: its header file for a command, and for a
    deck's post script the lines that it put ahead of the cells in the deck that it ran."""
    path = Path(os.environ.get("SIGNOFF_HEADER", ""))
    if path.is_file():
        return path.read_text()
    deck = Path(os.environ.get("SIGNOFF_DIR", ""), "run.sp")
    if not deck.is_file():
        raise SimulationError(f"signoff gave neither a header file nor a deck ({deck}) to take the corner from")
    lines = deck.read_text().split("\n")
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    head = lines[1:ends[0]] if ends else []
    if not head or not all(line.split()[0].lower() in ("*", ".lib", ".include", ".option", ".temp", ".param")
                           for line in head if line.strip()):
        raise SimulationError(f"{deck} does not begin with signoff's corner lines ahead of its cells")
    return "\n".join(head) + "\n"


def mismatch(header_text, seed):
    """A corner header with the mismatch sections of the kit's libraries and its own seed."""
    sections = re.compile(r"^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(?:_mismatch)?\s*$", re.I | re.M)
    text, count = sections.subn(lambda match: f"{match.group(1)}{match.group(2)}_mismatch", header_text)
    if count < 5:
        raise SimulationError(f"the corner header names {count} of the five libraries that have mismatch sections")
    text = re.sub(r"^(\.option\s.*?)\bseed=\d+", rf"\g<1>seed={seed}", text, flags=re.I | re.M)
    if not re.search(rf"^\.option\s.*\bseed={seed}\b", text, re.I | re.M):
        text += f".option seed={seed}\n"
    return text


def execute(deck, folder, header_text, cells, params=None, minutes=10):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = Path(deck).read_text().replace("$ROOT", str(ROOT)).split("\n")
    body = [lines[0], header_text]
    body += [f'.include "{path}"' for path in cells]
    body += [line for line in lines[1:] if line.strip().lower() != ".end"]
    body += [f".param {name}={value}" for name, value in (params or {}).items()]
    body.append(".end\n")
    path = folder / "run.sp"
    path.write_text("\n".join(body))
    spiceinit(folder)
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish {path} within {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode or ERRORS.search(log):
        found = ERRORS.search(log)
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {reason}; see {folder / 'run.log'}")
    return log


def measured(log, name, bench="the bench"):
    """The last value printed as "name = number" in a log."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.M | re.I)
    if not found:
        raise SimulationError(f"{bench} printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SimulationError(f"{bench} printed {name} = {found[-1]}, which is no finite number")
    return value
