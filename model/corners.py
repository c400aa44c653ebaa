# Model parameters of each corner for the sweeps

import subprocess
from pathlib import Path

from model import lptv
from model.blocks import ROOT, BlockError, progress

CONFIG = "signoff/meinpathfilter.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def head_commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    commit = result.stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "ip", "model", "benches"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return commit + (" with uncommitted changes" if dirty else "")


def parameters(corner, out, reuse=False):
    """Run the model bench at one corner, or take its last run, and load the parameters it kept."""
    folder = Path(out).resolve() / corner
    path = folder / "spec" / "model" / corner / "model_parameters.json"
    if not (reuse and path.is_file()):
        progress(f"model bench at {corner} into {folder}")
        path.unlink(missing_ok=True)

        # A missed row makes signoff sim exit non-zero, so success is the bench's own figure line.
        command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(folder)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if f"model {corner}: " not in result.stdout or not path.is_file():
            raise BlockError(f"the model bench failed at {corner}: {result.stdout[-400:]}{result.stderr[-400:]}")
    else:
        progress(f"model parameters at {corner} from {path}")
    return lptv.load_parameters(path)
