"""Command bench rtl: the Icarus reset test and the cocotb cases of moirl_rx on the nominal plant.

Prints `cases = N` and `failures = N`. A run that cannot be made (a build error, a crash, a
missing result) exits non-zero and prints neither.
"""

import argparse
import json
import os
import sys
import tempfile
from pathlib import Path
from xml.etree import ElementTree

from model import icarus

ROOT = Path(__file__).resolve().parent.parent
COCOTB_DIR = ROOT / "tb" / "cocotb"
TOP = "tb_moirl"
CASES = ("reset", "training", "vote_sign", "freeze", "ramp", "calibration_range", "loopback", "loopback_open",
         "stuck_wires")


class RunError(RuntimeError):
    pass


# cocotb

def _runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as missing:
        raise RunError(f"cocotb is not installed: {missing}") from missing
    for path in (str(COCOTB_DIR), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    return get_runner("icarus")


def build(folder):
    """Compile the logic and tb_moirl for cocotb in folder."""
    runner = _runner()
    sources = [ROOT / name for name in icarus.rtl_sources()] + [COCOTB_DIR / f"{TOP}.sv"]
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder, timescale=("1ps", "1ps"),
                     build_args=["-g2012"], always=True, log_file=Path(folder) / "build.log")
    except (RuntimeError, SystemExit, OSError) as error:
        log = Path(folder) / "build.log"
        detail = log.read_text()[-2000:] if log.is_file() else ""
        raise RunError(f"the cocotb build failed: {error}\n{detail}") from error
    return runner


def run(runner, folder, module, testcases=None, environment=None):
    """Run a cocotb test module in folder and return its results file."""
    results = Path(folder) / f"{module}.results.xml"
    results.unlink(missing_ok=True)
    try:
        runner.test(hdl_toplevel=TOP, test_module=module, build_dir=folder, test_dir=folder,
                    testcase=testcases, extra_env=environment or {}, results_xml=str(results),
                    log_file=Path(folder) / f"{module}.log")
    except (RuntimeError, SystemExit, OSError) as error:
        if not results.is_file():
            raise RunError(f"the cocotb run of {module} ended without results: {error}") from error
    if not results.is_file():
        raise RunError(f"the cocotb run of {module} wrote no results")
    return results


def case_results(results, names):
    """Pass (True) or fail (False) of each named case in a cocotb results file."""
    try:
        root = ElementTree.parse(results).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RunError(f"cannot read {results}: {error}") from error
    found = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if name in found:
            raise RunError(f"case {name} appears twice in {results}")
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        found[name] = None if skipped else not failed
    missing = [name for name in names if found.get(name) is None]
    if missing:
        raise RunError(f"no result for {', '.join(missing)} in {results}")
    return {name: found[name] for name in names}


def read_figures(path):
    """The figures that each case recorded, by case."""
    figures = {}
    if Path(path).is_file():
        for line in Path(path).read_text().splitlines():
            entry = json.loads(line)
            figures[entry.pop("case")] = entry
    return figures


# The bench

def bench(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verdicts = {}
    try:
        verdicts["reset_test"] = icarus.reset_test(folder / "reset_test")
    except icarus.BenchError as error:
        raise RunError(f"the reset test could not run: {error}") from error

    cocotb_folder = folder / "cocotb"
    cocotb_folder.mkdir(exist_ok=True)
    figures_path = cocotb_folder / "figures.jsonl"
    figures_path.unlink(missing_ok=True)
    runner = build(cocotb_folder)
    results = run(runner, cocotb_folder, "cases", environment={"MOIRL_FIGURES": str(figures_path)})
    verdicts.update(case_results(results, CASES))
    return verdicts, read_figures(figures_path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR or a new temporary one)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="moirl_rtl_")
    try:
        verdicts, figures = bench(folder)
    except RunError as error:
        print(f"rtl bench failed: {error}", file=sys.stderr)
        return 1
    for name, passed in verdicts.items():
        detail = ", ".join(f"{key} {value}" for key, value in figures.get(name, {}).items()
                           if not isinstance(value, (list, dict)))
        print(f"case {name}: {'pass' if passed else 'FAIL'}{' (' + detail + ')' if detail else ''}")
    print(f"cases = {len(verdicts)}")
    print(f"failures = {sum(not passed for passed in verdicts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
