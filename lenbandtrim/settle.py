# ----------------------------------------------------------------------------
# settle.py    settling procedure of the channel, from the pins
# ----------------------------------------------------------------------------
# A pseudo-resistor stack carries only about UT/R once its ends are apart
# (51 fA at 500 GOhm), so an input node away from VCM after power-up or an
# overload returns at a few mV/s. Code 0 puts the stacks near 5 to 12 GOhm,
# where the same node settles in well under a second, so the procedure holds
# TRIM at code 0 for HOLD_S, then applies the trimmed code. The channel is
# settled when pre_out and OUT stay within 5 mV of their final values after
# that switch: an OTA input 5 mV from VCM still leaves pre_out far from its
# level, and a residual on an input at the trimmed code decays with
# R (Cin + Cf), about 10 s, as a drift of OUT (the settle bench).

from lenbandtrim.spice import BITS, pin_source

HOLD_CODE = 0
HOLD_S = 2.0
EDGE_S = 10e-9


def pin_waves(code, vdd, start=0.0, initial=None):
    """Time functions of the TRIM sources for the procedure: the pins hold
    `initial` until `start`, HOLD_CODE from `start` for HOLD_S, then `code`.
    With initial None, as at power-up, HOLD_CODE holds from time 0."""
    first = HOLD_CODE if initial is None else initial
    end = start + HOLD_S
    waves = {}
    for bit in range(BITS):
        levels = [vdd * (value >> bit & 1) for value in (first, HOLD_CODE, code)]
        points = [(0.0, levels[0]), (start, levels[0]), (start + EDGE_S, levels[1]),
                  (end, levels[1]), (end + EDGE_S, levels[2])]
        if start == 0.0:
            points = points[2:]
            points[0] = (0.0, levels[1])
        waves[pin_source(f"TRIM{bit}")] = "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"
    return waves


def switch_s(start=0.0):
    """The time at which the trimmed code stands on the pins, for a
    procedure started at `start`: the end of its last edge."""
    return start + HOLD_S + EDGE_S
