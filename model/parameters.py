"""Loop parameters measured at one corner, in SI units."""

from dataclasses import dataclass, field

F_REF = 312.5e6
UNIT_CURRENT = 10e-6


@dataclass
class Parameters:
    corner: str
    vdd: float
    temp: float

    # Filter, corner factors and wire loads included. c2 holds the ring's
    # vctrl input too.
    r: float
    c1: float
    c2: float

    # Oscillator: frequency of each measured band at vctrl_points, vcentre at vdd/2
    vctrl_points: list
    bands: dict

    # Ring start after en_ring rises, from its parked state
    ring_start: float = 2e-9

    # Centring path: relative frequency change against vcentre at vctrl = vdd/2,
    # the same over the whole vctrl_points ([vcentre][vctrl]) where measured,
    # and the integrator
    vcentre_points: list = field(default_factory=list)
    centring_table: list = field(default_factory=list)
    centring_surface: list = field(default_factory=list)
    centring_gm: float = 0.0
    centring_c: float = 20e-12
    centring_current: float = 1e-6
    vcentre_low: float = 0.0
    vcentre_high: float = 0.0

    # vcentre with the preset on, from 0 V and from vdd, at preset_times after
    # the preset is asserted. Where none is given the preset is immediate.
    preset_times: list = field(default_factory=list)
    preset_from_low: list = field(default_factory=list)
    preset_from_high: list = field(default_factory=list)

    # Held-band drift, relative frequency change per volt of supply and per kelvin
    drift_supply: float = 0.0
    drift_temp: float = 0.0

    # Charge pump: up and down currents (A, positive) against vctrl, by code
    cp_vctrl: list = field(default_factory=list)
    cp_up: dict = field(default_factory=dict)
    cp_down: dict = field(default_factory=dict)

    # PFD: reset pulse width, and the skew added to fb as the PFD sees it
    t_rst: float = 40e-12
    pfd_skew: float = 0.0

    # Divider: fb edge after the N-th ring edge, and where the first edge after
    # release lands, in ring cycles beyond N
    divider_delay: float = 0.0
    first_edge_cycles: dict = field(default_factory=dict)

    # Divider release after the reference edge that clocks rstb
    release_delay: float = 20e-12

    # Standby: vctrl droop while the filter floats and vcentre droop while
    # the integrator is off (V/s, signed)
    droop_rate: float = 0.0
    vcentre_droop_rate: float = 0.0

    # Fast gear: R with the gear switch closed over R, and the charge that
    # the switch puts onto vctrl as it opens. Until the filter's switch is
    # measured, its injection is taken as zero.
    gear_resistance_ratio: float = 0.625
    gear_injection: float = 0.0

    # Lock detector window and vcentre monitor thresholds
    lock_window: float = 25e-12
    monitor_low: float = 0.0
    monitor_high: float = 0.0

    f_ref: float = F_REF


# Tables keyed by an integer code or ratio, whose keys JSON turns into strings
_KEYED = ("bands", "cp_up", "cp_down", "first_edge_cycles")


def save(params, path):
    """Write the parameters as JSON, for runs that do not measure them again."""
    import json
    from dataclasses import asdict

    with open(path, "w") as handle:
        json.dump(asdict(params), handle, indent=1, sort_keys=True)
        handle.write("\n")


def load(path):
    """Parameters from a file written by save; unknown or missing fields fail."""
    import json
    from dataclasses import fields

    from model import ParameterError

    with open(path) as handle:
        try:
            data = json.load(handle)
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: expected an object of parameters")
    names = {item.name for item in fields(Parameters)}
    unknown = sorted(set(data) - names)
    if unknown:
        raise ParameterError(f"{path}: unknown parameters {unknown}")
    for name in _KEYED:
        if name in data:
            if not isinstance(data[name], dict):
                raise ParameterError(f"{path}: {name} must be a table by code")
            try:
                data[name] = {int(key): value for key, value in data[name].items()}
            except ValueError:
                raise ParameterError(f"{path}: {name} has a key that is not an integer") from None
    try:
        return Parameters(**data)
    except TypeError as error:
        raise ParameterError(f"{path}: {error}") from None
