import re
import shutil
import subprocess

import pytest

from model import icarus

BENCH = "tb/tb_training.sv"
ENDED = re.compile(r"^case (\w+): training ended after (\d+) word clocks \(([\d.]+) us\), "
                   r"STATUS ([0-9a-f]{8}), LOCK ([0-9a-f]{4})$", re.MULTILINE)


def run_case(build_dir, *plusargs, sources=None):
    output = icarus.run(build_dir, (icarus.rtl_sources() if sources is None else sources) + [BENCH],
                        list(plusargs))
    assert "training_case = pass" in output
    found = ENDED.findall(output)
    assert len(found) == 1
    name, words, microseconds, status, lock = found[0]
    return {"case": name, "words": int(words), "us": float(microseconds),
            "status": int(status, 16), "lock": int(lock, 16)}


def test_training_locks_every_wire_within_7_us(tmp_path):
    result = run_case(tmp_path, "+case=train")
    assert result["lock"] == 0xFFFF
    assert result["status"] == 0x15
    assert result["us"] <= 7.0


def test_loopback_through_the_wires_locks(tmp_path):
    # the bench puts tx_word on the wires in place of its own PRBS7
    result = run_case(tmp_path, "+case=loopback")
    assert result["lock"] == 0xFFFF
    assert result["status"] == 0x15


@pytest.mark.parametrize("ohm", [60.0, 200.0])
def test_reference_out_of_range_stops_training(tmp_path, ohm):
    result = run_case(tmp_path, "+case=range", f"+reference={ohm}")
    # state 6, train_done, cal_fail, time-out; 240 word clocks of calibration
    assert result["status"] == 0xB6
    assert result["lock"] == 0
    assert 240 <= result["words"] <= 250


def test_stuck_wires_do_not_lock(tmp_path):
    result = run_case(tmp_path, "+case=stuck", "+stuck_low=3", "+stuck_high=12")
    assert result["lock"] == 0xFFFF & ~(1 << 3) & ~(1 << 12)
    assert result["status"] == 0xD5


def test_freeze_holds_and_the_votes_close_a_step(tmp_path):
    run_case(tmp_path, "+case=freeze")


def test_reversed_vote_sign_fails_training(tmp_path):
    # The logic's planted fault, applied to a copy of the sources as the faults check does
    copy = tmp_path / "tree"
    shutil.copytree(icarus.ROOT / "rtl", copy / "rtl")
    patch = icarus.ROOT / "tests/faults/logic_vote_sign.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    sources = [str(copy / name) for name in icarus.rtl_sources()]
    with pytest.raises(icarus.BenchError, match="lock"):
        run_case(tmp_path / "build", "+case=train", sources=sources)
