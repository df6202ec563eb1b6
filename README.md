# foyertimer

foyertimer is an 8 kHz sleep-timer oscillator for SKY130, drawing about 250 nW from one 1.62 to 1.98 V
supply. It times a radio's duty-cycled wake-ups while everything else is off. Three CMOS thyristor
stages form a ring. Each stage's trigger node is charged from 0 V by a mirrored nanoamp current into a
MIM capacitor, and the stage flips regeneratively when the node reaches the thyristor's trip voltage,
with no comparator and no crowbar current. The current comes from a self-biased Vgs/R reference, so the
period follows R C times a ratio of two NMOS thresholds. A 6-bit trim sets the master mirror ratio from
0.70 to 1.33, and a Schmitt trigger restores the output edge for a standard cell. A 16-bit wake
counter in SystemVerilog, clocked by the oscillator, raises an interrupt every programmed number of
periods, and a timed real-number model of the oscillator stands in for the transistors in system
simulation. The datasheet (`doc/datasheet.rst`) has the pins, the figures over the corners, the
trim procedure and the counter's handshake.

```
            iref 10 nA          r x Iref             3 legs, r x Iref each
 ft_iref  ------------>  ft_trim  ------------>  ft_ring  ----- q0 ----->  ft_schmitt  --> clk
 Vgs/R, start-up,        NMOS master mirror     PMOS distribution,          CMOS Schmitt,
 gate-line boost         100 : 70 + code        3 thyristor stages,         buffer for a
                          trim5..trim0          3 MIM capacitors            sky130_fd_sc_hd input
```

The blocks pass currents rather than bias voltages. Each is one hand-written SPICE subcircuit in
`spice/`, and `spice/foyertimer.spice` connects them. ft_ring, the core, is drawn by the klayout.db
script `layout/ft_ring.py` (`make layout` writes `build/gds/ft_ring.gds`), and every run of the
whole circuit simulates it from its C-only extraction. The other three blocks are simulated as
schematics with estimated wire loads.

![ft_ring layout, 181.2 by 78.8 um](doc/ft_ring_layout.png)

The picture is made from the GDS by `make layout_png`. The mirror array is at the top, the three
stages below it, with their MIM capacitors over the stage row. The note on the ft_ring layout
has the floor plan, the common-centroid order and the route capacitance.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one domain |
| trim0 to trim5 | input | Static trim code, trim5 is the MSB, rail levels; ratio r = 0.70 + 0.01 code |
| clk | output | Full-swing clock into one sky130_fd_sc_hd input |

The wake counter's ports (clk, rst_n, en, interval, running, irq, irq_clr, irq_ack, overrun and
count_gray) and its handshake are in the datasheet.

## Results

The figures below come from `.ci/run` on a clean clone of commit 56121b1 on 2026-12-25, which
runs `signoff run` on each configuration. In every transistor row ft_ring is simulated from its
C-only extraction and ft_iref, ft_trim and ft_schmitt from their schematics with estimated wire
loads. The corners are tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, 0 C, res and cap high) and ff_hot (ff, 1.98 V, 70 C, res and cap low).
The char bench runs each process corner at 1.8 V and 27 C and sweeps 1.62 to 1.98 V and 0 to 70 C
itself. The trim codes chosen by the fit are 28 at tt, 55 at ss_cold and 4 at ff_hot.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| Frequency before trim, code 28 | 7.6 to 8.4 kHz | 8.018 kHz | 8.018 kHz | tt |
| Output edge, 10 to 90 %, at the load | at most 1.5 ns | 0.110 ns | 0.153 ns | ss_cold |
| Frequency sigma before trim, 30 mismatch samples | at most 5 % | 0.59 % | 0.59 % | tt |
| Frequency after trim, model's fit and code | 7.88 to 8.12 kHz | 8.013 kHz | 7.976 kHz | ss_cold |
| Supply sensitivity after trim | at most 3 %/V | 0.64 %/V | 0.87 %/V | ss_cold |
| Deviation after trim over 0 to 70 C and supply | at most 8 % | 2.96 % | 3.50 % | ff_hot |
| Trim reach below 8 kHz at code 0 | at least 0 % | 26.1 % | 4.87 % | ff_hot |
| Trim reach above 8 kHz at code 63 | at least 0 % | 32.0 % | 5.48 % | ss_cold |
| Trim coverage of corners plus three sigma (goal) | at least 0 | | 3.10 | all |
| Model period against transistors at the trim point | at most 0.3 % | 0.056 % | 0.056 % | tt |
| Model period against transistors, 1.62 or 1.98 V with 0 or 70 C | at most 2 % | 0.079 % | 0.079 % | tt |
| Total supply power | at most 500 nW (stretch 250) | 249.3 nW | 249.3 nW | tt |
| Blocks' power against the total (own row) | at most 1 % | 0.006 % | 0.006 % | tt |
| Start-up from a 100 us supply ramp | at most 2 ms | 0.652 ms | 0.718 ms | ff_hot |
| Time until every period is within 0.1 % (own row) | at most 2 ms | 0.900 ms | 0.920 ms | ff_hot |
| Settled period over a one-stage-on start (own row) | 0.95 to 1.05 | 1.000 | 1.000 | all |
| Reference start from zero current, to 95 % | at most 500 us | 279 us | 321 us | ff_hot |
| Reference loop phase margin | at least 45 deg | 73.1 deg | 73.1 deg | tt |
| Thyristor PMOS leakage into n, 70 C, 1.98 V (own row) | at most 0.5 % of Ileg | 2.1e-5 % | 4.1e-5 % | ff_hot |
| Period jitter, rms, estimate from .noise (stretch) | at most 0.1 % | 0.057 % | 0.057 % | tt |
| Counter bench failures around the model | 0 | 0 | | |
| Counter bench checks made | at least 100 | 869488 | | |
| Counter outputs unknown after reset | 0 | 0 | | |
| Counter setup slack, 5 % derate | at least 0 ns | | 8.419 ns | slow |
| Counter hold slack, 5 % derate | at least 0 ns | | 0.179 ns | fast |
| Counter derate applied by the flow | at least 5 % | | 5.000 % | both |
| Counter router violations | 0 | | 0 | |

The model rows compare the timed model in Icarus with char's transistor periods at each corner,
and the counter rows come from the counter's bench in Icarus around the model and from the stock
OpenROAD flow's routed layout (slow: ss, 1.60 V, -40 C; fast: ff, 1.95 V, -40 C). The power of
each block is in the datasheet: 55.6 nW in ft_iref, 188.7 nW in ft_ring, 4.9 nW in ft_schmitt
and 0.003 nW in ft_trim, which only sinks current. The leakage share is below the simulator's
current resolution, so only its pass is meaningful.
The settling row holds the bias lines, which keep the first periods short for about a millisecond
after start-up, to the 2 ms start-up allowance, so a wake counter enabled after start-up counts
periods within 0.1 %.

`signoff/ft_ring.toml` signs off the drawn core alone: zero DRC errors in KLayout and Magic, an LVS
match in netgen, and its own row, the frequency of ft_ring alone at 9.8 nA into the Schmitt trigger
and its load, 6.2 to 10.8 kHz, met at 8.03 kHz (tt), 6.66 kHz (ss_cold) and 10.23 kHz (ff_hot) on
the extraction. The layout is 14279 um2.

`signoff/crossings.toml` keeps the crossings that needed a row, all run with the extracted ring:

| Row | Limit | Figure | Corner |
|---|---|---|---|
| Trim reach below 8 kHz at code 0 | at least 0 % | 2.16 % | ss, res and cap low, 1.8 V, 27 C |
| Trim reach above 8 kHz at code 63 | at least 0 % | 2.15 % | ff, res and cap high, 1.8 V, 27 C |
| Frequency sigma, 30 samples | at most 5 % | 0.59 % | tt |
| Coverage of both crossings plus three sigma (goal) | at least 0 | 0.38 | |
| Reference start from zero current | at most 500 us | 414 us | ff, res and cap high, 1.98 V, 70 C |
| Deviation after trim | at most 8 % | 6.04 % | sf, 1.8 V, 27 C, swept |

Every other crossing was run once outside CI by `make crossings`, and the note on the crossings
records each figure. All met their rows.

Nothing is pending, and every row of the specification is met. Both stretch rows are met, power
by a narrow 0.7 nW.

## Use

Two commands do everything on a fresh machine:

    make typical      # the oscillator at the typical corner: prints freq_khz, edge_ns and total_nw
    bash .ci/run      # installs what it needs, builds, runs the tests and the whole sign-off

`make test` runs the project's own tests alone (pytest), and `make signoff` the sign-off alone.
`make layout` draws ft_ring, `make layout_png` its picture, and `make crossings` reruns the
crossings outside CI (about 5 minutes on 8 cores). `make counter_tb` runs the counter's bench and
`make flow` the counter's flow by hand. `.ci/run` took 14 to 18 minutes on 8 cores.
`make trim_curve` measures the period at nine trim codes at tt, ss_cold and ff_hot outside CI
(about 7 minutes on 2 cores) and writes `doc/data/trim_curve.csv`. `make plots` draws the
datasheet's plots in doc/ from that file, the char records of a sign-off run (`CHAR_RUN`) and a
run of the startup bench at tt (`STARTUP_RUN`). It needs matplotlib
(`python3 -m pip install matplotlib`), which CI does not install, because CI draws no plots.

## Sign-off

The project needs `signoff`, the sign-off tool installed on these machines (`signoff help`). It runs
every bench of each configuration at each corner, with a fixed-seed mismatch run, holds each figure
to its limits, and plants the faults listed there. `signoff/foyertimer.toml` holds the
specification's rows (from the locked `signoff/foyertimer.limits.toml`), `signoff/ft_ring.toml` the
drawn core's checks and `signoff/crossings.toml` the crossings. The last line of each run is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in
`signoff/pending`, which `.ci/run` prints. In the run above all three configurations end SIGNOFF
PASS. The five planted faults are caught: a trim base leg of 60 units, once against freq_typ and
once against trim_freq through the model's code, which runs out at 63 at ss_cold (7.86 kHz), a
start-up pull-down gated from the wrong node (iref_start), an irq cleared on the level of irq_clr
rather than its rise (counter_bench), and a via left out of leg 1's cascode gate in the layout
(LVS).

The simulator settings in the configuration apply to every run: gmin 1e-15 (the default 1e-12 S
across each junction is a leak of the order of the signal at 10 nA), rshunt 1e12 (keeps the kit's
voltage-dependent res_xhigh_po body out of false operating points) and Gear integration.

## Files

    spice/      one block a file, and the top level foyertimer.spice
    layout/     ft_ring.py (the drawn core) and ft_ring_png.py (its picture)
    benches/    plain ngspice decks: osc, power (by block), startup, iref_start, iref_loop, jitter,
                ring_period (ft_ring alone), reach (codes 0 and 63); crossings_all.toml and
                trim_curve.toml, the configurations that make crossings and make trim_curve run
                outside CI
    scripts/    char.py (the trim fit, the after-trim rows and the model's agreement), startup and
                jitter post-processing, counter_tb.py (the counter's bench), flow_figures.py (the
                flow's slacks and violations), step_study.py (the maximum-step study),
                trim_curve.py (periods at nine codes)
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
