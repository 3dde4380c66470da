#!/usr/bin/env python3
import argparse
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/alodac.toml"
LIMITS = "signoff/alodac.limits.toml"

# CROSSINGS
# (name, corner, AVDD or None for the corner's own, temperature or None for the corner's own)
CROSSINGS = [
    ("slow, cold, AVDD 3.6 V", "slow_cold", 3.6, None),
    ("fast, hot, AVDD 3.0 V", "fast_hot", 3.0, None),
    ("slow, hot", "slow_cold", None, 125),
    ("fast, cold", "fast_hot", None, -40),
]
DVDD = [1.08, 1.32]

# BENCHES
# Every transient of the whole circuit, and each block's shortest bench, longest first.
BENCHES = {
    "function": "whole circuit through the decoder, both ranges and both RANGE edges",
    "settle": "whole core, full-scale steps in both ranges",
    "glitch": "whole circuit through the decoder, ten code changes",
    "supply": "whole circuit through the decoder, code 128",
    "crossing": "drivers and range switch on the whole core",
    "ratio": "reference, bias, array, range switch (DC)",
    "compliance": "array headroom",
}


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def settings(bench, corner, avdd, temp, dvdd):
    """--at settings of one run, leaving out those equal to the corner's own."""
    result = {}
    if avdd is not None:
        # the crossing bench runs AVDD at 6.6 V less the corner's supply
        result["vdd"] = round(6.6 - avdd, 3) if bench == "crossing" else avdd
    if temp is not None:
        result["temp"] = temp
    result["dvdd"] = dvdd
    own = {"vdd": corner["vdd"], "temp": corner["temp"], "dvdd": corner["params"]["dvdd"]}
    return {name: value for name, value in result.items() if value != own[name]}


def runs():
    known = corners()
    result = []
    for name, corner, avdd, temp in CROSSINGS:
        for dvdd in DVDD:
            for bench in BENCHES:
                at = settings(bench, known[corner], avdd, temp, dvdd)
                supply = at.get("vdd", known[corner]["vdd"])
                seen = round(6.6 - supply, 3) if bench == "crossing" else supply
                tag = "_".join([bench, corner] + [f"{key}{value:g}" for key, value in at.items()])
                result.append({"crossing": name, "corner": corner, "avdd": seen, "dvdd": dvdd, "bench": bench,
                               "at": at, "tag": tag})
    return result


def command(run, log):
    words = ["signoff", "sim", CONFIG, run["bench"], "--corner", run["corner"], "--out", str(log / run["tag"])]
    for key, value in run["at"].items():
        words += ["--at", f"{key}={value:g}"]
    return words


def simulate(run, log, commit):
    words = command(run, log)
    (log / f"{run['tag']}.commit").write_text(commit + "\n")
    with open(log / f"{run['tag']}.log", "w") as output:
        output.write(" ".join(words) + "\n")
        output.flush()
        code = subprocess.run(words, stdout=output, stderr=subprocess.STDOUT).returncode
    (log / f"{run['tag']}.exit").write_text(f"{code}\n")
    return collect(run, log)


def collect(run, log):
    words = command(run, log)
    status = log / f"{run['tag']}.exit"
    code = int(status.read_text()) if status.is_file() else None
    table = log / run["tag"] / "spec" / "table.md"
    rows = table.read_text().splitlines()[2:] if table.is_file() else []
    logged = log / f"{run['tag']}.log"
    text = logged.read_text().splitlines() if logged.is_file() else []
    figures = next((line for line in text[1:] if line.startswith(run["bench"] + " ")), None)
    started = log / f"{run['tag']}.commit"
    commit = started.read_text().strip() if started.is_file() else None
    return {**run, "code": code, "rows": rows, "figures": figures, "words": words, "commit": commit}


def held_corners():
    """Corners of the rows that hold at fewer than all, keyed by the words the table shows."""
    result = {}
    for path in (LIMITS, CONFIG):
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if "corners" in row:
                    result[row.get("about", row["name"])] = row["corners"]
    return result


def status(row):
    """The last cell of a table row: met, missed or not measured, and how."""
    return row.strip().strip("|").split("|")[-1].strip()


def note(results, commit):
    lines = [
        "# Crossing runs",
        "",
        "Every transient of the whole circuit and each block's shortest bench were run once at the crossings "
        "of process, temperature and supply that the specification's ranges allow, outside CI. A run that "
        "stops before its end prints no figures and is listed as a failure. The crossing bench sets AVDD to 6.6 V "
        f"less the corner's supply, so its runs ask for the crossed value. Run by `make crossings`, last at commit "
        f"{commit}, and each run names the commit it started from. The array is its extracted netlist in every run. "
        "The sign-off calls a figure "
        "'on the schematic' because the reference, bias, range switch and drivers are not drawn.",
        "",
        "| Bench | What it runs |",
        "|---|---|",
    ]
    lines += [f"| {bench} | {blocks} |" for bench, blocks in BENCHES.items()]
    lines += ["", "The crossing of passives against transistors (slow transistors with best-case passives, and the "
              "reverse) is not run, because a corner ties its resistor and capacitor corner to its process and "
              "`signoff sim --at` moves only the supply, the temperature and parameters. The kit passives in the "
              "analog core are the output bus wires (6 Ohm and 60 fF to each pin), the drivers' MIM feedthrough "
              "capacitors and the array's supply mesh (the kit's Rparasitic), whose drop the ratio runs below print "
              "as mesh_drop_mv against its 0.1 mV row."]
    lines += ["", "## Runs", "", "| Crossing | AVDD (V) | DVDD (V) | Bench | Command | Commit | Exit |",
              "|---|---|---|---|---|---|---|"]
    for result in results:
        words = " ".join(word for word in result["words"] if not word.startswith("build/") and word != "--out")
        code = "not recorded" if result["code"] is None else result["code"]
        lines.append(f"| {result['crossing']} | {result['avdd']:g} | {result['dvdd']:g} | {result['bench']} | "
                     f"`{words}` | {result.get('commit') or 'not recorded'} | {code} |")

    lines += ["", "## Figures", ""]
    for result in results:
        lines.append(f"- {result['figures'] or result['tag'] + ': no figures printed'}")

    lines += ["", "## Rows", "", "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
              "|---|---|---|---|---|---|---|---|"]
    for result in results:
        lines += result["rows"]

    lines += ["", "## Failures", ""]
    failed = [(result, row) for result in results for row in result["rows"] if not status(row).startswith("met")]
    broken = [result for result in results if not result["rows"] or result["figures"] is None]
    fewer = held_corners()
    for result, row in failed:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        if status(row).startswith("not measured"):
            line = f"- {cells[0]}: not measured in {result['tag']}, whose run stopped before its end."
        else:
            line = f"- {cells[0]}: {cells[2]} {cells[3]} against {cells[1]}, at {cells[4]}."
            if "(stretch)" in status(row):
                line += " A stretch goal, which gates nothing."
            elif cells[0] in fewer and result["corner"] not in fewer[cells[0]]:
                line += f" The row holds at {', '.join(fewer[cells[0]])} only, so this miss does not bind."
        lines.append(line)
    for result in broken:
        lines.append(f"- {result['tag']}: the run printed no figures or rows (exit {result['code']}).")
    if not failed and not broken:
        lines.append("No run missed a row.")
    return "\n".join(lines) + "\n", bool(failed or broken)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--log", default="build/crossings")
    parser.add_argument("--note", default="doc/crossings.md")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", help="run only the benches or runs (tags) named, with commas between them")
    parser.add_argument("--no-run", action="store_true", help="write the note from the runs already logged")
    options = parser.parse_args()

    log = Path(options.log)
    log.mkdir(parents=True, exist_ok=True)
    if options.no_run:
        commit = (log / "commit.txt").read_text().strip()
    else:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        if subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".", ":!" + options.note]).returncode:
            commit += " with uncommitted changes"
        (log / "commit.txt").write_text(commit + "\n")

        named = set(options.only.split(",")) if options.only else None
        chosen = [run for run in runs() if not named or {run["bench"], run["tag"]} & named]
        # longest benches first, so that the slots finish together
        chosen.sort(key=lambda run: list(BENCHES).index(run["bench"]))
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            list(pool.map(lambda run: simulate(run, log, commit), chosen))

    # the note covers every run logged, runs of earlier invocations with their own commits
    results = [collect(run, log) for run in runs()]
    text, failed = note(results, commit)
    Path(options.note).write_text(text)
    print(text)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
