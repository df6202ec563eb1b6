Logic flow
==========

The wake counter (ft_wake_counter) and the trim search (ft_trim_search) are placed and routed by
the stock OpenROAD-flow-scripts on the sky130hd platform. ``flow/run.sh WORK_DIR [DESIGN]`` runs
the flow from synthesis to the final database and GDS in a clean work folder, then times the
routed design once at the slow corner and once at the fast corner and prints six figures. DESIGN
is ft_wake_counter or ft_trim_search, and the counter is the default. Any other name fails before
the work folder is touched.

=================  ====================  ==============  ======================
Design             Make target           Sign-off bench  Work folder
=================  ====================  ==============  ======================
ft_wake_counter    ``make flow``         counter_flow    build/flow (make),
                                                         build/counter_flow
ft_trim_search     ``make search_flow``  search_flow     build/search_flow
=================  ====================  ==============  ======================

Both benches print six figures under the same names, which the flow_* and search_flow_* rows
hold to zero slack, a 5 % derate and no router violation. The flow's results, logs and reports
stay in the work folder and are never committed.

Files
-----

==========================  ================================================================
File                        Contents
==========================  ================================================================
flow/config.mk              Design choice (FLOW_DESIGN), front end, corners, legalisation
                            hooks and threads, shared by both designs
flow/ft_wake_counter.mk     The counter's floorplan and repair settings
flow/ft_trim_search.mk      The trim search's synthesis period, floorplan and repair settings
flow/ft_wake_counter.sdc    Clock, derate, drive, load and the always-on port bounds
flow/ft_trim_search.sdc     Clock, derate, drive, load and the port bounds of the trim search
flow/padding.tcl            conb_1 placement padding, sourced before every legalisation
flow/corner_timing.tcl      One corner's timing of the routed design
flow/run.sh                 The flow, both corner sessions and the figures
scripts/flow_figures.py     Reads the router's log and report and both timing logs
==========================  ================================================================

Shared settings
---------------

=======================  ====================================  =====================================
Setting                  Value                                 Reason
=======================  ====================================  =====================================
Front end                read_slang (SYNTH_HDL_FRONTEND)       The RTL is SystemVerilog
Derate                   0.95 early, 1.05 late, cells and      On-chip variation, in the SDC so
                         nets, data and clock                  that every repair step sees it
Slow corner              ss, 1.60 V, -40 C                     0.13 ns slower than ss at 100 C on
                                                               the counter's worst path at 1.60 V
Fast corner              ff, 1.95 V, -40 C                     The kit's fastest view
HOLD_SLACK_MARGIN        0.1 ns                                Covers the step from global-route
                                                               estimates to the extraction
Threads                  2 (NUM_CORES)                         Shared machine
=======================  ====================================  =====================================

The flow repairs both corners in one session (CORNERS = slow fast with SLOW_LIB_FILES and
FAST_LIB_FILES), because the stock flow otherwise repairs only its typical view. The SDC is read
again by every stage, and its derates survive the flow's rewritten copies.

conb_1 next to some cells breaks the kit's npc.2 rule, so ``flow/padding.tcl`` pads it by one site
on each side. The detailed placer keeps padding in memory only, so the file is sourced before
detailed placement, post-placement repair, clock tree synthesis and global routing.

Wake counter
------------

=======================  ====================================  =====================================
Setting                  Value                                 Reason
=======================  ====================================  =====================================
Clock                    12.5 us                               foyertimer runs as fast as 74 us
                                                               over trim and corners, and
                                                               foyertimer_32k as about 18 us
Floorplan                35 % utilisation, square,             87 by 87 um die for 201 cells,
                         placement density 0.55                with room for hold buffers
=======================  ====================================  =====================================

The inputs rst_n, en and irq_clr are levels into two-stage synchronisers, and interval is held for
two clk periods before the synchronised rise of en that captures it. The outputs are registered
and sampled by the always-on domain, which shares no clock with the counter. Every data port
therefore has its hold check cut and a 10 ns bound (set_max_delay -ignore_clock_latency) in place
of its setup check. A zero input or output delay on clk gives each port a reference, so that
check_setup finds no unconstrained port or endpoint.

Trim search
-----------

=======================  ====================================  =====================================
Setting                  Value                                 Reason
=======================  ====================================  =====================================
Clock                    ref_clk, 31.25 ns                     The reference runs from 1 to 32 MHz
ABC period               31250 ps (ABC_CLOCK_PERIOD_IN_PS)     The flow would otherwise pass the
                                                               SDC's 31.25, in ns, to ABC as ps
ref_clk driver           clkbuf_2                              Arrives through the SoC's clock
                                                               buffers
Data input driver        buf_2                                 As the counter's
Output load              10 fF                                 As the counter's
Floorplan                35 % utilisation, square,             165 by 165 um die for 1047 cells
                         placement density 0.55                after synthesis
Pins                     top and bottom edges                  On the left and right edges the
                         (PLACE_PINS_ARGS)                     met3 pins fell within spacing of
                                                               a met4 strap's via pads
=======================  ====================================  =====================================

The ports are constrained as follows:

- rst_n clears the reset synchroniser at once and is released through its two flops. start, track
  and osc_clk go straight into two-flop synchronisers. These four have their hold checks cut and a
  10 ns bound in place of their setup and recovery checks, which keeps the wire to the first flop
  short. osc_clk is timed as data, since the block counts its edges on ref_clk.
- target and settle are set before start and held while a search runs. The synchronised rise of
  start acts three ref_clk cycles later, and neither is compared with a count until a code has
  been launched after that. Their paths through the comparisons have their hold checks cut and are
  bounded by one ref_clk period, as if they came from registers.
- Every output is registered. trim drives the oscillator's trim inputs, which have no clock, and
  trim and error are held from the rise of done until the next start, so the tester or the SoC
  reads them once it has seen done. The outputs have their hold checks cut and a 10 ns bound from
  the register.

As for the counter, a zero input or output delay on ref_clk gives each port a reference, and
check_setup on the routed design at the slow corner reported nothing.

Corner timing
-------------

Each corner is timed in its own OpenROAD session that reads ``6_final.odb``, that corner's Liberty
file alone, the design's SDC and the flow's OpenRCX extraction of the routed design
(``6_final.spef``). The session fails if a net with loads has no parasitics. The slacks are
OpenSTA's worst setup and hold slack, recovery and removal included.

The derate is measured, since OpenSTA gives no way to read it back. A uniform derate scales the
worst arrival at a pin exactly, so the session divides the arrival at every register data pin by
the same arrival with the derates removed, and prints the smallest late and early share. Pins
whose worst arrival starts at a data input are left out, because the input's external delay is
not derated. The figure is the smallest of the four shares, to 0.001 %.

route_violations is the last violation count in the detailed router's log, which must be followed
by the router's completion message and must equal the number of entries in its report.

Results
-------

The figures below are timed on the routed layout of each flow, with its OpenRCX parasitics. The
counter's come from ``make flow`` (``bash flow/run.sh build/flow``) on this machine, and
``signoff sim signoff/foyertimer.toml counter_flow`` printed the same six values.

The trim search's come from the search_flow bench (``bash flow/run.sh build/search_flow
ft_trim_search``, also ``make search_flow``) at commit ce66331, run alone with ``signoff sim
signoff/foyertimer.toml search_flow --corner tt``, which met every search_flow_* row. The
counter's six values were printed again by ``signoff sim signoff/foyertimer.toml counter_flow
--corner tt`` with its 12.5 us clock at commit 5d3311a.

=======================  ===========  ===========  =================================================
Figure                   Counter      Trim search  Trim search's worst path
=======================  ===========  ===========  =================================================
setup_slack_slow_ns      8.419        7.959        trim[3] register to its output port, 10 ns bound
hold_slack_slow_ns       0.338        0.134        removal at done from the reset synchroniser
setup_slack_fast_ns      9.518        9.453        trim[3] register to its output port, 10 ns bound
hold_slack_fast_ns       0.179        0.105        removal at done from the reset synchroniser
derate_pct               5.000        5.000        both corners, late and early
route_violations         0            0
=======================  ===========  ===========  =================================================

For the counter, the worst register-to-register setup slack is 12492 ns at the slow corner. The
clock tree holds nine clkbuf_16 buffers and seven dummy loads, and hold repair after clock tree
synthesis inserted one buffer. The run took 77 s of wall time on two threads, of which detailed
routing took 14 s.

For the trim search, the worst register-to-register setup slack at the slow corner is 15.475 ns,
from count[0] through the comparison with target to error[2]. The netlist has 123 registers
(119 dfrtp_1 and 4 dfstp_1), and the cells take 11,287 um2, 43 % of the 165.4 by 165.4 um die.
The flow and both timing sessions took 177 s of wall time on two threads. A first run with the
pins on all four edges left eight met3 spacing violations between VDD and error pins on the right
edge, which 20 iterations of the detailed router did not clear in 15 minutes.

Limits of the analysis
----------------------

- The kit's fastest view is at 1.95 V, 30 mV below the IP's highest supply. Hold is timed there.
- sky130hd's OpenRCX rules have one RC corner, so both corners use the same nominal extraction.
- Synthesis merges count_gray[15] with count[15] in the counter, which always hold the same value.
  The counter's netlist has 57 registers for the RTL's 58.
- The trim search's ports are timed against its own bounds. Its timing against the SoC that
  drives ref_clk, start and target is the SoC's.
