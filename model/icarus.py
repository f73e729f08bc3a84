"""Build and run Icarus benches in a given folder."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESET_BENCH = "tb/tb_reset.sv"
RESET_LINE = re.compile(r"^reset_test = (\S*)\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def rtl_sources():
    """Every source of the logic, relative to the project root."""
    sources = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no sources in rtl/")
    return sources


def _call(command, build, timeout):
    try:
        return subprocess.run(command, cwd=build, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as missing:
        raise BenchError(f"{command[0]} is not installed: {missing}") from missing
    except subprocess.TimeoutExpired as late:
        raise BenchError(f"{command[0]} did not finish in {timeout} s") from late


def simulate(build_dir, files, plusargs=(), timeout=300):
    """Compile files (relative to the project root) with iverilog -g2012 and run them with vvp.

    Returns the finished vvp process. Raises BenchError when the build fails.
    """
    build = Path(build_dir)
    build.mkdir(parents=True, exist_ok=True)
    image = build / "bench.vvp"
    sources = [str(ROOT / name) for name in files]
    compiled = _call(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(image)] + sources,
                     build, timeout)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr}")
    return _call(["vvp", "-n", str(image)] + list(plusargs), build, timeout)


def run(build_dir, files, plusargs=(), timeout=300):
    """Build and run a bench and return its standard output.

    Raises BenchError when the build or the run fails or when the bench reports an error.
    """
    ran = simulate(build_dir, files, plusargs, timeout)
    output = ran.stdout + ran.stderr
    if ran.returncode != 0 or "FATAL" in output or "error:" in output:
        raise BenchError(f"bench failed:\n{output}")
    return ran.stdout


def reset_test(build_dir, sources=None, bench=RESET_BENCH):
    """Run the reset test of moirl_rx. Returns True when it passes and False when it fails.

    Raises BenchError when no verdict comes out (a build error, a crash, a garbled line).
    """
    ran = simulate(build_dir, (rtl_sources() if sources is None else list(sources)) + [bench])
    output = ran.stdout + ran.stderr
    verdicts = RESET_LINE.findall(ran.stdout)
    if len(verdicts) != 1 or verdicts[0] not in ("pass", "fail"):
        raise BenchError(f"reset test gave no verdict:\n{output}")
    if verdicts[0] == "pass":
        if ran.returncode != 0 or "FATAL" in output or "error:" in output:
            raise BenchError(f"reset test passed and failed at once:\n{output}")
        return True
    if ran.returncode == 0:
        raise BenchError(f"reset test failed without an error status:\n{output}")
    return False
