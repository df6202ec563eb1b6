# foyertimer

foyertimer is an 8 kHz sleep-timer oscillator for SKY130, drawing about 240 nW from one 1.62 to 1.98 V
supply. It times a radio's duty-cycled wake-ups while everything else is off. Three CMOS thyristor
stages form a ring. Each stage's trigger node is charged from 0 V by a mirrored nanoamp current into a
MIM capacitor, and the stage flips regeneratively when the node reaches the thyristor's trip voltage,
with no comparator and no crowbar current. The current comes from a self-biased Vgs/R reference, so the
period follows R C times a ratio of two NMOS thresholds. A 6-bit trim sets the master mirror ratio from
0.70 to 1.33, and a Schmitt trigger restores the output edge for a standard cell.

```
            iref 10 nA          r x Iref             3 legs, r x Iref each
 ft_iref  ------------>  ft_trim  ------------>  ft_ring  ----- q0 ----->  ft_schmitt  --> clk
 Vgs/R, start-up,        NMOS master mirror     PMOS distribution,          CMOS Schmitt,
 gate-line boost         100 : 70 + code        3 thyristor stages,         buffer for a
                          trim5..trim0          3 MIM capacitors            sky130_fd_sc_hd input
```

The blocks pass currents rather than bias voltages. Each is one hand-written SPICE subcircuit in
`spice/`, and `spice/foyertimer.spice` connects them.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one domain |
| trim0 to trim5 | input | Static trim code, trim5 is the MSB, rail levels; ratio r = 0.70 + 0.01 code |
| clk | output | Full-swing clock into one sky130_fd_sc_hd input |

## Results

Every figure below is from the schematic with estimated wire loads (no block is drawn yet), taken by
`signoff run signoff/foyertimer.toml` on 2026-12-25 at the corners tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, 0 C, res and cap high) and ff_hot (ff, 1.98 V, 70 C, res and cap low). The char bench runs each
process corner at 1.8 V and 27 C and sweeps 1.62 to 1.98 V and 0 to 70 C itself.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Frequency before trim, code 28 | 7.6 to 8.4 kHz | 8.012 kHz | tt |
| Output edge, 10 to 90 %, at the load | at most 1.5 ns | 0.153 ns | ss_cold |
| Frequency sigma before trim, 30 mismatch samples | at most 5 % | 0.53 % | tt |
| Frequency after trim, model's fit and code | 7.88 to 8.12 kHz | 8.017 kHz | ff_hot (codes 28, 56, 4) |
| Supply sensitivity after trim | at most 3 %/V | 1.02 %/V | ff_hot |
| Deviation after trim over 0 to 70 C and supply | at most 8 % | 5.15 % | ff_hot |
| Trim reach below 8 kHz at code 0 | at least 0 % | 4.49 % | ff_hot |
| Trim reach above 8 kHz at code 63 | at least 0 % | 5.31 % | ss_cold |
| Trim coverage of corners plus three sigma | at least 0 | 2.91 | all |
| Total supply power | at most 500 nW (stretch 250) | 243.9 nW | tt |
| Start-up from a 100 us supply ramp | at most 2 ms | 0.748 ms | ss_cold |
| Settled period after power-up over a one-stage-on start | 0.95 to 1.05 | 1.0003 | tt |
| Reference start from zero current, to 95 % | at most 500 us | 435 us | ff_hot |
| Reference loop phase margin | at least 45 deg | 71.8 deg | tt |
| Thyristor PMOS leakage into the charging node, 70 C, 1.98 V | at most 0.5 % of Ileg | 4.2e-5 % | ff_hot |
| Period jitter, rms, estimate from .noise | at most 0.1 % (stretch) | 0.057 % | tt |

Not built yet, and listed in `signoff/pending`: the timed real-number model and its two agreement
rows, the wake counter with its bench, reset test and flow, the ft_ring layout with its extracted
runs, and the crossings outside CI.

## Use

Two commands do everything on a fresh machine:

    make typical      # the oscillator at the typical corner: prints freq_khz, edge_ns and total_nw
    bash .ci/run      # installs what it needs, builds, runs the tests and the whole sign-off

`make test` runs the project's own tests alone (pytest), and `make signoff` the sign-off alone.

## Sign-off

The project needs `signoff`, the sign-off tool installed on these machines (`signoff help`). It runs
every bench of `signoff/foyertimer.toml` at each corner, with a fixed-seed mismatch run, holds each
figure to the specification's limits in `signoff/foyertimer.limits.toml`, and plants the faults listed
there. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed stands in `signoff/pending`, which `.ci/run` prints.

The simulator settings in the configuration apply to every run: gmin 1e-15 (the default 1e-12 S
across each junction is a leak of the order of the signal at 10 nA), rshunt 1e12 (keeps the kit's
voltage-dependent res_xhigh_po body out of false operating points) and Gear integration.

## Files

    spice/      one block a file, and the top level foyertimer.spice
    benches/    plain ngspice decks: osc (also power), startup, iref_start, iref_loop, jitter
    scripts/    char.py (the trim fit and the after-trim rows), startup and jitter post-processing
    model/      ft_trim_fit.sv, the trim fit and code choice run in Icarus by char.py
    signoff/    configuration, the locked limits copy, pending
    tests/      pytest tests, their inputs in tests/cases, planted faults in tests/faults
    doc/        design review, design failures
