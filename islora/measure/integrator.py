"""Nets of isl_integrator that its benches guard, as they see them (the instance is Xdut).

The guarded nets are those where the kit's res_xhigh_po model has non-physical roots: VOUT, the joints of R's and
RF's segments, and every resistor's node whose only other connection is a capacitor or a transistor's source.
"""

import tomllib
from pathlib import Path

from . import post

PASSIVES = Path(__file__).resolve().parents[2] / "design/passives.toml"
UNITS = 16

# X within this of VCM after every solve, or the run is void
X_LIMIT_V = 10e-3
PROBE = "v(xdut.x)"

CSDN_GUARDED = ("sxn", "sxp", "spref", "scn", "scp", "xd", "ez",
                *(f"s{side}{unit}" for unit in range(UNITS) for side in "np"))


class NetError(RuntimeError):
    pass


def vector(net):
    return f"v({net.lower()})"


def chain_nets(path=PASSIVES):
    """The joints of R's and RF's segments, as isl_integrator names them (r_1, rf_1, ...)."""
    try:
        devices = tomllib.loads(Path(path).read_text())["device"]
        counts = {name: devices[name]["segments"] for name in ("r", "rf")}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise NetError(f"{path} does not give the segments of R and RF ({error}); run islora size passives") from None
    for name, count in counts.items():
        if type(count) is not int or count < 1:
            raise NetError(f"{path} does not give the segments of R and RF ({name} has {count!r}, where a whole number "
                           "of one or more is drawn)")
    return [f"{name}_{step}" for name, count in counts.items() for step in range(1, count)]


def guarded(path=PASSIVES):
    """Vectors that every solve must hold inside the supply."""
    return ("v(vout)", *(vector(f"xdut.{net}") for net in chain_nets(path)),
            *(vector(f"xdut.xcsdn.{net}") for net in CSDN_GUARDED), "v(xdut.xopamp.nc)")


def broken(values, vdd, nets, when=""):
    """Why a solved state (vectors by name) breaks the rules: a net of nets outside the supply, or X too far from
    VCM; None where it keeps them."""
    for net in nets:
        if net not in values:
            return f"{net} is not among the solved nets"
        reason = post.outside_supply(net, values[net], vdd, when)
        if reason:
            return f"{reason}, a {post.VOID}"
    error = values[PROBE] - values["v(vcm)"]
    if not abs(error) < X_LIMIT_V:
        return f"X - VCM reads {error * 1e3:.4g} mV{when}, where {X_LIMIT_V * 1e3:g} mV is the limit"
    return None
