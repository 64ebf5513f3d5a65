# Logic testbench

The control logic (rtl/) runs in Icarus under cocotb, and a plant in Python closes its loops around the loop model (model/loop.py). The logic bench (benches/logic.py) builds the testbench top once and runs the cases of test_logic.py in three parallel simulations, then the reset test of test_reset.py.

| File | Contents |
|---|---|
| quadclock_tb.sv | testbench top: the 312.5 MHz reference, six fb pulse slots, one word that carries every output of the logic and a count of the monitor strobe's rises |
| plant.py | the plant: the mapping between the logic's ports and the model's inputs and outputs, the bus, and waiting |
| test_logic.py | the cases of the logic bench, each a cocotb test that writes its checks as one JSON line |
| test_reset.py | reset test: outputs that are X or Z after an asynchronous reset |
| test_coldlock.py, coldlock.py | cold lock and standby exit for the model bench |
| test_strobe_trace.py | every edge of the monitor strobe through a cold lock, for the monitors bench |
| run.py | builds the top in Icarus and runs test modules, three at a time at most |
| trim_search.py | the trim alone (rtl/trim_control.sv, spacing then duty) against the trim and duty models, for the trim bench |
| params_tt.json | loop parameters at tt |

## Timing between the logic and the model

The plant steps the model one reference period behind the logic. Model period j runs with the logic's outputs of cycle j, sampled 1 ps after that cycle's falling edge, and is stepped at the next cycle's falling edge. Its ripple count, lock detector toggle, detector decision and monitor bits reach the logic half a cycle after the period ends, and its fb edges reach it exactly two periods late, so every fb count window still holds the edges of one reference edge. The duty sensors answer from the logic's outputs of three periods earlier (DUTY_LAG in plant.py), which stands in for the settling of their RC averages, and only while en_duty is high. With the two synchroniser flops this leaves one cycle to spare in the 8-cycle duty trial, so a DUTY_SETTLE under 7 shows up as wrong duty codes. The enables, codes and presets act at the model period's rising edge, and the PFD enable, the counter's gate and clear and the monitor strobe at its falling edge, as in the logic. The monitor's comparators decide only on a rise of the strobe and hold their result until the next one, so the plant takes new monitor bits only in a period in which the strobe rose. A level read once a cycle cannot tell a strobe held high from one that pulses every cycle, so the testbench top counts the strobe's rises and the plant reads the count with the outputs. A rise of rstb releases the divider at that period's rising edge plus the release delay.

The logic's five-bit pump code and its gear output go to the model as they are, so the model runs with the doubled current and R/1.6 while gear is high. The model's divider takes the logic's N whenever it is held, as the program divider loads its ratio at release, so a case can disable, change N and enable again.

The plant can move one release by a given time. A late release lengthens the release delay. An early one is placed in the period before the logic raises rstb, with a delay of one period minus the shift, which the plant can do because it sees the logic's next cycle before it steps the model.

A case can also hold the vcentre monitor's bits at chosen values for a few periods (monitor_force), which steps the band at a chosen cycle, and can queue writes that the bus issues in consecutive cycles once the logic's outputs meet a condition (writes), so that a disable lands in a state that lasts one or two cycles. Such a write waits at most WHEN_LIMIT cycles for its condition and is then dropped, which the case reports as a failed check.

## Sequencer checks

Every case checks each visit of a sequencer state against its length, from the state code that the plant records with the outputs. START lasts 32 cycles, CLOSE 4, OPEN and EXIT 2 and ENTER 1. CALIBRATE stays within the budget table's 384 count cycles plus 43 cycles of reads, decisions, the pump code's division and handshakes. LOCK_WAIT lasts at most 200 cycles and exactly 200 when it times out. STEP ends in LOCKED only after at least 17 cycles, since phase-valid must be seen low and then counted again, and a refresh lasts 64 cycles, or at least 80 and at most 1024 when a band step extends it. A visit cut short by a disable or a failure is held to its upper bound alone. Every case also checks that the monitor strobe rises in every cycle of LOCK_WAIT, LOCKED and STEP and once a refresh, that the PFD is off no later than the pump and the divider, and that gear is high for exactly the GEAR register's cycles from each closing, or until the loop opens if that comes first, with the pump code 2 (code + 1) - 1.

## Parameters

params_tt.json is the parameter file that the model bench wrote at tt (`signoff sim signoff/quadclock.toml model --corner tt`, run folder spec/model/tt/parameters.json) on commit baf1f74. The bench takes another file from LOGIC_PARAMS.

## Cold lock and relock for the model bench

```python
sys.path.insert(0, ROOT)
from tb import coldlock
cold = coldlock.run(parameters_json, range(12, 17), folder)      # {n: seconds from enable to phase-valid}
relock = coldlock.relock(parameters_json, range(12, 17), folder)  # {n: worst seconds over a release 0.5 ns early and late}
```

run times each N from the write that sets enable to the first cycle with phase-valid. relock locks and trims, enters standby, holds it for one refresh period (model_bench.refresh_cycles of the file's droop) with no refresh, and exits with the divider's release moved 0.5 ns early in one run and late in the other. It returns the time from the exit write to the reference edge of the first of 10 fb errors in a row under 5 ps, the worse of the two, or None where the loop never settles. Both raise coldlock.LockError when a simulation fails, and coldlock.details(folder, "relock") gives each run's first error, droop and phase-valid time.
