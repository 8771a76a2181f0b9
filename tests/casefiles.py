import functools
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


@functools.cache
def ngspice_case(name):
    # Raw files are simulation output, so they are made from the committed decks on each run.
    folder = Path(tempfile.mkdtemp(prefix=f"{name}."))
    (folder / f"{name}.sp").write_text((CASES / f"{name}.sp").read_text())
    subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, check=True, timeout=60)
    raw = folder / f"{name}.raw"
    if not raw.is_file():
        raise FileNotFoundError(f"ngspice wrote no {raw}")
    return raw


def run_module(module, *arguments, timeout=60):
    # a command-line module run from the root, as the Makefile runs it
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=timeout)
