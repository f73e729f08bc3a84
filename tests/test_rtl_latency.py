import pytest

from model import icarus, latency

# The pointer moves at the capture; then up to 8 ns to the falling-edge synchroniser stage, 4 ns to
# the second stage, and the filter's two registers (16 ns)
DESIGN_WORST_PS = 28000.0
DEMUX_PS = 3650.0


@pytest.fixture(scope="module")
def design_latency(tmp_path_factory):
    return latency.rtl_latency_ps(tmp_path_factory.mktemp("latency"))


def test_latency_of_the_design(design_latency):
    assert DESIGN_WORST_PS - 100.0 < design_latency <= DESIGN_WORST_PS
    assert (DEMUX_PS + design_latency) / 8000.0 <= 4.0


def test_worst_is_the_same_in_both_drift_orders(tmp_path, design_latency):
    # probes are 9 words apart at 500 ppm, so the phases sampled differ by up to 36 ps
    slow_first = latency.rtl_latency_ps(tmp_path, plusargs=["+slow_first"])
    assert slow_first == pytest.approx(design_latency, abs=36.0)
    assert slow_first <= DESIGN_WORST_PS


def test_one_more_register_adds_one_word_clock(tmp_path, design_latency):
    # a copy of cdr_wire with one more register between the vote ring and the filter
    text = (icarus.ROOT / "rtl/cdr_wire.sv").read_text()
    head, tail = text.split("    cdr_filter filter (")
    assert tail.count("        .count      (count),") == 1
    tail = tail.replace("        .count      (count),", "        .count      (count_late),")
    text = head + """    logic signed [6:0] count_late;

    always_ff @(posedge clk or negedge rst_sync[1]) begin
        if (!rst_sync[1]) count_late <= '0;
        else              count_late <= count;
    end

    cdr_filter filter (""" + tail
    slower = tmp_path / "cdr_wire_extra_stage.sv"
    slower.write_text(text)
    sources = ("rtl/wire_rx.sv", "rtl/cdr_filter.sv", str(slower))
    measured = latency.rtl_latency_ps(tmp_path / "build", sources=sources)
    assert measured - design_latency == pytest.approx(8000.0, abs=0.01)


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
        latency.rtl_latency_ps(tmp_path / "build", sources=sources)


@pytest.mark.parametrize("bench", ["tests/cases/rtl_latency_garbled.sv",
                                   "tests/cases/rtl_latency_silent.sv",
                                   "tests/cases/rtl_latency_failing.sv"])
def test_bad_bench_output_raises(tmp_path, bench):
    with pytest.raises(latency.LatencyError):
        latency.rtl_latency_ps(tmp_path, sources=(), bench=bench)


def test_missing_source_raises(tmp_path):
    with pytest.raises(latency.LatencyError):
        latency.rtl_latency_ps(tmp_path, sources=("rtl/no_such_module.sv",))


@pytest.mark.parametrize("text", ["", "latency_rtl_ps = \n", "latency_rtl_ps = -3\n",
                                  "latency_rtl_ps = 0\n", "latency_rtl_ps = 19999.9\n",
                                  "latency_rtl_ps = 23998.0x\n", "latency_rtl_ps = nan\n",
                                  "latency_rtl_ps = inf\n",
                                  "latency_rtl_ps = 23998.0\nlatency_rtl_ps = 23998.0\n"])
def test_parse_rejects_garbled_lines(text):
    with pytest.raises(latency.LatencyError):
        latency.parse_latency(text)


def test_parse_reads_the_figure_unrounded():
    assert latency.parse_latency("fill 2: worst 27990.0 ps\nlatency_rtl_ps = 27994.000\n") == 27994.0
    assert latency.parse_latency("latency_rtl_ps = 20002.25\n") == 20002.25
