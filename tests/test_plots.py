# ------------------------------------------------------------------------------
# test_plots.py  Record reading of doc/plots.py on small spec folders
# ------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))

import loopgain  # noqa: E402
import plots  # noqa: E402
import trim_post  # noqa: E402
from spice import BenchError  # noqa: E402


def place(spec, where, case):
    """Copies tests/cases/CASE to SPEC/WHERE, as a run would have left it."""
    path = spec / where
    path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, path)
    return path


def drift_spec(spec, broken=None, case="drift_sweep_empty.txt"):
    """drift/CORNER/sweep.txt at the five corners, the one at BROKEN from CASE."""
    for corner in plots.CORNERS:
        place(spec, f"drift/{corner}/sweep.txt", case if corner == broken else "plots_sweep.txt")
    return spec


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------

def test_drift_table_gives_its_columns(tmp_path):
    data = plots.read_drift(drift_spec(tmp_path))
    assert list(data) == list(plots.CORNERS)
    curve = data["tt"]
    assert np.array_equal(curve["temp"], [-40, 27, 125])
    assert curve["iout"].shape == (4, 3)
    assert np.allclose(curve["iout"][0], [9.5e-6, 9.6e-6, 9.4e-6], rtol=0, atol=1e-15)
    assert np.allclose(curve["iout"][:, 1], [9.60e-6, 9.61e-6, 9.62e-6, 9.63e-6],
                       rtol=0, atol=1e-15)
    assert data["ss_cold"]["conditions"] == {"vdd": 1.6, "temp": -40.0}
    assert data["ff_hot"]["conditions"] == {"vdd": 2.0, "temp": 125.0}


@pytest.mark.parametrize("case, words", [
    (None, "no table"),
    ("drift_sweep_empty.txt", "empty table"),
    ("drift_sweep_header_only.txt", "empty table"),
    ("drift_sweep_garbled.txt", "garbled table"),
    ("plots_sweep_unsorted.txt", "does not rise"),
    ("plots_pin_sweep.txt", "no column temp-sweep"),
])
def test_drift_bad_record_fails(tmp_path, case, words):
    drift_spec(tmp_path)
    path = tmp_path / "drift" / "ff_hot" / "sweep.txt"
    if case is None:
        path.unlink()
    else:
        shutil.copy(CASES / case, path)
    with pytest.raises(BenchError, match=words) as error:
        plots.read_drift(tmp_path)
    assert "ff_hot" in str(error.value)


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def test_wakeup_record_gives_its_columns_and_first_wakeup(tmp_path):
    place(tmp_path, "wakeup/tt/wakeup.dat", "plots_wakeup.dat")
    data = plots.read_wakeup(tmp_path)
    assert np.allclose(data["time"], [0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6], rtol=0, atol=1e-15)
    assert np.array_equal(data["en"], [0, 0, 1.8, 1.8, 0, 1.8])
    assert np.array_equal(data["ready"], [0, 0, 0, 1.8, 1.8, 0])
    assert data["iout"].shape == (4, 6)
    assert data["iout"][3][3] == pytest.approx(9.63e-6)
    # EN passes 0.9 V half way from 1 to 2 us, and falls through it half way from 3 to 4 us
    assert data["rise"] == pytest.approx(1.5e-6)
    assert data["fall"] == pytest.approx(3.5e-6)


@pytest.mark.parametrize("case, words", [
    (None, "no table"),
    ("wakeup_empty.dat", "empty table"),
    ("wakeup_garbled.dat", "garbled table"),
    ("wakeup_truncated.dat", "garbled table"),
    ("wakeup_not_a_record.dat", "garbled table"),
    ("wakeup_nan.dat", "not finite"),
    ("wakeup_no_iout3.dat", "no column iout3"),
    ("wakeup_backwards.dat", "does not rise"),
    ("plots_wakeup_en_low.dat", "EN does not rise"),
])
def test_wakeup_bad_record_fails(tmp_path, case, words):
    (tmp_path / "wakeup" / "tt").mkdir(parents=True)
    if case:
        place(tmp_path, "wakeup/tt/wakeup.dat", case)
    with pytest.raises(BenchError, match=words):
        plots.read_wakeup(tmp_path)


# ------------------------------------------------------------------------------
# Regulation
# ------------------------------------------------------------------------------

def regulation_spec(spec, case="plots_pin_sweep.txt", broken=None):
    for supply in plots.SUPPLIES:
        place(spec, f"regulation/tt/pin_sweep_{supply:.1f}.txt",
              case if supply == broken else "plots_pin_sweep.txt")
    return spec


def test_regulation_tables_give_their_columns(tmp_path):
    data = plots.read_regulation(regulation_spec(tmp_path))
    assert list(data["sweeps"]) == [1.6, 1.8, 2.0]
    curve = data["sweeps"][2.0]
    assert np.array_equal(curve["pin"], [0.5, 0.9, 1.8])
    assert np.allclose(curve["iout"][2], [9.65e-6, 9.66e-6, 9.67e-6], rtol=0, atol=1e-15)


@pytest.mark.parametrize("case, words", [
    (None, r"no table .*pin_sweep_2\.0\.txt"),
    ("drift_sweep_empty.txt", "empty table"),
    ("drift_sweep_garbled.txt", "garbled table"),
])
def test_regulation_bad_record_fails(tmp_path, case, words):
    regulation_spec(tmp_path, case or "plots_pin_sweep.txt", broken=2.0)
    if case is None:
        (tmp_path / "regulation" / "tt" / "pin_sweep_2.0.txt").unlink()
    with pytest.raises(BenchError, match=words):
        plots.read_regulation(tmp_path)


def test_regulation_needs_the_reference_pin_voltage(tmp_path):
    regulation_spec(tmp_path, "plots_pin_sweep_short.txt", broken=1.8)
    with pytest.raises(BenchError, match="does not reach 0.9 V"):
        plots.read_regulation(tmp_path)


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def mismatch_spec(spec, numbers=(1, 2, 3)):
    for number in numbers:
        place(spec, f"mismatch/tt_sample_{number}/settled.txt", "plots_settled.txt")
    return spec


def test_mismatch_samples_give_the_settled_currents(tmp_path):
    data = plots.read_mismatch(mismatch_spec(tmp_path))
    assert np.array_equal(data["sink0"], [1e-5] * 3)
    assert np.allclose(data["sink3"], [9.9e-6] * 3, rtol=0, atol=1e-15)
    assert plots.pair_pct(data["sink0"], data["sink3"]) == pytest.approx([100 / 99.5] * 3)


def test_mismatch_samples_come_in_numeric_order(tmp_path):
    mismatch_spec(tmp_path, range(1, 12))
    place(tmp_path, "mismatch/tt_sample_10/settled.txt", "plots_settled_two_rows.txt")
    with pytest.raises(BenchError, match="tt_sample_10"):
        plots.read_mismatch(tmp_path)
    folders = plots.sample_folders(tmp_path, "mismatch", "tt")
    assert [folder.name for folder in folders] == [f"tt_sample_{n}" for n in range(1, 12)]


@pytest.mark.parametrize("change, words", [
    ("gap", "samples 2 are missing"),
    ("none", "no sample folders"),
    ("missing", "no table"),
    ("empty", "empty table"),
    ("garbled", "garbled table"),
    ("two_rows", "one expected"),
])
def test_mismatch_bad_record_fails(tmp_path, change, words):
    if change == "gap":
        mismatch_spec(tmp_path, (1, 3))
    elif change == "none":
        (tmp_path / "mismatch").mkdir()
    else:
        mismatch_spec(tmp_path)
        path = tmp_path / "mismatch" / "tt_sample_2" / "settled.txt"
        cases = {"empty": "drift_sweep_empty.txt", "garbled": "plots_settled_garbled.txt",
                 "two_rows": "plots_settled_two_rows.txt"}
        if change == "missing":
            path.unlink()
        else:
            shutil.copy(CASES / cases[change], path)
    with pytest.raises(BenchError, match=words):
        plots.read_mismatch(tmp_path)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def stability_spec(spec, voltage="loopgain_voltage_tt.txt"):
    for corner in plots.CORNERS:
        place(spec, f"stability/{corner}/voltage.txt", voltage)
        place(spec, f"stability/{corner}/current.txt", "loopgain_current_tt.txt")
    return spec


def test_loop_gain_is_loopgain_py_combination(tmp_path):
    data = plots.read_loop_gain(stability_spec(tmp_path))
    voltage = plots.spice.read_table(CASES / "loopgain_voltage_tt.txt")
    current = plots.spice.read_table(CASES / "loopgain_current_tt.txt")
    expected = loopgain.loop_gain(voltage["v_return"], voltage["v_forward"], current["i_probe"])
    assert np.array_equal(data["tt"]["freq"], voltage["frequency"])
    assert np.array_equal(data["ss_rlow"]["gain"], expected)


@pytest.mark.parametrize("voltage, words", [
    ("loopgain_voltage_truncated.txt", "garbled table"),
    ("drift_sweep_empty.txt", "empty table"),
    ("plots_sweep.txt", "no column frequency"),
])
def test_loop_gain_bad_record_fails(tmp_path, voltage, words):
    stability_spec(tmp_path, voltage)
    with pytest.raises(BenchError, match=words):
        plots.read_loop_gain(tmp_path)


def test_loop_gain_missing_corner_fails(tmp_path):
    stability_spec(tmp_path)
    (tmp_path / "stability" / "ff_rhigh" / "current.txt").unlink()
    with pytest.raises(BenchError, match=r"no table .*ff_rhigh.*current\.txt"):
        plots.read_loop_gain(tmp_path)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

# code-0 current by corner, A; each steps by 1/128 of it, so the aim of 10.1 uA
# is nearest code +34 at 8 uA and exactly code -27 at 12.8 uA
TRIM_ZERO = {"tt": 8e-6, "ss_cold": 8e-6, "ff_hot": 8e-6, "ff_rhigh": 8e-6, "ss_rlow": 12.8e-6}
TRIM_AIM  = 10.1e-6
TRIM_VDD  = 1.8


def write_table(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header=" ".join(names), comments=" ")


def trim_staircase(folder, zero, gains=(0.98, 1.0, 1.0, 1.02), rows=513):
    """codes.txt as trim.sp writes it, each code held 4 us and written every 1 us."""
    time = np.arange(rows) * 1e-6
    codes = trim_post.CODES[np.minimum((time / trim_post.HOLD).astype(int), 127)]
    mean = zero * (1 + codes / 128)
    write_table(folder / "codes.txt", ["time", "iout0", "iout1", "iout2", "iout3", "q6", "q0", "supply"],
                [time] + [mean * gain for gain in gains]
                + [TRIM_VDD * (codes < 0), TRIM_VDD * (codes % 2 == 1), np.full(rows, TRIM_VDD)])


def trim_spec(spec, window="plots_trim_window.txt"):
    """trim/CORNER_temp_27/ at the five corners, each with a staircase, search.txt and window.txt."""
    for corner, zero in TRIM_ZERO.items():
        folder = spec / "trim" / plots.TRIM_FOLDER.format(corner=corner)
        trim_staircase(folder, zero)
        code = 34 if zero == 8e-6 else -27
        write_table(folder / "search.txt", ["time", "aim", "searched_code"],
                    [[0.0, 1e-6], [TRIM_AIM] * 2, [code] * 2])
        place(spec, f"trim/{folder.name}/window.txt", window)
    return spec


def test_trim_transfer_is_the_mean_at_every_code(tmp_path):
    data = plots.read_trim_transfer(trim_spec(tmp_path))
    assert list(data) == ["tt", "ff_rhigh", "ss_rlow"]
    curve = data["tt"]
    assert np.array_equal(curve["codes"], np.arange(-64, 64))
    # the outputs at 0.98 and 1.02 of the mean average out
    assert curve["mean"][0] == pytest.approx(4e-6, rel=1e-9)
    assert curve["mean"][64] == pytest.approx(8e-6, rel=1e-9)
    assert curve["mean"][127] == pytest.approx(11.9375e-6, rel=1e-9)
    assert (curve["code"], curve["margin"], curve["aim"]) == (34, 29, TRIM_AIM)
    assert curve["error_pct"] == pytest.approx(0.025 / 10.1 * 100, rel=1e-6)
    assert curve["step_max_pct"] == pytest.approx(100 / 128, rel=1e-6)
    assert curve["step_min_pct"] == pytest.approx(100 / 128, rel=1e-6)
    assert curve["supply"] == TRIM_VDD
    assert data["ss_rlow"]["code"] == -27
    assert data["ss_rlow"]["error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("change, words", [
    ("no_folder", "no trim run folder"),
    ("no_codes", r"no table .*ff_rhigh_temp_27.*codes\.txt"),
    ("short", r"ff_rhigh_temp_27.*does not cover every code"),
    ("latch", r"ff_rhigh_temp_27.*did not follow the code"),
    ("other_code", r"ff_rhigh_temp_27: search\.txt names code 33, the staircase gives 34"),
    ("no_search", r"no table .*ff_rhigh_temp_27.*search\.txt"),
])
def test_trim_transfer_bad_record_fails(tmp_path, change, words):
    trim_spec(tmp_path)
    folder = tmp_path / "trim" / "ff_rhigh_temp_27"
    if change == "no_folder":
        shutil.rmtree(folder)
    elif change == "no_codes":
        (folder / "codes.txt").unlink()
    elif change == "short":
        trim_staircase(folder, 8e-6, rows=300)
    elif change == "latch":
        table = plots.spice.read_table(folder / "codes.txt")
        table["q6"][:] = 0.0
        names = list(table)
        write_table(folder / "codes.txt", names, [table[name] for name in names])
    elif change == "other_code":
        write_table(folder / "search.txt", ["time", "aim", "searched_code"], [[0.0], [TRIM_AIM], [33]])
    else:
        (folder / "search.txt").unlink()
    with pytest.raises(BenchError, match=words):
        plots.read_trim_transfer(tmp_path)


def test_trim_window_gives_every_output_and_the_found_code(tmp_path):
    data = plots.read_trim_window(trim_spec(tmp_path))
    assert list(data) == list(plots.CORNERS)
    curve = data["ff_rhigh"]
    assert np.array_equal(curve["temp"], np.arange(-40, 126, 15))
    assert curve["iout"].shape == (4, 12)
    assert curve["iout"][1][0] == pytest.approx(10.3e-6)
    assert curve["iout"][3][-1] == pytest.approx(9.7e-6)
    assert curve["window_ua"] == pytest.approx((9.7, 10.3), abs=1e-9)
    assert (curve["code"], data["ss_rlow"]["code"]) == (34, -27)
    assert curve["conditions"] == {"vdd": 1.6, "temp": 125.0}


@pytest.mark.parametrize("case, words", [
    (None, r"no table .*ss_cold_temp_27.*window\.txt"),
    ("trim_window_garbled.txt", "garbled table"),
    ("plots_trim_window_short.txt", "holds 11 temperatures, not 12"),
    ("plots_pin_sweep.txt", "no column temp-sweep"),
])
def test_trim_window_bad_record_fails(tmp_path, case, words):
    trim_spec(tmp_path)
    path = tmp_path / "trim" / "ss_cold_temp_27" / "window.txt"
    if case is None:
        path.unlink()
    else:
        shutil.copy(CASES / case, path)
    with pytest.raises(BenchError, match=words) as error:
        plots.read_trim_window(tmp_path)
    assert "ss_cold" in str(error.value)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_main_draws_a_small_png_with_the_records_named(tmp_path, capsys):
    out = tmp_path / "out"
    assert plots.main([str(drift_spec(tmp_path / "spec")), str(out),
                       "--only", "iout_temperature", "--run", "a named run"]) == 0
    png = out / "iout_temperature.png"
    assert png.stat().st_size < 120 * 1024
    width, height = np.frombuffer(png.read_bytes()[16:24], dtype=">u4")
    assert (width, height) == (640, 360)
    assert str(png) in capsys.readouterr().out


def test_main_draws_both_trim_plots(tmp_path, capsys):
    out = tmp_path / "out"
    assert plots.main([str(trim_spec(tmp_path / "spec")), str(out),
                       "--only", "trim_transfer,trim_window", "--run", "a named run"]) == 0
    printed = capsys.readouterr().out
    for name in ("trim_transfer", "trim_window"):
        png = out / f"{name}.png"
        width, height = np.frombuffer(png.read_bytes()[16:24], dtype=">u4")
        assert (width, height) == (640, 360)
        assert str(png) in printed


def test_trim_footer_names_the_trim_folders():
    plot = next(plot for plot in plots.PLOTS if plot.name == "trim_transfer")
    text = plots.footer_text("signoff run --release", plot, Path("spec"))
    assert text == ("signoff run --release, drawn by doc/plots.py from records "
                    "trim/{tt,ff_rhigh,ss_rlow}_temp_27/{codes,search}.txt in spec")


def test_footer_names_run_generator_records_and_spec():
    plot = next(plot for plot in plots.PLOTS if plot.name == "iout_temperature")
    text = plots.footer_text("signoff run signoff/ztcbias.toml", plot, Path("spec"))
    assert text == ("signoff run signoff/ztcbias.toml, drawn by doc/plots.py from records "
                    "drift/{tt,ss_cold,ff_hot,ff_rhigh,ss_rlow}/sweep.txt in spec")


def test_main_fails_on_a_bad_record_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    spec = drift_spec(tmp_path / "spec", broken="ss_rlow", case="drift_sweep_garbled.txt")
    mismatch_spec(spec)
    assert plots.main([str(spec), str(out), "--only", "mismatch,iout_temperature"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("plots.py: garbled table") and "ss_rlow" in error
    assert not out.exists()


@pytest.mark.parametrize("arguments, words", [
    (["--only", "iout_temperature"], "no spec folder"),
    (["--only", "nothing"], "no plot nothing"),
])
def test_main_fails_with_a_message(tmp_path, capsys, arguments, words):
    assert plots.main([str(tmp_path / "missing"), str(tmp_path / "out")] + arguments) == 1
    assert words in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Corners and model
# ------------------------------------------------------------------------------

def test_unknown_corner_fails():
    with pytest.raises(plots.BenchError, match="no corner nokit_cold"):
        plots.conditions("nokit_cold")


def test_model_table_gives_both_curves(tmp_path):
    place(tmp_path, "model/tt/compare.txt", "plots_compare.txt")
    data = plots.read_model(tmp_path)
    assert np.array_equal(data["temp"], [-40, 27, 125])
    assert data["macro"][0][0] == pytest.approx(9.50e-6)
    assert data["model"][0][0] == pytest.approx(9.55e-6)
    assert data["model"][3][2] == pytest.approx(9.00e-6)


@pytest.mark.parametrize("case, words", [
    (None, "no table"),
    ("drift_sweep_empty.txt", "empty table"),
    ("drift_sweep_tt.txt", "no column"),
])
def test_broken_model_table_fails(tmp_path, case, words):
    if case:
        place(tmp_path, "model/tt/compare.txt", case)
    with pytest.raises(plots.BenchError, match=words):
        plots.read_model(tmp_path)



# ------------------------------------------------------------------------------
# Noise and supply rejection
# ------------------------------------------------------------------------------

def test_noise_density_gives_its_columns(tmp_path):
    place(tmp_path, "noise/tt/noise_density.txt", "plots_noise_density.txt")
    data = plots.read_noise(tmp_path)
    assert data["freq"][0] == 10 and data["freq"][-1] == 1e7
    assert data["density"][2] == pytest.approx(11e-12)
    assert data["conditions"] == {"vdd": 1.8, "temp": 27.0}


@pytest.mark.parametrize("case, words", [
    (None, "no table"),
    ("drift_sweep_empty.txt", "empty table"),
    ("drift_sweep_garbled.txt", "garbled table"),
    ("plots_rejection.txt", "no column density"),
    ("plots_noise_density_zero.txt", "not a positive"),
    ("plots_sweep_unsorted.txt", "no column frequency"),
])
def test_noise_bad_record_fails(tmp_path, case, words):
    (tmp_path / "noise" / "tt").mkdir(parents=True)
    if case:
        place(tmp_path, "noise/tt/noise_density.txt", case)
    with pytest.raises(BenchError, match=words):
        plots.read_noise(tmp_path)


def rejection_spec(spec, worst=None, case="plots_rejection_high.txt"):
    for corner in plots.CORNERS:
        place(spec, f"rejection/{corner}/rejection.txt",
              case if corner == worst else "plots_rejection.txt")
    return spec


def test_rejection_shows_tt_and_the_worst_corner(tmp_path):
    data = plots.read_rejection(rejection_spec(tmp_path, worst="ss_cold"))
    assert data["worst"] == "ss_cold"
    assert list(data["curves"]) == ["tt", "ss_cold"]
    # up to 100 kHz only, so the 110 %/V at 1 MHz is left out
    assert data["curves"]["ss_cold"]["peak"] == pytest.approx(10.0)
    assert data["curves"]["tt"]["peak"] == pytest.approx(7.0)


def test_rejection_worst_at_tt_shows_one_curve(tmp_path):
    data = plots.read_rejection(rejection_spec(tmp_path, worst="tt"))
    assert data["worst"] == "tt"
    assert list(data["curves"]) == ["tt"]


@pytest.mark.parametrize("case, words", [
    (None, "no table"),
    ("drift_sweep_empty.txt", "empty table"),
    ("drift_sweep_garbled.txt", "garbled table"),
    ("plots_rejection_short.txt", "stops below"),
    ("plots_noise_density.txt", "no column rejection"),
])
def test_rejection_bad_record_fails(tmp_path, case, words):
    rejection_spec(tmp_path, worst="ff_rhigh", case=case or "plots_rejection.txt")
    if case is None:
        (tmp_path / "rejection" / "ff_rhigh" / "rejection.txt").unlink()
    with pytest.raises(BenchError, match=words) as error:
        plots.read_rejection(tmp_path)
    assert "ff_rhigh" in str(error.value)
