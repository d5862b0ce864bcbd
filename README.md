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
the specification, on the schematic of all four blocks, with kit junction
areas and estimated wire loads. Each bench was run at every corner with
`signoff sim signoff/ztcbias.toml BENCH --corner C --samples 0`, and the
mismatch bench with its 30 fixed-seed samples at tt. The rows marked with an
asterisk were last run whole with `signoff run`, before the ZTC unit moved to
L = 20 um, and must be run again. No layout has been drawn yet, so no figure
comes from an extracted netlist.

| Row                  | Limit           | Worst figure   | Corner        |
|----------------------|-----------------|----------------|---------------|
| drift                | ≤ 6 %           | 3.55 %         | ff_rhigh      |
| drift_stretch        | ≤ 3 % (stretch) | 3.55 %, missed | ff_rhigh      |
| iout_low             | ≥ 7.0 uA        | 7.44 uA        | ff_rhigh      |
| iout_high            | ≤ 13.0 uA       | 12.69 uA       | ss_rlow       |
| regulation           | ≤ 1.5 %         | 0.20 %         | ss_cold       |
| mismatch             | sigma ≤ 1 %     | 0.54 %         | tt            |
| wakeup               | ≤ 5 us          | 3.15 us        | ss_cold       |
| ready_early          | ≤ 5 %           | 0.079 %        | ff_rhigh      |
| ready_mismatch *     | ≤ 5 %           | 0.116 %        | tt, sample 25 |
| powerdown            | ≤ 500 nA        | 1.6 nA         | ff_hot        |
| quiescent            | ≤ 80 uA         | 31.7 uA        | tt            |
| function_typ         | 9.5 to 10.5 uA  | 9.66 uA        | tt            |
| function             | ≥ 2 cycles      | 2              | every corner  |
| stability            | ≥ 45 deg        | 72.8 deg       | ss_cold       |
| stability_mismatch * | ≥ 45 deg        | 77.5 deg       | tt, sample 19 |
| startup              | 7.0 to 13.0 uA  | 7.44 uA        | ff_rhigh      |
| startup_mismatch *   | 7.0 to 13.0 uA  | 9.34 uA        | tt, sample 10 |
| model                | ≤ 1 %           | not built      |               |

The drift bench also prints the vertex temperature (vertex_c), at which the
worst output reaches its extreme. It lies at 36.6 C at tt and spreads from
9.1 C (ff_rhigh) to 64.0 C (ss_rlow) over the five corners. drift_stretch is
missed at ff_rhigh and at ss_rlow (3.32 %). Design failures 1.6 and 1.7 give
the attempts and the split of the current spread.

The project adds three rows of its own. The delay from EN to READY is held
under 15 us (worst 10.30 us at ss_cold, and 10.57 us in the last mismatch
run), and the wake-up time is held under 5 us in every mismatch sample
(worst 1.88 us in the last mismatch run).

The run ends with SIGNOFF OPEN, because the items of signoff/pending are not
built yet: the Verilog-A model, the core's layout, the datasheet and the
planted faults.

## 4 Use

The project needs ngspice, make, Python 3 and the `signoff` command, with
the sky130 PDK under PDK_ROOT. `signoff` is the project's sign-off, and only a
run whose last line reads SIGNOFF PASS is signed off. The Python packages are
listed in requirements.txt.

The commands below run the macro and its tests from the project's root.

| Command     | Action                                                                 |
|-------------|------------------------------------------------------------------------|
| `make`      | runs every bench on the whole macro at tt and prints its figures       |
| `make test` | runs pytest, then `signoff run` whole on every configuration in signoff/, and prints signoff/pending |
| `make crossings` | runs the shortest bench of each block at every crossing case of crossings/ztcbias.toml, outside CI, and writes build/crossings.log |

CI runs `.ci/run`, which installs the Python packages into build/ and calls
`make test`.

## 5 Contents

The project's folders are listed below.

| Folder     | Contents                                                        |
|------------|-----------------------------------------------------------------|
| cells/     | the four blocks and the top cell                                |
| benches/   | ngspice decks and Python measurement scripts                    |
| tests/     | pytest tests of the measurement scripts, inputs in tests/cases/ |
| signoff/   | sign-off configuration, locked limits and the pending list      |
| crossings/ | configuration of the crossing runs, outside CI                  |
| doc/       | design review table, design failure notes and crossing results  |
