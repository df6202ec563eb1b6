Wake counter flow
=================

ft_wake_counter is placed and routed by the stock OpenROAD-flow-scripts on the sky130hd platform.
``flow/run.sh WORK_DIR`` runs the flow from synthesis to the final database and GDS in a clean
work folder, then times the routed design once at the slow corner and once at the fast corner and
prints the six figures of the counter_flow bench. ``make flow`` runs it into ``build/flow``, and
the sign-off runs it as the command bench counter_flow into ``build/counter_flow``. The flow's
results, logs and reports stay in the work folder and are never committed.

Files
-----

==========================  ================================================================
File                        Contents
==========================  ================================================================
flow/config.mk              Design, corners, floorplan, repair and legalisation hooks
flow/ft_wake_counter.sdc    Clock, derate, drive, load and the always-on port bounds
flow/padding.tcl            conb_1 placement padding, sourced before every legalisation
flow/corner_timing.tcl      One corner's timing of the routed design
flow/run.sh                 The flow, both corner sessions and the figures
scripts/flow_figures.py     Reads the router's log and report and both timing logs
==========================  ================================================================

Settings
--------

=======================  ====================================  =====================================
Setting                  Value                                 Reason
=======================  ====================================  =====================================
Front end                read_slang (SYNTH_HDL_FRONTEND)       The RTL is SystemVerilog
Clock                    50 us                                 The oscillator runs as fast as
                                                               74 us over trim and corners
Derate                   0.95 early, 1.05 late, cells and      On-chip variation, in the SDC so
                         nets, data and clock                  that every repair step sees it
Slow corner              ss, 1.60 V, -40 C                     0.13 ns slower than ss at 100 C on
                                                               the worst path at 1.60 V
Fast corner              ff, 1.95 V, -40 C                     The kit's fastest view
Floorplan                35 % utilisation, square,             87 by 87 um die for 201 cells,
                         placement density 0.55                with room for hold buffers
HOLD_SLACK_MARGIN        0.1 ns                                Covers the step from global-route
                                                               estimates to the extraction
Threads                  2 (NUM_CORES)                         Shared machine
=======================  ====================================  =====================================

The flow repairs both corners in one session (CORNERS = slow fast with SLOW_LIB_FILES and
FAST_LIB_FILES), because the stock flow otherwise repairs only its typical view. The SDC is read
again by every stage, and its derates survive the flow's rewritten copies.

The inputs rst_n, en and irq_clr are levels into two-stage synchronisers, and interval is held for
two clk periods before the synchronised rise of en that captures it. The outputs are registered
and sampled by the always-on domain, which shares no clock with the counter. Every data port
therefore has its hold check cut and a 10 ns bound (set_max_delay -ignore_clock_latency) in place
of its setup check. A zero input or output delay on clk gives each port a reference, so that
check_setup finds no unconstrained port or endpoint.

conb_1 next to some cells breaks the kit's npc.2 rule, so ``flow/padding.tcl`` pads it by one site
on each side. The detailed placer keeps padding in memory only, so the file is sourced before
detailed placement, post-placement repair, clock tree synthesis and global routing.

Corner timing
-------------

Each corner is timed in its own OpenROAD session that reads ``6_final.odb``, that corner's Liberty
file alone, the SDC and the flow's OpenRCX extraction of the routed design (``6_final.spef``). The
session fails if a net with loads has no parasitics. The slacks are OpenSTA's worst setup and
hold slack, recovery and removal included.

The derate is measured, since OpenSTA gives no way to read it back. A uniform derate scales the
worst arrival at a pin exactly, so the session divides the arrival at every register data pin by
the same arrival with the derates removed, and prints the smallest late and early share. Pins
whose worst arrival starts at a data input are left out, because the input's external delay is
not derated. The figure is the smallest of the four shares, to 0.001 %.

route_violations is the last violation count in the detailed router's log, which must be followed
by the router's completion message and must equal the number of entries in its report.

Results
-------

The figures below come from ``make flow`` (``bash flow/run.sh build/flow``) on this machine, and
``signoff sim signoff/foyertimer.toml counter_flow`` printed the same six values. They are timed
on the routed layout of the flow, with its OpenRCX parasitics.

=======================  ========  =====================================================
Figure                   Value     Worst path
=======================  ========  =====================================================
setup_slack_slow_ns      8.419     running register to its output port, 10 ns bound
hold_slack_slow_ns       0.338     removal at count[0] from the reset synchroniser
setup_slack_fast_ns      9.518     running register to its output port, 10 ns bound
hold_slack_fast_ns       0.179     removal at count[0] from the reset synchroniser
derate_pct               5.000     both corners, late and early
route_violations         0
=======================  ========  =====================================================

The worst register-to-register setup slack is 49992 ns at the slow corner. The clock tree holds
nine clkbuf_16 buffers and seven dummy loads, and hold repair after clock tree synthesis inserted
one buffer. The run took 77 s of wall time on two threads, of which detailed routing took 14 s.

Limits of the analysis
----------------------

- The kit's fastest view is at 1.95 V, 30 mV below the IP's highest supply. Hold is timed there.
- sky130hd's OpenRCX rules have one RC corner, so both corners use the same nominal extraction.
- Synthesis merges count_gray[15] with count[15], which always hold the same value. The netlist
  has 57 registers for the RTL's 58.
