"""Current-steering charge pump, 10 uA x (icode + 1), with its currents against vctrl."""

from bisect import bisect_right

from model import ParameterError, increasing, table

CODES = range(32)


class ChargePump:
    """Up and down currents (A, positive) by code, interpolated in vctrl.

    The sweep runs from rail to rail, and beyond it the end values hold. A
    code that was not measured scales the nearest measured code by
    (code + 1) / (that code + 1), the lower one on a tie.
    """

    def __init__(self, params):
        self.vctrl_points = increasing(params.cp_vctrl, "cp_vctrl")
        self.up = self._curves(params.cp_up, "cp_up")
        self.down = self._curves(params.cp_down, "cp_down")

    def _curves(self, measured, name):
        if not isinstance(measured, dict) or not measured:
            raise ParameterError(f"{name} has no measured code")
        curves = {}
        for code, currents in measured.items():
            if code not in CODES:
                raise ParameterError(f"{name} holds code {code!r}, outside 0 to 31")
            values = table(currents, f"{name}[{code}]", len(self.vctrl_points))
            if len(values) != len(self.vctrl_points):
                raise ParameterError(f"{name}[{code}] has {len(values)} values for {len(self.vctrl_points)} vctrl points")
            if min(values) < 0:
                raise ParameterError(f"{name}[{code}] must hold magnitudes, got a negative current")
            curves[code] = values
        measured_codes = sorted(curves)
        for code in CODES:
            if code not in curves:
                nearest = min(measured_codes, key=lambda known: (abs(known - code), known))
                curves[code] = [value * (code + 1) / (nearest + 1) for value in curves[nearest]]
        return curves

    def _interpolate(self, values, vctrl):
        points = self.vctrl_points
        if vctrl <= points[0]:
            return values[0]
        if vctrl >= points[-1]:
            return values[-1]
        at = bisect_right(points, vctrl)
        share = (vctrl - points[at - 1]) / (points[at] - points[at - 1])
        return values[at - 1] + share * (values[at] - values[at - 1])

    def up_current(self, code, vctrl):
        return self._interpolate(self.up[pump_code(code)], vctrl)

    def down_current(self, code, vctrl):
        return self._interpolate(self.down[pump_code(code)], vctrl)

    def current(self, code, vctrl, up, down, enabled=True, bias=True):
        """Net current into vctrl: I_up (while up) - I_down (while down), zero with the pump or bias off."""
        if not (enabled and bias):
            return 0.0
        net = 0.0
        if up:
            net += self.up_current(code, vctrl)
        if down:
            net -= self.down_current(code, vctrl)
        return net


def pump_code(code):
    if isinstance(code, bool) or code not in CODES:
        raise ParameterError(f"icode must be 0 to 31, got {code!r}")
    return int(code)


def gear_code(code):
    """The doubled pump of the fast gear: 2 (icode + 1) - 1, at most 31."""
    return min(2 * (pump_code(code) + 1) - 1, CODES[-1])


def nominal_current(code):
    """10 uA x (icode + 1)"""
    return 10e-6 * (pump_code(code) + 1)
