"""Mismatch of the kit's devices, and the drawn sizes of the devices the model needs."""

import math

# sg13g2_moslv_mismatch.lib: threshold (V um) and mobility (um) coefficients, and the absolute
# sigma of width and length (um), each drawn once a device
NMOS = {"avt": 3.9e-3, "abeta": 0.005, "dw": 4e-3, "dl": 2e-3}
PMOS = {"avt": 2.2e-3, "abeta": 0.0033, "dw": 4e-3, "dl": 2e-3}

# rppd in resistors_mod_mismatch.lib: sheet (1.5 % um), width and length (0.01 um at 1 um);
# a 200-instance run of the kit's mismatch library gave 0.30 % for 0.5u x 86u against 0.32 % here
RPPD = {"arsh": 0.015, "dw": 0.01, "dl": 0.01}

# the junction bench model's resistance sigma (benches/mtj.sp)
JUNCTION_SIGMA = 0.04

# Drawn sizes in um: width, length and the number of separately drawn devices (fingers that the
# extracted layout draws apart average their width and length errors).
DEVICES = {
    "clamp": {"file": "analog/clamp.sp", "name": "xclbl", "kind": NMOS, "w": 10.8, "l": 0.5, "parts": 9},
    "mirror": {"file": "analog/refmirror.sp", "name": "xmain3", "kind": PMOS, "w": 6.0, "l": 1.0, "parts": 1},
    "latch_pair": {"file": "analog/latch.sp", "name": "xtest1a", "kind": PMOS, "w": 8.0, "l": 0.2, "parts": 4},
    "bl_driver": {"file": "analog/conv_bl.sp", "name": "xmd", "kind": PMOS, "w": 8.0, "l": 2.0, "parts": 1},
    "bl_copy": {"file": "analog/conv_bl.sp", "name": "xmc", "kind": PMOS, "w": 8.0, "l": 2.0, "parts": 1},
    "sl_sink": {"file": "analog/conv_sl.sp", "name": "xmd", "kind": NMOS, "w": 24.0, "l": 2.0, "parts": 1},
    "sl_copy": {"file": "analog/conv_sl.sp", "name": "xmc", "kind": NMOS, "w": 24.0, "l": 2.0, "parts": 1},
    "bl_cascode_amp": {"file": "analog/conv_bl.sp", "name": "xi2p", "kind": PMOS, "w": 4.0, "l": 1.0, "parts": 1},
    "sl_cascode_amp": {"file": "analog/conv_sl.sp", "name": "xi2p", "kind": PMOS, "w": 4.0, "l": 1.0, "parts": 1},
    "ith1": {"file": "analog/conv_sl.sp", "name": "xth1", "kind": PMOS, "w": 1.6, "l": 2.0, "parts": 1},
    "ith2": {"file": "analog/conv_sl.sp", "name": "xth2", "kind": NMOS, "w": 0.93, "l": 2.0, "parts": 1},
    "vbp_diode": {"file": "analog/bias.sp", "name": "xdp", "kind": PMOS, "w": 4.0, "l": 2.0, "parts": 1},
    "vbn_diode": {"file": "analog/bias.sp", "name": "xdn", "kind": NMOS, "w": 2.0, "l": 2.0, "parts": 1},
    "vbn_copy": {"file": "analog/bias.sp", "name": "xmn", "kind": NMOS, "w": 2.0, "l": 2.0, "parts": 1},
}

# standing loads on each line and on its copy, rppd width and length in um
RESISTORS = {
    "bl_standing": {"file": "analog/conv_bl.sp", "name": "xrs1", "w": 0.5, "l": 86.0},
    "sl_standing": {"file": "analog/conv_sl.sp", "name": "xrs1", "w": 0.5, "l": 385.0},
}


def threshold_sigma(device):
    """Pelgrom's law: sigma(Vt) = A_VT / sqrt(W L), one device."""
    return device["kind"]["avt"] / math.sqrt(device["w"] * device["l"])


def gain_sigma(device):
    """Relative sigma of one device's current factor: mobility (Pelgrom) and drawn width and length."""
    kind, parts = device["kind"], device["parts"]
    mobility = kind["abeta"] / math.sqrt(device["w"] * device["l"])
    width = kind["dw"] / (device["w"] / parts) / math.sqrt(parts)
    length = kind["dl"] / device["l"] / math.sqrt(parts)
    return math.sqrt(mobility ** 2 + width ** 2 + length ** 2)


def current_sigma(device, gm_over_id):
    """Relative sigma of one device's drain current at fixed gate and source:
    (gm/ID)^2 sigma(Vt)^2 + sigma(beta)^2."""
    if gm_over_id <= 0:
        raise ValueError(f"gm/ID must be positive, got {gm_over_id}")
    return math.hypot(gm_over_id * threshold_sigma(device), gain_sigma(device))


def offset_sigma(device, gm_over_id):
    """Input offset sigma of a differential pair of two such devices: sqrt(2) times one
    device's threshold and current-factor error referred to its gate."""
    if gm_over_id <= 0:
        raise ValueError(f"gm/ID must be positive, got {gm_over_id}")
    return math.sqrt(2) * math.hypot(threshold_sigma(device), gain_sigma(device) / gm_over_id)


def mirror_sigma(output, output_gm_over_id, inputs, inputs_gm_over_id, input_count=1):
    """Relative sigma of a mirror's output: the output device's error and the mean error of
    input_count equal input devices, which add in quadrature."""
    out = current_sigma(output, output_gm_over_id)
    into = current_sigma(inputs, inputs_gm_over_id) / math.sqrt(input_count)
    return math.hypot(out, into)


def resistor_sigma(resistor):
    """Relative sigma of one rppd resistor: sheet over its area, width over its length."""
    w, l = resistor["w"], resistor["l"]
    sheet = RPPD["arsh"] / math.sqrt(w * l)
    width = RPPD["dw"] / w / math.sqrt(l)
    length = RPPD["dl"] / l / math.sqrt(w)
    return math.sqrt(sheet ** 2 + width ** 2 + length ** 2)
