"""The main job, `make`, builds every file that its bench reads, as `make sim` does.

`make -n -B` prints every recipe that a target would run on a tree with nothing built yet,
so the function bench's built inputs must each come out of a recipe before the bench runs.
The inputs are read from the sign-off configuration (a listed cell's layout or netlist under
build/) and from the bench's deck (an .include under build/), so a block drawn later joins
the list by itself.
"""
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "alodac.toml"


def built_inputs(bench):
    config = tomllib.loads(CONFIG.read_text())
    paths = {value for cell in config["cell"] for key, value in cell.items()
             if key in ("layout", "schematic") and str(value).startswith("build/")}
    deck = next(entry["deck"] for entry in config["bench"] if entry["name"] == bench)
    paths |= set(re.findall(r"^\.include\s+(build/\S+)", (ROOT / deck).read_text(), re.M))
    return sorted(paths)


def dry_run(*words):
    environment = dict(os.environ, PYTHON_EXE=os.environ.get("PYTHON_EXE") or "python3")
    result = subprocess.run(["make", "-n", "-B", *words], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def test_the_function_bench_reads_the_layout_and_the_decoder():
    inputs = built_inputs("function")
    assert "build/layout/alodac_array.gds" in inputs
    assert "build/decoder/alodac_decoder.sp" in inputs


@pytest.mark.parametrize("words", [(), ("sim",)])
def test_every_built_input_comes_before_the_bench(words):
    lines = dry_run(*words)
    bench = next(number for number, line in enumerate(lines) if line.startswith("signoff sim"))
    recipes = "\n".join(lines[:bench])
    missing = [path for path in built_inputs("function") if path not in recipes]
    assert not missing, f"make {' '.join(words)} runs the function bench without building {missing}"
