"""End to end: each post script run as a subprocess on a run folder filled from tests/cases."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402

# a line that the sign-off tool would take for a figure: 'name = value' at the start of a line
FIGURE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")


def run_post(name, run_dir, env_dir=True):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if env_dir:
        env["SIGNOFF_DIR"] = str(run_dir)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}_post.py")],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        if match := FIGURE.match(line):
            assert match[3].strip() == "", f"trailing text on a figure line: {line!r}"
            figures[match[1]] = float(match[2])
        else:
            assert line.startswith("#"), f"a line neither figure nor comment: {line!r}"
    return result, figures


def failed(result, figures, message):
    assert result.returncode != 0
    assert figures == {}, "a failed post printed figures"
    assert message in result.stderr, result.stderr
    return True


# ---- sparam

def test_sparam_post_on_the_known_delay_line(tmp_path):
    shutil.copytree(CASES / "delay", tmp_path / "run")
    result, figures = run_post("sparam", tmp_path / "run")
    assert result.returncode == 0, result.stderr
    want = make_cases.delay_expected()
    assert set(want) <= set(figures)
    for name, value in want.items():
        assert figures[name] == pytest.approx(value, abs=2e-6), name
    states = [line for line in result.stdout.splitlines() if line.startswith("# state ")]
    assert len(states) == 128
    assert re.fullmatch(r"# state 032 phase_deg=183\.0000 s21_db=-4\.6000 rl_in_db=16\.8000 rl_out_db=13\.7000",
                        states[32])


def test_sparam_post_missing_state_file(tmp_path):
    shutil.copytree(CASES / "delay", tmp_path / "run")
    (tmp_path / "run" / "state_127.s2p").unlink()
    assert failed(*run_post("sparam", tmp_path / "run"), "state_127.s2p")


def test_sparam_post_missing_2g4_point(tmp_path):
    shutil.copytree(CASES / "delay", tmp_path / "run")
    shutil.copy(CASES / "no_2g4.s2p", tmp_path / "run" / "state_037.s2p")
    assert failed(*run_post("sparam", tmp_path / "run"), "no frequency point")


def test_sparam_post_unreadable_file(tmp_path):
    shutil.copytree(CASES / "delay", tmp_path / "run")
    (tmp_path / "run" / "state_005.s2p").write_text("garbage\n")
    result, figures = run_post("sparam", tmp_path / "run")
    assert result.returncode != 0 and figures == {}


def test_posts_need_signoff_dir(tmp_path):
    for name in ("sparam", "p1db", "function"):
        assert failed(*run_post(name, tmp_path, env_dir=False), "SIGNOFF_DIR")
        assert failed(*run_post(name, tmp_path / "absent"), "does not exist")


# ---- p1db

def test_p1db_post_on_the_limiter(tmp_path):
    shutil.copytree(CASES / "p1db", tmp_path / "run")
    result, figures = run_post("p1db", tmp_path / "run")
    assert result.returncode == 0, result.stderr
    words = sorted(make_cases.P1DB_CLIP_V)
    assert set(figures) == {f"p1db_w{word:02d}_dbm" for word in words} | {"p1db_min_dbm"}
    for word in words:
        measured = figures[f"p1db_w{word:02d}_dbm"]
        # the closed form's 1 dB point, within the 2 dB sweep's interpolation error
        assert measured == pytest.approx(make_cases.p1db_expected(word), abs=0.1)
        # and the interpolation of the closed form's gains at the same points, within the tone fit's error
        assert measured == pytest.approx(make_cases.p1db_interpolated(word), abs=0.01)
    assert figures["p1db_min_dbm"] == min(figures[f"p1db_w{word:02d}_dbm"] for word in words)
    # every level of every word reported
    levels = [line for line in result.stdout.splitlines() if re.match(r"# w\d+ p\d+ ", line)]
    assert len(levels) == len(words) * len(make_cases.P1DB_PIN_DBM)


def test_p1db_post_missing_record(tmp_path):
    shutil.copytree(CASES / "p1db", tmp_path / "run")
    (tmp_path / "run" / "p1db_w94.data").unlink()
    assert failed(*run_post("p1db", tmp_path / "run"), "p1db_w94.data")


def test_p1db_post_missing_level_list(tmp_path):
    shutil.copytree(CASES / "p1db", tmp_path / "run")
    (tmp_path / "run" / "p1db_levels.txt").unlink()
    assert failed(*run_post("p1db", tmp_path / "run"), "p1db_levels.txt")


def test_p1db_post_no_compression(tmp_path):
    shutil.copytree(CASES / "p1db", tmp_path / "run")
    levels = tmp_path / "run" / "p1db_levels.txt"
    kept = [line for line in levels.read_text().splitlines()
            if line.startswith("#") or int(line.split()[1]) < 3]
    levels.write_text("\n".join(kept) + "\n")
    assert failed(*run_post("p1db", tmp_path / "run"), "never reaches")


def test_p1db_post_missing_word(tmp_path):
    shutil.copytree(CASES / "p1db", tmp_path / "run")
    levels = tmp_path / "run" / "p1db_levels.txt"
    levels.write_text("\n".join(line for line in levels.read_text().splitlines() if not line.startswith("62 ")) + "\n")
    assert failed(*run_post("p1db", tmp_path / "run"), "[62]")


def test_p1db_post_coarse_time_step(tmp_path):
    shutil.copytree(CASES / "p1db", tmp_path / "run")
    path = tmp_path / "run" / "p1db_w30.data"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + lines[2:-1:3] + lines[-1:]) + "\n")     # one sample in three, and the last
    assert failed(*run_post("p1db", tmp_path / "run"), "time step")


def test_p1db_post_unsettled_level(tmp_path):
    # the last 10 periods of word 62's 0 dBm level 0.1 dB above the 10 before them
    shutil.copytree(CASES / "p1db", tmp_path / "run")
    make_cases.p1db_unsettle(tmp_path / "run", 62, 3, 0.1)
    assert failed(*run_post("p1db", tmp_path / "run"), "word 62, level 3 (0.0000 dBm): not settled")


def test_p1db_post_settled_within_the_limit(tmp_path):
    # 0.04 dB between the last two windows of word 62's 0 dBm level is settled by the 0.05 dB rule
    shutil.copytree(CASES / "p1db", tmp_path / "run")
    make_cases.p1db_unsettle(tmp_path / "run", 62, 3, 0.04)
    result, figures = run_post("p1db", tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert "p1db_w62_dbm" in figures


def test_p1db_post_level_shorter_than_two_windows(tmp_path):
    shutil.copytree(CASES / "p1db", tmp_path / "run")
    levels = tmp_path / "run" / "p1db_levels.txt"
    rows = levels.read_text().splitlines()
    k = next(i for i, line in enumerate(rows) if line.startswith("94 02 "))
    fields = rows[k].split()
    fields[3] = f"{float(fields[4]) - 19.5 / make_cases.F0 * 1e9:.6f}"      # held 19.5 periods
    rows[k] = " ".join(fields)
    levels.write_text("\n".join(rows) + "\n")
    assert failed(*run_post("p1db", tmp_path / "run"), "under the two 10-period windows")


# ---- function

def test_function_post_on_known_errors(tmp_path):
    shutil.copytree(CASES / "function", tmp_path / "run")
    result, figures = run_post("function", tmp_path / "run")
    assert result.returncode == 0, result.stderr
    errors, worst = make_cases.function_expected()
    assert set(figures) == {"phase_err_max_deg"}
    assert figures["phase_err_max_deg"] == pytest.approx(worst, abs=0.02)
    lines = [line for line in result.stdout.splitlines() if line.startswith("# k")]
    assert len(lines) == len(errors)
    for line, error in zip(lines, errors):
        assert float(re.search(r"err_deg=(\S+)", line)[1]) == pytest.approx(error, abs=0.02)


def test_function_post_missing_data_file(tmp_path):
    shutil.copytree(CASES / "function", tmp_path / "run")
    (tmp_path / "run" / "function_k2.data").unlink()
    assert failed(*run_post("function", tmp_path / "run"), "function_k2.data")


def test_function_post_missing_word_list(tmp_path):
    shutil.copytree(CASES / "function", tmp_path / "run")
    (tmp_path / "run" / "function_words.txt").unlink()
    assert failed(*run_post("function", tmp_path / "run"), "function_words.txt")


def test_function_post_short_window(tmp_path):
    shutil.copytree(CASES / "function", tmp_path / "run")
    path = tmp_path / "run" / "function_k1.data"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2 + 32 * 8]) + "\n")             # about 8 periods
    assert failed(*run_post("function", tmp_path / "run"), "whole periods")
