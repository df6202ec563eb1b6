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
simulation.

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
| ft_schmitt | 19.6 by 7.5 | 147 | one row |
| foyertimer | 186.2 by 231.7 | 43,143 | the four blocks, routes with vss shields, supply spines |

The wake counter's ports and its handshake, and the model's, are in the datasheet.

## Results

RESULTS

## Use

Two commands do everything on a fresh machine:

    make typical      # the macro at the typical corner: prints freq_khz, edge_ns and total_nw
    bash .ci/run      # installs what it needs, builds, runs the tests and the whole sign-off

`make test` runs the project's own tests alone (pytest; it reads the extractions, so `make layout
extract lef` comes first), and `make signoff` the sign-off alone. `make layout_png` draws the
pictures of ft_ring and of the macro, and `make crossings` reruns the crossings outside CI.
`make counter_tb` runs the counter's bench and `make flow` the counter's flow by hand.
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
| `signoff/ft_iref.toml`, `ft_trim.toml`, `ft_ring.toml`, `ft_schmitt.toml` | Each block's DRC in KLayout and Magic, LVS, and one row on the block alone |
| `signoff/crossings.toml` | The crossings of process and passives that needed a row |

The project's extracted netlists (`scripts/pex_netlist.py`) are Magic's with two kinds of change:
every res_xhigh_po length carries the corner's `xhigh_tc`, which restores the temperature and
sheet coefficient that ngspice drops, and identical parallel units and series resistor strips are
merged, so that the macro simulates about as fast as its schematic with the mismatch of its real
units.

The simulator settings in the configurations apply to every run: gmin 1e-15 (the default 1e-12 S
across each junction is a leak of the order of the signal at 10 nA), rshunt 1e12 (keeps the kit's
voltage-dependent res_xhigh_po body out of false operating points) and Gear integration.

## Files

    spice/      one block a file, foyertimer.spice (connectivity only) and the nominal
                xhigh_tc that LVS reads
    layout/     one klayout.db script a block, foyertimer.py (the macro), lef.sh (its LEF
                abstract) and picture.py (the pictures)
    benches/    plain ngspice decks: osc, power (total and by block), startup, iref_start,
                iref_loop, jitter, reach (codes 0 and 63) and each block's own row (iref_current,
                trim_ratio, ring_period, schmitt_thresholds); crossings_all.toml and
                trim_curve.toml, the configurations that make crossings and make trim_curve run
                outside CI
    scripts/    char.py (the trim fit, the after-trim rows and the model's agreement),
                pex_netlist.py (the project's extracted netlists), startup and jitter
                post-processing, counter_tb.py (the counter's bench), flow_figures.py (the flow's
                slacks and violations), step_study.py (the maximum-step study), trim_curve.py
                (periods at nine codes)
    model/      ft_osc_model.sv, the timed oscillator model, and ft_trim_fit.sv, the trim fit and
                code choice, each with the runner that char.py calls in Icarus
    rtl/        ft_wake_counter.sv, the wake counter
    tb/         the counter's self-checking bench and reset test
    flow/       the counter's stock OpenROAD flow: config.mk, SDC and run.sh
    signoff/    configurations, the locked limits copy, pending
    tests/      pytest tests, their inputs in tests/cases, planted faults in tests/faults
    doc/        datasheet, design review, design failures, layout, crossings, counter flow,
                maximum step study; the datasheet's plots, their scripts in doc/plots and their
                measured data in doc/data
