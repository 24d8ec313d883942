# tileclock

tileclock is a bang-bang digital PLL that clocks one tile of a many-tile accelerator. It makes 4.0 to 7.0 GHz
from a 250 MHz reference (N = 16 to 28) on ASAP7 low-threshold FinFETs at 0.70 V ±5 % from -40 to 125 °C. It is
a pre-layout design on predictive models: the analog blocks are transistor schematics, the loop logic is
synthesisable SystemVerilog, and nothing analog is drawn.

```
 ref_in ─► refbuf ─┬─ ref_pd ──────────────► bbpd (StrongARM + SR) ── early ──┐
                   └─ ref_logic ───────────────────────────────► logic ◄──────┤
                                                                   │          │ pout
                        band, fine (thermometer + binary), a, b, sync         │
          ┌──────────────────────── code drivers ◄─────────────────┘          │
          ▼                                                                   │
   dco: bias ─► current DAC ─► vring ─► 3-stage ring + 5-bit driven-plate MOS band bank
          │ ck0 ─► outbuf ─► clk_out (30 fF clock root)                       │
          │ ck1 ─► lost-cycle 4/5 prescaler ─► pout ─┬────────────────────────┘
          │                                          └► swallow counter (N = 4B + A) ─► div, divb ─► bbpd
          │ ck2 ─► dummy load
```

The detector samples the divider with the reference edge and says early or late. The logic runs on the
inverted reference, so each decision is registered half a reference cycle after it is made and the new code
reaches the DCO 2 ns after the edge that produced it. A proportional-integral filter with six gears and a
first-order sigma-delta drives the 10-bit fine code. The logic calibrates the DCO itself: a binary band search by
counting pout, a count at the fine rail that gives the oscillator gain (KCAL), taken again at the first lock, and
a ratio change that moves the code by the predicted frequency step, jumping bands where the step leaves the band.
Lock is judged over two 16-cycle windows that open as the loop enters the gear above low, and the gains of the
gears that hold lock scale with KCAL. It is programmed through a 16-bit register block (see the datasheet).

## Results

"CI" is `signoff run signoff/tileclock.toml` at tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +15 %) and
ff (0.735 V, -40 °C, passives -15 %), at this revision. The source column says what made each figure:
transistors (ngspice on the kit's transistor models, schematic level with estimated wire loads, no extraction),
behavioural (the settling run: oscillator and divider fitted at the corner, reference buffer and detector on
transistors, logic in Icarus), or model (the real-number SystemVerilog model fitted to transistor runs at the
corner, logic RTL in Icarus). Rows not met or not built are listed in `signoff/pending`.

| Row | Limit | Figure (worst corner) | Source |
|---|---|---|---|
| DCO lowest frequency, band 0, fine 0 | ≤ 4.0 GHz | 3.55 GHz (ss) | dco bench, transistors, every corner |
| DCO highest frequency, band 31, fine 1023 | ≥ 7.0 GHz | 8.18 GHz (ss) | dco bench, transistors, every corner |
| DCO fastest band at ss and -40 °C | ≥ 7.0 GHz | 7.55 GHz | dco_fastest bench, transistors |
| Band overlap, share of spacing | ≥ 25 % | 177 % (ff) | dco bench, transistors, every corner |
| DCO step across a thermometer carry of the fine DAC (band 0 at 64, band 16 at 512, band 31 at 960) | ≥ 0 LSB | +0.81 LSB tt, +0.68 LSB ss, +0.67 LSB ff | dco_carry bench, transistors, every corner |
| DCO start-up, enable to a steady period | ≤ 64 ns | 19.5 ns (tt) | dco_startup bench, transistors, every corner |
| Prescaler 4/5 errors, 3.5 to 8.0 GHz, modulus toggling | 0 | 0 | prescaler bench, transistors, every corner |
| Divider, all 13 ratios with a sync release, and a count window at A = 0 | 0 errors | 0 | divider bench, transistors, every corner |
| Divider duty cycle, all 13 ratios | 40 to 60 % | 47.6 to 54.9 % | divider bench, transistors, every corner |
| Lock detect from preset codes after a 20 ps step | ≤ 500 ns | 288 ns tt, 368 ns ss, 224 ns ff | loop bench settling run, behavioural |
| Lock detect, whole loop (20 ps step after 4 cycles, second step after lock) | ≤ 500 ns | 432 ns, no drop through the second step (tt) | `make loop` at revision 37beb6c, transistors, with the logic of that revision |
| Lock drops after first lock, through a second 20 ps step | 0 | 0 at every corner | loop bench settling run, behavioural |
| Low-gear DJ at 7.0 GHz, 16-cycle limit cycle | ≤ 10 ps pp | 1.07 ps tt, 0.83 ps ss, 1.18 ps ff | loop bench, transistors |
| Power at 7.0 GHz with the 30 fF root, analog blocks only | ≤ 12 mW | 2.16 mW | loop bench, transistors, tt |
| Model against transistors, settling after a 20 ps step | ≤ 20 % | 8.3 % tt, 22.9 % ss (missed, pending: 148 against 192 ns), 11.8 % ff | loop bench: model at the committed corner fit against the settling run |
| Count, sign and correction in ten cycles | 0 errors | 0 at every corner, correction 1.08, 1.19 and 0.86 of the predicted phase (tt, ss, ff) | loop bench, two ten-cycle runs aimed ±15 ps, transistors |
| Relock, worst of the 24 one-ratio steps, each right after a cold start at its source ratio | ≤ 500 ns (stretch 250 ns) | 384 ns tt (18→19), 380 ns ss (21→20), 400 ns ff (21→22); the stretch limit is missed (pending) | model bench, model, every corner |
| Relock in a walk, worst step within a band of two walks through the ratios (16 to 28 and back, 28 to 16 and back, each write 75 cycles after lock detect) | ≤ 500 ns | 364 ns tt (21→22), 380 ns ss (19→18), 380 ns ff (25→26) | model bench, model, every corner |
| Cold starts, one-ratio steps and walk steps that miss lock, with the fitted carry steps | 0 | 0 at every corner (carry steps +0.81, +0.68 and +0.67 LSB) | model bench, model, every corner |
| Cold start with band search, worst of 13 ratios | ≤ 2000 ns | 1484 ns tt (N = 18), 1432 ns ss (N = 25), 1436 ns ff (N = 24) | model bench, model, every corner |
| Random jitter 1 to 125 MHz, low-gear bandwidth | ≤ 5 ps, ≤ 25 MHz | no figure: the model loses lock under the DCO's estimated noise (-58.0 dBc/Hz at 1 MHz at tt, from the bias generator; four attempts, pending) | model bench, noise budget from `.noise` and the impulse sensitivity, estimate |
| Detector sign at ±1, ±5 and ±100 ps | 0 errors | 0 at every corner with div and divb from standard-cell inverters, with nominal and doubled wire loads (at ss a div 1 ps late still turns early 3.0 ns after the edge, 1 ns after the logic samples); with the divider's own driver, as the top level drives it, a div 1 ps late is read as early at ss and at ff 125 °C, because the decision reverses before the logic samples (failing, pending) | bbpd bench, transistors, judged where the logic samples |
| Logic bench cases, failures | ≥ 6, 0 | 60 cases, 0 failures | logic bench, model at the committed tt, ss and ff fits |
| Logic outputs unknown after reset, bits checked | 0, ≥ 32 | 0 of 73 | reset test, Icarus |
| Detector offset, 32 mismatch seeds (stretch) | | σ 0.22 ps, worst 1.09 ps (tt) | pd_offset bench, transistors |
| DCO range under mismatch, 16 seeds | band 0 fine 0 ≤ 4.0 GHz, band 31 fine 1023 ≥ 7.0 GHz at every seed | 2.37 to 6.81 GHz and 6.24 to 15.8 GHz (tt); missed (pending) | dco_mismatch bench, transistors |
| Fine DAC carries under mismatch, 16 seeds | monotonic, DNL ≥ -0.5 LSB | 679 carry codes not rising, DNL -24.5 LSB (tt; -0.15 LSB without mismatch); missed (pending) | dco_mismatch bench, DC into a held vring, transistors |
| Bring-up code, flow | see specification | not built | pending |

The bench figures come from one `.ci/run` on a clean clone of revision 35b1ca1 with an empty HOME, which ended
SIGNOFF OPEN (140 core-minutes and 20 minutes on 8 cores with nothing else running; the loop bench took 16.7,
16.2 and 20.4 CPU-minutes at tt, ss and ff, over the 20 allowed a corner at ff, see `ci_cpu` in `signoff/pending`).
The power leaves out the logic, which is not synthesised yet. The whole-loop figure comes from `make loop` at
revision 37beb6c, with the logic and the fine DAC of that revision: the lock windows, the gains scaled with KCAL,
the ratio-change rules and the 8-fin thermometer switches came later and the whole loop has not been run on
transistors with them. Its last 32 cycles include gear 4 after the second step, so it gives no DJ figure. With
wire loads doubled the model relocks in 348 ns at tt (18→19, same CI run; 316 ns in the walks) and in 464 ns
(20→19) at ss (run once outside CI at revision 4d8df05, with the former fine DAC, see the datasheet).
`doc/figures/dco_tuning.png` holds the DCO tuning curves, `doc/figures/lock_transient.png` the phase error, gear
and lock of that whole-loop run, and `doc/figures/phase_noise.png` the DCO's estimated phase noise by source.
The datasheet (`doc/datasheet.rst`) adds the doubled-wire table, the crossings and the noise budget.

## Tools

`signoff` (the sign-off command of this machine) is required: it runs every bench at the corners and holds each
figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failure is on the pending list. The benches also need ngspice 45 with OSDI and d_cosim, xschem, Icarus
Verilog, Python 3 with numpy, pytest and matplotlib, and the ASAP7 kit under `$PDK_ROOT`.

## Commands

On a fresh machine with the tools above, from the repository root:

| Job | Command |
|---|---|
| Whole closed loop on transistors at the typical corner (about 90 minutes of CPU) | `python3 -m pip install -r requirements.txt && make loop` |
| Tests: build, unit tests, then `signoff run` on each configuration (what `.ci/run` calls) | `python3 -m pip install -r requirements.txt && make test` |

The whole transistor loop takes longer than the 30 minutes a corner that CI allows, so CI runs the
specification's two runs in its place at every corner. Short runs on transistors start in lock: two ten-cycle runs
aimed 15 ps late and 15 ps early (count, decision sign, correction against the fitted gain) and a 16-cycle limit
cycle in low gear (DJ and power). The settling run, with the oscillator and divider fitted at the corner and
started from the transistor runs' residual, gives lock and settling after a 20 ps step and a second step after
lock.

`make netlists` writes the leaf-cell netlists from the xschem schematics, `make unit` runs the measurement unit
tests, `make logic-test` the logic's unit benches, and `signoff sim signoff/tileclock.toml BENCH --corner tt`
runs one bench at one corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells as xschem schematics, and the project's device symbols |
| `spice/` | Hand-written levels: dco, prescaler, swallow, divider, tileclock |
| `rtl/` | Loop logic, calibration and register block in SystemVerilog |
| `model/` | Real-number models of the detector, DCO and divider |
| `benches/` | ngspice decks and command benches |
| `meas/` | Waveform measurements used by the benches |
| `tests/` | Unit tests of the measurements and the logic |
| `signoff/` | Sign-off configuration, the specification's limits and the pending list |
| `doc/` | Datasheet, design notes, design review, figures |
| `plots/` | Scripts that draw the figures |
| `mk/` | Make targets of the model and logic benches |
