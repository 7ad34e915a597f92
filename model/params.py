import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

T_REF = 4e-9
TRIM_MID = 16


class ParamsError(Exception):
    pass


@dataclass
class Params:
    """One corner's loop parameters, every one measured on the transistors (SI units, errors positive with the ring late)."""
    corner: str
    vdd: float
    temp_c: float                      # corner temperature

    # RING
    band_codes: list                   # sampled coarse codes, ascending, within 0 to 63
    band_temps_c: list                 # temperatures of the band curves, ascending
    band_vctrl: list                   # vctrl points, ascending
    band_period: list                  # [temp][code][vctrl] free-running period at trim TRIM_MID, s
    trim_codes: list                   # trim codes measured, ascending, TRIM_MID included
    trim_ratio: list                   # period at that trim over the period at TRIM_MID (one band, corner temp)

    # PHASE DETECTOR AND PUMP
    pfd_error: list                    # input error at the PFD, ring late positive, s, ascending
    pfd_charge: list                   # net charge into vctrl for one injection at that error, C
    c_loop: float                      # loop capacitor, F
    leak_a: float                      # net off current into vctrl, A
    icp_a: list                        # pump current for icp codes 0 to 3, A

    # INJECTION
    capture: float                     # share of a reference move that reaches the injected edge
    sel_rise_t: float                  # sel rising edge from the ring edge, in ring periods (negative: before)
    sel_fall_t: float                  # sel falling edge from the ring edge, in ring periods
    outw_window_s: float               # |error| above which the PFD raises outw
    pin_offset_s: float                # error at the mux (ring node to ref_pfd) at zero PFD charge
    fb_delay_s: float                  # fb active edge after the reference rising edge in lock

    # VMON
    vhi_v: float
    vlo_v: float
    vmon_step_v: float                 # comparators' step on vctrl in one reference period (not modelled, may be 0)

    t_ref: float = T_REF
    trim_mid: int = TRIM_MID
    runs: dict = field(default_factory=dict)   # field name -> run that measured it
    handover_s: float = 0.0            # sel rise until the mux follows the reference, s
    gate_open_s: float = 0.0           # sel rise until the PFD's gates open, both at the pins, s
    outw_centre_s: float = 0.0         # PFD input error midway between the two outw thresholds, s
    capture_error_t: list = field(default_factory=list)   # ring-node error at an injection, in ring periods, ascending
    capture_shift_t: list = field(default_factory=list)   # next count's start less the reference edge, in ring periods
    capture_curves: dict = field(default_factory=dict)    # N as text -> [errors, shifts] at that N, as the two above

    # TRIM MOVE
    # Ratio of the period to the period at TRIM_MID along the gate of the unit that turns on next
    # (unit TRIM_MID), 1 at gate 0. The slew is the drive's gate after a rising line step with fast
    # low, from the step on; a falling step mirrors it (vdd less the gate).
    trim_gate_v: list = field(default_factory=list)      # V, ascending from 0
    trim_gate_ratio: list = field(default_factory=list)
    slew_time_s: list = field(default_factory=list)      # s, ascending from 0
    slew_gate_v: list = field(default_factory=list)      # V

    def __post_init__(self):
        self.validate()

    def validate(self):
        def finite(name, values):
            try:
                array = np.asarray(values)
            except (TypeError, ValueError):
                array = None
            if array is None or array.dtype.kind not in "iuf":
                raise ParamsError(f"{name}: not a regular table of numbers")
            array = array.astype(float)
            if array.size == 0 or not np.all(np.isfinite(array)):
                raise ParamsError(f"{name}: missing or non-finite values")
            return array

        def ascending(name, values):
            array = finite(name, values)
            if array.ndim != 1 or np.any(np.diff(array) <= 0):
                raise ParamsError(f"{name}: must be a strictly ascending list")
            return array

        codes = ascending("band_codes", self.band_codes)
        if codes[0] < 0 or codes[-1] > 63:
            raise ParamsError("band_codes: must lie within 0 to 63")
        temps = ascending("band_temps_c", self.band_temps_c)
        vctrl = ascending("band_vctrl", self.band_vctrl)
        period = finite("band_period", self.band_period)
        if period.shape != (len(temps), len(codes), len(vctrl)):
            raise ParamsError(f"band_period: shape {period.shape}, expected {(len(temps), len(codes), len(vctrl))}")
        if np.any(period <= 0) or np.any(period > 5 * self.t_ref):
            raise ParamsError("band_period: periods outside 0 to 5 reference periods")
        if np.any(np.diff(period, axis=2) >= 0):
            raise ParamsError("band_period: the period must fall as vctrl rises (control inverted?)")
        if np.any(np.diff(period, axis=1) <= 0):
            raise ParamsError("band_period: the period must grow with the coarse code")
        trims = ascending("trim_codes", self.trim_codes)
        ratio = finite("trim_ratio", self.trim_ratio)
        if ratio.shape != trims.shape or self.trim_mid not in self.trim_codes:
            raise ParamsError("trim_ratio: one ratio per trim code, TRIM_MID included")
        if abs(ratio[list(self.trim_codes).index(self.trim_mid)] - 1) > 1e-9:
            raise ParamsError("trim_ratio: must be 1 at TRIM_MID")
        error = ascending("pfd_error", self.pfd_error)
        charge = finite("pfd_charge", self.pfd_charge)
        if charge.shape != error.shape:
            raise ParamsError("pfd_charge: one charge per error")
        if not (error[0] < 0 < error[-1]) or not (charge[0] < 0 < charge[-1]):
            raise ParamsError("pfd_charge: must span both signs, positive for a late ring (up and dn swapped?)")
        icp = finite("icp_a", self.icp_a)
        if icp.shape != (4,) or np.any(icp < 0):
            raise ParamsError("icp_a: four non-negative currents")
        for name in ("vdd", "c_loop", "capture", "outw_window_s", "fb_delay_s", "vhi_v", "vlo_v", "t_ref"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ParamsError(f"{name}: must be a positive number, got {value!r}")
        for name in ("temp_c", "leak_a", "sel_rise_t", "sel_fall_t", "pin_offset_s", "vmon_step_v", "outw_centre_s"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ParamsError(f"{name}: must be a number, got {value!r}")
        for name in ("handover_s", "gate_open_s"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ParamsError(f"{name}: must be a non-negative number, got {value!r}")
        if not self.sel_rise_t < 0 < self.sel_fall_t:
            raise ParamsError("sel_rise_t and sel_fall_t must straddle the ring edge")
        if not self.vlo_v < self.vhi_v < self.vdd:
            raise ParamsError("vmon thresholds must satisfy vlo < vhi < vdd")
        if not 0 < self.capture <= 1.05:
            raise ParamsError("capture must lie in (0, 1.05]")
        if self.capture_error_t or self.capture_shift_t:
            errors = ascending("capture_error_t", self.capture_error_t)
            shifts = finite("capture_shift_t", self.capture_shift_t)
            if shifts.shape != errors.shape or errors.size < 2:
                raise ParamsError("capture_shift_t: one shift per error, at least two")
            if not errors[0] < 0 < errors[-1]:
                raise ParamsError("capture_error_t: must span both signs")
        for divide, curve in self.capture_curves.items():
            name = f"capture_curves[{divide}]"
            if divide not in ("12", "16", "20") or not isinstance(curve, (list, tuple)) or len(curve) != 2:
                raise ParamsError(f"{name}: N of 12, 16 or 20 with a list of errors and a list of shifts")
            errors = ascending(f"{name} errors", curve[0])
            shifts = finite(f"{name} shifts", curve[1])
            if shifts.shape != errors.shape or errors.size < 2:
                raise ParamsError(f"{name}: one shift per error, at least two")
            if not errors[0] < 0 < errors[-1]:
                raise ParamsError(f"{name}: the errors must span both signs")
        if self.trim_gate_v or self.trim_gate_ratio:
            gates = ascending("trim_gate_v", self.trim_gate_v)
            ratios = finite("trim_gate_ratio", self.trim_gate_ratio)
            if ratios.shape != gates.shape or gates.size < 2:
                raise ParamsError("trim_gate_ratio: one ratio per gate voltage, at least two")
            if gates[0] != 0 or gates[-1] > self.vdd * 1.001:
                raise ParamsError("trim_gate_v: must run from 0 to at most vdd")
            if abs(ratios[0] - 1) > 1e-9:
                raise ParamsError("trim_gate_ratio: must be 1 at gate 0 (the period at TRIM_MID)")
            if not 0 < ratios[-1] < 1:
                raise ParamsError("trim_gate_ratio: the unit must speed the ring up (last ratio in (0, 1))")
        if self.slew_time_s or self.slew_gate_v:
            times = ascending("slew_time_s", self.slew_time_s)
            gate = finite("slew_gate_v", self.slew_gate_v)
            if gate.shape != times.shape or times.size < 2:
                raise ParamsError("slew_gate_v: one voltage per time, at least two")
            if times[0] != 0:
                raise ParamsError("slew_time_s: must start at the line step (0)")
            if np.any(gate < -0.05 * self.vdd) or np.any(gate > 1.05 * self.vdd):
                raise ParamsError("slew_gate_v: outside 0 to vdd")
            if not gate[-1] > gate[0]:
                raise ParamsError("slew_gate_v: must rise after a rising line step")

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise ParamsError(f"{path}: no such file") from None
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise ParamsError(f"{path}: unreadable ({error})") from None
        if not isinstance(data, dict):
            raise ParamsError(f"{path}: not a parameter table")
        names = {item.name for item in fields(cls)}
        unknown = sorted(set(data) - names)
        if unknown:
            raise ParamsError(f"{path}: unknown fields {', '.join(unknown)}")
        try:
            return cls(**data)
        except TypeError as error:
            raise ParamsError(f"{path}: {error}") from None
