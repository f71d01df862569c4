"""ngspice runs on the sky130A models, shared by the comparator studies."""

import os
import re
import subprocess
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import tech

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "double_tail_comparator.limits.toml"
BENCHES = ROOT / "benches"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class SimulationError(RuntimeError):
    pass


# kit and corners

def limits_table(path=LIMITS, what="corner table"):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"cannot read the {what} {path}: {error}") from None


def corners(path=LIMITS):
    table = limits_table(path)
    found = {}
    for entry in table.get("corner", []):
        try:
            found[entry["name"]] = {"process": entry["process"], "temp": float(entry["temp"]),
                                    "res": entry.get("res", "nom"), "cap": entry.get("cap", "nom")}
        except KeyError as error:
            raise SimulationError(f"corner in {path} lacks {error}") from None
    if not found:
        raise SimulationError(f"no corners in {path}")
    return found


def models():
    return Path(tech.pdk_root()) / "libs.tech" / "combined"


def header(corner, vdd, seed=None):
    """Model sections for one corner, with mismatch drawn from seed when one is given."""
    base = models()
    lines = [f"* {corner['process']}, {vdd} V, {corner['temp']:g} C",
             f".param MC_MM_SWITCH={0 if seed is None else 1}",
             ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    for name in (f"continuous/parameters_fet_{corner['process']}.spice",
                 f"continuous/parameters_res_{corner['res']}.spice",
                 f"continuous/parameters_cap_{corner['cap']}.spice",
                 "continuous/models_global.spice", "continuous/models_fet.spice",
                 f"corners/{corner['process']}.spice"):
        path = base / name
        if not path.is_file():
            raise SimulationError(f"kit file missing: {path}")
        lines.append(f".include {path}")
    lines += [f".option seed={1 if seed is None else seed}", f".temp {corner['temp']:g}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def coefficients():
    """Threshold mismatch of each device in V um, from the kit's own model parameters."""
    path = models() / "continuous" / "models_global.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the kit's mismatch parameters {path}: {error}") from None
    found = {}
    for kind in tech.DEVICES:
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{kind}\s*=\s*([-+\d.eE]+)", text)
        if not match:
            raise SimulationError(f"the kit gives no threshold mismatch for {kind}")
        found[kind] = float(match.group(1))
    return found


# decks and runs

def bench_body(name):
    """A deck of benches/ without its title line, to follow a header and a netlist."""
    path = BENCHES / f"{name}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the bench {path}: {error}") from None
    return text.split("\n", 1)[1]


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def simulate(deck, folder, needs):
    """Run one deck in its own folder and return the figures it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past 600 s in {folder}") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    found = figures(result.stdout)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lstrip().lower().startswith(("error", "pperror", "fatal"))]
    if errors:
        raise SimulationError(f"ngspice reported '{errors[0].strip()}' in {folder}")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} in {folder}")
    missing = [name for name in needs if name not in found]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not printed in {folder}")
    return found


def parallel(function, jobs, workers=None):
    workers = workers or max(1, min(len(jobs), os.cpu_count() or 1))
    with ProcessPoolExecutor(workers) as pool:
        return list(pool.map(function, jobs))
