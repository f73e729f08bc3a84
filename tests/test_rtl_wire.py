import pytest

from model import icarus

SOURCES = ["rtl/wire_rx.sv", "tb/tb_wire_rx.sv"]


def copy_with(folder, name, old, new):
    """A copy of wire_rx with one passage replaced, for a deliberate test bug."""
    text = (icarus.ROOT / "rtl/wire_rx.sv").read_text()
    assert text.count(old) == 1
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"wire_rx_{name}.sv"
    copy.write_text(text.replace(old, new))
    return str(copy)


def test_wire_rx_words_votes_and_slips(tmp_path):
    output = icarus.run(tmp_path, SOURCES)
    assert "wire_rx_errors = 0" in output


def test_one_window_wire_rx_fails_the_bench(tmp_path):
    # Deliberate test bug: the realignment taken out, as if the four words of one capture were
    # one window
    buggy = copy_with(tmp_path / "rtl", "one_window", "assign data1_aligned = {data1[2:0], carry_data};",
                      "assign data1_aligned = data1;")
    with pytest.raises(icarus.BenchError, match="ring count"):
        icarus.run(tmp_path, [buggy, "tb/tb_wire_rx.sv"])


def test_uncounted_recentre_fails_the_bench(tmp_path):
    # Deliberate test bug: a recentre that clears the slip count without counting the words it
    # drops or inserts
    buggy = copy_with(tmp_path / "rtl", "uncounted", "slips <= recentre_slips;", "slips <= '0;")
    with pytest.raises(icarus.BenchError, match="slips counted since the recentre"):
        icarus.run(tmp_path, [buggy, "tb/tb_wire_rx.sv"])


def test_wrong_gray_step_fails_the_bench(tmp_path):
    # Deliberate test bug: the last Gray-to-binary step takes the wrong bit
    buggy = copy_with(tmp_path / "rtl", "gray", "gray[2] ^ gray[1] ^ gray[0]}", "gray[1] ^ gray[0]}")
    with pytest.raises(icarus.BenchError, match="ring count|read after"):
        icarus.run(tmp_path, [buggy, "tb/tb_wire_rx.sv"])


def test_single_count_on_a_jump_fails_the_bench(tmp_path):
    # Deliberate test bug: the reader takes the newest word's count even when the pointer moved by
    # two, so the older word's votes are lost
    buggy = copy_with(tmp_path / "rtl", "single", "one_new ? 7'(vote_mem[newest]) : pair_mem[newest];",
                      "7'(vote_mem[newest]);")
    with pytest.raises(icarus.BenchError, match="ring count"):
        icarus.run(tmp_path, [buggy, "tb/tb_wire_rx.sv"])
