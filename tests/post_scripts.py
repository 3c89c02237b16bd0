"""Running a bench post script on a run.log written by a test."""

import os
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).parents[1] / "benches"


def run_post(script: str, folder: Path, text: str | None):
    """Run benches/script with SIGNOFF_DIR at folder, after writing text as run.log unless it is None."""
    if text is not None:
        (folder / "run.log").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(BENCHES / script)], env=env, capture_output=True, text=True)
