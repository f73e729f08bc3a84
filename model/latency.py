"""Loop latency M: the RTL bench's figure plus the demux latency from its transistor bench."""

import re

from model import icarus

RTL_SOURCES = ("rtl/wire_rx.sv", "rtl/cdr_filter.sv", "rtl/cdr_wire.sv")
BENCH = "tb/tb_latency.sv"
LINE = re.compile(r"^latency_word_clocks = (\S*)\s*$", re.MULTILINE)


class LatencyError(RuntimeError):
    pass


def parse_latency(text):
    """Word clocks from the bench's output. Exactly one well-formed line must be present."""
    found = LINE.findall(text)
    if len(found) != 1:
        raise LatencyError(f"expected one latency line, found {len(found)}")
    value = found[0]
    if not value.isdigit():
        raise LatencyError(f"latency is not a whole number of word clocks: {value!r}")
    word_clocks = int(value)
    if word_clocks < 1:
        raise LatencyError(f"latency of {word_clocks} word clocks is not possible")
    return word_clocks


def run_bench(build_dir, sources=RTL_SOURCES, bench=BENCH):
    """Build and run the latency bench in build_dir and return the RTL latency in word clocks."""
    try:
        output = icarus.run(build_dir, list(sources) + [bench])
    except icarus.BenchError as failure:
        raise LatencyError(str(failure)) from failure
    return parse_latency(output)


def loop_latency(build_dir, demux_word_clocks=1, **bench_options):
    """Total loop latency M in word clocks, from the slicer output to the PI code."""
    if demux_word_clocks < 0 or int(demux_word_clocks) != demux_word_clocks:
        raise ValueError(f"demux latency must be a whole number of word clocks: {demux_word_clocks}")
    return run_bench(build_dir, **bench_options) + int(demux_word_clocks)


if __name__ == "__main__":
    import sys
    import tempfile

    demux = int(sys.argv[1]) if len(sys.argv) > 1 else 1
    with tempfile.TemporaryDirectory() as folder:
        rtl = run_bench(folder)
    print(f"latency_rtl_word_clocks = {rtl}")
    print(f"latency_word_clocks = {rtl + demux}")
