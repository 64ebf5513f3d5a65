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

Commit 4d71a41 added the fast gear, vcentre's keepers, the timing chains sized against the wire and the repaired logic, with new rows (gear_step, cp_mismatch_fast, vcentre_held_leakage, pfd_reset_wire2, pfd_delta_wire2, lock_window_wire2, phase_margin_gear, relock_model, jitter_kv_agreement and logic_unconstrained) and relock over more cases. Their figures from bench runs on that commit's files are in the datasheet ("Fast gear, vcentre hold and timing chains" and "Loop model"), and the rows that missed then (relock and relock_model at ff, phase_margin_gear at ff) are met since commit d776a46 in the model bench's runs of its working tree at each corner (a new centring stage in the ring and C2 at 50 fF; design failures, "The ring's K_v collapsed with vcentre at the monitor's low threshold" and "The fast gear's phase margin at ff"); the verdict stays SIGNOFF OPEN while signoff/pending lists parts not built. The table gives the worst figure of each row over the corners tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, R +20 %, C +10 %) and ff (0.735 V, −40 °C, R −20 %, C −10 %), in the form of signoff's spec table (doc/results_table.py turns that table into the one below), from `bash .ci/run` on a clean clone of commit b057b8c with an empty HOME on the machine's eight cores. It ended in SIGNOFF PASS: 1089 unit tests passed, 68 of 68 spec items met and all four planted faults caught, in 4293 s from the install to the verdict (spec 3967 s, 546 CPU minutes in all). The two mismatch rows take seeds 1 and 2 in CI; over ten seeds (`make mismatch` on commit 533453d, on the detector and trim circuits that b057b8c still has) both are met on every seed, and the table gives the worst of seeds 1 and 2. Figures of transistor benches are from hand-written SPICE with 0.15 fF on each local net. Nothing analog is drawn, and the datasheet gives every row again with the wire loads doubled, and at the crossings. Rows whose figure names the model bench are from the loop model with its parameters measured on the schematic at the same corner, and signoff calls them met on the schematic because that is the netlist they were measured on. Jitter is an estimate from .noise and the impulse sensitivity. The logic rows are from the RTL in Icarus around the model with the tt parameters, and from the routed logic of the OpenROAD flow timed at the slow and fast corners with a 5 % derate.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| coverage_low | at most 3.75 | 3.565 | GHz | ff | met on the schematic |
| coverage_high | at least 5 | 5.7385 | GHz | ss | met on the schematic |
| band_overlap | at least 25 | 69.026 | % | ss | met on the schematic |
| lock_typical | at most 5 | 1.3524 | ps | tt | met on the schematic |
| lock_corners | at most 5 | 3.867 | ps | ff | met on the schematic |
| lock_start | at least 200 | 237.37 | ps | ff | met on the schematic |
| lock_count | at most 0 | 0 |  | tt | met on the schematic |
| lock_sign | at most 0 | 0 |  | tt | met on the schematic |
| model_agreement | at most 20 | 15.259 | % | ff | met on the schematic |
| reference_spur | at most -30 | -52.665 | dBc | ss | met on the schematic |
| power_active | at most 20 | 0.96353 | mW | tt | met on the schematic |
| power_standby | at most 2 | 0.031074 | mW | tt | met on the schematic |
| bandwidth | at least 8, at most 24 | 18.196 | MHz | ff | met on the schematic |
| phase_margin | at least 55 | 61.162 | deg | ff | met on the schematic |
| relock | at most 200 | 153.6 | ns | ss | met on the schematic |
| relock_stretch | at most 100 | 153.6 | ns | ss | missed on the schematic (stretch) |
| cold_lock | at most 3 | 1.8912 | us | ss | met on the schematic |
| jitter | at most 5 | 3.1878 | ps | ss | met on the schematic |
| jitter_stretch | at most 4 | 2.5111 | ps | tt | met on the schematic (stretch) |
| phase_spacing | at most 2 | 0.7722 | deg | ff | met on the schematic |
| duty_cycle | at most 1 | 0.2555 | % | tt | met on the schematic |
| phase_spacing_mismatch | at most 2 | 1.279 | deg | tt | met on the schematic |
| duty_cycle_mismatch | at most 1 | 0.2058 | % | tt | met on the schematic |
| logic_bench | at most 0 | 0 |  | tt | met |
| logic_reset | at most 0 | 0 |  | tt | met |
| logic_setup | at least 0 | 0.045769 | ns | tt | met |
| logic_hold | at least 0 | 0.019604 | ns | tt | met |
| logic_routing | at most 0 | 0 |  | tt | met |
| detector_decisions | at most 0 | 0 |  | tt | met on the schematic |
| divider_count | at most 0 | 0 |  | tt | met on the schematic |
| divider_first_edge | at most 0.5 | 0.0029 | UI | ss | met on the schematic |
| counter_count | at most 0 | 0 |  | tt | met on the schematic |
| centring_range | at least 13 | 15.043 | % | ff | met on the schematic |
| vcentre_held_leakage | at most 0.04 | 0.019137 | nA | ff | met on the schematic |
| kv_flatness | at most 15 | 12.956 | % | ss | met on the schematic |
| band_step | at most 6 | 4.8424 | % | ss | met on the schematic |
| band_span | at least 8 | 14.341 | % | ss | met on the schematic |
| pfd_reset | at least 30, at most 60 | 33.239 | ps | ff | met on the schematic |
| pfd_delta | at most 0.12 | 0.10347 | rad | ss | met on the schematic |
| pfd_reset_wire2 | at least 30, at most 60 | 56.597 | ps | ss | met on the schematic |
| pfd_delta_wire2 | at most 0.12 | 0.11113 | rad | ss | met on the schematic |
| pfd_dead_zone | at most 1 | 0 | ps | tt | met on the schematic |
| pfd_range | at least 6.163 | 6.1862 | rad | ss | met on the schematic |
| ring_start_parked | at most 10 | 3.3537 | ns | ss | met on the schematic |
| ring_start_ramp | at most 10 | 3.244 | ns | ss | met on the schematic |
| cp_mismatch | at most 10 | 0.74427 | % | ss | met on the schematic |
| cp_mismatch_fast | at most 10 | 1.0579 | % | ss | met on the schematic |
| gear_step | at most 0.5 | 0.45425 | mV | ff | met on the schematic |
| bias_start | at most 100 | 0 | ns | tt | met on the schematic |
| centring_crossover | at most 0.01 | 0.0018114 |  | ff | met on the schematic |
| vcentre_preset_settled | at most 5 | 0.5243 | mV | ss | met on the schematic |
| cold_lock_band | at most 1 | 1 |  | tt | met on the schematic |
| phase_margin_gear | at least 55 | 55.297 | deg | ff | met on the schematic |
| relock_model | at most 150 | 144 | ns | ss | met on the schematic |
| jitter_kv_agreement | at least 0.7, at most 1.3 | 0.84632 |  | ss | met on the schematic |
| drift_error | at most 5 | 4.7498 | ps | ff | met on the schematic |
| drift_band_steps | at most 0 | 0 |  | tt | met on the schematic |
| band_step_slips | at most 0 | 0 |  | tt | met on the schematic |
| lock_window | at least 10, at most 40 | 31.599 | ps | ss | met on the schematic |
| lock_window_wire2 | at least 10, at most 40 | 34.497 | ps | ss | met on the schematic |
| lock_false_flags | at most 0 | 0 |  | tt | met on the schematic |
| lock_missed_flags | at most 0 | 0 |  | tt | met on the schematic |
| monitor_high_error | at least -5, at most 5 | 0 | mV | tt | met on the schematic |
| monitor_low_error | at least -5, at most 5 | 0 | mV | tt | met on the schematic |
| monitor_locked_crossings | at most 0 | 0 |  | tt | met on the schematic |
| monitor_current | at most 5 | 3.4341 | uA | ff | met on the schematic |
| lock_detector_current | at most 2 | 1.4939 | uA | ff | met on the schematic |
| logic_latches | at most 0 | 0 |  | tt | met |
| logic_multi_driven | at most 0 | 0 |  | tt | met |
| logic_unconstrained | at most 0 | 0 |  | tt | met |

The whole run of 86bb925 met 53 of the 55 rows and missed the two mismatch rows over ten seeds (2.83° and 1.50 %). With the one-edge delay cells, the duty sensors and trim, the detector's front end inside the swap and its comparator and integrators enlarged, CI runs seeds 1 and 2 as two parallel workers, and `make mismatch` over ten seeds on commit 533453d meets both rows on every seed, 1.88° and 0.55 % worst (datasheet, "Mismatch"). The plan's trim step (at most 0.25 ps at ff) and range (±8 ps at ss) are not met either: 0.50 ps and 3.91 ps (signoff/pending, trim_lsb_range), though phase_spacing and duty_cycle are met at every corner. relock at ss (195.2 ns at N = 15, through the logic's own standby exit) has 4.8 ns of margin. The stretch row relock_stretch is missed. Standby power is the schematic in standby with the monitor's string on; with the refresh and the logic added as estimates it is at most 0.37 mW at tt.

### Open at release

`signoff run signoff/quadclock.toml --release` was last run on a clean clone of commit 9e3968f, where its spec check failed on the two mismatch rows (2.83° and 1.50 % worst of ten seeds), its lock check passed and every other row was met. With the present design CI meets both on seeds 1 and 2 and `make mismatch` meets both on all ten seeds; no release run of it has been made. In a separate `signoff run --only faults` on commit 6339794, the patched runs of lock_detector_tap and logic_neighbour failed their rows; filter_resistor and flow_period_ns had not finished. The flow fault was also run by `signoff sim` of the flow bench on a patched copy, where logic_setup failed at −1.198 ns (and logic_hold at −0.005 ns).

The project's own open items, outside the specification's rows, are in signoff/pending too: the plan's trim step and range, model agreement with the wire loads doubled at tt, the crossings (not run on the present ring; on the earlier ring, K_v flatness at ss cold and with ff devices and slow passives, two noise decks without an operating point), the divider's edges in the jitter estimate, the resistor-set tuning stage that was tried and not landed, and the spread-spectrum mode. The datasheet gives each with its figure.

The datasheet (doc/datasheet.rst) gives every figure at every corner, the loop gain for every N, cold lock and relock through the logic, the drift cases, the jitter by source, the trim and the logic's cases.

## Benches and CPU time

CI's budget is 200 CPU minutes for the whole of `.ci/run`, which is 30 minutes on eight cores and at most 100 on two, because CI stops at 120 minutes on whatever machine runs it. The budget is not met yet. The last whole run used 546 CPU minutes, so on two cores it would take at least 273 minutes, beyond CI's limit. `taskset -c 0,1 bash .ci/run` was therefore not run, and the miss stands in signoff/pending (ci_cpu_budget).

The last whole run, `bash .ci/run` on a clean clone of commit b057b8c with an empty HOME on this machine's eight cores, ended in SIGNOFF PASS with 1089 unit tests passed, 68 of 68 spec items met and all four planted faults caught. It took 4293 s of wall time (spec check 3967 s) and 546 CPU minutes of user and system time (32487 s and 297 s), 520.6 of them in the spec's bench runs and 20.5 in the faults' reruns. The run of f1c1549 before it took 7202 s and 870 CPU minutes (835.0 and 28.2). The cuts between them are the loop bench's stand-ins for the blocks that its whole-top runs hold idle (below), the divider chain's noise decks with pre_out and the PFD's state held, so that the divider's gate and output edges find their operating point at every corner, where the output edge failed both attempts at tt and both edges at ff (design failures, "The divider's gate and output edges found no operating point"), the trim bench's shorter runs and its ngspice that keeps only the probes, the batch runs at niceness 5 beside the trim bench's interactive chain, and the trim refit at ff from 1.5 ps. Benches that did not change took less as well (pfd 6.4 against 10.0 CPU minutes at tt, tuning 17.2 against 24.3), so part of the fall is the machine's load and not the cuts. The loop, model and trim benches had all ended about 60 minutes in, and the trim bench at ff was no longer the last. The trim bench's cuts of a200db9 change no figure: its characterise and offset runs, which read no sensor, end once the detector's decision is read (0.6 ns sooner), its check at tt starts at 1.5 ps, where the 3 ps run stalls 0.553 ns in, and its ngspice keeps only the ten probes and drops each run's plot once written. By hand at tt on cores 5 and 6 beside other work, the bench took 30.1 CPU minutes against 30.7 on 8f06514, with the same printed figures and the same data files up to each shortened run's new end. That gap is within the spread of these runs, since one stage of the same work took up to 20 % more or less CPU from one run to the other. The saving counted in timepoints is 2073 of the 95,592 in the main chain (39,882 in characterise, 4 × 3254 in the offset runs, 17,513 in the refit and 25,181 in the check before the cut) and the stalled 3 ps check, about 0.7 CPU minutes at tt. Of the 30.7 minutes before the cut, characterise took 9.6, the four offset runs 3.6, the refit 5.8, the stalled check 0.2, the check at 1.5 ps 7.8 and the flip points 3.6 beside them, and the bench's own Python and the logic's search less than 0.2. The chain's ngspice held 3.7 GB by the check before the cut and about 35 MB after it. At ff the same pair of hand runs gave 35.4 CPU minutes against 37.0 (the run after the cut shared the two cores with the run at tt for its first 25 minutes), again with the same figures and data files, and 2577 timepoints fewer.

CI runs benches/cpu_usage.py beside the sign-off. It samples every process from /proc each half second, files it under the run folder it was started for (SIGNOFF_DIR where a command bench set it, else its working folder), and prints each bench run's CPU and wall time at the end, with the whole run's user and system time from the shell. A process's last half second is lost, and the command benches' own `cpu_min` lines agree with the sampler within about 2 %. The table is from the run of b057b8c. The load was 14 to 19 on eight cores for most of the spec part, so a bench's wall time can be more than its CPU time. The budget column shares the 200 minutes out among the benches.

| Bench | Kind | Budget, CPU min a corner | CPU min (tt, ss, ff) | Wall min (tt, ss, ff) | Changed |
|---|---|---|---|---|---|
| loop | command: characterisation, two align runs, the settling run and the whole top twice | 15 | 34.9, 27.3, 51.8 | 39.2, 23.9, 52.1 | idle blocks on stand-ins in the whole-top runs |
| trim | command: one transient a corner (steps, flip points, the logic's whole trim, final codes) | 7 | 31.9, 25.2, 35.5 | 30.9, 27.1, 34.7 | runs that read no sensor end at the detector's read, the check at tt from 1.5 ps, only the probes kept, the refit at ff from 1.5 ps |
| trim_mismatch | command: seeds 1 and 2 at tt as two workers | 14 for two seeds | 62.3 | 31.3 | as trim |
| model | command: block characterisation, noise runs, then the model and the logic | 7 | 22.6, 16.2, 24.3 | 28.7, 19.7, 38.2 | divider edges measured at every corner |
| tuning | command: 32 band runs | 3 | 17.2, 14.1, 15.6 | 19.5, 15.8, 17.4 | none |
| detector | command: eight select and swap decks | 3 | 15.7, 15.3, 20.9 | 19.2, 18.6, 19.4 | none |
| centring | command: band plateaus, held leakage, integrator | 2.5 | 4.3, 3.7, 5.1 | 4.9, 4.1, 5.8 | none |
| divider | command: the divider chain and the counter | 1.5 | 8.4, 8.1, 8.2 | 10.0, 9.0, 8.5 | none |
| pfd | command: error, range and held runs, and the doubled wire | 2 | 6.4, 6.4, 6.1 | 6.2, 6.1, 5.3 | none |
| monitors | command: lock detector sweeps and the vcentre monitor | 1 | 2.3, 2.3, 3.5 | 1.7, 1.8, 2.3 | none |
| ring_start | deck | 1.5 | 1.5, 1.4, 1.5 | 1.5, 1.4, 1.5 | none |
| standby | deck, tt only | 3 | 1.7 | 1.7 | none |
| gear_shift | deck | 0.5 | 0.6, 0.6, 0.7 | 0.6, 0.6, 0.7 | none |
| bias | deck | 0.5 | 0.3, 0.2, 0.3 | 0.3, 0.2, 0.3 | none |
| charge_pump | deck | 0.5 | 0.1, 0.1, 0.2 | 0.1, 0.1, 0.2 | none |
| flow | command, no corner: the OpenROAD flow, then timing and power | 7 | 14.1 | 8.5 | none |
| logic | command, no corner: Icarus runs around the model | 1.5 | 2.0 | 1.1 | none |
| fault filter_resistor (model) | the row's bench at every corner, on a patched copy | as its bench | 4.3, 3.1, 3.4 | 3.1, 2.1, 2.4 | divider edges measured at every corner |
| fault flow_period_ns (flow) | the row's bench at every corner, on a patched copy | as its bench | 2.4 | 2.5 | none |
| fault lock_detector_tap (monitors) | the row's bench at every corner, on a patched copy | as its bench | 1.4, 1.4, 2.5 | 1.0, 1.0, 1.3 | none |
| fault logic_neighbour (logic) | the row's bench at every corner, on a patched copy | as its bench | 2.0 | 0.7 | none |

`make check` gives each sign-off run an empty run cache outside the project (benches/runcache.py), and removes it at the end. A transient run through benches/spicerun.py is filed under a hash of its deck, the corner's header, each subcircuit that the deck reaches in the cell netlist, each file that the deck names, signoff's .spiceinit and the ngspice binary, with the project's and the run folder's paths taken out. So a planted fault's patched copy simulates only the runs that its patch reaches and takes the rest from the clean run. On the filter_resistor patch at ss (model bench, runs of the working tree of 9d31802 with the cache) the copy simulated steps and steps_gear, reused 69 runs, missed the bandwidth row at 32.9 MHz, and took 9.6 CPU minutes against 24.3 for the clean run that filled the cache. The characterisation's dc and ac tables go through the same cache; the trim bench's interactive runs are not cached. Hand runs and `make lock` have no cache.

Since the run of f1c1549 the loop bench's four runs of the whole top hold the phase detector, both duty sensors, the band counter and the vcentre monitor on stand-ins, which keep the 119 of their 708 devices that reach a net moving in those runs. The held power of the devices dropped is measured beside them and added to power_mw (datasheet, "Loop runs and CPU time"). A hand run at tt on three cores (`signoff sim`, working tree of 8f06514 with the stand-ins) took 36.5 CPU minutes against 46.5 for the same bench without them, the two run at once on the same three cores so that both met the same load, and the four runs of the whole top took 27.8 against 37.9. Run one after the other under other work on the machine (the stand-ins then tied the detector's rt_x low), they took 33.2 and 40.2. Every figure was the same or moved by at most 7 fs, apart from power_mw (0.9635 mW against 0.9626). In the whole run of b057b8c the loop bench with the stand-ins met every loop row at tt, ss and ff, in 34.9, 27.3 and 51.8 CPU minutes.

Every bench that starts workers takes their number from the CPU affinity (`spicerun.worker_count`, as signoff does), and so do the flow's threads and the logic bench's Icarus runs, so a two-core machine runs at most two of each. Every simulation prints its start and end on the bench's log, which `make lock` follows while it runs.

The last column of the table gives what changed since the run of f1c1549, and the design failures give the cuts before it. Most of the time left is in runs that stall with "timestep too small" and are repeated at a finer step, or that run at a fine step because they once stalled. No deck change found so far removes those stalls, and the design failures ("The stalls that make CI slow have no cure in the deck") list what was tried. These were tried and not kept, because they were not run at every corner or broke one:

| Bench | Tried | Measured | Why not kept |
|---|---|---|---|
| loop | whole top at 2 ps from the start, divider released on reference edge 0 (align runs 5.3 ns, top runs 37.3 ns), decks in benches/ | 50.4 CPU min at tt against 55.6 at a load of 16 to 19, figures unchanged but agreement_pct not printed in that run | not run at ss and ff |
| trim | gear integration at 1.5 ps with no stalls at tt, the sensors' loads in runs that read no sensor, flip points at 5 ps | 29.6 CPU min at tt against 32.1, every code moved (spacing 0.670°, duty 0.286 % at tt) | not run at ss and ff |
| trim_mismatch | as trim | 57.4 for the two seeds against 57.0 | no saving |
| pfd | fine steps only from 20 ps before to 220 ps after each input edge (a PWL grid), 20 ps elsewhere | 3.5 CPU min at tt against 7.0, figures within 0.1 ps | stalled at ss |
| model | no plain-sweep fallback for divider edges | about 2.4 CPU min at tt | at ff it lost a measured divider edge in the jitter |
| flow | a denser die (CORE_UTILIZATION 50, PLACE_DENSITY 0.60), two router threads | detailed routing no faster | no saving |

### Running a deck by hand

The deck benches (ring_start, standby, gear_shift, bias and charge_pump) and benches/detector_decisions.sp are plain ngspice decks. `signoff sim signoff/quadclock.toml BENCH --corner tt --out build/hand` leaves the corner's header (models, temperature and corner parameters) in build/hand/spec/BENCH/tt/header.spice and the cells in cells.spice beside it for a command bench, and the whole deck as run.sp for a deck bench. Add `.include` lines for header.spice and cells.spice after the title line of a copy of the deck, and run it with `SPICE_USERINIT_DIR=build/hand/spice ngspice DECK`, since signoff's .spiceinit there loads the kit's BSIM-CMG models.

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
