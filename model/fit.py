# ------------------------------------------------------------------------------
# fit.py  Model parameters from block simulations
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402

BOLTZMANN    = 1.380649e-23
CHARGE       = 1.602176634e-19
ZERO_CELSIUS = 273.15
TNOM         = 27.0
SETTLE       = 0.01
BISECTIONS   = 60

# two equal poles come within 1% of final after this many time constants
SETTLE_POLES = 6.638

MODEL_NAME = "ztcbias_fit"

DEVICE_START = {"vth0": 0.6, "vth_tc": 1e-3, "beta0": 20e-6, "mobility_exponent": 1.5,
                "slope_factor": 1.5}


class FitError(spice.BenchError):
    pass


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def load(path, columns):
    """Named columns of one wrdata table, each finite and of equal length."""
    try:
        table = spice.read_table(path)
    except spice.BenchError as error:
        raise FitError(str(error)) from None
    missing = [name for name in columns if name not in table]
    if missing:
        raise FitError(f"{Path(path).name} lacks {', '.join(missing)}")
    return {name: np.real(np.asarray(table[name], dtype=complex)) for name in columns}


def require_points(values, count, what):
    if len(values) < count:
        raise FitError(f"{what} has {len(values)} points, at least {count} are needed")


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

def ztc_current(gate, kelvin, vth0, vth_tc, beta0, mobility_exponent, slope_factor):
    """Drain current of one ZTC unit in saturation, as the model writes it."""
    kelvin = np.asarray(kelvin, dtype=float)
    kelvin_nominal = TNOM + ZERO_CELSIUS
    thermal = BOLTZMANN * kelvin / CHARGE
    beta = beta0 * (kelvin / kelvin_nominal) ** (-mobility_exponent)
    vth = vth0 - vth_tc * (kelvin - kelvin_nominal)
    blend = np.logaddexp(0.0, (np.asarray(gate, dtype=float) - vth) / (2 * slope_factor * thermal))
    return 2 * slope_factor * beta * thermal ** 2 * blend ** 2


def fit_device(temps_c, gates, currents):
    """vth0, vth_tc, beta0, mobility_exponent and slope_factor of the ZTC unit.

    Fitted on the logarithm of the current, so that M_LO's weak inversion
    counts as much as M_HI's strong inversion.
    """
    temps_c, gates, currents = (np.asarray(values, dtype=float).ravel()
                                for values in (temps_c, gates, currents))
    if not temps_c.size == gates.size == currents.size:
        raise FitError("device records differ in length")
    require_points(currents, 5, "the device record")
    if np.any(currents <= 0):
        raise FitError("a ZTC device carries no current")
    kelvin = temps_c + ZERO_CELSIUS

    def residual(vector):
        vth0, vth_tc, log_beta, exponent, slope = vector
        model = ztc_current(gates, kelvin, vth0, vth_tc, math.exp(log_beta), exponent, slope)
        return np.log(model / currents)

    start = DEVICE_START
    first = [start["vth0"], start["vth_tc"], math.log(start["beta0"]),
             start["mobility_exponent"], start["slope_factor"]]
    bounds = ([0.1, -5e-3, math.log(1e-8), 0.0, 1.0], [1.5, 5e-3, math.log(1e-2), 3.0, 4.0])
    result = least_squares(residual, first, bounds=bounds, x_scale=[0.1, 1e-3, 1.0, 0.5, 0.5],
                           max_nfev=2000)
    if not result.success:
        raise FitError(f"the ZTC device fit did not converge: {result.message}")
    vth0, vth_tc, log_beta, exponent, slope = result.x
    return {"vth0": vth0, "vth_tc": vth_tc, "beta0": math.exp(log_beta),
            "mobility_exponent": exponent, "slope_factor": slope}


def fit_string(temps_c, v_top, i_bank):
    """string_r0, string_tc1 and string_tc2 of the string top over IBANK."""
    temps_c, v_top, i_bank = (np.asarray(values, dtype=float) for values in (temps_c, v_top, i_bank))
    require_points(temps_c, 3, "the string record")
    if np.any(i_bank <= 0):
        raise FitError("IBANK is not positive")
    delta = temps_c - TNOM
    square, linear, nominal = np.polyfit(delta, v_top / i_bank, 2)
    if nominal <= 0:
        raise FitError("the string resistance is not positive")
    return {"string_r0": nominal, "string_tc1": linear / nominal, "string_tc2": square / nominal}


def bank_current(params, temps_c):
    """IBANK from the loop balance at D, by the model's own bisection."""
    kelvin = np.asarray(temps_c, dtype=float) + ZERO_CELSIUS
    delta = kelvin - (TNOM + ZERO_CELSIUS)
    resistance = params["string_r0"] * (1 + params["string_tc1"] * delta
                                        + params["string_tc2"] * delta ** 2)
    device = {name: params[name] for name in DEVICE_START}
    low = np.full(kelvin.shape, math.log(10e-9))
    high = np.full(kelvin.shape, math.log(1e-3))
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        ibank = np.exp(middle)
        surplus = (params["high_count"] * ztc_current(ibank * resistance, kelvin, **device)
                   + params["low_count"] * ztc_current(params["tap_ratio"] * ibank * resistance,
                                                       kelvin, **device)
                   - params["load_share"] * ibank)
        high = np.where(surplus > 0, middle, high)
        low = np.where(surplus > 0, low, middle)
    return np.exp(0.5 * (low + high))


def fit_core(record, high_count, low_count):
    """Core parameters from the core's temperature sweep.

    RECORD holds temp, ibank, v_top, v_tap, i_high and i_low, the last two
    being the current of one M_HI and one M_LO unit.
    """
    temps = record["temp"]
    require_points(temps, 5, "the core's temperature sweep")
    if high_count < 1 or low_count < 1:
        raise FitError("the core needs one M_HI and one M_LO")
    if np.any(record["v_top"] <= 0):
        raise FitError("the string top is not above VSS")
    params = {"high_count": high_count, "low_count": low_count}
    params.update(fit_device(np.concatenate([temps, temps]),
                             np.concatenate([record["v_top"], record["v_tap"]]),
                             np.concatenate([np.abs(record["i_high"]), np.abs(record["i_low"])])))
    params.update(fit_string(temps, record["v_top"], record["ibank"]))
    params["tap_ratio"] = float(np.mean(record["v_tap"] / record["v_top"]))
    device_sum = high_count * np.abs(record["i_high"]) + low_count * np.abs(record["i_low"])
    params["load_share"] = float(np.mean(device_sum / record["ibank"]))
    return params


def core_error_pct(params, record):
    """Largest error of the fitted core law against the core's own IBANK, in %."""
    law = bank_current(params, record["temp"])
    return float(np.max(np.abs(law / record["ibank"] - 1)) * 100)


def fit_supply(vdd, ibank, vdd_nominal):
    """Relative IBANK change per volt of supply, by a straight line through the sweep."""
    vdd, ibank = np.asarray(vdd, dtype=float), np.asarray(ibank, dtype=float)
    require_points(vdd, 2, "the supply sweep")
    order = np.argsort(vdd)
    vdd, ibank = vdd[order], ibank[order]
    if not vdd.min() <= vdd_nominal <= vdd.max():
        raise FitError("the supply sweep does not span the nominal supply")
    nominal = np.interp(vdd_nominal, vdd, ibank)
    if nominal <= 0:
        raise FitError("no IBANK at the nominal supply")
    slope, _ = np.polyfit(vdd - vdd_nominal, ibank / nominal, 1)
    return {"vdd_nominal": vdd_nominal, "vdd_coefficient": slope}


# ------------------------------------------------------------------------------
# Output bank
# ------------------------------------------------------------------------------

def fit_bank_temperature(temps_c, i_out, i_in):
    """bank_ratio at TNOM and its linear temperature coefficient bank_tc."""
    temps_c, i_out = np.asarray(temps_c, dtype=float), np.asarray(i_out, dtype=float)
    require_points(temps_c, 2, "the bank's temperature sweep")
    if i_in <= 0:
        raise FitError("the bank's input current is not positive")
    ratio = i_out / i_in
    slope, nominal = np.polyfit(temps_c - TNOM, ratio, 1)
    if nominal <= 0:
        raise FitError("the bank sinks no current")
    return {"bank_ratio": nominal, "bank_tc": slope / nominal}


def fit_bank_pin(pins, i_out, pin_reference, compliance):
    """pin_conductance above the compliance voltage and knee_voltage below it.

    The conductance is a straight line through the sweep from COMPLIANCE up,
    relative to the current at PIN_REFERENCE. The knee is the tanh that
    divides the rest of the sweep by that line.
    """
    pins, i_out = np.asarray(pins, dtype=float), np.asarray(i_out, dtype=float)
    order = np.argsort(pins)
    pins, i_out = pins[order], i_out[order]
    upper = pins >= compliance
    lower = (pins > 0) & (pins < compliance)
    require_points(pins[upper], 2, "the pin sweep above the compliance voltage")
    require_points(pins[lower], 2, "the pin sweep below the compliance voltage")
    if not pins[upper].min() <= pin_reference <= pins[upper].max():
        raise FitError("the pin sweep does not span the reference pin voltage")
    reference = np.interp(pin_reference, pins, i_out)
    if reference <= 0:
        raise FitError("the bank sinks no current at the reference pin voltage")
    slope, _ = np.polyfit(pins[upper] - pin_reference, i_out[upper] / reference, 1)
    line = reference * (1 + slope * (pins - pin_reference))
    shape = i_out[lower] / line[lower]

    def residual(vector):
        return np.tanh(pins[lower] / vector[0]) - shape

    result = least_squares(residual, [0.1], bounds=([1e-3], [2.0]))
    if not result.success:
        raise FitError(f"the knee fit did not converge: {result.message}")
    return {"pin_reference": pin_reference, "pin_conductance": slope,
            "knee_voltage": float(result.x[0])}


# ------------------------------------------------------------------------------
# Wake-up, READY and supply current
# ------------------------------------------------------------------------------

def settle_time(time, current, start):
    """Time after START at which CURRENT last leaves 1% of its final value.

    The final value is the mean of the record's last tenth after START, which
    must hold within a tenth of the band, so that a record cut off while
    still moving fails instead of settling on its own last sample.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    require_points(time, 3, "the wake-up record")
    if np.any(np.diff(time) <= 0):
        raise FitError("the wake-up record's time does not rise")
    if not time[0] <= start < time[-1]:
        raise FitError("the enable edge lies outside the wake-up record")
    tail = current[time >= time[-1] - 0.1 * (time[-1] - start)]
    final = tail.mean()
    if final <= 0:
        raise FitError("no current at the end of the wake-up record")
    if np.ptp(tail) > 0.1 * SETTLE * final:
        raise FitError("the current has not settled by the end of the wake-up record")
    outside = np.nonzero((time >= start) & (np.abs(current - final) > SETTLE * final))[0]
    if outside.size == 0:
        return 0.0
    return float(time[outside[-1] + 1] - start)


def fit_wake(time, current, start):
    """wake_tau of two equal poles with the same 1% settling time."""
    settle = settle_time(time, current, start)
    if settle <= 0:
        raise FitError("the wake-up settles at once")
    return {"wake_tau": settle / SETTLE_POLES}


def fit_ready_threshold(replica, copy, ready, vdd):
    """Replica current over the unlagged copy's at which READY rises, on a sweep that lifts the replica.

    Past the flip the replica is held by the comparator's load, so only the
    points up to the first one with READY high are read.
    """
    replica, copy, ready = (np.asarray(values, dtype=float) for values in (replica, copy, ready))
    require_points(ready, 2, "the threshold sweep")
    if np.any(copy <= 0):
        raise FitError("the threshold copy carries no current")
    high = np.nonzero(ready > vdd / 2)[0]
    if high.size == 0 or high[0] == 0:
        raise FitError("READY does not rise inside the threshold sweep")
    first = high[0]
    ratio = replica / copy
    if np.any(np.diff(ratio[:first + 1]) <= 0):
        raise FitError("the replica does not rise through the threshold sweep")
    share = (vdd / 2 - ready[first - 1]) / (ready[first] - ready[first - 1])
    return {"ready_threshold": float(ratio[first - 1] + share * (ratio[first] - ratio[first - 1]))}


def fit_ready_lag(time, ready, start, vdd, threshold):
    """ready_tau of a first-order lag that reaches THRESHOLD when READY rises after a step."""
    time, ready = np.asarray(time, dtype=float), np.asarray(ready, dtype=float)
    require_points(time, 3, "the READY record")
    if not 0 < threshold < 1:
        raise FitError("the READY threshold is not a fraction")
    before = ready[time <= start]
    if before.size == 0 or before[-1] > vdd / 2:
        raise FitError("READY does not rise after the enable edge, it is already high there")
    after = np.nonzero((time > start) & (ready > vdd / 2))[0]
    if after.size == 0:
        raise FitError("READY does not rise after the enable edge")
    delay = time[after[0]] - start
    return {"ready_tau": delay / -math.log(1 - threshold)}


def fit_supply_current(time, current, start, end):
    """supply_off before the enable edge at START, supply_on near END."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    off = current[(time > 0.5 * start) & (time < start)]
    on = current[time > end - 0.1 * (end - start)]
    require_points(off, 2, "the supply current before enable")
    require_points(on, 2, "the supply current after wake-up")
    return {"supply_off": float(max(off.mean(), 0.0)), "supply_on": float(on.mean() - off.mean())}


# ------------------------------------------------------------------------------
# Trim DAC
# ------------------------------------------------------------------------------

CODE_LOW    = -64
CODE_HIGH   = 63
SEGMENTS    = 4
FINGER_BITS = 5
CORE_UNITS  = 6     # two base units and four segments

# Each code of the DAC's block run brings in one more weight: the base alone,
# each finger group on segment 0, segments 0 to 2 whole, and segment 3
# through bit 4's group.
TRIM_CODES = (-64, -63, -62, -60, -56, -48, -32, 0, 32, 48)

TRIM_NOMINAL = {"trim_base": 2.0,
                **{f"trim_segment{k}": 1.0 for k in range(SEGMENTS)},
                **{f"trim_finger{bit}": 2 ** bit / 32 for bit in range(FINGER_BITS)}}


def trim_fields(codes):
    """Segment t and fine bits of each code, from u = code + 64 = 32 t + f."""
    codes = np.atleast_1d(np.asarray(codes, dtype=float))
    whole = np.round(codes)
    if np.any(np.abs(codes - whole) > 1e-6) or np.any((whole < CODE_LOW) | (whole > CODE_HIGH)):
        raise FitError(f"a trim code is no whole number from {CODE_LOW} to {CODE_HIGH}")
    u = whole.astype(int) - CODE_LOW
    return u // 32, [(u >> bit) & 1 for bit in range(FINGER_BITS)]


def trim_units(params, codes):
    """Reference current in mirror units: the base, segments below t whole and f's share of segment t."""
    segment, bits = trim_fields(codes)
    weights = np.array([params[f"trim_segment{k}"] for k in range(SEGMENTS)])
    below = np.concatenate([[0.0], np.cumsum(weights)])[segment]
    share = sum(bits[bit] * params[f"trim_finger{bit}"] for bit in range(FINGER_BITS))
    return params["trim_base"] + below + share * weights[segment]


def trim_ratio(params, codes):
    """Reference current over its value at code 0."""
    return trim_units(params, codes) / trim_units(params, 0)[0]


def trim_codes(record):
    """Whole codes of a trim record, each once, with every code of TRIM_CODES among them."""
    codes = np.asarray(record["code"], dtype=float)
    trim_fields(codes)
    if len(set(np.round(codes))) < codes.size:
        raise FitError("the trim record holds a code twice")
    missing = [code for code in TRIM_CODES if not np.any(np.round(codes) == code)]
    if missing:
        raise FitError(f"the trim record lacks code {', '.join(map(str, missing))}")
    return np.round(codes).astype(int)


def fit_trim(record):
    """Base, segment and finger weights of the DAC in mirror units.

    RECORD holds code, ibase (the core's base into NGATE), idac (the DAC's
    current into NGATE) and iseg0 to iseg3 (the core's segments into the
    DAC). The unit is the mean of the core's six mirror outputs at code 0.
    """
    codes = trim_codes(record)
    zero = int(np.nonzero(codes == 0)[0][0])
    outputs = record["ibase"][zero] + sum(record[f"iseg{k}"][zero] for k in range(SEGMENTS))
    unit = outputs / CORE_UNITS
    if unit <= 0 or np.any(np.asarray(record["ibase"]) <= 0):
        raise FitError("the core's mirror units carry no current")
    base = float(np.mean(record["ibase"]) / unit)
    names = ([f"trim_segment{k}" for k in range(SEGMENTS)]
             + [f"trim_finger{bit}" for bit in range(FINGER_BITS)])
    measured = np.asarray(record["idac"], dtype=float) / unit

    def residual(vector):
        params = dict(zip(names, vector), trim_base=0.0)
        return trim_units(params, codes) - measured

    first = [TRIM_NOMINAL[name] for name in names]
    bounds = ([0.0] * len(names), [4.0] * SEGMENTS + [1.0] * FINGER_BITS)
    result = least_squares(residual, first, bounds=bounds, max_nfev=2000)
    if not result.success:
        raise FitError(f"the trim weight fit did not converge: {result.message}")
    return {"trim_base": base, **{name: float(value) for name, value in zip(names, result.x)}}


def trim_fit_pct(params, record):
    """Largest error of the fitted trim law against the block's own NGATE current, in %."""
    codes = trim_codes(record)
    total = np.asarray(record["ibase"], dtype=float) + np.asarray(record["idac"], dtype=float)
    zero = int(np.nonzero(codes == 0)[0][0])
    law = total[zero] * trim_ratio(params, codes)
    return float(np.max(np.abs(law / total - 1)) * 100)


def step_pct(codes, currents):
    """Largest and smallest step between adjacent codes over every code, in % of the code-0 current."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if codes.shape != currents.shape:
        raise FitError("the code sweep's codes and currents differ in length")
    trim_fields(codes)
    order = np.argsort(codes)
    codes, currents = np.round(codes[order]).astype(int), currents[order]
    if not np.array_equal(codes, np.arange(CODE_LOW, CODE_HIGH + 1)):
        raise FitError(f"the code sweep does not hold each code from {CODE_LOW} to {CODE_HIGH} once")
    untrimmed = currents[-CODE_LOW]
    if untrimmed <= 0:
        raise FitError("no current at code 0")
    steps = np.diff(currents) / untrimmed * 100
    return float(steps.max()), float(steps.min())


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def error_pct(model, macro):
    """Largest difference of any output at any point, in % of the transistors'."""
    model, macro = np.asarray(model, dtype=float), np.asarray(macro, dtype=float)
    if model.shape != macro.shape or model.size == 0:
        raise FitError("the model's and the transistors' sweeps differ")
    if np.any(macro <= 0):
        raise FitError("the transistors sink no current")
    return float(np.max(np.abs(model - macro) / macro) * 100)


# ------------------------------------------------------------------------------
# Model card
# ------------------------------------------------------------------------------

def card(params, module="ztcbias"):
    """The .model line that carries the fitted parameters."""
    lines = [f".model {MODEL_NAME} {module}"]
    for name in sorted(params):
        value = params[name]
        if not math.isfinite(value):
            raise FitError(f"parameter {name} is not finite")
        lines.append(f"+ {name}={value:.9g}")
    return "\n".join(lines) + "\n"
