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
samples at tt. The datasheet gives every row with its
least, typical and worst figure, the typical curves and the model.

| Row                  | Limit           | Worst figure   | Corner        |
|----------------------|-----------------|----------------|---------------|
| drift                | ≤ 6 %           | 4.20 %         | ff_rhigh      |
| drift_stretch        | ≤ 3 % (stretch) | 4.20 %, missed | ff_rhigh      |
| iout_low             | ≥ 7.0 uA        | 7.43 uA        | ff_rhigh      |
| iout_high            | ≤ 13.0 uA       | 12.69 uA       | ss_rlow       |
| regulation           | ≤ 1.5 %         | 0.29 %         | ss_cold       |
| mismatch             | sigma ≤ 1 %     | 0.43 %         | tt            |
| wakeup               | ≤ 5 us          | 3.50 us        | ss_cold       |
| ready_early          | ≤ 5 %           | 0.089 %        | ff_hot        |
| ready_mismatch       | ≤ 5 %           | 0.16 %         | tt, sample 21 |
| powerdown            | ≤ 500 nA        | 1.5 nA         | ff_hot        |
| quiescent            | ≤ 80 uA         | 32.0 uA        | tt            |
| function_typ         | 9.5 to 10.5 uA  | 9.66 uA        | tt            |
| function             | ≥ 2 cycles      | 2              | every corner  |
| stability            | ≥ 45 deg        | 77.4 deg       | ss_cold       |
| stability_mismatch   | ≥ 45 deg        | 79.6 deg       | tt, sample 23 |
| startup              | 7.0 to 13.0 uA  | 7.43 uA        | ff_rhigh      |
| startup_mismatch     | 7.0 to 13.0 uA  | 9.23 uA        | tt, sample 29 |
| model                | ≤ 1 %           | 0.035 %        | tt            |
| core_drift (core)    | ≤ 6 %           | 4.22 %         | ff_rhigh      |

The project adds rows of its own, also met at every corner and in every
mismatch sample. The delay from EN to READY is held under 15 us (worst
9.81 us at ss_cold, 9.58 us in the mismatch run), the wake-up time under
5 us in every mismatch sample (worst 2.78 us), and the wake-up's overshoot
(the largest excess of any output over its final value) under 10% (worst
0.006% at ss_rlow, 0.003% in the mismatch run). The Verilog-A model's own
drift and current at tt are held to the specification's drift and current
limits (2.14% and 9.45 to 9.66 uA).

The drift bench also prints the temperature of the current's extreme
(vertex_c), 27 C at tt, -17 C at ff_rhigh and 72 C at ss_rlow. Design
failure 1.7 gives the attempts to centre it, and 1.8 the split of the
current spread between ff_rhigh and ss_rlow. The sheet resistance of the
string accounts for 73% of that spread on a logarithmic scale, the shift of
the ZTC voltage with the transistor corner for 19%, and the drift within the
two corners for 8%.

The drawn core occupies 97.3 um by 103.9 um (10,103 um² from the LVS check).
Its configuration, signoff/ztc_core.toml, passes DRC, LVS and its row
core_drift. Both configurations end with SIGNOFF PASS under `--release`.
signoff/pending holds only the stretch row, which is missed and gates
nothing. Three planted faults are caught. A cascode-bias diode drawn short in
the output bank fails regulation, a string cascode drawn to D in the core's
layout moves the model's fitted current above 13 uA, and a string cascode
wired to the bank in the core's layout fails LVS.

The shortest bench of each block was also run at 11 crossings of the
specification's ranges (`make crossings`, outside CI). Every binding limit
is met there. The crossing results (Crossing cases, section 1) give the cases
and figures.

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
