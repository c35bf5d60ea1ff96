# ----------------------------------------------------------------------------
# test_trim_sources.py    production trim on curve sources, bisection, and
#                         the model bench's decade codes
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from conftest import CASES, wrdata_text
from lenbandtrim import trim
from lenbandtrim.bench import decade_code
from lenbandtrim.curve import CODES, Choice, TrimError, choose, load_curve, parse_curve
from lenbandtrim.measure import Bound
from lenbandtrim.spice import SpiceError
from lenbandtrim import spice, trim
from lenbandtrim.trim import ChannelSource, ListSource, bisect, sweep, trim_source

COMPLETE = ["curve_complete_falling_above", "curve_complete_falling_below",
            "curve_complete_rising_above", "curve_complete_rising_below",
            "curve_complete_bound_next_to_target"]
PARTIAL = ["curve_falling_lower_code_nearer", "curve_rising_upper_code_nearer",
           "curve_falling_bounded_ends", "curve_exact_hit"]


class Counting:
    """A source that records the codes it is asked for."""

    def __init__(self, source):
        self.source, self.asked = source, []

    def lowcut(self, code):
        self.asked.append(code)
        return self.source.lowcut(code)


def geometric(nearest, falling, ratio=1.28, window=(0.01, 200.0)):
    """Every code: 1.6 Hz at the fractional code nearest, ratio a code,
    bounds outside the window."""
    points = []
    for code in CODES:
        offset = nearest - code if falling else code - nearest
        value = 1.6 * ratio ** offset
        if value > window[1]:
            points.append((code, Bound.ABOVE))
        elif value < window[0]:
            points.append((code, Bound.BELOW))
        else:
            points.append((code, value))
    return points


# ----------------------------------------------------------------------------
# ListSource on the curve files
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("case, full", [(case, full) for case in COMPLETE for full in (True, False)])
def test_complete_files_trim_as_choose(case, full):
    text = (CASES / f"{case}.txt").read_text()
    expected = choose(load_curve(CASES / f"{case}.txt", codes=CODES))

    choice, points = trim_source(ListSource.from_text(text), full=full)
    assert choice == expected
    assert choice.outside
    assert [code for code, _ in points] == list(CODES)


@pytest.mark.parametrize("case", PARTIAL)
def test_partial_files_cannot_be_swept(case):
    """A tester's list without every code: the full trim asks for a code
    that was not measured and fails."""
    source = ListSource.from_text((CASES / f"{case}.txt").read_text())
    with pytest.raises(TrimError, match="was not measured"):
        trim_source(source, full=True)


@pytest.mark.parametrize("case", PARTIAL)
def test_partial_files_choose_from_the_measured_codes(case):
    """The same lists as a source for their own codes: the trim's choice on
    them is choose()'s."""
    points = load_curve(CASES / f"{case}.txt")
    source = ListSource(points)
    codes = [code for code, _ in points]
    measured = sweep(source, codes)
    assert measured == points
    assert choose(measured) == choose(points)


def test_unmeasured_code_fails():
    source = ListSource([(3, 2.0), (4, 1.2)])
    assert source.lowcut(4) == 1.2
    with pytest.raises(TrimError, match="code 5 was not measured"):
        source.lowcut(5)


def test_list_source_from_garbled_text_fails():
    with pytest.raises(TrimError, match="not an integer"):
        ListSource.from_text("x3 1.6\n")


def test_trim_writes_the_curve_as_measured(tmp_path):
    points = geometric(30.4, falling=True)
    path = tmp_path / "curve.txt"
    choice, _ = trim_source(ListSource(points), full=True, path=path)
    assert choice == Choice(30, False)
    assert load_curve(path, codes=CODES) == [(code, pytest.approx(value, rel=1e-6))
                                             if not isinstance(value, Bound) else (code, value)
                                             for code, value in points]


# ----------------------------------------------------------------------------
# Bisection against the full sweep
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("falling", [True, False])
@pytest.mark.parametrize("ratio", [1.28, 1.07])
def test_bisect_picks_the_full_sweep_code(falling, ratio):
    """For the target at every position along rising and falling curves,
    steep (bounds at both ends) and shallow (no bounds), bisection asks for
    at most ten codes and picks the code of the full sweep."""
    for nearest in np.arange(0.35, 63.0, 0.7):      # never half way between codes
        points = geometric(float(nearest), falling, ratio)
        full, _ = trim_source(ListSource(points), full=True)
        counting = Counting(ListSource(points))
        halved, measured = trim_source(counting, full=False)

        assert halved == full, nearest
        assert not halved.outside
        assert halved.code == int(round(nearest))
        # the bracket and its two neighbours, inside 0..63
        bracket = int(nearest)
        assert [code for code, _ in measured] == list(range(max(bracket - 1, 0),
                                                            min(bracket + 2, 63) + 1))
        # the two quarter codes, at most five halvings of a third of the
        # range, the two outer neighbours of the bracket: the "about ten
        # codes" of bisect()
        assert len(set(counting.asked)) <= 10, nearest
        assert len(counting.asked) == len(set(counting.asked))     # no code asked twice
        # the end codes only where the halving reaches them
        if bracket >= 16:
            assert 0 not in counting.asked, nearest
        if bracket + 1 <= 47:
            assert 63 not in counting.asked, nearest


@pytest.mark.parametrize("values, code", [
    ((3.0, 1.0), 1), ((1.7, 0.5), 0),          # falling from code 0
    ((1.0, 3.0), 0), ((0.5, 1.7), 1),          # rising from code 0
])
@pytest.mark.parametrize("top", [False, True])
def test_bisect_near_the_ends(values, code, top):
    """Target between codes 0 and 1 (or 62 and 63, the curve mirrored): the
    bracket's run stays inside 0..63 and the choice is the full sweep's,
    the code nearer on a log scale (ln 1.6 = 0.47 against ln(3/1.6) = 0.63,
    ln(1.7/1.6) = 0.06 against ln(1.6/0.5) = 1.16)."""
    ratio = values[1] / values[0]
    points = [(c, values[0] * ratio ** c) for c in CODES]
    points = [(c, v) if 0.01 <= v <= 200 else (c, Bound.BELOW if v < 0.01 else Bound.ABOVE)
              for c, v in points]
    if top:
        points = [(63 - c, v) for c, v in reversed(points)]
        code = 63 - code
    full, _ = trim_source(ListSource(points), full=True)
    counting = Counting(ListSource(points))
    halved, measured = trim_source(counting, full=False)
    assert halved == full == Choice(code, False)
    assert measured[-1 if top else 0][0] == (63 if top else 0)
    assert len(counting.asked) <= 14


@pytest.mark.parametrize("falling", [True, False])
def test_bisect_target_next_to_a_bound(falling):
    """1.7 Hz at code 40, every higher code below the window (falling), or
    mirrored: the full sweep takes code 40 with outside set; the bisection
    must give the same."""
    points = [(c, 1.7 * 1.28 ** (40 - c)) if c <= 40 else (c, Bound.BELOW) for c in CODES]
    points = [(c, Bound.ABOVE) if not isinstance(v, Bound) and v > 200 else (c, v)
              for c, v in points]
    if not falling:
        points = [(63 - c, v) for c, v in reversed(points)]
    full, _ = trim_source(ListSource(points), full=True)
    assert full == Choice(40 if falling else 23, True)
    halved, _ = trim_source(ListSource(points), full=False)
    assert halved == full


@pytest.mark.parametrize("falling", [True, False])
@pytest.mark.parametrize("end_hz", [3.0, 0.9])
def test_curve_without_bracket_is_outside(falling, end_hz):
    """Every code above (or below) 1.6 Hz: bisection measures every code,
    and both trims take the nearer end with outside set."""
    ratio = 1.05
    points = []
    for code in CODES:
        steps = 63 - code if falling else code
        steps = steps if end_hz > 1.6 else -steps
        points.append((code, end_hz * ratio ** steps))
    nearest = min(points, key=lambda point: abs(math.log(point[1] / 1.6)))[0]
    assert nearest in (0, 63)

    counting = Counting(ListSource(points))
    halved, measured = trim_source(counting, full=False)
    full, _ = trim_source(ListSource(points), full=True)
    assert halved == full == Choice(nearest, True)
    assert sorted(counting.asked) == list(CODES)
    assert len(measured) == 64


def test_bisect_on_an_incomplete_list_fails():
    """Code 16, a quarter code, missing from a tester's list: the bisection
    asks for it."""
    points = [point for point in geometric(30.4, falling=True) if point[0] != 16]
    with pytest.raises(TrimError, match="code 16 was not measured"):
        bisect(ListSource(points))


def test_sweep_asks_every_code_in_order():
    counting = Counting(ListSource(geometric(30.4, falling=False)))
    sweep(counting)
    assert counting.asked == list(CODES)


# ----------------------------------------------------------------------------
# ChannelSource on a stand-in simulator
# ----------------------------------------------------------------------------

class StandIn:
    """What ChannelSource needs of a Simulator: codes, an operating point
    of the OTA inputs, a first-order high-pass written by wrdata, and the
    name of the plot that setplot previous selects after the sweep (the
    .ac's operating point, which keepopinfo keeps)."""

    def __init__(self, folder, poles, inn=0.0, inp=0.0, previous="AC Operating Point",
                 lost=0):
        self.folder, self.poles, self.code = folder, poles, None
        self.previous = previous
        # the first `lost` sweeps give a wrong operating point (inputs
        # 350 mV below vcm), as ngspice's transient fallback does
        self.lost, self.inn, self.inp = lost, inn, inp
        self.resolved, self.gshunt, self.commands = [], 1e-17, []
        self.levels = {"v(xchan.vcm)": 0.9, "v(xchan.xpre.inn)": 0.9 + inn,
                       "v(xchan.xpre.inp)": 0.9 + inp, "v(xchan.pre_out)": 0.9}

    def set_code(self, code):
        self.code = code

    def run(self, commands):
        self.commands.append(commands)
        if "wrdata" in commands:
            wrong = -0.35 if self.lost > 0 else 0.0
            self.lost -= 1
            self.levels["v(xchan.xpre.inn)"] = 0.9 + self.inn + wrong
            self.levels["v(xchan.xpre.inp)"] = 0.9 + self.inp + wrong
            name = commands.split("wrdata")[1].split()[0]
            freq = np.logspace(np.log10(0.005), np.log10(400), 200)
            s = 1j * freq / self.poles[self.code]
            (self.folder / name).write_text(wrdata_text(freq, 100 * s / (1 + s)))
        if commands == "echo $curplotname":
            return self.previous + "\n"
        return ""

    def value(self, expression):
        return self.levels[expression]


def test_channel_source_reads_the_lowcut(tmp_path):
    poles = {code: 1.6 * 1.28 ** (30 - code) for code in CODES}
    source = ChannelSource(StandIn(tmp_path, poles), ref_db=40.0)
    for code in (20, 30, 40):
        assert source.lowcut(code) == pytest.approx(poles[code], rel=0.01)
    assert source.lowcut(0) is Bound.ABOVE
    assert source.lowcut(63) is Bound.BELOW


@pytest.mark.parametrize("inn, inp", [(0.08, 0.08), (-0.08, -0.08), (0.0, 0.01), (0.01, 0.0)])
def test_channel_source_with_inputs_off_vcm_fails(tmp_path, inn, inp):
    source = ChannelSource(StandIn(tmp_path, {30: 1.6}, inn=inn, inp=inp), ref_db=40.0)
    with pytest.raises(SpiceError, match="code 30: OTA inputs"):
        source.lowcut(30)


def test_a_lost_operating_point_is_solved_again(tmp_path):
    """Two wrong points, then a good one: the third settings of RETRIES
    give the value, the retry is recorded, and every retry is followed by
    ngspice's own factor and the configuration's shunt."""
    sim = StandIn(tmp_path, {30: 1.6}, lost=2)
    assert ChannelSource(sim, ref_db=40.0).lowcut(30) == pytest.approx(1.6, rel=0.01)
    assert sim.resolved == [(30, trim.RETRIES[2])]
    restores = [c for c in sim.commands if c.startswith("option gminfactor=10")]
    assert restores == ["option gminfactor=10 gshunt=1e-17"] * 2


def test_a_point_lost_every_time_fails(tmp_path):
    sim = StandIn(tmp_path, {30: 1.6}, lost=len(trim.RETRIES))
    with pytest.raises(SpiceError, match="code 30: OTA inputs"):
        ChannelSource(sim, ref_db=40.0).lowcut(30)
    assert sim.resolved == []


def test_header_option(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1 gmin=1e-15 gshunt=1e-17\n.temp 27\n")
    assert spice.header_option(header, "gshunt", 0.0) == 1e-17
    assert spice.header_option(header, "gmin", 0.0) == 1e-15
    assert spice.header_option(header, "rshunt", 0.0) == 0.0


def test_channel_source_checks_the_sweeps_own_operating_point(tmp_path):
    """Where the plot before the sweep is not the .ac's operating point
    (keepopinfo not in force), the levels would be those of another run:
    the code fails."""
    source = ChannelSource(StandIn(tmp_path, {30: 1.6}, previous="Operating Point"),
                           ref_db=40.0)
    with pytest.raises(SpiceError, match="code 30: the plot before the sweep"):
        source.lowcut(30)


# ----------------------------------------------------------------------------
# decade_code (model bench)
# ----------------------------------------------------------------------------

def rising_curve(ratio=1.28):
    return {code: 0.05 * ratio ** code for code in CODES}


def falling_curve(ratio=1.28):
    return {code: 200.0 / ratio ** code for code in CODES}


@pytest.mark.parametrize("curve", [rising_curve(), falling_curve()])
def test_decade_code_each_side(curve):
    """1.28 a code: nine codes make 9.2x, ten make 11.8x, so the nearest
    code a decade away is ten codes off, on either side, rising or
    falling."""
    assert decade_code(curve, 30, +1) == 40
    assert decade_code(curve, 30, -1) == 20


def test_decade_code_unequal_steps_in_both_orders():
    """Steps of 3x then 4x (12x in two codes) against 1.5x steps: the code
    found depends on the direction, and is the first a decade away."""
    values = [1.0] * 64
    for code in range(1, 64):
        values[code] = values[code - 1] * (1.5 if code <= 30 else (3.0 if code == 31 else 4.0))
    curve = dict(enumerate(values))
    assert decade_code(curve, 30, +1) == 32         # 3 then 12: two codes
    # 1.5^5 = 7.6, 1.5^6 = 11.4: six codes down
    assert decade_code(curve, 30, -1) == 24
    reversed_curve = {63 - code: value for code, value in curve.items()}
    assert decade_code(reversed_curve, 33, -1) == 31
    assert decade_code(reversed_curve, 33, +1) == 39


def test_decade_code_at_the_ends():
    curve = rising_curve()
    assert decade_code(curve, 58, +1) == 63         # five codes left, 3.4x
    assert decade_code(curve, 4, -1) == 0
    assert decade_code(curve, 63, +1) == 63
    assert decade_code(curve, 0, -1) == 0


def test_decade_code_exactly_a_decade():
    curve = {code: 10.0 ** (code / 4) for code in range(12)}
    assert decade_code(curve, 4, +1) == 8
    assert decade_code(curve, 8, -1) == 4


def test_model_reads_against_the_trims_reference_code():
    """The model's low cut-off is read as the trim reads the transistors'."""
    from lenbandtrim import model, trim
    assert model.REFERENCE_CODE == trim.REFERENCE_CODE
