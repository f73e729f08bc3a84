"""The blocks and lane benches share one set of block simulations a corner, keyed by content."""

import json
import threading

import pytest

from benches import slice_bench
from model.corner import Corner


def write(path, text):
    path.write_text(text)
    return path


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    for folder in slice_bench.SOURCES:
        (tmp_path / folder).mkdir()
    write(tmp_path / "blocks" / "pi.sp", ".subckt pi a b\n.ends\n")
    header = write(tmp_path / "header.spice", ".temp 25\n")
    return tmp_path, header


def test_key_ignores_the_bench_name_line_only(project):
    root, header = project
    blocks = write(root / "a.spice", "* The cells of bench blocks\nR1 a b 50\n")
    lane = write(root / "b.spice", "* The cells of bench lane\nR1 a b 50\n")
    other = write(root / "c.spice", "* The cells of bench lane\nR1 a b 51\n")
    key = slice_bench.content_key(header, blocks, 1.8, "tt", 25.0)
    assert key == slice_bench.content_key(header, lane, 1.8, "tt", 25.0)
    assert key != slice_bench.content_key(header, other, 1.8, "tt", 25.0)
    assert key != slice_bench.content_key(header, lane, 1.71, "tt", 25.0)
    assert key != slice_bench.content_key(header, lane, 1.8, "ss", 25.0)


def test_key_follows_the_sources(project):
    root, header = project
    cells = write(root / "a.spice", "R1 a b 50\n")
    before = slice_bench.content_key(header, cells, 1.8, "tt", 25.0)
    write(root / "blocks" / "pi.sp", ".subckt pi a b c\n.ends\n")
    assert before != slice_bench.content_key(header, cells, 1.8, "tt", 25.0)


def test_second_bench_reads_what_the_first_made(project, monkeypatch):
    root, header = project
    cells = write(root / "a.spice", "R1 a b 50\n")
    made = []

    def measure(header, cells, folder, vdd, name, temp):
        made.append(folder)
        corner = Corner(name=name, vdd=vdd, temp=temp)
        corner.save(folder / "corner.json")
        return corner, {"table": {"monotonic": True}}

    monkeypatch.setattr(slice_bench, "measure_corner", measure)
    monkeypatch.setattr(Corner, "check", lambda self: self)
    folders = [root / "one", root / "two"]
    for folder in folders:
        folder.mkdir()
    threads = [threading.Thread(target=slice_bench.shared_corner,
                                args=(header, cells, folder, 1.8, "tt", 25.0)) for folder in folders]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(made) == 1
    runs = [(folder / "block_runs").read_text().strip() for folder in folders]
    assert runs[0] == runs[1] == str(made[0].resolve())
    assert json.loads((made[0] / "extras.json").read_text()) == {"table": {"monotonic": True}}


def test_a_failed_first_bench_leaves_nothing_to_read(project, monkeypatch):
    root, header = project
    cells = write(root / "a.spice", "R1 a b 50\n")

    def broken(*arguments):
        raise RuntimeError("ngspice failed")

    monkeypatch.setattr(slice_bench, "measure_corner", broken)
    (root / "one").mkdir()
    with pytest.raises(RuntimeError):
        slice_bench.shared_corner(header, cells, root / "one", 1.8, "tt", 25.0)
    assert not list(slice_bench.SHARED.glob("*/extras.json"))
