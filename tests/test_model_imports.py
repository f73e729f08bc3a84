"""The model stands below the benches: benches import the model, never the other way."""

import ast
from pathlib import Path

from benches import channel, measure
from model import waveform

MODEL = Path(__file__).resolve().parents[1] / "model"


def imported_packages(path):
    tree = ast.parse(path.read_text(), filename=str(path))
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            yield from (alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            yield node.module.split(".")[0]


def test_no_model_file_imports_a_bench():
    files = sorted(MODEL.glob("*.py"))
    assert files
    offenders = [path.name for path in files if "benches" in set(imported_packages(path))]
    assert offenders == []


def test_the_benches_measure_with_the_models_code():
    assert measure.eye is waveform.eye
    assert measure.nrz_delay is waveform.nrz_delay
    assert measure.MeasureError is waveform.MeasureError
    assert channel.pulse_from_response is waveform.pulse_from_response


def test_a_bench_import_in_a_model_file_is_found(tmp_path):
    planted = tmp_path / "planted.py"
    planted.write_text("import numpy as np\nfrom benches.channel import pulse_from_response\n")
    assert "benches" in set(imported_packages(planted))
