# quadclock

quadclock is a quadrature clock generator for the quarter-rate transmitter of a serial link on the ASAP7 predictive FinFET kit. It makes four phases 90° apart from 3.75 to 5.0 GHz out of a 312.5 MHz reference, with an integer-N charge-pump PLL (N = 12 to 16). The phase detector is a tri-state PFD with a short reset path, so its valid range ±(2π − Δ) stays close to a full cycle and large errors during lock and relock are corrected without cycle slips. The oscillator is a four-stage pseudo-differential ring with a 5-bit capacitor bank, tuned by vctrl and, slowly, by vcentre from an OTA-C integrator that keeps vctrl at mid-window while supply and temperature drift. Each output phase has a trimmed delay cell and a cross-coupled buffer pair. Control logic in SystemVerilog, clocked from the reference, finds the band, sets the pump code from the measured K_v, closes the loop, judges lock with a lock detector, follows drift through a vcentre monitor, trims the phase spacing and runs standby with refresh. Supply is 0.7 V ±5 %, junction temperature −40 to 125 °C.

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

The table is that of the last whole sign-off run: `bash .ci/run` on a clean clone of commit 86bb925 with an empty HOME, which ran `make test` (732 passed) and `signoff run signoff/quadclock.toml`, with the two mismatch rows from the ten-seed run outside CI. Of the worst figures, only the duty cycle's differs from the release run of commit 9e3968f, where it was 0.9594 % at ss before the trim bench took its final codes alone. It gives the worst figure of each row over the corners tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, R +20 %, C +10 %) and ff (0.735 V, −40 °C, R −20 %, C −10 %), as signoff printed it in its spec table (doc/results_table.py turns that table into the one below). Figures of transistor benches are from hand-written SPICE with 0.15 fF on each local net. Nothing analog is drawn, and the datasheet gives every row again with the wire loads doubled, and at the crossings. Rows whose figure names the model bench are from the loop model with its parameters measured on the schematic at the same corner, and signoff calls them met on the schematic because that is the netlist they were measured on. Jitter is an estimate from .noise and the impulse sensitivity. The logic rows are from the RTL in Icarus around the model with the tt parameters, and from the routed logic of the OpenROAD flow timed at the slow and fast corners with a 5 % derate.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| coverage_low | at most 3.75 | 3.6121 | GHz | ff | met on the schematic |
| coverage_high | at least 5 | 5.6203 | GHz | ss | met on the schematic |
| band_overlap | at least 25 | 62.818 | % | ss | met on the schematic |
| lock_typical | at most 5 | 1.2771 | ps | tt | met on the schematic |
| lock_corners | at most 5 | 3.532 | ps | ff | met on the schematic |
| lock_start | at least 200 | 242.4 | ps | ff | met on the schematic |
| lock_count | at most 0 | 0 |  | tt | met on the schematic |
| lock_sign | at most 0 | 0 |  | tt | met on the schematic |
| model_agreement | at most 20 | 16.028 | % | tt | met on the schematic |
| reference_spur | at most -30 | -62.46 | dBc | ss | met on the schematic |
| power_active | at most 20 | 0.90801 | mW | tt | met on the schematic |
| power_standby | at most 2 | 0.029385 | mW | tt | met on the schematic |
| bandwidth | at least 8, at most 24 | 17.828 | MHz | ff | met on the schematic |
| phase_margin | at least 55 | 58.986 | deg | ff | met on the schematic |
| relock | at most 200 | 198.4 | ns | ss | met on the schematic |
| relock_stretch | at most 100 | 198.4 | ns | ss | missed on the schematic (stretch) |
| cold_lock | at most 3 | 1.616 | us | tt | met on the schematic |
| jitter | at most 5 | 2.7482 | ps | ss | met on the schematic |
| jitter_stretch | at most 4 | 2.0069 | ps | tt | met on the schematic (stretch) |
| phase_spacing | at most 2 | 1.627 | deg | tt | met on the schematic |
| duty_cycle | at most 1 | 0.9698 | % | ss | met on the schematic |
| phase_spacing_mismatch | at most 2 | 2.83 | deg | tt | missed on the schematic in `make mismatch`, outside CI (pending) |
| duty_cycle_mismatch | at most 1 | 1.50 | % | tt | missed on the schematic in `make mismatch`, outside CI (pending) |
| logic_bench | at most 0 | 0 |  | tt | met |
| logic_reset | at most 0 | 0 |  | tt | met |
| logic_setup | at least 0 | 0.10739 | ns | tt | met |
| logic_hold | at least 0 | 0.020265 | ns | tt | met |
| logic_routing | at most 0 | 0 |  | tt | met |
| detector_decisions | at most 0 | 0 |  | tt | met on the schematic |
| divider_count | at most 0 | 0 |  | tt | met on the schematic |
| divider_first_edge | at most 0.5 | 0.0029 | UI | ss | met on the schematic |
| counter_count | at most 0 | 0 |  | tt | met on the schematic |
| centring_range | at least 13 | 16.613 | % | ss | met on the schematic |
| kv_flatness | at most 15 | 13.953 | % | ss | met on the schematic |
| band_step | at most 6 | 4.847 | % | ss | met on the schematic |
| band_span | at least 8 | 12.062 | % | ss | met on the schematic |
| pfd_reset | at least 30, at most 60 | 33.064 | ps | ff | met on the schematic |
| pfd_delta | at most 0.12 | 0.10927 | rad | ss | met on the schematic |
| pfd_dead_zone | at most 1 | 0 | ps | tt | met on the schematic |
| pfd_range | at least 6.163 | 6.2012 | rad | ss | met on the schematic |
| ring_start_parked | at most 10 | 3.381 | ns | ss | met on the schematic |
| ring_start_ramp | at most 10 | 3.4416 | ns | ss | met on the schematic |
| cp_mismatch | at most 10 | 0.91404 | % | ss | met on the schematic |
| bias_start | at most 100 | 0 | ns | tt | met on the schematic |
| centring_crossover | at most 0.01 | 0.0032059 |  | ff | met on the schematic |
| drift_error | at most 5 | 4.032 | ps | ff | met on the schematic |
| drift_band_steps | at most 0 | 0 |  | tt | met on the schematic |
| band_step_slips | at most 0 | 0 |  | tt | met on the schematic |
| lock_window | at least 10, at most 40 | 33.538 | ps | ss | met on the schematic |
| lock_false_flags | at most 0 | 0 |  | tt | met on the schematic |
| lock_missed_flags | at most 0 | 0 |  | tt | met on the schematic |
| monitor_high_error | at least -5, at most 5 | 0 | mV | tt | met on the schematic |
| monitor_low_error | at least -5, at most 5 | 0 | mV | tt | met on the schematic |
| monitor_current | at most 5 | 3.4341 | uA | ff | met on the schematic |
| lock_detector_current | at most 2 | 0.97807 | uA | ff | met on the schematic |
| logic_latches | at most 0 | 0 |  | tt | met |
| logic_multi_driven | at most 0 | 0 |  | tt | met |

In that run 53 of the 55 rows were met, the logic's flow rows among them (0.107 ns of setup and 0.020 ns of hold slack, no routing violation), and all four planted faults were caught. The two rows that failed are the mismatch rows, whose ten-seed run (`make mismatch`, about 20 CPU minutes a seed) is kept out of CI for its time. They miss after three recorded attempts (2.83° and 1.50 % worst; see the datasheet's trim section and the design failures) and stand in signoff/pending. The run took 4291 s from the install to the verdict, of which the spec part took 3429 s and the faults 816 s. relock at ss (198.4 ns at N = 15, through the logic's own standby exit) has 1.6 ns of margin. The stretch row relock_stretch is missed. Standby power is the schematic in standby with the monitor's string on; with the refresh and the logic added as estimates it is at most 0.37 mW at tt.

### Open at release

`signoff run signoff/quadclock.toml --release` was run once, on a clean clone of commit 9e3968f. A release lets nothing stand open, so its spec check failed on the two rows that stand in signoff/pending:

| Item | Best figure | Limit | Why it is open |
|---|---|---|---|
| spec:phase_spacing_mismatch | 2.83° worst of ten seeds at tt | 2° | missed after three recorded attempts; the phase detector's per-pin inverters and switches, which the swap cannot cancel, move the trim's target by up to 2.2 ps |
| spec:duty_cycle_mismatch | 1.50 % worst of ten seeds at tt | 1 % | missed after three recorded attempts; the trim load slows both edges of its node, so a delay cell that trims the rising edge alone is needed |

Both rows need out_of_reach records in the locked limits before a release can pass. Its lock check passed and every other spec row was met. Its planted faults were still running when this was written. In a separate `signoff run --only faults` on commit 6339794, the patched runs of lock_detector_tap and logic_neighbour failed their rows; filter_resistor and flow_period_ns had not finished. The flow fault was also run by `signoff sim` of the flow bench on a patched copy, where logic_setup failed at −1.198 ns (and logic_hold at −0.005 ns).

The project's own open items, outside the specification's rows, are in signoff/pending too: the rows that fail with the wire loads doubled (the PFD's reset pulse and the lock detector's window at ss, duty at ss, the standby deck's operating point at tt and ff, model agreement at tt) and at the crossings (K_v flatness at ss cold and with ff devices and slow passives, three decks without an operating point). The datasheet gives each with its figure.

The datasheet (doc/datasheet.rst) gives every figure at every corner, the loop gain for every N, cold lock and relock through the logic, the drift cases, the jitter by source, the trim and the logic's cases.

## Benches and CPU time

CI aims at 30 minutes on eight cores. The table gives each bench's own CPU minutes a corner, as the bench prints them (a deck bench and the block benches print none), and its wall minutes, both from `bash .ci/run` on a clean clone of commit 86bb925 with nothing beside it, where signoff ran eight bench corners at a time on eight cores.

| Bench | Kind | CPU min a corner (tt, ss, ff) | Wall in the CI run, min (tt, ss, ff) |
|---|---|---|---|
| tuning | command, 32 band runs | not printed | 14.8, 17.5, 13.1 |
| centring | command | not printed | 6.7, 6.3, 7.2 |
| ring_start | deck | not printed | 2.7, 2.4, 2.5 |
| charge_pump | deck | not printed | under 0.1 at each |
| bias | deck | not printed | 0.3, 0.2, 0.3 |
| pfd | command | not printed | 6.7, 6.6, 4.1 |
| divider | command | not printed | 9.5, 9.4, 9.8 |
| detector | command | not printed | 17.5, 16.5, 16.9 |
| standby | deck, tt only | not printed | 5.4 |
| monitors | command | 2.4, 2.4, 3.3 | 1.5, 1.7, 2.0 |
| trim | command, one process, the final codes alone | 18.1, 17.2, 20.4 (33.1, 32.8, 38.3 in the release run, with the decisions one LSB either side in a second process) | 32.0, 30.2, 36.2 |
| model | command (ngspice, then the model and the logic) | 12.3, 11.9, 13.5 (ngspice 10.6, 9.9, 11.3) | 14.3, 15.6, 16.1 |
| loop | command, three runs in parallel | 37.3, 35.4, 64.1 | 30.2, 28.5, 47.8 |
| logic | command, no corner, three Icarus runs | 1.6 | 1.2 |
| flow | command, no corner: the OpenROAD flow on four cores, then timing and power | 23.3 | 16.2 |
| doubled wire (`make doubled`, outside CI) | every bench above but logic and flow at tt, ss and ff with 0.3 fF | not summed | about 150 for the whole run on commit 71bec78, beside the crossings (a load of 16 to 23) |
| crossings (`make crossings`, outside CI) | ten block benches at each of four crossings | 91 for ss cold, 104 for ff hot at 0.665 V | 134 and 161, run beside each other and the doubled run |
| trim_decisions | command, two processes, outside CI (`make decisions`): the trim bench with the decisions one LSB either side of the codes found | 21.3 at tt on commit 6194200, with the figures of the earlier bench (1.627°, 0.249 %, 2 of 24 decisions against the search) | 16.7 at tt alone |
| trim_mismatch | command, ten seeds in five workers, tt only, outside CI (`make mismatch`) | 192 for the ten in the first attempt, 20.8 for seed 5 alone in the third | 112 for the third attempt, beside the whole run |

The spec part of the release run of 9e3968f took 123 minutes (7382 s) of wall time, with the doubled-wire run finishing and the crossings beside it for its first hour and a half (a load of 14 to 23), and its planted faults ran after it. The whole run of a480a3b took 110 minutes for its spec part and 20 for the faults, and the run before, of 646d25e, 85 minutes for its spec part with nothing beside it. All are far over the 30-minute aim, and the flow bench and its planted fault now add to it. CI on commit 1bff00d ran out of its 7200 s: the spec part took 5392 s and the planted faults had not ended (see the design failures). With the trim bench's final codes alone, the flow on four cores and the longest benches started first, `bash .ci/run` on a clean clone of commit 86bb925 took 4291 s with nothing beside it (spec 3429 s, faults 816 s), still more than twice the aim. The loop bench at ff is the longest (85.2 CPU minutes and 84 minutes wall in the release run, its transistor runs at 2 ps). Run alone at each corner on commit 1bff00d, with other runs beside it (a load of about 4 to 12), it took 40.2, 38.1 and 55.4 CPU minutes at tt, ss and ff, of which the early and in-lock runs of the whole top took 13.3 and 13.1, 12.5 and 12.3, and 18.9 and 18.2, the settling run 6.8, 6.8 and 10.1, and the two align runs 6.0, 5.6 and 7.4. The ten bench commands of the blocks (tuning, detector, divider, pfd, centring, ring_start, monitors, standby, bias and charge_pump) took 55 CPU minutes together at tt. One detector decision on the delay cells, buffers and detector takes about 45 CPU seconds, so the trim bench still costs 16 to 18 CPU minutes a corner alone and 17 to 20 in CI against its budget of 10, now that it takes its final decisions at the codes found alone, and the ten-seed mismatch run (about 200 CPU minutes against a budget of 40) runs outside CI. In the CI run of 86bb925 the model bench took 12 to 14 CPU minutes a corner against 10, the loop bench 48 minutes of wall time at ff against 25, the flow 16 minutes against 15, and the logic bench 1.6 CPU minutes against 3.

`make single` runs the whole lock at tt on transistors in one run, outside CI. Run once on the working tree of commit 8ae0be7 (schematic, band 8, pump code 8), it locked from 138.4 ps to 0.74 ps, under 5 ps after 89.6 ns, with count error 0, the first correction the right way (fb late, vctrl up 11.4 mV), −87.9 dBc of spur and 0.888 mW over its settled last ten cycles. It took 109 CPU minutes for the lock run and 115 in all, and 156 minutes wall on a machine running the whole run beside it. Its settling and static error (−0.72 ps against −1.24 ps in the settling run at tt) are a second check of the two-run form and of the model.

## Use

Two commands do everything, from a clone with the kit at `$PDK_ROOT/asap7`. Each builds the Python environment in `.venv` first (numpy, scipy, pytest, matplotlib and cocotb from PyPI). Icarus Verilog and yosys come from the machine, as ngspice does.

| Command | What it does |
|---|---|
| `make lock` | the main job: the loop bench at the typical corner (the settling run from preset codes and vctrl with a 250 ps phase error, and the whole top on transistors started 100 ps early and started in lock, with the model compared against both), printing its figures |
| `make check` | the unit tests, then `signoff run` on every configuration in signoff/, then the open items in signoff/pending |

`bash .ci/run` installs what the project uses (make and python3-venv from Debian), checks that ngspice, Icarus, yosys, OpenROAD with its flow and signoff are on the machine, and runs `make check`. `make corners`, `make single`, `make reference`, `make mismatch`, `make decisions`, `make doubled`, `make crossings`, `make flow` and `make plots` are longer or narrower runs outside CI.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, Icarus Verilog, yosys, OpenROAD with its stock flow (ORFS, at $FLOW_HOME) and the ASAP7 kit. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in signoff/pending, which CI prints.

## Layout

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top spice/quadclock.sp |
| flow/ | the logic's OpenROAD flow: its script, config.mk, the ps SDC, the step after the clock tree and the timing script |
| benches/ | bench scripts and decks, the shared deck pieces (decks.py), the block measurements the model needs (characterise.py), the jitter runs (noise_runs.py), the ngspice runner and the measurement code |
| model/ | the edge-by-edge loop model, one module a block, with its small-signal and noise parts and the trim's detector model |
| rtl/ | the control logic in SystemVerilog, one module a file, top quadclock_logic |
| tb/ | the logic's cocotb bench around the model, its reset test, the trim search alone, and the cold lock and relock runs that the model bench calls; tb/params_tt.json holds the model bench's tt parameters (written by the model bench at tt on commit baf1f74) |
| signoff/ | the locked limits, the project's configuration (cells, benches, own rows, faults), the mismatch run's configuration outside CI (signoff/extra/) and the open items |
| tests/ | unit tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design failures, plots and the generators of the plots and of the results table |
