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

RESULTS

## Use

Two commands do everything, from a clone with the kit at `$PDK_ROOT/asap7`:

| Command | What it does |
|---|---|
| `make lock` | the main job: the whole transistor loop at the typical corner, locking from preset codes and vctrl with a phase error, printing its figures |
| `make check` | the unit tests, then `signoff run` on every configuration in signoff/, then the open items in signoff/pending |

`bash .ci/run` installs what the project uses (make from Debian, numpy and pytest from PyPI in a venv) and runs `make check`.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice and the ASAP7 kit. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in signoff/pending, which CI prints.

## Layout

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top spice/quadclock.sp |
| benches/ | benches (ngspice decks and Python command benches), the ngspice runner and the measurement code |
| signoff/ | the locked limits, the project's configuration (cells, benches, own rows) and the open items |
| tests/ | unit tests of the measurement code, with their inputs in tests/cases/ |
| doc/ | datasheet, design review table, design failures |
