import os
import subprocess
import sys

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")


def run_script(script, *arguments):
    """Runs a bench script as signoff does, and returns its completed process."""
    return subprocess.run([sys.executable, os.path.join(BENCHES, script), *arguments],
                          capture_output=True, text=True)


def figures(text, kind=float):
    """Every "name = value" line of a script's output."""
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = kind(value)
    return values
