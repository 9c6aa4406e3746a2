import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import decode_post  # noqa: E402
import drive  # noqa: E402
import settle_post  # noqa: E402


def test_committed_drive_files_are_fresh(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches" / "drive.py"), "--out", str(tmp_path)], check=True)
    for name in ("settle_drive.spice", "decode_drive.spice", "function_drive.spice", "switching_drive.spice"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


def test_function_deck_reads_the_drive_words():
    deck = (ROOT / "benches" / "function.sp").read_text()
    words = re.search(r"^compose words values (.*)$", deck, re.MULTILINE)[1].split()
    assert tuple(int(word) for word in words) == drive.FUNCTION_WORDS
    assert any(word & 1 for word in drive.FUNCTION_WORDS)
    assert all(0 <= word < 128 for word in drive.FUNCTION_WORDS)


def test_settle_sequence_moves_every_control_and_word0_alone():
    states = [(drive.RESET_WORD, drive.RESET_TRIM)] + list(zip(drive.SETTLE_WORDS, drive.SETTLE_TRIMS))
    settle_post.check_coverage(states)


@pytest.mark.parametrize("cut, words", [
    (lambda s: s[:-1], "word\\[0\\] alone"),                     # drop the last strobe (word 0 -> 1)
    (lambda s: [x for x in s if x[0] != 32], "word 31 -> 32"),
    (lambda s: [(w & ~16, t) for w, t in s], "b4 "),             # fine bit 4 never moves
])
def test_settle_sequence_that_misses_a_move_fails(cut, words):
    states = [(drive.RESET_WORD, drive.RESET_TRIM)] + cut(list(zip(drive.SETTLE_WORDS, drive.SETTLE_TRIMS)))
    with pytest.raises(settle_post.BenchError, match=words):
        settle_post.check_coverage(states)


def test_decode_table_of_two_words():
    # word 1: bypass (q = 11000), fine code 1 (b = 11110); word 94: two right-handed (q = 00011), b = 00001
    out = settle_post.expected_outputs(1, 0b100001)
    assert [out[f"xdut.xrf.g{bit}"] for bit in range(4, -1, -1)] == [1, 1, 0, 0, 0]
    assert [out[f"xdut.xrf.xf.g{bit}"] for bit in range(4, -1, -1)] == [1, 1, 1, 1, 0]
    assert [out[f"xdut.xrf.xf.gb{bit}"] for bit in range(4, -1, -1)] == [0, 0, 0, 0, 1]
    assert [out[f"xdut.xrf.tg{bit}"] for bit in range(5, -1, -1)] == [1, 0, 0, 0, 0, 1]
    out = settle_post.expected_outputs(94, 0)
    assert [out[f"xdut.xrf.g{bit}"] for bit in range(4, -1, -1)] == [0, 0, 0, 1, 1]
    assert [out[f"xdut.xrf.xf.g{bit}"] for bit in range(4, -1, -1)] == [0, 0, 0, 0, 1]
    assert out["xdut.xrf.tgb5"] == 1


def test_bank_nodes_of_schematic_and_extracted_core_read_alike():
    assert settle_post.normal("v(xdut.xrf.xf.xba.n4aa)") == "xdut.xrf.xf.xba_n4aa"
    assert settle_post.normal("v(xdut.xrf.xf.xbb_ng0b)") == "xdut.xrf.xf.xbb_ng0b"
    assert settle_post.normal("v(xdut.xrf.xq.x)") == "xdut.xrf.xq.x"


def test_decode_record_holds_every_strobe():
    deck = (ROOT / "benches" / "decode.sp").read_text()
    stop_ns = float(re.search(r"^tran \S+ (\d+)n", deck, re.MULTILINE)[1])
    last_ns = drive.DECODE_START_NS + drive.DECODE_PERIOD_NS * (len(drive.SETTLE_WORDS) - 1)
    assert stop_ns - last_ns >= decode_post.LAST_NS
    settle = (ROOT / "benches" / "settle.sp").read_text()
    stop_ns = float(re.search(r"^tran \S+ (\d+)n", settle, re.MULTILINE)[1])
    last_ns = drive.SETTLE_START_NS + drive.SETTLE_PERIOD_NS * (len(drive.SETTLE_WORDS) - 1)
    assert stop_ns - last_ns >= settle_post.IDLE_MIN_NS
