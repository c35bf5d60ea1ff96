# ----------------------------------------------------------------------------
# spice.py    channel testbench deck and ngspice sim
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "cells" / "channel.spice"
CONDITIONS = ROOT / "benches" / "conditions.spice"
STACK = ROOT / "cells" / "pseudo_resistor.spice"
BITS = 6

# the electrode that every bench drives the channel through: 10 kOhm in
# series with 1 nF || 100 MOhm
ELECTRODE = {"series": 10e3, "c": 1e-9, "r": 100e6}

# the preamp's two pseudo-resistor stacks: driven end, far end (OTA input)
STACKS = ("in", "ref")
STACK_ENDS = {"in": ("xchan.pre_out", "xchan.xpre.inn"),
              "ref": ("xchan.vcm", "xchan.xpre.inp")}


class SpiceError(RuntimeError):
    """ngspice failed, or printed something that cannot be trusted."""


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    """A SPICE number with its scale suffix (2p, 1u, 1meg, 2.6e-13). Any
    other trailing letter is an error, not a silent factor of 1."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?",
                         word.strip().lower())
    if not match:
        raise ValueError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def read_conditions(path=CONDITIONS):
    """The .param lines of the shared conditions file, as numbers."""
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.I)
        try:
            if not match:
                raise ValueError
            values[match.group(1).lower()] = spice_number(match.group(2))
        except ValueError:
            if re.match(r"\s*\.param", line, re.I):
                raise SpiceError(f"{path}: cannot read '{line.strip()}'") from None
    for name in ("ibias", "vcoarse"):
        if name not in values:
            raise SpiceError(f"{path}: no .param {name}")
    return values


class Corner:
    """The corner that signoff, or the caller, asks for, and the channel's
    mode: held False is the specification's (GDRIVE = 0, VCOARSE from the
    bench), True the held mode (GDRIVE = 1, VCOARSE left open)."""

    def __init__(self, name=None, vdd=None, temp=None, header=None,
                 netlist=None, folder=None, held=False):
        env = os.environ
        self.name = name or env.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(vdd if vdd is not None else env["SIGNOFF_VDD"])
        self.temp = float(temp if temp is not None else env["SIGNOFF_TEMP"])
        self.header = pathlib.Path(header or env["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(netlist or env["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(folder or env["SIGNOFF_DIR"])
        self.seed = env.get("SIGNOFF_SEED", "")
        self.held = bool(held)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SpiceError(f"missing {path}")
        configured = header_mode(self.header)
        if configured is not None and configured != self.held:
            raise SpiceError(f"{self.header} sets gdrive = {int(configured)} for the plain "
                             f"decks, but the bench runs the {mode_name(self.held)}")


def header_option(header, name, default):
    """The value of one option on the .option lines of a header, as a
    number, or default where no line sets it."""
    value = default
    for line in pathlib.Path(header).read_text().splitlines():
        if re.match(r"\s*\.options?\s", line, re.I):
            match = re.search(rf"\b{name}\s*=\s*(\S+)", line, re.I)
            if match:
                value = spice_number(match.group(1))
    return value


def mode_name(held):
    return "held mode (GDRIVE = 1)" if held else "specification's mode (GDRIVE = 0)"


def header_mode(header):
    """The mode that the configuration gives its plain decks: the .param
    gdrive of a file that the header includes (benches/gdrive_spec.spice or
    benches/gdrive_held.spice), True for 1, False for 0, None where no
    included file sets it. Another value, or two files that disagree, is an
    error."""
    found = set()
    for line in pathlib.Path(header).read_text().splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.I)
        if not match or "gdrive" not in pathlib.Path(match.group(1)).name:
            continue
        path = pathlib.Path(match.group(1))
        if not path.is_file():
            raise SpiceError(f"{header}: included {path} is missing")
        for text in path.read_text().splitlines():
            param = re.match(r"\s*\.param\s+gdrive\s*=\s*(\S+)\s*$", text, re.I)
            if param:
                if param.group(1) not in ("0", "1"):
                    raise SpiceError(f"{path}: gdrive is {param.group(1)}, not 0 or 1")
                found.add(param.group(1) == "1")
    if len(found) > 1:
        raise SpiceError(f"{header}: the included files set gdrive both to 0 and to 1")
    return found.pop() if found else None


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def channel_subcircuit():
    """channel.spice without its .include lines: the netlist that signoff
    hands over already holds every block."""
    lines = CHANNEL.read_text().splitlines()
    return "\n".join(line for line in lines
                     if not line.lower().startswith(".include"))


def bench_deck(corner, title, noiseless_electrodes=False, tone=False,
               stack_noise=False, cells=(), waves=None):
    """The channel with the bench around it, in the corner's mode. cells
    names the block files to include beside the sign-off netlist, where that
    holds only some of the blocks. waves replaces the value of a source
    (vdd, iib, vco, vin or a pin's vtrimN, vband and vgdrive) by a time
    function for a transient. In the held mode VCOARSE is an output left
    open, so the bench has no source vco and a wave for it is an error."""
    conditions = read_conditions()
    noisy = " noisy=0" if noiseless_electrodes else ""
    stimulus = "sin(0 100u 1k)" if tone else ""
    includes = "\n".join(f".include {ROOT / 'cells' / f'{cell}.spice'}" for cell in cells)
    waves = dict(waves or {})
    values = {"vdd": f"{corner.vdd}",
              "iib": f"{conditions['ibias']:.6g}",
              "vin": f"dc 0 ac 1 {stimulus}"}
    if not corner.held:
        values["vco"] = f"{conditions['vcoarse']:.6g}"
    elif "vco" in waves:
        raise SpiceError("the held mode leaves VCOARSE open: the bench has no source vco")
    unknown = set(waves) - set(values) - {pin_source(pin) for pin in PINS}
    if unknown:
        raise SpiceError(f"no source {', '.join(sorted(unknown))} in the bench")
    values.update(waves)
    if corner.held:
        coarse = ("* coarse gate voltage: the held mode drives it inside (gate_ref),\n"
                  "* and the VCOARSE pin, a monitor, is left open")
    else:
        coarse = ("* coarse gate voltage\n"
                  f"vco vco_src 0 {values['vco']}\n"
                  "rco vco_src VCOARSE 100")
    return f"""* {title}, corner {corner.name}, {mode_name(corner.held)}
.include {corner.header}
.include {corner.netlist}
{includes}
{channel_subcircuit()}
{stack_noise_elements() if stack_noise else ""}

* supply
vdd VDD 0 {values['vdd']}

* electrodes: 10 kOhm in series with 1 nF parallel 100 MOhm
vin  el_in  0 {values['vin']}
{electrode("in", "IN", noisy)}
vref el_ref 0 dc 0
{electrode("ref", "REF", noisy)}

* bias current with its source resistance
iib 0 IBIAS {values['iib']}
rib IBIAS 0 100meg
{coarse}

* digital pins through 1 kOhm
{digital_pins(corner, waves)}

* digitiser load
cout OUT 0 2.5p

xchan IN REF OUT IBIAS VCOARSE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BAND GDRIVE VDD 0
+ channel
.end
"""


def mode_ramp(corner, ramp):
    """Power-up waves of the mode's own sources, with ramp a pwl text with
    {value} in it: the coarse voltage in the specification's mode, the
    GDRIVE pin, which follows VDD, in the held mode."""
    if corner.held:
        return {pin_source("GDRIVE"): ramp.format(value=corner.vdd)}
    return {"vco": ramp.format(value=f"{read_conditions()['vcoarse']:.6g}")}


def electrode(name, pin, noisy=""):
    """The electrode from el_NAME to the pin."""
    return (f"cel_{name}  el_{name}  el_{name}_m {ELECTRODE['c']:.6g}\n"
            f"rel_{name}  el_{name}  el_{name}_m {ELECTRODE['r']:.6g}{noisy}\n"
            f"rser_{name} el_{name}_m {pin} {ELECTRODE['series']:.6g}{noisy}")


def stack_noise_elements():
    """The added thermal noise of both stacks, and the replica stacks that
    give its value (lenbandtrim.noise). The noisy and the noiseless resistor
    of a pair always cancel, so they change no admittance of the channel."""
    lines = ["* pseudo-resistor thermal noise, added in the bench",
             ".subckt stack_replica a b vg well farwell"]
    body = STACK.read_text().split(".subckt pseudo_resistor", 1)[1]
    body = body.split("\n", 1)[1].split(".ends", 1)[0]
    lines += [line for line in body.splitlines() if line.strip() and not line.startswith("*")]
    lines += [".ends stack_replica",
              "vrep_g  rep_g  0 0.5",
              "vrep_cm rep_cm 0 0.9"]
    for stack in STACKS:
        driven, far = STACK_ENDS[stack]
        lines += [f"rnoise_{stack}  {driven} {far} 1e12",
                  f"rcancel_{stack} {driven} {far} -1e12 noisy=0",
                  f"vrep_{stack}_a rep_{stack}_a 0 0.9 ac 1",
                  f"vrep_{stack}_b rep_{stack}_b 0 0.9",
                  f"xrep_{stack} rep_{stack}_a rep_{stack}_b rep_g rep_{stack}_a rep_cm stack_replica"]
    return "\n".join(lines)


PINS = [f"TRIM{bit}" for bit in reversed(range(BITS))] + ["BAND", "GDRIVE"]


def pin_source(pin):
    return f"v{pin.lower()}"


def pin_levels(corner):
    """The DC level of each digital pin's source when no wave is given:
    every pin at 0 V, but GDRIVE at VDD in the held mode."""
    return {pin: corner.vdd if pin == "GDRIVE" and corner.held else 0.0 for pin in PINS}


def digital_pins(corner, waves=None):
    waves = waves or {}
    levels = pin_levels(corner)
    return "\n".join(f"{pin_source(pin)} {pin.lower()}_src 0 "
                     f"{waves.get(pin_source(pin), f'dc {levels[pin]:g}')}\n"
                     f"r{pin.lower()} {pin.lower()}_src {pin} 1k"
                     for pin in PINS)


# ----------------------------------------------------------------------------
# Simulator
# ----------------------------------------------------------------------------

class Simulator:
    """One ngspice process in pipe mode, fed command by command. Commands
    name nodes in lower case: ngspice folds the deck's names to lower case,
    but not what is typed at its prompt, and .noise or save of an unknown
    node gives zeros or stops the run."""

    def __init__(self, corner, deck, name, env=None):
        self.corner = corner
        # the pins' high level, which set_supply moves with VDD
        self.vdd = corner.vdd
        self.code = None
        self.band = 0
        # (code, ngspice option) of each operating point solved again
        # (trim.solved), and the shunt that the configuration sets, which
        # a retry puts back
        self.resolved = []
        header = getattr(corner, "header", None)
        self.gshunt = header_option(header, "gshunt", 0.0) if header else 0.0
        self.folder = pathlib.Path(corner.folder).resolve()
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(self.deck)], cwd=self.folder,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1,
            env=None if env is None else {**os.environ, **env})
        self.run("")

    def run(self, commands):
        """Send commands, return what ngspice printed for them."""
        self.count += 1
        marker = f"@@done{self.count}"
        self.process.stdin.write(f"{commands}\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            if not re.match(r"ngspice \d+ ->", line):
                lines.append(line)
        else:
            raise SpiceError(f"ngspice ended early; see {self.log.name}")
        self.log.flush()
        text = "".join(lines)
        # gmin and source stepping may report a failed step on the way to
        # a good operating point, so only final failures count here
        bad = [line for line in lines if re.search(
            r"\berror\b|fatal|singular matrix|timestep too small|"
            r"aborted|op failed", line, re.I)]
        if bad:
            raise SpiceError(f"ngspice: {bad[0].strip()} (see {self.log.name})")
        return text

    def value(self, expression):
        """One real number that ngspice prints for an expression."""
        text = self.run(f"print {expression}")
        match = re.search(r"^\S+\s*=\s*([-+\d.eE]+)\s*$", text, re.M)
        if not match:
            raise SpiceError(f"cannot read '{expression}' from: {text[-200:]}")
        return float(match.group(1))

    def set_code(self, code):
        commands = []
        for bit in range(BITS):
            level = self.vdd if code >> bit & 1 else 0.0
            commands.append(f"alter vtrim{bit} dc = {level}")
        self.run("\n".join(commands))
        self.code = code

    def set_band(self, band):
        self.run(f"alter vband dc = {self.vdd if band else 0.0}")
        self.band = band

    def set_supply(self, vdd):
        """VDD, and every digital pin that is high, at a new supply; the
        code and setting stay. Only for a deck of bench_deck, whose vdd
        source is a DC value."""
        self.run(f"alter vdd dc = {vdd}")
        self.vdd = vdd
        if self.code is not None:
            self.set_code(self.code)
        self.set_band(self.band)
        if self.corner.held:
            self.run(f"alter {pin_source('GDRIVE')} dc = {vdd}")

    def set_temp(self, temp):
        self.run(f"option temp={temp}")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
