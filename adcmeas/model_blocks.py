# ------------------------------------------------------------------------------
# model_blocks.py  Block runs that parameterise the converter model
# ------------------------------------------------------------------------------
"""Block simulations at one corner, each read into parameters of the model.

Every run includes $SIGNOFF_HEADER for the corner and $SIGNOFF_NETLIST for
the blocks, the array as extracted.
"""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import LSB_V
from .array_figures import FIXED, SIDES, TOP_WIRE_FF, WEIGHTS, array_deck, array_rows, loads_deck
from .spice_run import FigureError, read_printed, run_ngspice
from .conversions import crossings
from .conversions import read_waves as read_wave_table
from .model import PLATES, ModelError, check_parameters
from .records import RecordError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("sar_sample_switch", "sar_cdac", "sar_plate_driver", "sar_comparator", "sar_vcm_buffer")
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")
INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=", re.IGNORECASE)

BOLTZMANN     = 1.380649e-23
COMMON_MODE   = 0.6
REFERENCE_OHM = 100.0
CONVERSION_HZ = 1e6
HALF_CLOCK_S  = 31.25e-9

SAMPLING_DECK = ROOT / "model" / "sampling.spice"
LOGIC_DECK    = ROOT / "model" / "logic_delay.spice"
OFFSET_DECK   = ROOT / "benches" / "comparator_offset.spice"
NOISE_DECK    = ROOT / "benches" / "comparator_noise.spice"

# Sampling run, as model/sampling.spice drives it
FIRST_HOLD_S      = 650e-9
HOLD_SPACING_S    = 60e-9
HOLDS             = 19
EDGE_S            = 200e-12
TRACK_FIT_START_S = 50e-9
TRACK_FIT_END_S   = 600e-9
GRID_S            = 0.25e-9
SLOPE_WINDOW_S    = 2e-9
TAU_ORDER         = 6
APERTURE_ORDER    = 2
INJECTION_ORDER   = 4

# The held level is read 3 ns after the edge, once both devices are off.
# Later, the buffer pulls vcm back from the injection and moves both top
# plates alike, which the comparator does not see.
HELD_READ_S = 3e-9


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    path = Path(value)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    return path


def expand(path, cells, depth=0):
    """Deck lines with project includes written in; the netlist supplies the cells."""
    if depth > 8:
        raise ModelError(f"{path}: includes nest too deep")
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        target = Path(match.group(1))
        target = target if target.is_absolute() else ROOT / target
        if target.resolve() in cells:
            continue
        lines += expand(target, cells, depth + 1)
    return lines


def plain_deck(deck, header, netlist):
    """A plain deck assembled around the corner header and the block netlist.

    The header's parameters, a bench's --at settings among them, are stated
    again after the deck, so that they win over the deck's own defaults.
    """
    deck, header, netlist = Path(deck), Path(header).resolve(), Path(netlist).resolve()
    cells = {(ROOT / "spice" / f"{cell}.spice").resolve() for cell in CELLS}
    lines = expand(deck, cells)
    if not lines:
        raise ModelError(f"{deck}: empty deck")
    title, body = lines[0], lines[1:]
    while body and not body[-1].strip():
        body.pop()
    if not body or body[-1].strip().lower() != ".end":
        raise ModelError(f"{deck}: does not finish with .end")
    body.pop()

    restated = [line for line in header.read_text().splitlines() if PARAM.match(line)]
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, *restated,
                      ".end", ""])


def run_spice(text, folder, name):
    """Run one deck in its own folder; the log, or ModelError on any failure."""
    try:
        return run_ngspice(text, Path(folder), name, SPICEINIT)
    except FigureError as error:
        raise ModelError(str(error)) from None


def read_waves(path, names):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        return read_wave_table(path, names)
    except RecordError as error:
        raise ModelError(str(error)) from None


# ------------------------------------------------------------------------------
# Array and top-plate loads
# ------------------------------------------------------------------------------
def capacitances(header, netlist, folder):
    """Effective plate weights, C_p and top-plate coupling of each side (F).

    A plate's weight on its own top plate is its capacitance there less that
    of its partner plate, which moves the other way. Whatever else hangs on
    the top plate (the partner plates' own share, the nets that hold still
    and the comparator, switch and wire outside the array) is C_p.
    """
    try:
        loads = read_printed(run_spice(loads_deck(header, netlist), folder, "loads"),
                             ("cin_reset_ff", "switch_open_ff"))
        rows = array_rows(run_spice(array_deck(header, netlist), folder, "array"))
    except FigureError as error:
        raise ModelError(str(error)) from None
    outside = loads["cin_reset_ff"] + loads["switch_open_ff"] + TOP_WIRE_FF

    parameters = {}
    for side, other in (("p", "n"), ("n", "p")):
        row = rows[side]
        weights = {plate: row[f"b{side}{plate}"] - row[f"b{other}{plate}"] for plate in WEIGHTS}
        partners = sum(row[f"b{other}{plate}"] for plate in WEIGHTS)
        parasitic = sum(row[net] for net in FIXED) + outside + 2 * partners
        for plate, value in weights.items():
            if value <= 0:
                raise ModelError(f"plate {plate} of side {side} has no weight")
            parameters[f"CAP_{side.upper()}{plate}"] = value * 1e-15
        parameters[f"PARASITIC_{side.upper()}"] = parasitic * 1e-15
    parameters["COUPLING"] = 0.5 * (rows["p"]["top_n"] + rows["n"]["top_p"]) * 1e-15
    return parameters


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------
def comparator_offset(header, netlist, folder):
    """Trip point of top_p - top_n (V), mean of the rising and falling trips."""
    log = run_spice(plain_deck(OFFSET_DECK, header, netlist), folder, "comparator_offset")
    try:
        found = read_printed(log, ("offset_mv", "hysteresis_mv"))
    except FigureError as error:
        raise ModelError(f"comparator offset: {error}") from None
    return found["offset_mv"] * 1e-3, found["hysteresis_mv"] * 1e-3


def comparator_noise(header, netlist, folder):
    """Input-referred noise (V rms), a .noise estimate over the first stage's window."""
    log = run_spice(plain_deck(NOISE_DECK, header, netlist), folder, "comparator_noise")
    try:
        found = read_printed(log, ("noise_uv_rms",))
    except FigureError as error:
        raise ModelError(f"comparator noise: {error}") from None
    if found["noise_uv_rms"] <= 0:
        raise ModelError("comparator noise is not positive")
    return found["noise_uv_rms"] * 1e-6


# ------------------------------------------------------------------------------
# Sampling switch
# ------------------------------------------------------------------------------
def fit_tau(source, top, slope, order=TAU_ORDER):
    """Coefficients of tau(v) = sum a_k (v - vcm)^k from source - top = tau(top) dtop/dt.

    The 1 kohm source and the switch charge the array and C_p, so the drop
    across both is the tracking time constant times the top plate's slope.
    The transmission gate's resistance peaks where its NMOS is nearly off and
    its PMOS not yet fully on (near 0.85 V at slow), and the gate and
    junction capacitances move with the level too, so tau is a smooth
    function of the level with a bump above mid-scale. Its even part gives
    the odd harmonics of a differential input, and its odd part cancels
    between the two sides. The bump is narrow enough that a sixth-order
    polynomial is needed to give the seventh harmonic of the tracking.
    """
    source, top, slope = (np.asarray(values, dtype=float) for values in (source, top, slope))
    if not source.shape == top.shape == slope.shape or source.ndim != 1:
        raise ModelError("tracking records must be vectors of one length")
    if source.size < 4 * (order + 1):
        raise ModelError(f"{source.size} tracking points are too few for order {order}")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(top)) and np.all(np.isfinite(slope))):
        raise ModelError("tracking record holds a value that is not finite")
    level = top - COMMON_MODE
    design = np.column_stack([slope * level ** power for power in range(order + 1)])
    if np.linalg.matrix_rank(design) < order + 1:
        raise ModelError("the tracking record does not span the range")
    coefficients, *_ = np.linalg.lstsq(design, source - top, rcond=None)
    residual = source - top - design @ coefficients
    span = np.linspace(level.min(), level.max(), 101)
    if coefficients[0] <= 0 or np.min(np.polyval(coefficients[::-1], span)) <= 0:
        raise ModelError("fitted tracking time constant is not positive over the range")
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def fit_hold(sides):
    """Aperture and injection polynomials from the hold steps of both sides.

    sides maps a side to its (slope, level, step) at each hold, with
    step = slope (a0 + a1 x + a2 x^2) + i0 + i1 x + ... + i4 x^4 and
    x = level - vcm, where only i0 differs between the sides. The top plate
    is held where it was an aperture after sample crossed half the supply,
    and each device of the gate turns off as its gate passes the level, so
    the aperture moves with the level. The channel and overlap charge then
    leave a step that curves with the level, because near either end one
    device holds no channel. Holds on rising and falling slopes at each
    level separate the two.
    """
    if set(sides) != set(SIDES):
        raise ModelError("hold records needed for both sides")
    shared = APERTURE_ORDER + 1 + INJECTION_ORDER
    rows, steps = [], []
    for index, side in enumerate(SIDES):
        columns = [np.asarray(values, dtype=float) for values in sides[side]]
        size = columns[0].size
        if len(columns) != 3 or any(column.shape != (size,) for column in columns):
            raise ModelError(f"side {side}: hold records must be vectors of one length")
        if not all(np.all(np.isfinite(column)) for column in columns):
            raise ModelError(f"side {side}: hold record holds a value that is not finite")
        slope, level, step = columns
        x = level - COMMON_MODE
        block = np.zeros((size, shared + len(SIDES)))
        for power in range(APERTURE_ORDER + 1):
            block[:, power] = slope * x ** power
        for power in range(1, INJECTION_ORDER + 1):
            block[:, APERTURE_ORDER + power] = x ** power
        block[:, shared + index] = 1.0
        rows.append(block)
        steps.append(step)
    design, steps = np.vstack(rows), np.concatenate(steps)
    if np.linalg.matrix_rank(design) < design.shape[1] or steps.size < 2 * design.shape[1]:
        raise ModelError("the holds do not separate aperture from injection")
    coefficients, *_ = np.linalg.lstsq(design, steps, rcond=None)
    residual = steps - design @ coefficients

    parameters = {f"APERTURE{power}": float(coefficients[power]) for power in range(APERTURE_ORDER + 1)}
    for power in range(1, INJECTION_ORDER + 1):
        parameters[f"INJECTION{power}"] = float(coefficients[APERTURE_ORDER + power])
    for index, side in enumerate(SIDES):
        parameters[f"INJECTION_{side.upper()}0"] = float(coefficients[shared + index])
    return parameters, float(np.sqrt(np.mean(residual ** 2)))


def logic_delay(header, netlist, folder, supply):
    """Delay of the sample pin's first falling edge behind the clock's (s).

    The model's control changes sample on the clock edge itself, while the
    macro's control reaches the core through the cosimulation and its bridges.
    """
    run_spice(plain_deck(LOGIC_DECK, header, netlist), folder, "logic_delay")
    waves = read_waves(Path(folder) / "logic_delay_waves.txt", ("v(clk)", "v(xadc.sample)"))
    clock = crossings(waves["time"], waves["v(clk)"], supply / 2, rising=False)
    sample = crossings(waves["time"], waves["v(xadc.sample)"], supply / 2, rising=False)
    if sample.size != 1:
        raise ModelError(f"logic delay run: {sample.size} sampling edges, expected 1")
    earlier = clock[clock <= sample[0]]
    if earlier.size == 0:
        raise ModelError("logic delay run: no clock edge before the sampling edge")
    delay = float(sample[0] - earlier[-1])
    if not 0 <= delay < 10e-9:
        raise ModelError(f"logic delay run: {delay * 1e9:.3g} ns from clock to sample")
    return delay


def sampling(header, netlist, folder):
    """Switch transfer from the core tracking a sine and then holding it."""
    log = run_spice(plain_deck(SAMPLING_DECK, header, netlist), folder, "sampling")
    try:
        decoupling = read_printed(log, ("reference_decoupling_pf",))["reference_decoupling_pf"]
    except FigureError as error:
        raise ModelError(f"sampling run: {error}") from None
    names = ("v(inp_source)", "v(inn_source)", "v(sample)", "v(xcore.top_p)", "v(xcore.top_n)",
             "i(vreference)")
    waves = read_waves(Path(folder) / "sampling_waves.txt", names)
    time = waves["time"]
    grid = np.arange(0.0, time[-1], GRID_S)

    def on_grid(name):
        return np.interp(grid, time, waves[name])

    sources = {"p": on_grid("v(inp_source)"), "n": on_grid("v(inn_source)")}
    tops = {"p": on_grid("v(xcore.top_p)"), "n": on_grid("v(xcore.top_n)")}

    # Tracking: the first half period, before any hold
    falls = FIRST_HOLD_S + EDGE_S / 2 + HOLD_SPACING_S * np.arange(HOLDS)
    window = (grid >= TRACK_FIT_START_S) & (grid <= TRACK_FIT_END_S)
    source, top, slope = [], [], []
    for side in SIDES:
        derivative = np.gradient(tops[side], GRID_S)
        source.append(sources[side][window])
        top.append(tops[side][window])
        slope.append(derivative[window])
    tau, tau_residual = fit_tau(np.concatenate(source), np.concatenate(top), np.concatenate(slope))

    # Holds: the step from the top plate as sample crosses half the supply
    # to the held level, against the slope just before
    records = {}
    for side in SIDES:
        wave = waves[f"v(xcore.top_{side})"]
        before = np.interp(falls, time, wave)
        earlier = np.interp(falls - SLOPE_WINDOW_S, time, wave)
        held = np.interp(falls + HELD_READ_S, time, wave)
        records[side] = ((before - earlier) / SLOPE_WINDOW_S, before, held - before)
    hold, hold_residual = fit_hold(records)

    parameters = {f"TAU{power}": float(value) for power, value in enumerate(tau)}
    parameters.update(hold)
    reference = -float(np.mean(waves["i(vreference)"][time < FIRST_HOLD_S]))
    return parameters, {"tau_fit_residual_mv": 1e3 * tau_residual,
                        "hold_fit_residual_mv": 1e3 * hold_residual,
                        "reference_idle_ua": 1e6 * reference,
                        "reference_decoupling_pf": decoupling}


# ------------------------------------------------------------------------------
# All blocks
# ------------------------------------------------------------------------------
@dataclass
class Blocks:
    parameters: dict
    figures: dict


def block_parameters(folder, header=None, netlist=None):
    """Model parameters at the corner of the header, from the block runs."""
    header = Path(header) if header else environment_path("SIGNOFF_HEADER")
    netlist = Path(netlist) if netlist else environment_path("SIGNOFF_NETLIST")
    folder = Path(folder)
    vdd = corner_value(header, "vdd")
    temperature = corner_temperature(header)

    parameters = capacitances(header, netlist, folder / "array")
    offset, hysteresis = comparator_offset(header, netlist, folder / "comparator_offset")
    noise = comparator_noise(header, netlist, folder / "comparator_noise")
    switch, fit = sampling(header, netlist, folder / "sampling")
    bridges = logic_delay(header, netlist, folder / "logic_delay", vdd)

    parameters.update(switch)
    parameters["DELAY"] = bridges
    parameters.update({"VREF": corner_value(header, "vref"), "OFFSET": offset, "NOISE": noise,
                       "TEMPERATURE": temperature + 273.15})
    parameters["VCM"] = parameters["VREF"] / 2
    parameters = check_parameters(parameters)

    unit = {side: sum(parameters[f"CAP_{side}{plate}"] for plate in PLATES) / 127 for side in "PN"}
    figures = {
        "c_unit_ff": 1e15 * 0.5 * (unit["P"] + unit["N"]),
        "cp_p_ff": 1e15 * parameters["PARASITIC_P"],
        "cp_n_ff": 1e15 * parameters["PARASITIC_N"],
        "coupling_ff": 1e15 * parameters["COUPLING"],
        "offset_mv": 1e3 * offset,
        "hysteresis_mv": 1e3 * hysteresis,
        "noise_uv_rms": 1e6 * noise,
        "ktc_uv_rms": 1e6 * math.sqrt(BOLTZMANN * parameters["TEMPERATURE"]
                                      * (1 / total(parameters, "P") + 1 / total(parameters, "N"))),
        "tau_ns": 1e9 * parameters["TAU0"],
        "aperture_ns": 1e9 * parameters["APERTURE0"],
        "logic_delay_ns": 1e9 * bridges,
        "injection_gain_pct": 100 * parameters["INJECTION1"],
        "injection_offset_mv": 1e3 * (parameters["INJECTION_P0"] - parameters["INJECTION_N0"]),
    }
    figures.update(fit)
    figures.update(reference_errors(parameters, fit["reference_idle_ua"] * 1e-6,
                                    fit["reference_decoupling_pf"] * 1e-12))
    return Blocks(parameters=parameters, figures=figures)


def reference_errors(parameters, idle_current, decoupling):
    """Worst reference errors that the model leaves out, in LSB.

    Drop: the bench's 100 ohm carries the idle current and, at most, the
    charge of one whole side moved from vcm to vref every conversion, and
    the drop scales full scale. Settling: the MSB plate's charge drawn from
    the decoupling, left after the half clock before the next decision and
    seen through the plate's share of the top plate.
    """
    side = min(("P", "N"), key=lambda name: total(parameters, name))
    array = sum(parameters[f"CAP_{side}{plate}"] for plate in PLATES)
    msb = parameters[f"CAP_{side}6"]
    swing = parameters["VREF"] - parameters["VCM"]
    if decoupling <= 0:
        raise ModelError("reference decoupling is not positive")

    drop = REFERENCE_OHM * (idle_current + CONVERSION_HZ * array * swing)
    drop_lsb = drop / parameters["VREF"] * 2 ** 7

    charge = msb * (1 - msb / total(parameters, side)) * swing
    left = charge / decoupling * math.exp(-HALF_CLOCK_S / (REFERENCE_OHM * decoupling))
    settling_lsb = left * msb / total(parameters, side) / LSB_V
    return {"reference_drop_lsb": drop_lsb, "reference_settling_lsb": settling_lsb}


def total(parameters, side):
    return (sum(parameters[f"CAP_{side}{plate}"] for plate in PLATES)
            + parameters[f"PARASITIC_{side}"] + parameters["COUPLING"])


def corner_value(header, name):
    """The last .param NAME=value of the header, a number."""
    found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", Path(header).read_text(),
                       re.MULTILINE | re.IGNORECASE)
    if not found:
        raise ModelError(f"{header}: no .param {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise ModelError(f"{header}: .param {name} is not a number") from None


def corner_temperature(header):
    found = re.findall(r"^\s*\.temp\s+(\S+)\s*$", Path(header).read_text(),
                       re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ModelError(f"{header}: expected one .temp line")
    return float(found[0])
