import os
import subprocess
import sys

SPY = """
import os
removed = []
remove = os.remove
def spy(path, *args, **kwargs):
    removed.append(str(path))
    return remove(path, *args, **kwargs)
os.remove = spy
from desgap.layout import devices
devices.load_library()
shared = os.environ["TMPDIR"]
print(sum(p.endswith("_pre.py") for p in removed), sum(os.path.dirname(p) == shared for p in removed))
"""


def test_library_loads_its_pcells_away_from_the_shared_temporary_folder(tmp_path):
    # the kit deletes a fixed file name in the temporary folder after each PCell, which races
    # between two processes that share the folder
    env = {**os.environ, "TMPDIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "-c", SPY], env=env, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    preprocessed, shared = map(int, done.stdout.split())
    assert preprocessed > 0
    assert shared == 0
    assert list(tmp_path.iterdir()) == []


def test_concurrent_loads_all_succeed(tmp_path):
    env = {**os.environ, "TMPDIR": str(tmp_path)}
    code = "from desgap.layout import devices; devices.load_library()"
    runs = [subprocess.Popen([sys.executable, "-c", code], env=env, stderr=subprocess.PIPE, text=True) for _ in range(6)]
    for run in runs:
        _, error = run.communicate(timeout=300)
        assert run.returncode == 0, error
