"""Each planted fault says what it is and still applies to the sources it plants into."""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = [path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml")]
PATCHES = sorted({fault["patch"] for config in CONFIGS
                  for fault in tomllib.loads(config.read_text()).get("fault", [])})


@pytest.mark.parametrize("patch", PATCHES)
def test_fault_is_marked_and_applies(patch, tmp_path):
    text = (ROOT / patch).read_text()
    assert text.startswith("Deliberate test bug")
    for name in sorted(set(re.findall(r"^\+\+\+ b/(\S+)", text, re.M))):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    done = subprocess.run(["git", "apply", str(ROOT / patch)], cwd=tmp_path, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr


def test_model_row_fault_doubles_one_unit():
    text = (ROOT / "tests/faults/pi_unit0_double_tail.patch").read_text()
    removed = re.findall(r"^-(xu\d+ .*)$", text, re.M)
    added = re.findall(r"^\+(xu\d+ .*)$", text, re.M)
    assert len(removed) == len(added) == 1
    before = float(re.search(r"w=([\d.]+)$", removed[0])[1])
    after = float(re.search(r"w=([\d.]+)$", added[0])[1])
    assert after == pytest.approx(2 * before)
    assert removed[0] in (ROOT / "blocks/pi.sp").read_text().splitlines()
