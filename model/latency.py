"""The RTL's share of the loop latency, in ps, from the Icarus latency bench."""

import math
import re

from model import icarus

RTL_SOURCES = ("rtl/wire_rx.sv", "rtl/cdr_filter.sv", "rtl/cdr_wire.sv")
BENCH = "tb/tb_latency.sv"
LINE = re.compile(r"^latency_rtl_ps = (\S*)\s*$", re.MULTILINE)

# The path holds at least the synchroniser's second stage and the filter's two registers
SHORTEST_PS = 20000.0


class LatencyError(RuntimeError):
    pass


def parse_latency(text):
    """Latency in ps from the bench's output. Exactly one well-formed line must be present."""
    found = LINE.findall(text)
    if len(found) != 1:
        raise LatencyError(f"expected one latency line, found {len(found)}")
    try:
        picoseconds = float(found[0])
    except ValueError:
        raise LatencyError(f"latency is not a number: {found[0]!r}") from None
    if not math.isfinite(picoseconds) or picoseconds < SHORTEST_PS:
        raise LatencyError(f"latency of {found[0]} ps is not possible")
    return picoseconds


def rtl_latency_ps(build_dir, sources=RTL_SOURCES, bench=BENCH, plusargs=()):
    """Build and run the latency bench in build_dir and return the RTL's worst latency in ps."""
    try:
        output = icarus.run(build_dir, list(sources) + [bench], plusargs)
    except (icarus.BenchError, OSError) as failure:
        raise LatencyError(str(failure)) from failure
    return parse_latency(output)


if __name__ == "__main__":
    import tempfile

    with tempfile.TemporaryDirectory() as folder:
        print(f"latency_rtl_ps = {rtl_latency_ps(folder):.1f}")
