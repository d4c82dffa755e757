"""Helpers for the post-script tests"""

import os
import subprocess
import sys

import numpy as np

from conftest import ROOT


def write_table(path, header, columns):
    """Write columns in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in table:
            handle.write(" " + " ".join(f"{value: .15e}" for value in row) + "\n")
    return path


def run_script(script, folder, arguments, avdd, dvdd, environment=None, timeout=30):
    """Run a post script as signoff does, from the project root with the supplies and run folder set."""
    env = dict(os.environ, SIGNOFF_VDD=str(avdd), SIGNOFF_DVDD=str(dvdd), SIGNOFF_DIR=str(folder))
    env.update(environment or {})
    env = {name: value for name, value in env.items() if value is not None}
    command = [sys.executable, str(script), *arguments]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=timeout)


def figures(stdout):
    """Figures printed as name = number."""
    values = {}
    for line in stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name] = float(number)
    return values
