import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))


@pytest.fixture
def run_without_settings(tmp_path):
    """Run a measure/ script as signoff would, but with no SIGNOFF_ setting other than SIGNOFF_DIR."""
    def run(script):
        settings = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        settings["SIGNOFF_DIR"] = str(tmp_path)
        return subprocess.run([sys.executable, script], capture_output=True, text=True, cwd=ROOT, env=settings)
    return run
