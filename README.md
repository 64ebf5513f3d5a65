# quadclock

quadclock is a quadrature clock generator for the quarter-rate transmitter of a serial link on the ASAP7 predictive FinFET kit. It makes four phases 90° apart from 3.75 to 5.0 GHz out of a 312.5 MHz reference, with an integer-N charge-pump PLL (N = 12 to 16). The phase detector is a tri-state PFD with a short reset path, so its valid range ±(2π − Δ) stays close to a full cycle and large errors during lock and relock are corrected without cycle slips. The oscillator is a four-stage pseudo-differential ring with a 5-bit capacitor bank, tuned by vctrl and, slowly, by vcentre from an OTA-C integrator that keeps vctrl at mid-window while supply and temperature drift. Each output phase has a trimmed delay cell and a cross-coupled buffer pair. Supply is 0.7 V ±5 %, junction temperature −40 to 125 °C.

```
 ref ──►┌─────┐ up  ┌──────┐ vctrl ┌────────────────────┐ p0,p90,p180,p270 ┌────────────┐   ┌─────────┐
        │ PFD │────►│  CP  │──┬───►│ 4-stage pseudo-diff│─────────────────►│ delay pairs│──►│ buffers │──► out0..3
 fb ───►│     │ dn  │ icode│  │    │ ring, band[4:0]    │                  │ trim       │   └────┬────┘
        └─────┘────►└──────┘  │    └──▲──────┬──────────┘                  └────────────┘        │
           ▲                ┌─┴──────┐│      │ p0 (buffered)               ┌──────────────┐      │
           │                │ filter ││ ┌────▼─────┐   ┌──────────┐        │ phase det.   │◄─────┘
           └────────────────│ R C1 C2││ │ TSPC /2/3│──►│ /6../8   │── fb   │ (select,swap)│── decision
                            └───┬────┘│ └────┬─────┘ mc└──────────┘        └──────────────┘
       bias (beta multiplier)   │     │      └──► ripple counter ── count[9:0]
                            ┌───▼─────┴──┐
                            │ centring   │ vcentre, slow second tuning input
                            │ OTA-C      │
                            └────────────┘
```

## Results

The table holds the worst figure of each row over the corners tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, R +20 %, C +10 %) and ff (0.735 V, −40 °C, R −20 %, C −10 %). Figures marked schematic are from hand-written SPICE with 0.15 fF on each local net; no layout is extracted. Figures marked model are from the loop model with its parameters measured on the schematic at the same corner, and jitter is an estimate from .noise and the impulse sensitivity. They come from the whole run of `.ci/run` on a clean clone of commit 8ae0be7 (labelled "whole run" below), except where another run is named. In that run the loop bench failed at every corner because its cell list lacked the kit buffer that its PFD timing runs use (commit fb5ce0a adds it), so its rows come from single-bench runs of the same bench code with that buffer listed: at tt and ff in a private copy of the configuration ("tt loop run", "ff loop run"), and at ss from a single-bench run of the final bench code in the same private copy ("ss loop run"). The whole configuration was not run again after that fix.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| coverage_low (GHz) | ≤ 3.75 | 3.612 | ff | schematic, whole run |
| coverage_high (GHz) | ≥ 5.0 | 5.620 | ss | schematic, whole run |
| band_overlap (%) | ≥ 25 | 62.8 | ss | schematic, whole run |
| lock_typical, lock_corners (ps) | ≤ 5 | 3.53 | ff | schematic, settling run, loop rerun and ff loop run |
| lock_start (ps) | ≥ 200 | 242.4 | ff | schematic, settling run |
| lock_count | 0 | 0 | all | schematic, transistor run started 100 ps early |
| lock_sign | 0 | 0 | all | schematic, transistor run started 100 ps early |
| model_agreement (%) | ≤ 20 | 16.0 | tt | model against the schematic |
| reference_spur (dBc) | ≤ −30 | −62.7 | ss | schematic, transistor run started in lock |
| power_active (mW) | ≤ 20 (tt) | 0.886 | tt | schematic, transistor run started in lock |
| power_standby (mW) | ≤ 2 (tt) | 0.028 | tt | schematic; the standby deck's operating point failed in the whole run, because vcentre floats in standby, and `.options rshunt=1e12` mends it (`signoff sim signoff/quadclock.toml standby --corner tt` with that option: 0.02815 mW) |
| bandwidth (MHz) | 8 to 24 | 15.79 to 17.83 | ss, ff | model, whole run, every N |
| phase_margin (deg) | ≥ 55 | 58.99 | ff | model, whole run, every N |
| relock (ns) | ≤ 200 (stretch 100) | 192.0 | ss (N = 15) | model, whole run; the stretch row is missed |
| jitter (ps rms) | ≤ 5 (stretch 4 at tt) | 2.75 | ss | estimate, whole run; 2.01 at tt |
| cold_lock (µs) | ≤ 3 | not measured | | needs the logic (pending) |
| phase_spacing, duty_cycle and their mismatch rows | | not measured | | the trim bench is not built (pending) |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_routing | | not measured | | the logic is not built (pending) |
| centring_range (%) | ≥ 13 (own) | 16.6 | ss | schematic, whole run |
| centring_crossover | ≤ 0.01 (own) | 0.0032 | ff | model, whole run |
| drift_error (ps) | ≤ 5 (own) | 3.90 | ff | model, whole run |
| drift_band_steps | 0 (own) | 0 | all | model, whole run |
| band_step_slips | 0 (own) | 0 | all | model, whole run |
| kv_flatness (%) | ≤ 15 (own) | 13.95 | ss | schematic, whole run |
| band_step (%) | ≤ 6 (own) | 4.85 | ss | schematic, whole run |
| band_span (%) | ≥ 8 (own) | 12.06 | ss | schematic, whole run |
| ring_start_parked, ring_start_ramp (ns) | ≤ 10 (own) | 3.38, 3.44 | ss | schematic, whole run |
| cp_mismatch (%) | ≤ 10 (own) | 0.91 | ss | schematic, whole run |
| pfd_reset (ps) | 30 to 60 (own) | 33.0 to 55.7 | ff, ss | schematic, whole run |
| pfd_delta (rad) | ≤ 0.12 (own) | 0.109 | ss | schematic, whole run |
| pfd_dead_zone (ps) | ≤ 1 (own) | 0 | all | schematic, whole run |
| pfd_range (rad) | ≥ 6.163 (own) | 6.201 | ss | schematic, whole run |
| divider_count, counter_count | 0 (own) | 0 | all | schematic, whole run |
| divider_first_edge (UI) | ≤ 0.5 (own) | 0.0029 | ss | schematic, whole run |
| detector_decisions | 0 (own) | 0 | all | schematic, earlier whole run of bc8d4bd; in the whole run of 8ae0be7 the bench ran past its 30-minute limit on the loaded machine, and its limit is now 60 minutes (the block has not changed) |
| bias_start (ns) | ≤ 100 (own) | 0 | all | schematic, whole run |

The datasheet (doc/datasheet.rst) gives every figure at every corner, the loop gain for every N, relock, the drift cases and the jitter by source.

## Benches and CPU time

CI aims at 30 minutes on eight cores. The whole run above took 64 minutes for its benches, and its faults ran after that, on a machine that was also running other simulations (up to 19 runnable processes on 8 cores) and `make single`, so its times are high. The CPU minutes of tuning and centring come from single-bench runs of the same circuits (`signoff sim`). The table gives each bench's own CPU minutes a corner (printed by the bench, or the ngspice time of a deck bench) and its wall time in the whole run.

| Bench | Kind | CPU min a corner (tt, ss, ff) | Wall in the whole run, min (tt, ss, ff) |
|---|---|---|---|
| tuning | command, 32 band runs | 17.1, 20.4, 13.6 | 23.3, 27.2, 21.0 |
| centring | command | 8.5, 7.1, 9.0 | 15.4, 14.3, about 2 |
| ring_start | deck | about the wall time | 6.9, 5.7, 7.0 |
| charge_pump | deck | about the wall time | 0.1, 0.1, 0.2 |
| bias | deck | about the wall time | 2.1, 1.8, 1.8 |
| pfd | command | not printed | 12.6, 12.3, 13.6 |
| divider | command | not printed | 27.6, 27.7, 26.7 |
| detector | command | not printed | over 30 at each corner (timed out) |
| standby | deck, tt only | about the wall time | 7.0 (failed, see below) |
| model | command | 17.0, 16.6, 18.6 (ngspice plus Python) | 22.7, 22.8, 25.2 |
| loop | command, three runs in parallel | 51.4, 50.0, 91.0 (ff at 2 ps steps) | 33.5, 33.0, 58.6 (single-bench runs, two workers) |

The loop bench is the longest at ff. Its three runs (the settling run, the whole top started 100 ps early, and the whole top started in lock) go in parallel after a short run that finds where the first fb edge lands, and at ff every transistor run starts at a 2 ps step because 4 ps stalls in the kit cells' extracted nets. At ff the bench took 91 CPU minutes and 58.6 minutes wall with two workers on a loaded machine (ff loop run); with its default four workers its wall time is the align run plus its longest run, about 35 minutes. The model bench takes 17 to 19 CPU minutes a corner (about 13 of ngspice for the characterisation and the jitter runs, 4 of Python for the drift and band-step cases), and the planted fault reruns it at every corner. The whole run above used 402 CPU minutes and took 90 minutes wall (64 for the benches, 25 for the fault's reruns of the model bench) with the loop bench failing early. With the loop bench run whole, `.ci/run` is estimated at 80 to 90 minutes on eight cores, far over the 30-minute aim and within CI's two-hour limit. The cuts still to make are the model bench (17 to 19 CPU minutes a corner against 10) and the loop bench's two ten-cycle runs of the whole top at ff.

`make single` runs the whole lock at tt on transistors in one run, outside CI. Run once on the working tree of commit 8ae0be7 (schematic, band 8, pump code 8), it locked from 138.4 ps to 0.74 ps, under 5 ps after 89.6 ns, with count error 0, the first correction the right way (fb late, vctrl up 11.4 mV), −87.9 dBc of spur and 0.888 mW over its settled last ten cycles. It took 109 CPU minutes for the lock run and 115 in all, and 156 minutes wall on a machine running the whole run beside it. Its settling and static error (−0.72 ps against −1.24 ps in the settling run at tt) are a second check of the two-run form and of the model.

## Use

Two commands do everything, from a clone with the kit at `$PDK_ROOT/asap7`. Each builds the Python environment in `.venv` first (numpy, scipy, pytest and matplotlib from PyPI).

| Command | What it does |
|---|---|
| `make lock` | the main job: the loop bench at the typical corner (the settling run from preset codes and vctrl with a 250 ps phase error, and the whole top on transistors started 100 ps early and started in lock, with the model compared against both), printing its figures |
| `make check` | the unit tests, then `signoff run` on every configuration in signoff/, then the open items in signoff/pending |

`bash .ci/run` installs what the project uses (make and python3-venv from Debian) and runs `make check`. `make corners`, `make single`, `make reference` and `make plots` are longer or narrower runs outside CI.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice and the ASAP7 kit. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in signoff/pending, which CI prints.

## Layout

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top spice/quadclock.sp |
| benches/ | bench scripts and decks, the shared deck pieces (decks.py), the block measurements the model needs (characterise.py), the jitter runs (noise_runs.py), the ngspice runner and the measurement code |
| model/ | the edge-by-edge loop model, one module a block, with its small-signal and noise parts |
| signoff/ | the locked limits, the project's configuration (cells, benches, own rows, faults) and the open items |
| tests/ | unit tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design failures, plots and their generator |
