"""Trim search on linear step models of known answer; boundary steps; probe files."""

import numpy as np
import pytest

from dumshift import LSB_DEG, MeasurementError
from dumshift.trim import PROBE_WORDS, best_probe, boundary_steps, read_probe, search, worst_distance

WORDS = PROBE_WORDS
SLOPE = (0.35, 0.48, 0.20)          # deg per code, each step falling


class Bench:
    """Boundary states of a linear model: step i = LSB_DEG - slope_i * (code - crossing_i)."""

    def __init__(self, slope, crossing):
        self.slope, self.crossing = np.array(slope), np.array(crossing)
        self.codes = []

    def steps(self, code):
        return LSB_DEG - self.slope * (code - self.crossing)

    def __call__(self, code):
        self.codes.append(code)
        lower = np.array([178.0, -179.0, 3.0]) - 2.0 * code      # lag grows with the code
        upper = lower + self.steps(code)
        phase = np.radians(np.column_stack((lower, upper)).ravel())
        return dict(zip(WORDS, 0.45 * np.exp(1j * phase)))

    def best(self):
        return int(np.argmin([worst_distance(self.steps(code)) for code in range(64)]))


def states(phase_deg, order=WORDS):
    s21 = dict(zip(WORDS, 0.5 * np.exp(1j * np.radians(phase_deg))))
    return {word: s21[word] for word in order}


def test_worst_distance():
    assert worst_distance([LSB_DEG + 1.0, LSB_DEG - 2.0, LSB_DEG]) == pytest.approx(2.0)


def test_boundary_steps_across_the_wrap_in_either_order():
    phase = [178.0, -176.0, -177.0, 179.0, 90.0, -90.0]     # +6, -4, +180 (not -180)
    assert PROBE_WORDS == WORDS
    for order in (WORDS, WORDS[::-1]):
        np.testing.assert_allclose(boundary_steps(states(phase, order)), [6.0, -4.0, 180.0], atol=1e-9)
    s21 = states(phase)
    s21[0] = 1.0                                            # other words are ignored
    np.testing.assert_allclose(boundary_steps(s21), [6.0, -4.0, 180.0], atol=1e-9)
    del s21[95]
    with pytest.raises(MeasurementError):
        boundary_steps(s21)
    with pytest.raises(MeasurementError):
        boundary_steps({**states(phase), 64: 0j})


def test_search_finds_the_known_code():
    bench = Bench(SLOPE, (33.0, 40.0, 44.0))        # g(37) = +0.04, g(38) = -0.55
    trim = search(bench)
    assert bench.best() == 37
    assert trim.code == 37
    assert [code for code, _ in trim.probes] == bench.codes == [32, 48, 40, 36, 38, 37]
    np.testing.assert_allclose(trim.steps_deg, [1.4125, 4.2525, 4.2125], atol=1e-9)
    assert trim.worst_deg == pytest.approx(1.44, abs=1e-9)


@pytest.mark.parametrize("crossing, best, code, codes", [
    ((62.0, 66.0, 70.0), 63, 63, [32, 48, 56, 60, 62, 63]),
    # code 0 is never probed: the search keeps code 1, one step away
    ((-5.0, -2.0, 0.3), 0, 1, [32, 16, 8, 4, 2, 1]),
])
def test_search_at_the_ends_of_the_range(crossing, best, code, codes):
    bench = Bench(SLOPE, crossing)
    trim = search(bench)
    assert bench.best() == best
    assert (trim.code, bench.codes) == (code, codes)
    assert trim.worst_deg == pytest.approx(worst_distance(bench.steps(code)), abs=1e-9)


@pytest.mark.parametrize("crossing, code, codes", [
    (40.5, 40, [32, 48, 40, 44, 42, 41]),       # 40 and 41 tie: 40 is nearer 32
    (23.5, 24, [32, 16, 24, 20, 22, 23]),       # 23 and 24 tie: 24 is nearer 32
])
def test_a_tie_goes_to_the_code_nearer_the_mid_code(crossing, code, codes):
    bench = Bench((0.25,) * 3, (crossing,) * 3)
    trim = search(bench)
    assert (trim.code, bench.codes) == (code, codes)
    assert trim.worst_deg == pytest.approx(0.125, abs=1e-9)


def test_an_equal_tie_about_the_mid_code_goes_to_the_lower_code():
    steps = np.array([LSB_DEG + 0.5] * 3)
    assert best_probe([(33, steps), (31, steps), (40, steps + 1.0)], 32)[0] == 31


def test_rising_steps_leave_the_mid_code():
    # g has the wrong sign: the bisection runs away from the crossing, and the mid code, probed first, is kept
    for crossing, codes in ((20.0, [32, 48, 56, 60, 62, 63]), (44.0, [32, 16, 8, 4, 2, 1])):
        bench = Bench(-np.array(SLOPE), (crossing,) * 3)
        trim = search(bench)
        assert (trim.code, bench.codes) == (32, codes)


def test_six_probes_never_repeated():
    for crossing in np.linspace(-3.0, 66.0, 47):
        bench = Bench(SLOPE, (crossing, crossing + 2.0, crossing - 1.5))
        search(bench)
        assert len(bench.codes) == len(set(bench.codes)) == 6


def test_search_fails_on_a_missing_state():
    with pytest.raises(MeasurementError):
        search(lambda code: {word: 1.0 for word in WORDS if word != 63})


def test_read_probe(tmp_path):
    path = tmp_path / "probe.txt"
    path.write_text("# word re im\n\n96 0.1 -0.2\n95\t-0.3 0.4\n64 1e-1 0\n63 0 -1\n32 -0.5 -0.5\n31 0.25 0.75\n")
    s21 = read_probe(path)
    assert s21 == {96: 0.1 - 0.2j, 95: -0.3 + 0.4j, 64: 0.1, 63: -1j, 32: -0.5 - 0.5j, 31: 0.25 + 0.75j}


@pytest.mark.parametrize("text", [
    "31 1 0\n32 1 0\n63 1 0\n64 1 0\n95 1 0\n",               # 96 missing
    "31 1 0\n32 1 0\n63 1 0\n64 1 0\n95 1 0\n96 1\n",         # a field short
    "31 1 0\n32 1 0\n63 1 0\n64 1 0\n95 1 0\n96 1 0 0\n",     # a field over
    "31 1 0\n32 1 0\n63 1 0\n64 1 0\n95 1 0\n96 1 O\n",       # letter O
    "31 1 0\n32 1 0\n63 1 0\n64 1 0\n95 1 0\n96.0 1 0\n",
    "31 1 0\n32 1 0\n63 1 0\n64 1 0\n95 1 0\n128 1 0\n96 1 0\n",
    "31 1 0\n32 1 0\n63 1 0\n64 1 0\n95 1 0\n96 nan 0\n",
    "31 1 0\n32 1 0\n63 1 0\n64 1 0\n95 1 0\n96 1 inf\n",
    "31 1 0\n32 1 0\n63 1 0\n64 1 0\n95 1 0\n96 1 0\n32 1 0\n", # 32 repeated
])
def test_read_probe_rejects_a_bad_file(tmp_path, text):
    path = tmp_path / "probe.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_probe(path)
    with pytest.raises(MeasurementError):
        read_probe(tmp_path / "absent.txt")
