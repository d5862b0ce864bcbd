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
replica comparator raises READY. A seven-bit trim DAC after the loop scales
the current from 0.50 to 1.49 of its untrimmed value in steps of 1/128, so
that a part trimmed once at 27 C and 1.8 V holds 9.5 to 10.5 uA over
temperature and supply.

## 1 Block diagram

The macro contains five blocks, each a hand-written SPICE subcircuit in
cells/ and drawn by its own Magic script in layout/. The top cell
`ztcbias`, drawn by layout/ztcbias.tcl, places them as below (127.4 by
190.035 um, 24,210 um²), with its pins on the boundary. The core's IBASE
and ICASC outputs feed the bank's diodes directly, so those nets carry the
names of the gates they set (NGATE and NCASC). The trim DAC passes the
code's share of the core's four segment units ISEG0 to ISEG3 to NGATE and
returns XREF to the bank, and the ready detector takes its threshold from
NGATE.

```
          TRIM0 .. TRIM6 (met4, top edge)
     ┌──┴┴┴┴┴┴┴───────────────────────────────────────────────────┐
     │ ┌────────────────────┐        ┌──────────────────────┐     │
     │ │ trim_dac (flipped) │        │ ready_det            │     │── READY (met2)
     │ │ latches at the top │        │ RG, lag R   swinging │     │
     │ │ divider, switches  │        └──────────────────────┘     │
     │ │                    ├─ ISEG0..3,          ┌────────┐      │
     │ │                    │  SUG, ENI           │ en_buf │      │── EN (met3)
     │ └────────────────────┘                     └────────┘      │
VSS  │  channel: ISEG0..3, SUG, ENI, ENB, NGATE, NCASC            │ VDD
met5 │ ┌──────────────────────────────────────────┐               │ met5
left │ │ ztc_core                                 │               │ right
     │ │ mirror and cascode rows, source          │               │
     │ │ resistors, ZTC pair, start-up, string,   │               │
     │ │ C_D                                      │               │
     │ └──────────────────────────────────────────┘               │
     │ ┌────────────────────────────────────────────────────────┐ │
     │ │ out_bank: 20 sink units, cascodes, output tracks       │ │── IOUT0..3 (met3)
     │ └────────────────────────────────────────────────────────┘ │
     └────────────────────────────────────────────────────────────┘
```

NGATE, XREF and NCASC run down the left edge to the bank on m4, ENI and
ENB down the right edge, and VDD and VSS are m5 columns at the right and
left edges with fingers across the macro. The layout with its pins is shown
below.

![Layout of the whole macro with its pins](doc/macro_layout.png)

## 2 Ports

The ports of the top cell `ztcbias` are listed below.

| Port     | Direction | Description                                        |
|----------|-----------|----------------------------------------------------|
| VDD      | supply    | 1.6 to 2.0 V                                       |
| VSS      | supply    | ground                                             |
| EN       | input     | high to run, low to power down                     |
| READY    | output    | high once every output is within 5% of its final value |
| IOUT0..3 | output    | 10 uA sinks, compliant from 0.5 V to VDD           |
| TRIM6..0 | input     | trim code, two's complement, TRIM6 the sign; all low is untrimmed |

READY is defined only with VDD inside 1.6 to 2.0 V, so EN must be held low
while the supply ramps. The TRIM pins are static CMOS inputs at VDD levels.
Latches load them while EN is low and at power-up, and a write while EN is
high takes effect at the next EN cycle. Each part is trimmed once at 27 C
and 1.8 V to the code nearest 10.1 uA (datasheet, section 5).

## 3 Results

The table below gives the worst figure of each row over the five corners of
the specification, at code 0, from `signoff run --release` on
signoff/ztcbias.toml, signoff/ztc_core.toml and signoff/macro.toml at this
revision. Every block is drawn, and every row runs on the extracted netlists
of all five blocks, or on the whole macro extracted as one cell for
macro_function, with kit junction areas and the wire capacitance that the
extraction gives.
No block is simulated as a schematic. Mismatch rows use 30 fixed-seed
samples at tt, except the project's rows of the absolute current, which use
30 samples at ff_rhigh and ss_rlow. The datasheet gives every row with its
least, typical and worst figure, the typical curves and the model.

| Row                  | Limit           | Worst figure   | Corner        |
|----------------------|-----------------|----------------|---------------|
| drift                | ≤ 6 %           | 4.29 %         | ff_rhigh      |
| drift_stretch        | ≤ 3 % (stretch) | 4.29 %, missed | ff_rhigh      |
| iout_low             | ≥ 7.0 uA        | 7.37 uA        | ff_rhigh      |
| iout_high            | ≤ 13.0 uA       | 12.57 uA       | ss_rlow       |
| regulation           | ≤ 1.5 %         | 0.28 %         | ss_cold       |
| mismatch             | sigma ≤ 1 %     | 0.29 %         | tt            |
| wakeup               | ≤ 5 us          | 3.37 us        | ss_cold       |
| ready_early          | ≤ 5 %           | 0.20 %         | ff_hot        |
| ready_mismatch       | ≤ 5 %           | 0.20 %         | tt, sample 1  |
| powerdown            | ≤ 500 nA        | 3.11 nA        | ff_hot        |
| quiescent            | ≤ 80 uA         | 38.8 uA        | tt            |
| function_typ         | 9.5 to 10.5 uA  | 9.58 uA        | tt            |
| function             | ≥ 2 cycles      | 2              | every corner  |
| stability            | ≥ 45 deg        | 71.1 deg       | ss_cold       |
| stability_mismatch   | ≥ 45 deg        | 75.1 deg       | tt, sample 15 |
| startup              | 7.0 to 13.0 uA  | 7.37 uA        | ff_rhigh      |
| startup_mismatch     | 7.0 to 13.0 uA  | 9.38 to 9.77 uA | tt, 30 samples |
| model                | ≤ 1 %           | 0.033 %        | tt            |
| core_drift (core)    | ≤ 6 %           | 4.31 %         | ff_rhigh      |
| macro_function (whole macro) | ≥ 2 cycles | 2           | every corner  |

The project adds rows of its own, listed below with their worst figures
from the same run. Each is met at every corner and in every mismatch sample
except the stretch rows wakeup_fast and supply_rejection, which gate
nothing. The two headroom rows are held at every corner and at -40, 27 and
125 C. Noise and supply rejection are those of IOUT0 with its pin at 0.9 V.

| Row                  | Limit            | Worst figure   | Where                   |
|----------------------|------------------|----------------|-------------------------|
| iout_low_mc          | ≥ 7.0 uA, 3sigma | 7.18 uA        | ff_rhigh, 30 samples    |
| iout_high_mc         | ≤ 13.0 uA, 3sigma| 12.97 uA       | ss_rlow, 30 samples     |
| wakeup_all           | ≤ 5 us           | 3.37 us        | ss_cold                 |
| wakeup_mismatch      | ≤ 5 us           | 2.48 us        | tt, sample 11           |
| wakeup_fast          | ≤ 2 us (stretch) | 3.37 us, missed| ss_cold                 |
| ready_fast           | ≤ 5 us (stretch) | 4.75 us        | ss_cold                 |
| ready_delay          | ≤ 15 us          | 4.75 us        | ss_cold                 |
| ready_delay_mismatch | ≤ 15 us          | 4.10 us        | tt, sample 16           |
| overshoot            | ≤ 10 %           | 0.0064 %       | ss_rlow                 |
| overshoot_mismatch   | ≤ 10 %           | 0.046 %        | tt, sample 16           |
| headroom_state       | ≤ 5 %            | 1.33 %         | ss_rlow, -40 C          |
| headroom             | ≤ 1.5 %          | 0.68 %         | ss_rlow, 125 C          |
| model_drift          | ≤ 6 %            | 2.20 %         | tt                      |
| model_iout_low, model_iout_high | 7.0 to 13.0 uA | 9.37 to 9.58 uA | tt      |
| model_trim           | ≤ 1 %            | 0.080 %        | tt, five codes          |
| model_step_max, model_step_min | 0.01 to 1.5 % | 0.72 to 0.79 % | tt        |
| noise_integrated     | ≤ 0.1 % (stretch)| 0.019 %        | ff_rhigh, 10 Hz to 100 kHz |
| resistor_noise       | ≥ 0.3 %          | 1.63 %         | ss_rlow, share at 1 kHz |
| supply_rejection     | ≤ 1 %/V (stretch)| 9.74 %/V, missed | ss_cold, 10 Hz to 100 kHz |
| rejection_point      | 1                | 1              | every corner, the bench's working point |
| core_area            | ≤ 12,000 um²     | 8,849 um²      | ztc_core                |
| macro_area           | ≤ 26,000 um²     | 24,210 um²     | ztcbias, whole macro    |

The trim rows are listed below from the same run. The search runs at 27 C
and 1.8 V at each corner's process and passives, and the window is swept
over temperature at the found code and the corner's supply. The trim's
mismatch rows use 30 samples at tt, ff_rhigh and ss_rlow, each trimmed by
its own search. Every row is met.

| Row                  | Limit            | Worst figure   | Where                   |
|----------------------|------------------|----------------|-------------------------|
| trim_error           | ≤ 1 %            | 0.27 %         | ss_rlow                 |
| trim_error_mismatch  | ≤ 1 %            | 0.51 %         | ss_rlow, sample 9       |
| trim_window_low      | ≥ 9.5 uA         | 9.69 uA        | ff_rhigh                |
| trim_window_low_mismatch | ≥ 9.5 uA     | 9.60 uA        | ff_rhigh, sample 7      |
| trim_window_high     | ≤ 10.5 uA        | 10.16 uA       | ff_rhigh                |
| trim_window_high_mismatch | ≤ 10.5 uA   | 10.23 uA       | ss_rlow, sample 7       |
| trim_margin          | ≥ 2 codes        | 22             | ff_rhigh                |
| trim_margin_mismatch | ≥ 2 codes        | 19             | ff_rhigh, sample 24     |
| trim_step_max        | ≤ 1.5 %          | 0.80 %         | ff_rhigh                |
| trim_step_max_mismatch | ≤ 1.5 %        | 0.91 %         | ff_rhigh, sample 28     |
| trim_step_min        | ≥ 0.01 %         | 0.75 %         | ff_rhigh                |
| trim_step_min_mismatch | ≥ 0.01 %       | 0.55 %         | ff_rhigh, sample 24     |
| trim_ratio_drift     | ≤ 0.5 %          | 0.048 %        | ff_rhigh                |
| trim_ratio_drift_mismatch | ≤ 0.5 %     | 0.18 %         | ss_rlow, sample 22      |
| stability_trim       | ≥ 45 deg         | 71.1 deg       | ss_cold, code +63       |
| startup_trim         | 7.0 to 13.0 uA   | 7.36 uA        | ff_rhigh, code -64      |
| startup_code, startup_code_mismatch | 0 | 0              | every corner, code and sample |
| wakeup_trim          | ≤ 5 us           | 3.86 us        | ss_cold, code -64       |
| ready_early_trim     | ≤ 5 %            | 0.23 %         | ff_hot, code +63        |
| trim_write           | ≤ 0.1 %          | 0.0065 %       | ss_cold                 |
| trim_reload          | 0                | 0              | every corner            |
| regulation_trim      | ≤ 1.5 %          | 0.50 %         | tt, code +63            |
| quiescent_trim       | ≤ 80 uA          | 41.0 uA        | tt, code +63            |
| powerdown_trim       | ≤ 500 nA         | 2.82 nA        | ff_hot, code -1         |

Every block is drawn by its own Magic script and has its own sign-off
configuration, which checks DRC and LVS and holds the block's area row and
its locked row. The locked rows of the bank, the detector, the buffer and
the DAC are figures of the whole macro with every block extracted, and
core_drift is simulated on the core alone. The blocks are listed below with
their worst figures over the five corners, from `signoff run --release` on
each configuration at this revision.

| Block     | Size (um)        | Area (um²) | Area row    | Locked row        | Worst figure          |
|-----------|------------------|------------|-------------|-------------------|-----------------------|
| ztc_core  | 103.27 × 85.69   | 8,849.2    | ≤ 12,000    | core_drift ≤ 6 %  | 4.31 %, ff_rhigh      |
| out_bank  | 125.25 × 23.44   | 2,929.6    | ≤ 4,500     | bank_regulation ≤ 1.5 % | 0.28 %, ss_cold |
| trim_dac  | 51.56 × 70.205   | 3,616.9    | ≤ 4,500     | dac_drift ≤ 6 %, code 0 | 4.29 %, ff_rhigh |
| ready_det | 48.14 × 28.07    | 1,349.7    | ≤ 1,600     | ready_det_early ≤ 5 % | 0.20 %, ff_hot    |
| en_buf    | 13.34 × 7.24     | 96.6       | ≤ 150       | en_buf_powerdown ≤ 500 nA | 3.11 nA, ff_hot |
| ztcbias   | 127.4 × 190.035  | 24,210     | ≤ 26,000    | macro_function ≥ 2 | 2, every corner      |

The absolute current over mismatch is held by the pfet mirror of the core.
Each mirror unit is a 72/0.35 pfet on its own res_high_po source resistor,
0.69 by 50 um, whose drop of about 0.06 V divides the unit's threshold
mismatch by about 2 while the mirror input keeps its headroom at ss_cold,
and the bank's sink unit is twice the area that output-to-output matching
needs. The resistors were 100 um long and divided by about 3, but at slow
devices, low resistors and 125 C their drop left the string too little
headroom below 1.6 V, so they were halved (design failure 1.25). The sigma
of the untrimmed current is 0.84% at ss_rlow and 0.90% at ff_rhigh in the
release run, against 1.7% before the mismatch repair, and iout_low_mc and
iout_high_mc keep 0.18 uA and 0.03 uA to their limits. `make contributions`
split that sigma by device group before the trim was added and before the
resistors were halved (datasheet, section 7.1), and design failure 1.14
gives the attempts.

The drift bench also prints the temperature of the current's extreme
(vertex_c), 26 C at tt, -19 C at ff_rhigh and 71 C at ss_rlow. Design
failure 1.7 gives the attempts to centre it, and 1.8 the split of the
current spread between ff_rhigh and ss_rlow. The sheet resistance of the
string accounts for 73% of that spread on a logarithmic scale, the shift of
the ZTC voltage with the transistor corner for 19%, and the drift within the
two corners for 8%. The trim takes that spread up after the loop.

The loop's working point holds down to 1.5 V, and the regulation of 1.5%
down to 1.55 V, at every corner and crossing case. At slow devices, low
resistors and 125 C the loop used to leave its working point below 1.6 V,
with 15.26 uA at 1.5 V and READY high. Three changes fixed it (design
failure 1.25): the mirror's source resistors at half length, M_F's
degeneration raised to about 120 kOhm, which caps the runaway and holds D
about as high as the string top, and two C_D units instead of three, which
keeps the slower loop's wake-up short. The rows headroom_state and headroom
hold it at every corner and at -40, 27 and 125 C, and the extracted
wake-up at ss_cold went from 3.15 to 2.95 us with the core drawn then (3.37
us with the compact core, design failure 1.27). The specified supply range
stays 1.6 to 2.0 V.

The whole macro is drawn as one cell, 127.4 by 190.035 um (24,210 um²), and
signoff/macro.toml extracts it flat, checks its DRC, LVS and LEF and holds
the locked row macro_function at every corner. The core was compacted from
19,574 to 8,849 um² by folding each 72 um mirror unit into six fingers of
12 um and drawing its wires as explicit tracks, with every row of the macro
met again on the new extraction. By area alone the core is 1.5 times and
the whole macro 4.0 times the open SKY130 all-CMOS reference with trim,
sky130_ak_ip__cmos_vref (about 6,000 um², datasheet, section 1.7.5). All
seven configurations in signoff/, one for each drawn block, signoff/macro.toml
for the whole cell and signoff/ztcbias.toml for every row of the macro, end
with SIGNOFF PASS under `--release`. signoff/pending holds only three
stretch rows, which are missed and gate nothing: drift_stretch,
wakeup_fast and supply_rejection. Five
planted faults are caught. A cascode-bias diode drawn short in the bank's
layout fails regulation, a DAC finger drawn on the wrong bit in the DAC's
layout fails trim_step_min and, through the model's fit to the DAC,
model_step_min, a string cascode drawn to D in the core's layout moves the
model's fitted current above 13 uA, a string cascode wired to the bank in
the core's layout fails LVS, and TRIM5 and TRIM6 swapped at the top cell's
boundary fail LVS of the whole macro. Each of these faults patches a layout
script, and the sign-off rebuilds the layout before it runs the rows.

The shortest bench of each block and the headroom bench were also run at 11
crossings of the specification's ranges (`make crossings`, outside CI), on
this revision with every block extracted and the DAC at code 0. Every
binding row and both headroom rows were met there, and drift_stretch is
missed at the two ff_rhigh cases. The crossing results (Crossing cases,
sections 3 and 4) give the cases and figures.

## 4 Use

The project needs ngspice, Magic, OpenVAF, make, Python 3 and the `signoff` command,
with the sky130 PDK under PDK_ROOT. `signoff` is the project's sign-off, and
only a run whose last line reads SIGNOFF PASS is signed off. make installs
the Python packages of requirements.txt into build/venv on first use.

The commands below run the macro and its tests from the project's root.

| Command              | Action                                                                 |
|----------------------|------------------------------------------------------------------------|
| `make`               | draws every block and runs every bench on the whole macro at tt        |
| `make test`          | runs pytest, then `signoff run` whole on every configuration in signoff/, side by side, and prints signoff/pending |
| `make layout`        | draws every block with Magic into build/layout/NAME.gds, then the whole macro with its LEF, build/layout/ztcbias.lef |
| `make layout-picture`| renders the core to doc/ztc_core_layout.png, the other four blocks to doc/blocks_layout.png and the whole macro with its pins to doc/macro_layout.png |
| `make crossings`     | runs the shortest bench of each block and the headroom bench at every crossing case of crossings/ztcbias.toml, outside CI, and writes build/crossings.log |
| `make plots`         | redraws the datasheet's curves, its tables of figures and the model's parameters from the records of the last `make signoff` |
| `make model-map`     | fits the model at tt and sweeps it over every degree, supply and pin voltage, outside CI, into doc/model_drift_map.png |
| `make contributions` | splits the mismatch sigma of the untrimmed current at ss_rlow and ff_rhigh by device group, outside CI, into doc/contributions.rst |

CI runs `.ci/run`, which checks for the tools and calls `make test`.

## 5 Contents

The project's folders are listed below.

| Folder     | Contents                                                        |
|------------|-----------------------------------------------------------------|
| cells/     | the five blocks and the top cell                                |
| layout/    | Magic script of each block and of the whole macro (ztcbias.tcl), their shared drawing procedures (draw.tcl) and the script of the pictures |
| benches/   | ngspice decks and Python measurement scripts, the model bench   |
| model/     | Verilog-A model, its fit to block simulations and its map       |
| tests/     | pytest tests of the measurement scripts, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/   | sign-off configurations, locked limits and the pending list     |
| crossings/ | configuration of the crossing runs, outside CI                  |
| analysis/  | configuration of the mismatch contribution runs, outside CI     |
| doc/       | datasheet with its plots and generators, design review table, design failure notes, crossing results |
