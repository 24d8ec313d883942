tileclock datasheet
===================

tileclock is a bang-bang digital PLL for one accelerator tile. It makes 4.0 to 7.0 GHz from a 250 MHz reference
with N = 16 to 28, on ASAP7 LVT FinFETs at 0.70 V ±5 % and -40 to 125 °C. This revision is pre-layout: every
analog block is a transistor schematic with estimated wire loads (0.15 fF on each local net), and the loop logic
is SystemVerilog that the benches run in Icarus through ngspice's d_cosim.

Operation
---------

The reference buffer squares the 250 MHz input and gives the detector clock and the logic clock, which is
inverted. A StrongARM sense amplifier with an SR latch compares the divider's div/divb crossing with the
reference edge and reports early or late. The logic registers each decision half a reference cycle later and
moves the 10-bit fine code through a proportional-integral filter with six gears and a first-order sigma-delta.
The DCO is a three-stage ring fed from a PMOS current DAC (15 thermometer units of 64 LSB and six binary cells,
each a source under a switch; the units and the cells of 8 to 32 LSB run at 8 fins of source a fin of switch, so
every thermometer carry rises), with a 5-bit bank of switched MOS capacitors on each ring node for the band. One restorer on each ring node
gives full-swing clocks: ck0 feeds the output buffer and its 30 fF clock root, ck1 the divider and ck2 a dummy of
the divider's input. The band bank's capacitors are PMOS devices whose source and drain form a plate that a local
inverter of the band bit drives, so no bank state leaves a node floating. The divider is a lost-cycle 4/5
prescaler followed by a TSPC swallow counter, N = 4B + A. The prescaler's output pout also clocks the logic's
9-bit frequency counter, which the calibration below uses.

Pins of the loop top (spice/tileclock.sp)
-----------------------------------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 0.70 V ±5 %
   * - ref_in
     - in
     - 250 MHz reference, full swing
   * - clk_out
     - out
     - Output clock into the 30 fF clock root
   * - ref_logic_n, early_n
     - out
     - Logic clock and detector decision, each through a code_driver (inverted)
   * - band4 to band0
     - in
     - Band code from the logic, 31 = fastest
   * - fine_t14 to fine_t0, fine_b5 to fine_b0
     - in
     - Fine code from the logic: thermometer units of 64 LSB and binary LSBs
   * - en_n, sync_n, a1_n, a0_n, b3_n to b0_n
     - in
     - Static controls from the logic, inverted: enable, divider sync, N = 4B + A
   * - pout_n
     - out
     - Prescaler output for the logic's frequency counter, inverted, loaded like one standard-cell clock pin

Blocks
------

Transistor counts come from ``python3 -m meas.netlist`` on the leaf netlists and levels.

.. list-table::
   :header-rows: 1

   * - Block
     - View
     - Transistors
   * - refbuf
     - xschem
     - 8
   * - bbpd
     - xschem
     - 27
   * - dco (dco_bias, dco_dac, dco_ring with its band drivers, three restorers)
     - SPICE level over xschem cells
     - 149
   * - outbuf
     - xschem
     - 4
   * - prescaler (lc_latch, mode_latch, clock_split, pout_buffer)
     - SPICE level over xschem cells
     - 98
   * - swallow (tspc_dff, mode_latch, gate cells, div_driver)
     - SPICE level over xschem cells
     - 198
   * - code drivers, pout driver, ck2 dummy
     - xschem
     - 74, 2 and 8
   * - whole loop deck
     -
     - 568

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - Source
   * - DCO range, band 0 fine 0 to band 31 fine 1023
     - 3.45 to 8.83 GHz
     - 3.55 to 8.18 GHz
     - 3.32 to 9.89 GHz
     - dco bench, transistors
   * - Worst band overlap
     - 231 %
     - 266 %
     - 177 %
     - dco bench, transistors
   * - Fine gain near 7.0 GHz
     - 0.84 MHz/LSB
     - 0.77 MHz/LSB
     - 0.94 MHz/LSB
     - loop bench, local fit over ±16 codes, transistors
   * - Band step settling, 15 to 16
     - 0.28 ns
     -
     -
     - dco_band_step bench, transistors
   * - Step across a thermometer carry of the fine DAC, lowest of bands 0, 16 and 31
     - +0.81 LSB
     - +0.68 LSB
     - +0.67 LSB
     - dco_carry bench, transistors
   * - DCO start-up, enable to period within 1 %
     - 19.5 ns
     - 10.9 ns
     - 18.8 ns
     - dco_startup bench, transistors
   * - Prescaler power at 7.0 GHz
     - 0.046 mW
     -
     -
     - prescaler bench, transistors
   * - Divider duty cycle, 13 ratios
     - 47.7 to 54.9 %
     - 47.8 to 54.9 %
     - 47.6 to 54.8 %
     - divider bench, transistors
   * - Detector resolve time
     - 57.9 ps
     - 76.1 ps
     - 36.6 ps
     - bbpd bench, transistors
   * - Detector offset, untrimmed, 32 seeds
     - σ 0.22 ps, worst 1.09 ps
     -
     -
     - pd_offset bench, transistors
   * - DCO range under mismatch, 16 seeds
     - 2.37 to 6.81 GHz at band 0 fine 0, 6.24 to 15.8 GHz at band 31 fine 1023
     -
     -
     - dco_mismatch bench, transistors
   * - Fine DAC under mismatch, 16 seeds, vring held
     - worst DNL -24.5 LSB, 679 carry codes not rising (-0.15 LSB without mismatch)
     -
     -
     - dco_mismatch bench, transistors
   * - Clock root rise and fall, 30 fF
     - 14.9 / 14.4 ps
     - 25.4 / 22.9 ps
     - 9.0 / 9.2 ps
     - outbuf bench, transistors
   * - Lock detect from preset codes (20 ps step after 4 cycles)
     - 288 ns
     - 368 ns
     - 224 ns
     - loop bench settling run, behavioural
   * - Low-gear DJ at 7.0 GHz, 16-cycle limit cycle, peak-to-peak
     - 1.07 ps
     - 0.83 ps
     - 1.18 ps
     - loop bench, transistors
   * - Power at 7.0 GHz with the 30 fF root, analog blocks only
     - 2.16 mW
     - 1.77 mW
     - 2.61 mW
     - loop bench, transistors
   * - Cold start, worst of 13 ratios
     - 1484 ns (N = 18)
     - 1432 ns (N = 25)
     - 1436 ns (N = 24)
     - model bench, model
   * - Relock, worst of 24 one-ratio steps, each right after a cold start
     - 384 ns (18 to 19)
     - 380 ns (21 to 20)
     - 400 ns (21 to 22)
     - model bench, model
   * - Relock, worst step within a band of two walks through the ratios (16 to 28 and back, 28 to 16 and back,
       each write 75 cycles after lock detect)
     - 364 ns (21 to 22)
     - 380 ns (19 to 18)
     - 380 ns (25 to 26)
     - model bench, model
   * - Cold starts, one-ratio steps and walk steps that miss lock, with the fitted carry steps
     - 0
     - 0
     - 0
     - model bench, model

The figures above come from one ``.ci/run`` on a clean clone of revision 35b1ca1 (the fine gain from the loop
bench of that run too). The model's fit holds the carry step that the dco_carry bench's points give at its corner
(+0.81, +0.68 and +0.67 LSB at tt, ss and ff), and its DCO folds every thermometer carry by it. At ss the model's
settling after the 20 ps step takes 148 ns against the settling run's 192 ns, 22.9 % apart against the 20 %
allowed (pending); at tt and ff they agree within 8.3 and 11.8 %.

The settling run replaces the DCO and divider by behavioural stand-ins fitted at the corner (local fine gain over
±16 codes, a code-to-frequency lag, the start residual that the transistor runs measured, and the transistor
divider's edge shape), with the reference buffer and detector on transistors. The model bench fits the
real-number models to short transistor runs at its corner (a DCO surface of 32 bands at three fine codes, the lag
after a code step, the detector's offset and resolve time, the divider's sync latency and duty) and runs the logic
RTL around them.

Random jitter
-------------

ngspice devices are silent in transient, so the random jitter is an estimate. The model bench takes the DCO's
impulse sensitivity from 24 charge kicks on a ring node in one transient, runs ``.noise`` at 24 bias points through
the cycle and on the supply of the ring, and refers each source to phase noise. The detector's input-referred
noise comes from ``.noise`` at its decision point. The model then tracks at 7.0 GHz for 8192 reference cycles
with that noise injected from a fixed seed, and random jitter would be integrated from 1 to 125 MHz of its phase
error. The budget at 7.0 GHz and tt (model bench, CI run of revision 030d319) is:

.. list-table::
   :header-rows: 1

   * - Source
     - Thermal, L(1 MHz)
     - Flicker, L(1 MHz)
   * - Ring devices (inverters, band bank, restorers)
     - -86.6 dBc/Hz
     - -91.1 dBc/Hz
   * - Current DAC
     - -76.0 dBc/Hz
     - -94.3 dBc/Hz
   * - Bias generator
     - -58.6 dBc/Hz
     - -67.8 dBc/Hz
   * - Total
     - -58.0 dBc/Hz at 1 MHz, -78.5 dBc/Hz at 10 MHz
     -
   * - Detector, input-referred
     - 0.007 ps rms
     -

``doc/figures/phase_noise.png`` shows the same budget over offset frequency. The bias generator's core runs at
about 8 µA and its current reaches the ring through mirrors that multiply it about 270 times, so its noise
dominates. At this level the phase walks about 10 ps a reference cycle, far beyond the 0.31 ps that low gear can
correct, and the model loses lock at every corner. No random jitter and no low-gear bandwidth are therefore
given for this revision (the noiseless model's limit cycle is 0.18 ps rms, which is not random jitter). With the
bias and DAC diode noise removed, the model gives 0.85 ps and a low-gear bandwidth of 11.7 MHz; a 3.4 mA bias
core gave 1.61 ps at tt and 1.43 ps at ff but lost lock at ss and slowed relock, so it was not taken. An RC
filter on the DAC's gate line small enough for the 64 ns start-up (300 kΩ, 10 pF) leaves -69 dBc/Hz from its own
resistor, and the model still loses lock; 100 pF would hold lock (1.43 ps at tt, model what-if) but needs a metal
capacitor and a start-up boost. The design notes record these four attempts.

Doubled wire loads
------------------

Nothing analog is drawn on ASAP7, so every block bench and the model also run with the wire load on each local
net doubled (0.3 fF), at the corner where the margin is worst. The figures are from the transistor schematics
and the model fitted to them, CI run of revision ece727b, except the DCO's range, overlap, fastest band and
start-up rows and the model rows, which come from the CI run of revision 35b1ca1, the rows marked "run once",
which come from single bench runs at revision 1fa5404 with these circuits, and the detector rows, which come from
single bench runs at revision 4d8df05. With doubled wire loads the model relocks in 464 ns (20 to 19) at ss (one ``signoff
sim`` of the model bench at revision 4d8df05, outside CI, with the former fine DAC, since the doubled-wire rows are
typical-corner only).

.. list-table::
   :header-rows: 1

   * - Margin
     - Corner
     - Nominal
     - Doubled
     - Limit
   * - DCO lowest frequency
     - ss
     - 3.548 GHz
     - 3.547 GHz
     - ≤ 4.0 GHz
   * - DCO highest frequency
     - ss
     - 8.183 GHz
     - 8.172 GHz
     - ≥ 7.0 GHz
   * - Band overlap
     - ff
     - 177.0 %
     - 177.8 %
     - ≥ 25 %
   * - DCO fastest band, ss -40 °C
     - ss
     - 7.549 GHz
     - 7.539 GHz
     - ≥ 7.0 GHz
   * - DCO start-up
     - tt
     - 19.55 ns
     - 19.65 ns
     - ≤ 64 ns
   * - Prescaler errors and periods, 3.5 and 8.0 GHz
     - ss
     - 0, 18
     - 0, 18
     - 0, ≥ 16
   * - Swallow counter mc delay
     - ss
     - 60.3 ps
     - 84.3 ps
     - ≤ 300 ps
   * - Swallow counter and divider errors, sync errors
     - ss
     - 0, 0
     - 0, 0
     - 0
   * - Divider duty cycle, low
     - ff (doubled: ss)
     - 47.59 %
     - 47.65 % at ff, run once; 47.91 % at ss
     - ≥ 40 %
   * - Divider duty cycle, high
     - ss
     - 54.93 %
     - 54.99 %
     - ≤ 60 %
   * - Detector sign errors, div and divb from standard-cell inverters
     - ss
     - 0
     - 0 at ss and tt
     - 0
   * - Detector resolve time
     - ss
     - 76.14 ps
     - 92.86 ps
     - ≤ 500 ps
   * - Front-end power
     - ff
     - 1.488 µW
     - 1.765 µW
     - ≤ 100 µW
   * - Detector offset, no mismatch
     - tt
     - 0.49 ps
     - 0.43 ps
     -
   * - Clock root rise and fall
     - ss
     - 25.44 / 22.92 ps
     - 25.58 / 23.07 ps
     - ≤ 30 ps
   * - Clock root duty cycle
     - ss
     - 49.34 %
     - 49.23 %
     - 45 to 55 %
   * - Output buffer power
     - tt
     - 0.1275 mW
     - 0.1285 mW
     - ≤ 0.5 mW
   * - Reference buffer polarity
     - ss
     - correct
     - correct
     -
   * - Relock after a cold start, model (CI run of 35b1ca1)
     - tt
     - 384 ns
     - 348 ns
     - ≤ 500 ns
   * - Relock in the walks, model (CI run of 35b1ca1)
     - tt
     - 364 ns
     - 316 ns
     - ≤ 500 ns
   * - Cold start, model (CI run of 35b1ca1)
     - tt
     - 1484 ns
     - 1488 ns
     - ≤ 2000 ns

The detector's sign rows hold with div and divb driven by standard-cell inverters, as the bbpd bench drives them.
With the divider's own driver, as in the top level, a div 1 ps late is read as early at ss and at ff at 125 °C,
because the decision first resolves late and reverses before the logic samples at 2 ns, so those cases fail.

The whole loop on transistors with every wire load doubled (``make loop-2w``, tt, revision 0f43d92, whose circuits
are this revision's) locked at 428 ns with no drop through the second 20 ps step, settled the first step in
120 ns and drew 2.18 mW (432 ns and 2.16 mW at nominal load, ``make loop`` at revision 37beb6c). Its last 32 cycles
include gear 4, so it gives no DJ.

Crossings
---------

Every block bench ran once outside CI at the crossings (``make crossings``): ss at -40 °C, ff at 125 °C and
0.665 V, and passives at +15 % against ff and at -15 % against ss. Every block meets at ss -40 °C and at ff 125 °C
and 0.665 V, and the loop bench meets every row at ff 125 °C and 0.665 V (lock 412 ns, DJ 1.09 ps, 2.35 mW). At ss
-40 °C the loop locks in 376 ns without a drop, but its 16-cycle window leaves low gear, so it gives no DJ there.
At ss with passives at -15 % the slowest DCO point is 4.515 GHz, above the 4.0 GHz limit, because the bias
current follows its resistor (+21 %). The design notes list every crossing run.

Detector offset
---------------

The pd_offset bench draws a threshold shift for every transistor of the detector from 32 fixed seeds (numpy's
default generator, seeds 1 to 32) and bisects the lead at which the decision flips. The kit has no mismatch model,
so we assume a Pelgrom coefficient of 1.2 mV·µm and scale it to the gate of one fin: the effective width 2·h_fin +
t_fin is 70 nm in the kit's model cards, which gives σ = 1.2 mV·µm / √(0.070 µm × 0.020 µm) ≈ 32 mV for one fin. A
device of n fins has n times the area, so σ = 32 mV / √n (11 mV for the 8-fin input pair). Untrimmed, the offset is
σ 0.22 ps with a worst seed of 1.09 ps at tt (pd_offset bench, revision 4d8df05).

DCO mismatch
------------

The dco_mismatch bench draws threshold shifts in the same way for every transistor of the DCO's bias, DAC, ring
and restorers at 16 fixed seeds (1 to 16) at tt. It reads band 0 at fine 0 and band 31 at fine 1023 in a transient
at each seed, and the fine DAC's current into vring held at 0.4496 V (its mean at band 16, fine 512 without
mismatch) on both sides of every carry, with the LSB from each seed's own end points. The present DCO misses every
range and DAC row under mismatch (pending): the bias core's draw moves the DAC's LSB from 262 to 886 nA against
411 nA and the range with it, and the worst carry reaches -27.4 LSB. The bias with a resistor-fed base current and
a DAC of stacked units (V1 and V3 of the third review in the design review) are the fixes.

Calibration sequence
--------------------

Setting CTRL.enable starts a calibration. The sequencer waits CTRL's bias-wait cycles (16 reference cycles,
64 ns, at reset) for the DCO bias, then runs a binary search over the five band bits with the fine code at
mid-scale. Each decision waits one cycle for the codes to settle (the fitted band delay is at most 190 ps) and
counts pout over a window of M reference cycles (M = 32 for the first bit, because its count is usually the
farthest one stored and sets the band spacing, 16 for the next two and 32 for the last two). The counter keeps a
free-running Gray count on pout that ref_logic samples through two flops, so a count is read two cycles after its
window closes. Every count window forces A = 0, so the prescaler divides by 4 and the count at the target
frequency is M·N/4; the right A is restored before the divider is synchronised. Each count is stored with its
band, and the band whose count lies nearer the target is taken, with its neighbour counted once if it was never
counted. One count of M = 64 at the fine rail on the far side of the predicted code, with the chosen band's
search count standing in for the other end, gives KCAL (counts per 1024 fine steps) and the fine preset by
interpolation. The first lock is an exact count (16·N at the locked code), so KCAL and the band spacing are taken
again there from the lock and the rail count. The divider is synchronised, so its
first edge lands on the next reference rising edge, and the loop tracks from high gear. The gears step down
after a balanced, calm window (16 decisions in the gear above low when it was entered by an up-shift). The lock
windows of 16 cycles open as the loop enters the gear above low and run on in low gear. Lock asserts after two
windows in a row whose early count lies within 8 ± 4, whose pout count is 16·B ± 1 and whose two counts sum to
32·B ± 1. The sum matters in the gear above low, where a loop about 2 % off slips cycles with balanced windows and
each count within one of 16·B. Once KCAL is known (counted or written), the gains of the three gears that hold lock
are scaled by 2.1·N/KCAL, so that their steps stay the share of the output frequency at which the lock rules were
set (0.89 MHz a fine step at 7.0 GHz), whatever the DCO's fine step; the pull-in gears keep their steps in fine
codes.

If no band brings the target inside the fine range less the 32-step guard band, or the calibration takes more
than 500 cycles, the sequencer stops with STATUS.cal_fail set and never asserts lock.

A RATIO write in lock is a ratio change: the new A and B load at the divider's next reload, and in the same cycle
the integrator moves by ΔN times the fine steps per unit of N at the present code. KCAL gives 16384/KCAL fine steps
per unit of N at the ratio N_ref and code c_ref where it was taken, and a fine step is close to a fixed share of
its band's centre frequency, so at ratio N and code c the logic uses (16384·N_ref/KCAL + c − c_ref)/N. That is
the same figure at every code of one band and falls as 1/N across bands. Every single step from lock to lock
refines KCAL from the integrator's settled change, with N_ref and c_ref in the middle of that step. A move that
would leave the guard band jumps to the band and fine code predicted from the stored counts, with the A and B of
the N it was planned for; a write that arrives during the jump waits for the landing and then starts from
tracking. A write during acquisition starts a new ratio change at once, and lock stays low until the latest N has
settled. A write in the one SYNC cycle after a drop of lock is a ratio change too. The loop resumes at the lowest
gear whose proportional step is at least twice the expected residual. Before KCAL's first refinement (and after a
KCAL write) that is a whole count of KCAL's share of the move. After it the proportional step must cover 1/64 of
the move in the band where KCAL was refined and 1/32 in any other, which is gear 2 for a one-ratio step, because
the curvature of the fine curve still leaves up to about 3 % of the move in that band and 4.5 % elsewhere. After
a jump it is the jump's own prediction error. A change that starts before the previous one has locked resumes at
the higher of its own gear and the present gear. The decision on
the old ratio's last divider edge only sees the landing code's pull and is skipped, and during a ratio change
the gear above low holds until lock. A write while disabled only stores N. A value outside 16 to 28 is
refused: STATUS.ratio_err is set and N is kept. The lock that STATUS and the lock output show falls in the cycle of
a RATIO write and while CTRL.hold is set, and it comes back with the next window whose count is judged good.

Once locked, lock is held while the gear is at most two above low gear, every window's count stays within
16·B ± 1, every two windows in a row sum to 32·B ± 1 and no run of equal decisions, counted across gear shifts, reaches 35 (38 while no KCAL is known and the gains are the table's). Loss of lock (STATUS.lol, sticky) means that the loop can't recover without moving band: an integrator
held at a rail for a window in any gear, in the guard band for a window in the three lowest gears, a window count
off by more than B, or a run of 24 equal decisions in high gear. The first lol moves one band and resumes in high
gear; a second lol in a row starts the band search again.

A calibration holds its target over part of the temperature and supply range only. A die that drifts beyond that
after calibration loses lock, sets lol and moves one band, so a tile that expects to drift far should calibrate
again or allow for a relock.

Registers
---------

All registers are 16 bits, written on ref_logic and read combinationally. Bits not listed read 0.

.. list-table::
   :header-rows: 1
   :widths: 8 10 12 70

   * - Address
     - Name
     - Bits
     - Field
   * - 0x0
     - CTRL
     - 0, 1, 2, 3, 15:8
     - enable; restart (self-clearing, reads 0); hold (freeze the loop filter); override (codes from BAND, FINE
       and GEAR, no search); bias wait in reference cycles (reset 16)
   * - 0x1
     - RATIO
     - 5:0
     - N, 16 to 28 (reset 28); any other value is refused and sets ratio_err
   * - 0x2
     - STATUS
     - 0 to 6, 11:8, 14:12
     - lock, lol (sticky), cal_done, cal_fail, ratio_err (sticky), busy, lockcfg_err (sticky); sequencer state;
       gear (0 = high gear, 5 = low gear)
   * - 0x3
     - BAND
     - 4:0
     - band code (31 = fastest); writable under override
   * - 0x4
     - FINE
     - 9:0
     - integer fine code; writable under override
   * - 0x5
     - GEAR
     - 2:0, 7:4, 11:8
     - start gear under override; low-gear proportional and integral gain settings
   * - 0x6
     - LOCKCFG
     - 3:0, 7:4, 10:8
     - early-count tolerance (reset 4), count tolerance (reset 1), lock windows (reset 2); a write with fewer than
       two windows, an early-count tolerance of 8 or more or a count tolerance above 1 is refused, sets lockcfg_err
       and changes nothing
   * - 0x7
     - FCOUNT
     - 8:0
     - last pout count
   * - 0x8
     - KCAL
     - 8:0
     - counts per 1024 fine steps at M = 64 (reset 28); a write recomputes the reciprocal
   * - 0x9
     - CLEAR
     - 1, 4, 5
     - write 1 to clear lol, ratio_err or lockcfg_err

.. list-table:: Sequencer states (STATUS bits 11:8)
   :header-rows: 1

   * - Value
     - State
   * - 0
     - off
   * - 1
     - bias wait
   * - 2, 3
     - band search, neighbour count
   * - 4, 5
     - KCAL counts at fine 0 and fine 1023
   * - 6, 7
     - fine preset, divider sync
   * - 8
     - tracking
   * - 9
     - band jump of a ratio change
   * - 10
     - cal_fail

Known limits of this revision
-----------------------------

The loop deck has 568 transistors against a budget of 450: the swallow counter and prescaler are over their plans
and the band drivers now sit inside the ring. The whole loop on transistors takes more than an hour of CPU at a
corner, so CI runs the two runs that the specification allows in its place. The DCO's bias generator sets its
in-band noise (about -58 dBc/Hz at 1 MHz at tt, estimate), which is far above what the loop can track, so the
model loses lock under injected noise and no random jitter or low-gear bandwidth is given. At ss with passives
at -15 % the slowest DCO point is 4.5 GHz, above the 4.0 GHz limit, because the bias current follows its
resistor. At ss the model's settling after a 20 ps step is 22.9 % from the loop bench's settling run, against
the 20 % allowed. The swallow counter takes a new B at the reload of the divider cycle's low half, so the logic
stages one-ratio steps around that reload; a write that moves B by more than one stretches the changeover cycle by
4 DCO cycles. Everything not met or not built is listed in ``signoff/pending``.

Figures
-------

The three figures are generated and committed with their scripts. ``doc/figures/dco_tuning.png`` is drawn by
``plots/dco_tuning.py`` from the CSV files of the dco bench at tt, ss and ff (transistor schematic, CI run of
revision 35b1ca1).
``doc/figures/lock_transient.png`` is drawn by ``plots/lock_transient.py`` from the whole loop on transistors at
tt (``make loop``, 200 reference cycles, revision 37beb6c, with the logic and the fine DAC of that revision):
the phase error at the detector, the gear and lock detect. The loop starts 10 ps late at band 26, takes a 20 ps
reference step after four cycles, asserts lock at 432 ns, and keeps it through a second 20 ps step at 466 ns.
``doc/figures/phase_noise.png`` is drawn by ``plots/phase_noise.py`` (``make figure-phase-noise``) from the model
bench's noise budget at tt (CI run of revision 030d319): the free-running DCO's phase noise at 7.0 GHz by source,
thermal and flicker, with the 1 to 125 MHz band shaded. It is an estimate from ``.noise`` and the impulse
sensitivity.
