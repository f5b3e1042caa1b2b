"""Post script of the loop bench: phase margin, crossover and loaded op-amp gain.

The bench closes one integrator loop per code and places Tian's probe at each op-amp output. Three AC sweeps are run:
a signal current into VG, as the CS/DN delivers it, then the probe's voltage source, then its current source. From
the signal sweep we read the op-amp's own gain vout / (v(INP) - v(INN)) at 1 Hz with its real load, and from the two
probe sweeps the loop gain T by Tian's formula, whose phase margin we take where |T| crosses 1.
"""

import cmath
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import post

CODES = (0, 2048, 4095)
SWEEP = "dec 40 0.1 1g"
GAIN_HZ = 1.0

# quantities per code, in the order that the deck writes them
QUANTITIES = (
    ("signal", "v", "out"),
    ("signal", "v", "vcm"),
    ("signal", "v", "vg"),
    ("voltage", "v", "fb"),
    ("voltage", "i", "probe"),
    ("voltage", "v", "out"),
    ("current", "v", "fb"),
    ("current", "i", "probe"),
    ("current", "v", "out"),
)


class LoopError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    """One code's loop in the bench, with the names that the template and the deck share."""

    code: int

    def net(self, name):
        return f"{name}_{self.code}"

    @property
    def probe(self):
        return f"Vprobe_{self.code}"

    @property
    def injector(self):
        return f"Iprobe_{self.code}"

    @property
    def signal(self):
        return f"Isignal_{self.code}"

    @property
    def file(self):
        return f"loop_code{self.code}.txt"

    def vector(self, kind, name):
        return f"i({self.probe.lower()})" if kind == "i" else f"v({self.net(name)})"


@dataclass(frozen=True)
class Figures:
    code: int
    dc_gain_db: float
    pm_deg: float
    ugf_hz: float


def control(cases):
    """The deck's .control block: the three sweeps, then one wrdata file per case.

    The netlist drives only the signal sources, and each sweep hands the AC drive on to the next source.
    """
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", ""]
    for run, off, on in (("signal", None, None), ("voltage", "signal", "probe"), ("current", "probe", "injector")):
        if off:
            lines += [f"alter @{getattr(case, off).lower()}[acmag] = 0" for case in cases]
            lines += [f"alter @{getattr(case, on).lower()}[acmag] = 1" for case in cases]
        lines += [f"ac {SWEEP}", f"set {run}_run = $curplot", ""]
    for case in cases:
        columns = " ".join(f"{{${run}_run}}.{case.vector(kind, name)}" for run, kind, name in QUANTITIES)
        lines.append(f"wrdata {case.file} {columns}")
    return "\n".join(lines + [".endc"])


def read(path, case):
    """Frequencies and complex columns of one wrdata file, keyed like QUANTITIES."""
    path = Path(path)
    lines = post.wrdata_lines(path, LoopError)

    expected = ["frequency"] + [case.vector(kind, name) for _, kind, name in QUANTITIES for _ in range(2)]
    header = lines[0]
    names = [word.lower().split(".", 1)[-1] for word in header]
    if names != expected:
        raise LoopError(f"{path}: the header reads {' '.join(header)}, but the deck writes {' '.join(expected)}")
    plots = [{word.split(".", 1)[0] for word, (kind, *_) in zip(header[1::2], QUANTITIES) if kind == run}
             for run in ("signal", "voltage", "current")]
    if any(len(plot) != 1 for plot in plots) or len(set.union(*plots)) != 3:
        raise LoopError(f"{path}: the columns do not come from three separate sweeps")

    frequency, columns = [], {quantity: [] for quantity in QUANTITIES}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(expected):
            raise LoopError(f"{path} line {number}: {len(words)} columns where the header has {len(expected)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"{path} line {number}: not a row of numbers: {' '.join(words)}") from None
        if not all(map(math.isfinite, values)):
            raise LoopError(f"{path} line {number}: a value is not finite")
        if values[0] <= 0 or frequency and values[0] <= frequency[-1]:
            raise LoopError(f"{path} line {number}: the frequency {values[0]:g} Hz does not rise from the line before")
        frequency.append(values[0])
        for index, quantity in enumerate(QUANTITIES):
            columns[quantity].append(complex(values[1 + 2 * index], values[2 + 2 * index]))
    if len(frequency) < 2:
        raise LoopError(f"{path} holds fewer than two frequencies")
    return frequency, columns


def check_probe(path, columns):
    """The probe source must carry exactly 1 V in the voltage sweep and 0 V in the current sweep."""
    for run, drive in (("voltage", 1), ("current", 0)):
        for fb, out in zip(columns[(run, "v", "fb")], columns[(run, "v", "out")]):
            if abs(fb - out - drive) > 1e-6 * max(1, abs(fb), abs(out)):
                raise LoopError(f"{path}: the probe carries {abs(fb - out):.9g} V in the {run} sweep, not {drive} V")


def tian(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from the probe node's voltage and the probe current of both sweeps.

    Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal stability", IEEE Circuits and Devices
    Magazine, 2001: T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) + V1 + I2)). The sign convention needs the probe's
    voltage source from fb (+) to out (-), so i(Vprobe) flows from fb to out, and the current injected into fb.
    A stable negative-feedback loop then has T near the positive real axis at low frequency.
    """
    x = 2 * (i_voltage * v_current - v_voltage * i_current) + v_voltage + i_current
    if x == 1:
        raise LoopError("the loop gain is infinite at a swept frequency")
    return x / (1 - x)


def unwrapped_phase(gain):
    """Phase in degrees, continuous along the sweep and starting in (-180, 180]."""
    phases = [math.degrees(cmath.phase(gain[0]))]
    for value in gain[1:]:
        step = math.degrees(cmath.phase(value)) - phases[-1]
        phases.append(phases[-1] + step - 360 * round(step / 360))
    return phases


def crossings(frequency, gain):
    """(frequency, phase margin) at every point where |T| passes 1, interpolated in log f."""
    magnitude = [math.log(abs(value)) if value else -math.inf for value in gain]
    phase = unwrapped_phase(gain)
    found = []
    for index in range(len(frequency) - 1):
        below, above = magnitude[index], magnitude[index + 1]
        if (below >= 0) == (above >= 0):
            continue
        share = below / (below - above)
        low, high = math.log(frequency[index]), math.log(frequency[index + 1])
        found.append((math.exp(low + share * (high - low)), 180 + phase[index] + share * (phase[index + 1] - phase[index])))
    return found


def gain_at(frequency, values, hertz):
    """|values| at hertz, interpolated linearly in log f and log magnitude."""
    if not frequency[0] <= hertz <= frequency[-1]:
        raise LoopError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not hold {hertz:g} Hz")
    index = max(index for index, value in enumerate(frequency[:-1]) if value <= hertz)
    low, high = abs(values[index]), abs(values[index + 1])
    if not low or not high:
        raise LoopError(f"the op-amp gain is undefined near {hertz:g} Hz")
    share = math.log(hertz / frequency[index]) / math.log(frequency[index + 1] / frequency[index])
    return math.exp(math.log(low) + share * math.log(high / low))


def measure(folder, case):
    path = Path(folder) / case.file
    frequency, columns = read(path, case)
    check_probe(path, columns)

    gain = [tian(*values) for values in zip(columns[("voltage", "v", "fb")], columns[("voltage", "i", "probe")],
                                            columns[("current", "v", "fb")], columns[("current", "i", "probe")])]
    start = math.degrees(cmath.phase(gain[0]))
    if abs(start) >= 90:
        raise LoopError(f"{path}: the loop gain at {frequency[0]:g} Hz has a phase of {start:.1f} deg, "
                        "so the loop is not a negative-feedback loop there")
    if abs(gain[-1]) >= 1:
        raise LoopError(f"{path}: |T| is {abs(gain[-1]):.3g} at {frequency[-1]:g} Hz, the end of the sweep")
    found = crossings(frequency, gain)
    if not found:
        raise LoopError(f"{path}: |T| never crosses 1 between {frequency[0]:g} and {frequency[-1]:g} Hz "
                        f"(it runs from {abs(gain[0]):.3g} to {abs(gain[-1]):.3g})")
    ugf, pm = min(found, key=lambda crossing: crossing[1])

    differential = [inp - inn for inp, inn in zip(columns[("signal", "v", "vcm")], columns[("signal", "v", "vg")])]
    if not all(differential):
        raise LoopError(f"{path}: v(INP) - v(INN) is exactly 0, so the op-amp gain is undefined")
    opamp = [out / value for out, value in zip(columns[("signal", "v", "out")], differential)]
    return Figures(case.code, 20 * math.log10(gain_at(frequency, opamp, GAIN_HZ)), pm, ugf)


def figures(folder):
    """Per-code figures and the judged ones: least gain, least phase margin and that case's crossover."""
    every = [measure(folder, Case(code)) for code in CODES]
    worst = min(every, key=lambda one: one.pm_deg)
    lines = []
    for one in every:
        lines += [(f"dc_gain_db_code{one.code}", one.dc_gain_db), (f"pm_deg_code{one.code}", one.pm_deg),
                  (f"ugf_hz_code{one.code}", one.ugf_hz)]
    lines += [("dc_gain_db", min(one.dc_gain_db for one in every)), ("pm_deg", worst.pm_deg), ("ugf_hz", worst.ugf_hz)]
    return lines


def main(argv=None):
    return post.main("loop", figures, LoopError, argv)


if __name__ == "__main__":
    sys.exit(main())
