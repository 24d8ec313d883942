Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working concrete cases through it.
The table keeps each fault they could show, with its failing case, its severity, the fix that went into the plan,
and the test or run that covers it. A fault whose covering part is not built yet is listed in ``signoff/pending``
under its ID.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A 20 ps reference step in low-gear lock gives 20 to 65 equal decisions, so a loss-of-lock rule of 12 equal
       decisions drops lock about 48 ns after the step at every corner.
     - Blocker
     - In low gear a run of 12 equal decisions shifts one gear up, and lock stays asserted while the gear is at most
       two above low. Loss of lock needs a run of 24 in high gear, or the integrator in the guard band for a window.
     - Logic unit tests; loop bench settling run (20 ps step, then a second one after lock, ``loop.lock_drops``);
       model bench at every corner (±20 ps keeps lock, ±50 ps drops it once without lol, the 1 % step drops lock
       and relocks without a band search). The 1 ms noisy run (``make model-noise-1ms``) with the tt noise budget sets
       lol and never relocks, because the DCO's bias noise is far above the plan's (pending under DR1-model).
   * - DR2
     - With A ≠ 0 the count at the right frequency is 32B, not 8N. At N = 27 the search settles 12.5 % high and nine
       of thirteen ratios never lock.
     - Blocker
     - Every count window forces A = 0, so the prescaler divides by 4, and A is restored before the divider sync.
     - Logic-bench cold starts at N = 17, 19 and 27 (FCOUNT = 16·B); model-bench cold starts at all 13 ratios at
       every corner.
   * - DR3
     - The ratio feed-forward moved 57 fine steps where 457 were needed at N = 28, and KCAL from one M = 32 count
       carried ±29 % at N = 16.
     - Blocker
     - KCAL from two M = 64 counts at fine 0 and 1023, its reciprocal computed once, refined after each relock, and
       the loop resumes in a gear whose step is at least twice the worst residual.
     - Logic bench (KCAL = 18 moves 910 fine steps; a KCAL written 3 counts off is refined after one in-band step);
       model-bench relock over the 24 one-ratio steps at every corner.
   * - DR4
     - The restarted divider's first edge landed 1.3 to 2 ns from the reference edge, and a divider pulse of one pout
       period reads as late for any larger lead, so the loop slips cycles.
     - Major
     - The counters release from the half-count state, so the first edge lands on the next rising reference edge
       within one pout period, and div is high for the first half of the divider cycle.
     - Divider bench (sync release and duty cycle at all 13 ratios on transistors at every corner); logic-bench case
       started 2 ns off.
   * - DR5
     - A ripple counter of dynamic flops loses its upper bits at ss 125 °C during M = 32 and 64 windows.
     - Major
     - fcount bits are static flops; TSPC only where the clock never stops; the swallow counter's sync hold state is
       static.
     - The swallow counter's static hold is checked by the swallow bench. fcount is logic with static flops, exact
       at 0.7 and 1.93 GHz over a 256 ns gate (logic bench); its slack on the pout clock waits for the flow
       (pending).
   * - DR6
     - A one-sided successive-approximation search leaves up to a whole band spacing of residual and can livelock
       between rail, re-band and the same band.
     - Blocker
     - Each count is stored with its band and the band whose count lies nearer the target is taken; rails are tested
       on the integrator.
     - Logic-bench sweeps of the target across a band interval on three DCO surfaces.
   * - DR7
     - A loop settled at code 1010 was neither locked nor lost; a RATIO write before enable divided by zero; a write
       during the search used a new target.
     - Major
     - One guard band for lock, re-banding and the ratio check, timeouts that set cal_fail or lol, N latched at
       calibration start, KCAL reset to a non-zero value.
     - Logic-bench cases at codes 10 and 1010, and RATIO written before enable, during the search and during a
       relock.
   * - DR8
     - With the plan's own oscillator noise the low-gear bandwidth came out at 47 MHz, over the 25 MHz limit.
     - Blocker
     - Low-gear K_P = 0.5 LSB through the sigma-delta, and the bandwidth taken from the sampled-loop linearisation at
       the σ_PD of a noisy model run, never from a noiseless one.
     - K_P = 0.5 LSB is checked by the logic unit tests. The model bench injects the noise budget's oscillator and
       detector noise from a fixed seed, prints the noiseless bandwidth, and gives ``model.bw_low_mhz`` only from a
       noisy run that held lock. With the present bias noise the noisy run loses lock at every corner, so the row
       is pending (low_gear_bandwidth, dco_bias_noise).
   * - DR9
     - The loop run could not settle before its window and would take 29 to 39 minutes a corner.
     - Major
     - The run starts in lock, steps 20 ps after 4 cycles, settles, asserts lock, then measures DJ and power; fcount
       stays out of the loop deck; 450 devices at most; minutes = 35.
     - The deck's count (568 transistors, over the budget) and a 20 ns slice timed with ``.option acct`` (3.95
       Newton iterations a point, 91.5 % of the time in device evaluation) are in the design notes. A whole run
       takes about 90 minutes of CPU at tt, so CI runs the specification's two runs at every corner, and each
       figure names its run; ``make loop`` and ``make loop-2w`` run the whole loop. The design notes keep each
       bench's CPU time.
   * - DR10
     - With ideal band capacitors and a resistor-set bias, the RC spread alone moves the ring by -24 % to +38 %, so
       the bank can't cover 4.0 to 7.0 GHz at both extremes.
     - Major
     - MOS band capacitors, a bias current within ±15 % over corners, and a bank tuning ratio near 2.7.
     - DCO bench at every corner (``dco.fmin_ghz``, ``dco.fmax_ghz``, ``dco.overlap_pct``), and once outside CI at
       the crossings (``make crossings``): met at ss -40 °C, ff 125 °C and ff with passives +15 %, missed at ss with
       passives -15 % (4.515 GHz at band 0 fine 0), which is listed (``crossings``, ``dco_bias_spread``).

Second review
-------------

A second reading of the plan and the specification found four more cases. Nothing was simulated for them at the
time; each was then checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - At N = 16 to 18 a one-ratio step (250 MHz, about 800 fine steps at 4 GHz) can't stay inside the guard band
       from any fine code that calibration leaves, so every such step goes to a full band search (over 1.2 µs),
       while the relock row measures in-band steps only.
     - Major
     - A step that leaves the band jumps by the predicted number of bands, corrects the fine code with one short
       count and resumes tracking; all 24 one-ratio steps, up and down, are held to 0.5 µs.
     - Model bench: every one of the 24 one-ratio steps at every corner, worst 480 ns.
   * - R2-2
     - With the band overridden two bands slow, the loop slips a reference period every 9 cycles; each 16-cycle
       window still holds 6 to 10 early decisions and no run reaches 12, so lock stays asserted at 6.3 GHz.
     - Major
     - fcount runs during each lock window with A unchanged, and lock needs 16 B ± 1 counts to assert or stay;
       otherwise lol is set and the loop recalibrates.
     - Lock needs each window's count within 16·B ± 1, and a count off by more than B is lol (logic unit benches;
       logic-bench rail and frequency-step cases).
   * - R2-3
     - No transistor run checks the swallow counter with A > 0, fcount, or a sync release, since the loop run uses
       N = 28 (A = 0) and starts in lock.
     - Major
     - A transistor divider bench at every corner.
     - Divider bench: prescaler and swallow counter from a clock at N × 250 MHz for all 13 ratios with a sync
       release in each and a count window at A = 0, rows ``divider_count``, ``divider_sync`` and the duty rows;
       swallow bench with the static hold.
   * - R2-4
     - A RATIO write during relock (28, then 27, then 28 again 20 cycles later) has no defined action: lock at
       the wrong ratio, or a KCAL refined from a near-zero integrator change.
     - Major
     - A write during acquisition is applied at once as a new ratio change with lock held low until the latest N
       has settled; KCAL is refined only after a single in-band step from lock to lock.
     - Logic-bench case with RATIO written during a relock (lock stays low until the latest N settles); logic unit
       benches of KCAL refinement after a single in-band step.

Review of the first landing
---------------------------

The first closed loop was read as a whole (cells, levels, benches, measurement code, logic, sign-off set-up and
documents), with short decks where reading could not decide.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - No device carried junction geometry. With it, an off band-bank switch leaves thousands of fins of source and
       drain floating in series with the capacitor's gate, and band 31 at fine 1023 falls from 8.88 to 5.00 GHz at tt.
     - Blocker
     - Junction geometry from the fin count in the project's device symbols (27 nm × 34 nm and 27 nm a fin and
       terminal), and a band bank with no large floating node.
     - Device symbols; dco bench at every corner (``dco.fmin_ghz``, ``dco.fmax_ghz``, ``dco.overlap_pct``, with wire loads doubled too), and every block bench rerun with junctions (design notes).
   * - L2
     - The logic boundary had two thresholds (0.4 and 0.6 of vdd), and Icarus takes 0→x and x→1 as two rising
       edges, so a time point inside the band clocked the logic twice in one reference cycle.
     - Major
     - One threshold at every bridge into the logic.
     - Every loop deck bridges into the logic at one threshold and counts logic clocks against reference edges through a counting bench top, failing on a difference (loop bench). Checked once with a 0.1/0.9 band on a copy, which fails.
   * - L3
     - Two sign changes stepped a gear down within about 3 cycles, long before the integral settled, so a run of 12
       shifted back up and the gears hunted (the 20 ps step locked at cycle 109 to 120).
     - Major
     - A gear-down rule that waits for the integral.
     - Logic unit benches (gear descent from residuals) and logic-bench cases L3 at the tt, ss and ff fits: at most one up-shift from the 20 ps step at all 13 ratios and both signs, and from the feed-forward and band-jump residuals with KCAL 3 counts off; model bench up-shift counts at every corner. Gear 1 shifts up on a run of 20, and the gear above low waits 16 calm decisions after an up-shift.
   * - L4
     - High gear's proportional step is larger than the distance to a rail, so near the band edges the clamp made
       the step one-sided and the guard band set lol; 4 to 6 of 12 starts at codes 40 or 980 never locked.
     - Major
     - The guard band is judged only in the gears whose proportional step is at most 4 LSB.
     - Logic-bench cases at codes 40 and 980 from gears 0 and 1.
   * - L5
     - The DJ figure came from a ten-cycle run aimed 15 ps late, with every decision late, which is no limit cycle.
     - Major
     - DJ only over at least 16 locked low-gear cycles with decisions of both signs.
     - Loop bench: DJ only from a 16-cycle low-gear limit cycle with decisions of both signs, and a 200-step slice
       bounding the step cap's error (``loop.dj_step_error_ps``), now at tt, ss and ff since the d_cosim delay of
       3 ps ended the time reversal at ff.
   * - L6
     - A dead fine path passed the ten-cycle checks, because the correction figure could come from the preset's drift
       alone and the code-sign check read the logic's own code.
     - Major
     - The correction is judged against the phase change that the code change should give.
     - Loop bench: two ten-cycle runs aimed 15 ps late and early; row loop_correction_gain compares the correction with the code change times the fitted gain. A fine DAC tied off on a copy fails it.
   * - L7
     - The lock time was 0 with lock high at the start, the settling time 0 with no step, and a negative power passed.
     - Major
     - Each measurement fails when its event never happens or its value is out of range.
     - Known-answer tests of the loop measurements (lock already high, no step, non-positive power).
   * - L8
     - The settling run's oscillator sat on 7 GHz by construction, with no code-to-frequency lag and no passive
       spread at the loop deck's root load and reference source.
     - Major
     - Local gain fit, a fitted lag, the start from the transistor run's residual and the passive spread.
     - Loop bench settling run: local gain, fitted lag, start from the transistor runs' residual, passive spread; it
       prints its start error and residual. The model, started from the same phase and residual, settles within
       20 % of it at every corner (``loop.agree_pct``).
   * - L9
     - The whole-loop figure and its plot came from an earlier run whose bench ended without a locked window.
     - Minor
     - Rerun ``make loop`` at the landed revision and record it.
     - ``make loop`` at revision 37beb6c (the circuits and logic of this landing), tt, transistors: lock at 432 ns, no drop through the second 20 ps step, settled in 116 ns, 2.16 mW, 99.5 CPU-minutes. Its last 32 cycles include gear 4 after the second step, so the run gives no DJ figure; the plot is redrawn from it.
   * - L10
     - Nine ratios were never run on transistors, and at N = 20 div was high for 8 of 20 input cycles, exactly on
       the 40 % duty row.
     - Major
     - All 13 ratios in the divider bench at every corner.
     - Divider bench: all 13 ratios and an A = 0 count window at every corner, duty rows 47.6 to 54.9 % after the odd-B fix. A divider counting 27 for 28 on a copy fails ``divider_count``.
   * - L11
     - 124 transistors sat in the SPICE levels, out of reach of the device symbols.
     - Major
     - Every gate a leaf cell; the levels are pure hierarchy.
     - The levels hold no transistors; the new gates are leaf cells in every bench's cell list.
   * - L12
     - Bench loads no longer matched the next stage (the divider's load a 4-fin NMOS on an ideal source, the DCO's a
       4/4-fin inverter against the output buffer's 7/8).
     - Minor
     - The real next stage as each bench's load.
     - DCO bench loads ck0 with the output buffer and root, ck1 and ck2 with the prescaler's input copy; the divider and swallow benches load div and divb with the detector and pout with the logic's clock pin.
   * - L13
     - The coarse code drivers were slow: band_n4 drives about 0.1 pF from a 3-fin inverter.
     - Minor
     - Drivers sized per bit, or the settling budgeted in the band search.
     - Band bits buffered inside the ring; dco_band_step bench (stretch row dco_band_settle, 0.68 ns at tt).
   * - L14
     - DR1 was claimed but its step never hit a locked loop.
     - Major
     - A second 20 ps step 8 cycles after lock.
     - Loop bench settling run: a second 20 ps step 8 logic clocks after lock, with ``loop.lock_drops`` counted through it.
   * - L15
     - A cast of the form ``(WIDTH + 1)'(256)`` stops the flow's default front end, and the asynchronous reset had
       no synchroniser.
     - Major
     - Sized literals and a two-flop reset synchroniser on ref_logic.
     - Two-flop reset synchronisers; the RTL reads into Yosys (``read_verilog -sv`` and ``read_slang``) and passes ``check -assert``; the reset test.
   * - L16
     - The fastest band reached 6.91 GHz at ss -40 °C before its fix and 7.26 GHz after, with no row to keep it.
     - Minor
     - The case becomes a row.
     - Row dco_fmax_ss_cold (dco_fastest bench at ss and -40 °C).
   * - L17
     - The README called two behavioural lock rows transistor figures, left the logic out of the power without
       saying so, and its test command failed without the Python packages.
     - Minor
     - Each statement corrected.
     - README results table names each figure's run and source, power says it leaves out the logic, and the test command installs the Python packages.

Review of the revised plan
--------------------------

The revised plan was read against the specification by arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Judging every window's early count after lock dropped lock on DR1's 20 ps step (11 to 13 early against 8 ± 4).
     - Blocker
     - The early count only asserts lock; lock is held while the gear is at most low + 2 and each window's count is
       16·B ± 1.
     - Logic-bench cases P1 at the tt, ss and ff fits: the 20 ps step keeps lock, and the 1 % step drops lock after 36 to 39 cycles, once a run of 38 equal decisions counted across gear shifts drops lock (logic bench and model bench, model). Logic unit case run_of_38_drops_lock.
   * - P2
     - A band jump corrected by an M = 16 count overran the relock budget at N = 16 (about 137 cycles against a
       125-cycle timeout).
     - Blocker
     - Band and fine predicted from the counts stored during the search, the jump's cycle budget computed first
       and the timeout set above it.
     - Band jump budget of 112 cycles written before the jump was built, relock timeout 160; model bench relock over all 24 one-ratio steps at every corner.
   * - P3
     - A guard-band lol after a 1 % step returned through high gear to the same code and livelocked; an integrator
       pinned at a rail in high gear was never judged.
     - Major
     - A rail held for a window in any gear, or the guard band in the low gears, moves one band; a second lol in a
       row goes to the band search.
     - Logic-bench cases P3 and both rails: lock after exactly one lol.
   * - P4
     - fcount was to run in lock windows but was left out of the loop deck.
     - Major
     - fcount is logic clocked by pout through a single-threshold bridge, with static flops.
     - fcount in the logic on pout; every loop deck bridges pout into the logic at one threshold; logic-bench exact counts at 0.7 and 1.93 GHz over 256 ns. The flow's slack on the pout clock is pending under DR5.
   * - P5
     - Changing the step cap inside a run acts as a frequency step of about 30 fine steps.
     - Major
     - One step cap for the whole run.
     - Loop bench: one step cap (50 steps a cycle) for every run. A 25-step cap tried on the whole bench moved the
       DCO by 1.4 MHz at tt and the correction ratio to 1.71 at ss, as this finding predicts, and was not taken
       (design notes, loop bench CPU time).

Third review
------------

At the third landing the loop met every lock row at tt, ss and ff, but the model lost lock under the DCO's own
noise and relock sat at 94 to 96 % of its limit. The DCO, the logic and the model were read again, with the
reviewers' own decks and model cases, and a last reader went through the revised plan (Q1 to Q5).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The bias core runs at 8.6 µA and every part of the ring's 2.4 mA is mirrored from it, so its relative
       noise reaches the ring unchanged: -58 dBc/Hz at 1 MHz from 7 GHz, and the model loses lock at every corner.
     - Blocker
     - The base current through a resistor from vdd, the DAC adding only the fine range, a ring wide enough for
       -91 dBc/Hz of its own, and a budget by source.
     - Not built yet: rows random_jitter and low_gear_bandwidth and the 1 ms noisy run (pending under V1,
       random_jitter, low_gear_bandwidth, dco_bias_noise and DR1-model).
   * - V2
     - One 4-fin device inside the bias core's resistor loop moves the ring current by about 40 % σ at the stated
       threshold σ, more than the range margin, and no bench checks the DCO under mismatch.
     - Major
     - V1's topology takes the core out of the ring's path.
     - The dco_mismatch bench (16 seeds at tt): on the present DCO band 0 fine 0 reaches 6.81 GHz and band 31
       fine 1023 falls to 6.23 GHz (revision 08fbb6b), so dco_mismatch_fmin and dco_mismatch_fmax are pending
       until V1 is built.
   * - V3
     - The fine DAC's units run in weak inversion, so a 64-fin unit has about 12 % σ (7.7 LSB) and some
       thermometer carries are likely non-monotonic, which a bang-bang loop turns into a limit cycle.
     - Major
     - Stacked units sized for matching.
     - The dco_mismatch bench (16 seeds at tt): on the DAC of revision 08fbb6b the worst carry is -27.4 LSB and 169 of 240
       thermometer carries do not rise (revision 08fbb6b), so dco_mismatch_monotonic and dco_mismatch_dnl are
       pending until the new DAC is built.
   * - V4
     - The noise budget counts the ring's PMOS noise twice, through ph0 and as current into the held vring.
     - Minor
     - Count it once, or show the two parts are different noise.
     - Not built yet (pending under V4).
   * - V5
     - Relock took 468, 480 and 468 ns against 500 (532 ns at ss with wire loads doubled). On 21 to 20 at tt the
       descent lasted until cycle 80 with one up-shift and the two lock windows another 37 cycles, while the phase
       was within 2 ps from cycle 57, because the loop resumed a gear too high.
     - Major
     - Lock windows open on entry to the gear above low, the resume gear comes from the expected residual, and
       the counts are read out in two cycles.
     - Model bench relock of all 24 one-ratio steps at every corner (rows relock and relock_fast): 376, 380 and
       388 ns at tt, ss and ff in the CI run of ece727b, 424 ns at ss with wire loads doubled; the stretch limit
       of 250 ns is missed and stays pending under relock_fast.
   * - V6
     - A RATIO write during a band jump landed A and B for the newer N with the band and code of the older one,
       then two lol and a band search followed (about 1.9 µs).
     - Major
     - The jump lands its planned N and the newer change starts from tracking.
     - Unit bench tb_ratio_queue: writes at cycles 0 to 4 of a jump, two writes in one jump and one on the
       landing cycle (failed on the old logic in every case but the landing cycle).
   * - V7
     - The gear after a band jump came from the size of the move, so a jump landing within about 23 fine steps
       restarted high gear and spent the relock stepping down.
     - Major
     - The jump's own prediction error sets the resume gear.
     - Model bench relock of all 24 steps at every corner, which prints each step's resume gear and expected
       residual.
   * - V8
     - Lock stayed asserted two cycles after a RATIO write, with the divider still at the old N, and under
       CTRL.hold while no window was judged.
     - Minor
     - Lock clears in the cycle of the write and while hold is set.
     - Unit bench tb_lock_report (three of its four cases failed on the old logic).
   * - V9
     - LOCKCFG accepted 0 or 1 windows, an early tolerance of 8 or more and a count tolerance above 1, each of which
       lets lock assert at a wrong frequency.
     - Minor
     - Such a write is refused, sets the sticky lockcfg_err flag and changes nothing.
     - Unit bench tb_registers (failed on the old logic).
   * - V10
     - A RATIO write landing in the one-cycle SYNC state after a lock drop started a full calibration (about 1.8 µs).
     - Minor
     - It is taken as a ratio change.
     - Unit bench tb_ratio_queue (failed on the old logic).
   * - V11
     - The worst cold start took 452 to 462 cycles against the 500-cycle timeout, and a 1 % step dropped lock in 36 to
       39 cycles against 40.
     - Major
     - See Q5 for the cold start. Once KCAL is known, the lock-holding gears' gains scale with it and lock drops
       on a run of 35 equal decisions (38 before any KCAL).
     - Logic-bench case holding every cold start at every ratio and corner fit to 400 cycles; model-bench
       frequency steps at every corner (drop cycles printed) and the logic-bench 1 % case at every fit and at a
       0.5 MHz fine step, within 36 cycles.
   * - V12
     - A div 1 ps late first latches late and turns early about 0.6 ns after the edge at ss, because the sense
       amplifier still integrates as its inputs cross.
     - Major
     - The third attempt's sizes (12-fin tail, 4-fin latch NMOS, second buffer stages at 4 fins).
     - Row bbpd_sign: 0 errors at tt, ss and ff with nominal and doubled wire loads (bbpd bench, revision 4d8df05,
       one run a corner), with the divider bench at ff and ss and the loop and model benches at ss rerun (design
       notes, fourth attempt at the reversal). The decision still reverses at ss, 3.0 ns after the edge (2.3 ns
       with loads doubled), so it holds only by the time before the logic samples (pending under bbpd_reversal).
   * - V13
     - A clean-clone CI run took 265 core-minutes on a quiet 8-core machine and 414 on a loaded one, beyond what a
       2-core machine finishes in CI's 120 minutes.
     - Major
     - Cheaper benches that check the same rows at the same corners, within 180 core-minutes.
     - A timed ``.ci/run`` on a clean clone (design notes, CPU time of the benches): 235 core-minutes at revision
       ece727b on a quiet machine and 312 at 44d15b8 on a loaded one, still over 180, so it stays pending under
       ci_cpu; the prescaler bench's load copy (36 % less) and the loop bench's band guess were measured side by
       side.
   * - V14
     - Start-up, band search, KCAL, ratio change and band jump shared one 990-line sequencer.
     - Minor
     - One module a block.
     - sequencer.sv, count_window.sv, band_search.sv, kcal_arithmetic.sv and ratio_change.sv, compared cycle by
       cycle with the old logic on every logic-bench case before any behaviour changed.
   * - V15
     - The model bench's unknown-output check left out ratio_err.
     - Minor
     - Every output is checked.
     - A planted undriven ratio_err on a copy of the RTL, which the unit test runner applies and which must count
       unknown cycles.
   * - Q1
     - At a fine step of 0.48 MHz the run of 38 that drops lock needs 0.67 MHz, so a 20 ps step drops lock, and a
       jump's prediction error becomes 50 to 60 codes.
     - Blocker
     - The gains of the gears and every threshold counted in fine codes scale with KCAL.
     - Logic-bench 20 ps and 1 % cases at the committed fits and at a fit with a 0.5 MHz fine step.
   * - Q2
     - With the base current from a resistor the supply becomes an axis of range and noise (about 2.5 % of current
       per 10 mV).
     - Major
     - The supply in the range budget and the crossings, a coarse range bit where the bank can't cover it, and
       the supply noise as a budget entry.
     - Not built yet (pending under Q2).
   * - Q3
     - In the gear above low a loop 1.8 to 4.7 % off slips cycles with both windows' early counts inside 8 ± 4 and
       each count within ±1 (at B = 4 and 2.2 %, counts of 65 in both windows).
     - Major
     - The two windows' summed count must also be 32·B ± 1.
     - Unit bench cases pair_must_sum_to_32_B (failed on the old logic) and pair_judged_in_lock; logic-bench
       cases at ±2.2 and ±4 % in the gear above low at N = 16 and 28, which fail on a copy without the count
       checks; logic-bench noise cases at each corner's budget that count any lock held through a slip.
   * - Q4
     - A change queued behind a band jump started from an unsettled code and resumed in KCAL's gear, with two
       up-shifts.
     - Major
     - A change that starts before the previous one has locked resumes at the higher of its own gear and the
       present gear.
     - Unit bench tb_ratio_queue (failed on the old logic).
   * - Q5
     - The cold start's structure needed 421 cycles before any up-shift.
     - Major
     - A two-cycle read-out of each count, one settle cycle from the fitted code lag, and KCAL from one M = 64
       rail count and the chosen band's search count, taken again at the first lock.
     - Logic-bench case holding every cold start to 400 cycles at every fit; model bench cold start at every
       corner.
   * - Q6
     - In a walk of one-ratio steps, in-band steps relocked in up to 624 ns (tt) and 1908 ns (ff).
     - Major
     - KCAL carried by code and ratio; resume gear from the refinement's measured error.
     - Model bench walks, relock_walk row, every corner.
   * - Q7
     - The detector's sign rows held only with inverter-driven div; the divider's own driver reads 1 ps late as
       early at ss and ff 125 °C. Drift after calibration went unstated.
     - Minor
     - Both stated as limits.
     - README, datasheet, bbpd_reversal pending.
   * - Q8
     - Every fine-DAC thermometer carry folds back 1.1 to 2.3 LSB; a target at a fold never locks.
     - Blocker
     - 8-fin thermometer switches, as the 8- to 32-LSB cells; carry steps fitted in the model.
     - dco_carry_step, lock_misses rows, every corner.
