"""Read margin and the probability of a read error, each range and state."""

import math

from scipy.stats import norm

from . import ModelError, kit


def leg(values, current, level, pert_current, pert_level, pert_resistor):
    """Clamp transconductance and cell conductance of one leg, from the bench's second operating
    point with about 1 uA drawn from the leg's BL: the clamp carries the cell's change plus the
    drawn current for the change of its source, g_c = dI/dV and gm = -(dI + I_drawn)/dV."""
    change = values[pert_level] - values[level]
    if change >= 0:
        raise ModelError(f"drawing current from {level} did not lower it ({change * 1e3:.3f} mV)")
    cell = (values[pert_current] - values[current]) / change
    gm = -(values[pert_current] - values[current] + values[pert_resistor]) / change
    if cell <= 0 or gm <= 0:
        raise ModelError(f"leg {current}: conductances {cell:.3e} and {gm:.3e} S are not both positive")
    return gm, cell


def junction_sigma(current, level, r_junction, gm, cell):
    """A junction's 4 % resistance sigma in the leg's current. At a fixed BL the current moves
    by I R_j/R_total; the clamp's finite gm lets BL follow and keeps gm/(gm + g_c) of it."""
    total = level / current
    return current * kit.JUNCTION_SIGMA * (r_junction / total) * gm / (gm + cell)


def clamp_sigma(gm, cell):
    """A clamp device's threshold sigma (Pelgrom) in its leg's current: gm g_c/(gm + g_c)."""
    return kit.threshold_sigma(kit.DEVICES["clamp"]) * gm * cell / (gm + cell)


def mirror_gm_over_id(values):
    """gm/ID of refmirror's main devices from the second point: both reference legs' clamp
    currents (cells plus drawn currents) against the fall of VSN."""
    before = values["refp"] + values["refa"]
    after = values["pert_refp"] + values["pert_refa"] + values["pert_res_blrp"] + values["pert_res_blra"]
    change = values["pert_vsn"] - values["vsn"]
    if change >= 0 or after <= before:
        raise ModelError("the reference mirror did not follow its input")
    return -((after - before) / before) / change


def read_error(params, name, state):
    """Margin (I_cell - I_ref for P, I_ref - I_cell for AP) against the sigma of its parts."""
    entry = params.read[name]
    values = entry[state]
    junction = params.junction

    # cell leg
    gm, cell = leg(values, "cell", "bl", "pert_cell", "pert_bl", "pert_res_bl")
    terms = {"cell_junction": junction_sigma(values["cell"], values["bl"], junction[state], gm, cell),
             "cell_clamp": clamp_sigma(gm, cell)}

    # reference legs, each half of I_ref
    for ref, level, r_ref in (("refp", "blrp", junction["p"]), ("refa", "blra", junction["ap"])):
        gm, cell = leg(values, ref, level, "pert_" + ref, "pert_" + level, "pert_res_" + level)
        terms[ref + "_junction"] = junction_sigma(values[ref], values[level], r_ref, gm, cell) / 2
        terms[ref + "_clamp"] = clamp_sigma(gm, cell) / 2

    # mirror: output unit against the two input units
    reference = values["cell"] - values["hold"]
    ratio = mirror_gm_over_id(values)
    mirror = kit.DEVICES["mirror"]
    terms["mirror"] = reference * kit.mirror_sigma(mirror, ratio, mirror, ratio, input_count=2)

    # latch offset and noise, referred to SN's current over the sense window: I = C V / T
    transfer = entry["sn_capacitance"] / params.sense_window[name]
    terms["latch_offset"] = kit.offset_sigma(kit.DEVICES["latch_pair"], params.latch["gm_over_id"]["read"]) * transfer
    terms["latch_noise"] = params.latch["noise"]["read"] * transfer
    terms["sn_noise"] = values["noise"]

    margin = values["hold"] if state == "p" else -values["hold"]
    sigma = math.sqrt(sum(value ** 2 for value in terms.values()))
    return {"margin": margin, "sigma": sigma, "probability": float(norm.sf(margin / sigma)), "terms": terms}
