"""A layout read with the klayout module: in this Python where it has the module, else in $PYTHON_EXE, the
machine's Python that has it. The reader is a module's read_gds(path, db), whose answer must be JSON."""

import importlib
import json
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

READ = """
import importlib
import json
import sys

import klayout.db as db

sys.path.insert(0, sys.argv[3])
print(json.dumps(importlib.import_module(sys.argv[1]).read_gds(sys.argv[2], db)))
"""


def read(module, path, error):
    """module.read_gds(path, db), with the failures raised as error."""
    try:
        import klayout.db as db
    except ImportError:
        db = None
    if db is not None:
        return importlib.import_module(module).read_gds(path, db)
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise error("this Python has no klayout module and PYTHON_EXE is not set, so no Python reads the GDS")
    result = subprocess.run([python, "-c", READ, module, str(path), str(ROOT)], capture_output=True, text=True)
    if result.returncode != 0:
        lines = result.stderr.strip().splitlines()
        raise error(f"reading {path} with {python} failed: {lines[-1] if lines else 'no message'}")
    return json.loads(result.stdout)
