import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from seiro import rawfile

CASES = Path(__file__).parent / "cases"


def simulate(folder, ascii_format):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (CASES / "rc_step.sp").read_text()
    if ascii_format:
        deck = deck.replace(".control\n", ".control\nset filetype=ascii\n")
    (folder / "rc_step.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc_step.raw"


@pytest.mark.parametrize("ascii_format", [False, True])
def test_rc_step_known_answer(tmp_path, ascii_format):
    data = rawfile.read(simulate(tmp_path, ascii_format))
    time = data["time"]
    assert time[-1] == pytest.approx(5e-6)
    at_tau = np.interp(1e-6 + 0.5e-9, time, data["v(out)"])
    assert at_tau == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert data["v(in)"][-1] == pytest.approx(1.0)


def test_truncated_binary_fails(tmp_path):
    path = simulate(tmp_path, False)
    content = path.read_bytes()
    path.write_bytes(content[: len(content) - 40])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_garbled_ascii_fails(tmp_path):
    path = simulate(tmp_path, True)
    text = path.read_text()
    path.write_text(text[: text.index("Values:") + 200] + " x\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_missing_header_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_text("Title: nothing\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)
