"""CPU time of each bench in a signoff run, from the ngspice logs of its run folders."""

import pathlib
import re
import sys

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
LOADING = re.compile(r"Netlist loading time = ([0-9.eE+-]+)")


def run_seconds(folder):
    """CPU seconds that ngspice reported over every log in one run folder, or None."""
    total = 0.0
    found = False
    for log in sorted(pathlib.Path(folder).rglob("*.log")):
        text = log.read_text(errors="replace")
        for pattern in (ANALYSIS, LOADING):
            for match in pattern.finditer(text):
                total += float(match.group(1))
                found = True
    return total if found else None


def bench_times(spec_folder):
    """Per bench: runs, runs without a time, total and largest CPU seconds."""
    result = {}
    for bench in sorted(p for p in pathlib.Path(spec_folder).iterdir() if p.is_dir()):
        runs = [p for p in bench.iterdir() if p.is_dir()]
        times = [run_seconds(run) for run in runs]
        known = [t for t in times if t is not None]
        result[bench.name] = {
            "runs": len(runs),
            "unrecorded": len(times) - len(known),
            "total_s": sum(known),
            "max_s": max(known) if known else None,
        }
    return result


def main(argv):
    root = pathlib.Path(argv[1] if len(argv) > 1 else "build/signoff")
    spec_folders = sorted(root.glob("*/spec"))
    if not spec_folders:
        print(f"no signoff run folders under {root}")
        return 1
    for spec_folder in spec_folders:
        print(f"{spec_folder.parent.name}: ngspice CPU time by bench (one thread a run)")
        print(f"{'bench':<12}{'runs':>6}{'total min':>12}{'longest min':>14}")
        for name, entry in bench_times(spec_folder).items():
            longest = "-" if entry["max_s"] is None else f"{entry['max_s'] / 60:.1f}"
            line = f"{name:<12}{entry['runs']:>6}{entry['total_s'] / 60:>12.1f}{longest:>14}"
            if entry["unrecorded"]:
                line += f"  ({entry['unrecorded']} runs printed no time)"
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
