import pytest

from model import icarus, latency


def test_loop_latency_of_the_design(tmp_path):
    assert latency.run_bench(tmp_path) == 5


def test_demux_latency_is_added(tmp_path):
    assert latency.loop_latency(tmp_path / "one", demux_word_clocks=1) == 6
    assert latency.loop_latency(tmp_path / "two", demux_word_clocks=2) == 7


def test_one_more_register_adds_one_word_clock(tmp_path):
    # a copy of cdr_wire with one more register between the FIFO and the filter
    text = (icarus.ROOT / "rtl/cdr_wire.sv").read_text()
    head, tail = text.split("    cdr_filter filter (")
    assert tail.count("        .count      (count),") == 1
    tail = tail.replace("        .count      (count),", "        .count      (count_late),")
    text = head + """    logic signed [5:0] count_late;

    always_ff @(posedge clk or negedge rst_sync[1]) begin
        if (!rst_sync[1]) count_late <= '0;
        else              count_late <= count;
    end

    cdr_filter filter (""" + tail
    slower = tmp_path / "cdr_wire_extra_stage.sv"
    slower.write_text(text)
    sources = ("rtl/wire_rx.sv", "rtl/cdr_filter.sv", str(slower))
    assert latency.run_bench(tmp_path / "build", sources=sources) == 6


def test_one_window_wire_rx_fails_the_bench(tmp_path):
    # Deliberate test bug: wire_rx with the realignment taken out. The probe is split over two
    # words and no latency may be given.
    text = (icarus.ROOT / "rtl/wire_rx.sv").read_text()
    for part in ("{data1[2:0], carry_data}", "{edge0[1:0], carry_edge}"):
        assert text.count(part) == 1
    text = text.replace("{data1[2:0], carry_data}", "data1").replace("{edge0[1:0], carry_edge}", "edge0")
    buggy = tmp_path / "wire_rx_one_window.sv"
    buggy.write_text(text)
    sources = (str(buggy), "rtl/cdr_filter.sv", "rtl/cdr_wire.sv")
    with pytest.raises(latency.LatencyError, match="probe read with"):
        latency.run_bench(tmp_path / "build", sources=sources)


@pytest.mark.parametrize("bench", ["tests/cases/rtl_latency_garbled.sv",
                                   "tests/cases/rtl_latency_silent.sv",
                                   "tests/cases/rtl_latency_failing.sv"])
def test_bad_bench_output_raises(tmp_path, bench):
    with pytest.raises(latency.LatencyError):
        latency.run_bench(tmp_path, sources=(), bench=bench)


def test_missing_source_raises(tmp_path):
    with pytest.raises(latency.LatencyError):
        latency.run_bench(tmp_path, sources=("rtl/no_such_module.sv",))


@pytest.mark.parametrize("text", ["", "latency_word_clocks = \n", "latency_word_clocks = -3\n",
                                  "latency_word_clocks = 0\n", "latency_word_clocks = 4.5\n",
                                  "latency_word_clocks = 5\nlatency_word_clocks = 6\n"])
def test_parse_rejects_garbled_lines(text):
    with pytest.raises(latency.LatencyError):
        latency.parse_latency(text)


def test_parse_reads_the_figure():
    assert latency.parse_latency("fill 2: 5 word clocks\nlatency_word_clocks = 5\n") == 5


def test_demux_latency_must_be_whole(tmp_path):
    with pytest.raises(ValueError):
        latency.loop_latency(tmp_path, demux_word_clocks=0.5)
