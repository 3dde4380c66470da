#!/usr/bin/env python3
"""How long the long simulations took in the last clean-clone CI run, and the line make prints before each.

    run_times.py write SIGNOFF_DIR TIME_LOG --commit C --date D --out doc/run_times.tsv
    run_times.py say all | sim BENCH CORNER | check | config signoff/NAME.toml

write reads a finished run: every run folder under SIGNOFF_DIR/NAME (one ngspice thread or one
tool a folder, so its wall time, from the first to the last file time in it, is its CPU time)
and the /usr/bin/time -v report of the whole .ci/run. say reads the table that write made.
"""
import argparse
import collections
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "doc" / "run_times.tsv"
COLUMNS = ["config", "run", "corner", "runs", "wall_min", "cpu_min"]
CORES = 8
MAIN_CONFIG = "alodac"


# WRITE
# A run: a bench at a corner or sample, a cell's extraction, a planted fault (its build and its own
# sign-off run), or any other folder of its own at the top, such as drc. The sign-off's netlists,
# spice setup and tables are written between runs and are no run.
RUN = re.compile(r"^(?:spec/(?P<bench>[^/]+)/(?P<corner>[^/]+)|cells/[^/]+|faults/[^/]+"
                 r"|(?!(?:spec|cells|faults|netlists|spice)$)[^/]+)$")


def run_folders(config_dir):
    """(key, corner, minutes, start, end) of every run under a configuration's folder, its time
    spanning the files of its whole subtree."""
    spans = {}
    for folder, _, files in os.walk(config_dir):
        parts = Path(folder).relative_to(config_dir).parts
        run = next((parts[:depth] for depth in range(1, len(parts) + 1)
                    if RUN.match("/".join(parts[:depth]))), None)
        if run is None or not files:
            continue
        times = [os.path.getmtime(os.path.join(folder, name)) for name in files]
        start, end = spans.get(run, (min(times), max(times)))
        spans[run] = (min(start, *times), max(end, *times))
    for run, (start, end) in sorted(spans.items()):
        found = RUN.match("/".join(run))
        if found["bench"]:
            key, corner = found["bench"], re.sub(r"_sample_\d+$", "", found["corner"])
        else:
            key, corner = "/".join(run), "-"
        yield key, corner, (end - start) / 60, start, end


def time_log(path):
    """Wall and CPU minutes from a /usr/bin/time -v report."""
    text = Path(path).read_text()
    wall = re.search(r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): ([\d:.]+)", text)
    user = re.search(r"User time \(seconds\): ([\d.]+)", text)
    system = re.search(r"System time \(seconds\): ([\d.]+)", text)
    if not (wall and user and system):
        sys.exit(f"run_times: {path} has no /usr/bin/time -v report")
    seconds = 0.0
    for field in wall.group(1).split(":"):
        seconds = seconds * 60 + float(field)
    return seconds / 60, (float(user.group(1)) + float(system.group(1))) / 60


def write(args):
    rows = []
    configs = sorted(path for path in Path(args.signoff_dir).iterdir() if path.is_dir())
    if not configs:
        sys.exit(f"run_times: no configuration folder under {args.signoff_dir}")
    for config_dir in configs:
        groups = collections.defaultdict(list)
        starts, ends = [], []
        for key, corner, minutes, start, end in run_folders(config_dir):
            groups[(key, corner)].append(minutes)
            starts.append(start)
            ends.append(end)
        if not groups:
            sys.exit(f"run_times: {config_dir} holds no run")
        every = [minutes for runs in groups.values() for minutes in runs]
        rows.append([config_dir.name, "*", "-", len(every), (max(ends) - min(starts)) / 60, sum(every)])
        for (key, corner), runs in sorted(groups.items()):
            rows.append([config_dir.name, key, corner, len(runs), max(runs), sum(runs)])
    wall, cpu = time_log(args.time_log)
    rows.insert(0, ["*", "*", "-", "-", wall, cpu])
    lines = [
        f"# Minutes in the clean-clone CI run of commit {args.commit} on {args.date} (.ci/run with an empty HOME under",
        "# /usr/bin/time, which calls make check), written by scripts/run_times.py from that run's build/signoff and",
        "# its time report; not edited by hand. wall_min of a group is its longest run, cpu_min the sum of its runs;",
        "# the first row is the whole CI run, each config row with run * is that signoff run as a whole.",
        "\t".join(COLUMNS),
    ]
    for row in rows:
        lines.append("\t".join(f"{value:.2f}" if isinstance(value, float) else str(value) for value in row))
    Path(args.out).write_text("\n".join(lines) + "\n")


# SAY
def read_table(path=TABLE):
    """The rows and the run's commit and date, or an exit naming what is wrong."""
    if not path.exists():
        sys.exit(f"run_times: no table of run times at {path}")
    text = path.read_text()
    source = re.search(r"commit (\w+) on ([\d-]+)", text)
    body = [line for line in text.splitlines() if line and not line.startswith("#")]
    if not source or not body or body[0].split("\t") != COLUMNS:
        sys.exit(f"run_times: {path} is not a table that run_times.py wrote")
    rows = {}
    for line in body[1:]:
        fields = line.split("\t")
        if len(fields) != len(COLUMNS):
            sys.exit(f"run_times: {path}: cannot read {line!r}")
        config, run, corner, runs, wall, cpu = fields
        rows[(config, run, corner)] = (runs, float(wall), float(cpu))
    return rows, f"clean-clone CI run of commit {source.group(1)} on {source.group(2)}"


def minutes(value):
    return f"{value:.0f} minutes" if value >= 10 else f"{max(value, 0.1):.1f} minutes"


def bench_time(rows, bench, corner, cores):
    """Wall minutes of one bench at one corner with the array extracted first, or None."""
    if (MAIN_CONFIG, bench, corner) not in rows:
        return None
    runs, longest, cpu = rows[(MAIN_CONFIG, bench, corner)]
    extraction = sum(wall for (config, run, _), (_, wall, _) in rows.items()
                     if config == MAIN_CONFIG and run.startswith("cells/"))
    return extraction + max(longest, cpu / cores), int(runs)


def say(words, path=TABLE):
    what = words[0] if words else ""
    if what == "all" and len(words) == 1:
        head = "make: the function bench at tt, the whole circuit through the decoder"
    elif what == "sim" and len(words) == 3:
        head = f"make sim: {words[1]} at {words[2]}"
    elif what == "check" and len(words) == 1:
        head = "make check: pytest, the layout rules, then signoff run on both configurations"
    elif what == "config" and len(words) == 2:
        head = f"signoff run {words[1]}"
    else:
        sys.exit(f"run_times: cannot say {' '.join(words)!r}")
    rows, source = read_table(Path(path))

    if what == "all":
        found = bench_time(rows, "function", "tt", 1)
        return f"{head}, about {minutes(found[0])} on one core ({source})" if found else f"{head}: not timed in the {source}"
    if what == "sim":
        bench, corner = words[1], words[2]
        found = bench_time(rows, bench, corner, CORES)
        if found:
            runs = f"{found[1]} run{'s' if found[1] > 1 else ''}"
            return f"{head}, {runs}, about {minutes(found[0])} on {CORES} cores ({source})"
        corners = sorted(corner for config, run, corner in rows if config == MAIN_CONFIG and run == bench)
        ran = f"it ran at {', '.join(corners)}" if corners else "it did not run"
        return f"{head}: not timed, {ran} in the {source}"
    if what == "check":
        _, wall, cpu = rows[("*", "*", "-")]
        return f"{head}, about {minutes(wall)} and {math.ceil(cpu)} CPU-min on {CORES} cores ({source})"
    name = Path(words[1]).stem
    if (name, "*", "-") not in rows:
        return f"{head}: not timed in the {source}"
    runs, wall, cpu = rows[(name, "*", "-")]
    return f"{head}: {runs} runs, about {minutes(wall)} and {math.ceil(cpu)} CPU-min on {CORES} cores ({source})"


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("write")
    writer.add_argument("signoff_dir")
    writer.add_argument("time_log")
    writer.add_argument("--commit", required=True)
    writer.add_argument("--date", required=True)
    writer.add_argument("--out", default=str(TABLE))
    sayer = commands.add_parser("say")
    sayer.add_argument("--table", default=str(TABLE))
    sayer.add_argument("words", nargs="+")
    args = parser.parse_args()
    if args.command == "write":
        write(args)
    else:
        print(say(args.words, args.table), flush=True)


if __name__ == "__main__":
    main()
