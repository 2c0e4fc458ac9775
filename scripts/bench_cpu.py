#!/usr/bin/env python3
"""Print the CPU time of every ngspice run under a signoff run folder, a line per bench.

Each bench deck ends with 'rusage totalcputime', so the run.log beside its run.sp holds the line
'Total elapsed time (seconds) = N', ngspice's own time of that run on its one thread.
A run over 120 s (the CI budget of 2 CPU minutes a run) is printed as over budget but does
not fail, because CPU seconds change with the machine and its load. A run.log without the
line fails, unless the run stopped with an ngspice error, which the signoff verdict judges
already; such runs are listed as not timed.

usage: bench_cpu.py BUILD/SIGNOFF/NAME
"""
import pathlib
import re
import sys

LIMIT_S = 120.0
TIME = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)
ABORTED = re.compile(r"simulation\(s\) aborted|Error|error:", re.M)


def main(folder):
    root = pathlib.Path(folder)
    # an ngspice run folder holds its deck beside its log; signoff's own logs have none
    logs = sorted(log for log in root.rglob("run.log") if (log.parent / "run.sp").exists())
    if not logs:
        sys.exit(f"bench_cpu: no ngspice run under {root}")
    benches = {}
    failed = False
    for log in logs:
        parts = log.relative_to(root).parts
        # .../spec/BENCH/CORNER[_sample_N]/run.log, possibly under a fault's copy
        bench = "/".join(parts[:-2])
        text = log.read_text(errors="replace")
        match = TIME.search(text)
        entry = benches.setdefault(bench, {"runs": 0, "total": 0.0, "max": 0.0, "untimed": []})
        if match:
            seconds = float(match.group(1))
            entry["runs"] += 1
            entry["total"] += seconds
            entry["max"] = max(entry["max"], seconds)
            if seconds > LIMIT_S:
                print(f"bench_cpu: {log} took {seconds:.1f} s, over {LIMIT_S:.0f} s (printed only)")
        elif ABORTED.search(text):
            entry["untimed"].append(log.parent.name)
        else:
            print(f"bench_cpu: {log} has no time line and no ngspice error")
            failed = True
    print(f"{'bench':50s} {'runs':>5s} {'total s':>9s} {'max s':>7s}  untimed (stopped by an error)")
    for bench, entry in benches.items():
        untimed = ", ".join(entry["untimed"]) or "-"
        print(f"{bench:50s} {entry['runs']:5d} {entry['total']:9.1f} {entry['max']:7.1f}  {untimed}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
