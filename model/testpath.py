"""Test 1 and Test 2: a cell with a short from its inner node, the conveyors, ITH and the latch.

The technique is that of Champac, Gomez, Forero and Roy, "Analysis of Bridge Defects in STT-MRAM
Cells Under Process Variations and a Robust DFT Technique for Their Detection", sections 6 and 7:
a short at the inner node makes the current leaving on SL differ from the one entering on BL.
"""

import math

from scipy.optimize import brentq
from scipy.stats import norm

from . import ModelError, kit

KINDS = ("supply", "ground")
ROWS = ("selected", "unselected")
TEST_OF = {"supply": 1, "ground": 2}
# bracket of the line currents, far beyond what a cell and a short can carry
LIMIT = 5e-3


def short_current(kind, resistance, nx, vdd):
    """Current the short pushes into the inner node (section 5.1's R_VDD and R_GND)."""
    if resistance is None:
        return 0.0
    if resistance <= 0:
        raise ModelError(f"a short must have a positive resistance, got {resistance}")
    if kind == "supply":
        return (vdd - nx) / resistance
    if kind == "ground":
        return -nx / resistance
    raise ModelError(f"no short kind '{kind}'")


def inner_node(access, r_junction, v_bl, v_sl, vdd, kind=None, resistance=None):
    """KCL at nx: (V_BL - nx)/R_j + I_short(nx) = I_access(nx, V_SL). The left side falls and the
    right side rises with nx, so the root between the lowest and highest terminal is the only one."""
    def balance(nx):
        return (v_bl - nx) / r_junction + short_current(kind, resistance, nx, vdd) - access(nx, v_sl)

    low, high = min(0.0, v_bl, v_sl), max(vdd, v_bl, v_sl)
    if balance(low) < 0 or balance(high) > 0:
        raise ModelError(f"no inner-node solution between {low:.3f} and {high:.3f} V "
                         f"(BL {v_bl:.3f} V, SL {v_sl:.3f} V)")
    return brentq(balance, low, high, xtol=1e-9)


def line_currents(params, kind=None, resistance=None, row="selected", state="p"):
    """Currents the cell array draws from BL and sends into SL in test, where each conveyor's
    level at its own current (its bench's table, held at the table's ends) meets the cells.

    A short on the selected row sits on the cell being tested. A short on an unselected row
    reaches BL through its own junction while its access device is off, and the selected row
    then holds a good P cell (design review L2). A strong supply short drives current out of
    the cell into BL, which the BL conveyor cannot sink, so BL rises along its table."""
    if row not in ROWS:
        raise ModelError(f"no row '{row}'")
    good, shorted = params.junction["p"], params.junction[state]

    def cells(v_bl, v_sl):
        if row == "selected":
            nx = inner_node(params.access_on, shorted, v_bl, v_sl, params.vdd, kind, resistance)
            return (v_bl - nx) / shorted, params.access_on(nx, v_sl), nx
        cell = inner_node(params.access_on, good, v_bl, v_sl, params.vdd)
        nx = inner_node(params.access_off, shorted, v_bl, v_sl, params.vdd, kind, resistance)
        return ((v_bl - cell) / good + (v_bl - nx) / shorted,
                params.access_on(cell, v_sl) + params.access_off(nx, v_sl), nx)

    # BL at a given SL level: the BL current that the cells draw at the level it sets
    def bit_line(v_sl):
        return brentq(lambda i_bl: i_bl - cells(params.bl.level_at(i_bl), v_sl)[0], -LIMIT, LIMIT, xtol=1e-13)

    def source_line(i_sl):
        v_sl = params.sl.level_at(i_sl)
        return i_sl - cells(params.bl.level_at(bit_line(v_sl)), v_sl)[1]

    i_sl = brentq(source_line, -LIMIT, LIMIT, xtol=1e-13)
    v_sl = params.sl.level_at(i_sl)
    i_bl = bit_line(v_sl)
    v_bl = params.bl.level_at(i_bl)
    new_bl, new_sl, nx = cells(v_bl, v_sl)
    return {"bl": new_bl, "sl": new_sl, "nx": nx, "v_bl": v_bl, "v_sl": v_sl,
            "inside": params.bl.inside(new_bl) and params.sl.inside(new_sl)}


def output(currents, test):
    """Test 1 gives I_SL' - I_BL', Test 2 its reverse, with each copy at the drawn ratio (1:1).
    conv_bl only sources and conv_sl only sinks, so a copy stops at zero when a short reverses
    its line's current (the conveyor bench's copies do the same)."""
    bl, sl = max(currents["bl"], 0.0), max(currents["sl"], 0.0)
    if test == 1:
        return sl - bl
    if test == 2:
        return bl - sl
    raise ModelError(f"no Test {test}")


def copy_sigma(line, cell_current, driver, copy, cascode_amp, standing):
    """A copy's random error in current: the driver and copy pair by Pelgrom's law at the
    operating point of the conveyor bench, on the driver's whole current; the cascode
    amplifier's offset on the copy's drain through its gds/ID; and the two standing loads'
    rppd mismatch on the standing current."""
    standing_current = line.driver_current(0.0)
    loads = math.sqrt(2) * kit.resistor_sigma(standing)
    if cell_current <= 0 or not line.conducts(cell_current):
        # a reversed line cuts its copy off, which then carries nothing to mismatch
        return loads * standing_current
    total = line.driver_current(cell_current)
    gm_over_id = line.gm_over_id(cell_current)
    pair = math.hypot(kit.current_sigma(driver, gm_over_id), kit.current_sigma(copy, gm_over_id))
    drain = math.sqrt(2) * kit.threshold_sigma(cascode_amp) * line.copy_gds_over_id(cell_current)
    return math.sqrt((pair * total) ** 2 + (drain * total) ** 2 + (loads * standing_current) ** 2)


def ith_sigma(params, test):
    """ITH's random error in current. Test 1's ITH is a PMOS copy (xth1) of VBP, whose diode is
    fed by an NMOS copy (xmn) of VBN; Test 2's is an NMOS copy (xth2) of VBN."""
    gm = params.gm_over_id
    devices = kit.DEVICES
    if test == 1:
        parts = [kit.current_sigma(devices["ith1"], gm["ith1"]), kit.current_sigma(devices["vbp_diode"], gm["vbp"]),
                 kit.current_sigma(devices["vbn_copy"], gm["vbn_copy"]), kit.current_sigma(devices["vbn_diode"], gm["vbn"])]
    elif test == 2:
        parts = [kit.current_sigma(devices["ith2"], gm["ith2"]), kit.current_sigma(devices["vbn_diode"], gm["vbn"])]
    else:
        raise ModelError(f"no Test {test}")
    return params.ith[test] * math.sqrt(sum(part ** 2 for part in parts))


def decision_sigma(params, currents, test):
    """Sigma of the current that decides a test, referred to TN: both copies, ITH, the latch's
    offset and noise over the termination, and the noise at TN."""
    devices = kit.DEVICES
    terms = {
        "copy_bl": copy_sigma(params.bl, currents["bl"], devices["bl_driver"], devices["bl_copy"],
                              devices["bl_cascode_amp"], kit.RESISTORS["bl_standing"]),
        "copy_sl": copy_sigma(params.sl, currents["sl"], devices["sl_sink"], devices["sl_copy"],
                              devices["sl_cascode_amp"], kit.RESISTORS["sl_standing"]),
        "ith": ith_sigma(params, test),
        "latch_offset": kit.offset_sigma(devices["latch_pair"], params.latch["gm_over_id"]["test"]) / params.r_term,
        "latch_noise": params.latch["noise"]["test"] / params.r_term,
        "tn_noise": params.tn_noise_v / params.r_term,
    }
    return math.sqrt(sum(value ** 2 for value in terms.values())), terms


def flag_probability(params, kind=None, resistance=None, row="selected", state="p", test=None):
    """Probability that the latch flags: the output against ITH of that test, as a normal
    variable (section 7.1 counts flags over Monte Carlo runs; we integrate the same tail)."""
    test = test or TEST_OF[kind]
    currents = line_currents(params, kind, resistance, row, state)
    signal = output(currents, test)
    sigma, terms = decision_sigma(params, currents, test)
    return {"probability": float(norm.sf((params.ith[test] - signal) / sigma)), "output": signal,
            "sigma": sigma, "terms": terms, "currents": currents, "test": test}


def good_flags(params):
    """Each test on a good cell in each state, the probability it flags."""
    return {(test, state): flag_probability(params, row="selected", state=state, test=test)
            for test in (1, 2) for state in ("p", "ap")}


def good_column_probability(flags, rows=16):
    """Probability that a good column of rows x 2 decisions is flagged, bounded from above by the
    sum over its decisions with every row in the state that flags more (the union bound, which
    holds however the decisions are correlated)."""
    states = {state for _, state in flags}
    if not states or any((test, state) not in flags for test in (1, 2) for state in states):
        raise ModelError("good-cell flags need both tests in every state")
    worst = max(sum(flags[(test, state)]["probability"] for test in (1, 2)) for state in states)
    return min(1.0, rows * worst)
