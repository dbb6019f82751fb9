import os
import shutil
import subprocess
import sys
from pathlib import Path

for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


def quiet_environment(folder):
    # HOME points at the run folder, so no user .spiceinit is read
    return {"PATH": os.environ.get("PATH", "/usr/bin:/bin"), "HOME": str(folder),
            "LANG": "C", "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}


@pytest.fixture
def ngspice(tmp_path):
    def run(deck, *outputs):
        program = shutil.which("ngspice")
        if program is None:
            pytest.fail("ngspice is not on PATH")
        shutil.copy(CASES / deck, tmp_path / deck)
        (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
        result = subprocess.run([program, "-b", deck], cwd=tmp_path, env=quiet_environment(tmp_path),
                                capture_output=True, text=True, timeout=60)
        log = result.stdout + result.stderr
        if result.returncode != 0:
            pytest.fail(f"ngspice failed on {deck}:\n{log[-2000:]}")
        missing = [name for name in outputs if not (tmp_path / name).is_file()]
        if missing:
            pytest.fail(f"ngspice wrote no {', '.join(missing)} from {deck}:\n{log[-2000:]}")
        return tmp_path
    return run


@pytest.fixture
def module(tmp_path):
    def run(name, *arguments, environment=None):
        settings = quiet_environment(tmp_path)
        settings["PYTHONPATH"] = str(ROOT)
        settings.update(environment or {})
        return subprocess.run([sys.executable, "-m", name, *arguments], cwd=ROOT, env=settings,
                              capture_output=True, text=True, timeout=60)
    return run
