"""The model's parameters, read from the block benches of one corner."""

from dataclasses import dataclass, field

import numpy as np

from . import ModelError
from .noise import integrated, windowed

# block decks, each run once a corner; model_column is the transistor reference
DECKS = ["model_cell", "model_conveyors", "model_testpath", "model_read", "model_timer", "model_latch", "model_column"]
RANGES = {"fast": 1, "lp": 0}
STATES = {"p": 0, "ap": 1}


@dataclass
class Access:
    """Access device current against its inner node, a curve at each SL level (model_cell)."""
    sl_levels: np.ndarray
    nx: np.ndarray
    current: np.ndarray

    @classmethod
    def from_table(cls, table, column):
        sweep, levels, current = table["v-sweep"], table["v(sl)"], table[column]
        found = np.unique(np.round(levels, 6))
        rows = [current[np.isclose(levels, level, atol=1e-6)] for level in found]
        grids = [sweep[np.isclose(levels, level, atol=1e-6)] for level in found]
        if len(found) < 2 or any(len(row) != len(rows[0]) for row in rows) or \
                any(not np.allclose(grid, grids[0]) for grid in grids):
            raise ModelError(f"access table '{column}' is not one curve a level on one grid")
        if np.any(np.diff(grids[0]) <= 0):
            raise ModelError(f"access table '{column}' does not rise in its inner node")
        return cls(found, grids[0], np.array(rows))

    def __call__(self, nx, sl):
        """Bilinear in the inner node and the SL level, held at the ends of each."""
        at_levels = np.array([np.interp(nx, self.nx, row) for row in self.current])
        return float(np.interp(sl, self.sl_levels, at_levels))


@dataclass
class Line:
    """A conveyor against the current its cell draws from the line (model_conveyors)."""
    current: np.ndarray
    level: np.ndarray
    driver: np.ndarray
    driver_gm: np.ndarray
    copy_gm: np.ndarray
    copy_ids: np.ndarray
    copy_gds: np.ndarray
    copy_out: np.ndarray

    def at(self, current, values):
        return float(np.interp(current, self.current, values))

    def inside(self, current):
        return bool(self.current[0] <= current <= self.current[-1])

    def level_at(self, current):
        """Line level the conveyor holds at this cell current, held at the table's ends."""
        return self.at(current, self.level)

    def driver_current(self, current):
        """The driver's own current: the cell's plus the standing load's."""
        return self.at(current, self.driver)

    def gm_over_id(self, current):
        """gm/ID of the driver and its copy, which share their gate and operating point."""
        gm = self.at(current, self.driver_gm) + self.at(current, self.copy_gm)
        ids = self.at(current, self.driver) + self.at(current, self.copy_ids)
        if not (ids > 0 and gm > 0):
            raise ModelError(f"no conduction in the conveyor at {current * 1e6:.2f} uA")
        return gm / ids

    def conducts(self, current):
        """Whether the driver carries more than a nanoampere at this cell current."""
        return self.driver_current(current) > 1e-9

    def copy_gds_over_id(self, current):
        return self.at(current, self.copy_gds) / self.at(current, self.copy_ids)

    def copy_error(self, current):
        """The copy's systematic error at this current (diagnostic; the model copies 1:1)."""
        if abs(current) < 1e-9:
            raise ModelError("copy error at no current")
        return self.at(current, self.copy_out) / current - 1


@dataclass
class Parameters:
    corner: str
    vdd: float
    access_on: Access = None
    access_off: Access = None
    junction: dict = field(default_factory=dict)
    bl: Line = None
    sl: Line = None
    ith: dict = field(default_factory=dict)
    gm_over_id: dict = field(default_factory=dict)
    r_term: float = 0.0
    tn_noise_v: float = 0.0
    read: dict = field(default_factory=dict)
    sense_window: dict = field(default_factory=dict)
    latch: dict = field(default_factory=dict)
    column: dict = field(default_factory=dict)


def _positive(value, name):
    if not value > 0:
        raise ModelError(f"{name} must be positive, got {value}")
    return value


def fit(runs, corner, vdd):
    """All parameters from the runs of DECKS at one corner (a dict of spice.Run by deck)."""
    missing = [name for name in DECKS if name not in runs]
    if missing:
        raise ModelError(f"decks not run: {', '.join(missing)}")
    params = Parameters(corner=corner, vdd=_positive(vdd, "VDD"))

    # cell: junctions and access device
    cell = runs["model_cell"]
    params.junction = {"p": _positive(cell["junction_p_ohm"], "R_P"), "ap": _positive(cell["junction_ap_ohm"], "R_AP")}
    params.access_on = Access.from_table(cell.table("model_access_on.txt"), "ion")
    params.access_off = Access.from_table(cell.table("model_access_off.txt"), "ioff")

    # conveyors: regulation and copies against the line current, ITH of each test
    conveyors = runs["model_conveyors"]
    bl = conveyors.table("model_bl.txt")
    params.bl = Line(bl["i-sweep"], bl["v(bl)"], bl["@n.xbl.xmd.nsg13_lv_pmos[ids]"],
                     bl["@n.xbl.xmd.nsg13_lv_pmos[gm]"], bl["@n.xbl.xmc.nsg13_lv_pmos[gm]"],
                     bl["@n.xbl.xmc.nsg13_lv_pmos[ids]"], bl["@n.xbl.xmc.nsg13_lv_pmos[gds]"], -bl["i(vcb)"])
    sl = conveyors.table("model_sl.txt")
    ith1 = conveyors["holder_sl_off"] - conveyors["holder_sl_test1"]
    ith2 = conveyors["holder_sl_test2"] - conveyors["holder_sl_off"]
    params.sl = Line(sl["i-sweep"], sl["v(sl)"], sl["@n.xsl.xmd.nsg13_lv_nmos[ids]"],
                     sl["@n.xsl.xmd.nsg13_lv_nmos[gm]"], sl["@n.xsl.xmc.nsg13_lv_nmos[gm]"],
                     sl["@n.xsl.xmc.nsg13_lv_nmos[ids]"], sl["@n.xsl.xmc.nsg13_lv_nmos[gds]"], sl["i(vcs)"] + ith1)
    for line, name in ((params.bl, "BL"), (params.sl, "SL")):
        if np.any(np.diff(line.current) <= 0):
            raise ModelError(f"{name} sweep does not rise in current")
    params.ith = {1: _positive(ith1, "ITH in Test 1"), 2: _positive(ith2, "ITH in Test 2")}
    for name in ("ith1", "ith2", "vbp", "vbn", "vbn_copy"):
        params.gm_over_id[name] = _positive(conveyors[f"{name}_gm"], f"{name} gm") / \
            _positive(conveyors[f"{name}_ids"], f"{name} current")

    # test path: termination and the noise the latch sees on TN
    testpath = runs["model_testpath"]
    params.r_term = _positive((testpath["tn_split_probe_v"] - testpath["tn_split_v"]) / 1e-6, "termination")
    noise = testpath.table("model_tn_noise.txt")
    params.tn_noise_v = integrated(noise["frequency"], noise["onoise_spectrum"]) ** 0.5

    # latch: integration time, input devices' gm/ID at the held point, input noise over its window
    latch = runs["model_latch"]
    window = _positive(latch["integration_ps"], "latch integration time") * 1e-12
    params.latch = {"window": window, "gm_over_id": {}, "noise": {}}
    for mode in ("read", "test"):
        params.latch["gm_over_id"][mode] = _positive(latch[f"latch_{mode}_gm"], "latch input gm") / \
            _positive(latch[f"latch_{mode}_ids"], "latch input current")
        spectrum = latch.table(f"model_latch_noise_{mode}.txt")
        params.latch["noise"][mode] = windowed(spectrum["frequency"], spectrum["inoise_spectrum"], window) ** 0.5

    # sense window of a read, equalizer release to SAE
    timer = runs["model_timer"]
    params.sense_window = {name: _positive(timer[f"sense_window_{name}_ns"], f"{name} sense window") * 1e-9
                           for name in RANGES}

    # read path, each range and state
    read = runs["model_read"]
    for name, code in RANGES.items():
        entry = {"sn_capacitance": _positive(-read[f"read_{code}_sn_admittance"] / (2e8 * np.pi), "SN capacitance")}
        for state, index in STATES.items():
            prefix = f"read_{code}_{index}_"
            values = {key: read[prefix + key] for key in
                      ("cell", "refp", "refa", "hold", "bl", "blrp", "blra", "vsn",
                       "pert_cell", "pert_refp", "pert_refa", "pert_bl", "pert_blrp", "pert_blra", "pert_vsn",
                       "pert_res_bl", "pert_res_blrp", "pert_res_blra")}
            spectrum = read.table(f"model_sn_noise_{code}_{index}.txt")
            values["noise"] = windowed(spectrum["frequency"], spectrum["onoise_spectrum"],
                                       params.sense_window[name]) ** 0.5
            entry[state] = values
        params.read[name] = entry

    # transistors: Test 1 output at the 200 kOhm supply short
    column = runs["model_column"]
    params.column = {key: column[f"column_{key}"] for key in
                     ("test1_ua", "test2_ua", "ith1_ua", "ith2_ua", "bl_mv", "sl_mv", "nx_mv")}
    return params
