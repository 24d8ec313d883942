Design notes
============

Each note is a failure met while building the loop, with its cause and the fix that went in. Figures name
the run that made them; all are schematic (pre-layout) simulations in ngspice on the kit's transistor models.
Revisions 59ec25e, 1fa5404, 4d15ae3, 0f43d92, e3fd802, 13edf3c and edbf902 were commits of a working branch whose
history did not land; its work landed regrouped as fb990c4 to 8bb134d. A run named by one of them was made on that
branch's tree at that commit.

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
   The ff limit-cycle run stopped once a reference cycle with a time reversal of 1.24 ps, reported at the
   instant the logic's codes came out. d_cosim posts an output at once only when the accepted step that found it
   ended within the model's delay (1 ps). Otherwise it cuts the step back to the output, and ngspice sometimes
   rejected the shorter step too and accepted a point behind the time Icarus had reached. At tt the same happened
   in the late ten-cycle run, but by less than one tick ("XSPICE time is behind vtime", ten times). A small deck
   with a logic whose outputs come 19 ps after its clock gave 41 reversals at a 1 ps delay and none at 2.5 or
   3 ps. The d_cosim delay is now 3 ps, above the 2.86 ps step cap, so every output is posted at its own time plus
   the delay and no step is cut. The logic's own output delay dropped from 19 to 17 ps, which keeps 20 ps from
   clock to codes. A 10 ps logic tick had only hidden the report under the shim's one-tick tolerance, and its run
   started 150 ps off because the sync release moved the divider by one DCO cycle. The shim's report goes to
   stderr and can land behind a part line of ngspice's buffered output, so the bench now fails on an error report
   anywhere in a line. Loop bench at ff (revision 4d15ae3): DJ 1.15 ps, 2.61 mW, lock at 388 ns, correction ratio
   0.99, with no reversal or behind-vtime report at any corner.

Loop bench CPU time
   The loop bench took about 45 CPU-minutes a corner. ngspice in batch mode ran every DCO deck with ``.measure``
   lines a second time after its control block, the frequency runs went on about 3 ns past their last measured
   edge, and the pre-run went on 12 ns past the divider's first edge. The control blocks now end in ``quit``, the
   frequency runs stop at their 21st edge (and run again in full when the DCO is slower than the bound), and the
   pre-run stops once the logic first changes the code. A 20 ns slice of the loop deck at tt (568 transistors,
   1534 equations, ``.option acct``) takes 3.95 Newton iterations a point at the 2.86 ps cap with one rejected
   point in 7095; device evaluation takes 91.5 % of the time, the matrix 5 % and d_cosim 0.15 %. The short
   transistor runs now clock the logic's start-up sequence from an 800 MHz reference, which cuts 13 ns from each
   (192 instead of 245 ns of transistor time a corner). A cap of 25 steps a cycle cut the iterations by 38 %, but
   with gear the ring's frequency then followed the logic's breakpoints (1.4 MHz off at tt, a correction ratio of
   1.71 at ss), so the cap stays at 50 steps. A 4 ps cap in the settling run moved the ss lock from 484 to 516 ns,
   so it stays at 2 ps. Looser vntol and abstol saved 2.5 % of the iterations. The bench takes about 28
   CPU-minutes a corner (tt and ss, revision 59ec25e), against 36 before; only fewer devices would cut it further.

Settling run at ff stops at 22 ns
   In the CI run of revision 13edf3c, and again at 8bb134d, the settling run at ff stopped at 22.0 ns, where
   ngspice's time step collapsed at the supply branch, so the loop bench gave no figure at ff. The run's last time
   points show the cause. With its 2 ps cap, every time point and every bridge event (1 ps delays) sat on a 1 ps
   grid, and so did the reference's corners (20 ps edges, 1.98 ns flats). After 125 steps at the cap the time
   arrived 1e-21 s short of the corner at 22 ns. ngspice stepped that gap, then started after the corner from a
   step of a tenth of it, and at 1e-22 s Newton no longer converged on the fF nodes of the front end. The same
   deck ran through with a 1.9 ps cap, which divides neither the edges nor the flats, and every other small
   change to the deck also let it pass, so the earlier passes at ff (4d15ae3, edbf902) were luck. The cap is now
   1.9 ps. The settling decks of the CI run of 8bb134d rerun at 1.9 ps locked at 428 ns at tt (428 at 2 ps),
   492 ns at ss (480) and 372 ns at ff, with no drop. The whole loop bench at ff (revision 4962148, one
   ``signoff sim`` run) then met every loop row: lock at 344 ns with no drop, DJ 1.40 ps over a 16-cycle limit
   cycle, agreement 5.9 %, correction gain 0.96.

Model against transistors
   The loop bench starts the model, fitted at the corner (the committed fit of the logic bench), from the settling
   run's band, code, gear, frequency and first phase error, and steps it by 20 ps four cycles in. At revision
   59ec25e the model settled in 92 ns against 100 ns at tt (8 %) and in 124 against 132 ns at ss (6 %). With the
   model's DCO gain doubled on a copy it settled in 64 ns (36 %), so the row fails. The model's reference
   generator now places a step up to 1 ns before an edge, because at ss its first divider edge came 168 ps early.

Power-up start of the loop's DCO runs at ss -40 °C
   At ss and -40 °C the loop bench's DCO decks find no operating point and start from power-up, and the bench
   measured from 24 ns while the ring only starts at about 26 ns. Band 31 read 6.54 GHz against 7.10 GHz settled,
   and the bench stopped ("7.0 GHz needs fine code 1283 in band 31"). Runs from power-up now measure from 32 ns.

Warm start of the loop's DCO runs at ff
   At ff (-40 °C) every DCO run of the loop bench failed its operating point (singular matrix at the band bank's
   capacitor nodes, source stepping and gmin stepping both failed) and ran from power-up, 40 ns of simulation
   against 9.5 ns. The ff loop bench spent about 32 CPU-minutes in its DCO runs against about 6 at tt. The first
   run from power-up now keeps its last state, and the later runs start every DCO node there. Until vring has
   settled such a run reads 0.3 % slow (7.081 against 7.101 GHz in band 25 at 3 ns), and from 10 ns on it agrees
   with the run from power-up within 0.01 % (6.57960 and 7.70832 GHz in bands 23 and 27, both starts), so warm
   runs measure from 10 ns. Gmin stepping alone found the point in one band of five, so it is not used.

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

One aimed run in place of two (not taken)
   The budget of the relock and CPU round gives the loop bench 16 CPU-minutes a corner. One ``signoff sim`` of the
   loop bench at tt (revision 14577f9, 4 to 10 other processes on the 8 cores) took 3122 s of user and system time:
   fits 299 s in 11 DCO runs, pre-run 150, the two ten-cycle runs 1214, the step-cap slices 176, the settling run
   646 and the limit cycle 818. Revision 15a4890 ran both aimed runs as one (ten cycles with the divider aimed 15
   ps late, then the reference 30 ps later and ten cycles with the divider early, each segment judged as its run
   was), searched the band by the frequency ratio between the bands it had seen (three runs against five), took the
   chord from mid-scale to one quarter code, kept the DCO snapshot from the code-lag run and stopped the step-cap
   slices after their edges. It took 2369 s at tt (fits 168 s in 7 runs, pre-run 98, aimed run 784, slices 105,
   settling 503, limit cycle 695), 2518 s at ss and 3037 s at ff (where the DCO runs start warm), but the settling
   run and the limit cycle, whose decks had not changed, ran 15 to 22 % faster at tt, so about half of that cut
   came from a lighter load. The transistor time of a corner fell from 192 to 183 ns. It was not taken, for two
   reasons. The segments lie 40 ns apart, so only a drift at a constant rate cancels in their difference: with the
   loop deck's fine DAC held where it starts on a copy (``tests/cases/planted_dead_dac.patch``, tt) the run still
   failed loop_correction_gain, but with a ratio of 0.154 against 0.007 from two runs, and the live ratio went from
   1.07 to 0.95 at tt, 1.30 to 1.31 at ss and 0.96 to 0.681 at ff (against the CI run of 030d319 at ss and ff), 2 %
   inside the row. And the residual that the settling run starts from now spans both segments (0.44 MHz at ss), and
   the ss lock went from 492 to 504 ns, over the 500 ns of lock_corners; the ss lock has moved by up to 32 ns with
   the time grid alone (above), so a change of the settling run's start can cross the limit. Segments in the order
   late, early, late (5, 10 and 5 cycles) would cancel a drift at a constant slope too; they are not built.
   A limit cycle placed ahead of the aimed segments in the same run would have to start before the residual is
   known (0.2 MHz at tt, 0.44 MHz or 0.63 LSB at ss, against low gear's proportional step of 0.5 LSB), and a
   settling run stopped once its second step has settled would judge fewer cycles of lock hold (about 68 against 98
   at tt). Neither KLU (40.3 s against 40.8 s for the pre-run's first 4 ns) nor reltol 3e-3 (3 % fewer Newton
   iterations, 3.4 a time point) makes the transistor deck cheaper. The 16-minute budget can't hold the judged
   cycles: the limit cycle's 2 lead and 16 cycles and the two ten-cycle runs are 152 ns on transistors, 192 ns with
   the pre-run and the start-ups, at 9 to 11 s of CPU a nanosecond on this loaded machine and about 6 on a quiet
   one. Only fewer devices or a looser step cap would meet it.

DCO fits from the model's band guess
   The loop bench's binary band search took five DCO runs at fine 512 a corner. It now starts from the committed fit
   of the model bench at the corner: the fit's band whose mid-scale frequency lies nearest 7.0 GHz is run on
   transistors, and so is its neighbour on the far side of 7.0 GHz. The search ends with the two bands on either side
   of 7.0 GHz among those it has seen, and every other band lies further off, so where the two runs straddle 7.0 GHz
   the nearer of them is the band the search would choose. Where they don't, or where the fit is missing, unreadable
   or of another corner, the bench says so and runs the whole search, reusing the runs it has made. The fit also
   bounds the frequency of a band with no slower band measured, so that run stops after its last measured edge, and a
   DCO slower than the bound runs again in full. At ff every DCO run failed its operating point (13 of 13 in the CI
   run of ece727b), and each try cost about 3.4 s of CPU. The first failure now starts the run from power-up at band
   15, fine 512 (the search's first band before), whose last state starts every later run, and no later run tries the
   operating point again. The run at the chosen code that keeps the loop decks' snapshot also writes its output's
   waveform, which is the 50-step slice wherever the jitter run's code rounds to the same code (tt in that CI run).

   Every remaining deck is the old one but for its stop time and its output lines, and a later stop time changes no
   time point before the earlier one: the band 26 run at tt stopped at 6.323 ns behind band 25 and at 6.561 ns behind
   the fit's bound, and its first 2217 time points and both measures agree to the last printed digit. We ran the code
   search and the step-cap slices of revisions 9292928 and 1066306 side by side (two processes, one ngspice run each
   at a time, the header and cells of the CI run of ece727b, the machine loaded to 3 to 5 of its 8 cores). Band, the
   search's fine code, fine gain, code lag and step-cap bound agree to the last bit of the double at every corner (tt
   band 26, fine 593.8884965693435, 0.839547 MHz, 52.974 ps, 0.0027 ps; ss band 28, 436.67969584, 0.695016 MHz,
   102.789 ps, 0.0122 ps; ff band 25, 417.86348748, 0.942510 MHz, 10.884 ps, 0.0032 ps), and at ff the warm state,
   snapshot, lag and slice waveforms are equal byte for byte to those of the CI run. A copy of the tt fit with every
   band reading as its faster neighbour, kept outside the project, guessed band 25. Bands 25 and 26 both ran below
   7.0 GHz, so the bench ran the whole search and found band 26 with the same codes, in 174 s against 113 s from the
   committed fit.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Code search, 9292928
        - Code search, 1066306
        - Slices, 9292928
        - Slices, 1066306
      * - tt
        - 155 s (11 runs)
        - 113 s (8 runs)
        - 78 s
        - 57 s (one run)
      * - ss
        - 160 s (11 runs)
        - 125 s (8 runs)
        - 79 s
        - 78 s
      * - ff
        - 417 s (11 runs, 11 operating-point tries)
        - 341 s (9 runs, one try)
        - 145 s
        - 145 s

   The whole loop bench at tt (revision 1066306, one ``signoff sim``, the machine loaded to 4 to 7 of its 8 cores)
   gave every one of its 41 figures as in the CI run of ece727b, to the printed digit, and took 2175 s of CPU against
   1945 s. Its DCO runs took 240 s against 274 s in 9 runs against 13, but the runs that did not change ran slower
   under the heavier load (the settling run 507 s against 294 s, the ten-cycle runs 718 s against 665 s), so the
   side-by-side runs above are the measure of the cut. The bench stays over its 20 CPU-minutes a corner.

   Two cuts were left out because they change figures. The fit's guess of the 7.0 GHz code is 583 at tt, 440 at ss
   and 396 at ff, against the chord's 596, 441 and 421, and the local gain and the fine code come from the runs 16
   codes either side of that centre. At tt the gain rises from 0.817 MHz over the chord (its mean slope, near the
   gain at code 512) to 0.840 MHz at code 596, about 0.00027 MHz a code, so a centre 13 codes lower would give about
   0.836 MHz (an estimate, not run), and the chord stays. The step-cap slices fit a straight line through every edge
   after settling (46 at tt and ss, 56 at ff) and need only 32, so a slice stopped after 32 edges would judge fewer
   cycles and move dj_step_error_ps; the slices keep their length.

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
   The dco bench measured band 31 between 0.8 and 1.4 ns after the kicked start, while the ring's supply was
   still settling with a time constant of about 0.3 ns, and read 0.55 % high at tt (8.852 against 8.803 GHz in a
   4 ns run at fine 1023); band 0 read within 0.03 %. A kicked ring at band 31 runs 7 to 9 % fast in its first
   periods, is within 0.1 % after 1.6 ns and within 0.03 % after 2 ns. The first run of each fine code now
   settles for 2 ns, and every later run starts from the band above (next note). The model's surface keeps its
   bias of 0.2 to 0.4 %, since its fit is unchanged.

DCO bench runs started from the band above
   The dco bench took 4 to 6 CPU-minutes a run: 64 transients, each from its own operating point with a kicked
   ring, 0.8 to 1.2 ns of settling, and a step cap at 58 to 65 steps a cycle of the real frequency, because the
   cap followed a bound above every corner. Each fine code now runs from band 31 down. The first run is kicked
   as before; every later one starts from an operating point with every node held where the same code of the
   band above ended, so only the bank moves at its start, and it steps at 50 a cycle of the band above, which
   every band runs slower than. A run that does not fails: a copy with band bits 0 and 1 swapped at the ring
   stops at band 1 (3.580 GHz against the 3.515 GHz of band 2, tt). At band 30 (tt) such a start is within
   0.16 % after 0.28 ns, 0.07 % after 0.55 ns and 0.03 % after 0.8 ns; the runs settle for 0.6 ns and measure
   over four periods of a frequency 10 % below the band above. A start under ``uic`` from the same state collapsed the
   ring: the devices' inner drain nodes, which ``.ic`` can't reach, start at 0 V and drain vring. Held through
   the operating point, the outer nodes fix them. Against cold runs of 7 ns measured over their last 2 ns (ss,
   revision dc3612f), the bench now reads band 0 and band 31 within 0.04 % at both fine codes,
   where it read -0.08 to +0.44 % before. The dco_fastest bench (ss, -40 °C) now reads 7.5231 GHz against
   7.5738 GHz before, 7.5131 against 7.5628 GHz with wire loads doubled. Figures on the schematic, dco bench,
   revisions 14577f9 and dc3612f:

   .. list-table::
      :header-rows: 1

      * - Corner
        - fmin before, after
        - fmax before, after
        - overlap before, after
      * - tt
        - 3.4506, 3.4513 GHz
        - 8.8519, 8.8032 GHz
        - 215.8, 220.9 %
      * - ss
        - 3.5469, 3.5487 GHz
        - 8.1676, 8.1437 GHz
        - 240.1, 249.3 %
      * - ff
        - 3.3175, 3.3171 GHz
        - 9.8827, 9.8468 GHz
        - 164.1, 168.6 %

Thermometer carries that fold back
   Every thermometer carry of the fine DAC lowered the frequency. The dco_carry bench holds fine 64k-1, 64k and
   64k+1, each in a run of its own from a kicked start, and reads each over 8 to 14 ns: a code stepped within one
   run rang by about 1 MHz for several nanoseconds (ff band 11), and from the kick a held code crept by about 1 MHz
   up to 6 ns. Its three carries (band 0 at 64, band 16 at 512, band 31 at 960) gave -1.11 to -1.26 LSB at tt,
   -2.11 to -2.29 at ss and -1.17 to -1.46 at ff, in the binary LSB's step above each carry (schematic, the DAC of
   revision 8287494). The dco_mismatch bench had shown the same without mismatch (DNL -2.18 LSB at every
   thermometer carry into a held vring) but judged it only as matching. The model folded every carry by its
   corner's lowest step and missed lock in 5 cases at tt (step 16 to 17 in 1840 ns) and 1 at ff (walk step 18 to
   19 in 1900 ns); the logic bench at those fits failed 5 of 60 cases. With a target between the codes on either
   side of a fold, a proportional step that should speed the DCO up lands on the slower side of it.

   Cause: each 64-fin thermometer unit has a 4-fin switch (16:1) where the binary cells of 8 to 32 LSB have 8:1,
   so the unit's source loses about twice the drop, sits lower in its weak-inversion, short-channel output curve
   and gives about 3.5 % less current a fin; 64 fins of it fall 2.2 LSB short of the 63 LSB of binary cells it
   replaces.

   Fix: every thermometer switch has 8 fins, so the units run at 64:8 like the binary cells of 8, 16 and 32 LSB.
   Only the cells of 4, 2 and 1 LSB keep a smaller drop (4:1, 2:1 and 1:1, since a switch has at least one fin),
   and they leave each carry about 0.2 LSB short of a whole one. The current-DAC fine tune, its cells and the
   thermometer decode stay as they were; the 15 switches gain 60 fins in all on vring and on the code drivers.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Into a held vring (DC sweep, 0.40 to 0.50 V)
        - dco_carry bench, lowest of three carries
      * - 4-fin thermometer switches (before)
        - DNL -2.05 to -2.38 LSB at every thermometer carry (tt, ff)
        - -1.26 LSB tt, -2.29 ss, -1.46 ff
      * - 8-fin thermometer switches (taken)
        - DNL -0.10 to -0.28 LSB at every carry (tt, ss, ff)
        - +0.81 LSB tt, +0.68 ss, +0.67 ff

   The DC sweeps are scratch copies of the dco_mismatch bench's sweep without mismatch, on the schematic, outside
   signoff; the bench figures with the fix come from the CI run of revision 35b1ca1 (schematic), where ``signoff
   sim`` had given the same. The LSB into a held vring rose from 411 to 423 nA, so each band's fine range grew by
   about 3 %; the dco bench's range and overlap rows moved to 3.45 to 8.83 GHz and 231 % at tt, 3.55 to 8.18 GHz and
   266 % at ss and 3.32 to 9.89 GHz and 177 % at ff, and the fastest band at ss and -40 °C to 7.55 GHz. With the
   fitted steps (+0.81, +0.68 and +0.67 LSB) the model misses no lock at any corner, and the logic bench at the
   refitted committed fits passes all 60 cases. The slowest relock moved from 376, 444 and 432 ns (tt, ss, ff, CI
   run of 1ece3d6) to 384, 380 and 400 ns, the walks from 376, 348 and 348 ns to 364, 380 and 380 ns, and the
   slowest cold start from 1436, 1516 and 1428 ns to 1484, 1432 and 1436 ns. At tt a cold start at N = 23 now takes
   two up-shifts, as one at N = 28 did at ss before (no row holds up-shifts). Against the DC sweeps' -0.10 to -0.28
   LSB of DNL, which foretold carry steps of +0.72 to +0.90 LSB, the bench gave +0.67 at ff, a little below; the row
   keeps that much margin over 0 LSB. The fastest band at ss and -40 °C keeps 7.9 % over its 7.0 GHz limit (7.4 %
   before), a thin margin that this change did not set and that stays a finding.

   The bench costs about 2 CPU-minutes a corner (9 transients of 14 ns, 113 to 132 s of ngspice), and the model
   bench's fit runs the same points again (about 2 minutes at each of its four runs). The first version, budgeted at
   about 2 minutes a corner, ran four carries, each as one run of 24 ns with the codes stepped within it; those runs
   rang after each step and were given up. A time step of a fiftieth of a period at the default reltol scattered the
   periods by 17 fs (ff band 11); reltol 1e-4 brought it under 1 fs for 6 % more time.

Model agreement at ss after the refit
   With the DAC fixed and the committed fits regenerated, the loop bench's model run at ss settles after the
   20 ps step in 148 ns against 192 ns for the settling run (22.9 %, against 20 %; CI run of 35b1ca1). It was
   0.0 % in the CI run of 1ece3d6, whose committed ss fit still carried the detector before its resize (offset
   -1.5 against -0.5 ps). Scratch agree runs from this run's ss start show how sensitive the figure is: the former
   ss fit gives 176 ns, the new fit with the former detector offset 156 ns, the new fit without its carry fold 152
   ns, the new fit with band 28's gain set to the transistor runs' 0.773 MHz/LSB 148 ns, and start errors of 0.34
   and 0.99 MHz in place of the measured 0.66 give 116 and 212 ns. The two phase series agree within 0.6 ps from
   the start through the step's recovery (45 cycles: both fall to -12.3 to -12.6 ps and turn within four cycles of
   each other). They part in the limit cycle after it: the settling run sits near +1.4 ps with excursions to 3.6
   ps, the model near +0.4 ps with excursions to 2.1 ps, and the 2 ps settling band turns that into 192 against
   148 ns. The settling run's 1.4 ps at ss against the fitted detector offset of -0.5 ps is not traced yet; the
   detector's late reversal at ss (``bbpd_reversal``) is a candidate. The row stays pending.

Noise budget
   The model bench estimates the DCO's noise from the transistors: the ring's impulse sensitivity from 24 charge
   kicks of 2 fC on one ring node in one transient, ``.noise`` at 24 bias points through the cycle (ring nodes
   and vring held at the transient's voltages), and the current noise into a held vring referred to frequency
   through the fitted Hz per LSB over the DAC's current per LSB. The detector's input-referred noise comes from
   ``.noise`` at its decision point (0.007 ps, negligible). The model then runs 8192 tracking cycles at 7.0 GHz
   with that noise injected from a fixed seed, with and without noise. ngspice devices are silent in transient,
   so every figure is an estimate.

Bias noise through the DAC mirror
   At tt the DCO comes out at about -58 dBc/Hz at 1 MHz: the ring's own devices give -86.6 (thermal) and -91.1
   dBc/Hz (flicker), the DAC -76 dBc/Hz, and the bias generator -59 dBc/Hz. The generator's core runs at about
   8 µA and its current is mirrored about 270 times into the ring, and the noise relative to the current passes
   every mirror unchanged. A budget that read the white part at 1 GHz, above the DAC gate line's pole near
   200 MHz, first showed -65 dBc/Hz; it then read at 125 MHz and now takes the larger of the readings at 1 and
   125 MHz (see the gate-line filter below). At -58 dBc/Hz the phase walks about 10 ps a
   reference cycle, far beyond low gear's 0.31 ps step, and the model loses lock at every corner, so neither random
   jitter nor the low-gear bandwidth is given. Three attempts: the present bias (lost lock at tt, ss and ff); a
   2 mA core mirrored 1:1 into a 2 mA diode, +4.4 mW (-78.4 dBc/Hz, lost lock at tt); a 3.4 mA core and diode,
   every core device scaled 400 times, +7 mW (-79.8 dBc/Hz at tt, rj 1.61 ps at tt and 1.43 ps at ff, lost lock at
   ss). The last one also stiffened the DAC gate line, which slowed the DCO's response to a code step (fine step
   lag 46 against 36 ps) and moved relock to 532 ns at tt and 528 ns at ss, so it was not taken. With bias and DAC
   diode noise removed the model gives -84 dBc/Hz, rj 0.85 ps and a low-gear bandwidth of 11.7 MHz, and holds lock
   for 1 ms. A filter on the gate line needs nF, and more current can't buy the margin within 12 mW, so the next
   step is a quieter topology, for example most of the ring's base current through a resistor from vdd.

Gate-line filter (fourth attempt)
   A low-pass between the DAC diode and the mirror gates removes the bias generator's and the diode's noise, but
   the series resistor's own thermal noise takes their place. Above the corner it leaves 4kT/(ω²RC²) on the gate
   line, and the mirror runs in weak inversion, where 1 mV moves the ring current by about 3 %. The noise at
   1 MHz therefore falls only with the product of time constant and capacitance, not with the corner alone. We
   reran the DCO ``.noise`` deck of the model bench runs at revision d513425 with an ideal resistor and
   capacitor in the DAC, and injected each budget into the model's tracking run with that run's fit (8192 cycles,
   seed 2026). These are estimates from the schematic and the model. At tt they give:

   .. list-table::
      :header-rows: 1

      * - Filter
        - Bias generator
        - DAC with resistor
        - DCO at 1 MHz
        - Model tracking
      * - none
        - -58.6 dBc/Hz
        - -76.0 dBc/Hz
        - -58.0 dBc/Hz
        - loses lock
      * - 300 kΩ, 10 pF
        - -84.8 dBc/Hz
        - -69.2 dBc/Hz
        - -69.0 dBc/Hz
        - loses lock
      * - 100 kΩ, 100 pF
        - -94.7 dBc/Hz
        - -82.8 dBc/Hz
        - -80.7 dBc/Hz
        - rj 1.43 ps
      * - 30 kΩ, 1 nF
        - -104.2 dBc/Hz
        - -88.7 dBc/Hz
        - -83.6 dBc/Hz
        - rj 0.90 ps

   At ss and ff the 10 pF budget (-70.7 and -67.8 dBc/Hz) loses lock as well, while 100 pF (-81.2 and
   -80.2 dBc/Hz) holds it with rj 1.41 and 1.49 ps and 1 nF (-83.2 and -84.0 dBc/Hz) with 0.98 and 0.89 ps. With
   100 pF the loop spends only 9 to 15 % of its cycles in low gear, and a millisecond at tt held lock (rj
   1.47 ps). The floor near -84 dBc/Hz is the ring's own noise and that of the 11600-fin leg, which no gate
   filter reaches. By its slew alone only the 10 pF filter fits the 64 ns start-up, and a transient with a
   16-fin bypass timed from en still showed the gate line 33 mV above the diode when the bypass opened. The bias
   core's 130 µA slews 100 pF by the diode's 0.23 V in about 180 ns, so the larger filters would need a start-up
   boost that lands the line within 0.1 mV of the diode, or the residue decays with the filter's 10 µs. The
   capacitor would also have to be metal. A PMOS capacitor leaks about 0.16 pA a fin at 25 °C (0.52 pA at
   125 °C), and 10 pF of it behind 300 kΩ lowers the ring current by 30 % at tt and 36 % at ss. The filter was
   not taken. Read at 125 MHz alone, as the budget did before, the 10 pF filter would have shown -127 dBc/Hz for
   the bias generator and -83.4 dBc/Hz for the DCO, as good as the 1 nF filter.

DCO mismatch bench
   The dco_mismatch bench gives every transistor of the bias, DAC, ring and each of the three restorers its own
   threshold shift (``delvtrand``, σ of 32 mV over the square root of the fin count, as the pd_offset bench
   draws them) at 16 fixed seeds at tt. Each instance of those cells in the DCO level gets its own copy of the
   cell, so the restorers do not share a draw. At every seed two cold transients with the dco bench's deck and
   loads read band 0 at fine 0 and band 31 at fine 1023. A DC sweep then steps the fine code through both sides
   of every carry (each thermometer unit, and each binary bit of weight 2 or more at every thermometer level,
   192 codes) with vring held by a source at the voltage it averages at band 16, fine 512 in the nominal run.
   The code reaches the DAC through the top level's code drivers, each fed through 1 kΩ. The LSB comes from the
   seed's own end points. With vring held, every cell's current is its own, so a carry between the lower bits
   gives the same step whatever the higher bits hold (the 16 readings of each binary carry agree within 0.001
   LSB). The budget before the first run was 3 transients and one sweep for the nominal run and 2 transients and
   one sweep a seed, at about 6 s each, so about 5 CPU-minutes in all against the 10 allowed. The first run took
   390 s of ngspice CPU, because 9 seed runs left the nominal frequency's bounds and ran again. Each seed's runs
   are now bounded by the nominal frequency scaled by the seed's own DAC current at the same code, and the bench
   takes 333 s (35 transients of about 6.8 s and 17 sweeps of 5.5 s). A DC sweep that jumped a whole code at
   once spent 0.4 s a point in gmin stepping, so the sweep moves the code pins in ten steps from one code to the
   next (3 ms a point).

   On the DCO of revision 08fbb6b every range and DAC row fails at tt (schematic, dco_mismatch bench). The
   bias core's 4-fin device sits inside its resistor loop, and its draw moves the whole ring current, as the
   third review estimated (V2 in the design review). The DAC's 64-fin units and its binary cells of 1 to 32 fins
   run in weak inversion (V3).

   .. list-table::
      :header-rows: 1

      * - Figure
        - Without mismatch
        - 16 seeds
        - Limit
      * - Band 0 at fine 0
        - 3.451 GHz
        - 2.368 to 6.808 GHz, 6 seeds above the limit
        - at most 4.0 GHz
      * - Band 31 at fine 1023
        - 8.803 GHz
        - 6.225 to 15.51 GHz, 1 seed below the limit
        - at least 7.0 GHz
      * - DAC LSB into vring held at 0.4496 V
        - 410.9 nA
        - 262 to 886 nA
        -
      * - Lowest DNL at a carry
        - -2.18 LSB at every thermometer carry
        - -27.4 LSB (seed 7, fine 576)
        - at least -0.5 LSB
      * - Highest DNL at a carry
        - 0.05 LSB
        - 15.2 LSB
        -
      * - Carries whose current does not rise
        - none
        - 169 of 240 thermometer carries and 34 of 80 binary ones
        - none

   The figure nonmonotonic_carries (713) counts each binary carry at each of the 16 thermometer levels. A copy
   with thermometer unit 7 at half its width (``tests/cases/planted_dac_half_unit.patch``) puts the worst
   carry at fine 512 at every seed (-20.7 to -48.5 LSB), where without the patch it lies there at 2 seeds.

   With the 8-fin thermometer switches (CI run of 35b1ca1) the DNL without mismatch is -0.15 LSB, the LSB 423.1
   nA, and over the 16 seeds the worst DNL is -24.5 LSB, 679 carry codes do not rise, band 0 at fine 0 runs at
   2.37 to 6.81 GHz and band 31 at fine 1023 at 6.24 to 15.8 GHz; every row of the bench still fails. The planted
   half unit, refreshed for these switches, puts the worst carry at fine 512 at every seed (-18.8 to -45.2 LSB),
   and on the same copy the dco_carry bench reads -30.2 LSB at band 16, fine 511 to 512, where it reads +0.81
   without the patch (tt, ``signoff sim`` on a scratch copy of f5d0b6d).

Prescaler
---------

Kit flops as bench loads
   The kit DFFs are RC-extracted and made the prescaler bench about 10 times slower; the bench's toggle flop is
   two of the project's mode_latch, and the swallow counter's own flops and latch load pout (note "Load copy on
   pout").

Collapsing time step
   With trap and a 2 ps step the prescaler runs stopped with a time step near 1e-24 s. The bench runs gear with
   trtol=1 and a step limit of 1/(50.3 fin) or 4 ps, whichever is shorter, from a 50 ohm source into the
   clock_driver leaf cell (an inverter of the restorer's output stage). Its figures are counts and average power.

Slow ring latch
   With 1-fin PMOS loads the ring latch rose in 38 ps at ss and 8 GHz. With 2-fin loads, 4-fin data pairs and an
   8-fin foot and steering pair it is 27.9 ps, against 43.75 ps (0.35 of the input period).

Run length
   The bench ran 96 input cycles and checked 18 to 20 output periods. It now stops after 88: the measure leaves out
   the first two rising pout edges, one of which may be a power-up crossing, and the third came at most 11.6
   cycles in (ff, doubled wire loads, 8 GHz), so at least 16 whole periods follow. Every run now checks 17 or 18
   periods. The step and the start are unchanged, so every other figure is the same to the last digit (prescaler
   bench, tt, ss and ff, every input frequency and the doubled-wire runs, revision 765e8b3 against 14577f9). A run
   has 8.3 % fewer time points. The 19 runs that CI makes took 22.5 CPU-minutes against 28.3, on this machine
   loaded to 5 to 8 of its 8 cores, over the 12 of the CPU round's budget. Their cost is set by the step and by
   the load on pout, which was then the whole swallow counter (198 of the deck's 318 devices).

Load copy on pout
   The bench loads pout with swallow_input_copy, a SPICE level beside the swallow counter: the counter's six
   TSPC flops, its pout inverter and its late latch, held as the counter is in sync with A = B = 0 (rst high, d
   low, the latch's d on the h flop), and the wire from each flop. The counter's static logic is left out, so
   the deck has 208 transistors instead of 318. A first copy of only the 30 devices whose gates sit on pout or
   poutb, with their other terminals on the rails, made every pout edge 0.12 to 0.16 ps late and the power
   4e-4 high (tt, 8 GHz). The flops' inner nodes follow pout by 60 to 85 mV, and a rail does not. Keeping the
   floating nodes with the devices that hold them still left 0.056 ps. Whole flops brought it to 0.0097 ps with
   the latch cut to its clocked devices, and to 0.0025 ps with the whole latch.

   We compared the copy with the whole counter edge by edge, on the same deck (prescaler bench, transistors,
   revision 335f8ec against 9292928). Edges are the crossings of half the swing, taken after the power-up pulse
   (a pout pulse of a few picoseconds at the start). The four runs made before the switch:

   .. list-table::
      :header-rows: 1

      * - Run
        - pout edges
        - mc edges
        - Power
        - CPU, counter
        - CPU, copy
      * - tt, 8.0 GHz
        - 0.0025 ps
        - 0.0006 ps
        - 1.9e-7
        - 42.2 s
        - 25.3 s
      * - ss, 3.5 GHz
        - 0.0006 ps
        - 0.0010 ps
        - 0
        - 60.1 s
        - 35.3 s
      * - ff, 8.0 GHz
        - 0.0008 ps
        - 0.0004 ps
        - 3.0e-7
        - 43.7 s
        - 27.4 s
      * - ss, 8.0 GHz, wire loads doubled
        - 0.0009 ps
        - 0.0005 ps
        - 2.2e-7
        - 46.8 s
        - 26.2 s

   The edge columns give the largest shift of 39 pout and 20 mc edges, the power column the relative change.
   Each pair ran back to back on a machine loaded to 4 to 6 of its 8 cores. The whole counter's run repeats to
   the last digit. A copy without the g0 flop fails the comparison with 0.52 ps and 4.2e-3 (tt, 8 GHz), while
   errors, periods and latch_ps stay the same, so the bench's own figures cannot tell a wrong load.

   Over all 21 runs that ``signoff sim`` makes at tt, ss and ff, the edges after the power-up pulse agree within
   0.0036 ps in 17. In two more only the first real pout edge differs (0.33 ps at tt and 3.5 GHz, 0.012 ps at tt
   and 8.0 GHz, both with doubled wire loads). In the last two the bench's step moves single edges at ff: one pout
   edge by 0.35 ps at 5 GHz and one by 0.020 ps at 7 GHz, and latch_ps reads 25.88 against 26.16 ps at 5 GHz.
   Both ff decks rerun with a 0.5 ps step agree within 0.0023 ps on every edge and give the same latch_ps (26.03
   and 25.06 ps), while the bench's own step moves every edge by 1.0 to 1.6 ps from the fine run.

   The copy differs at power-up. In the whole counter the logic lifts the flops' d inputs as the supply comes up
   (d0_next reaches 0.58 V in the first 40 ps), while the copy holds d low. The copy's power-up pulse therefore
   peaks 1.4 to 5.3 mV higher in every run (a whole counter with d tied low gives 5.8 mV at tt and 6.5 GHz, the
   copy 5.3 mV), and the first real edge moves as above. The measure leaves both out. In five runs (tt at 6.5 GHz, tt at 3.5 GHz with doubled loads, ff
   at 6.5, 7.0 and 8.0 GHz) the whole counter's pulse stayed just under half the swing and the copy's crossed it.
   The measure then skips the pulse and one real edge instead of two real edges, and checks 18 periods where it
   checked 17, with the 17 among them. In the same way the power window (rising edges 4 to 18 at half the supply)
   starts one output period earlier in four runs that no row judges. The power that the prescaler_power row
   judges (tt, 7.0 GHz) is 0.0467025 mW against 0.04670253, and errors is 0 in every run.

   The 21 runs took 14.7 core-minutes against 22.9 with the whole counter, 36 % less (user and system time of
   ``signoff sim`` at tt, ss and ff, one corner after the other within an hour, on this machine loaded to 5 to
   7 of its 8 cores). An earlier pair at lighter and unequal load gave 11.6 against 16.5 core-minutes. No CI run
   has been made with the copy yet.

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

Decision reversal at ss
   The detector bench judged each decision 0.3 ns after the clock edge, but the logic samples it 2 ns later. At
   ss, a div 1 ps late first latched "late" and then turned to "early" about 0.6 ns after the edge: div and divb
   swing past their crossing while the sense amplifier still integrates, the discharging side is cut off near
   0.29 V, and the other side wins slowly. The model's detector fit judged 0.7 ns after the edge, in the middle of
   that flip, so with wire loads doubled at ss it saw neither output high. The bench, the offset bisection and
   the fit now judge 0.1 ns before the logic samples, which shows a wrong sign at -1 ps at ss (listed under
   bbpd_sign). Three attempts on the detector bench: wider latch NMOS (2 to 4 fins) left the error; the second
   buffer stages at 4 fins as well left it; a 12-fin tail with both changes met the sign rows at tt, ss and ff
   with nominal and doubled wire loads, with an offset of 0.66 ps at tt and a mismatch sigma of 0.22 ps (worst
   seed 1.09 ps). In the whole CI run of that revision (edbf902) the divider bench, which carries the detector as
   its load, collapsed at its start at ff, the ss settling run did not settle after its second step before the
   last window, and the model's relock at ss reached 500 ns, so the detector kept its earlier sizes. The runs of
   edbf902 are not kept.

Fourth attempt at the reversal
   Budget, written before the first run: the third attempt's sizes (second buffer stages at 4 fins, latch NMOS at
   4 fins, tail at 12 fins) give no sign error at tt, ss and ff with nominal and doubled wire loads. The worst
   resolve time stays under 100 ps at every corner (limit 500 ps) and the offset at tt within ±0.7 ps, so the
   ±1 ps sign cases keep 0.3 ps. The mismatch sigma stays under 0.25 ps at tt. The front end draws under 2 µW at
   ff with loads doubled (limit 100 µW), against 1.56 µW now. The divider's input load is unchanged, because its
   first buffer stages keep 4 fins, so every divider row stays as it is. In the loop bench at ss the settled
   phase moves by about the offset change (near 1 ps), lock stays under 320 ns, the low-gear DJ under 2 ps, and
   the model agreement under 10 %.

   Result: the detector now has these sizes, and every budget above is met. Two figures outside the budget moved:
   the loop's second step settled more slowly and the model's relock at ss grew (notes below). The figures come
   from one ``signoff sim`` a bench and corner at revision 4d8df05 (schematic) and are set against the CI run of
   ece727b (the former sizes). The doubled-wire sign and resolve rows now run at ss too, where the reversal comes
   soonest (note below); their former figures there come from one run at 9292928, whose detector is that of
   ece727b.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Bench
        - ece727b, tt / ss / ff
        - 4d8df05, tt / ss / ff
      * - Sign errors
        - bbpd
        - 0 / 1 / 0
        - 0 / 0 / 0
      * - Sign errors, loads doubled
        - bbpd
        - 0 / 1 / 0
        - 0 / 0 / 0
      * - Resolve time, worst lead
        - bbpd
        - 66.95 / 58.97 / 40.60 ps
        - 57.89 / 76.14 / 36.57 ps
      * - Resolve time, loads doubled
        - bbpd
        - 89.51 / 76.44 / 52.99 ps
        - 71.60 / 92.86 / 55.30 ps
      * - Front-end power
        - bbpd
        - 1.075 / 0.999 / 1.288 µW
        - 1.235 / 1.147 / 1.488 µW
      * - Front-end power, loads doubled
        - bbpd
        - 1.325 / 1.227 / 1.565 µW
        - 1.487 / 1.376 / 1.765 µW
      * - Stimulus error
        - bbpd
        - 0.022 / 0.021 / 0.025 ps
        - 0.039 / 0.034 / 0.042 ps
      * - Offset, no mismatch
        - bbpd_offset
        - -0.41 / -1.72 / not run ps
        - 0.49 / -0.63 / 0.63 ps
      * - Offset, loads doubled
        - bbpd_offset
        - -0.33 / not run / not run ps
        - 0.43 / -0.82 / 0.70 ps
      * - Offset σ and worst of 32 seeds
        - pd_offset
        - 0.244 and 0.820 ps (tt)
        - 0.222 and 1.094 ps (tt)

   The former sizes' offset at ss comes from the bbpd_offset deck of this run with the former netlist (scratch,
   outside signoff). The detector's own power at tt went from 0.716 to 0.848 µW. The divider bench ran through all
   14 runs at ff and at ss, each with nominal and doubled wire loads, with the former run's number of time points
   (57811 against 57809 at ff) and the same highest saved voltage (0.835 V at N = 27). Every divider row and figure
   matches the CI run: 0 errors and 0 sync errors over 16 periods, duty 47.59 to 54.81 % (ff), 47.76 to 54.93 %
   (ss) and 47.91 to 54.99 % (ss, doubled), skew 2.85, 5.53 and 8.00 ps against 2.84, 5.50 and 7.98 ps. At ff with
   loads doubled, which has no row, the duty is 47.66 to 54.85 %. The loop bench at ss met every row: lock
   288.09 ns as before, no drop, DJ 1.245 ps (1.269), 1.7696 mW (1.7693), correction 2.576 ps at a ratio of 1.300
   (1.302), agreement 0.0 % (5.9 %), with the settled phase at 1.33 ps against 2.67 ps. The model bench at ss
   relocks in 444 ns against 380 ns (note below) and starts cold in 1516 ns (1524). Not rerun at this revision: the
   loop and model benches at tt and ff, and every other bench.

Reversal delayed, not removed
   At ss the fourth attempt's decision still reverses, only later. Scratch copies of the bbpd deck with the
   detector clock and div held high to 12 ns show where early and late cross. A 1 ps late div latches "late" 54 ps
   after the edge and turns "early" 3.0 ns after it (2.3 ns with wire loads doubled), against 0.36 ns with the
   former sizes. The logic samples at 2 ns, so the sign row holds by 1 ns, and by 0.3 ns with loads doubled. Nearer
   the flip the reversal comes sooner (1.36 ns at -0.5 ps, 1.94 ns at -0.7 ps, 5.2 ns at -1.5 ps), so the flip that
   the offset bisection finds at ss (-0.63 ps) is where the reversal meets the bench's judging instant, 0.1 ns
   before the logic samples. At tt and ff a 1 ps late div, and at ss a 1 ps early one, do not reverse within
   7.8 ns. The cause is the full-swing input. Once div and divb pass their crossing, the input device on the side
   that fell first turns off, its sense node floats at 0.21 V (0.29 V before), and leakage at 125 °C lifts it until
   the cross-coupled pair flips. Each size is needed with the other two: with the second buffer stages at 2 fins
   the decision turns at 0.55 ns, and with the tail at 8 fins at 0.71 ns, both before the logic samples. With the
   latch NMOS at 2 fins it turns only at 5.2 ns, but the worst resolve time becomes 208 ps at tt (58 ps at 4 fins),
   so the latch keeps 4 fins. A hold on each side removes the float in a scratch copy: an inverter from the sense
   node drives a 1-fin NMOS from that side's drain node to the tail, so the side that fell stays tied to the tail
   while the clock is high, and both holds are off as each decision starts from the precharge. With these 6 devices
   no decision reversed within 7.8 ns at ss (1 ps late with nominal and doubled loads, 0.5 ps late), the bbpd deck
   gave no sign error at tt, ss, ff and ss doubled, the worst resolve times were 46.8, 64.7 and 33.7 ps (tt, ss,
   ff), the offset 0.55 ps at tt and 0.41 ps at ss, and the front end drew 2 to 3 % more. It is not built, because
   it adds 6 devices to a loop deck already over its budget and the divider, loop and model benches have not run
   with it, so the margin is listed in ``signoff/pending`` (bbpd_reversal).

Model relock at ss after the detector change
   The model bench at ss relocks in 444 ns (17 to 18) against 380 ns in the CI run of ece727b, and in 464 ns (20 to
   19) with wire loads doubled. The fitted DCO, divider and resolve time barely moved; the detector's offset in the
   fit moved from -1.5 to -0.5 ps, because the fit bisects ±4 ps in three halvings and the flip moved from -1.72 to
   -0.63 ps. Scratch runs of the relock cases on this run's fit with only the offset changed give a worst relock of
   380 ns at -2.5, -2.0, -1.5, -0.75, -0.625 and -0.25 ps, 396 ns at -1.0, 0 and +0.5 ps, and 444 ns only at
   -0.5 ps, while the resolve time (61 against 78 ps) changes nothing. At -0.5 ps the 17 to 18 step resumes
   0.8 fine steps from the code it locks at, against 0.6, and the descent takes 16 cycles more (see "Relock against
   the 52-cycle budget"). So the longer relock is that known sensitivity to the residual, reached through the fit's
   coarse offset, and not a slower detector. The row holds at 444 ns with 11 % to spare, and 7 % with loads
   doubled. The committed fits in ``tests/cases`` still carry the former detector (-1.5 ps and 78 ps at ss), so the
   logic bench and the loop bench's agreement run use them until the fits are regenerated.

Second step in low gear
   In the loop bench's settling run at ss the first step settled in 128 ns (136 before), but the second step took
   220 ns against 100 ns, and the loop re-entered the ±2 ps band at 542 ns, 152 ns before the last window (694 to
   818 ns) that the settling check judges. The phase errors and gears show why. The loop moved to low gear at
   314 ns, two cycles before the second step, where the former run was still in the gear above. In low gear the
   -18.8 ps error shrank by about 0.3 ps a cycle, and the logic shifted up after 11 cycles. The gear above then
   overshot to +4.4 ps and came back slowly. The cycle of the down-shift depends on the decisions of the limit
   cycle, and those moved with the detector. The front end flips at -0.63 ps at ss as the logic samples it
   (-1.72 ps before), and the settled phase moved from 2.67 to 1.33 ps. A second step that meets low gear is the
   slowest case this run shows, and it may be how the third attempt's run missed the last window. On a 120 ns slice
   of the settling deck, run one after the other with both netlists, the CPU time is the same (50.1 against
   51.6 s), so the whole runs' 506 against 302 s come from the load on the machine.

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
   The divider bench drives its clock from 50 ohm with 15 ps source edges through the clock_driver leaf cell. At the
   bench's former step limit of 1/50.3 of the clock cycle the ff run stopped on a step collapse (near 1e-24 s)
   reported at the driver's input, at N = 17 (354 ps) and N = 18 (46 ps, during power-up). This is not the collapse
   of the loop bench: no time point came within a femtosecond of a source corner. The terminal voltages at every
   model evaluation, logged on scratch copies of the deck, show the cause. On a step across a resolving latch of the
   prescaler's ring (lc_latch), Newton's iterates ran off to hundreds of volts, the gate currents grew past 1e34 A
   and the next solution was NaN. The kit's BSIM-CMG is compiled Verilog-A with no voltage limiting, so nothing
   holds an iterate near the rails as the built-in models do. ngspice retries a rejected step from the last iterate,
   and the compiled model reads its voltages from there, so every retry began from NaN and the step ran down to its
   minimum. The node named in the message (clk_src) was only the first node of the matrix to hold a NaN.

   Which step meets a resolving latch moves with rounding. The former bench transistors without junction geometry
   ran through, but in the first 3 ns of the 13 ratios their run had 33 such run-offs (up to 37 V) that happened to
   recover. The same two transistors with junction geometry stopped at N = 18 during power-up as a subcircuit
   instance and ran through it as two top-level lines. At 1/75.3 of the cycle the whole ff run with clock_driver had
   one mild excursion (0.83 V at the detector's input during power-up), and 1/100.3 had none in the first 3 ns. The
   bench now steps at 1/75.3 with clock_driver and meets every divider row at tt, ss and ff, with and without
   doubled wire loads. A corner takes 28 to 33 CPU-minutes for its two runs, against 23.5 at ff with the bench
   transistors at 1/50.3. At ff the duty cycle moved by less than 0.01 points, mc_delay by at most 0.46 ps and skew
   by at most 0.16 ps. The release lands on another pout phase at N = 20 to 28 with loads doubled
   (sync_offset_cycles 3.64 against 2.65), because the prescaler's ring resolves its power-up state differently.

Divider run length
   Each of the divider bench's runs stopped 7.2 ns after its sync release, up to 1.3 ns after the judged div period
   ended. It now stops 0.15 ns after the latest that period can end: 50 ps for the sync edge and the release
   aperture, floor(B/2) + 1 pout periods of 4 input cycles to the first div edge, and one divider period (three in
   the count window). The release times and the step are unchanged, so each run follows the same trajectory to its
   new end, with 7.3 % fewer time points; every figure is unchanged (divider bench, tt, ss and ff and doubled wire
   loads at ss, revision 5d3f7f8 against 14577f9). A copy with the code pins of N = 24, judged as N = 23, now ends
   before its second div edge, and its measure fails. With the swallow bench's new driver and step (below), CI's
   eight divider and swallow runs took 63.7 CPU-minutes against 84.4, on this machine loaded to 5 to 8 of its 8
   cores, over the 20 of the CPU round's budget. The divider's runs are three quarters of it, and their step of
   1/75.3 of the clock cycle and their judged cycles set their cost.

Swallow bench driver
   The swallow bench drove the prescaler's output stage from a kit inverter, INVx1_ASAP7_75t_L with its extracted
   RC and no junction geometry. Above the bench's 2.86 ps step limit the ff run collapsed (near 1e-23 s) at that
   inverter's inner drain node: at 5.72 ps at N = 27 (21.0 ns) and N = 17 (31 ps), at 11.44 ps at every ratio
   within 0.9 ns of its first pout edge. Through 50 ohm and the clock_driver leaf cell, as in the other benches,
   the ff run held at 5.72 ps and collapsed at 8 ps (with trtol=1) at the first pout edge. The bench now steps at
   4 ps. At ff the new driver moved the pout edges by up to 1.9 ps at 2.86 ps, and the 4 ps step moved every edge
   by at most 0.67 ps more; the mc delay went from 33.02 to 33.21 ps, and the counter's power, which no row
   judges, fell by 1.6 to 2.4 % (swallow bench, ff, revision 9a710dd against 14577f9). The run has 28 % fewer
   time points.

Defined start and a coarser step (not taken)
   We tried to cut the divider bench's CPU (about 9 minutes a corner in the CI run of ece727b, aiming for 6) by
   starting it from a defined state, so that no latch resolves from power-up, and then stepping coarser. The deck
   held every latch and flop of the prescaler and the counter with ``.ic`` for an operating point in place of
   ``uic`` and the supply ramp: ring_a and both halves low, the toggle flop at 0 with sel low, the counter cleared
   by sync, the clock low, and the clock path, the code and sync drivers and the detector's output latch at their
   levels. At ff -40 °C the operating point of 6 of the 14 runs still failed: the first Newton attempt ran off, and
   gmin stepping and source stepping failed after it. With that attempt skipped (``.option noopiter``) every start
   converged at every corner, and no node moved by more than 0.7 mV in the 95 ps before the first clock edge. At the
   CI step the start gives the CI run's trajectory at tt (N = 16, 28 and the count window within 6e-5 cycles,
   3e-5 ps and 2e-5 points). The prescaler then runs in the CI run's pout phase at tt and at ss with both wire
   loads. At ff the CI run's power-up had put the prescaler one input cycle earlier, so every ff release meets its
   pout edges one cycle later and sync_offset_cycles moves by +1 or -3 whole cycles.

   The ff collapse of the note "Divider bench time step at ff -40 °C" is not a power-up effect. From the defined
   start, 1/50.3 of the cycle still stopped the ff runs of N = 16, 17 and 22 on a collapsed step at clk_src, at
   7.59, 0.354 and 0.120 ns, in normal operation (N = 22 at its first clock edge, N = 17 at 354 ps as it did from
   the power-up). To see near misses we compiled a copy of the kit's BSIM-CMG source with OpenVAF so that it prints
   every evaluation with a terminal beyond 1.5 V. A step of 1/50.3 of the cycle but at most 3.32 ps let the ring
   latches' iterates reach 1.7 V at the first clock edge of N = 24. From the defined start, a step of 2.84 ps
   (1/50.3 of the cycle at N = 28) at every ratio and the CI step had no such iterate in any of the 14 ff runs; at
   tt, 1/50.3 and 1/40.3 had none for N = 16, 28 and the count window. With 2.84 ps every count stayed the same at
   tt, ss, ff and ss with doubled wire loads, mc_delay moved by at most 0.38 ps, skew by 0.12 ps and the duty cycle
   by 0.008 points, and sync_offset_cycles by at most 0.0064 cycles (0.9 ps) beside the whole cycles at ff. Against
   a run at 1/150.3 of the cycle (tt, N = 16, 28 and the count window) the CI step puts the first div edge 0.7 to
   1.5 ps late and 1/50.3 1.6 to 2.7 ps late. Every run here was a copy of the bench at revision c44fbc1 (the deck
   of ece727b) on the schematic netlists, compared with the CI run of ece727b.

   It was not taken because it saves almost nothing. 2.84 ps is finer than the CI step at N = 16 and 17 and coarser
   above, so the runs have 16 % fewer time points but only 8 % fewer Newton iterations, and the 14 operating points
   with gmin stepping add about 5000 iterations. The results of the runs made side by side with the CI deck, on
   this machine with a load average of 2 to 12 on its 8 cores (user and system time of each ngspice run):

   .. list-table::
      :header-rows: 1

      * - Run
        - CI deck
        - Defined start, 2.84 ps
      * - tt
        - 720 s
        - 724 s
      * - ss
        - 586 s
        - 593 s
      * - ss, wire loads doubled
        - 714 s
        - 737 s
      * - ff
        - 788 s, 206773 iterations
        - 765 s, 194190 iterations

   The tt and ss runs had the first attempt at 1000 iterations (``itl1``) in place of ``noopiter``; that made their
   operating points cost three times as much (148 s for the 14 at ff). A release moved earlier by whole pout
   periods keeps its pout phase; with a pout edge still ahead of it that fits one period at N = 23 to 28 and in the
   count window, 3.8 % of the simulated time, so it was not built.

   The swallow bench took the same start, with the floating nodes of its flops held as well, since pout is high
   from t = 0. At 4 ps it gave the CI figures at ff (delays within 0.001 ps; the hold drift 0.0037 against 0.0064
   mV). At 5.72 ps it had 28 % fewer time points and figures within 0.42 ps, but 2265 iterates beyond 1.5 V, up to
   7.6 V at the counter's pout inverter and late latch; at 8 ps it ran off (386 iterates above 100 V) and failed.
   The CI swallow deck itself has 210 iterates up to 1.8 V at 4 ps at ff, in the detector's input buffers on div
   edges, which recover. Both benches keep their decks.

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
   KCAL grows with frequency, so the feed-forward was 35 % off away from the calibration ratio. The reciprocal was
   scaled by N_cal/N (carried by code and ratio since the note "Relock in a walk through the ratios"). Band spacing from the neighbour's M = 32 count carried ±15 % and landed jumps up to 127 fine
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

Ratio writes during a change
   A RATIO write during a band jump took the new N into the landing, so A and B of the newer ratio landed with
   the band and code predicted for the older one (4.2 % off, then lol). The jump now keeps the N it was planned
   for, and the write waits in the queue until the landing. A write in the one SYNC cycle after a drop of lock
   started a whole calibration, because SYNC lies inside the calibration's states; a SYNC entered from tracking
   now queues it as a ratio change. A change that starts before the one before it has locked (during a relock or
   the acquisition after a calibration) starts from a code that has not settled, so it keeps the present gear
   where that is the higher one, and a jump applies this at its landing. The unit bench ``tb_ratio_queue`` writes
   in each cycle of a five-cycle jump, twice in one jump, on the landing cycle, in the acquisition and in the SYNC
   cycle; the logic before these changes failed 8 of its 11 cases.

Resume gear
   The loop resumes at the lowest gear whose K_P is at least twice the expected residual. In the band that is
   KCAL's share of the move, a whole count before KCAL's first refinement (or after a KCAL write), and it was an
   eighth of a count after it until the note "Relock in a walk through the ratios". After a jump it is KCAL's share of the net change of the code, which is the move less the
   spacings crossed (both scale with KCAL), plus a quarter of a count at M = 64 for each band crossed when the
   spacing comes from the period-linear fit, half a count when it comes from the neighbour's count alone. From a
   fresh calibration the residuals were 0 to 9.5 fine steps in the band and 5 to 43 after a jump (model bench
   relock cases at the committed fits). Half a count for the unrefined KCAL was tried first: gear 2 in the band
   and gear 0 after the jumps at N = 16 to 18 on the ss fit, relock 532 ns there and two up-shifts in the logic
   bench's KCAL +3 case at ff, so it was dropped. Gear 1 after a jump that lands within a step or two still
   hunts: its limit cycle swings the phase by about ±40 ps, and the down-shift to gear 2 can start on a run of 12.

Cold start in 400 cycles
   The counting took 62 % of a cold start of 452 to 462 cycles. Three cuts bring the worst to 374, 384 and 372
   cycles at the tt, ss and ff fits (logic bench's model runs at every ratio on the committed fits, revision
   9ad2b80, model); the logic bench now holds every cold start at every fit to 400 cycles. The frequency counter keeps a free-running 12-bit
   Gray count on pout that ref_logic samples through two flops, so a count is ready two cycles after its boundary
   instead of four, for the lock windows too. A window opens one cycle after its codes change, since the fits give
   at most 190 ps of band delay and a 94 ps time constant. KCAL comes from one M = 64 count at the fine rail on the
   far side of the code that the chosen band's search count predicts, with that search count standing in for the
   other rail; the first lock is an exact count (16 N at the locked code), so KCAL is taken again there from the
   lock and the rail count, and the spacing follows. Its error is one count over the distance from the rail to the
   lock code, which is at least half the range when the side is right (±10 % at N = 16, ±6 % at N = 28, the bound
   that the two counts had before). Against the fitted surface's slope the KCAL that the feed-forward uses came
   within 4.9, 5.4 and 2.3 % at the tt, ss and ff fits after a cold start at every ratio, where the two counts at
   14577f9 came within 2.5, 2.3 and 3.5 % (model bench relock cases at the committed fits, model). With the first search
   count at M = 16 the relock reached 484, 488 and 476 ns, because the farthest stored count, from which the
   spacing is fitted, was the coarsest, so the first count is now at M = 32. Tried and dropped: no spacing update
   at the first lock (relock 564 ns at tt), and a divider with four quotient bits a cycle, which moved every
   calibration a few cycles and with it the phase at which the relock cases write, so that the tt step 18 to 19
   took 532 ns. The relock's worst step moves by tens of ns with such small shifts of timing, so its figure is a
   sample, not a bound. At 9ad2b80 the model bench's cases at the committed fits (model, Icarus, noise runs left
   out) relock all 24 one-ratio steps within 464 ns at tt (18 to 19), 440 ns at ss (17 to 16) and 468 ns at ff
   (18 to 19); the KCAL ±3 cases relock within 504 ns with at most one up-shift, and the reference and frequency
   steps give the same drops, runs and lol counts as before.

Lock windows from the gear above low
   The lock windows now open as the loop enters the gear above low and run on into low gear, which takes about a
   window off every relock and cold start. In that gear a loop about 2 % off slips cycles while its runs stay
   below the 28 that shift it up, and two windows in a row can read balanced early counts, so the two windows'
   counts must also sum to 32·B ± 1. In the model (tt, ss and ff fits, 1.9 to 2.4 % at N = 16, 18 and 20, three
   start phases, 500 cycles each) no aligned pair came with both counts at 16·B + 1, because the window that
   balances its decisions is the one whose count reads 16·B + 2, so the pair check is shown by the unit bench
   (tb_lock, 113 and 113 at B = 7) and the closed-loop case (logic bench Q3, 2.2 % and 4 % off at N = 16 and 28)
   fails on a copy whose count checks are removed. Part alone (lock windows, no gain scaling), model in Icarus at
   the committed fits: relock 404, 448 and 428 ns at tt, ss and ff (main 468, 480 and 468).

Lock held through a slip
   The noise case of the logic bench runs the model bench's seeded noise at each corner's budget (the budgets of
   the model bench's runs, committed as test inputs), from lock at N = 16 and 28, once on frequency and once with
   the DCO stepped 2.2 % and -4 % as the noise starts. At N = 16 and 2.2 % the loop slipped a whole reference
   period in the gear above low and kept lock for 62 cycles, because in lock only each window's count was judged
   and at B = 4 a window read 65 against 64 ± 1. The pair's sum is now judged in lock as well, and the same run
   drops lock before the slip. The case counts a lock assertion followed by a phase error of 1 ns before lock
   falls, and a lock still asserted 48 cycles (three windows and their read-out) after the phase error passed
   1 ns; a copy whose count checks are removed holds lock through the slip in four of the six runs at tt.

Lock as software reads it
   Lock stayed high for two cycles after a RATIO write, while the divider still ran at the old N, and under hold.
   The reported lock now falls in the cycle of the write and under hold and comes back with the next window whose
   count is judged good. The sequencer keeps the loop's own lock, because the KCAL refinement takes a step as
   single only when lock is high in the cycle that the change is taken, one cycle after the write. LOCKCFG
   refuses settings that would let lock assert at a wrong frequency and sets lockcfg_err.

Gear gains against the fine step
   The 20 ps step's run ended at 36 at ss (0.71 MHz a step) and 31 at ff (0.89), and a smaller fine step makes it
   longer, so no run length dropped lock on the 1 % step within 36 cycles and kept it on the 20 ps step at every
   fit. The gains of the three gears that hold lock are now scaled by 2.1·N_cal/KCAL, which puts every fit at the
   ff fit's step as a share of f, and lock drops on a run of 35. We first scaled every gear. The 20 ps and 1 %
   steps behaved the same, but the cold start's descent from high gear took two up-shifts in tb_cold_start (ideal
   DCO at 0.55 MHz a step, N = 16) at references of 1.8, 1.95, 2.04 and 2.1 KCAL per unit of N, and the worst model
   cold start at ff rose from 1764 to 1852 ns, so the pull-in gears keep their steps in fine codes, which is also
   what the sequencer's resume gear assumes. The guard band stays at 32 fine steps, since the sequencer shares it.
   Model in Icarus with the logic of revision 4ea0f64 (logic bench, and the model bench's relock and cold-start
   cases run at each fit, which at the committed fits give the model bench's own figures), committed fits and the
   same fits with the fine step cut to 0.5 MHz at 7.0 GHz:

   .. list-table::
      :header-rows: 1

      * - Fit
        - 20 ps step, longest run
        - 1 % step, cycles to drop
        - Relock, 24 steps, slowest
        - Cold start, 13 ratios, slowest
      * - tt
        - 31 to 32
        - 32 to 35
        - 408 ns (22 to 21)
        - 1748 ns
      * - ss
        - 31 to 32
        - 32 to 35
        - 444 ns (19 to 20)
        - 1764 ns
      * - ff
        - 31 to 32
        - 32 to 36
        - 468 ns (16 to 17)
        - 1748 ns
      * - tt, 0.5 MHz a step
        - 31 to 32
        - 32 to 36
        - 436 ns (16 to 17)
        - 1820 ns
      * - ss, 0.5 MHz a step
        - 30 to 32
        - 32 to 36
        - 388 ns (27 to 28)
        - 1780 ns
      * - ff, 0.5 MHz a step
        - 31 to 32
        - 32 to 35
        - 424 ns (18 to 17)
        - 1772 ns

   Where the pair's sum drops lock, a 1 % step goes after 32 cycles (two windows and the read-out). Where the run
   drops it (B = 4, where a 1 % step moves a window's count by 0.64), that takes up to exactly 36 cycles, with no
   margin against the bound, because a run already under way when the step comes counts towards the 35.

   Before any KCAL (the loop bench's straps, every override start) the gains are the table's, and the run of 35
   then dropped lock in the loop bench's sequence (20 ps step after 4 cycles, a second one 8 cycles after lock)
   around an ideal DCO at 0.73 MHz a step (tb_closed_loop), where the run reached 36. Without a KCAL lock
   therefore drops on a run of 38 as before. The transistor loop bench was not run with this logic.

Relock against the 52-cycle budget
   At 56c1c6e the 24 one-ratio steps relocked within 444 ns at tt (17 to 18), 440 ns at ss (16 to 17) and 420 ns
   at ff (26 to 27), and the best steps took 53 to 59 cycles. Traced cycle by cycle at tt (model bench relock case,
   Icarus, committed fit), 17 to 18 jumps three bands and lands in cycle 6. The decision on the old ratio's last
   edge reads a phase of -42 ps, which is the landing code's pull on that edge, and gear 1's K_P answers it, so
   the phase swings by about ±40 ps. Gear 1 then takes 8 cycles, gear 2 14 and gear 3 16 (each restarted by a run
   of 4), and the gear above low is entered in cycle 44. Its first window passes, the step to low gear follows,
   and the second window reads 13 early because the integrator is 0.3 fine steps off against low gear's K_P of
   0.5. Two more windows give lock in cycle 111. For 26 to 25 (in the band, gear 2, residual -11.5 steps), gear 2
   needs 21 cycles to move its integrator by the residual at 1 step a cycle, gear 3 another 16, and the gear above
   low starts 0.9 steps off, so its first window fails (lock in cycle 90). The best step, 27 to 26, spends 12
   cycles in gear 2 and 8 in gear 3, then 35 in the windows and read-out (58 cycles).

   Every gear's integral has the time constant K_P/K_I = 16 cycles, and a balanced window of 8 passes an error of
   about a quarter of the gear's K_P, so the descent removes the residual at roughly one e-fold in 16 cycles. From
   a residual of e fine steps it takes about 16 ln(2e) cycles before the windows pass (51 for 12 steps, where
   26 to 25 took 37 with the transfers' help). The
   budget's 16 cycles hold only a residual of about 1.4 steps, while KCAL's whole-count error leaves 0.2 to 11.5
   steps in the band at tt and a jump's prediction 1 to 50 steps (ss, 20 to 21). The budget is therefore out of
   reach for the first change after a calibration and for every jump, unless a down-shift hands on the integrator
   error much better than half the window's mean step does. That mean is biased by the phase that the gear
   before left (up to ±40 ps out of gear 1), and the attempts below to sharpen it failed.

   Two changes went in. The decision on the old ratio's last edge is no longer tracked (the half-move code
   offset already brings the first edge of the new ratio back within about 15 ps in the band and 25 ps after a
   jump), so the staged change skips two
   decisions. During a ratio change the gear above low waits for lock before it steps down, because its K_P
   passes a window with twice the error that low gear's does and its K_I removes the error four times faster. At
   f9afd96 (model bench cases at the committed fits, model, Icarus, noise runs left out) the steps relock within
   424 ns at tt (18 to 19), 444 ns at ss (18 to 17) and 364 ns at ff (16 to 17), with means of 303, 306 and
   274 ns over the 24 steps against 315, 312 and 300 before. Cold starts, the reference and frequency steps and
   the KCAL ±3 cases keep their limits, and the first decision that the skip takes made tb_ratio's count of
   skipped decisions one higher, which the bench now expects.

   .. list-table:: Attempts (worst relock at tt, ss and ff with its step, model bench relock cases at the committed fits)
      :header-rows: 1

      * - Change
        - Worst relock (ns)
        - Result
      * - none (56c1c6e)
        - 444 (17-18), 440 (16-17), 420 (26-27)
        - means 315, 312, 300 ns
      * - skip the decision on the old ratio's last edge
        - 424 (18-19), 444 (18-17), 364 (28-27)
        - kept (dca6bed)
      * - and no transfer out of gear 1
        - 396 (16-17), 436 (20-21), 480 (18-17)
        - dropped; limited to ratio changes and with the hold below, 420, 400 and 380 ns, but the logic bench's
          KCAL -3 cases at tt (27 to 28) and ff (16 to 17) took two up-shifts
      * - skip, and the gear above low held until lock in every state
        - 428 (21-20), 376 (19-20), 400 (17-16)
        - means 311, 298, 268 ns; it moved the cold start at ff (360 cycles against 364), so it was limited to
          ratio changes, which leaves the cold start, the lol recovery and the loop bench's sequence as they were
          (kept, f9afd96)
      * - that, and no transfer at any down-shift
        - 420 (16-17), 432 (20-21), 444 (18-19)
        - dropped; cold start 367, 367 and 370 cycles
      * - that, with the transfer only out of gears 3 and 4
        - 404 (20-21), 464 (20-21), 444 (18-19)
        - dropped
      * - that, with the whole mean step handed on out of gears 2 to 4
        - 408 (17-18), 432 (19-18), 440 (18-17)
        - dropped, means 311, 320, 292 ns
      * - that, with K_I doubled in gears 1 and 2
        - 524 (20-19), 388 (22-21), 404 (24-23)
        - dropped
      * - that, with the transfer only on windows of whole limit-cycle periods (half or whole mean)
        - 420 (16-17), 432 (20-21), 484 or 400 (18-19)
        - dropped, means within 7 ns of the hold's
      * - f9afd96, with jumps resumed at the gear whose K_P is at least the residual (not twice)
        - 420 (16-17), 444 (18-17), 420 (20-21)
        - dropped
      * - that, with gear 2 shifting up on a run of 20 in a ratio change
        - 420 (16-17), 388 (18-17), 476 (16-17)
        - dropped
      * - f9afd96, with down-shifts in a ratio change waiting for a window of whole periods
        - 424 (22-21), 412 (20-19), 500 (17-16)
        - dropped; the gear above low came about 12 cycles later on average
      * - f9afd96, with a gear's window starting at its first sign change
        - 420 (16-17), 364 (24-25), 436 (17-16)
        - dropped; two up-shifts in the KCAL +3 case at ff (16 to 17)

   Resuming in the band at the gear whose K_P is at least the residual before KCAL's first refinement (gear 2
   for most steps) left the worst steps as they were and cut the means by 4 to 18 ns; it was dropped untested on
   the logic bench, since the note on the resume gear records two up-shifts from a like rule at ff. A second
   step right after the first (24 to 25, then 25 to 26 through a jump, tt) relocked in 408 ns with one up-shift,
   so KCAL's refinement alone does not bring a jump within the budget.

Relock in a walk through the ratios
   The model bench ran each one-ratio step right after a cold start at its source ratio, where KCAL has just been
   counted and refined around the codes that the step uses. A tile that scales its operating point walks its
   ratio instead. We added two walks to the model bench: a cold start at N = 16 (or 28), then RATIO written one
   ratio at a time to the far end of the range and back, each write 75 reference cycles after lock detect rises.
   A step is judged against the relock limit when the fit puts its new frequency inside the guarded fine range of
   the band held before the write, or when the logic takes it without a jump. With the logic of 5266f4f at the
   committed fits (model, Icarus) the walk from 16 relocked such steps in up to 624 ns at tt (26 to 27, band 24),
   372 ns at ss and 1908 ns at ff (19 to 18, two lol and a band search). Over walks from 16 and 28 with writes
   75, 100, 140, 250 and 600 cycles after lock, 15 steps at tt and 53 at ff took over 500 ns (ss 488 ns at worst),
   and ff set lol 15 times.

   There were two causes. The reciprocal of KCAL was carried to another N as N_cal/N, with N_cal the ratio at
   which the refining step ended. Within a band, though, the fine step in Hz is nearly the same at every code, so
   the fine steps per unit of N stay the same there, while across bands the fine step is a nearly fixed share of
   the band's centre frequency (12.5 % of it over the fine range at band 0 to 11.6 % at band 31 at tt). Against
   the fitted surfaces, with one step's slope predicting another step within five bands, N_cal/N missed by up
   to 11.9, 9.4 and 14.9 % at tt, ss and ff (rms 4.1, 3.6 and 5.1 %), 15 to 50 fine steps on a one-ratio move.
   A move that landed just inside the guard band could also be taken in the band when its code really lay
   outside it, which is how ff 19 to 18 lost lock. Second, after a refinement the resume rule took an eighth of a
   count, about one fine step, so the loop resumed at gear 4 and shifted up four gears. The refinement's window
   (a quarter of the old reciprocal) also refused every refinement at ss once the walk had left the calibration
   ratio by four or more, because it compared with the reciprocal at the calibration ratio.

   The reciprocal now keeps the ratio and code it was taken at (the middle of the refining step, the preset code
   after a count, the lock code at the first lock) and is carried to the present code and N as
   (recip·N_ref + code − code_ref)/N, which is exact for a band whose fine step is a fixed share of its centre
   frequency. On the same surfaces that misses by at most 1.3, 2.9 and 1.7 % in the band where KCAL was refined
   and 2.6, 4.4 and 2.3 % elsewhere (rms 1.0, 1.6 and 0.9 %); the rest is the curvature of the fitted fine curves.
   A refinement is taken within a quarter of the value predicted at its own step. After a refinement the loop
   resumes at the gear whose K_P covers 1/64 of the move in the band where KCAL was refined and 1/32 elsewhere,
   which is gear 2 for a one-ratio step. The walks above now relock every judged step within 380, 428 and 364 ns
   at tt, ss and ff, with means of 279, 283 and 262 ns, at most one up-shift and no lol. The slowest, ss 18 to 19,
   is a step that the fit puts in band 10 and the logic takes by a jump to band 12. At the committed fits the
   cold starts, the reference and frequency steps and the KCAL ±3 cases give the figures of 5266f4f. Of the 24
   steps after a cold start, whose KCAL is not refined yet, three moved, with landings within 0.2 fine steps of
   the old ones: ss 16 to 17 from 356 to 292 ns, ff 17 to 16 from 332 to 396 ns (now the slowest at ff) and ff 18
   to 17 from 300 to 296 ns. The logic bench passes its 60 cases and the unit benches their 88. The carried reciprocal adds a
   multiplier, and Yosys counts 26652 generic cells against 25697. The two walks add about 5 CPU-s a corner.

   .. list-table:: Attempts (walks from 16 and 28 at the five write delays, committed fits, model; worst judged relock at tt, ss and ff)
      :header-rows: 1

      * - Change
        - Worst relock (ns)
        - Result
      * - none (5266f4f)
        - 624, 488, 1908
        - 15, 0 and 53 steps over 500 ns, up to five up-shifts, 15 lol at ff
      * - reciprocal carried from the middle of the refining step to the middle of the next, old resume rule
        - 524, 372, 536 (walk from 16 at 75 cycles only)
        - dropped, still gear 4 with up to four up-shifts
      * - reciprocal carried from the middle of the refining step to the present N, with the resume gear below
        - 384, 372, 428
        - dropped for the code term, which keeps the feed-forward within a gear's reach in every band
      * - code term, old resume rule
        - 416, 520, 360 (walk from 16 at 75 cycles only)
        - dropped, gear 4 with 15 steps left at ss (28 to 27 after a jump)
      * - code term, K_P at least 1/32 of the move in the band and 1/16 elsewhere
        - 448, 428, 412
        - dropped, means 298, 303 and 296 ns, gear 1 for most steps
      * - code term, 1/64 in the band and 1/32 elsewhere
        - 380, 428, 364
        - kept, means 279, 283 and 262 ns
      * - code term, 1/32 in every band
        - 380, 428, 412
        - dropped
      * - code term, 1/128 in the band and 1/64 elsewhere
        - 392, 428, 364
        - dropped, the same within the walks' spread and less margin against the surfaces' 3 to 4 % misses

   The model bench now runs the walks from 16 and 28 with writes 75 cycles after lock at every corner, and the
   relock_walk row holds their worst judged step to the same 500 ns. In the CI run of 1ece3d6 that step relocks in
   376, 348 and 348 ns at tt, ss and ff (316 ns at tt with wire loads doubled), and the 24 steps after a cold start
   and the cold starts give the figures of the CI run of 44d15b8. The logic of 5266f4f at the same corner fits fails the
   row at every corner: 1976 ns at tt (24 to 23 through lol), 520 ns at ss and 1948 ns at ff (26 to 27 through lol).

Real-number model
-----------------

DCO surface cost
   One transient for each of the 96 surface points took most of the model bench's time. One transient per band,
   with the three fine codes in turn, is three times cheaper; the ring settles from its kicked start in about
   1.2 ns and a fine step in about 0.3 ns, which the segments leave out.

Step caps of the fits
   The bias start-up and impulse-sensitivity runs stepped at 2 ps, 71 steps a cycle at 7 GHz. The bias run now
   follows the surface and steps at 50 a cycle of 1.03 times its code's frequency there, and the
   impulse-sensitivity run at 50 a cycle of 1.03 times the carrier. Each surface segment now ends four periods of
   0.9 times the same code of the band above after its settling, where every segment lasted four periods of
   0.85 times the band above's fine 0, and band 31 first runs between 6.5 and 10.5 GHz instead of 4 and 12 GHz.
   A segment whose periods run past its end, or a band above the bound of its step, runs again with the former
   bounds. The divider fit stops at 7.6 ns, 0.4 ns after the second div edge that follows the release at tt.
   The lag run keeps its 2 ps: at 3.2 ps its dead time and time constant moved along their shared valley (14 and
   39.7 ps to 10 and 43.7 ps at tt with wire loads doubled, the same sum). A 2 ps step in the detector runs moved
   the worst resolve time from 46.36 to 47.03 ps at tt, so they keep 1 ps.

   With these changes (model bench, revision a6998b6, schematic) the divider delays moved by at most 0.09 ps,
   the bias time constant by under 0.1 ps, and the detector and lag fits not at all. The surface moved by 0.02 to
   0.04 % rms (at most 0.1 %), almost all at fine 512 and 1023, whose segments now start at other times; fine 0
   moved by under 0.007 % rms. The impulse sensitivity's mean fell by 3 to 14 % at the coarser step, its rms by
   1 to 3 %, and the budget's white and flicker terms by under 0.6 %, so the phase noise at 1 and 10 MHz stands
   to 0.1 dB. Relock and cold start moved by as much as a 0.02 % perturbation of the surface moves them (next
   note, up to 96 ns for relock and 112 ns for cold start there). The figures before at ss and ff come from the
   CI run of revision 030d319, the others from runs of revision 14577f9:

   .. list-table::
      :header-rows: 1

      * - Run
        - Relock before, after
        - Cold start before, after
      * - tt
        - 468, 440 ns
        - 1808, 1812 ns
      * - ss
        - 480, 468 ns
        - 1848, 1784 ns
      * - ff
        - 468, 464 ns
        - 1764, 1824 ns
      * - tt, wire loads doubled
        - 440, 456 ns
        - 1872, 1756 ns

Spread of the model's figures
   The model's relock and cold start move far more than the fit that drives them. We ran the cases on the
   committed fit of revision 14577f9 with its 96 surface points perturbed by 0.02 % rms (three seeds), which is
   a tenth of the surface's own settling bias. At tt relock came out at 484, 564 and 488 ns and cold start at
   1796, 1860 and 1920 ns, against 468 and 1808 ns unperturbed. With wire loads doubled relock came out at 484,
   400 and 448 ns and cold start at 1812, 1864 and 1840 ns, against 440 and 1872 ns. The largest up-shift count
   moved between 1 and 2, the noiseless limit-cycle jitter between 0.15 and 0.21 ps and the noiseless low-gear
   bandwidth between 65 and 76 MHz. A change of the fits is judged against that spread.

Unknown bits in Icarus
   Icarus 13 returns 1 for ``$isunknown`` of a concatenation even when every bit is known, so the models and
   benches test for unknown bits with an XOR reduction.

Crossings and wire loads
------------------------

Crossings run once outside CI
   Every block bench ran once at the crossings (``make crossings``, revision 0f43d92, schematic): ss at -40 °C,
   ff at 125 °C and 0.665 V, passives at +15 % against ff and at -15 % against ss. Prescaler, swallow counter and
   divider hold no scaled passive, so they ran at the first two only.

   .. list-table::
      :header-rows: 1

      * - Block
        - Crossing
        - Figures
      * - DCO
        - ss -40 °C; ff 125 °C 0.665 V
        - 3.34 to 7.57 GHz, overlap 286 %; 3.68 to 10.26 GHz, 164 %
      * - DCO
        - ss, passives -15 %
        - band 0 fine 0 at 4.515 GHz, over the 4.0 GHz limit; 10.02 GHz at the top
      * - DCO
        - ff, passives +15 %
        - 2.57 to 7.81 GHz, 170 % (longer runs, because band 31 had not settled in the bench's window)
      * - DCO start-up
        - the four crossings
        - 35.5, 6.1, 30.0 and 8.2 ns
      * - Prescaler, swallow counter, divider
        - ss -40 °C; ff 125 °C 0.665 V
        - 0 errors; 18 and 20 prescaler periods; mc delay 51.4 and 42.3 ps; duty 47.6 to 55.0 %
      * - Detector, buffers
        - the four crossings
        - 0 sign errors, resolve 41 to 126 ps, clock root 11.6 to 19.9 ps
      * - Loop bench
        - ff 125 °C 0.665 V
        - lock 412 ns, no drop, DJ 1.09 ps, 2.35 mW, no count, decision or sign error, correction ratio 1.08

   At ss with passives at -15 % the bias current is 21 % above tt, because it is a threshold over the bias
   resistor, and the bank's tuning ratio is smallest at the slow corner (2.22 against 2.79 at ff 125 °C). With
   the resistor held at nominal the same point runs at 3.97 GHz. Transistor-only references in place of the
   resistor (triode stacks) spread more (-24 to +28 % at best) than the resistor does, so the range at ss must
   widen, or the band search must choose a bias range bit. The loop bench at ss -40 °C first stopped in its DCO
   fit (see the power-up start above). Rerun at revision e3fd802 it locks at 376 ns with no drop, no count,
   decision or sign error, a correction ratio of 1.00 and an agreement of 15.8 %, but its 16-cycle window leaves
   low gear (13 of 16 decisions early), so it gives no DJ there; this is listed under ``crossings``.

Prescaler mc setup
   mc must settle 37.0 ps (tt), 45.5 ps (ss) and 29.5 ps (ff) before the rising pout edge at 8 GHz (``make
   crossings-setup``, bisection to 1.4 ps, mc through the swallow counter's own output stage). A falling mc is the
   slower case. Against the swallow counter's mc delay this leaves at least 395 ps of the 500 ps pout period. A
   copy with mc tied low fails with 3 errors.

Doubled wire loads
   Every block margin was run with ``cwire`` doubled at its worst corner (rows ending in ``_2w``). No block misses.
   divider_duty_low is worst at ff (47.65 % doubled) but its doubled-wire row runs at ss, where the divider
   already runs for the other doubled-wire rows (47.91 %). The whole loop on transistors with every wire load
   doubled (``make loop-2w``, tt, revision 0f43d92, 5385 s of CPU) locked at 428 ns with no drop through the second
   step, settled the first step in 120 ns and drew 2.18 mW; its last 32 cycles include gear 4, so it gives no DJ.

Budget for the relock and CPU round
-----------------------------------

Written before the round's first run. Relock is counted in reference cycles of 4 ns from the RATIO write. The
stretch limit of 250 ns is 62.5 cycles, so the plan's 60 cycles would leave 4 %, which is too thin. We budget
52 cycles (208 ns, 17 % inside) at every corner fit, through a band jump too. The budget is not met: the model
bench's worst steps take 106, 111 and 91 cycles at the tt, ss and ff fits at f9afd96 and the best 54, because the
descent takes about 16 ln(2e) cycles from a residual of e fine steps (note "Relock against the 52-cycle budget").

.. list-table::
   :header-rows: 1

   * - Relock step
     - Cycles
     - How
   * - write to new A, B and code
     - 2
     - feed-forward in the write's cycle, lock cleared on the write
   * - descent to the gear above low
     - 16
     - resume at the gear whose K_P is at least twice the expected residual (gear 2 after KCAL's first
       refinement, gear 1 before it or after a jump), about 8 cycles a gear
   * - two lock windows
     - 32
     - opened on entry to the gear above low, judged there and in low gear
   * - count read-out and margin
     - 2
     - one cycle a count

The cold start is budgeted at 360 cycles (1.44 µs, 28 % inside the 500-cycle timeout) at every corner: bias wait
16, band search 5 counts (M = 16, 16, 16, 32, 32 with 2 settle cycles from the measured code lag and a one-cycle
read-out) 126, neighbour count 35, KCAL from one M = 64 count and the chosen band's search count 67, sync 10,
descent 60, lock 34, and 12 for one up-shift.

CI is budgeted at 135 core-minutes on a quiet machine, which leaves 45 for the flow, the bring-up and the four
faults. Every row stays at the corners and with the cycles judged as before.

.. list-table::
   :header-rows: 1

   * - Bench
     - Core-minutes, all corners
   * - loop (one transistor run for limit cycle and both aimed runs, settling run that stops once decided)
     - 48
   * - model (four runs)
     - 20
   * - divider and swallow (eight runs)
     - 20
   * - prescaler (every input frequency)
     - 12
   * - dco, dco_startup, dco_band_step, dco_fastest
     - 20
   * - bbpd, bbpd_offset, outbuf, refbuf, pd_offset
     - 8
   * - logic, reset, netlists, unit tests
     - 4
   * - margin
     - 3

CPU time of the benches
-----------------------

A whole ``.ci/run`` on a clean clone of revision ece727b with an empty HOME took 235 core-minutes of user and
system time (14007 s user, 113 s system) and 36 minutes on the 8 cores, with nothing else running, against 265
core-minutes for 2d1026d on a quiet machine. It is still over the 180 that CI allows and far over the round's
budget of 135 (``ci_cpu`` in ``signoff/pending``). The table gives each bench's share of that run: the loop and
model benches count their own children, the DCO benches print ngspice's count, and the plain decks are timed from
their files (one ngspice process each, so wall time is close to CPU time).

.. list-table::
   :header-rows: 1

   * - Bench (CI run of ece727b)
     - Core-minutes, all runs
     - Budget
   * - loop (tt, ss, ff: 32.4, 32.0, 39.1)
     - 103.5
     - 48
   * - model (tt, doubled wire at tt, ss, ff: 9.6, 7.7, 9.4, 10.0)
     - 36.6
     - 20
   * - divider and swallow (eight runs)
     - 50.0
     - 20
   * - prescaler (19 runs, whole counter on pout)
     - 19.5
     - 12
   * - prescaler with the load copy (21 runs of ``signoff sim``, not in CI yet)
     - 14.7 against 22.9 for the whole counter
     - 12
   * - dco, dco_startup, dco_band_step, dco_fastest
     - 21.9
     - 20
   * - bbpd, bbpd_offset, outbuf, refbuf, pd_offset
     - 8.5
     - 8
   * - logic, reset, netlists, unit tests and the rest
     - about 2
     - 4

A whole ``.ci/run`` on a clean clone of revision 44d15b8 with an empty HOME, which has the load copy, the loop
bench's band guess, the dco_mismatch bench and the resized detector, took 312 core-minutes (18539 s user, 167 s
system) and 57 minutes, while runs outside CI kept 10 to 13 processes on the 8 cores; it ended SIGNOFF OPEN with
no failure off the pending list. Counted as above, the loop bench took 41.7, 40.7 and 50.0 CPU-minutes at tt, ss
and ff, the model bench 64.6 (15.9, 15.4, 15.1, 18.1), the divider 59.1 and the swallow bench 20.8, the prescaler
22.8, dco, dco_startup, dco_band_step and dco_fastest 50.8 (ngspice's own count for the dco bench is not used
here, so this row counts wall time), dco_mismatch 10.3 and the front-end benches 18.0. Every bench took about 1.3
to 1.8 times its time in the quiet run of ece727b, so this run gives no figure for the cuts; they are the side by
side figures of their notes. No quiet run of the whole CI was made at 44d15b8.

A whole ``.ci/run`` on a clean clone of revision 1ece3d6 with an empty HOME, which adds the walks to the model
bench and changes no circuit, took 152 core-minutes (9028 s user, 101 s system) and 22 minutes on the 8 cores with
nothing else running, and ended SIGNOFF OPEN with no failure off the pending list. That is inside the 180 that CI
allows, but the loop bench still took 21.1, 20.4 and 24.7 CPU-minutes at tt, ss and ff by its own count, over the
20 allowed a corner (the limit cycle 303, 285 and 317 s and the settling run 249, 246 and 232 s of it). The model
bench took 5.4, 4.9, 5.1 and 5.9 CPU-minutes (tt, doubled wire at tt, ss, ff), of which Icarus 19 to 25 s with
the walks. The other benches were not counted one by one in this run.

A whole ``.ci/run`` on a clean clone of revision 35b1ca1 with an empty HOME, which adds the dco_carry bench and
the model fit's carry points and sizes the thermometer switches at 8 fins, took 140 core-minutes (8342 s user,
47 s system) and 20 minutes on the 8 cores with nothing else running, and ended SIGNOFF OPEN with no failure off
the pending list. The loop bench took 16.7, 16.2 and 20.4 CPU-minutes at tt, ss and ff by its own count (limit
cycle 275, 257 and 308 s, settling run 177, 180 and 186 s), still over the 20 allowed at ff. The model bench took
6.5, 6.1, 6.9 and 6.0 CPU-minutes (tt, ss, ff, doubled wire at tt), of which the carry points about 2, and the
dco_carry bench 2.1, 1.9 and 2.2 CPU-minutes by ngspice's count. The other benches were not counted one by one.

The second prescaler row comes from ``signoff sim`` at tt, ss and ff at revision 335f8ec against 9292928, one
corner after the other within an hour on this machine loaded to 5 to 7 of its 8 cores (note "Load copy on
pout"); its 21 runs are the 19 of CI and the 7.0 GHz runs at ss and ff.

In the loop bench at tt the two ten-cycle runs took 334 and 331 s, the limit cycle 610 s, the settling run 294 s,
the pre-run 102 s and the DCO fits and step-cap slices about 270 s. The transistor runs of the 568-device deck
(``divider_size``) cost about 9 s of CPU a nanosecond with the other benches running beside them, so the judged
cycles alone (152 ns on transistors) exceed the 16 minutes budgeted a corner; only fewer devices in the deck
would bring the bench near its budget (see the note on one aimed run).

User and system time of one ``signoff sim`` run on this machine, one ngspice thread a run, while other benches
loaded it to between 4 and 8 of its 8 cores; the same deck varies by about ±30 % with the load. The CI run of
revision 030d319 (clean clone, empty HOME) took 414 core-minutes and 65 minutes: with about 10 processes on the
8 cores the loop bench took 53, 50 and 63 CPU-minutes at tt, ss and ff (its own count of ngspice and Icarus time)
and the model bench 17 to 19 minutes a run, and the divider bench's wall time grew to 14 to 20 minutes a corner with its
finer step. The table keeps the figures of the quieter runs. A whole
``.ci/run`` on a clean clone of revision edbf902 took 232 core-minutes (46 minutes on a loaded machine), over the
180 that CI allows (``ci_cpu`` in ``signoff/pending``): the loop bench now runs to its end at ff, and the noise
budget and the doubled-wire rows were added, while the loop bench's short runs became 20 % cheaper.
The dco, dco_startup, dco_fastest and model rows come from revisions dc3612f and a6998b6 on a machine loaded to
6 to 8 cores (ngspice's own count for the DCO benches, the model bench's count of its children). There, revision
14577f9 took 5.3 and 5.8 min (tt), 3.7 and 4.8 min (ss) and 5.7 and 5.2 min (ff) for the dco bench, 0.06 and
0.07 min for dco_fastest, and 12.6 and 12.3 min for the model's fits and noise budget at tt (12.1 at ss and 11.7
at ff, user and system time of the fits and budget alone). The load moves these by a third, so the time points
are the firmer measure: the dco bench went from 41948 to 26927 a run at tt, and the model's DCO runs from 77.9k
to 66.8k (surface 45.3k to 41.6k, bias start-up 15.0k to 11.1k, impulse sensitivity 12.8k to 9.3k) beside
59k unchanged points of the much smaller detector deck.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - dco, then with wire loads doubled
     - 3.5 and 2.9 min
     - 3.1 and 3.0 min
     - 3.1 and 3.7 min
   * - dco_startup (68 ns run), then with wire loads doubled
     - 2.9 and 2.8 min
     - about 2 min
     - about 2 min
   * - dco_band_step, dco_fastest
     - 0.4 min (band step)
     - 0.14 min (fastest, -40 °C, each run)
     -
   * - prescaler, four input frequencies (revision 765e8b3; 14577f9 in brackets, loaded to 5 to 8)
     - 4.5 min (7.0)
     - 5.1 min (5.6)
     - 4.9 min (5.7)
   * - prescaler with the load copy, seven runs a corner (revision 335f8ec; the whole counter at 9292928 in
       brackets, loaded to 5 to 7)
     - 5.5 min (7.1)
     - 4.6 min (7.8)
     - 4.6 min (8.0)
   * - divider, 13 ratios and a count window (revision c44fbc1, the deck of ece727b; the defined start with a
       2.84 ps step in brackets, run side by side at a load average of 2 to 12, note "Defined start and a coarser
       step")
     - 12.0 min (12.1)
     - 9.8 min (9.9)
     - 13.1 min (12.8)
   * - swallow (revision 9a710dd; 14577f9 in brackets, loaded to 5 to 8)
     - 3.3 min (7.1)
     - 4.7 min (5.3)
     - 5.2 min (7.6)
   * - bbpd; bbpd_offset (tt, with wire loads doubled)
     - 0.9 min; 1.8 min
     - 0.5 min
     - 0.5 min
   * - pd_offset, 32 seeds
     - 2.8 min
     -
     -
   * - model (fits, noise budget, Icarus), then with wire loads doubled
     - 6.8, 1.3, 0.7 min and 7.8, 1.5, 0.7 min
     - 6.9, 1.1, 0.6 min
     - 8.9, 2.1, 0.9 min
   * - loop (fits 2.5, pre-run 1, ten-cycle pair 10, settling 4, step-cap slices 1.3, limit cycle 10)
     - 28.3 min
     - 27.9 min
     - about 30 min (46 min on a machine loaded to 11)
   * - crossing decks outside CI (prescaler mc setup; DCO bias at DC)
     - about 7 min a corner; 10 s a cell
     -
     -
   * - logic, reset
     - 1.0 min, under 0.1 min
     -
     -
