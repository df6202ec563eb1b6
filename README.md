# foyertimer

foyertimer is an 8 kHz sleep-timer oscillator for SKY130, delivered as a hard macro that draws
about 250 nW from one 1.62 to 1.98 V supply. It times a radio's duty-cycled wake-ups while
everything else is off. Three CMOS thyristor stages form a ring. Each stage's trigger node is
charged from 0 V by a mirrored nanoamp current into a MIM capacitor, and the stage flips
regeneratively when the node reaches the thyristor's trip voltage, with no comparator and no
crowbar current. The current comes from a self-biased Vgs/R reference, so the period follows R C
times a ratio of two NMOS thresholds. A 6-bit trim sets the master mirror ratio from 0.70 to 1.33,
and a Schmitt trigger restores the output edge for a standard cell. A 16-bit wake counter in
SystemVerilog, clocked by the oscillator, raises an interrupt every programmed number of periods,
and a timed real-number model of the oscillator stands in for the transistors in system
simulation. A trim search in SystemVerilog sets the trim code against a reference clock, on a
production tester or in the field against a radio's crystal clock, where its tracking mode
re-trims the running part one code at a time.

foyertimer_32k is the same macro at 32.768 kHz, the customary sleep clock of a real-time counter or
a radio's low-frequency clock, with the same pins, area, supply, trim law and output. It reuses
ft_iref, ft_trim and ft_schmitt cell for cell, and its ring, ft_ring_32k, keeps the leg current
and scales both capacitors and the trip device together. It draws about 285 nW. The datasheet's
section foyertimer_32k says which macro to choose.

![foyertimer macro, 186.2 by 231.7 um](doc/foyertimer_layout.png)

The macro is 186.2 by 231.7 um (43,143 um2). ft_ring, the core, runs along the bottom with
ft_schmitt in its lower left corner, and ft_iref (the resistor array at the left) and ft_trim
(the unit array at the right) sit above it. An SoC places it from its LEF abstract, which
obstructs every routing metal over the whole macro but its pins, because q0 and the trigger nodes
float while their stages charge.

| Pin | Direction | Layer and place | Description |
|---|---|---|---|
| vdd | supply | met2, top edge, x 166.4 to 168.4 | 1.62 to 1.98 V |
| vss | supply | met2, top edge, x 183.2 to 185.2 | ground |
| trim0 to trim5 | input | met2, top edge, x 123.1 to 140.6 in steps of 3.5 | Static trim code, trim5 is the MSB, rail levels; ratio r = 0.70 + 0.01 code |
| clk | output | met2, left edge, y 14.4 | Full-swing clock into one sky130_fd_sc_hd input |

```
            iref 10 nA          r x Iref             3 legs, r x Iref each
 ft_iref  ------------>  ft_trim  ------------>  ft_ring  ----- q0 ----->  ft_schmitt  --> clk
 Vgs/R, start-up,        NMOS master mirror     PMOS distribution,          CMOS Schmitt,
 gate-line boost         100 : 70 + code        3 thyristor stages,         buffer for a
                          trim5..trim0          3 MIM capacitors            sky130_fd_sc_hd input
```

The blocks pass currents rather than bias voltages. Each is one hand-written SPICE subcircuit in
`spice/` and one klayout.db script in `layout/`, and `layout/foyertimer.py` places the four and
draws the top-level routes. `make layout` writes the GDS of each block and of the macro,
`make extract` the extracted netlists and `make lef` the LEF abstract, all under `build/`. Every
whole-circuit row is simulated on the macro's flat C-only extraction, top-level wiring included.
The note on the layout (`doc/layout.rst`) has each block's floor plan, its matching and its route
capacitance.

| Block | Size (um) | Area (um2) | Drawn as |
|---|---|---|---|
| ft_iref | 89.2 by 122.2 | 10,900 | resistor array of 44 folded strips, PMOS composites ABBA |
| ft_trim | 65.2 by 149.4 | 9,744 | 5 by 47 array of self-cascode units, each group centred |
| ft_ring | 181.2 by 78.8 | 14,279 | common-centroid PMOS mirror over three stages and their MIMs |
| ft_ring_32k | 181.2 by 78.8 | 14,279 | ft_ring's drawing with the variant's capacitors and devices (`layout/ft_ring.py ... 32k`) |
| ft_schmitt | 19.6 by 7.5 | 147 | one row |
| foyertimer | 186.2 by 231.7 | 43,143 | the four blocks, routes with vss shields, supply spines |
| foyertimer_32k | 186.2 by 231.7 | 43,143 | the same floor plan around ft_ring_32k (`layout/foyertimer.py ... 32k`) |

The wake counter's ports and its handshake, and the model's, are in the datasheet.

## Results

The figures below come from `.ci/run` on a clean clone of commit 7b92b1a on 2026-12-25, which
took 25.9 minutes on 8 cores and runs `signoff run` on each configuration. Every transistor row
runs on the macro's flat C-only extraction (X), in the project's netlist of
`scripts/pex_netlist.py`. The reference start and loop rows run ft_iref with ft_trim as its load,
each from its own extraction. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and
cap high) and ff_hot (ff, 1.98 V, 70 C, res and cap low). The char bench runs each process corner
at 1.8 V and 27 C and sweeps 1.62 to 1.98 V and 0 to 70 C itself. The trim codes chosen by the fit
are 28 at tt, 55 at ss_cold and 4 at ff_hot.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| Frequency before trim, code 28 | 7.6 to 8.4 kHz | 8.019 kHz | 8.019 kHz | tt |
| Output edge, 10 to 90 %, at the load | at most 1.5 ns | 0.107 ns | 0.145 ns | ss_cold |
| Frequency sigma before trim, 30 mismatch samples | at most 5 % | 0.60 % | 0.60 % | tt |
| Frequency after trim, model's fit and code | 7.88 to 8.12 kHz | 8.013 kHz | 7.984 kHz | ss_cold |
| Supply sensitivity after trim | at most 3 %/V | 0.82 %/V | 1.02 %/V | ss_cold |
| Deviation after trim over 0 to 70 C and supply | at most 8 % | 3.28 % | 3.83 % | ff_hot |
| Trim reach below 8 kHz at code 0 | at least 0 % | 26.1 % | 4.99 % | ff_hot |
| Trim reach above 8 kHz at code 63 | at least 0 % | 32.0 % | 5.59 % | ss_cold |
| Trim coverage of corners plus three sigma (goal) | at least 0 | | 3.20 | all |
| Model period against transistors at the trim point | at most 0.3 % | 0.049 % | 0.049 % | tt |
| Model period against transistors, 1.62 or 1.98 V with 0 or 70 C | at most 2 % | 0.103 % | 0.103 % | tt |
| Total supply power | at most 500 nW (stretch 250) | 247.0 nW | 247.0 nW | tt |
| Blocks' power, each from its own extraction, against the macro's (own row) | at most 1 % | 0.05 % | 0.05 % | tt |
| Start-up from a 100 us supply ramp | at most 2 ms | 0.715 ms | 0.798 ms | ss_cold |
| Time until every period is within 0.1 % (own row) | at most 2 ms | 0.964 ms | 0.964 ms | tt |
| Settled period over a one-stage-on start (own row) | 0.95 to 1.05 | 1.000 | 1.000 | all |
| Reference start from zero current, start-up timer discharged, to 95 % | at most 500 us | 285 us | 330 us | ff_hot |
| Reference loop phase margin | at least 45 deg | 73.8 deg | 73.8 deg | ss_cold |
| Thyristor PMOS leakage into n, 70 C, 1.98 V (own row) | at most 0.5 % of Ileg | 2.1e-5 % | 4.1e-5 % | ff_hot |
| Period jitter, rms, estimate from .noise (stretch) | at most 0.1 % | 0.057 % | 0.057 % | tt |
| Counter bench failures around the model | 0 | 0 | | |
| Counter bench checks made | at least 100 | 869499 | | |
| Counter outputs unknown after reset | 0 | 0 | | |
| Counter setup slack, 5 % derate | at least 0 ns | | 8.419 ns | slow |
| Counter hold slack, 5 % derate | at least 0 ns | | 0.179 ns | fast |
| Counter derate applied by the flow | at least 5 % | | 5.000 % | both |
| Counter router violations | 0 | | 0 | |

The model rows compare the timed model in Icarus with char's transistor periods at each corner,
and the counter rows come from the counter's bench in Icarus around the model and from the stock
OpenROAD flow's routed layout (slow: ss, 1.60 V, -40 C; fast: ff, 1.95 V, -40 C). The power of
each block is in the datasheet: 54.1 nW in ft_iref, 188.3 nW in ft_ring, 5.0 nW in ft_schmitt and
0.003 nW in ft_trim, which only sinks current. The leakage share is below the simulator's current
resolution, so only its pass is meaningful.

The trim search's own rows in `signoff/foyertimer.toml`, from the same run. search_cosim runs the
RTL in Icarus inside ngspice on the macro's extraction (4 MHz reference, 4 periods or 2,000 counts,
1 ms of settling at each code, 4,000 reference cycles), each corner at its own supply and
temperature, so ss_cold and ff_hot show a re-trim at 0 C and 70 C. code_step steps the macro
between codes 0 and 63 and counts 4 periods from the first rising edge 1 ms after the step.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Frequency after the full search (code found) | 7.92 to 8.08 kHz | 8.0157 (28) | 7.9982 (56) | 7.9695 (7) |
| Search time | | 12.505 ms | 12.744 ms | 12.255 ms |
| Frequency after a tracking re-trim from code 30 (code found) | 7.92 to 8.08 kHz | 8.0157 (28) | | |
| Largest trim step during the tracking re-trim | at most 1 | 1 | | |
| Count error 1 ms after the largest code step | at most 0.05 % | 0.0007 % | 0.0035 % | 0.0023 % |
| Bench failures around the model, both targets and modes, 1 to 32 MHz | 0 | 0 | | |
| Bench checks made | at least 100 | 11083 | | |
| Outputs unknown after reset | 0 | 0 | | |
| Flow setup slack at 32 MHz, 5 % derate, slow / fast corner | at least 0 ns | 7.959 / 9.453 ns | | |
| Flow hold slack, 5 % derate, slow / fast corner | at least 0 ns | 0.134 / 0.105 ns | | |
| Derate applied by the flow | at least 5 % | 5.000 % | | |
| Flow router violations | 0 | 0 | | |

The macros' own configurations and the blocks' own rows, all on their extractions:

| Configuration | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| foyertimer_macro | Area of the bounding box | at most 45,000 um2 | 43,143 um2 | | |
| foyertimer_macro | Macro alone at code 28, untrimmed | 6.0 to 10.3 kHz | 8.019 | 6.355 | 9.837 |
| ft_iref | Reference current into ft_trim at code 28 | 9.0 to 10.5 nA | 9.886 | 9.420 | 9.448 |
| ft_trim | Mirror ratio at code 0 | 0.665 to 0.74 | 0.7031 | 0.7025 | 0.7043 |
| ft_trim | Mirror ratio at code 63 | 1.265 to 1.405 | 1.3369 | 1.3357 | 1.3380 |
| ft_ring | ft_ring alone at 9.8 nA | 6.2 to 10.8 kHz | 8.075 | 6.697 | 10.291 |
| ft_ring | Largest stage flip over the period | at most 1 % | 0.607 % | 0.496 % | 0.911 % |
| ft_ring_32k | ft_ring_32k alone at 9.8 nA | 26.3 to 47.5 kHz | 33.04 | 27.66 | 41.38 |
| ft_ring_32k | Largest stage flip over the period | at most 1 % | 0.660 % | 0.559 % | 0.938 % |
| foyertimer_32k_macro | Area of the bounding box | at most 43,143 um2 | 43,143 um2 | | |
| foyertimer_32k_macro | Macro alone at code 28, untrimmed | 24.6 to 41.8 kHz | 32.79 | 26.23 | 39.49 |
| ft_schmitt | Rising threshold | 1.08 to 1.33 V | 1.230 | 1.148 | 1.293 |
| ft_schmitt | Falling threshold | 0.22 to 0.54 V | 0.379 | 0.269 | 0.476 |
| ft_schmitt | Hysteresis | 0.69 to 0.97 V | 0.851 | 0.879 | 0.817 |

Each block's configuration has zero DRC errors in KLayout and Magic and an LVS match in netgen, and
each macro's configuration adds the flat LVS of the whole macro and its LEF. The planted faults are all
caught: a trim base leg of 60 units, drawn and written alike, once against freq_typ and once
against trim_freq through the model's code, and in ft_trim's own row; a start-up pull-down gated
from the wrong node, drawn and written alike (iref_start); an irq cleared on the level of irq_clr
rather than its rise (counter_bench); the trim search's successive-approximation bit kept on the
wrong side of the compare (search_bench); the search's settling counted in 8 oscillator edges
rather than reference cycles (search_bench); a via left out of leg 1's cascode gate (ft_ring's
LVS); ft_ring_32k's trip device drawn at the 8 kHz length (its LVS); and the trim0 and trim1 pins
crossed (each macro's LVS).

The 32.768 kHz macro's rows in `signoff/foyertimer_32k.toml`, from the locked
`signoff/foyertimer_32k.limits.toml` and the project's own, all on its flat extraction, from
the same CI run (SIGNOFF PASS). The fit chose code 28
at tt, 55 at ss_cold and 5 at ff_hot.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| Frequency before trim, code 28 | 31.13 to 34.41 kHz | 32.786 kHz | 32.786 kHz | tt |
| Output edge, 10 to 90 %, at the load | at most 1.5 ns | 0.096 ns | 0.131 ns | ss_cold |
| Frequency sigma before trim, 30 mismatch samples | at most 5 % | 0.58 % | 0.58 % | tt |
| Frequency after trim, model's fit and code | 32.276 to 33.260 kHz | 32.782 kHz | 32.865 kHz | ss_cold |
| Supply sensitivity after trim | at most 3 %/V | 0.83 %/V | 1.20 %/V | ss_cold |
| Deviation after trim over 0 to 70 C and supply | at most 8 % | 4.05 % | 4.82 % | ff_hot |
| Trim reach below 32.768 kHz at code 0 | at least 0 % | 26.3 % | 5.95 % | ff_hot |
| Trim reach above 32.768 kHz at code 63 | at least 0 % | 31.9 % | 6.12 % | ss_cold |
| Trim coverage of corners plus three sigma (goal) | at least 0 | | 4.22 | all |
| Model period against transistors at the trim point | at most 0.3 % | 0.038 % | 0.038 % | tt |
| Model period against transistors, 1.62 or 1.98 V with 0 or 70 C | at most 2 % | 0.050 % | 0.072 % | ss_cold |
| Total supply power | at most 500 nW (stretch 250) | 285.3 nW | 285.3 nW | tt |
| Blocks' power against the macro's (own row) | at most 1 % | 0.21 % | 0.21 % | tt |
| Start-up from a 100 us supply ramp | at most 2 ms | 0.582 ms | 0.625 ms | ff_hot |
| Time until every period is within 0.1 % (own row) | at most 2 ms | 0.945 ms | 0.976 ms | ff_hot |
| Settled period over a one-stage-on start (own row) | 0.95 to 1.05 | 1.000 | 1.000 | all |
| Thyristor PMOS leakage into n, 70 C, 1.98 V (own row) | at most 0.5 % of Ileg | 2.1e-5 % | 4.1e-5 % | ff_hot |
| Period jitter, rms, estimate from .noise (stretch) | at most 0.1 % | 0.079 % | 0.079 % | tt |
| Frequency after the trim search, 16 periods, 1 ms settling (own row; code found) | 32.440 to 33.096 kHz | 32.805 (28) | 32.710 (9) | ff_hot |

The power stretch row is missed by 35 nW and stays printed as a stretch; the datasheet gives the
budget and the levers tried. The jitter stretch is met. foyertimer_32k_macro.toml checks the
macro's DRC, flat LVS and LEF, its area of 43,143 um2 (at most the 8 kHz macro's) and its clock at
code 28 (24.6 to 41.8 kHz), and ft_ring_32k.toml the new ring's DRC, LVS, its frequency alone at
9.8 nA and its flip time. The planted slip of the new ring (its trip device drawn at the 8 kHz
length, L 4) is caught by its LVS.

`signoff/crossings.toml` keeps the crossings that needed a row, on each macro's extraction. The
figures are from the same CI run:

| Row | Limit | 8 kHz | 32.768 kHz | Corner |
|---|---|---|---|---|
| Trim reach below the target at code 0 | at least 0 % | 2.07 % | 3.11 % | ss, res and cap low, 1.8 V, 27 C |
| Trim reach above the target at code 63 | at least 0 % | 2.00 % | 2.51 % | ff, res and cap high, 1.8 V, 27 C |
| Frequency sigma, 30 samples | at most 5 % | 0.60 % | 0.58 % | tt |
| Coverage of both crossings plus three sigma (goal) | at least 0 | 0.21 | 0.78 | |
| Reference start from zero current, start-up timer discharged, to 95 % | at most 500 us | 426 us | | ff, res and cap high, 1.98 V, 70 C |
| Deviation after trim | at most 8 % | 6.39 % | 7.23 % | sf, 1.8 V, 27 C, swept |

The other crossings were run outside CI by `make crossings` on both macros' extractions, and the
note on the crossings records each figure. The reference rows are not repeated for the 32.768 kHz
macro, whose ft_iref and ft_trim are those of the 8 kHz macro.

Every row of the specification and every own row of the trim search is met on both extracted
macros. Both stretch rows of the 8 kHz macro are met, power by 2.9 nW. Of the 32.768 kHz macro's,
the jitter stretch is met and the power stretch (250 nW) is missed at 285.3 nW. `signoff/pending`
is empty.

## Use

Two commands do everything on a fresh machine:

    make typical      # the macro at the typical corner: prints freq_khz, edge_ns and total_nw
    bash .ci/run      # installs what it needs, builds, runs the tests and the whole sign-off

`.ci/run` took 25.9 minutes on 8 cores. It prints each configuration's wall time.

`make test` runs the project's own tests alone (pytest; it reads the extractions, so `make layout
extract lef` comes first), and `make signoff` the sign-off alone. `make layout_png` draws the
pictures of ft_ring and of the macro, and `make crossings` reruns the crossings outside CI.
`make counter_tb` runs the counter's bench, `make flow` the counter's flow and `make search_flow`
the trim search's flow by hand. `make search_tb` runs the trim search's bench around the model,
`make search_cosim` the search on the macro at tt, and `make code_step` the code step bench at
the three corners.
`make power_budget` runs the power bench at tt and budgets the ring's and the restorer's power from
the loads of the macro's netlist, with the levers on q and qb, outside CI (the note Power budget
of the ring and the restorer).
`make trim_curve` measures the period at nine trim codes at tt, ss_cold and ff_hot outside CI and
writes `doc/data/trim_curve.csv`. `make plots` draws the datasheet's plots in doc/ from that file,
the char records of a sign-off run (`CHAR_RUN`) and a run of the startup bench at tt
(`STARTUP_RUN`). It needs matplotlib (`python3 -m pip install matplotlib`), which CI does not
install, because CI draws no plots.

## Sign-off

The project needs `signoff`, the sign-off tool installed on these machines (`signoff help`). It runs
every bench of each configuration at each corner, with a fixed-seed mismatch run, holds each figure
to its limits, and plants the faults listed there. The last line of each run is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in
`signoff/pending`, which `.ci/run` prints.

| Configuration | What it signs off |
|---|---|
| `signoff/foyertimer.toml` | The specification's rows (from the locked `signoff/foyertimer.limits.toml`) and the project's own, on the macro's extraction |
| `signoff/foyertimer_macro.toml` | The macro's DRC, flat LVS and LEF, its area (at most 45,000 um2) and its clock at code 28 at every corner |
| `signoff/foyertimer_32k.toml` | The 32.768 kHz macro's rows (from the locked `signoff/foyertimer_32k.limits.toml`) and the project's own, on its extraction |
| `signoff/foyertimer_32k_macro.toml` | The 32.768 kHz macro's DRC, flat LVS and LEF, its area (at most 43,143 um2) and its clock at code 28 |
| `signoff/ft_iref.toml`, `ft_trim.toml`, `ft_ring.toml`, `ft_ring_32k.toml`, `ft_schmitt.toml` | Each block's DRC in KLayout and Magic, LVS, and its rows on the block alone |
| `signoff/crossings.toml` | The crossings of process and passives that needed a row |

The project's extracted netlists (`scripts/pex_netlist.py`) are Magic's with two kinds of change:
every res_xhigh_po length carries the corner's `xhigh_tc`, which restores the temperature and
sheet coefficient that ngspice drops, and identical parallel units and series resistor strips are
merged, so that the macro simulates about as fast as its schematic with the mismatch of its real
units.

The simulator settings in the configurations apply to every run: gmin 1e-15 (the default 1e-12 S
across each junction is a leak of the order of the signal at 10 nA), rshunt 1e12 (keeps the kit's
voltage-dependent res_xhigh_po body out of false operating points) and Gear integration. rshunt
does not remove every false point, so each deck that starts from an operating point finds it by
source stepping alone (`.options gminsteps=0 noopiter`), which follows the solution up from every
supply at zero. iref_start and iref_current start from their zero-current state with `uic` and
solve none.

## Files

    spice/      one block a file, foyertimer.spice (connectivity only) and the nominal
                xhigh_tc that LVS reads
    layout/     one klayout.db script a block, drawing.py (the kit's layers and the drawing
                primitives they share), foyertimer.py (the macro), lef.sh (its LEF abstract) and
                picture.py (the pictures)
    benches/    plain ngspice decks: osc, power (total and by block), startup, iref_start,
                iref_loop, jitter, code_step (a step between codes 0 and 63), reach (codes 0
                and 63) and each block's own row (iref_current, trim_ratio, ring_period,
                schmitt_thresholds), and the same decks for foyertimer_32k named *_32k.sp;
                crossings_all.toml and crossings_all_32k.toml (one for each macro, with the
                corners of crossings_corners.toml) and
                trim_curve.toml, the configurations that make crossings and make trim_curve run
                outside CI
    scripts/    char.py (the trim fit, the after-trim rows and the model's agreement),
                pex_netlist.py (the project's extracted netlists), startup and jitter
                post-processing, counter_tb.py and search_tb.py (the counter's and the trim
                search's benches, through icarus_bench.py), flow_figures.py (the flow's
                slacks and violations), step_study.py (the maximum-step study), trim_curve.py
                (periods at nine codes), search_cosim.py (the trim search on the macro),
                code_step.py (periods after the largest code step), power_budget.py (the
                power budget from the macro's loads), spice_netlist.py (the netlist reader
                that it and the jitter split share) and flip_time.py (the ring's flip time)
    model/      ft_osc_model.sv, the timed oscillator model, and ft_trim_fit.sv, the trim fit and
                code choice, each with the runner that char.py calls in Icarus
    rtl/        ft_wake_counter.sv, the wake counter, and ft_trim_search.sv, the trim search
    tb/         the self-checking benches and reset tests of the counter and the trim search,
                and the trim search's wrapper for the run on the macro
    flow/       the stock OpenROAD flow of the counter and the trim search: config.mk, each
                design's settings and SDC, and run.sh
    signoff/    configurations, the locked limits copy, pending
    tests/      pytest tests, their inputs in tests/cases, planted faults in tests/faults
    doc/        datasheet, design review, design failures, layout, crossings, logic flow,
                maximum step study, power budget; the datasheet's plots, their scripts in
                doc/plots and their measured data in doc/data
