# ----------------------------------------------------------------------------
# trim.py    production trim of the low cut-off
# ----------------------------------------------------------------------------

import math

from lenbandtrim import measure
from lenbandtrim.curve import CODES, TARGET_HZ, TrimError, check_curve, choose, parse_curve
from lenbandtrim.measure import Bound
from lenbandtrim.spice import SpiceError

WINDOW = (0.01, 200.0)
SWEEP = "ac dec 10 0.005 400"
# The two codes a quarter in from each end, where the bisection starts. The
# higher is the reference code too: its low cut-off lies at least a decade
# below 1.6 Hz at the trimmed codes of every corner and mode (codes 30 to
# 51), so at 1 kHz its gain is the mid-band gain within 0.001 dB, and its
# operating point solves faster than that of code 63, whose stack devices
# are off hardest (doc/ci_time.rst).
QUARTER_CODES = (CODES[0] + len(CODES) // 4, CODES[-1] - len(CODES) // 4)
REFERENCE_CODE = QUARTER_CODES[1]
REFERENCE_HZ = 1000.0
NOMINAL_CODE = 32
INPUT_FROM_VCM = 0.050
INPUT_SPLIT = 0.005


def response(sim, sweep, name, node="out"):
    """Gain in dB from the electrode source to node (OUT) over one .ac sweep,
    on the checked operating point of the code set (swept)."""
    swept(sim, sim.code, sweep, name, node)
    freq, values = measure.read_wrdata(sim.folder / name)
    return freq, measure.gain_db(values)


def reference_db(sim):
    """Spike-setting mid-band gain at 1 kHz at the reference code, whose low
    cut-off lies far below 1 kHz, so that the -3 dB level does not move with
    the code."""
    sim.set_band(0)
    sim.set_code(REFERENCE_CODE)
    freq, gain = response(sim, "ac dec 10 300 3k", "reference.txt")
    return float(measure.value_at(freq, gain, REFERENCE_HZ))


LEVELS = ("xchan.xpre.inn", "xchan.xpre.inp", "xchan.pre_out")


# How a rejected operating point is solved again: ngspice's own settings
# first, then other factors of its dynamic gmin stepping, which change only
# the path to the point, and last a shunt of 1e-16 S from every node to
# ground (gshunt), ten times the configurations' 1e-17 S and ten times
# below the 1e-15 S that gmin puts across every junction. Afterwards the
# factor goes back to ngspice's own and the shunt to the configuration's
# (Simulator.gshunt, from the header).
RETRIES = ("", "gminfactor=30", "gminfactor=3", "gminfactor=20", "gminfactor=2",
           "gshunt=1e-16")
GMIN_FACTOR = 10


def solved(sim, code, analysis, levels_of):
    """Run analysis and return the levels of its operating point, read by
    levels_of(sim) and checked. The channel's high-impedance nodes (OTA
    inputs behind stacks of up to hundreds of GOhm, gate_ref's nodes in the
    specification's mode) leave some points of the slow corner where
    ngspice's continuation fails and its transient fallback returns a wrong
    point (vcm near 0.4 V); the check rejects it, and the same analysis is
    run again with the next settings of RETRIES (the failure note "The
    channel's operating point lost at slow"). Each point solved again is
    recorded in sim.resolved, and the settings go back to ngspice's own.
    The first failure stands if none gives a point that passes."""
    first = None
    for settings in RETRIES:
        try:
            if settings:
                sim.run(f"option {settings}")
            sim.run(analysis)
            levels = levels_of(sim)
            check_levels(levels, code)
            if settings:
                sim.resolved.append((code, settings))
            return levels
        except SpiceError as error:
            first = first or error
        finally:
            if settings:
                sim.run(f"option gminfactor={GMIN_FACTOR} gshunt={sim.gshunt:g}")
    raise first


def swept(sim, code, sweep, name, node="out"):
    """An .ac sweep written to name, on a checked operating point: the .ac
    solves its own point, keepopinfo keeps it as a plot of its own, the one
    before the sweep's, and the OTA inputs are checked on that very point."""

    def levels_of(sim):
        sim.run("setplot previous")
        kind = sim.run("echo $curplotname").strip()
        if kind != "AC Operating Point":
            raise SpiceError(f"code {code}: the plot before the sweep is '{kind}', "
                             "not the sweep's operating point")
        try:
            return read_levels(sim)
        finally:
            # only the last point is kept: a trim would pile up two plots a code
            sim.run("destroy all")

    return solved(sim, code, f"option keepopinfo\n{sweep}\nwrdata {name} v({node})", levels_of)


def read_levels(sim):
    """Operating point of the preamp OTA inputs and output, in V from VCM,
    from the plot of an operating point."""
    vcm = sim.value("v(xchan.vcm)")
    return {name: sim.value(f"v({name})") - vcm for name in LEVELS}


def check_levels(levels, code):
    """The preamp OTA inputs must sit at VCM, and at each other, where a
    code is measured: a failed operating point would pass as a bad curve."""
    inn, inp = levels["xchan.xpre.inn"], levels["xchan.xpre.inp"]
    if abs(inp) > INPUT_FROM_VCM or abs(inn - inp) > INPUT_SPLIT:
        raise SpiceError(f"code {code}: OTA inputs at {1e3 * inn:+.1f} mV "
                         f"and {1e3 * inp:+.1f} mV from VCM")


def check_inputs(sim, code):
    """Solve the operating point at the code set, checked; its levels."""
    return solved(sim, code, "op", read_levels)


def lowcut_at(sim, code, ref_db, window=WINDOW, sweep=SWEEP):
    """Low cut-off of one code: Hz, or a Bound outside the window. The
    sweep's own operating point is the one checked, so a code costs one
    operating point, not two."""
    sim.set_code(code)
    freq, gain = response(sim, sweep, f"ac_code{code:02d}.txt")
    return measure.lowcut_hz(freq, gain, ref_db, window)


def _order(value):
    """Bounds as numbers, for comparing with the target."""
    if value is Bound.BELOW:
        return 0.0
    if value is Bound.ABOVE:
        return math.inf
    return value


# ----------------------------------------------------------------------------
# Sources of a curve: each answers one question, the low cut-off of a code
# (Hz, or a Bound outside its window), so that the benches, the model spread
# and a tester run the same procedure.
# ----------------------------------------------------------------------------

class ChannelSource:
    """The transistor channel in ngspice, measured code by code."""

    def __init__(self, sim, ref_db, window=WINDOW, sweep=SWEEP):
        self.sim, self.ref_db, self.window, self.sweep = sim, ref_db, window, sweep

    def lowcut(self, code):
        return lowcut_at(self.sim, code, self.ref_db, self.window, self.sweep)


class ListSource:
    """A tester's list of measured codes, as (code, Hz or Bound) pairs or
    in the text form of curve.parse_curve. Asking for a code that was not
    measured is an error."""

    def __init__(self, points):
        self.values = dict(points)

    @classmethod
    def from_text(cls, text):
        return cls(parse_curve(text))

    def lowcut(self, code):
        if code not in self.values:
            raise TrimError(f"code {code} was not measured")
        return self.values[code]


# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

def sweep(source, codes=CODES):
    """Every code, in order: the curve of the nominal corners."""
    return [(code, source.lowcut(code)) for code in codes]


def bisect(source, target_hz=TARGET_HZ):
    """The bracket of the target and its two neighbours, found by halving
    the monotonic curve: about ten codes instead of 64. The halving starts
    from the two quarter codes, which give the curve's direction and leave
    a third of the range, so that the end codes, whose stack devices are
    off hardest and whose operating points solve slowest, are measured
    only where the halving reaches them. Where the quarter codes read the
    same, both bounds of one kind, the halving starts from the end codes.
    Where the bracket's ends do not hold the target, or a bound stands on
    either side of the step, every code is measured, so that the trim works
    on a complete curve and takes its nearer end."""
    known = {}

    def at(code):
        if code not in known:
            known[code] = source.lowcut(code)
        return _order(known[code])

    def measured(codes):
        for code in codes:
            at(code)
        return [(code, known[code]) for code in codes]

    first, last = CODES[0], CODES[-1]
    lower, upper = QUARTER_CODES
    low, high = (lower, upper) if at(lower) != at(upper) else (first, last)
    falling = at(low) > at(high)

    def past(code):
        """The target lies at higher codes than code."""
        return (at(code) > target_hz) == falling

    if (low, high) == (lower, upper):
        if not past(lower):
            low, high = first, lower
        elif past(upper):
            low, high = upper, last
    while high - low > 1:
        middle = (low + high) // 2
        if past(middle):
            low = middle
        else:
            high = middle
    if (at(low) - target_hz) * (at(high) - target_hz) > 0:
        return measured(CODES)
    # a bound on either side of the step only says that the target lies
    # past the last measured code: the curve may not bracket it at all, so
    # the trim needs the complete curve to take its nearer end
    if isinstance(known[low], Bound) or isinstance(known[high], Bound):
        return measured(CODES)
    return measured(range(max(low - 1, first), min(high + 1, last) + 1))


def write_curve(path, points):
    lines = ["# code  low cut-off (Hz), or a bound of the window "
             f"{WINDOW[0]} Hz to {WINDOW[1]} Hz"]
    for code, value in points:
        text = value.value if isinstance(value, Bound) else f"{value:.6e}"
        lines.append(f"{code:2d} {text}")
    path.write_text("\n".join(lines) + "\n")


def trim_source(source, full=False, target_hz=TARGET_HZ, path=None):
    """The production trim on any source of a curve: the choice of code
    (curve.Choice) and the checked curve. full measures every code; else
    the curve is bisected. path, if given, receives the curve as measured."""
    points = sweep(source) if full else bisect(source, target_hz)
    if path is not None:
        write_curve(path, points)
    codes = CODES if full or len(points) == len(CODES) else None
    points = check_curve(points, codes=codes, target_hz=target_hz)
    return choose(points, target_hz), points


def trim(sim, full=True):
    """The transistor channel's trim: the choice of code (curve.Choice), the
    checked curve, and the reference gain."""
    ref_db = reference_db(sim)
    choice, points = trim_source(ChannelSource(sim, ref_db), full=full,
                                 path=sim.folder / "curve.txt")
    return choice, points, ref_db
