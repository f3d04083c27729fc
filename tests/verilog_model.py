"""Runs a cell's Verilog model under Icarus Verilog in a small bench, for the model tests."""

import re
import shutil
import subprocess

import pytest


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the Verilog model cannot be checked")
    return path


def simulate(model, bench_text, tmp_path, stimulus, specify=False):
    """The bench with `stimulus` written in, run on `model`; it must end with no failure."""
    bench = tmp_path / "bench.v"
    bench.write_text(bench_text.replace("STIMULUS", stimulus))
    program = tmp_path / "bench.vvp"
    command = [tool("iverilog"), "-o", str(program), "-s", "bench", str(model), str(bench)]
    if specify:
        command.insert(1, "-gspecify")
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=30)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True, timeout=30)
    output = result.stdout + result.stderr
    assert "DONE failures=0" in output, output + compiled.stderr
    return output


def specify_numbers(model, statement):
    for line in model.read_text().splitlines():
        if line.strip().startswith(statement):
            return [float(number) for number in re.findall(r"-?\d+\.\d+", line)]
    raise AssertionError(f"{model} has no specify line starting with {statement}")
