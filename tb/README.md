# Logic testbench

The control logic (rtl/) runs in Icarus under cocotb, and a plant in Python closes its loops around the loop model (model/loop.py). The logic bench (benches/logic.py) builds the testbench top once and runs the cases of test_logic.py in three parallel simulations, then the reset test of test_reset.py.

| File | Contents |
|---|---|
| quadclock_tb.sv | testbench top: the 312.5 MHz reference, six fb pulse slots and one word that carries every output of the logic |
| plant.py | the plant: the mapping between the logic's ports and the model's inputs and outputs, the bus, and waiting |
| test_logic.py | the cases of the logic bench, each a cocotb test that writes its checks as one JSON line |
| test_reset.py | reset test: outputs that are X or Z after an asynchronous reset |
| test_coldlock.py, coldlock.py | cold lock and standby exit for the model bench |
| run.py | builds the top in Icarus and runs test modules, three at a time at most |
| trim_search.py | the trim alone (rtl/trim_control.sv, spacing then duty) against the trim and duty models, for the trim bench |
| params_tt.json | loop parameters at tt |

## Timing between the logic and the model

The plant steps the model one reference period behind the logic. Model period j runs with the logic's outputs of cycle j, sampled 1 ps after that cycle's falling edge, and is stepped at the next cycle's falling edge. Its ripple count, lock detector toggle, detector decision and monitor bits reach the logic half a cycle after the period ends, and its fb edges reach it exactly two periods late, so every fb count window still holds the edges of one reference edge. The duty sensors answer from the logic's outputs of three periods earlier (DUTY_LAG in plant.py), which stands in for the settling of their RC averages, and only while en_duty is high. With the two synchroniser flops this leaves one cycle to spare in the 8-cycle duty trial, so a DUTY_SETTLE under 7 shows up as wrong duty codes. The enables, codes and presets act at the model period's rising edge, and the PFD enable, the counter's gate and clear and the monitor strobe at its falling edge, as in the logic. A rise of rstb releases the divider at that period's rising edge plus the release delay.

The plant can move one release by a given time. A late release lengthens the release delay. An early one is placed in the period before the logic raises rstb, with a delay of one period minus the shift, which the plant can do because it sees the logic's next cycle before it steps the model.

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
