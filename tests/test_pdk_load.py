import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOAD = "from placemix import pdk; pdk.pcell(pdk.new_layout(), 'npn13G2', Nx=1)"


def test_parallel_loads_of_the_kit_pcells():
    # eight at once raced on the kit's temporary module files before each process had its own folder
    runs = [subprocess.Popen([sys.executable, "-c", LOAD], cwd=ROOT, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True) for _ in range(8)]
    failed = [output for output, run in ((run.communicate(timeout=300)[0], run) for run in runs) if run.returncode]
    assert not failed, failed[0]
