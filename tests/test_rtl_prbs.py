import re

from model import icarus

SOURCES = ["rtl/prbs7_gen.sv", "rtl/prbs7_check.sv", "tb/tb_prbs.sv"]
GENERATED = re.compile(r"^gen ([0-9a-f]{4})$", re.MULTILINE)
CHECKED = re.compile(r"^check (\d) (\d+) (\d+)$", re.MULTILINE)


def prbs7_bits(count, seed=0x7F):
    """x^7 + x^6 + 1, the seed's bits out first with its top bit first: b[n] = b[n-6] ^ b[n-7]."""
    bits = [(seed >> (6 - n)) & 1 for n in range(7)]
    while len(bits) < count:
        bits.append(bits[-6] ^ bits[-7])
    return bits[:count]


def words_of(bits):
    return [sum(bit << n for n, bit in enumerate(bits[16 * k:16 * k + 16])) for k in range(len(bits) // 16)]


def expected_checks(words):
    """(checked, errors in the word, count before the word) for each (word, valid) line."""
    history, total, rows = None, 0, []
    for word, valid in words:
        if not valid:
            rows.append((0, 0, total))
            continue
        bits = [(word >> n) & 1 for n in range(16)]
        if history is None:
            rows.append((0, 0, total))
        else:
            stream = history + bits
            wrong = sum(1 for k in range(16)
                        if stream[k + 7] ^ stream[k + 1] ^ stream[k] or len(set(stream[k:k + 8])) == 1)
            rows.append((1, wrong, total))
            total = min(total + wrong, 0xFFFF)
        history = bits[9:]
    return rows


def run_prbs(build_dir, words):
    path = build_dir / "words.txt"
    build_dir.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{word:04x} {int(valid)}\n" for word, valid in words))
    output = icarus.run(build_dir, SOURCES, [f"+words={path}"])
    assert f"words = {len(words)}" in output
    assert "cleared 0" in output
    generated = [int(word, 16) for word in GENERATED.findall(output)]
    assert len(generated) == 40
    checks = [tuple(int(x) for x in row) for row in CHECKED.findall(output)]
    assert len(checks) == len(words)
    return generated, checks


def test_generator_runs_the_sequence_from_its_seed(tmp_path):
    generated, _ = run_prbs(tmp_path, [(0, True)])
    assert generated[:2] == [0x207F, 0x8A18]
    assert generated == words_of(prbs7_bits(16 * len(generated)))
    # period 127 bits, and no shorter
    bits = prbs7_bits(16 * len(generated))
    assert bits[127:254] == bits[:127]
    assert all(bits[p:p + 127] != bits[:127] for p in range(1, 127))


def test_checker_passes_the_sequence_anywhere(tmp_path):
    stream = prbs7_bits(16 * 60 + 37)[37:]
    words = [(word, True) for word in words_of(stream)]
    _, checks = run_prbs(tmp_path, words)
    assert checks == expected_checks(words)
    assert all(errors == 0 for _, errors, _ in checks)


def test_checker_counts_flipped_bits_and_skips_idle_words(tmp_path):
    words = [(word, True) for word in words_of(prbs7_bits(16 * 40))]
    for index, bit in ((5, 3), (9, 15), (9, 0), (20, 8)):
        word, _ = words[index]
        words[index] = (word ^ (1 << bit), True)
    words[14:14] = [(0x1234, False), (0xFFFF, False)]
    _, checks = run_prbs(tmp_path, words)
    assert checks == expected_checks(words)
    # a lone flipped bit fails its own check and those 6 and 7 bits later
    assert checks[5][1] == 3
    assert checks[-1][2] == sum(errors for _, errors, _ in checks[:-1])


def test_checker_counts_stuck_words_and_saturates(tmp_path):
    words = [(0x0000, True)] * 5 + [(0xFFFF, True)] * 5 + [(0x0000, True)] * 4100
    _, checks = run_prbs(tmp_path, words)
    assert checks == expected_checks(words)
    # all-zero passes the XOR check, so only the run rule sees a wire stuck low
    assert checks[3][1] == 16
    assert checks[7][1] == 16
    assert checks[-1][2] == 0xFFFF
