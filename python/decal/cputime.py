"""ngspice CPU time of each bench in a signoff run, and the probe that records it."""

import os
import pathlib
import re
import sys

RECORD = "ngspice_cpu.txt"
TOTAL_BUDGET_MIN = 300
RUN_BUDGET_MIN = 15


# The ngspice 45 build here prints only elapsed time from `rusage`. The plain decks end with
# `shell python3 -m decal.cputime probe ngspice_cpu.txt`, which reads the user and system time of
# their ngspice process from the kernel; decal.spice.run records its own ngspice children.

def process_cpu_s(pid):
    """User plus system CPU seconds of process PID, and its command name and parent."""
    text = pathlib.Path(f"/proc/{pid}/stat").read_text()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    parent = int(fields[1])
    ticks = int(fields[11]) + int(fields[12])
    return ticks / os.sysconf("SC_CLK_TCK"), name, parent


def ngspice_ancestor_cpu_s(pid):
    """CPU seconds of the nearest ngspice process above PID."""
    while pid > 1:
        seconds, name, parent = process_cpu_s(pid)
        if name == "ngspice":
            return seconds
        pid = parent
    raise RuntimeError("no ngspice process above the probe")


def record(path, seconds):
    """Add one ngspice run's CPU seconds to the record file PATH."""
    with open(path, "a") as handle:
        handle.write(f"ngspice_cpu_s = {seconds:.2f}\n")


def probe(path):
    record(path, ngspice_ancestor_cpu_s(os.getppid()))


def run_seconds(folder):
    """ngspice CPU seconds recorded over one run folder, and how many ngspice logs lack one."""
    folder = pathlib.Path(folder)
    total, records = 0.0, 0
    for path in folder.rglob(RECORD):
        for line in path.read_text().splitlines():
            name, _, value = line.partition("=")
            if name.strip() != "ngspice_cpu_s":
                raise ValueError(f"{path}: unreadable line {line!r}")
            total += float(value)
            records += 1
    logs = sum(1 for log in folder.rglob("*.log")
               if re.search(r"^Circuit: ", log.read_text(errors="replace"), re.MULTILINE))
    return total, max(logs - records, 0), records


def bench_times(spec_folder):
    """Per bench: its runs as (name, seconds, unrecorded ngspice runs), total and largest."""
    result = {}
    for bench in sorted(p for p in pathlib.Path(spec_folder).iterdir() if p.is_dir()):
        runs = []
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            seconds, missing, _ = run_seconds(run)
            runs.append((run.name, seconds, missing))
        result[bench.name] = {
            "runs": runs,
            "total_s": sum(seconds for _, seconds, _ in runs),
            "max_s": max((seconds for _, seconds, _ in runs), default=0.0),
        }
    return result


def report(root):
    spec_folders = sorted(path for path in pathlib.Path(root).rglob("spec") if path.is_dir())
    if not spec_folders:
        print(f"no signoff run folders under {root}")
        return 1
    grand = 0.0
    over = []
    for spec_folder in spec_folders:
        label = spec_folder.parent.relative_to(root)
        print(f"{label}: ngspice CPU (user + system) of each run, one thread a run")
        print(f"{'bench':<12}{'run':<24}{'CPU min':>10}")
        benches = bench_times(spec_folder)
        for name, entry in benches.items():
            for run, seconds, missing in entry["runs"]:
                line = f"{name:<12}{run:<24}{seconds / 60:>10.1f}"
                if missing:
                    line += f"  ({missing} ngspice runs recorded no time)"
                if seconds > RUN_BUDGET_MIN * 60:
                    line += f"  over {RUN_BUDGET_MIN} min"
                    over.append(f"{label} {name} {run}: {seconds / 60:.1f} min")
                print(line)
        print(f"{'bench':<12}{'runs':>6}{'total min':>12}{'longest min':>14}")
        for name, entry in benches.items():
            print(f"{name:<12}{len(entry['runs']):>6}{entry['total_s'] / 60:>12.1f}{entry['max_s'] / 60:>14.1f}")
            grand += entry["total_s"]
    minutes = grand / 60
    print(f"total ngspice CPU: {minutes:.1f} min against a budget of {TOTAL_BUDGET_MIN} min; "
          f"at least {minutes / 8:.1f} min of wall time on eight cores and {minutes / 2:.1f} on two")
    for entry in over:
        print(f"over the {RUN_BUDGET_MIN} min a run: {entry}")
    return 0


def main(argv):
    if len(argv) == 3 and argv[1] == "probe":
        probe(argv[2])
        return 0
    return report(pathlib.Path(argv[1] if len(argv) > 1 else "build/signoff"))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
