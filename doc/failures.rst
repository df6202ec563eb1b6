Design failures
===============

Each note gives what failed, why, and what we changed. Figures are from schematic runs.

Simulator and kit
-----------------

Junction gmin at nanoamp levels
   The ft_trim output moved 1.3 %/V with its drain voltage although the cascode held the
   bottom device's drain to 0.3 mV. ngspice puts gmin (1e-12 S by default) across every
   junction, and with m=70 that is tens of picoamps that follow the drain. The configuration
   sets gmin=1e-15, after which the leg as built moves about 0.3 %/V over 0.5 to 0.9 V.

m copies share one mismatch draw
   The first 30-sample run gave 2.6 % frequency sigma against a 0.65 % budget. The kit divides
   the threshold draw by sqrt(l w mult), where mult is its own subcircuit parameter, and an
   instance's m leaves mult at 1. A W 1 L 20 pair with m=100 matched no better than a single
   unit (3.9 % against 0.31 % with mult=100). Every kit instance with m=N now also carries
   mult=N.

False operating point in res_xhigh_po
   One mismatch sample of the whole circuit converged with the reference resistor's inner
   nodes at up to 5e14 V, and the ring never started. The body of res_xhigh_po is a resistor
   whose value depends on its own voltage. The configuration sets rshunt=1e12, under 2 pA a
   node, which removes that solution.

Compatibility mode
   Development decks run without the kit's HSPICE compatibility mode (ngbehavior=hsa, which
   the sign-off runs use) showed a ring supply slope five times smaller, because junction
   areas and perimeters are not scaled the same way. Every figure is now taken under the same
   .spiceinit as the sign-off runs.

Trapezoidal ringing
   Held trigger nodes and the 35 pF trim line rang under the trapezoidal method, moving the trip
   by microseconds. All runs use Gear with reltol 1e-4, and transients of the ring use a
   maximum step of 0.1 us (0.2 us scatters the period by 0.3 %).

ft_ring
-------

Mirror ratio
   A diode of three units against one per leg gave a ratio of 1/3, and a diode built from
   series-parallel leg units ran 17 % off 1:1, because stacks in the diode alone do not match
   the legs. The diode and every leg are now the same two-unit self-cascode element.

Trip too close to Vgs1
   With a W 10 L 1 trip device and only device capacitance on q, Vtrip sat 20 mV above Vgs1 and
   Vtrip/Vgs1 did not move with temperature. The trip device is W 10 L 4 with a 0.5 pF MIM on q,
   which puts Vtrip about 0.14 V above Vgs1.

Slow flip
   A long thyristor PMOS (W 1 L 10) took 0.9 to 1.6 us a flip. Its leakage is junction-limited
   from L 0.5 up, so it is W 2 L 0.5.

Supply slope from the leg cascodes
   The char run at ss gave 3.3 %/V. The legs' W 40 cascode devices put about 50 fF of drain
   junction on each trigger node, biased from the supply, so the charged capacitance fell as
   VDD rose (0.47 % from 1.8 to 1.98 V on an ideal current). The cascode halves are W 8 L 0.3,
   and the ring's own slope on an ideal current is about 0.02 %/V at ss.

ft_ring layout
--------------

Met4 over the MIM top plate
   The first drawing covered each capm with met4 and a via3 field. Magic keeps capm on a plane
   of its own and counts met4 over it as met4-to-met3 overlap onto the vss plate, which put
   35 fF of wiring on each n and took the extracted frequency 5.8 % below the schematic at tt
   (7.533 against 7.994 kHz). Each top plate is now reached by a column of three via3 at its
   edge, and n carries 16 fF (7.808 kHz, -2.3 %).

Coupling between the q tracks
   With the six bus tracks 0.4 um apart, neighbouring q tracks coupled 10.7 to 10.8 fF, and
   each q floats while its stage charges. vss shields now lie between the q tracks and between
   the bus and n, which leaves 1.2 to 1.5 fF between q tracks.

ft_schmitt
----------

Output leakage and crowbar
   Minimum-length buffer devices leaked 21 to 63 nA at ff and 70 C, and short trigger devices
   drew 5.9 nA of crowbar at tt while q0 droops. The buffer is at L 0.3 and the trigger devices
   at L 4 and L 2 (3.1 nA).

ft_iref
-------

Model bins
   pfet_01v8 and nfet_01v8 at W 0.42 L 20, and pfet_01v8 at W 7 L 20, fall in bins with a
   negative Pclm, which is fatal at ss or ff. Those sizes are not used.

Zero-current state at ff and 70 C
   The narrow start-up detector copies up to 1.5 times the diode current at leakage levels and
   beat the 16 pA hold-down of the timer node, so the operating point settled at zero current.
   The hold-down device xmsl is 100 um wide.

Loop measurement
   Two current injections at nb and va read a loop gain of -1.7 at DC, because every loop
   passes through nb alone. The gate resistor xrg is a real break point, and the loop bench
   injects across it.

Benches
-------

Start state and .ic
   A node held by .ic takes the whole leg current, so the reset device of a held stage reads
   zero. The leakage run leaves n1 out of .ic and reads the currents at the first point of a
   short transient. The operating point can also land in the reference's zero-current state,
   so every char deck nodesets iref.

Latches in the noise operating point
   The jitter bench's operating point found all three latches metastable (q at 0.67 V) with
   nodesets, and the charging stage latched on. Noiseless 1 kOhm resistors now hold the two
   other stages and the charging stage's q in their states.

Bench and script repairs
------------------------

Figures in this section are from the schematic with estimated wire loads, each from
``signoff sim signoff/foyertimer.toml BENCH --corner CORNER`` at the corner named.

Unequal step errors in the fit points
   char scaled its maximum step with the expected period (109 to 224 ns), and the period moves
   by about 0.2 % over that range, so the fit points carried unequal errors. Every period run now
   uses 25 ns, where halving the step moves the period by 0.004 % (the note on the maximum time
   step of the period runs has the study). This replaces the 0.1 us noted above for char alone.
   At tt, char's trim_freq moved from 8.0099 to 8.0066 kHz and supply_sens from 0.54 to 0.44 %/V,
   and at ff_hot the fitted T0 from 16.8 to 12.5 us.

Short first wake intervals
   The startup bench judged only the first period within 5 %, at 0.71 ms at tt, while the bias
   lines kept the period short for about another 0.4 ms. It now also prints settle_ms, the time
   from the start of the ramp until every later period is within 0.1 % of the one-stage-on copy
   (1.082 ms at tt, 1.060 ms at ss_cold and 1.132 ms at ff_hot), held by the row startup_settle
   to 2 ms. The window was cut from 3 to 2.5 ms, which still holds that limit and three periods
   after it at ss_cold.

Cell library by install path
   The decks and char named the standard-cell SPICE by this machine's install path. The library
   now comes from the configuration's [spice] include through $PDK_ROOT, and char fails when
   PDK_ROOT is unset or the header lacks the library. ngspice then warns that
   sky130_fd_sc_hd__inv_1 is defined twice, because signoff also writes the cells that a bench
   uses into its netlist. The two definitions are the kit's own and equal.

False operating point in a char run
   After the reference resistor was lengthened to 434.5 um a segment, the char run at tt,
   1.62 V and 70 C gave one clock edge and stopped. Its operating point, found by dynamic gmin
   stepping, had va at -0.86 V and the PMOS gate line at -0.72 V, a solution with no physical
   meaning that the kit's behavioural res_xhigh_po body allows, and the mirrors then drove the
   trigger nodes with microamps. A nodeset on va and pd did not move it. char's decks now set
   gminsteps=0, so ngspice finds the operating point by source stepping, which gave va at 0.245 V
   and a running ring there, and every char point at tt, ss_cold and ff_hot agrees with the
   earlier runs within 0.01 %.

Leakage probes by instance name
   leak_pct probed xmpt2 and xmnr1 by their schematic names, which an extracted ft_ring does not
   keep. char now finds the thyristor PMOS of stage 2 and the reset NMOS of stage 1 in the
   simulated netlist by model and terminals, sums parallel fingers, and fails when either is
   missing. The figure at tt is unchanged (2.09e-5 % of the leg current).

Loop gain from voltage injection alone
   iref_loop injected one voltage across xrg, which reads the loop gain exactly only where the
   impedance behind the injection is far below the one ahead of it. nb and the gate of xmn2 are
   both high-impedance nodes, so the margin read about 2 deg high. The bench now combines voltage
   and current injection at the ng end of xrg (Middlebrook's method). Breaking the loop at the nb
   end instead gave the same margin at tt (69.709 against 69.708 deg).

   ================ ======================= ============================
   Corner           Voltage injection (deg) Voltage and current (deg)
   ================ ======================= ============================
   tt               71.78                   69.71
   ss_cold          71.79                   69.84
   ff_hot           73.50                   71.25
   ================ ======================= ============================

Crossings
---------

Reference start, hot
   From its zero-current state, ft_iref settled to within 5 % of its current in 540 us at sf, 70 C,
   1.98 V, in 543 us at sf, 70 C, 1.62 V and in 572 us at ff, 70 C, 1.98 V with res and cap high,
   against 500 us. The boost leaves the PMOS gate line far below its operating point, and the line
   then returns at the rate of the diode's own transconductance, in about three time constants
   C/gm whatever the size or length of the boost. Hot, the reference runs at 6.6 to 7.2 nA, so
   the tail is longest there. The diode, output, feedback and detector devices of ft_iref are now
   L 16 instead of L 20 with unchanged widths, which keeps every mirror ratio and cuts the gate
   line by a fifth. The same crossings settle in 405, 408 and 424 us, and the locked corners in 278,
   275 and 327 us (tt, ss_cold, ff_hot). The frequency sigma at tt rose from 0.526 % to 0.552 % and
   the frequency at code 28 from 8.012 to 8.020 kHz. Each crossing is kept as the row
   cross_iref_start.

Temperature after trim at sf
   At sf (slow NMOS, fast PMOS) the frequency after trim fell 8.03 % from its 27 C value at 70 C
   and 1.62 V on the schematic, and 8.25 % on the extracted ring, against 8 %. At every corner the
   ring ran slow when hot (4.6 % at tt, 5.2 % at ff_hot) and barely moved when cold, so the trip's
   offset above Vgs1, which rises with temperature, over-compensated the resistor. xmn1 now has
   three fingers instead of four, which raises Vgs1 and shrinks that offset, and the reference
   resistor is 434.5 um a segment instead of 417.7 um to bring the current back. From char on the
   extracted ring, the deviation after trim is 6.02 % at sf (6.04 % in the sign-off run) and 1.15 %
   at fs from ``make crossings``, and 2.2 to 3.5 % at the locked corners in the sign-off run. The sf case is kept as the row cross_temp_dev.

Trim coverage at the passive crossings
   On the schematic the trim reached 1.62 % below 8 kHz at ss with res and cap low and 1.68 % above
   at ff with res and cap high, which together fall short of six sigma (3.31 %), so no centre met
   the coverage goal. Two changes widened the reach. The wiring on n, a fixed capacitance, is a
   larger share where the MIM is at its low corner, so the extraction slows the fast crossing more
   than the slow one. The smaller temperature compensation above also makes the ring follow the
   process corner less. With the n capacitors re-centred on the extraction (18.21 um, stage 0
   17.44 um) the reaches are 2.16 % and 2.15 % (``signoff sim signoff/crossings.toml reach``).

Wake counter flow
-----------------

Derate measured on the worst-slack path
   The first measurement of the applied derate read 3.1 % late and 3.4 % early against the SDC's
   5 %. It divided the data arrival of each endpoint's worst-slack path by the same endpoint's
   arrival with the derates removed, but the worst-slack path moves when the derate changes,
   because the capture clock takes the early factor and clock reconvergence credit differs from
   path to path. The session now divides the worst arrival at each register data pin, which a
   uniform derate scales exactly whichever path sets it, and reads 5.000 % at both corners. A
   copy of the SDC with a 3 % late derate and the early derate on cells alone read 3.000 % and
   4.881 %.

Slow view
   ss at 100 C and 1.60 V was taken first as the slow corner. On the routed counter the worst
   setup path at ss, 1.60 V and -40 C is 0.13 ns slower (slack 8.44 against 8.57 ns), because
   these cells slow down when cold at low supply. The slow corner is now ss at -40 C.

Unconstrained synchroniser inputs
   With bounds from unclocked input ports, check_setup reported en_sync[0] and clr_sync[0] as
   unconstrained endpoints, although their bounded paths were timed. Every data port now has a
   zero delay on clk as its reference, its hold check is cut and the bound replaces its setup
   check, and check_setup is clean.

Pin arrival before the first timing update
   Reading a pin's arrival property in a fresh OpenROAD session crashed the tool (signal 11 in
   Graph::pinVertices), and the worst-arrival query returned no path after the derates were
   removed. The corner session runs a slack query before every arrival query.

Wake counter bench
------------------

Clears on a wake-up edge always met an overrun
   The first bench run found 15 clears whose synchronised rise fell on a wake-up edge, and every
   one of them met an overrun already set. At interval 3 the clear handshake (about seven edges)
   outlasts the interval, so irq was never alone when the next wake-up came. The clears on, before
   and after a wake-up edge now run at interval 9, and the bench counts the clears of irq alone and
   those with an overrun as separate coverage checks.

A planted slip hung the bench
   With en taken after one synchroniser stage, the counter acknowledged en one edge before the
   reference captured the new interval. The driver had already computed the wake-up edge from the
   old interval, waited for a count that never came, and the run ended on the bench's 20 s
   time-out with no figure, which sign-off counts as a crash rather than a catch. The driver now
   reads the reference's interval at every edge and gives up after two intervals, counting a
   failure, so a slip always ends with its figures.

Datasheet measurements
----------------------

Block currents through .probe
   ``.probe i(xdut.xiref,1)`` printed a warning that it could not find the instance line and was
   otherwise ignored, so a batch run would have gone on without the vector. ngspice 45's .probe
   reaches only instances at the top level of the deck, and the blocks sit inside foyertimer. The
   power bench now places the four blocks itself, with the top level's wire loads, and feeds each
   block's vdd through a 0 V source. total_nw moved from 249.31 to 249.27 nW at tt (extracted
   ft_ring, ``signoff sim signoff/foyertimer.toml power --corner tt``), and the four blocks add up
   to it within 0.007 %.

The drawn macro
---------------

Figures in this section come from the extractions of the drawn cells unless a note says
otherwise, each from the command it names.

Resistor length that only a corner can size
   LVS and the extraction of ft_iref stopped on ``{LENGTH*xhigh_tc}``, because the sign-off's match
   reads the schematic with no corner and xhigh_tc is a corner parameter. A default on the
   ``.subckt`` line would have overridden every corner. The match now reads
   ``spice/xhigh_tc_nominal.spice`` with the schematic, and the project's extracted netlist
   carries ``.param xhigh_tc=1`` ahead of its subcircuit. Every simulation sets the corner's value
   after them, and the later .param wins (ff_hot, ``signoff run signoff/ft_iref.toml``: 9.459 nA,
   against 9.460 nA with the lengths scaled by hand and 8.33 nA at the drawn lengths).

A nominal factor that outlived the corner's
   The first 70 C test of the extracted reference read 0.752 for Iref at 70 C over 27 C, against
   0.859 on the schematic. Its deck set xhigh_tc before including the project's netlist, whose
   nominal .param then won, so the resistor ran without its coefficient. A deck that includes the
   netlist must set xhigh_tc after it. The test now does, and reads 0.856.

Scaled numbers in Magic's netlist
   The first merge of the macro's netlist stopped on a perimeter written ``1.91234k``. Magic
   lumps the whole vss diffusion of the dummies onto one device and writes large values with a
   scale suffix. ``scripts/pex_netlist.py`` reads SPICE numbers with their suffixes.

Simulator shunts on an unmerged array
   ft_trim's own row read the ratio 2.7 % high at tt and 3.7 % at ff_hot on Magic's netlist of
   1,165 unit devices. rshunt puts 1 TOhm on every inner node, which leaks about 0.3 nA into
   iout. Without rshunt the same deck read 0.7023 against 0.7016 on the schematic. The project's
   netlist merges the units into one instance per group, as the schematic writes them, which
   removes the leak and is what every configuration now simulates.

Spare slots in the trim array
   The array has 235 slots for 233 units. The two spares, first drawn on the shared iin gate with
   source and drain on vss, were counted by LVS as two extra devices, because only a dummy with
   every terminal on one net is dropped. They are now vss-gated dummies at the ends of the middle
   row. A later fix that ended the dummy poly 0.23 um into a dummy diffusion gave 722 Magic errors
   (transistor width under 0.42 um) until the poly end was corrected.

Latch-up spacing in ft_iref
   KLayout found 28 LU.3 errors, P diffusion more than 15 um from an n-tap, in the 101 um PMOS
   columns, which were tapped only under the vdd rail and down one side. The column gaps grew
   from 1.0 to 1.2 um and carry an n-tap at every node row.

Contacts that ended short
   In ft_iref's W 1 NMOS strips and in the W 1 output NMOS of ft_schmitt a met1 link started just
   outside a short contact column, which gave met1 spacing errors and, in ft_schmitt, an open
   drain on out. Every link now starts inside its contact column. In ft_schmitt, implants drawn
   0.125 um past each strip left slivers under the minimum implant width between strips, so each
   row now has one implant band.

Macro over its area
   The first floor plan put ft_schmitt in a column of its own left of the ring and both supply
   spines at the right edge. With the leaves as drawn it came to 212 by 234 um, about 49,600 um2
   against the 45,000 um2 limit. ft_schmitt now sits in the empty lower-left corner of ft_ring's
   own cell, at the left end of the q0 track, and the vdd spine runs down beside ft_trim onto the
   ring's top rail, which gives 186.2 by 231.7 um (43,143 um2).

Extraction of a netlist not yet written
   ``signoff extract`` refused the macro while its configuration named the project's netlist,
   which the extraction itself is needed to write. The configurations of ft_iref, ft_trim and
   the macro name it through ``[vars] pex``, and ``make extract`` empties it with ``-D pex=``.

Resistor strips slowed every transient
   With ft_iref drawn, the macro's netlist held 44 res_xhigh_po bodies (the 40 strips of the
   reference resistor, the two of the gate resistor and the two dummies) where the schematic has
   eleven, and the kit's behavioural body is slow to simulate. osc at tt took 31.8 s against
   17.3 s with the strips joined (``signoff sim signoff/foyertimer.toml osc --corner tt``), and
   the whole sign-off of foyertimer.toml took 27 minutes on five cores. The project's netlist now
   joins strips in series into bodies of at most 500 um, which gives back the ten 434.5 um
   segments (a single 4 mm body can converge to a false operating point), and splits each joint's
   capacitance between the body's ends. osc at tt then took 21.5 s, and its frequency moved by
   0.09 %.

Trim coverage at the passive crossings, on the macro
   The first clean-clone run with the whole macro drawn (commit cc91b07) missed the crossings'
   coverage goal: cross_cover_pct -0.33. The trim reached 2.66 % below 8 kHz at ss with res and
   cap low but only 1.35 % above at ff with res and cap high, against three sigma of 1.68 %.
   The macro ran 0.6 % slower than the circuit with ft_ring alone drawn (7.971 against
   8.018 kHz untrimmed at tt), mostly because the drawn reference delivers 0.8 % less than its
   schematic (9.89 against 9.97 nA at tt). The n capacitors were shortened 0.8 %, to 18.06 um
   and 17.295 um for stage 0, which gives reaches of 2.07 % and 2.00 %
   (``signoff sim signoff/crossings.toml reach --corner ss_rc_low,ff_rc_high``).

False operating point in a mismatch sample
   ``signoff sim signoff/foyertimer.toml osc --corner tt --samples 300`` gave a frequency sigma
   of 0.60 % over 299 samples. Sample 197 ran for 21 minutes, against about 20 s for the others,
   and gave no clock edge. Its operating point, found by dynamic gmin stepping, had the
   res_xhigh_po bodies of the reference resistor at 0.76 to 106 MV, va at -0.91 V and pd at
   -0.78 V, and drew 48 uA. rshunt does not remove that solution, and ft_iref's own extraction
   into ft_trim showed the same at one seed in 400. Every deck that starts from an operating
   point, char's and the trim search's included, now sets ``gminsteps=0 noopiter``, so ngspice
   finds it by source stepping alone, following the solution up from every supply at zero, and
   never solves at full supply from a guess. iref_start and iref_current start with ``uic`` and
   solve none. ``tests/test_operating_point.py`` fails on any other deck under benches without
   the line.

   Run as operating points alone, the 300 samples gave the false point at sample 197 alone under
   gmin stepping, and va from 0.313 to 0.317 V at all 300 by source stepping. Sample 197 then
   gave 8.077 kHz in 14 s. The 30 samples of freq_sigma gave 0.596 % against 0.595 %, each within
   0.05 % of its earlier frequency. At tt, osc moved from 8.0195 to 8.0190 kHz, power from 247.09
   to 247.00 nW, and char's periods by up to 0.022 % (supply_sens 0.82 against 0.77 %/V,
   model_trim 0.049 against 0.020 %). These moves are no larger than the runs' own repeatability
   at reltol 1e-4. The earlier power deck, still by gmin stepping but with gminfactor 5 or 3, gave
   247.00 and 247.05 nW, and char's runs at 1.62 and 1.98 V, whose operating points came by
   source stepping before as well, moved by up to 0.016 % with their windows.

Trim search
-----------

Settling judged period by period
   SETTLE was first checked by requiring every period after a step between codes 0 and 63 to be
   within one count (0.05 %) of the settled period by the eighth rising edge. At ff_hot the step
   up to code 63 needed nine edges, because its 74 us periods are the shortest while the mirror
   gate lines settle in about the same absolute time at every corner. The search decides on the
   count over 4 periods, and that count was within 0.028 % of the settled one at eight edges
   (``signoff sim signoff/foyertimer.toml code_step --corner ff_hot``, with the first window
   below). SETTLE stayed 8, and the row search_settle judges the count against one count. The
   settling is now timed in reference cycles (the next note).

Settling counted in oscillator periods
   Eight settling periods are 1 ms at 8 kHz but 244 us at 32.768 kHz, while the gate lines take the
   same time at either frequency. The search therefore waits a settle input of ref_clk cycles (1
   ms) from each code change, and the model follows a code step with a first-order response, so
   that search_tb can see a count that starts too early. The design review (Review of the 32.768
   kHz variant) assumed a lag of about 180 us behind the step. The code_step runs show the opposite
   sign: the leg current overshoots the new code's value (periods up to 18 % short after the step
   up to code 63) and decays with 85 to 125 us, after one short period of lag at the start of the
   step down. The model takes the whole step as overshoot with the 170.4 us that bounds every
   period of the three corners. With a settle of 244 us, search_tb fails at both targets, and a
   part at code 29.5 searched from code 0 under the review's lag ends on code 32, 2.2 % off.

Code step window at ss_cold
   The first code_step window of 3.3 ms held 14 whole periods after the step at ss_cold, where
   code 0 runs at about 215 us, and the bench needs 15. The window is now 3.8 ms.

foyertimer_32k
--------------

Figures in this section are from ft_ring_32k alone at 9.8 nA into the Schmitt trigger (the
ring_period bench on its schematic), unless a note names the macro's extraction.

Charge from the reset NMOS
   With C_N, C_Q and the trip device scaled and the 8 kHz ring's other devices kept, the ring ran
   at -2.5 %/V between 1.62 and 1.98 V at tt. The L 4 reset NMOS on n leaves its channel charge
   on n when its gate falls, which pulled n about 45 mV below ground at the start of each ramp
   and took about 1.1 us of the 10 us stage to recover. That charge grows with VDD and does not
   scale with C_N. At L 1 the slope was +1.8 %/V, and at L 2 it is -0.56 %/V. The macro's
   reference and trim mirror add about +0.7 %/V, as in the 8 kHz macro.

Supply slopes from runs at reltol 1e-4
   The first sizing runs used the 8 kHz ring bench's settings (reltol 1e-4, 50 ns maximum step,
   two periods). Their periods scattered by up to 0.16 %, as large as the whole 1.62 to 1.98 V
   change, and they showed a W 4 thyristor PMOS flattening the slope to +0.29 %/V. Rerun at
   a 25 ns step over six periods (ring_period on ft_ring_32k), W 4 made it steeper by 0.55 %/V, so the thyristor PMOS and its
   cut-off stay W 2 as in the 8 kHz ring.

Step error at a 30 us period
   The osc bench at reltol 1e-4 with a 50 ns maximum step gave single periods that scattered by
   0.16 % rms on the macro's extraction, and 0.025 % at 25 ns. At reltol 1e-5 and 100 ns they
   scatter by 0.004 % for the same run time as the 25 ns run, and the mean moves by 0.09 %. The
   variant's osc, startup and reach benches run at reltol 1e-5, and ring_period at a 25 ns step
   over six periods.

Untrimmed frequency on the first extraction
   With C_N 8.6 by 8.25 um and C_Q 7.3 um the macro ran at 31.81 kHz at code 28 on its extraction
   at tt, 2.9 % below 32.768 kHz, because the unscaled routes and junctions on n and q are a
   larger share than in the 8 kHz macro (the ring alone ran 8.4 % below its schematic, against
   3.1 % for the 8 kHz ring). After the reset NMOS change both capacitors were set again on the
   extraction, to C_N 8.4 by 7.87 um (7.527 um for stage 0) and C_Q 7.05 um, which gives
   32.786 kHz (osc at tt).

False operating point in a variant sample
   On the ring before its final sizing, mismatch sample 23 of osc_32k at tt (crossings.toml's
   sigma row) reached a false operating point by source stepping, with ft_iref's va at 7.7e7 V,
   and gave no clock. On the final extraction the osc_32k deck, cut to a 10 ns transient, was run
   for samples 1 to 300 at reltol 1e-5 and at 1e-4, and every one started with va between 0.25
   and 0.35 V. Source stepping follows the solution from zero supply but
   does not prove there is one path only, so a netlist change needs this check again.

Drawing slips in ft_ring_32k
   The shorter trip device first kept the 8 kHz device's left edge, which put its gate pad's
   stub beside the thyristor PMOS's gate stub (met1 spacing). It is now placed by its right edge,
   where the 8 kHz one ends. Its q contact column then ended 0.055 um below the stub to the q
   track, so the stub starts 0.1 um lower. The shorter reset NMOS kept the 8 kHz gate pad
   position, off its gate (licon overlap).
