import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).parents[1]


def write_table(path, table, names):
    np.savetxt(path, np.column_stack([table[name] for name in names]), fmt="%.12e", header=" ".join(names),
               comments="")
    return path


def run_post(script, folder, **environment):
    environment = os.environ | {"PYTHONPATH": str(ROOT), "SIGNOFF_DIR": str(folder)} | environment
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
