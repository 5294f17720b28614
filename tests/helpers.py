import os
import subprocess
import sys
from pathlib import Path

from bqmeas.cli import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def printed(capsys, *argv, text=()):
    """The lines 'name = value' of one in-process run; values are numbers except under the names in text."""
    assert main(list(argv)) == 0
    pairs = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    return [(name, value if name in text else float(value)) for name, value in pairs]


def run(*argv, cwd=ROOT):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", "bqmeas", *argv], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=60)
