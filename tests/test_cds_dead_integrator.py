import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "int1_ci_shorted.patch"


def test_shorted_ci_gives_no_finite_offset(tmp_path):
    for tool in ("signoff", "ngspice", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True)

    # The patch is on the schematic, so the drawn core's extraction is left out of this run.
    subprocess.run(["signoff", "sim", "signoff/seiro.toml", "cds", "--corner", "tt", "--samples", "0", "--schematic",
                    "-j", "1"], cwd=copy,
                   capture_output=True, text=True, timeout=1200)
    log = copy / "build" / "signoff" / "seiro.sim.cds" / "spec" / "cds" / "tt" / "run.log"
    assert log.exists(), "the cds bench did not run"
    lines = re.findall(r"^offset_mv = (\S+)", log.read_text(errors="replace"), flags=re.MULTILINE)
    assert len(lines) == 1, "the cds bench printed no offset line"
    try:
        value = float(lines[0])
    except ValueError:
        value = math.nan
    assert not math.isfinite(value)
