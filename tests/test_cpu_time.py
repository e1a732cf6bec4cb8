import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "benches/cpu_time.py"


def test_reads_a_busy_parent():
    # the parent shell burns about a second of CPU before it asks; the trailing true keeps bash from exec-ing python
    shell = f"i=0; while [ $i -lt 100000 ]; do i=$((i+1)); done; {sys.executable} {SCRIPT} --name bash; true"
    done = subprocess.run(["bash", "-c", shell], capture_output=True, text=True, check=True)
    seconds = float(done.stdout.split(":")[1].split()[0])
    assert 0.05 < seconds < 5


def test_missing_ancestor_fails():
    done = subprocess.run([sys.executable, str(SCRIPT), "--name", "nokit-simulator"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no ancestor" in done.stderr
