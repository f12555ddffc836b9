"""Shared pieces of the measurement tests: wrdata files and runs of a measurement's command."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def write_wrdata(path, time, *vectors, single_scale):
    """Write vectors as ngspice wrdata does, with one scale column or a scale before each vector."""
    with open(path, "w") as stream:
        for index, t in enumerate(time):
            if single_scale:
                fields = [t] + [vector[index] for vector in vectors]
            else:
                fields = [value for vector in vectors for value in (t, vector[index])]
            stream.write(" " + "  ".join(f"{value:.10e}" for value in fields) + "\n")
    return path


def run_measure(module, *args, cwd=ROOT, env=None):
    """Run `python3 -m module args`, and return the process and its 'name = value' figures."""
    done = subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=cwd,
                          capture_output=True, text=True, env=env)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done, figures
