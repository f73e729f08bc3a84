"""The logic trained from reset on one corner's model: the codes it finds and how long it takes."""

import json
import sys
from pathlib import Path

from benches.rtl_bench import RunError, build, case_results, run
from model import eye
from model.corner import CornerError

MODULE = "on_model"
CASE = "train_on_corner"


def train(corner, folder, seed=1):
    """Run moirl_rx from reset through training against the plant of a measured corner.

    The loop runs at its reset gains, as a part does. Wire 0 has no skew and stands for the transistor lane's wire; the other 15 spread over +-0.25 UI.
    Returns a dict with trained, train_us (None when training did not end within 20 us),
    cal_fail, lock (the mask), term_dn, term_up, codes (every wire's PI code at the end),
    wire0_code (the circular mean of wire 0's CODE register over the last 64 word clocks before
    train_done, rounded) and wire0_code_at_done. Raises RunError when the run cannot be made.
    """
    try:
        eye.pulses(corner.check())
    except (CornerError, eye.EyeError) as error:
        raise RunError(str(error)) from error

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner_path = folder / "corner.json"
    result_path = folder / "training.json"
    corner.save(corner_path)
    result_path.unlink(missing_ok=True)

    runner = build(folder)
    environment = {"MOIRL_CORNER": str(corner_path), "MOIRL_SEED": str(int(seed)), "MOIRL_RESULT": str(result_path)}
    results = run(runner, folder, MODULE, environment=environment)
    if not case_results(results, [CASE])[CASE] or not result_path.is_file():
        raise RunError(f"the training run on corner {corner.name} failed; see {folder / (MODULE + '.log')}")
    try:
        return json.loads(result_path.read_text())
    except ValueError as error:
        raise RunError(f"garbled training result {result_path}: {error}") from error


def main(argv=None):
    import argparse
    import tempfile

    from model.corner import Corner
    from model.nominal import nominal_corner

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", type=Path, help="corner data (default: the nominal corner)")
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args(argv)
    corner = Corner.load(args.corner) if args.corner else nominal_corner()
    folder = args.folder or tempfile.mkdtemp(prefix="moirl_train_")
    try:
        result = train(corner, folder)
    except RunError as error:
        print(f"training run failed: {error}", file=sys.stderr)
        return 1
    print(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
