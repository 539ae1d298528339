"""Run a bench's post script as signoff does."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def run_script(name, *arguments, environment=None):
    """Run benches/NAME with arguments and split its figures from its other lines."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / name), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60,
                          env=os.environ | {"OPENBLAS_NUM_THREADS": "1"} | (environment or {}))
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done, figures
