import pytest

from model import icarus


def sources_with(folder, path, old, new):
    """Every logic source, with one passage of one file replaced, for a deliberate test bug."""
    text = (icarus.ROOT / path).read_text()
    assert text.count(old) == 1
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / path.split("/")[-1]
    copy.write_text(text.replace(old, new))
    return [str(copy) if name == path else name for name in icarus.rtl_sources()]


def test_design_passes(tmp_path):
    assert icarus.reset_test(tmp_path) is True


@pytest.mark.parametrize("path, old, new", [
    # an output left floating
    ("rtl/moirl_rx.sv", "        .swap     (cal_swap),", "        .swap     (),"),
    # a register with the wrong reset value
    ("rtl/regs.sv", "CalTimeoutReset  = 16'd240;", "CalTimeoutReset  = 16'd241;"),
    # a flop without reset
    ("rtl/prbs7_gen.sv", "        if (!rst_n) word <= FirstWord;\n        else        word <= next_word(word[15:9]);",
     "        word <= next_word(word[15:9]);"),
    # a PI code that starts one step off
    ("rtl/cdr_filter.sv", "            data_therm <= '0;", "            data_therm <= 16'h0001;"),
])
def test_faulty_copies_fail(tmp_path, path, old, new):
    # Deliberate test bugs, one a copy
    sources = sources_with(tmp_path / "rtl", path, old, new)
    assert icarus.reset_test(tmp_path / "build", sources=sources) is False


@pytest.mark.parametrize("bench", ["tests/cases/rtl_reset_garbled.sv", "tests/cases/rtl_reset_silent.sv",
                                   "tests/cases/rtl_reset_contradiction.sv"])
def test_bad_verdicts_raise(tmp_path, bench):
    with pytest.raises(icarus.BenchError):
        icarus.reset_test(tmp_path, sources=[], bench=bench)


def test_missing_source_raises(tmp_path):
    with pytest.raises(icarus.BenchError):
        icarus.reset_test(tmp_path, sources=["rtl/no_such_module.sv"])
