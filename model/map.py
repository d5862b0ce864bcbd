#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# map.py  Drift map of the fitted model over supply and pin
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

import fit  # noqa: E402

SUPPLIES   = np.round(np.arange(1.6, 2.0001, 0.05), 3)
PIN_LOW    = 0.5
PIN_STEP   = 0.05
TEMP_LOW   = -40
TEMP_HIGH  = 125
ROOM       = 27.0
DRIFT_MAX  = 6.0
IOUT_LOW   = 7.0e-6
IOUT_HIGH  = 13.0e-6


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def pins(supply):
    return np.round(np.arange(PIN_LOW, supply + 1e-9, PIN_STEP), 3)


def deck(card, osdi):
    sweeps = []
    for index, supply in enumerate(SUPPLIES):
        sweeps += [
            f"alter vdd dc = {supply}",
            f"dc vpin {PIN_LOW} {supply} {PIN_STEP} temp {TEMP_LOW} {TEMP_HIGH} 1",
            "let iout0 = -vout0#branch",
            f"wrdata map_{index}.txt iout0",
        ]
    outputs = "\n".join(f"vout{k}  IOUT{k}  PIN  0" for k in range(4))
    control = "\n".join(sweeps)
    return f"""ztcbias model over temperature, supply and pin voltage
.include {card}
vdd    VDD    0      1.8
ren    VDD    EN     1k
* untrimmed, every TRIM pin low
ndut   VDD 0 EN READY IOUT0 IOUT1 IOUT2 IOUT3 0 0 0 0 0 0 0 {fit.MODEL_NAME}
rready READY  0      1meg
vpin   PIN    0      0.9
{outputs}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi {osdi}
{control}
.endc

.end
"""


def read_map(path, supply):
    """Output current as an array [temperature, pin] from one supply's sweep."""
    table = fit.load(path, ["v-sweep", "iout0"])
    pin_count = pins(supply).size
    temp_count = TEMP_HIGH - TEMP_LOW + 1
    current = table["iout0"]
    if current.size != pin_count * temp_count:
        raise fit.FitError(f"{Path(path).name} holds {current.size} points, "
                           f"{pin_count * temp_count} expected")
    return current.reshape(temp_count, pin_count)


def drift_map(currents):
    """Peak-to-peak over temperature in % of the value at 27 C, for each pin."""
    room = currents[int(ROOM - TEMP_LOW)]
    if np.any(room <= 0):
        raise fit.FitError("the model sinks no current at 27 C")
    return (currents.max(axis=0) - currents.min(axis=0)) / room * 100


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def grid(values):
    """Values per supply, padded with NaN above each supply's highest pin."""
    all_pins = pins(SUPPLIES[-1])
    table = np.full((all_pins.size, SUPPLIES.size), np.nan)
    for column, supply in enumerate(SUPPLIES):
        table[:pins(supply).size, column] = values[column]
    return table


def draw(drifts, rooms, picture, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    all_pins = pins(SUPPLIES[-1])
    step = SUPPLIES[1] - SUPPLIES[0]
    x_edges = np.append(SUPPLIES - step / 2, SUPPLIES[-1] + step / 2)
    y_edges = np.append(all_pins - PIN_STEP / 2, all_pins[-1] + PIN_STEP / 2)

    # drift on the scale of its limit, so that a flat map reads as flat
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.6), dpi=100)
    mesh = left.pcolormesh(x_edges, y_edges, grid(drifts), shading="flat", cmap="viridis",
                           vmin=0, vmax=DRIFT_MAX)
    figure.colorbar(mesh, ax=left, label="drift, -40 to 125 C (%)")
    left.set_title("Drift", fontsize=10)

    mesh = right.pcolormesh(x_edges, y_edges, grid([room * 1e6 for room in rooms]),
                            shading="flat", cmap="magma")
    figure.colorbar(mesh, ax=right, label="IOUT at 27 C (uA)")
    right.set_title("Current", fontsize=10)

    for axes in (left, right):
        axes.set_xlabel("VDD (V)")
        axes.set_ylabel("pin voltage (V)")
    figure.suptitle("Verilog-A model over supply and pin voltage, tt", fontsize=11)
    figure.text(0.01, 0.01, f"drawn by model/map.py (make model-map), model fitted in {source}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(picture)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of the model bench")
    parser.add_argument("picture", type=Path, help="PNG to draw")
    arguments = parser.parse_args()

    card = arguments.run / "ztcbias_fit.model"
    osdi = arguments.run / "ztcbias.osdi"
    for path in (card, osdi):
        if not path.is_file():
            raise fit.FitError(f"no {path}; run the model bench first")

    folder = arguments.run / "map"
    folder.mkdir(exist_ok=True)
    spice.run(folder, "map", deck(card.resolve(), osdi.resolve()))

    drifts, rooms, lowest, highest = [], [], np.inf, -np.inf
    failures = []
    for index, supply in enumerate(SUPPLIES):
        currents = read_map(folder / f"map_{index}.txt", supply)
        drift = drift_map(currents)
        drifts.append(drift)
        rooms.append(currents[int(ROOM - TEMP_LOW)])
        lowest, highest = min(lowest, currents.min()), max(highest, currents.max())
        for pin, value in zip(pins(supply), drift):
            if value > DRIFT_MAX:
                failures.append(f"drift {value:.2f} % at VDD {supply} V, pin {pin} V")
        if currents.min() < IOUT_LOW or currents.max() > IOUT_HIGH:
            failures.append(f"current {currents.min() * 1e6:.2f} to {currents.max() * 1e6:.2f} uA "
                            f"at VDD {supply} V")

    worst = max(range(SUPPLIES.size), key=lambda index: drifts[index].max())
    worst_pin = pins(SUPPLIES[worst])[int(np.argmax(drifts[worst]))]
    best = min(range(SUPPLIES.size), key=lambda index: drifts[index].min())
    best_pin = pins(SUPPLIES[best])[int(np.argmin(drifts[best]))]
    draw(drifts, rooms, arguments.picture, arguments.run)

    points = sum(drift.size for drift in drifts)
    print(f"points = {points} supply and pin pairs, each over {TEMP_HIGH - TEMP_LOW + 1} temperatures")
    print(f"drift_max_pct = {drifts[worst].max():.4g} at VDD {SUPPLIES[worst]} V, pin {worst_pin} V")
    print(f"drift_min_pct = {drifts[best].min():.4g} at VDD {SUPPLIES[best]} V, pin {best_pin} V")
    print(f"iout_min_ua = {lowest * 1e6:.4g}")
    print(f"iout_max_ua = {highest * 1e6:.4g}")
    print(f"failures = {len(failures)}")
    for failure in failures:
        print(f"  {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(spice.entry("model-map", main))
