import pytest

from model import icarus


def one_window_copy(folder):
    """Deliberate test bug: a copy of wire_rx with the realignment taken out, as if the four words
    of one capture were one window."""
    text = (icarus.ROOT / "rtl/wire_rx.sv").read_text()
    for part in ("{data1[2:0], carry_data}", "{edge0[1:0], carry_edge}"):
        assert text.count(part) == 1
    text = text.replace("{data1[2:0], carry_data}", "data1").replace("{edge0[1:0], carry_edge}", "edge0")
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "wire_rx_one_window.sv"
    copy.write_text(text)
    return str(copy)


def test_wire_rx_words_votes_and_slips(tmp_path):
    output = icarus.run(tmp_path, ["rtl/wire_rx.sv", "tb/tb_wire_rx.sv"])
    assert "wire_rx_errors = 0" in output


def test_one_window_wire_rx_fails_the_bench(tmp_path):
    buggy = one_window_copy(tmp_path / "rtl")
    with pytest.raises(icarus.BenchError, match="has edge"):
        icarus.run(tmp_path, [buggy, "tb/tb_wire_rx.sv"])
