# quadclock

quadclock is a quadrature clock generator for the quarter-rate transmitter of a serial link on the ASAP7 predictive FinFET kit. It makes four phases 90° apart from 3.75 to 5.0 GHz out of a 312.5 MHz reference, with an integer-N charge-pump PLL (N = 12 to 16). The phase detector is a tri-state PFD with a short reset path, so its valid range ±(2π − Δ) stays close to a full cycle and large errors during lock and relock are corrected without cycle slips. The oscillator is a four-stage pseudo-differential ring with a 5-bit capacitor bank, and each output phase has a trimmed delay cell and a cross-coupled buffer pair. Supply is 0.7 V ±5 %, junction temperature −40 to 125 °C.

```
 ref ──►┌─────┐ up  ┌──────┐ vctrl ┌────────────────────┐ p0,p90,p180,p270 ┌────────────┐   ┌─────────┐
        │ PFD │────►│  CP  │──┬───►│ 4-stage pseudo-diff│─────────────────►│ delay pairs│──►│ buffers │──► out0..3
 fb ───►│     │ dn  │ icode│  │    │ ring, band[4:0]    │                  │ trim       │   └────┬────┘
        └─────┘────►└──────┘  │    └─────────┬──────────┘                  └────────────┘        │
           ▲                ┌─┴──────┐       │ p0 (buffered)               ┌──────────────┐      │
           │                │ filter │  ┌────▼─────┐   ┌──────────┐        │ phase det.   │◄─────┘
           └────────────────│ R C1 C2│  │ TSPC /2/3│──►│ /6../8   │── fb   │ (select,swap)│── decision
                            └────────┘  └────┬─────┘ mc└──────────┘        └──────────────┘
       bias (beta multiplier)                └──► ripple counter ── count[9:0]
```

## Results

The table is spec/table.md of the whole sign-off run (`make check`, by `.ci/run` on a clean clone of commit bc8d4bd). Every figure is from the schematic: hand-written SPICE with 0.15 fF on each local net, no extracted layout. Worst is over the corners tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, R +20 %, C +10 %) and ff (0.735 V, −40 °C, R −20 %, C −10 %). Rows marked not measured are parts not built yet, each in signoff/pending with its reason, except the loop rows at ff explained below.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency that the bands reach (transistors) | at most 3.75 | 3.5902 | GHz | ff | 1.9222 | 3.5902 | met on the schematic |
| highest frequency that the bands reach (transistors) | at least 5 | 5.673 | GHz | ss | 5.673 | 8.2963 | met on the schematic |
| overlap of adjacent bands, of the narrower band's span (transistors) | at least 25 | 62.505 | % | ss | 62.505 | 80.351 | met on the schematic |
| phase error at the divided clock after settling, typical corner (transistors) | at most 5 | 1.6713 | ps | tt | 1.6713 | 1.6713 | met on the schematic |
| phase error at the divided clock after settling (transistors) | at most 5 |  | ps |  |  |  | not measured |
| phase error at the start of the lock run (transistors) | at least 200 |  | ps |  |  |  | not measured |
| largest \|oscillator cycles per reference cycle - N\| over ten cycles in lock (transistors) | at most 0 |  |  |  |  |  | not measured |
| 1 where the first correction moves the control voltage the wrong way (transistors) | at most 0 |  |  |  |  |  | not measured |
| model against transistors on the response to a phase step | at most 20 |  | % |  |  |  | not measured |
| reference spur of the transistor loop in lock | at most -30 |  | dBc |  |  |  | not measured |
| supply power, locked at 5.0 GHz (transistors) | at most 20 | 0.85456 | mW | tt | 0.85456 | 0.85456 | met on the schematic |
| supply power in standby (transistors) | at most 2 | 0.028067 | mW | tt | 0.028067 | 0.028067 | met on the schematic |
| open-loop unity-gain frequency, every N (model) | at least 8, at most 24 |  | MHz |  |  |  | not measured |
| phase margin with the reference sampling delay, every N (model) | at least 55 |  | deg |  |  |  | not measured |
| standby exit to under 5 ps at the divided clock, codes held, 0.5 ns initial error (model) | at most 200 |  | ns |  |  |  | not measured |
| relock_stretch | at most 100 |  | ns |  |  |  | not measured (stretch) |
| enable to lock, band search included (model) | at most 3 |  | us |  |  |  | not measured |
| rms jitter integrated 1 to 100 MHz, estimate from .noise and the ISF (model) | at most 5 |  | ps |  |  |  | not measured |
| jitter_stretch | at most 4 |  | ps |  |  |  | not measured (stretch) |
| worst rising-edge spacing from 90 deg after trim (transistors) | at most 2 |  | deg |  |  |  | not measured |
| worst duty cycle from 50 % after trim (transistors) | at most 1 |  | % |  |  |  | not measured |
| as phase_spacing, every mismatch seed (transistors) | at most 2 |  | deg |  |  |  | not measured |
| as duty_cycle, every mismatch seed (transistors) | at most 1 |  | % |  |  |  | not measured |
| failed checks of the self-checking logic bench around the model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| violations left by the router | at most 0 |  |  |  |  |  | not measured |
| largest departure of K_v from its band's mean across the control window (transistors) | at most 15 | 12.895 | % | ss | 9.1009 | 12.895 | met on the schematic |
| largest frequency step between adjacent bands (transistors) | at most 6 | 4.8335 | % | ss | 3.118 | 4.8335 | met on the schematic |
| narrowest band's span within the control window, of its centre (transistors) | at least 8 | 11.953 | % | ss | 11.953 | 14.499 | met on the schematic |
| enable to steady oscillation from the parked state (transistors) | at most 10 | 3.3446 | ns | ss | 1.9028 | 3.3446 | met on the schematic |
| end of a supply ramp to steady oscillation (transistors) | at most 10 | 3.3911 | ns | ss | 1.9 | 3.3911 | met on the schematic |
| largest up-down current mismatch across the control window, nominal code (transistors) | at most 10 | 0.91404 | % | ss | 0.33431 | 0.91404 | met on the schematic |
| PFD reset pulse width (transistors) | at least 30, at most 60 | 33.035 | ps | ff | 33.035 | 55.663 | met on the schematic |
| dead part of the PFD's range, 2 pi t_rst f_ref (transistors) | at most 0.12 | 0.10929 | rad | ss | 0.06486 | 0.10929 | met on the schematic |
| largest phase error whose charge beyond the zero-error cycle has the wrong sign or under half of I_cp x error (transistors) | at most 1 | 0 | ps | tt | 0 | 0 | met on the schematic |
| phase error over which the PFD drives the right way, of 2 pi (transistors) | at least 6.163 | 6.2012 | rad | ss | 6.2012 | 6.2285 | met on the schematic |
| largest count error of the divider chain over N = 12 to 16, 5.0 GHz in (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| first fb edge after release from the next reference edge, in ring periods, every N (transistors) | at most 0.5 | 0.0029 | UI | ss | 0.0006 | 0.0029 | met on the schematic |
| ripple counter's count error over a window of prescaler edges (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| wrong phase detector decisions over interval differences of 1 ps and more, every select and swap (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| end of a supply ramp to the reference current within 5 % of its final value (transistors) | at most 100 | 0 | ns | tt | 0 | 0 | met on the schematic |

In that run the loop bench failed at ff before settling, because the loop core's operating point did not converge there. The settling run now ramps its supply from 0 V as the transistor run does, and repeats a stalled run with a finer step. After that change `signoff sim signoff/quadclock.toml loop --corner ff` gave, on the schematic: initial error 242 ps, final error 3.42 ps (settling run), count error 0, first correction the right way, spur −51.2 dBc and 0.94 mW (transistor run), so every loop row of the specification is met at tt, ss and ff. The whole configuration was not run again after the change.

The loop bench works in two runs, because the whole transistor top costs about 75 ms of CPU a time point at tt, so a 260 ns lock at 4 ps steps would take about 80 CPU minutes (estimated from the measured cost of a point, not run to the end). The settling run closes the transistor PFD, charge pump, bias and filter around a behavioural ring and divider chain fitted to that corner's ring tuning, and gives the initial and final phase errors. The transistor run puts the whole top on transistors, started in lock, for ten reference cycles, and gives the count, the sign of the first correction, the spur and the power.

| Corner | N | Band | Settling run, CPU min | Transistor run, CPU min | Loop bench, wall min |
|---|---|---|---|---|---|
| tt | 16 | 8 | 5.1 | 8.5 | 24.5 |
| ss | 16 | 1 | 5.1 | 7.8 | 23.9 |
| ff | 12 | 29 | 9.1 (2 ps steps after a stall at 4 ps) | 21.3 (2 ps steps) | 34.2 (`signoff sim loop --corner ff`, after the fix) |

The tt and ss times come from the whole run, with every bench of the configuration sharing the machine's 8 cores, which took about 27 minutes. The ff time comes from the later single-bench run on a loaded machine.

## Use

Two commands do everything, from a clone with the kit at `$PDK_ROOT/asap7`:

| Command | What it does |
|---|---|
| `make lock` | the main job: the loop bench at the typical corner (the settling run from preset codes and vctrl with a 250 ps phase error, then the whole top on transistors in lock), printing its figures |
| `make check` | the unit tests, then `signoff run` on every configuration in signoff/, then the open items in signoff/pending |

`bash .ci/run` installs what the project uses (make from Debian, numpy, pytest and matplotlib from PyPI in a venv) and runs `make check`.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice and the ASAP7 kit. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in signoff/pending, which CI prints.

## Layout

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top spice/quadclock.sp |
| benches/ | benches (ngspice decks and Python command benches), the ngspice runner and the measurement code |
| signoff/ | the locked limits, the project's configuration (cells, benches, own rows) and the open items |
| tests/ | unit tests of the measurement code, with their inputs in tests/cases/ |
| doc/ | datasheet, design review table, design failures |
