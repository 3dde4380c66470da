#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from multiprocessing import Pool

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from alodac_meas import model  # noqa: E402
from alodac_meas.linearity import endpoint_linearity, worst  # noqa: E402
from alodac_meas.wrdata import MeasurementError  # noqa: E402

CONFIG = "signoff/alodac.toml"
INL_LIMIT = 1.0
DNL_LIMIT = 0.5


# NETLISTS
# The sign-off writes the kit header and the listed cells (the extracted array) for a
# run. The model bench is run at each corner with two samples, the fewest that the
# sign-off takes, and each yield sample takes the first one's header with its own seed.

def corner_netlists(corner, work):
    folder = os.path.join(work, corner)
    header = os.path.join(folder, "header.spice")
    netlist = os.path.join(folder, "cells.spice")
    if os.path.isfile(header) and os.path.isfile(netlist):
        return header, netlist
    out = os.path.join(folder, "signoff")
    result = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "2", "-j", "2", "--out", out])
    run = os.path.join(out, "spec", "model", f"{corner}_sample_1")
    # A missed model row still leaves the netlists, and the yield goes on; signoff has printed the row.
    if not os.path.isfile(os.path.join(run, "cells.spice")):
        raise MeasurementError(f"{corner}: the model bench left no netlist in {run} (signoff exited with {result.returncode})")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(run, "header.spice"), header)
    shutil.copy(os.path.join(run, "cells.spice"), netlist)
    return header, netlist


def seeded_header(header, seed, path):
    with open(header) as handle:
        text = handle.read()
    text, count = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if count != 1 or "mismatch" not in text:
        raise MeasurementError(f"{header}: not a mismatch header with one seed")
    with open(path, "w") as handle:
        handle.write(text)


# ONE SAMPLE

def run_sample(job):
    corner, seed, header, netlist, work = job
    folder = os.path.abspath(os.path.join(work, corner, f"sample_{seed}"))
    record = os.path.join(folder, "result.json")
    if os.path.isfile(record):
        with open(record) as handle:
            kept = json.load(handle)
        if "error" not in kept:
            return kept

    os.makedirs(folder, exist_ok=True)
    before = os.times()
    result = {"corner": corner, "seed": seed}
    try:
        seeded_header(header, seed, os.path.join(folder, "header.spice"))
        values = {"ROOT": model.ROOT, "SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
                  "SIGNOFF_NETLIST": os.path.abspath(netlist)}
        model.characterise(folder, values)
        codes = model.run_model(folder)
        for tag, current in codes.items():
            inl, dnl, _ = endpoint_linearity(current)
            result[f"inl_{tag}"] = worst(inl)
            result[f"dnl_{tag}"] = worst(dnl)
    except MeasurementError as error:
        result["error"] = str(error)
    after = os.times()
    result["cpu_s"] = sum(after[i] - before[i] for i in range(4))     # own and children's user and system

    with open(record, "w") as handle:
        json.dump(result, handle)
    for name in os.listdir(folder):
        if name.endswith((".sp", ".vvp", ".spiceinit")) or name == "header.spice":
            os.remove(os.path.join(folder, name))
    return result


# SUMMARY

def statistics(values):
    values = np.asarray(values, dtype=float)
    return values.max(), values.mean(), values.mean() + 3 * values.std(ddof=1) if values.size > 1 else float("nan")


def summarise(results, corners, samples):
    lines = []
    for corner in corners:
        done = [r for r in results if r["corner"] == corner]
        good = [r for r in done if "error" not in r]
        failed = len(done) - len(good)
        for tag, label in (("hi", "1.0 mA"), ("lo", "200 uA")):
            if not good:
                lines.append(f"| {corner} | {label} | {len(done)} | {failed} | | | | | | | |")
                continue
            inl = [r[f"inl_{tag}"] for r in good]
            dnl = [r[f"dnl_{tag}"] for r in good]
            over = sum(1 for r in good if r[f"inl_{tag}"] > INL_LIMIT or r[f"dnl_{tag}"] > DNL_LIMIT)
            inl_worst, inl_mean, inl_3s = statistics(inl)
            dnl_worst, dnl_mean, dnl_3s = statistics(dnl)
            lines.append(f"| {corner} | {label} | {len(done)} | {failed} | {over} | {inl_worst:.3f} | {inl_mean:.3f} | "
                         f"{inl_3s:.3f} | {dnl_worst:.3f} | {dnl_mean:.3f} | {dnl_3s:.3f} |")
    return lines


def write_note(path, results, corners, samples, first_seed, commit, elapsed, jobs):
    cpu = [r["cpu_s"] for r in results if "error" not in r]
    errors = [r for r in results if "error" in r]
    with open(path, "w") as handle:
        handle.write("# Linearity yield of the model\n\n")
        handle.write("Generated by `scripts/model_yield.py` (`make yield`); rerun it rather than edit this file.\n\n")
        handle.write(
            "Each sample is the array block with its bias chain in one mismatch draw of the kit, characterised by the "
            "model bench's block deck at the corner and run through the real-number model in Icarus over the 256 codes of "
            "both ranges into 1.8 kOhm. INL and DNL are endpoint figures, untrimmed, the worst code of each sample. The "
            "model is held to the transistors by the rows model_hi and model_lo (0.2 LSB), not here.\n\n")
        handle.write(f"Run: commit {commit}, {samples} samples a corner from seed {first_seed}, "
                     f"{jobs} jobs, {elapsed / 60:.1f} minutes wall")
        if cpu:
            handle.write(f", {np.mean(cpu):.0f} CPU-s a sample")
        handle.write(".\n\n")
        handle.write(f"Over the limit counts samples with INL above {INL_LIMIT} LSB or DNL above {DNL_LIMIT} LSB. "
                     "A sample whose simulation or model run failed is counted as failed and left out of the figures.\n\n")
        handle.write("| Corner | Range | Samples | Failed | Over the limit | INL worst | INL mean | INL mean + 3 sigma | "
                     "DNL worst | DNL mean | DNL mean + 3 sigma |\n")
        handle.write("|---|---|---|---|---|---|---|---|---|---|---|\n")
        handle.write("\n".join(summarise(results, corners, samples)) + "\n")
        if errors:
            handle.write("\n## Failed samples\n\n| Corner | Seed | Reason |\n|---|---|---|\n")
            for r in errors:
                handle.write(f"| {r['corner']} | {r['seed']} | {r['error']} |\n")


def main():
    parser = argparse.ArgumentParser(description="linearity yield of the model over mismatch samples")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow_cold", "fast_hot"])
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--work", default="build/yield")
    parser.add_argument("--note", default="doc/yield.md")
    args = parser.parse_args()

    start = time.time()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    jobs = []
    for corner in args.corners:
        header, netlist = corner_netlists(corner, args.work)
        jobs += [(corner, seed, header, netlist, args.work)
                 for seed in range(args.first_seed, args.first_seed + args.samples)]

    with Pool(args.jobs) as pool:
        results = pool.map(run_sample, jobs, chunksize=1)

    write_note(args.note, results, args.corners, args.samples, args.first_seed, commit or "unknown",
               time.time() - start, args.jobs)
    failed = sum(1 for r in results if "error" in r)
    print(f"{len(results)} samples, {failed} failed, written to {args.note}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
