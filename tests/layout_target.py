import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def build(target):
    """Run a layout make target; a missing tool must fail the tests, never skip them."""
    for tool in ("make", "magic", "netgen", "signoff"):
        assert shutil.which(tool), f"{tool} is missing"
    result = subprocess.run(["make", target], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result
