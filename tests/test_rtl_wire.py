from model import icarus


def test_wire_rx_words_votes_and_slips(tmp_path):
    output = icarus.run(tmp_path, ["rtl/wire_rx.sv", "tb/tb_wire_rx.sv"])
    assert "wire_rx_errors = 0" in output
