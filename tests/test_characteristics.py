# ------------------------------------------------------------------------------
# test_characteristics.py  Datasheet table of figures
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import characteristics  # noqa: E402

CEILING = {"name": "drift", "figure": "drift.drift_pct", "max": 6.0}
FLOOR   = {"name": "stability", "figure": "stability.phase_margin_deg", "min": 45.0}
WINDOW  = {"name": "startup", "figure": "startup.iout_ua", "min": 7.0, "max": 13.0}


# ------------------------------------------------------------------------------
# Worst figure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("figures", [
    [("tt", 2.1), ("ff_rhigh", 4.2), ("ss_cold", 2.6)],
    [("ss_cold", 2.6), ("ff_rhigh", 4.2), ("tt", 2.1)],
])
def test_worst_of_a_ceiling_is_the_highest(figures):
    result = characteristics.summary(CEILING, figures)
    assert (result["worst"], result["where"]) == (4.2, "ff_rhigh")
    assert (result["least"], result["typical"], result["met"]) == (2.1, 2.1, True)


@pytest.mark.parametrize("figures", [
    [("tt", 80.0), ("ss_cold", 77.4)],
    [("ss_cold", 77.4), ("tt", 80.0)],
])
def test_worst_of_a_floor_is_the_lowest(figures):
    result = characteristics.summary(FLOOR, figures)
    assert (result["worst"], result["where"]) == (77.4, "ss_cold")


@pytest.mark.parametrize("figures", [
    [("ff_rhigh", 7.43), ("ss_rlow", 12.69)],
    [("ss_rlow", 12.69), ("ff_rhigh", 7.43)],
])
def test_worst_of_a_window_is_nearest_its_bound(figures):
    # 7.43 is 6.1% above 7, 12.69 is 2.4% below 13
    result = characteristics.summary(WINDOW, figures)
    assert (result["worst"], result["where"]) == (12.69, "ss_rlow")


CODE = {"name": "startup_code", "figure": "startup.code_error", "max": 0}


def test_row_with_a_limit_of_zero_takes_its_distance_in_its_unit():
    assert characteristics.margin(0, CODE) == 0
    assert characteristics.margin(2, CODE) == -2
    assert characteristics.margin(-0.5, {**CODE, "max": 0.0, "min": -1}) == 0.5
    result = characteristics.summary(CODE, [("tt code=-64", 0.0), ("ss_cold code=63", 1.0),
                                            ("ff_hot code=0", 0.0)])
    assert (result["worst"], result["where"], result["met"]) == (1.0, "ss_cold code=63", False)
    result = characteristics.summary(CODE, [("tt code=-64", 0.0), ("tt code=63", 0.0)])
    assert (result["worst"], result["met"]) == (0.0, True)
    assert characteristics.limit_text(CODE) == "≤ 0"


def test_typical_is_the_one_figure_at_tt():
    result = characteristics.summary(CEILING, [("tt temp=27.0", 0.8), ("ff_rhigh temp=27.0", 0.9),
                                               ("tt temp=27.0 sample 1", 0.7)])
    assert result["typical"] == 0.8
    # two codes at tt, so neither is the typical figure
    result = characteristics.summary(CEILING, [("tt code=-64", 2.6), ("tt code=63", 2.1)])
    assert (result["typical"], result["worst"], result["where"]) == (None, 2.6, "tt code=-64")


def test_missed_row_is_not_met():
    result = characteristics.summary(CEILING, [("tt", 2.0), ("ff_rhigh", 6.5)])
    assert not result["met"]
    assert characteristics.status({**CEILING, "stretch": True}, result) == "missed (stretch)"
    assert characteristics.status(CEILING, result) == "missed"


def test_sample_rows_have_no_typical():
    result = characteristics.summary(CEILING, [("tt sample 1", 0.1), ("tt sample 2", 0.2)])
    assert result["typical"] is None
    result = characteristics.summary(CEILING, [("tt, sigma of 30 samples", 0.43)])
    assert result["typical"] == 0.43


# ------------------------------------------------------------------------------
# Broken records
# ------------------------------------------------------------------------------

def test_row_without_figure_fails():
    with pytest.raises(characteristics.TableError, match="has no figure"):
        characteristics.summary(CEILING, [])


def test_missing_records_fail(tmp_path):
    with pytest.raises(characteristics.TableError, match="no records"):
        characteristics.records(tmp_path / "values.csv")


@pytest.mark.parametrize("text, words", [
    ("", "lacks the columns"),
    ("row,where,value,unit,netlist\n", "holds no figure"),
    ("row,where,value,unit,netlist\ndrift,tt,two,%,configured\n", "has no number"),
    ("name,corner\ndrift,tt\n", "lacks the columns"),
])
def test_garbled_records_fail(tmp_path, text, words):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(characteristics.TableError, match=words):
        characteristics.records(path)


def test_rows_follow_the_include():
    names = [row["name"] for row in characteristics.rows("signoff/ztcbias.toml")]
    assert names[0] == "drift"
    assert "model" in names and "model_iout_high" in names
    assert names.index("model") < names.index("ready_delay")


def test_table_takes_every_row_of_the_trim_in_order():
    rows = characteristics.rows("signoff/ztcbias.toml")
    values = {row["name"]: [("tt code=0", 0.0), ("ss_cold code=0", 0.0)] for row in rows}
    text = characteristics.table([("signoff/ztcbias.toml", values)], "a run")
    names = [row["name"] for row in rows]
    starts = [text.index(f"   * - {name} (") for name in names]
    assert starts == sorted(starts)
    assert names.index("trim_error") < names.index("trim_error_mismatch") < names.index("stability_trim")
    line = text[text.index("   * - trim_reload ("):]
    assert line.split("\n")[1:9] == ["     - ≤ 0", "     - 0", "     - 0", "     - 0", "     - tt code=0",
                                     "     - ", "     - every block extracted", "     - met"]


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

SOURCE = ROOT / "model" / "ztcbias.va"


def test_parameters_take_the_card_and_the_defaults(tmp_path):
    card = tmp_path / "card.model"
    card.write_text(".model ztcbias_fit ztcbias\n+ vth0=0.5\n+ string_r0=120000\n")
    text = characteristics.parameter_table(SOURCE, card, "a run")
    assert "   * - vth0\n     - 0.5\n     - fit\n" in text
    assert "   * - string_r0\n     - 120000\n     - fit\n" in text
    assert "   * - tnom\n     - 27.0\n     - default\n" in text


@pytest.mark.parametrize("text, words", [
    (".model ztcbias_fit ztcbias\n+ nokit_gain=2\n", "lacks: nokit_gain"),
    (".model ztcbias_fit ztcbias\n+ vth0 0.5\n", "unread line"),
    (".model ztcbias_fit ztcbias\n+ vth0=half\n", "has no number"),
    (".model ztcbias_fit ztcbias\n", "carries no parameter"),
])
def test_broken_card_fails(tmp_path, text, words):
    card = tmp_path / "card.model"
    card.write_text(text)
    with pytest.raises(characteristics.TableError, match=words):
        characteristics.parameter_table(SOURCE, card, "a run")


def test_missing_card_fails(tmp_path):
    with pytest.raises(characteristics.TableError, match="no model card"):
        characteristics.parameter_table(SOURCE, tmp_path / "card.model", "a run")


# ------------------------------------------------------------------------------
# Figures by corner
# ------------------------------------------------------------------------------

WAKE = {"wakeup_all": [("tt", 2.1), ("ss_cold", 2.7), ("ff_rhigh", 2.6)],
        "ready_fast": [("tt", 3.4), ("ss_cold", 4.4), ("ff_rhigh", 3.9)]}


def test_corner_table_keeps_each_corner_with_its_figures():
    text = characteristics.corner_table([("signoff/ztcbias.toml", WAKE)],
                                        ["wakeup_all", "ready_fast"], "a run")
    assert "   * - Corner\n     - wakeup_all (us)\n     - ready_fast (us)\n" in text
    assert "   * - ss_cold\n     - 2.7\n     - 4.4\n" in text
    assert "   * - ff_rhigh\n     - 2.6\n     - 3.9\n" in text
    assert text.index("* - tt") < text.index("* - ss_cold") < text.index("* - ff_rhigh")


def test_corner_table_fails_on_a_missing_corner_or_row():
    lacking = {**WAKE, "ready_fast": WAKE["ready_fast"][:2]}
    with pytest.raises(characteristics.TableError, match="no figure at ff_rhigh"):
        characteristics.corner_table([("signoff/ztcbias.toml", lacking)],
                                     ["wakeup_all", "ready_fast"], "a run")
    with pytest.raises(characteristics.TableError, match="no row absent_row"):
        characteristics.corner_table([("signoff/ztcbias.toml", WAKE)],
                                     ["wakeup_all", "absent_row"], "a run")


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, text", [
    (24210.0, "24210"),
    (8849.2, "8849"),
    (0.0162835, "0.01628"),
    (None, ""),
])
def test_numbers_keep_four_figures_and_areas_their_digits(value, text):
    assert characteristics.number(value) == text
