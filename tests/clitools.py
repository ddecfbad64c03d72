import subprocess
import sys
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines())}


def run_module(module, *args):
    return subprocess.run([sys.executable, "-m", module, *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def command(module):
    return partial(run_module, module)


def failure_message(capsys, status):
    """The error text of a measurement run that must fail and print no figure."""
    assert status != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    return captured.err
