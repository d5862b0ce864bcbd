# amaro-bias

amaro-bias is a temperature-insensitive bias current macro, `ztcbias`, for
the SKY130 process. It sinks four 10 uA currents from a 1.6 to 2.0 V supply
over -40 to 125 C, with an enable pin that powers every branch down and a
READY flag that is asserted once the outputs have settled. The current is set
by ZTC cancellation instead of a bandgap. Parallel nfet_01v8 devices have
their gates on either side of the drain current's zero-temperature-coefficient
point, so that the rising drift of one cancels the falling drift of the other.
A self-biased loop sets those gates from taps of a res_high_po string, an
output bank copies the loop current into four cascoded sinks, and a lagged
replica comparator raises READY.

## 1 Block diagram

The macro contains four blocks, each a hand-written SPICE subcircuit in
cells/. The core's IBANK and ICASC outputs feed the bank's diodes directly,
so those nets carry the names of the gates they set (NGATE and NCASC).

```
                 ┌──────────┐  ENI, ENB to every block
   EN ──────────►│  en_buf  ├────────────────────────────┐
                 └──────────┘                            │
                 ┌──────────────────┐  NGATE, NCASC  ┌───┴────────┐
                 │     ztc_core     ├───────────────►│  out_bank  ├──► IOUT0..3
                 │  ZTC pair, M_F,  │                └──┬──────┬──┘
                 │  pfet mirror,    │           NGATE   │      │  NCASC
                 │  string, start-up│  ITHR          ┌──▼──────▼──┐
                 │                  ├───────────────►│  ready_det ├──► READY
                 └──────────────────┘                └────────────┘
                 VDD and VSS reach every block.
```

## 2 Ports

The ports of the top cell `ztcbias` are listed below.

| Port     | Direction | Description                                        |
|----------|-----------|----------------------------------------------------|
| VDD      | supply    | 1.6 to 2.0 V                                       |
| VSS      | supply    | ground                                             |
| EN       | input     | high to run, low to power down                     |
| READY    | output    | high once every output is within 5% of its final value |
| IOUT0..3 | output    | 10 uA sinks, compliant from 0.5 V to VDD           |

READY is defined only with VDD inside 1.6 to 2.0 V, so EN must be held low
while the supply ramps.

## 3 Results

The table below gives the worst figure of each row over the five corners of
the specification, from `signoff run --release` on signoff/ztcbias.toml and
signoff/ztc_core.toml at this revision. Every row runs on the extracted
netlist of the drawn core with the other three blocks as schematic, with kit
junction areas and estimated wire loads. Mismatch rows use 30 fixed-seed
samples at tt, except the project's rows of the absolute current, which use
30 samples at ff_rhigh and ss_rlow. The datasheet gives every row with its
least, typical and worst figure, the typical curves and the model.

| Row                  | Limit           | Worst figure   | Corner        |
|----------------------|-----------------|----------------|---------------|
| drift                | ≤ 6 %           | 4.28 %         | ff_rhigh      |
| drift_stretch        | ≤ 3 % (stretch) | 4.28 %, missed | ff_rhigh      |
| iout_low             | ≥ 7.0 uA        | 7.37 uA        | ff_rhigh      |
| iout_high            | ≤ 13.0 uA       | 12.58 uA       | ss_rlow       |
| regulation           | ≤ 1.5 %         | 0.28 %         | ss_cold       |
| mismatch             | sigma ≤ 1 %     | 0.37 %         | tt            |
| wakeup               | ≤ 5 us          | 3.02 us        | ss_cold       |
| ready_early          | ≤ 5 %           | 0.38 %         | ff_rhigh      |
| ready_mismatch       | ≤ 5 %           | 0.39 %         | tt, sample 21 |
| powerdown            | ≤ 500 nA        | 1.6 nA         | ff_hot        |
| quiescent            | ≤ 80 uA         | 31.6 uA        | tt            |
| function_typ         | 9.5 to 10.5 uA  | 9.58 uA        | tt            |
| function             | ≥ 2 cycles      | 2              | every corner  |
| stability            | ≥ 45 deg        | 69.5 deg       | ss_cold       |
| stability_mismatch   | ≥ 45 deg        | 74.7 deg       | tt, sample 30 |
| startup              | 7.0 to 13.0 uA  | 7.37 uA        | ff_rhigh      |
| startup_mismatch     | 7.0 to 13.0 uA  | 9.42 uA        | tt, sample 9  |
| model                | ≤ 1 %           | 0.034 %        | tt            |
| core_drift (core)    | ≤ 6 %           | 4.30 %         | ff_rhigh      |

The project adds rows of its own, listed below with their worst figures
from the same run. Each is met at every corner and in every mismatch sample
except the stretch row wakeup_fast, which gates nothing.

| Row                  | Limit            | Worst figure   | Where                   |
|----------------------|------------------|----------------|-------------------------|
| iout_low_mc          | ≥ 7.0 uA, 3sigma | 7.18 uA        | ff_rhigh, 30 samples    |
| iout_high_mc         | ≤ 13.0 uA, 3sigma| 12.89 uA       | ss_rlow, 30 samples     |
| wakeup_all           | ≤ 5 us           | 3.02 us        | ss_cold                 |
| wakeup_mismatch      | ≤ 5 us           | 2.13 us        | tt, sample 17           |
| wakeup_fast          | ≤ 2 us (stretch) | 3.02 us, missed| ss_cold                 |
| ready_fast           | ≤ 5 us (stretch) | 4.52 us        | ss_cold                 |
| ready_delay          | ≤ 15 us          | 4.52 us        | ss_cold                 |
| ready_delay_mismatch | ≤ 15 us          | 3.53 us        | tt, sample 19           |
| overshoot            | ≤ 10 %           | 1.65 %         | ff_hot                  |
| overshoot_mismatch   | ≤ 10 %           | 0.0003 %       | tt, sample 17           |
| model_drift          | ≤ 6 %            | 2.19 %         | tt                      |
| model_iout_low, model_iout_high | 7.0 to 13.0 uA | 9.37 to 9.58 uA | tt      |

The absolute current over mismatch is held by the pfet mirror of the core.
Each mirror unit is a 72/0.35 pfet on its own res_high_po source resistor,
which divides the unit's threshold mismatch by about 3 while the mirror
input keeps 0.46 V at ss_cold, and the bank's sink unit is twice the area
that output-to-output matching needs. The sigma of the current at the two
extreme corners fell from 1.7% to 0.71% at ss_rlow and 0.80% at ff_rhigh.
`make contributions` splits that sigma by device group (datasheet, section
6.1), and design failure 1.14 gives the attempts.

The drift bench also prints the temperature of the current's extreme
(vertex_c), 26 C at tt, -19 C at ff_rhigh and 71 C at ss_rlow. Design
failure 1.7 gives the attempts to centre it, and 1.8 the split of the
current spread between ff_rhigh and ss_rlow. The sheet resistance of the
string accounts for 73% of that spread on a logarithmic scale, the shift of
the ZTC voltage with the transistor corner for 19%, and the drift within the
two corners for 8%.

The drawn core occupies 105.8 um by 216.9 um (22,926 um² from the LVS
check), most of it taken by the mirror's source resistors. Its
configuration, signoff/ztc_core.toml, passes DRC, LVS and its row
core_drift. Both configurations end with SIGNOFF PASS under `--release`.
signoff/pending holds the two stretch rows, which are missed and gate
nothing, and the second planted fault in a circuit that the specification
asks for, which is to come with the trim DAC. Three planted faults are caught. A cascode-bias diode drawn short in
the output bank fails regulation, a string cascode drawn to D in the core's
layout moves the model's fitted current above 13 uA, and a string cascode
wired to the bank in the core's layout fails LVS.

The shortest bench of each block was also run at 11 crossings of the
specification's ranges (`make crossings`, outside CI). Every binding limit
is met there. At slow devices, low resistors and 125 C the core reaches a
second operating point at 1.55 V, 50 mV below the supply range (design
failure 1.16). The crossing results (Crossing cases, section 1) give the
cases and figures.

## 4 Use

The project needs ngspice, Magic, OpenVAF, make, Python 3 and the `signoff` command,
with the sky130 PDK under PDK_ROOT. `signoff` is the project's sign-off, and
only a run whose last line reads SIGNOFF PASS is signed off. make installs
the Python packages of requirements.txt into build/venv on first use.

The commands below run the macro and its tests from the project's root.

| Command              | Action                                                                 |
|----------------------|------------------------------------------------------------------------|
| `make`               | draws the core and runs every bench on the whole macro at tt           |
| `make test`          | runs pytest, then `signoff run` whole on every configuration in signoff/, and prints signoff/pending |
| `make layout`        | draws the core with Magic into build/layout/ztc_core.gds               |
| `make layout-picture`| renders the drawn core to doc/ztc_core_layout.png                      |
| `make crossings`     | runs the shortest bench of each block at every crossing case of crossings/ztcbias.toml, outside CI, and writes build/crossings.log |
| `make plots`         | redraws the datasheet's curves, its table of figures and the model's parameters from the records of the last `make signoff` |
| `make model-map`     | fits the model at tt and sweeps it over every degree, supply and pin voltage, outside CI, into doc/model_drift_map.png |
| `make contributions` | splits the mismatch sigma of the untrimmed current at ss_rlow and ff_rhigh by device group, outside CI, into doc/contributions.rst |

CI runs `.ci/run`, which checks for the tools and calls `make test`.

## 5 Contents

The project's folders are listed below.

| Folder     | Contents                                                        |
|------------|-----------------------------------------------------------------|
| cells/     | the four blocks and the top cell                                |
| layout/    | Magic script of the core and the script of its picture          |
| benches/   | ngspice decks and Python measurement scripts, the model bench   |
| model/     | Verilog-A model, its fit to block simulations and its map       |
| tests/     | pytest tests of the measurement scripts, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/   | sign-off configurations, locked limits and the pending list     |
| crossings/ | configuration of the crossing runs, outside CI                  |
| analysis/  | configuration of the mismatch contribution runs, outside CI     |
| doc/       | datasheet with its plots and generators, design review table, design failure notes, crossing results |
