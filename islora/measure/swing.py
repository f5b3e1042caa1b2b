"""Post script of the swing bench: the op-amp's fundamental and distortion at full output swing.

The bench is the loop bench's network at code 4095 (C, RF, the next stage's load and the CS/DN stand-in at the
virtual ground), driven by a sine current at f_int(4095) of the amplitude that 0.6 V at VIN gives through the
sized R (16 * 0.6 V / R at tt), so OUT swings about 0.6 V. The deck first runs an AC point at the same frequency
with 1 uA, then a transient that discards the first SETTLE seconds, where the DC term that a sine starting at
t = 0 leaves decays with RF C, and keeps the last PERIODS whole periods. A least-squares fit of a constant and
HARMONICS harmonics to those samples gives the fundamental, which is compared with the AC transimpedance times the
drive (gain_err_pct), and the total harmonic distortion (thd_pct).
"""

import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import post
from ..devices.passives import xhigh_po

ROOT = Path(__file__).resolve().parents[2]
PASSIVES = ROOT / "design/passives.toml"

CODE = 4095
UNITS = 16
SWING = 0.6
AC_DRIVE = 1e-6
SETTLE = 400e-6
PERIODS = 20
HARMONICS = 5
STEP = 10e-9          # below 2.2 Rc Cc, where an Rc of res_xhigh_po had a second root of a step (design review, row 16)
SAMPLES_PER_PERIOD = 50

# the op-amp's Rc/Cc node, where an Rc of res_xhigh_po showed its model's root first (design review, row 16)
GUARDED = "nc"

AC_FILE = "swing_ac.txt"
TRAN_FILE = "swing_tran.txt"


class SwingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Drive:
    frequency: float
    amplitude: float


def drive(path=PASSIVES):
    """f_int(4095) at tt and the sine current that 0.6 V at VIN gives through R at tt, from the passives' sizing."""
    try:
        data = tomllib.loads(Path(path).read_text())
        resistor = data["device"]["r"]
        frequency = float(data["target"]["fint_4095_hz"])
        resistance = xhigh_po(resistor["w"], resistor["l"], "typ", 27) * int(resistor["segments"])
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SwingError(f"{path} does not give R and f_int(4095) ({error}); run islora size passives") from None
    return Drive(frequency, UNITS * SWING / resistance)


def signal_value(setting):
    return f"0 ac {AC_DRIVE:g} sin(0 {setting.amplitude:.6g} {setting.frequency:.7g})"


def guarded(code=CODE):
    """The vector of the guarded op-amp node in the bench's copy for code (the template's instance Xop_CODE)."""
    return f"v(xop_{code}.{GUARDED})"


def control(setting, out):
    stop = SETTLE + PERIODS / setting.frequency
    return "\n".join([
        ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        f"ac lin 1 {setting.frequency:.7g} {setting.frequency:.7g}", f"wrdata {AC_FILE} v({out})",
        f"tran {STEP:g} {stop:.9g} {SETTLE:g} {STEP:g}", f"wrdata {TRAN_FILE} v({out}) v(vdd) {guarded()}",
        f"echo frequency_hz = {setting.frequency:.7g}", f"echo drive_ua = {setting.amplitude * 1e6:.6g}", ".endc"])


def rows(path, names):
    """The numeric rows of a wrdata file whose header is names."""
    path = Path(path)
    lines = post.wrdata_lines(path, SwingError)
    if [word.lower() for word in lines[0]] != names:
        raise SwingError(f"{path}: the header reads {' '.join(lines[0])}, but the deck writes {' '.join(names)}")
    values = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SwingError(f"{path} line {number}: not a row of numbers: {' '.join(words)}") from None
        if len(row) != len(names) or not all(map(math.isfinite, row)):
            raise SwingError(f"{path} line {number}: {len(row)} finite values expected {len(names)}")
        values.append(row)
    return values


def solve(matrix, vector):
    """x with matrix x = vector, by Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows_ = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows_[index][column]))
        if rows_[pivot][column] == 0:
            raise SwingError("the harmonic fit is singular; the samples do not span a period")
        rows_[column], rows_[pivot] = rows_[pivot], rows_[column]
        for index in range(column + 1, size):
            share = rows_[index][column] / rows_[column][column]
            rows_[index] = [a - share * b for a, b in zip(rows_[index], rows_[column])]
    result = [0.0] * size
    for column in reversed(range(size)):
        known = sum(rows_[column][k] * result[k] for k in range(column + 1, size))
        result[column] = (rows_[column][size] - known) / rows_[column][column]
    return result


def harmonics(time, value, frequency, count=HARMONICS):
    """Amplitudes of harmonics 1..count and the constant, by least squares over the samples, which may be uneven."""
    size = 2 * count + 1
    normal = [[0.0] * size for _ in range(size)]
    right = [0.0] * size
    for t, v in zip(time, value):
        phase = 2 * math.pi * frequency * t
        basis = [1.0]
        for k in range(1, count + 1):
            basis += [math.cos(k * phase), math.sin(k * phase)]
        for i in range(size):
            right[i] += basis[i] * v
            for j in range(size):
                normal[i][j] += basis[i] * basis[j]
    fit = solve(normal, right)
    return [math.hypot(fit[2 * k - 1], fit[2 * k]) for k in range(1, count + 1)], fit[0]


def window(data, frequency, periods=PERIODS):
    """The samples of the last whole periods; each period must hold SAMPLES_PER_PERIOD samples or more."""
    time = [row[0] for row in data]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise SwingError("the transient's time does not rise")
    start = time[-1] - periods / frequency
    if time[0] > start + 0.01 / frequency:
        raise SwingError(f"the transient holds {(time[-1] - time[0]) * frequency:.2f} periods, fewer than {periods}")
    kept = [row for row in data if row[0] >= max(start, time[0])]
    if len(kept) < periods * SAMPLES_PER_PERIOD:
        raise SwingError(f"{len(kept)} samples in {periods} periods, fewer than {SAMPLES_PER_PERIOD} a period")
    return kept


def figures(folder, setting=None):
    folder = Path(folder)
    setting = setting or drive()
    out = f"out_{CODE}"
    ac = rows(folder / AC_FILE, ["frequency", f"v({out})", f"v({out})"])
    if len(ac) != 1 or not math.isclose(ac[0][0], setting.frequency, rel_tol=1e-6):
        raise SwingError(f"{folder / AC_FILE}: expected one point at {setting.frequency:g} Hz")
    transimpedance = abs(complex(ac[0][1], ac[0][2])) / AC_DRIVE
    if transimpedance == 0:
        raise SwingError(f"{folder / AC_FILE}: v({out}) is 0 at {setting.frequency:g} Hz")
    data = rows(folder / TRAN_FILE, ["time", f"v({out})", "v(vdd)", guarded()])
    vdd = sorted(row[2] for row in data)[len(data) // 2]
    for column, net in ((1, f"v({out})"), (3, guarded())):
        for value in (min(row[column] for row in data), max(row[column] for row in data)):
            reason = post.outside_supply(net, value, vdd, " in the swing transient")
            if reason:
                raise SwingError(f"{reason}: a {post.VOID}")
    kept = window(data, setting.frequency)
    amplitudes, offset = harmonics([row[0] for row in kept], [row[1] for row in kept], setting.frequency)
    if amplitudes[0] == 0:
        raise SwingError("the fundamental at OUT is 0")
    expected = setting.amplitude * transimpedance
    thd = math.sqrt(sum(value ** 2 for value in amplitudes[1:])) / amplitudes[0]
    return [("fundamental_v", amplitudes[0]), ("expected_v", expected), ("offset_v", offset - vdd / 2),
            ("gain_err_pct", 100 * (amplitudes[0] / expected - 1)), ("thd_pct", 100 * thd)]


def main(argv=None):
    return post.main("swing", figures, SwingError, argv)


if __name__ == "__main__":
    sys.exit(main())
