Design notes
============

Each note is a failure met while building the loop, with its cause and the fix that went in. Figures name
the run that made them; all are schematic (pre-layout) simulations in ngspice on the kit's transistor models.

Closed loop
-----------

Operating point of the whole deck
   The loop deck's operating point does not converge: gmin and source stepping both fail once the divider's
   latches are in, and the divider alone fails at ff -40 °C. The loop runs start with ``uic``. The DCO is started
   from the node voltages at the end of its own short run at the chosen codes (``.ic`` on every DCO node), the
   code drivers and the reference front end from their levels with the reference low.

A ring started from rest does not oscillate
   Under ``uic`` with all nodes at 0 V the ring settled at its metastable point (vring near 0.29 V) and stayed
   there for 10 ns. The snapshot start above fixes it.

Logic clock glitch at power-up
   The kit inverters' inner parasitic nodes start at 0 V under ``uic``; the glitch on ref_logic counted as a clock
   edge and moved the logic's reset and sync release forward by several cycles. The bench's d_cosim wrapper now
   holds its power-on reset for the first nanosecond.

Kit cells as code drivers
   The kit's cell netlists carry their extracted RC: each INVx1_ASAP7_75t_L brings 36 resistors (down to
   0.03 ohm) and 18 capacitors, each BUFx2 84 and 58. With 26 inverters and 10 buffers as code drivers a 2 ns
   slice took 14.6 s against 8.9 s with bare inverters, and at ff -40 °C the DCO's operating point and first time
   steps failed at a driver's inner drain node. The code drivers are now the leaf cell code_driver, an inverter
   with INVx1's two 3-fin devices and a wire load, and the static controls (en, sync, a, b) enter the top
   inverted.
   The DCO, start-up and band-step benches and the model's bias run still drove their static pins through kit
   inverters, which tripled the equations (548 to 1588) and took half of each transient. Pins that never move in a
   run are now held through 1 kohm; pins that move keep their drivers. The DCO points moved by at most 2.8e-4.

XSPICE lowers the truncation tolerance
   ngspice sets trtol to 1 when XSPICE devices are present, which rejected 6 % of the time points. The loop decks
   set ``xtrtol=7``, which took a 6 ns slice from 33 s to 28 s with no rejected point.

The whole loop on transistors takes about an hour
   The flattened loop deck has 502 transistors, 5 resistors and 260 capacitors (``python3 -m meas.netlist
   tileclock`` on the leaf netlists and levels), over the 450-transistor budget: the swallow counter has 180
   devices against 110 planned, the prescaler 98 against 70, and the 37 code drivers 74. The time step stays at
   its 2.86 ps limit (50 steps a 7 GHz cycle), about 5 s of CPU a nanosecond. At tt the 34 ns pre-run took 176 s
   and the 494 ns loop run 3224 s (``make loop``), over the 30 minutes a corner, so CI uses the specification's two
   runs at every corner: ten reference cycles on transistors started in lock, and the settling run with the
   oscillator and divider fitted at the corner. ``make loop`` runs the whole loop outside CI. With junction
   geometry, the driven-plate band bank and the divider's gate cells the deck has 568 transistors. ``make loop`` at
   revision 37beb6c (200 reference cycles, 820 ns) took 5970 s of CPU and 99 minutes on a loaded machine.

Time step collapse with trap
   With trap the ten-cycle run stopped at 38 ns with a time step near 1e-24 s in the final prescaler, as the
   prescaler bench had found before. The loop decks run gear. At 50 steps a cycle gear lowers the ring's
   frequency by about 0.27 % against trap (7.002 GHz in the DCO's own trap run, 6.984 GHz in the loop deck at
   the same code), so the fine preset is taken from the pre-run in the loop deck itself, never from the DCO run.

Loop deck at ff
   Before the junction repair the loop deck's time step collapsed at ff (-40 °C) near the first reference edges.
   With junction geometry, the new band bank and the new divider cells the deck runs at ff through its pre-run and
   both ten-cycle runs (0 count errors, correction ratio 1.02).

Settling run aborts at ss and ff
   The settling run stopped at 612 ns at ss and 632 ns at ff: d_cosim reported that XSPICE time was behind vtime,
   and the time step then collapsed at the supply branch. The two reference copies (before and after the second
   step) were 20 ps apart with 20 ps edges, so every corner of one copy fell on a corner of the other. The stepped
   copy's corners now sit 10 fs later (a 20.01 ps step). The ss deck runs to its end with lock at 448 ns and the ff
   deck with lock at 368 ns, with no warning at any corner. At tt the lock moved from 376 to 364 ns, which is the
   run's numerical spread of about three cycles when only the time grid changes.

Time reversal in the Icarus shim at ff
   With the settling run repaired, the ff limit-cycle run stops: the Icarus shim reports a time reversal of about
   1.3 ps once a reference cycle, where ngspice rejects a step after the logic has moved on by more than one 1 ps
   tick. At tt the late ten-cycle run shows the same report ten times without harm. It is open, so the loop has no
   DJ or power figure at ff and the loop rows at ff stay pending. Run once outside CI on the ff jitter deck of the
   CI run of d29020f: with the logic at a 10 ps tick (output delay 20 ps) the report is gone, but the window then
   holds gears 4 and 5, so it is no limit cycle and the change was not taken.

Loop bench CPU time
   The loop bench took about 45 CPU-minutes a corner. ngspice in batch mode ran every DCO deck with ``.measure``
   lines a second time after its control block, the frequency runs went on about 3 ns past their last measured
   edge, and the pre-run went on 12 ns past the divider's first edge. The control blocks now end in ``quit``, the
   frequency runs stop at their 21st edge (and run again in full when the DCO is slower than the bound), and the
   pre-run stops at 26 ns. Fits, pre-run and ten-cycle figures are bit-identical at tt. The bench now takes 39
   (tt) and 36 (ss) CPU-minutes; the rest is the three transistor runs at 568 devices and the 2.86 ps cap, about 7
   CPU-seconds a nanosecond (3.7 Newton iterations a point). A 4 ps cap in the settling run saved 43 % of it but
   moved the first error by 0.4 ps and the settled phase by 0.55 ps, so it was not taken. A start from a saved
   state would save at most 8 ns a run, because Icarus restarts from reset and needs three logic clocks.

Gear hunting in the whole transistor loop
   In the whole loop on transistors at tt (``make loop``, 120 reference cycles) the loop settled the 20 ps step
   and then moved between gears 3 and 4 from about 230 to 400 ns before it reached low gear, so lock came at
   476 ns, 18 ns before the run ended, and the run had no locked window left for DJ and power. The settling run
   on the fitted oscillator does not hunt (lock at 376 ns). A slow drift of the DCO, such as the bias creep
   below, that low gear's integral can't follow would give runs of 12 equal decisions; this is not confirmed.
   ``make loop`` now runs 160 cycles.

Initial phase error
   The bench aligns the reference to the divider's first edge after the sync release, found in a pre-run, and
   asks for a 10 ps lag (5 ps in the ten-cycle run). The fine code changes between the pre-run and the run, which
   moved the first edge by up to 33 ps at tt, since the DCO runs at the new code from the start. The bench now
   moves its aim by that phase; the runs print the error they got (first_error_ps).

A dummy load too light for the solver
   The first copy of the prescaler's clock input as the ck2 dummy had only wire load on its outputs; these models
   have no junction capacitance, and at ff the time step collapsed. The copy now carries the prescaler's pclk and
   pclkb inverters and 1 fF for the ring's clock gates. At ff the DCO runs still fall back to gmin stepping and
   ngspice's transient operating point now and then.

DCO start-up creep
   The bias start-up path (1 Mohm into 50 fF) takes about 17 ns from enable to a steady period, and the
   frequency still moves by about 2 MHz between 8 and 13 ns after a start from the snapshot. The loop bench
   releases the divider after 12 ns and measures the pre-run frequency from 8 ns on.

One threshold into the logic
   The loop decks bridged into the logic with in_low 0.4 and in_high 0.6 of vdd, and Icarus takes 0→x and x→1 as
   two rising edges. Every bridge now has one threshold at vdd/2, and every deck wraps the logic in a bench top that
   counts its clock edges as Icarus sees them and fails on more or fewer than one a reference cycle. With the
   driver's fast edge the old band never double-clocked in these decks; a 0.1/0.9 band on a copy fails the count.

Correction that a dead DAC passed
   The ten-cycle correction could come from the preset's drift alone. Two runs now start 15 ps late and 15 ps early,
   their shared drift cancels in the difference, and the correction is held against the code change times the
   fitted gain (row loop_correction_gain, ratio 0.92 at tt and 1.27 at ss). A fine DAC tied off on a copy gives
   0.007.

Settling run started off its aim
   The behavioural oscillator's lag node started at code 0's frequency, because the codes reach it through the
   bridges only after the operating point, and the run started 42 to 52 ps off its 10 ps aim. The lag node now
   starts at the preset's frequency (11.4 ps at tt). The lag fit had read the DCO at the 100 ps print step; it now
   takes the raw time points (53 ps at tt).

Limit cycle away from low gear
   The behavioural divider's symmetric 35 ps edges moved the detector's balance point by about 4 ps against the
   transistor div_driver (12 and 14 ps edges, divb falling 3.7 ps before div rises), so the limit-cycle run left low
   gear. The settling run's divider takes the edge shape measured on transistors at the corner.

Wall-clock limits under load
   In a full CI rehearsal with every bench in parallel the ten-cycle runs at tt and ss ran into the bench's own
   12-minute limit a run. The loop bench no longer limits its runs by time; signoff's 60 minutes for the bench
   remain.

DCO
---

Shared bank switch
   One switch a bit shared by all three ring nodes let the floating node couple the phases, and band 31 ran at
   3.3 GHz. Each capacitor now has its own switch on its own node.

Bias core oscillation
   The bias core oscillated once the output mirror was made larger. A 50 fF dominant-pole capacitor on nfollow
   fixed it.

Slow ibias recovery
   The ibias node carries about 2 pF of weak-inversion gates and recovered from vring steps with a time constant
   near 1 ns, so the frequency crept after each code change. The reference current was raised to 120 µA (about
   0.25 ns).

Band bank with junction geometry
   Once every device carried junction geometry from its fin count, band 31 at fine 1023 fell from 8.88 to about
   5 GHz at tt and the dco bench found too few edges there: an off switch left about 6000 fins of source and drain
   floating, at about 14 aF a fin and terminal, in series with the capacitor's gate. The bank now has no series
   switch. Each element is a PMOS capacitor with its gate on the ring node and its source and drain on a plate
   that a local inverter of the band bit drives, so the element is on with the plate at vdd (41 to 67 aF a fin
   over the swing) and down to the gate overlap (22.6 aF a fin) with the plate at vss. No bank state leaves a node
   floating. The overlap caps one element's on/off ratio near 2.7, so the bands give about 2.28 and the whole DCO
   2.57 with the fine DAC. The fixed capacitor went, since the off-state overlap does its job (dco bench, every
   corner: 3.45 to 8.85 GHz at tt, 3.55 to 8.17 at ss, 3.32 to 9.88 at ff).

Band overlap far above the plan
   The fine range now spans about three band steps, so adjacent bands overlap by 164 to 240 % of their spacing
   against the plan's 50 %. The fine gain near 7 GHz rose from 0.64 to 0.82 MHz a step at tt (0.73 at ss, 0.91 at
   ff), which the model and loop benches fit at their corner.

Slow band pins
   band_n4 drove 1728 fins of switch gates from a 3-fin inverter. Each band bit now has a three-stage buffer chain
   (fan-out 6) inside the ring, so a band pin carries at most 8 fins. A band step from 15 to 16 settles in 0.68 ns
   at tt, logic edge to a period steady within 0.1 % (dco_band_step bench), well inside the band search's four
   settling cycles.

Operating points at ff -40 °C
   With the new bank, source stepping failed on all 64 dco runs at ff -40 °C and gmin stepping on 5 to 7 of them,
   and holding vring by ``.ic`` found no solution at all. The DCO decks leave vring to the operating point and add
   ``rshunt=1e9`` (under 1 nA a node); all 64 runs converge by source stepping.

Bias mirror at ss -40 °C
   The fastest band reached only 6.53 GHz at ss -40 °C with junctions: the mirror's M2 sat in triode with 77 mV
   across it, and M5 saw another drain voltage than M4. M1 and M2 became stacks of two 32-fin devices, M3 64 fins,
   and cascodes (16 and 240 fins) gated from nfollow hold the mirror's drains; M5 gives 130 µA at tt. The case is
   now the row dco_fmax_ss_cold (7.57 GHz, dco_fastest bench at ss and -40 °C). The bias current moves -14 % at
   ss and +18 % at ff 125 °C against tt (DC, run once outside CI); the rest of the plan's ±15 % is the bias
   resistor's own spread.

Fastest band read before the supply settles
   The dco bench measures band 31 between 0.8 and 1.4 ns after the kicked start, while the ring's supply is still
   settling with a time constant of about 0.3 ns. At tt, fine 1023, a 4 ns run settles at 8.803 GHz against the
   bench's 8.852 GHz, 0.55 % high; band 0 reads within 0.03 %. The margins are large, so the figures stand as
   measured and the bias is listed. A fixed 1.2 ns settling at every band would cost about 10 % more CPU. The
   model's surface carries the same kind of bias, 0.2 to 0.4 %.

Prescaler
---------

Kit flops as bench loads
   The kit DFFs are RC-extracted and made the prescaler bench about 10 times slower; the bench's toggle flop is
   two of the project's mode_latch, and the real swallow counter loads pout.

Collapsing time step
   With trap and a 2 ps step the prescaler runs stopped with a time step near 1e-24 s. The bench runs gear with
   trtol=1 and a step limit of 1/(50.3 fin) or 4 ps, whichever is shorter, from a 50 ohm source into the
   clock_driver leaf cell (an inverter of the restorer's output stage). Its figures are counts and average power.

Slow ring latch
   With 1-fin PMOS loads the ring latch rose in 38 ps at ss and 8 GHz. With 2-fin loads, 4-fin data pairs and an
   8-fin foot and steering pair it is 27.9 ps, against 43.75 ps (0.35 of the input period).

Phase detector and buffers
--------------------------

The bare StrongARM samples late
   It decided about 7 ps (tt), 9.5 ps (ss) and 5 ps (ff) after its clock edge, so leads of -5 and -1 ps came out
   with the wrong sign. Two inverters on each input (4 then 2 fins) delay div and divb by about that lag; the flip
   point now lies within 0.5 ps of the clock edge at every corner (bbpd bench).

Wire-sensitive input buffers
   The first buffers (2 then 1 fin, input pair 4) moved the offset from +0.04 to +0.82 ps with the wire load
   doubled. At 4 then 2 fins, with an input pair and tail of 8, the shift is under 0.1 ps and the mismatch sigma
   fell from 0.28 to 0.22 ps (pd_offset bench, 32 seeds at tt).

SR latch hysteresis
   The NAND latch loaded the two sense nodes differently by state, which gave 1.1 ps of hysteresis. With the sense
   input on the device next to the rail and 1-fin NAND gates it is 0.1 to 0.2 ps (0.35 ps at ss and -40 °C, run
   once outside CI).

Output buffer too weak
   A 3/3 then 12/12 fin buffer never reached the rails at 7 GHz into 30 fF (0.01 to 0.65 V). At 7/8 then 28/34
   fins the clock root rises in 14.5 ps at tt (outbuf bench).

Detector offset at every corner
   The detector bench bisected its offset in 18 runs at every corner, although the offset rows are printed at tt
   only, and every bisection started four to eight times wider than any flip. The offset bisection is now its own
   bench (bbpd_offset, tt), and the brackets are ±2.5 ps in 7 halvings, which test the same leads and end in the
   same 0.04 ps interval; a flip at the bracket's edge fails. The model's detector fit bisects ±4 ps in three
   halvings. Every detector figure is unchanged.

Divider
-------

First hold state
   Holding the counters at the end of the high half put the first div edge up to 1.5 pout periods late at N = 28.
   The counters now clear to the start of the low half, and the first edge lands within -1.1 to +2.0 input cycles
   of N/2 (divider bench, every corner).

Start-up at ff -40 °C
   The swallow counter's operating point does not converge there, so its benches start with ``uic`` and sync held.
   That start made a spurious mc edge near t = 0, which the delay measure now skips.

Sync release on a pout edge
   At ss the sync release at N = 28 came 0.6 ps before a pout edge while the flops were still in reset, so the
   first div edge came one pout period late and divider_count read one error. The row allows one pout period of
   release latency; the count measure now accepts a count one off only when a pout edge lies within 10 ps of the
   release (divider bench, every corner).

Duty cycle below 40 % for an odd B
   With all 13 ratios on transistors, div was high for 39.3 % of the cycle at N = 23 and 40.1 % at N = 20: with an
   odd B the high half holds only floor(B/2) pout cycles. For an odd B div now falls half a pout period late, from a
   mode_latch clocked on pout low and two NAND gates, and the duty cycle is 47.6 to 54.9 % at every corner.

Divider bench time step at ff -40 °C
   The 13-ratio bench's time step collapsed in the clock driver at ff, with trap at 50 steps a cycle and with gear
   at 50 steps and the default trtol. It ran gear at 100 steps a cycle with two kit inverters as the clock driver,
   10 to 12 CPU-minutes a corner. With the default trtol of 7 every run sat at its step limit, even across a clock
   edge. The bench now runs gear with trtol=1 at 1/50.3 of the clock cycle from 50 ohm into a 4-fin inverter, with
   the supplies ramped over 50 ps (a step on them stopped power-up at N = 16 and 17). It held at 1/49.7 and
   1/50.3 at ff with no failure in 56 runs. The same step with the clock_driver leaf cell in place of the bench's
   two transistors collapsed at the driver's input at ff, with 50 ohm and with 1 kohm, so the divider bench still
   drives its clock with two bench transistors without junction geometry (listed). The swallow bench uses 40 ps
   source edges, a 2.86 ps step (the counter's step inside the divider bench at N = 28) and runs of 21.5 ns, which
   keep the swallowed cycle after the last period in the trace. The figures moved by at most 0.015 duty points,
   0.64 ps of swallow_mc and 1.1 % of prescaler power.

Gates out of the levels
   The swallow counter's gates, the prescaler's clock split and output stage and the top's dummy load became leaf
   cells, so every transistor takes its junction geometry from the device symbols. The counts did not fall: the
   prescaler has 98 devices against 70 planned and the swallow counter 198 against 110 after the duty fix.

Loop logic
----------

Icarus port width in d_cosim
   ngspice's Icarus shim carries at most 32 bits a port: a 33-bit port lost bits and the 54-bit one hung ngspice.
   The wrapper has two 27-bit output ports, whose nodes d_cosim lists one after the other.

Bridge delays
   d_cosim's default output delay is 1 ns, so no code reached the DCO in the first runs; every XSPICE model in the
   benches sets its delays (1 ps) explicitly.

Lost first decision
   The sequencer skipped the first valid decision after the sync release. Fixed in start_sequence.sv and covered by
   the logic unit tests.

Gear hunting in the descent
   A gear stepped down after two sign changes, within about 3 cycles, long before the integral settled, so a run of
   12 shifted back up (L3). A balanced window alone still gave 2 up-shifts, because a slow phase swing can balance
   a window while the integral is off. A gear now steps down after 8 decisions with 4 ± 1 early and no run longer
   than 3, and half the window's mean proportional step passes into the integrator at the step. The gear just above
   low gear needs a run of 24 to shift up, since a run of 12 there came twice on the 20 ps step (unit benches and
   the logic bench).

Combinational loop between lock and sequencer
   The lock detector's loss flags depended on the sequencer's lock clear, which depended on them, and Icarus hung
   in a zero-delay loop. The dependency went, and the Yosys read with ``check -assert`` now runs on every change.

A slipping state with no exit
   An 11 % frequency step slipped cycles for ever without lol. A window count off by more than B is now lol, and a
   timeout after a lock calibrates again instead of setting cal_fail.

High gear stalled at a rail
   Started in high gear at fine 40 or 980, or after a 1 % step from fine 150, the loop stayed at a wrong code for
   good: the proportional step clamped on one side at the rail, the integrator left the rail for one cycle in five
   to seven, and no window was balanced, so neither the gear-down, the rail rule nor a timeout fired (logic bench,
   L4 and P3). The proportional step, and the step handed to the integrator at a down-shift, are now limited to
   the distance to the nearer rail, and a rail counts as held when the integrator sits on it for 12 of a window's
   16 cycles.

Second lol after a band move
   After lol and a one-band move from a calibrated lock, the phase had already run off, and a run of 24 in high
   gear went straight to the band search. A band move now re-syncs the divider, as a drop of lock does, and a lost
   run in high gear that drives the integrator toward the rail of its own half moves one band. Both rail cases now
   lock after exactly one lol.

Feed-forward through many ratios
   KCAL grows with frequency, so the feed-forward was 35 % off away from the calibration ratio. The reciprocal is
   scaled by N_cal/N. Band spacing from the neighbour's M = 32 count carried ±15 % and landed jumps up to 127 fine
   steps off; a period-linear slope to the farthest stored band brought that to about ±30 steps.

Ratio change against the swallow counter's reload
   The step 23 to 24 relocked in 596 ns at tt and never at ff in the model bench. The swallow counter reads B at the
   reload of the divider cycle's low half, which after an odd B comes one pout period after the reference falling
   edge, where the logic changes A and B, so the changeover cycle was 27 DCO cycles long. The logic now changes A
   and B in steps whose every read lands the same on either side of the logic edge (23, 19 and 29 cycles, then
   24) and skips the one early decision; 23 to 24 relocks in 336 ns at tt. The counter should still hold A and B
   from div's rising edge; multi-ratio writes stretch the changeover cycle by 4 DCO cycles until it does.

Frequency step and loss of lock
   A 1 % frequency step must drop lock within 40 cycles. No gear that holds lock can correct it, so its decisions
   form one run until the phase wraps after about 50 cycles, and lock dropped only when the gears passed low + 2,
   after 46 to 49 cycles. Three rules were tried at the tt, ss and ff fits (logic bench and model bench, model).
   Holding lock only up to low + 1 dropped it after 34 to 37 cycles but also dropped it on the 20 ps step at ss
   for 10 ratios. A run of 34 across gear shifts dropped lock on the 20 ps step at N = 28. A run of 38 kept lock
   on the 20 ps step but cost a second up-shift at ss, because the run back after the step's integral overshoot
   (26 to 27) reached the 24 that the gear above low needed. Lock now drops on a run of 38 equal decisions
   counted across gear shifts, and the gear above low needs a run of 28. The 1 % step drops lock after 36 to 39
   cycles at every fit and ratio and relocks without a band search, and the 20 ps step's longest run is at most 36.
   A ±50 ps step's run (38 to 47) matches a 1 % step's decisions through cycle 40, so it drops lock once, without
   lol, and locks again. The rule needs at least about 0.67 MHz per fine step at 7 GHz; the fits give 0.73 (ss) to
   0.91 (ff).

Two up-shifts at the slow corner
   Run at every corner's fit, L3 failed at ss: the step from 16 to 17 with KCAL 3 counts high took two up-shifts,
   and at tt the -20 ps step at N = 21 took two (4, 5, 4). The band jump leaves about 67 fine steps and 100 ps,
   and gear 1 shifted up after 12 decisions while its integral of 4 LSB a cycle needed about 14 to bring the phase
   back. For the reference step, the gear above low stepped down 13 cycles after its integral had overshot,
   because its 8-decision window read balanced by chance, and handed low gear an integrator 0.35 LSB off against a
   K_P of 0.5. Gear 1 now shifts up on a run of 20 (80 fine steps at 4 LSB a cycle; 16 and 24 gave the same
   results), and the gear above low, when entered by an up-shift, steps down only after 16 calm decisions, its
   K_P/K_I. Tried and dropped: handing over the whole mean step at a down-shift (up to 4 up-shifts at ss),
   resuming in high gear after every band jump (relock 532 ns at ss), and a 16-decision wait after an up-shift in
   every gear (relock 636 ns at ss). Logic bench at the three fits: 43 cases, 0 failures; model at the committed
   fits: relock 468, 480 and 468 ns (21 to 20, 19 to 20, 18 to 19), cold start 1808, 1848 and 1764 ns.

Real-number model
-----------------

DCO surface cost
   One transient for each of the 96 surface points took most of the model bench's time. One transient per band,
   with the three fine codes in turn, is three times cheaper; the ring settles from its kicked start in about
   1.2 ns and a fine step in about 0.3 ns, which the segments leave out.

Unknown bits in Icarus
   Icarus 13 returns 1 for ``$isunknown`` of a concatenation even when every bit is known, so the models and
   benches test for unknown bits with an XOR reduction.

CPU time of the benches
-----------------------

User and system time of one ``signoff sim`` run on this machine, one ngspice thread a run, while other benches
loaded it to between 4 and 8 of its 8 cores; the same deck varies by about ±30 % with the load. A whole
``.ci/run`` on a clean clone of revision d29020f took 223 core-minutes (41 minutes on 8 cores, against 295 before
this round), over the 180 that CI allows, because the loop bench alone takes more than 100 (``ci_cpu`` in
``signoff/pending``).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - dco (and with wire loads doubled)
     - 5.1 min, both
     - 4.4 min, both
     - 6.8 min, both
   * - dco_startup (68 ns run)
     - 2.0 min
     - about 2 min
     - about 2 min
   * - dco_band_step, dco_fastest
     - 0.4 min (band step)
     - 0.1 min (fastest, -40 °C)
     -
   * - prescaler, four input frequencies
     - 5.4 min
     - 5.4 min
     - 6.0 min
   * - divider, 13 ratios and a count window
     - 5.8 min
     - 7.7 min
     - 7.5 min
   * - swallow
     - 3.5 min
     - 3.5 min
     - 3.2 min
   * - bbpd; bbpd_offset (tt, with wire loads doubled)
     - 0.9 min; 1.8 min
     - 0.5 min
     - 0.5 min
   * - pd_offset, 32 seeds
     - 2.8 min
     -
     -
   * - model (fits about 6, Icarus 0.3)
     - 7 min (13 with wire loads doubled)
     - 6.4 min
     - 7.4 min
   * - loop (fits 3, pre-run 3, ten-cycle pair 15.5, settling 6, step-cap slices 1, limit cycle 10)
     - 39.0 min
     - 35.8 min
     - 34 min to the limit cycle, which stops
   * - logic, reset
     - 1.0 min, under 0.1 min
     -
     -
