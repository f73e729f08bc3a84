"""Build and run an Icarus bench in a given folder."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BenchError(RuntimeError):
    pass


def run(build_dir, files, plusargs=(), timeout=300):
    """Compile files (relative to the project root) with iverilog -g2012 and run them with vvp.

    Returns the bench's standard output. Raises BenchError when the build or the run fails or when
    the bench reports an error.
    """
    build = Path(build_dir)
    build.mkdir(parents=True, exist_ok=True)
    image = build / "bench.vvp"
    sources = [str(ROOT / name) for name in files]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(image)] + sources,
                              cwd=build, capture_output=True, text=True, timeout=timeout)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)] + list(plusargs),
                         cwd=build, capture_output=True, text=True, timeout=timeout)
    output = ran.stdout + ran.stderr
    if ran.returncode != 0 or "FATAL" in output or "error:" in output:
        raise BenchError(f"bench failed:\n{output}")
    return ran.stdout
