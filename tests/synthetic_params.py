import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.params import Params  # noqa: E402

CODES = [0, 16, 32, 48, 63]
TEMPS = [-40.0, 25.0, 125.0]
VCTRL = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5]
TRIMS = [0, 16, 32, 48, 63]

BASE_PERIOD = 180e-12          # code 0
CODE_STEP = 4.2e-12
SENSITIVITY = 0.8              # relative period change per volt at 0.35 V
TEMPCO = 1e-3                  # relative period change per degC
TRIM_STEP = 3e-3
GAIN = 40e-6                   # charge per second of error, A
C_LOOP = 0.64e-12


def code_period(code):
    return BASE_PERIOD + CODE_STEP * code


def linear_period(code, vctrl, temp_c):
    return code_period(code) * (1 - SENSITIVITY * (vctrl - 0.35)) * (1 + TEMPCO * (temp_c - 25))


def params(**changes):
    """Loop parameters that are linear in code, vctrl and temperature, with a linear charge curve."""
    errors = np.linspace(-200e-12, 200e-12, 9)
    fields = dict(
        corner="synthetic", vdd=0.7, temp_c=25.0,
        band_codes=CODES, band_temps_c=TEMPS, band_vctrl=VCTRL,
        band_period=[[[linear_period(code, v, temp) for v in VCTRL] for code in CODES] for temp in TEMPS],
        trim_codes=TRIMS, trim_ratio=[1 - TRIM_STEP * (trim - 32) for trim in TRIMS], trim_mid=32,
        pfd_error=list(errors), pfd_charge=list(GAIN * errors),
        c_loop=C_LOOP, leak_a=0.0, icp_a=[20e-6, 30e-6, 40e-6, 50e-6],
        capture=1.0, sel_rise_t=-0.25, sel_fall_t=0.25, outw_window_s=30e-12, pin_offset_s=0.0,
        fb_delay_s=60e-12, vhi_v=0.42, vlo_v=0.28, vmon_step_v=0.5e-3,
    )
    fields.update(changes)
    return Params(**fields)


def realistic(**changes):
    """A curved ring, a window-limited charge curve, partial capture, leakage and a pin offset."""
    errors = np.linspace(-120e-12, 120e-12, 25)
    window = 55e-12
    charge = 40e-6 * np.clip(errors, -window, window) + 0.6e-6 * np.clip(errors, -window, window) ** 2 / window
    periods = [[[code_period(code) * np.exp(-SENSITIVITY * (v - 0.35)) * (1 + TEMPCO * (temp - 25))
                 for v in VCTRL] for code in CODES] for temp in TEMPS]
    fields = dict(band_period=periods, pfd_error=list(errors), pfd_charge=list(charge),
                  capture=0.95, leak_a=1e-9, pin_offset_s=3e-12)
    fields.update(changes)
    return params(**fields)
