# ----------------------------------------------------------------------------
# noise.py    pseudo-resistor thermal noise and the noise split
# ----------------------------------------------------------------------------
# The kit sets tnoimod = 1, and ngspice's BSIM4 floors Id/Vds at 1 nS in the
# channel noise, so a pseudo-resistor at zero drain voltage is nearly silent
# in .noise. The benches therefore add each stack's thermal noise: a noisy
# resistor of 1/Re(Y) in parallel with a noiseless resistor of -1/Re(Y)
# across the stack, so that the circuit's admittance is unchanged. Y is the
# transadmittance of a replica stack biased at the channel's operating point
# (vg, both ends and both wells), taken at REFERENCE_HZ, near the trimmed low
# cut-off, where most of the stacks' input-referred noise lies.

import math
import re

from lenbandtrim.measure import MeasureError
from lenbandtrim.spice import STACK_ENDS, STACKS

REFERENCE_HZ = 1.0
SPREAD_HZ = (1.0, 10.0, 100.0)

# device groups of the split, first match wins
GROUPS = [
    ("pseudo-resistor stacks, added thermal noise", r"^rnoise_(in|ref)$"),
    ("pseudo-resistor stacks, kit model", r"\.xpre\..*xpr_"),
    ("preamp input pair", r"\.xpre\..*xpair_"),
    ("preamp bleed sinks", r"\.xpre\..*xbleed_"),
    ("preamp NMOS mirrors and cascodes", r"\.xpre\..*(xmir_|xmout_|xcas_|xcout_)"),
    ("preamp PMOS mirror", r"\.xpre\..*(xpmir_|xpcas_)"),
    ("preamp, other devices", r"\.xpre[._]"),
    ("amp2 and its resistors", r"\.xamp2\."),
    ("vcm divider", r"\.xvcm\."),
    ("trim DAC and bias", r"\.(xdac|xbias)\."),
]


def add_stack_noise(sim):
    """Set the added noise resistors of both stacks from the replicas at the
    present operating point. Returns {stack: {Hz: Re(Y) in S}}."""
    sim.run("op")
    level = {node: sim.value(f"v({node})")
             for node in ("xchan.vg", "xchan.vcm", *(end for ends in STACK_ENDS.values() for end in ends))}
    commands = [f"alter vrep_g dc = {level['xchan.vg']:.9g}",
                f"alter vrep_cm dc = {level['xchan.vcm']:.9g}"]
    for stack, (driven, far) in STACK_ENDS.items():
        commands += [f"alter vrep_{stack}_a dc = {level[driven]:.9g}",
                     f"alter vrep_{stack}_b dc = {level[far]:.9g}"]
    sim.run("\n".join(commands))

    sim.run("ac dec 1 1 100")
    admittance = {}
    for stack in STACKS:
        admittance[stack] = {}
        for index, hz in enumerate(SPREAD_HZ):
            real = sim.value(f"real(i(vrep_{stack}_b)[{index}])")
            if not real > 0:
                raise MeasureError(f"stack {stack}: Re(Y) {real!r} S at {hz:g} Hz is not positive")
            admittance[stack][hz] = real
        resistance = 1 / admittance[stack][REFERENCE_HZ]
        sim.run(f"alter rnoise_{stack} resistance = {resistance:.9g}\n"
                f"alter rcancel_{stack} resistance = {-resistance:.9g}")
    return admittance


def device_totals(text):
    """{device: output noise in V rms} from ngspice's 'print all' of the
    integrated noise plot, where a MOS device's entry reads
    onoise_total.NAME and a resistor's onoise_total_NAME. Entries that split
    one device's noise by source (NAME.1overf, NAME_thermal, ...) are left
    out, so that no device counts twice."""
    totals = {}
    for line in text.splitlines():
        match = re.match(r"\s*onoise_total[._](\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"noise total of {match.group(1)}: {match.group(2)!r} is no number") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"noise total of {match.group(1)}: {value!r}")
        totals[match.group(1).lower()] = value
    if not totals:
        raise MeasureError("no device entries onoise_total.NAME or onoise_total_NAME "
                           "in the integrated noise plot")
    names = sorted(totals)
    parts = {name for name in names
             if any(name != other and name.startswith((other + "_", other + "."))
                    for other in names)}
    return {name: value for name, value in totals.items() if name not in parts}


# devices of the extracted preamp, which carry no instance names, by the net
# on their gate
GATE_GROUPS = {
    "inn": "preamp input pair", "inp": "preamp input pair",
    "xota_vbn": "preamp bleed sinks",
    "xota_drain_a": "preamp NMOS mirrors and cascodes",
    "xota_drain_b": "preamp NMOS mirrors and cascodes",
    "xota_vbnc": "preamp NMOS mirrors and cascodes",
    "xota_pmir": "preamp PMOS mirror", "xota_vbpc": "preamp PMOS mirror",
    "vg": "pseudo-resistor stacks, kit model",
}


def preamp_gates(netlist_text):
    """{instance: gate net} of the MOS devices of an extracted preamp
    subcircuit (X<n> d g s b model), in lower case."""
    gates = {}
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "preamp"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) >= 6 and words[0][0] in "xX" and "fet" in words[5]:
            gates[words[0].lower()] = words[2].lower()
    return gates


def group_of(name, gates=None):
    """The device group of one noise source."""
    match = re.search(r"\.xpre\.(x\d+)\.", name)
    if gates and match and match.group(1) in gates:
        return GATE_GROUPS.get(gates[match.group(1)], "preamp, other devices")
    return next((label for label, pattern in GROUPS if re.search(pattern, name)), "other")


def split(totals, gates=None):
    """Noise power of each device group as a share of the sum, largest
    first. gates maps the extracted preamp's devices to their gate nets."""
    power = {}
    for name, value in totals.items():
        group = group_of(name, gates)
        power[group] = power.get(group, 0.0) + value ** 2
    whole = sum(power.values())
    if whole <= 0:
        raise MeasureError("the noise totals add up to zero")
    return sorted(((group, share / whole) for group, share in power.items()),
                  key=lambda item: -item[1])
