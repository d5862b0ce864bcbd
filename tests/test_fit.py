# ------------------------------------------------------------------------------
# test_fit.py  Model fit on records of known parameters
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

TEMPS     = np.arange(-40.0, 126.0, 5.0)
KELVIN    = TEMPS + fit.ZERO_CELSIUS
GATE_HIGH = np.linspace(1.06, 1.14, TEMPS.size)
GATE_LOW  = GATE_HIGH / 2

DEVICE = {"vth0": 0.64, "vth_tc": 0.69e-3, "beta0": 49e-6, "mobility_exponent": 1.66,
          "slope_factor": 2.18}
STRING = {"string_r0": 113.8e3, "string_tc1": 0.49e-3, "string_tc2": 1.17e-6}
CORE   = {**DEVICE, **STRING, "tap_ratio": 0.5, "high_count": 2, "low_count": 3,
          "load_share": 0.5}

CORE_COLUMNS = ["temp-sweep", "ibank", "icasc", "v_top", "v_tap", "i_high", "i_low"]
TRIM_COLUMNS = ["code", "ibase", "idac", "iseg0", "iseg1", "iseg2", "iseg3"]

VDD     = 1.8
EDGE    = 2e-6
WAKE    = 0.36e-6
READY   = 3.1e-6


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("no_such_file.txt",         "no table"),
    ("model_empty.txt",          "empty table"),
    ("model_header_only.txt",    "empty table"),
    ("model_core_garbled.txt",   "garbled table"),
    ("model_core_no_i_low.txt",  "lacks i_low"),
])
def test_bad_records_fail(name, message):
    with pytest.raises(fit.FitError, match=message):
        fit.load(CASES / name, CORE_COLUMNS)


def test_record_columns_are_real_and_named():
    core = fit.load(CASES / "model_core_tt.txt", ["temp-sweep", "v_top"])
    assert set(core) == {"temp-sweep", "v_top"}
    assert core["temp-sweep"][0] == -40 and core["temp-sweep"][-1] == 125
    assert core["v_top"].dtype == float


# ------------------------------------------------------------------------------
# ZTC device
# ------------------------------------------------------------------------------

def device_record(params):
    temps = np.concatenate([TEMPS, TEMPS])
    gates = np.concatenate([GATE_HIGH, GATE_LOW])
    return temps, gates, fit.ztc_current(gates, temps + fit.ZERO_CELSIUS, **params)


def test_device_parameters_come_back():
    fitted = fit.fit_device(*device_record(DEVICE))
    for name, value in DEVICE.items():
        assert fitted[name] == pytest.approx(value, rel=0.02), name


def test_device_threshold_slope_keeps_its_sign():
    negated = dict(DEVICE, vth_tc=-DEVICE["vth_tc"])
    fitted = fit.fit_device(*device_record(negated))
    assert fitted["vth_tc"] == pytest.approx(-0.69e-3, rel=0.02)
    assert fitted["vth0"] == pytest.approx(0.64, rel=0.02)


def test_fitted_device_law_reproduces_the_currents():
    temps, gates, currents = device_record(DEVICE)
    fitted = fit.fit_device(temps, gates, currents)
    law = fit.ztc_current(gates, temps + fit.ZERO_CELSIUS, **fitted)
    assert np.max(np.abs(law / currents - 1)) < 1e-3


def test_device_record_faults_fail():
    temps, gates, currents = device_record(DEVICE)
    with pytest.raises(fit.FitError, match="at least 5"):
        fit.fit_device(temps[:4], gates[:4], currents[:4])
    with pytest.raises(fit.FitError, match="carries no current"):
        fit.fit_device(temps, gates, np.where(temps == 125, 0.0, currents))
    with pytest.raises(fit.FitError, match="differ in length"):
        fit.fit_device(temps, gates[:-1], currents)


# ------------------------------------------------------------------------------
# String and supply
# ------------------------------------------------------------------------------

def resistance(params, temps):
    delta = temps - fit.TNOM
    return params["string_r0"] * (1 + params["string_tc1"] * delta + params["string_tc2"] * delta ** 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_string_parameters_come_back(sign):
    string = dict(STRING, string_tc1=sign * STRING["string_tc1"],
                  string_tc2=-sign * STRING["string_tc2"])
    ibank = 9.6e-6 * (1 + 2e-4 * (TEMPS - 27))
    fitted = fit.fit_string(TEMPS, ibank * resistance(string, TEMPS), ibank)
    for name, value in string.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6), name


def test_string_record_faults_fail():
    ibank = np.full(TEMPS.size, 9.6e-6)
    v_top = ibank * resistance(STRING, TEMPS)
    with pytest.raises(fit.FitError, match="at least 3"):
        fit.fit_string(TEMPS[:2], v_top[:2], ibank[:2])
    with pytest.raises(fit.FitError, match="IBANK is not positive"):
        fit.fit_string(TEMPS, v_top, -ibank)


@pytest.mark.parametrize("coefficient", [0.01, -0.01])
def test_supply_coefficient_comes_back(coefficient):
    vdd = np.linspace(1.6, 2.0, 9)
    ibank = 9.6e-6 * (1 + coefficient * (vdd - VDD))
    assert fit.fit_supply(vdd, ibank, VDD) == {
        "vdd_nominal": VDD, "vdd_coefficient": pytest.approx(coefficient, rel=1e-6)}


def test_supply_coefficient_of_a_falling_sweep():
    vdd = np.linspace(2.0, 1.6, 9)
    ibank = 9.6e-6 * (1 + 0.01 * (vdd - VDD))
    assert fit.fit_supply(vdd, ibank, VDD)["vdd_coefficient"] == pytest.approx(0.01, rel=1e-6)


def test_supply_sweep_faults_fail():
    vdd = np.linspace(1.6, 2.0, 9)
    ibank = np.full(vdd.size, 9.6e-6)
    with pytest.raises(fit.FitError, match="does not span the nominal supply"):
        fit.fit_supply(vdd[:3], ibank[:3], VDD)
    with pytest.raises(fit.FitError, match="at least 2"):
        fit.fit_supply(vdd[4:5], ibank[4:5], VDD)
    with pytest.raises(fit.FitError, match="no IBANK at the nominal supply"):
        fit.fit_supply(vdd, 0 * ibank, VDD)


# ------------------------------------------------------------------------------
# Core balance
# ------------------------------------------------------------------------------

def core_record(params):
    """A core sweep that meets the balance of PARAMS at every temperature."""
    ibank = fit.bank_current(params, TEMPS)
    v_top = ibank * resistance(params, TEMPS)
    v_tap = params["tap_ratio"] * v_top
    device = {name: params[name] for name in DEVICE}
    return {"temp": TEMPS, "ibank": ibank, "v_top": v_top, "v_tap": v_tap,
            "i_high": fit.ztc_current(v_top, KELVIN, **device),
            "i_low": fit.ztc_current(v_tap, KELVIN, **device)}


def test_core_record_meets_the_balance():
    record = core_record(CORE)
    carried = 2 * record["i_high"] + 3 * record["i_low"]
    assert np.allclose(carried, 0.5 * record["ibank"], rtol=1e-9, atol=0)
    assert np.all((record["ibank"] > 9e-6) & (record["ibank"] < 10e-6))


def test_core_parameters_come_back():
    record = core_record(CORE)
    fitted = fit.fit_core(record, 2, 3)
    for name in DEVICE:
        assert fitted[name] == pytest.approx(CORE[name], rel=0.02), name
    for name in ("string_r0", "string_tc1", "string_tc2", "tap_ratio", "load_share"):
        assert fitted[name] == pytest.approx(CORE[name], rel=1e-6), name
    assert fit.core_error_pct(fitted, record) < 1e-3


def test_core_law_follows_its_parameters():
    record = core_record(CORE)
    fitted = fit.fit_core(record, 2, 3)
    doubled = fit.bank_current(dict(fitted, string_r0=2 * fitted["string_r0"]), TEMPS)
    assert np.all(doubled / record["ibank"] < 0.5)
    swapped = fit.bank_current(dict(fitted, high_count=3, low_count=2), TEMPS)
    assert np.all(swapped / record["ibank"] < 0.95)


def test_core_error_is_the_largest_either_way():
    record = core_record(CORE)
    for first, last in ((0.003, -0.006), (0.006, -0.003)):
        shifted = np.array(record["ibank"])
        shifted[3] *= 1 + first
        shifted[-2] *= 1 + last
        expected = max(abs(1 / (1 + first) - 1), abs(1 / (1 + last) - 1)) * 100
        error = fit.core_error_pct(CORE, dict(record, ibank=shifted))
        assert error == pytest.approx(expected, rel=1e-6)


def test_core_record_faults_fail():
    record = core_record(CORE)
    with pytest.raises(fit.FitError, match="at least 5"):
        fit.fit_core({name: values[:4] for name, values in record.items()}, 2, 3)
    with pytest.raises(fit.FitError, match="one M_HI and one M_LO"):
        fit.fit_core(record, 2, 0)
    with pytest.raises(fit.FitError, match="string top is not above VSS"):
        fit.fit_core(dict(record, v_top=-record["v_top"]), 2, 3)


def test_recorded_core_at_tt():
    core = fit.load(CASES / "model_core_tt.txt", CORE_COLUMNS)
    core["temp"] = core.pop("temp-sweep")
    params = fit.fit_core(core, 1, 1)
    assert fit.core_error_pct(params, core) < 0.1


# ------------------------------------------------------------------------------
# Output bank
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tc", [5e-5, -5e-5])
def test_bank_temperature_parameters_come_back(tc):
    i_in = 9.6e-6
    i_out = 1.02 * i_in * (1 + tc * (TEMPS - fit.TNOM))
    fitted = fit.fit_bank_temperature(TEMPS, i_out, i_in)
    assert fitted["bank_ratio"] == pytest.approx(1.02, rel=1e-6)
    assert fitted["bank_tc"] == pytest.approx(tc, rel=1e-6)


def test_bank_temperature_faults_fail():
    i_out = np.full(TEMPS.size, 9.6e-6)
    with pytest.raises(fit.FitError, match="input current is not positive"):
        fit.fit_bank_temperature(TEMPS, i_out, 0.0)
    with pytest.raises(fit.FitError, match="sinks no current"):
        fit.fit_bank_temperature(TEMPS, -i_out, 9.6e-6)
    with pytest.raises(fit.FitError, match="at least 2"):
        fit.fit_bank_temperature(TEMPS[:1], i_out[:1], 9.6e-6)


def pin_sweep(conductance, knee=0.094):
    pins = np.arange(0, 181) * 0.01
    return pins, 9.6e-6 * (1 + conductance * (pins - 0.9)) * np.tanh(pins / knee)


@pytest.mark.parametrize("conductance", [0.02, -0.02])
def test_bank_pin_parameters_come_back(conductance):
    pins, i_out = pin_sweep(conductance)
    for order in (slice(None), slice(None, None, -1)):
        fitted = fit.fit_bank_pin(pins[order], i_out[order], 0.9, 0.5)
        assert fitted["pin_reference"] == 0.9
        assert fitted["pin_conductance"] == pytest.approx(conductance, rel=0.01)
        assert fitted["knee_voltage"] == pytest.approx(0.094, rel=0.01)


def test_bank_pin_faults_fail():
    pins, i_out = pin_sweep(0.02)
    with pytest.raises(fit.FitError, match="does not span the reference pin voltage"):
        fit.fit_bank_pin(pins, i_out, 1.9, 0.5)
    with pytest.raises(fit.FitError, match="below the compliance voltage"):
        fit.fit_bank_pin(pins[50:], i_out[50:], 0.9, 0.5)
    with pytest.raises(fit.FitError, match="sinks no current at the reference"):
        fit.fit_bank_pin(pins, -i_out, 0.9, 0.5)


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def wake_record(tau=WAKE, end=22e-6, step=10e-9):
    time = np.arange(0, round(end / step) + 1) * step
    elapsed = np.clip(time - EDGE, 0, None) / tau
    return time, 10e-6 * (1 - (1 + elapsed) * np.exp(-elapsed))


def test_two_poles_settle_after_their_constant():
    x = fit.SETTLE_POLES
    assert (1 + x) * math.exp(-x) == pytest.approx(fit.SETTLE, rel=1e-3)


def test_wake_constant_comes_back():
    time, current = wake_record()
    assert fit.settle_time(time, current, EDGE) == pytest.approx(fit.SETTLE_POLES * WAKE, abs=10e-9)
    assert fit.fit_wake(time, current, EDGE)["wake_tau"] == pytest.approx(WAKE, rel=0.01)


def test_settle_time_of_one_pole():
    time = np.arange(0, 2201) * 10e-9
    current = 10e-6 * (1 - np.exp(-np.clip(time - EDGE, 0, None) / 1e-6))
    assert fit.settle_time(time, current, EDGE) == pytest.approx(math.log(100) * 1e-6, abs=10e-9)


def test_settle_time_is_the_last_exit():
    # a 2% dip after the current has settled moves the settling time to the sample after it
    time, current = wake_record()
    late = np.array(current)
    late[(time > 15.005e-6) & (time < 15.505e-6)] *= 0.98
    assert fit.settle_time(time, late, EDGE) == pytest.approx(15.51e-6 - EDGE, abs=1e-12)
    early = np.array(current)
    early[(time > 3.005e-6) & (time < 3.505e-6)] *= 0.98
    assert fit.settle_time(time, early, EDGE) == pytest.approx(fit.SETTLE_POLES * WAKE, abs=10e-9)


def test_wake_record_faults_fail():
    time, current = wake_record()
    with pytest.raises(fit.FitError, match="time does not rise"):
        fit.fit_wake(time[::-1], current[::-1], EDGE)
    with pytest.raises(fit.FitError, match="edge lies outside"):
        fit.fit_wake(time, current, 30e-6)
    with pytest.raises(fit.FitError, match="no current at the end"):
        fit.fit_wake(time, current[::-1], EDGE)
    with pytest.raises(fit.FitError, match="settles at once"):
        fit.fit_wake(time, np.full(time.size, 10e-6), EDGE)
    with pytest.raises(fit.FitError, match="at least 3"):
        fit.fit_wake(time[:2], current[:2], 0.0)


def test_unsettled_wake_fails():
    # cut at three time constants, 80% of the final current
    time, current = wake_record(end=EDGE + 3 * WAKE)
    with pytest.raises(fit.FitError, match="has not settled"):
        fit.fit_wake(time, current, EDGE)


def test_supply_current_parameters_come_back():
    time, current = wake_record()
    supply = 1e-9 + 32e-6 / 10e-6 * current
    fitted = fit.fit_supply_current(time, supply, EDGE, 22e-6)
    assert fitted["supply_off"] == pytest.approx(1e-9, rel=1e-6)
    assert fitted["supply_on"] == pytest.approx(32e-6, rel=1e-6)


def test_supply_current_needs_both_states():
    time, current = wake_record()
    with pytest.raises(fit.FitError, match="before enable"):
        fit.fit_supply_current(time[time >= EDGE], current[time >= EDGE], EDGE, 22e-6)
    with pytest.raises(fit.FitError, match="after wake-up"):
        fit.fit_supply_current(time, current, EDGE, 30e-6)


# ------------------------------------------------------------------------------
# READY
# ------------------------------------------------------------------------------

def threshold_sweep(share, copy=2.39e-6):
    """A pull sweep in which the replica rises through SHARE of the copy and READY ramps over it.

    Past the flip the comparator's load holds the replica near the
    threshold, as in the circuit, and those points must not be read.
    """
    ratio = np.arange(390, 461) * 0.002
    ready = VDD * np.clip((ratio - share) / 0.004 + 0.5, 0, 1)
    held = np.where(ratio > share + 0.004, share + 0.004 + 0.1 * (ratio - share - 0.004), ratio)
    return held * copy, np.full(ratio.size, copy), ready


@pytest.mark.parametrize("share", [0.905, 0.853])
def test_ready_threshold_comes_back(share):
    replica, copy, ready = threshold_sweep(share)
    assert fit.fit_ready_threshold(replica, copy, ready, VDD)["ready_threshold"] == pytest.approx(
        share, rel=1e-9)


def test_ready_threshold_is_a_share_of_the_copy():
    # the copy halved with the replica: the same share
    replica, copy, ready = threshold_sweep(0.905)
    assert fit.fit_ready_threshold(replica / 2, copy / 2, ready, VDD)["ready_threshold"] == pytest.approx(
        fit.fit_ready_threshold(replica, copy, ready, VDD)["ready_threshold"], rel=1e-9)


def test_ready_threshold_faults_fail():
    replica, copy, ready = threshold_sweep(0.905)
    with pytest.raises(fit.FitError, match="READY does not rise"):
        fit.fit_ready_threshold(replica, copy, 0 * ready, VDD)
    with pytest.raises(fit.FitError, match="READY does not rise"):
        fit.fit_ready_threshold(replica, copy, VDD - ready, VDD)
    with pytest.raises(fit.FitError, match="replica does not rise"):
        fit.fit_ready_threshold(replica[::-1], copy, ready, VDD)
    with pytest.raises(fit.FitError, match="copy carries no current"):
        fit.fit_ready_threshold(replica, 0 * copy, ready, VDD)
    with pytest.raises(fit.FitError, match="at least 2"):
        fit.fit_ready_threshold(replica[:1], copy[:1], ready[:1], VDD)


def lag_record(tau=READY, threshold=0.905):
    time = np.arange(0, 2001) * 20e-9
    replica = 1 - np.exp(-np.clip(time - EDGE, 0, None) / tau)
    return time, np.where(replica > threshold, VDD, 0.0)


def test_ready_lag_comes_back():
    time, ready = lag_record()
    assert fit.fit_ready_lag(time, ready, EDGE, VDD, 0.905)["ready_tau"] == pytest.approx(
        READY, rel=0.01)


def test_ready_lag_faults_fail():
    time, ready = lag_record()
    with pytest.raises(fit.FitError, match="READY does not rise after the enable edge"):
        fit.fit_ready_lag(time, 0 * ready, EDGE, VDD, 0.905)
    with pytest.raises(fit.FitError, match="not a fraction"):
        fit.fit_ready_lag(time, ready, EDGE, VDD, 1.2)


def test_falling_ready_fails():
    time, ready = lag_record()
    with pytest.raises(fit.FitError, match="READY does not rise"):
        fit.fit_ready_lag(time, VDD - ready, EDGE, VDD, 0.905)


# ------------------------------------------------------------------------------
# Trim law
# ------------------------------------------------------------------------------

CODES = np.arange(-64, 64)

# unequal weights, so that a swapped segment or finger group shows
WEIGHTS = {"trim_base": 2.02, "trim_segment0": 1.1, "trim_segment1": 0.9, "trim_segment2": 1.05,
           "trim_segment3": 0.95, "trim_finger4": 0.52, "trim_finger3": 0.24, "trim_finger2": 0.13,
           "trim_finger1": 0.06, "trim_finger0": 0.033}


@pytest.mark.parametrize("code, segment, fine", [
    (-64, 0, 0), (-33, 0, 31), (-32, 1, 0), (-1, 1, 31), (0, 2, 0), (1, 2, 1), (32, 3, 0), (63, 3, 31),
])
def test_trim_fields(code, segment, fine):
    segments, bits = fit.trim_fields([code])
    assert segments[0] == segment
    assert sum(bits[bit][0] << bit for bit in range(5)) == fine


@pytest.mark.parametrize("code", [64, -65, 0.5])
def test_trim_fields_refuse_a_code_outside_seven_bits(code):
    with pytest.raises(fit.FitError, match="no whole number"):
        fit.trim_fields([code])


def test_nominal_trim_law_is_a_straight_line():
    assert np.allclose(fit.trim_units(fit.TRIM_NOMINAL, CODES), 2 + (CODES + 64) / 32, rtol=0, atol=1e-12)
    assert np.allclose(fit.trim_ratio(fit.TRIM_NOMINAL, CODES), 1 + CODES / 128, rtol=0, atol=1e-12)
    assert fit.trim_ratio(fit.TRIM_NOMINAL, [-64, 63]) == pytest.approx([0.5, 1.4921875], rel=1e-12)


@pytest.mark.parametrize("code, units", [
    (-64, 2.02),                                  # the base alone
    (-48, 2.02 + 1.1 * 0.52),                     # bit 4's fingers of segment 0
    (-56, 2.02 + 1.1 * 0.24),                     # bit 3's fingers of segment 0
    (-32, 2.02 + 1.1),                            # segment 0 whole
    (-1, 2.02 + 1.1 + 0.9 * 0.983),               # all fingers of segment 1
    (0, 2.02 + 1.1 + 0.9),                        # untrimmed
    (33, 2.02 + 1.1 + 0.9 + 1.05 + 0.95 * 0.033),  # bit 0's finger of segment 3
])
def test_trim_law_takes_each_weight_in_its_place(code, units):
    assert fit.trim_units(WEIGHTS, [code])[0] == pytest.approx(units, rel=1e-12)


# ------------------------------------------------------------------------------
# Trim weights
# ------------------------------------------------------------------------------

def trim_record(weights, unit=1.6e-6, codes=fit.TRIM_CODES):
    """A block record of the core and the DAC that meets WEIGHTS, six core outputs of one unit on average."""
    codes = np.asarray(codes, dtype=float)
    ibase = np.full(codes.size, weights["trim_base"] * unit)
    record = {"code": codes, "ibase": ibase, "idac": fit.trim_units(weights, codes) * unit - ibase}
    record.update({f"iseg{k}": np.full(codes.size, (6 - weights["trim_base"]) / 4 * unit)
                   for k in range(4)})
    return record


def test_trim_weights_come_back():
    fitted = fit.fit_trim(trim_record(WEIGHTS))
    for name, value in WEIGHTS.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6), name


def test_trim_weights_are_in_units_of_the_core():
    # The unit is the mean of the core's six outputs: halving every current keeps the weights,
    # doubling the segments' own currents moves the unit.
    record = trim_record(WEIGHTS)
    halved = fit.fit_trim({name: values / 2 if name != "code" else values for name, values in record.items()})
    assert halved["trim_segment0"] == pytest.approx(1.1, rel=1e-6)
    record = dict(record, **{f"iseg{k}": 2 * record[f"iseg{k}"] for k in range(4)})
    unit = (2.02 + 2 * (6 - 2.02)) / 6
    fitted = fit.fit_trim(record)
    assert fitted["trim_base"] == pytest.approx(2.02 / unit, rel=1e-6)
    assert fitted["trim_segment1"] == pytest.approx(0.9 / unit, rel=1e-6)


def test_moved_finger_comes_back_and_breaks_the_steps():
    # one of bit 4's fingers drawn on bit 3's net
    moved = dict(fit.TRIM_NOMINAL, trim_finger4=15 / 32, trim_finger3=9 / 32)
    fitted = fit.fit_trim(trim_record(moved))
    assert fitted["trim_finger4"] == pytest.approx(15 / 32, rel=1e-6)
    assert fitted["trim_finger3"] == pytest.approx(9 / 32, rel=1e-6)
    largest, smallest = fit.step_pct(CODES, fit.trim_ratio(fitted, CODES))

    # f = 15 to 16 loses a finger, f = 7 to 8 gains two
    assert smallest == pytest.approx(-100 / 128, rel=1e-6)
    assert largest == pytest.approx(200 / 128, rel=1e-6)


def test_trim_fit_error_is_the_largest_either_way():
    record = trim_record(WEIGHTS)
    total = record["ibase"] + record["idac"]
    for first, last in ((0.003, -0.006), (0.006, -0.003)):
        idac = np.array(record["idac"])
        idac[2] += first * total[2]
        idac[-1] += last * total[-1]
        expected = max(abs(1 / (1 + first) - 1), abs(1 / (1 + last) - 1)) * 100
        assert fit.trim_fit_pct(WEIGHTS, dict(record, idac=idac)) == pytest.approx(expected, rel=1e-6)
    assert fit.trim_fit_pct(WEIGHTS, record) < 1e-9


def test_trim_record_faults_fail():
    record = trim_record(WEIGHTS)
    short = {name: values[:-1] for name, values in record.items()}
    with pytest.raises(fit.FitError, match="lacks code 48"):
        fit.fit_trim(short)
    twice = {name: np.append(values, values[0]) for name, values in record.items()}
    with pytest.raises(fit.FitError, match="holds a code twice"):
        fit.fit_trim(twice)
    with pytest.raises(fit.FitError, match="no whole number"):
        fit.fit_trim(dict(record, code=record["code"] + 0.5))
    with pytest.raises(fit.FitError, match="carry no current"):
        fit.fit_trim(dict(record, ibase=0 * record["ibase"]))


def test_recorded_trim_at_tt():
    record = fit.load(CASES / "model_trim_tt.txt", TRIM_COLUMNS)
    fitted = fit.fit_trim(record)
    for name, value in fit.TRIM_NOMINAL.items():
        assert fitted[name] == pytest.approx(value, rel=0.02), name
    assert fit.trim_fit_pct(fitted, record) < 0.05


def test_recorded_trim_without_a_code_fails():
    with pytest.raises(fit.FitError, match="lacks code 48"):
        fit.fit_trim(fit.load(CASES / "model_trim_no_48.txt", TRIM_COLUMNS))


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def test_steps_of_the_nominal_law():
    assert fit.step_pct(CODES, 9.6e-6 * (1 + CODES / 128)) == pytest.approx((100 / 128, 100 / 128), rel=1e-9)


@pytest.mark.parametrize("wide, narrow", [(10, 70), (70, 10)])
def test_steps_pick_the_largest_and_smallest(wide, narrow):
    steps = np.full(127, 1.0)
    steps[wide] = 1.5
    steps[narrow] = 0.25
    current = np.concatenate([[100.0], 100 + np.cumsum(steps)])
    untrimmed = current[64]
    assert fit.step_pct(CODES, current) == pytest.approx((150 / untrimmed, 25 / untrimmed), rel=1e-9)


def test_falling_step_is_negative():
    current = 9.6e-6 * (1 + CODES / 128)
    current[CODES == 16] -= 2 * 9.6e-6 / 128
    largest, smallest = fit.step_pct(CODES, current)
    assert smallest == pytest.approx(-100 / 128, rel=1e-6)
    assert largest == pytest.approx(300 / 128, rel=1e-6)


def test_steps_of_a_shuffled_sweep():
    order = np.random.default_rng(7).permutation(CODES.size)
    current = 9.6e-6 * (1 + CODES / 128 + 0.001 * np.sin(CODES))
    assert fit.step_pct(CODES[order], current[order]) == pytest.approx(fit.step_pct(CODES, current),
                                                                       rel=1e-12)


def test_step_sweep_faults_fail():
    current = 9.6e-6 * (1 + CODES / 128)
    with pytest.raises(fit.FitError, match="each code from -64 to 63 once"):
        fit.step_pct(CODES[:-1], current[:-1])
    with pytest.raises(fit.FitError, match="each code from -64 to 63 once"):
        fit.step_pct(np.where(CODES == 5, 4, CODES), current)
    with pytest.raises(fit.FitError, match="differ in length"):
        fit.step_pct(CODES, current[:-1])
    with pytest.raises(fit.FitError, match="no current at code 0"):
        fit.step_pct(CODES, current - current[64])


def test_recorded_steps_at_tt():
    codes = fit.load(CASES / "model_codes_tt.txt", ["v-sweep", "iout0"])
    largest, smallest = fit.step_pct(codes["v-sweep"], codes["iout0"])
    assert 0.6 < smallest <= largest < 0.9


def test_recorded_steps_cut_short_fail():
    codes = fit.load(CASES / "model_codes_short.txt", ["v-sweep", "iout0"])
    with pytest.raises(fit.FitError, match="each code from -64 to 63 once"):
        fit.step_pct(codes["v-sweep"], codes["iout0"])


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, last", [(0.004, -0.007), (0.007, -0.004)])
def test_error_is_the_largest_either_way(first, last):
    macro = np.full((4, 12), 9.6e-6)
    model = np.array(macro)
    model[1, 2] *= 1 + first
    model[3, 11] *= 1 + last
    assert fit.error_pct(model, macro) == pytest.approx(0.7, rel=1e-9)


def test_error_is_over_the_transistors():
    macro = np.full(5, 8e-6)
    assert fit.error_pct(macro * 1.01, macro) == pytest.approx(1.0, rel=1e-9)
    assert fit.error_pct(macro / 2, macro) == pytest.approx(50.0, rel=1e-9)


def test_error_faults_fail():
    macro = np.full((4, 12), 9.6e-6)
    with pytest.raises(fit.FitError, match="sweeps differ"):
        fit.error_pct(macro[:, :-1], macro)
    with pytest.raises(fit.FitError, match="sweeps differ"):
        fit.error_pct(macro[:, :0], macro[:, :0])
    with pytest.raises(fit.FitError, match="sink no current"):
        fit.error_pct(macro, -macro)


# ------------------------------------------------------------------------------
# Model card
# ------------------------------------------------------------------------------

def test_card_has_one_line_per_parameter():
    params = {"vth0": 0.64, "string_r0": 113.8e3, "vth_tc": -0.69e-3}
    lines = fit.card(params).splitlines()
    assert lines[0] == ".model ztcbias_fit ztcbias"
    assert [line.split("=")[0] for line in lines[1:]] == ["+ string_r0", "+ vth0", "+ vth_tc"]
    for line in lines[1:]:
        name, value = line[2:].split("=")
        assert float(value) == pytest.approx(params[name], rel=1e-9)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_card_refuses_a_value_that_is_not_finite(value):
    with pytest.raises(fit.FitError, match="vth_tc is not finite"):
        fit.card({"vth0": 0.64, "vth_tc": value})
