# quadclock

quadclock is a quadrature clock generator for the quarter-rate transmitter of a serial link on the ASAP7 predictive FinFET kit. It makes four phases 90° apart from 3.75 to 5.0 GHz out of a 312.5 MHz reference, with an integer-N charge-pump PLL (N = 12 to 16). The phase detector is a tri-state PFD with a short reset path, so its valid range ±(2π − Δ) stays close to a full cycle and large errors during lock and relock are corrected without cycle slips. The oscillator is a four-stage pseudo-differential ring with a 5-bit capacitor bank, tuned by vctrl and, slowly, by vcentre from an OTA-C integrator that keeps vctrl at mid-window while supply and temperature drift. Each output phase has a delay cell that trims its rising edge alone, in a pair whose latch makes each fall follow the partner's rise, and an output buffer that trims its falling edge alone against a duty sensor of its pair. Control logic in SystemVerilog, clocked from the reference, finds the band, sets the pump code from the measured K_v, closes the loop with a fast gear (pump doubled and R cut by a switch) for its first 64 cycles, judges lock with a lock detector, follows drift through a vcentre monitor, trims the phase spacing and then the duty, raises ready once locked and trimmed, and runs standby with refresh. Supply is 0.7 V ±5 %, junction temperature −40 to 125 °C.

```
 ref ──►┌─────┐ up  ┌──────┐ vctrl ┌────────────────────┐ p0,p90,p180,p270 ┌────────────┐   ┌─────────┐
        │ PFD │────►│  CP  │──┬───►│ 4-stage pseudo-diff│─────────────────►│ delay pairs│──►│ buffers │──► out0..3
 fb ───►│     │ dn  │ icode│  │    │ ring, band[4:0]    │                  │ rise trim  │   │fall trim│
        └─────┘────►└──────┘  │    └──▲──────┬──────────┘                  └────────────┘   └────┬────┘
           ▲                ┌─┴──────┐│      │ p0 (buffered)               ┌──────────────┐      │
           │                │ filter ││ ┌────▼─────┐   ┌──────────┐        │ phase det.   │◄─────┤
           └────────────────│ R C1 C2││ │ TSPC /2/3│──►│ /6../8   │── fb   │ (select,swap)│── decision
                            └───┬────┘│ └────┬─────┘ mc└──────────┘        └──────────────┘      │
       bias (beta multiplier)   │     │      └──► ripple counter ── count[9:0]  ┌──────────────┐ │
                            ┌───▼─────┴──┐                                      │ duty sensors │◄┘
                            │ centring   │ vcentre, slow second tuning input    │ (side, swap) │── duty decisions
                            │ OTA-C      │                                      └──────────────┘
                            └────────────┘
```

## Results

Commit 4d71a41 added the fast gear, vcentre's keepers, the timing chains sized against the wire and the repaired logic, with new rows (gear_step, cp_mismatch_fast, vcentre_held_leakage, pfd_reset_wire2, pfd_delta_wire2, lock_window_wire2, phase_margin_gear, relock_model, jitter_kv_agreement and logic_unconstrained) and relock over more cases. Their figures from bench runs on that commit's files are in the datasheet ("Fast gear, vcentre hold and timing chains" and "Loop model"), and the rows that missed then (relock and relock_model at ff, phase_margin_gear at ff) are met since commit d776a46 in the model bench's runs of its working tree at each corner (a new centring stage in the ring and C2 at 50 fF; design failures, "The ring's K_v collapsed with vcentre at the monitor's low threshold" and "The fast gear's phase margin at ff"); the verdict stays SIGNOFF OPEN while signoff/pending lists parts not built. The table gives the worst figure of each row over the corners tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, R +20 %, C +10 %) and ff (0.735 V, −40 °C, R −20 %, C −10 %), in the form of signoff's spec table (doc/results_table.py turns that table into the one below), from `bash .ci/run` on a clean clone of commit 3af8387 with an empty HOME and nothing beside it on the machine's eight cores. It ended in SIGNOFF PASS: 790 unit tests passed, 55 of 55 rows met and all four planted faults caught, in 3664 s from the install to the verdict (spec 3079 s, faults 557 s, 434 CPU minutes in all). The two mismatch rows take seeds 1 and 2 in CI; over ten seeds (`make mismatch` on commit 533453d, whose circuits and benches 3af8387 keeps apart from the standby deck's start) both are met on every seed, as the status column says. Figures of transistor benches are from hand-written SPICE with 0.15 fF on each local net. Nothing analog is drawn, and the datasheet gives every row again with the wire loads doubled, and at the crossings. Rows whose figure names the model bench are from the loop model with its parameters measured on the schematic at the same corner, and signoff calls them met on the schematic because that is the netlist they were measured on. Jitter is an estimate from .noise and the impulse sensitivity. The logic rows are from the RTL in Icarus around the model with the tt parameters, and from the routed logic of the OpenROAD flow timed at the slow and fast corners with a 5 % derate.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| coverage_low | at most 3.75 | 3.6177 | GHz | ff | met on the schematic |
| coverage_high | at least 5 | 5.6242 | GHz | ss | met on the schematic |
| band_overlap | at least 25 | 62.792 | % | ss | met on the schematic |
| lock_typical | at most 5 | 1.5916 | ps | tt | met on the schematic |
| lock_corners | at most 5 | 3.5537 | ps | ff | met on the schematic |
| lock_start | at least 200 | 242.37 | ps | ff | met on the schematic |
| lock_count | at most 0 | 0 |  | tt | met on the schematic |
| lock_sign | at most 0 | 0 |  | tt | met on the schematic |
| model_agreement | at most 20 | 12.122 | % | tt | met on the schematic |
| reference_spur | at most -30 | -54.664 | dBc | ss | met on the schematic |
| power_active | at most 20 | 0.90027 | mW | tt | met on the schematic |
| power_standby | at most 2 | 0.031063 | mW | tt | met on the schematic |
| bandwidth | at least 8, at most 24 | 17.923 | MHz | ff | met on the schematic |
| phase_margin | at least 55 | 58.982 | deg | ff | met on the schematic |
| relock | at most 200 | 195.2 | ns | ss | met on the schematic |
| relock_stretch | at most 100 | 195.2 | ns | ss | missed on the schematic (stretch) |
| cold_lock | at most 3 | 1.6064 | us | tt | met on the schematic |
| jitter | at most 5 | 2.917 | ps | ss | met on the schematic |
| jitter_stretch | at most 4 | 2.238 | ps | tt | met on the schematic (stretch) |
| phase_spacing | at most 2 | 0.7722 | deg | ff | met on the schematic |
| duty_cycle | at most 1 | 0.2555 | % | tt | met on the schematic |
| phase_spacing_mismatch | at most 2 | 1.279 | deg | tt | met on the schematic at seeds 1 and 2, and over ten seeds in `make mismatch` (1.88) |
| duty_cycle_mismatch | at most 1 | 0.2058 | % | tt | met on the schematic at seeds 1 and 2, and over ten seeds in `make mismatch` (0.55) |
| logic_bench | at most 0 | 0 |  | tt | met |
| logic_reset | at most 0 | 0 |  | tt | met |
| logic_setup | at least 0 | 0.10949 | ns | tt | met |
| logic_hold | at least 0 | 0.01802 | ns | tt | met |
| logic_routing | at most 0 | 0 |  | tt | met |
| detector_decisions | at most 0 | 0 |  | tt | met on the schematic |
| divider_count | at most 0 | 0 |  | tt | met on the schematic |
| divider_first_edge | at most 0.5 | 0.0029 | UI | ss | met on the schematic |
| counter_count | at most 0 | 0 |  | tt | met on the schematic |
| centring_range | at least 13 | 16.633 | % | ss | met on the schematic |
| kv_flatness | at most 15 | 13.953 | % | ss | met on the schematic |
| band_step | at most 6 | 4.8519 | % | ss | met on the schematic |
| band_span | at least 8 | 12.08 | % | ss | met on the schematic |
| pfd_reset | at least 30, at most 60 | 33.064 | ps | ff | met on the schematic |
| pfd_delta | at most 0.12 | 0.10927 | rad | ss | met on the schematic |
| pfd_dead_zone | at most 1 | 0 | ps | tt | met on the schematic |
| pfd_range | at least 6.163 | 6.2012 | rad | ss | met on the schematic |
| ring_start_parked | at most 10 | 3.3801 | ns | ss | met on the schematic |
| ring_start_ramp | at most 10 | 3.4404 | ns | ss | met on the schematic |
| cp_mismatch | at most 10 | 0.91404 | % | ss | met on the schematic |
| bias_start | at most 100 | 0 | ns | tt | met on the schematic |
| centring_crossover | at most 0.01 | 0.0031599 |  | ff | met on the schematic |
| drift_error | at most 5 | 4.1702 | ps | ff | met on the schematic |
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

The whole run of 86bb925 met 53 of the 55 rows and missed the two mismatch rows over ten seeds (2.83° and 1.50 %). With the one-edge delay cells, the duty sensors and trim, the detector's front end inside the swap and its comparator and integrators enlarged, CI runs seeds 1 and 2 as two parallel workers, and `make mismatch` over ten seeds on commit 533453d meets both rows on every seed, 1.88° and 0.55 % worst (datasheet, "Mismatch"). The plan's trim step (at most 0.25 ps at ff) and range (±8 ps at ss) are not met either: 0.50 ps and 3.91 ps (signoff/pending, trim_lsb_range), though phase_spacing and duty_cycle are met at every corner. relock at ss (195.2 ns at N = 15, through the logic's own standby exit) has 4.8 ns of margin. The stretch row relock_stretch is missed. Standby power is the schematic in standby with the monitor's string on; with the refresh and the logic added as estimates it is at most 0.37 mW at tt.

### Open at release

`signoff run signoff/quadclock.toml --release` was last run on a clean clone of commit 9e3968f, where its spec check failed on the two mismatch rows (2.83° and 1.50 % worst of ten seeds), its lock check passed and every other row was met. With the present design CI meets both on seeds 1 and 2 and `make mismatch` meets both on all ten seeds; no release run of it has been made. In a separate `signoff run --only faults` on commit 6339794, the patched runs of lock_detector_tap and logic_neighbour failed their rows; filter_resistor and flow_period_ns had not finished. The flow fault was also run by `signoff sim` of the flow bench on a patched copy, where logic_setup failed at −1.198 ns (and logic_hold at −0.005 ns).

The project's own open items, outside the specification's rows, are in signoff/pending too: the plan's trim step and range, model agreement with the wire loads doubled at tt, the crossings (not run on the present ring; on the earlier ring, K_v flatness at ss cold and with ff devices and slow passives, two noise decks without an operating point), the divider's edges in the jitter estimate, the slower vcentre preset, the resistor-set tuning stage that was tried and not landed, and the spread-spectrum mode. The datasheet gives each with its figure.

The datasheet (doc/datasheet.rst) gives every figure at every corner, the loop gain for every N, cold lock and relock through the logic, the drift cases, the jitter by source, the trim and the logic's cases.

## Benches and CPU time

CI aims at 30 minutes on eight cores. The table gives each bench's own CPU minutes a corner, as the bench prints them (a deck bench and the block benches print none), and its wall minutes from the start of its first run to its last file, both from `bash .ci/run` on a clean clone of commit 3af8387 with nothing beside it, where signoff ran eight bench corners at a time on eight cores (a load of 12 to 16 for most of the spec part, so a bench's wall time is much more than its CPU time).

| Bench | Kind | CPU min a corner (tt, ss, ff) | Wall in the CI run, min (tt, ss, ff) |
|---|---|---|---|
| tuning | command, 32 band runs | not printed | 13.2, 10.8, 12.2 |
| centring | command | not printed | 4.9, 3.4, 5.1 |
| ring_start | deck, at a 1 ps step since commit 6b06dc3 | not printed; 4.4 and 4.2 at tt and ss (user time of `signoff sim` alone on 6b06dc3) | 5.0, 4.2, 4.6 |
| charge_pump | deck | not printed | under 0.1 at each |
| bias | deck | not printed | 0.2 at each |
| pfd | command | not printed | 2.9 at each |
| divider | command | not printed | 4.0, 4.5, 4.4 |
| detector | command, at a 1.5 ps largest step since commit 533453d | not printed | 12.0, 10.8, 11.9 |
| standby | deck, tt only, from its initial state at a 2 ps step since commit 3af8387 | not printed; the deck took 6.4 minutes by hand beside seven other runs | 12.5 |
| monitors | command | 1.3, 1.4, 1.8 | 1.0 at each |
| trim | command, one process: the spacing and duty steps, the sensors' flip points, the logic's whole trim and the final codes | 23.6, 17.6, 25.3 (budget 10) | 37.1, 29.2, 38.1 |
| trim_mismatch | command, seeds 1 and 2 as two workers, tt only | 41.3 for the two (budget 40) | 33.1 |
| model | command (ngspice, then the model and the logic) | 8.2, 6.0, 7.7 | 11.6, 8.0, 9.2 |
| loop | command, three runs in parallel | 39.0, 21.0, 39.1 | 32.1, 17.0, 30.0 |
| logic | command, no corner, three Icarus runs | 0.9 | 0.6 |
| flow | command, no corner: the OpenROAD flow on four cores, then timing and power | 14.3 | 9.4 |
| doubled wire (`make doubled`, outside CI) | every bench above but logic and flow at tt, ss and ff with 0.3 fF | not summed | about 150 for the whole run on commit 71bec78, beside the crossings (a load of 16 to 23) |
| crossings (`make crossings`, outside CI) | ten block benches at each of four crossings | 91 for ss cold, 104 for ff hot at 0.665 V | 134 and 161, run beside each other and the doubled run |
| gear_shift | deck, new with the fast gear: the filter released from each preset tap and gear dropped | 1.6, 1.6, 1.5 (user time of `signoff sim` alone on the working tree before 4d71a41, beside other runs) | 1.9, 1.8, 1.7 in those runs |
| monitors, pfd, centring, model, logic and flow after 4d71a41's changes | the doubled-wire runs inside monitors and pfd, nine held vcentre copies in centring, the gear, both droops and the new relock and jitter runs in model, the new logic cases | monitors 1.9, 2.0, 3.0; pfd 3.7, 4.1, 4.0; centring 4.9, 4.3, 6.7; model 16.5, 10.3, 18.2 (ngspice and Python); logic 1.3; flow 14.9 (each run alone on the working tree beside other runs, a load of 6 to 10) | not measured in CI |
| trim_decisions | command, two processes, outside CI (`make decisions`): the trim bench with the decisions one LSB either side of the codes found | 21.3 at tt on commit 6194200, with the figures of the earlier bench (1.627°, 0.249 %, 2 of 24 decisions against the search) | 16.7 at tt alone |
| trim_mismatch, ten seeds | command, ten seeds in five workers, tt only, outside CI (`make mismatch`) | 219.2 for the ten on commit 533453d, 21.9 a seed (aim 15) | 53.6, beside the detector bench at three corners for its first 20 minutes |

The spec part of the release run of 9e3968f took 123 minutes (7382 s) of wall time, with the doubled-wire run finishing and the crossings beside it for its first hour and a half (a load of 14 to 23), and its planted faults ran after it. The whole run of a480a3b took 110 minutes for its spec part and 20 for the faults, and the run before, of 646d25e, 85 minutes for its spec part with nothing beside it. All are far over the 30-minute aim, and the flow bench and its planted fault now add to it. CI on commit 1bff00d ran out of its 7200 s: the spec part took 5392 s and the planted faults had not ended (see the design failures). With the trim bench's final codes alone, the flow on four cores and the longest benches started first, `bash .ci/run` on a clean clone of commit 86bb925 took 4291 s with nothing beside it (spec 3429 s, faults 816 s), still more than twice the aim. The loop bench at ff is the longest (85.2 CPU minutes and 84 minutes wall in the release run, its transistor runs at 2 ps). Run alone at each corner on commit 1bff00d, with other runs beside it (a load of about 4 to 12), it took 40.2, 38.1 and 55.4 CPU minutes at tt, ss and ff, of which the early and in-lock runs of the whole top took 13.3 and 13.1, 12.5 and 12.3, and 18.9 and 18.2, the settling run 6.8, 6.8 and 10.1, and the two align runs 6.0, 5.6 and 7.4. The ten bench commands of the blocks (tuning, detector, divider, pfd, centring, ring_start, monitors, standby, bias and charge_pump) took 55 CPU minutes together at tt. One detector decision on the delay cells, buffers and detector takes about 45 CPU seconds, so the trim bench still costs 16 to 18 CPU minutes a corner alone and 17 to 20 in CI against its budget of 10, now that it takes its final decisions at the codes found alone, and the ten-seed mismatch run (about 200 CPU minutes against a budget of 40) runs outside CI. In the CI run of 86bb925 the model bench took 12 to 14 CPU minutes a corner against 10, the loop bench 48 minutes of wall time at ff against 25, the flow 16 minutes against 15, and the logic bench 1.6 CPU minutes against 3. CI on a clean clone of commit b6fad0f took 5879 s with nothing beside it (spec 5078 s, faults 762 s), with the trim bench at 30 to 43 CPU minutes a corner and the trim bench at ff ending the spec part after 65 minutes of wall time. CI on a clean clone of commit 3af8387, with the larger detector and the same benches otherwise, took 3664 s (spec 3079 s, faults 557 s), less than the 4291 s of 86bb925 before the seed workers were added, with every bench that prints its CPU time at 46 to 77 % of its figure in the run of b6fad0f at a similar load; the two runs differ more than their designs do, so a single run's time here is only good to some tens of percent. In the run of 3af8387 the trim benches started 12 to 13 minutes in and the trim bench at ff ended the spec part after 38 minutes of wall time, two minutes after the last block bench. The whole run used 434 CPU minutes against the aim of 240, so cutting CPU time remains open.

`bash .ci/run` on a clean clone of commit 6bb1933, with a few bench runs beside it at the start, took 4130 s for its spec part and 849 s for its planted faults, against 3079 and 557 s for 3af8387. The loop bench took 50.5, 27.3 and 48.4 CPU minutes at tt, ss and ff (46.4, 21.5 and 36.3 wall), because the whole top now stalls at a 4 ps step at tt as well, the model bench 19.3, 10.7 and 19.6 (20.9, 13.4 and 20.6 wall), the trim bench 29.1, 20.9 and 32.1, trim_mismatch 50.9, the monitors bench 2.0, 2.1 and 3.0, the flow 15.3 and the logic bench 1.4. That run failed on three things, all mended after it and rerun alone: the pfd bench and the gear_shift deck found no operating point at ff, the planted filter fault made the model bench stop instead of failing its bandwidth row, and (once the first was mended) the model bench's pump sweep at ff stopped at code 31 (see the design failures). Cutting CI's CPU time remains open.

With the ring's new centring stage and C2 at 50 fF (commits d776a46 and 26c7099), each bench run alone with `signoff sim` beside other runs (a load of 8 to 20) printed: the loop bench 48.1 and 46.9 CPU minutes at tt and ff (23.4 and 20.1 wall) and 24.6 at ss in the stopped CI run of d776a46 (19.7 wall); the model bench 15.4, 10.3 and 18.7 CPU minutes of ngspice and Icarus at tt, ss and ff and 1.5 to 1.7 of Python. No full CI run of these commits has been timed.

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
| model/ | the edge-by-edge loop model, one module a block, with its small-signal and noise parts and the trim's detector and duty models |
| rtl/ | the control logic in SystemVerilog, one module a file, top quadclock_logic |
| tb/ | the logic's cocotb bench around the model, its reset test, the trim searches alone, and the cold lock and relock runs that the model bench calls; tb/params_tt.json holds the model bench's tt parameters (written by the model bench at tt on commit baf1f74) |
| signoff/ | the locked limits, the project's configuration (cells, benches, own rows, faults), the crossings' configuration outside CI (signoff/extra/) and the open items |
| tests/ | unit tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design failures, plots and the generators of the plots and of the results table |
