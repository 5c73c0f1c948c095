"""ngspice runs for the benches."""

import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import soa

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dll.limits.toml"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EXTRACTED = ROOT / "build" / "extracted"

# Blocks in the order the top netlist needs them
BLOCKS = ["clk_rx", "delay_line", "phase_buf", "pd", "charge_pump", "vc_window", "tail_bias",
          "div2_cml", "cml2cmos", "div2_cmos", "clk_monitor", "pi_input", "pi"]

SOA = soa.EXCEEDED
FAILED = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                    r"doAnalyses: TRAN|failed!|Unable to open|no such vector", re.M)


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    vcml: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    seed: int = 1


def corners():
    """The sign-off corners, read from the limits file."""
    data = tomllib.loads(LIMITS.read_text())
    found = {}
    for entry in data["corner"]:
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                      float(entry["params"]["vcml"]), float(entry["temp"]),
                                      entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
    return found


def from_environment(default="tt"):
    """The corner that signoff gives a command bench, or the named one when run by hand.

    A corner that the limits file doesn't name (a crossing) is taken from signoff's variables alone, whose
    header then carries its model sections.
    """
    name = os.environ.get("SIGNOFF_CORNER", default)
    known = corners()
    if name not in known and "SIGNOFF_VDD" not in os.environ:
        raise SimulationError(f"corner {name} is not in {LIMITS.name}")
    corner = known.get(name) or Corner(name, os.environ.get("SIGNOFF_PROCESS", "tt"), 0.0, 0.0, 0.0)
    if "SIGNOFF_VDD" in os.environ:
        corner.vdd = float(os.environ["SIGNOFF_VDD"])
        corner.temp = float(os.environ["SIGNOFF_TEMP"])
        corner.vcml = float(os.environ["SIGNOFF_VCML"])
        corner.seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    return corner


def header_lines(corner):
    """Model and corner lines: signoff's header inside a sign-off run, else our own from the same corners."""
    if "SIGNOFF_HEADER" in os.environ:
        # A later .temp wins, so a bench can run the corner's models at another temperature
        return [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f".temp {corner.temp}"]
    models = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
             f".lib {models}/cornerMOShv.lib mos_{corner.process}",
             f".lib {models}/cornerRES.lib res_{corner.res}",
             f".lib {models}/cornerCAP.lib cap_{corner.cap}",
             f".lib {models}/cornerHBT.lib hbt_{corner.hbt}",
             f".lib {models}/cornerDIO.lib dio_{corner.process if corner.process in ('ss', 'ff') else 'tt'}",
             f".option seed={corner.seed} method=trap",
             f".temp {corner.temp}",
             f".param vdd={corner.vdd}",
             f".param vcml={corner.vcml}"]
    return [os.path.expandvars(line) for line in lines]


def netlist_lines(folder=None):
    """The block netlists: signoff's own copy in a sign-off run, else spice/ with the drawn blocks' extractions
    from build/extracted (or another folder for bring-up)."""
    if "SIGNOFF_NETLIST" in os.environ and folder is None:
        return [f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    base = Path(folder).resolve() if folder else ROOT / "spice"
    lines = []
    for name in BLOCKS:
        drawn = EXTRACTED / f"{name}.spice"
        if folder is None and drawn.exists():
            lines.append(f'.include "{drawn}"')
        elif (base / (name + ".sp")).exists():
            lines.append(f'.include "{base / (name + ".sp")}"')
    return lines


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "benches")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def bench_folder(bench, corner, fclk=None):
    """The run folder of a bench: signoff's own, or one under build/benches named after the bench and corner."""
    folder = run_folder()
    if "SIGNOFF_DIR" not in os.environ:
        suffix = f"_{fclk / 1e9:.2f}GHz" if fclk else ""
        folder = folder / f"{bench}_{corner.name}{suffix}"
        folder.mkdir(parents=True, exist_ok=True)
    return folder


def spiceinit(folder):
    """A start-up file beside the deck, when signoff has not set one up."""
    if "SPICE_USERINIT_DIR" in os.environ:
        return dict(os.environ)
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = sorted(Path(root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    text = "\n".join(lines) + "\n"
    start = folder / ".spiceinit"
    if not start.exists() or start.read_text() != text:
        # Written aside and moved in, so a run beside it never reads a half-written file
        aside = folder / f".spiceinit.{os.getpid()}"
        aside.write_text(text)
        os.replace(aside, start)
    return dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))


def time_line(name, cpu, wall):
    """A run's CPU and wall time as tools/cpu_times.py counts it; name is one word."""
    if not name or any(character.isspace() for character in name):
        raise SimulationError(f"a time line needs a name of one word, got {name!r}")
    return f"{name}: cpu time {cpu:.1f} s, wall time {wall:.1f} s"


def run(deck_text, name, folder, minutes=60, analysis="tran"):
    """Run one deck in ngspice, one thread, and return its log. Raise on any error or rating excess.

    Ratings are judged in a transient only, since an operating point passes through absurd bias points.
    """
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    environment = spiceinit(folder)
    print(f"{name}: started", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice had not finished after {minutes} minutes") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    print(time_line(name, cpu, time.monotonic() - start), flush=True)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    bad = [line.strip() for line in text.splitlines() if FAILED.search(line)]
    if bad:
        raise SimulationError(f"{name}: {bad[0]}; see {log}")
    if analysis == "op":
        return text, cpu
    parts = soa.transients(text)
    if not parts:
        raise SimulationError(f"{name}: no transient solution in the log; see {log}")
    excess = [line.strip() for part in parts for line in part.splitlines() if SOA.search(line)]
    if excess:
        raise SimulationError(f"{name}: device rating exceeded ({excess[0]}); see {log}")
    return text, cpu


def measured(text, name):
    """A value printed as 'name = number' by meas or print; a missing one is an error."""
    match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise SimulationError(f"no value for {name} in the log")
    return float(match[1])


def figure(name, value):
    """Print one figure for signoff, as 'name = number'."""
    print(f"{name} = {value:.6g}", flush=True)


def fail(message):
    print(f"failed: {message}", file=sys.stderr, flush=True)
    sys.exit(1)
