"""Run ngspice on the SG13G2 kit, inside a signoff run or on its own."""

import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time
import tomllib

import numpy as np

from decal import cputime

ROOT = pathlib.Path(__file__).resolve().parents[2]
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELL_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
LIMITS = ROOT / "signoff" / "decal.limits.toml"


STARTED = time.monotonic()


class SimulationError(RuntimeError):
    pass


def progress(text):
    """A progress line on stderr, stamped with the wall time since the bench imported this module."""
    print(f"[{(time.monotonic() - STARTED) / 60:6.2f} min] {text}", file=sys.stderr, flush=True)


def corners():
    """The locked corners, by name."""
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def corner_header(name):
    """Model and temperature lines for one corner, as signoff writes them without mismatch."""
    corner = corners()[name]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    dio = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}[corner["process"]]
    return "\n".join([
        f"* {name}, {corner['vdd']} V, {corner['temp']} C",
        f".lib {MODELS}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerDIO.lib {dio}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        "",
    ])


def signoff_context():
    """Header, cell netlist, folder and supply of the current signoff command run."""
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SimulationError(f"not inside a signoff command bench: {missing} is unset") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return {
        "header": header,
        "netlist": netlist,
        "folder": folder,
        "vdd": vdd,
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
    }


def run(deck, folder, name="run", timeout=4 * 3600):
    """Write DECK as FOLDER/NAME.sp, run ngspice in batch mode there and return its log.

    The kit's OSDI models are loaded from a .spiceinit beside the deck, because a bare
    ngspice reads no kit set-up. Any ngspice error, a failed measure or a time-out raises.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), HOME=str(folder))
    log_path = folder / f"{name}.log"
    title = deck.split("\n", 1)[0].strip()
    progress(f"ngspice {name} ({title}) starts")
    began = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log_file:
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                                  stdout=log_file, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{path} ran past {timeout} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    cputime.record(folder / cputime.RECORD, seconds)
    progress(f"ngspice {name} ends after {(time.monotonic() - began) / 60:.2f} min, "
             f"{seconds / 60:.2f} CPU min")
    log = log_path.read_text(errors="replace")
    bad = [line for line in log.splitlines()
           if line.lower().startswith("error") or "failed!" in line
           or "simulation interrupted" in line.lower() or "timestep too small" in line]
    if done.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {done.returncode}"
        raise SimulationError(f"{path}: {detail}")
    return log


def load_wrdata(path, columns):
    """Read an ngspice wrdata file of COLUMNS vectors into a dict of arrays, time first.

    wrdata writes a scale column before every vector, so the file holds 2 x COLUMNS numbers a row.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 2:
        raise SimulationError(f"{path} has {data.shape[1]} columns, {2 * len(columns)} expected")
    result = {"time": data[:, 0]}
    for index, column in enumerate(columns):
        result[column] = data[:, 2 * index + 1]
    return result


def printed(log, name):
    """The value printed as 'NAME = number' in an ngspice log."""
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                return float(parts[1].split()[0])
            except (ValueError, IndexError):
                break
    raise SimulationError(f"no value printed for {name}")
