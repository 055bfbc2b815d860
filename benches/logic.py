"""Unknown outputs of the search logic after reset, in Icarus, on the RTL and on the flow's gate netlist."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "decal_search.sv"
TESTBENCH = ROOT / "rtl" / "tb" / "decal_search_reset_tb.sv"
GATES = ROOT / "build" / "logic" / "flow" / "decal_search.v"
TOP = "decal_search_reset_tb"

KNOWN = (
    re.compile(r"unknown after reset: (?P<output>\S+)"),
    re.compile(r"searches_done = (?P<searches>\d+)"),
    re.compile(r"reset_unknowns = (?P<unknowns>\d+)"),
    re.compile(r"\S+: \$finish called at \d+ \(\w+\)"),
)


class BenchError(Exception):
    pass


def cell_models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT names no kit")
    folder = pathlib.Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]


def result(log):
    """Unknown outputs and finished searches from the testbench's output."""
    found = {"output": [], "searches": [], "unknowns": []}
    for line in log.splitlines():
        line = line.strip()
        if not line:
            continue
        for pattern in KNOWN:
            match = pattern.fullmatch(line)
            if match:
                for key, value in match.groupdict().items():
                    found[key].append(value)
                break
        else:
            raise BenchError(f"unparsed line: {line!r}")
    if len(found["unknowns"]) != 1 or len(found["searches"]) != 1:
        raise BenchError("the testbench did not finish with one count of unknowns and of searches")
    unknowns = int(found["unknowns"][0])
    if unknowns != len(found["output"]):
        raise BenchError(f"{unknowns} unknown outputs counted and {len(found['output'])} named")
    if int(found["searches"][0]) < 1:
        raise BenchError("no search reached DONE, so the outputs were never exercised")
    return unknowns, found["output"]


def simulate(view, design, folder):
    image = folder / f"{view}.vvp"
    sources = [design, TESTBENCH] + cell_models()
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", TOP] + [str(path) for path in sources],
                              capture_output=True, text=True)
    (folder / f"{view}_iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on the {view} view, see {folder / f'{view}_iverilog.log'}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{view}_vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on the {view} view with status {run.returncode}")
    return result(run.stdout + run.stderr)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR names no run folder")
    folder = pathlib.Path(folder)
    if GATES.is_file() and GATES.stat().st_mtime < RTL.stat().st_mtime:
        raise BenchError(f"{GATES} is older than {RTL} (make logic)")

    total = 0
    for view, design in (("rtl", RTL), ("gates", GATES)):
        unknowns, outputs = simulate(view, design, folder)
        print(f"{view}: {unknowns} unknown outputs after reset" + (f" ({', '.join(outputs)})" if outputs else ""))
        total += unknowns
    print(f"reset_unknowns = {total}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
