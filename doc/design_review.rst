Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand
calculation against the specification and the kit notes. The first review
found R1 to R12 and the plan was changed for each. A second reading of the
changed plan found C1 to C3. After the first loop landed, the plan gained the
centring path, the model's definition of agreement and the logic's lock and
failure rules, and a review of that plan found R13 to R17. A review of the
built design found R18 to R35, and one after the margin work R36 to R41. Each row names the test or run that covers it.
Where that test comes with a later part it says so, and the row stands in
signoff/pending until it exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Relock from 0.5 ns to 5 ps took 202 ns at nominal gain and 226 ns at
       gain 0.7 at ss, where R·C1 is 1.32 times nominal and the zero's tail
       slows.
     - high
     - Zero at f_c/4.5 and pole at 8·f_c (R 9.5 kΩ, C1 4.7 pF, C2 0.13 pF),
       loop gain held within 0.8 to 1.25.
     - Model rows relock, bandwidth and phase_margin at three corners, with
       the filter fitted from an AC run of spice/loop_filter.sp at each
       corner (model bench).
   * - R2
     - K_v moving from 0.8 to 2 GHz/V along vctrl, times R ±20 %, gives a
       3.75:1 gain spread and 51.7° of margin at ss.
     - high
     - Linearised tuning (K_v ±15 % over the window), a beta multiplier whose
       resistor is of the filter's kind, and a CP code set from measured K_v.
     - Row kv_flatness from the tuning bench at every corner (9.1, 12.9 and
       12.6 % at tt, ss and ff). The bias resistor follows res_factor in
       spice/bias.sp, and I·R stays within 2 % from −40 to 125 °C. The loop
       bench sets the CP code from the K_v it measures in the lock band.
       Model rows bandwidth and phase_margin for every N at every corner,
       each N at the code its K_v calibration picks (model bench).
   * - R3
     - A one-sided band search with a 64-cycle fb count (1.6 %) ends on the
       band just faster than the target at N = 16 at ss, and vctrl runs to
       the rail with no flag.
     - high
     - Ripple counter on the prescaler output (0.4 % in 32 cycles), a
       neighbour check and one retry before the failure flag.
     - Row counter_count from the divider bench. Logic bench cases with the
       target at a band edge, between bands, with no lock (one retry, then the
       flag) and cold lock at every N, row logic_bench; row cold_lock through
       the logic at every corner (model bench).
   * - R4
     - A 4-bit bank spanning 2.08:1 has a 7.2 % first step against an 8 %
       span, so the first bands overlap by only 10 to 14 %.
     - high
     - 5-bit bank, largest step ≤ 6 %, unit chosen from the measured ff to ss
       ratio, coverage also checked with doubled wire loads.
     - Rows coverage_low, coverage_high, band_overlap, band_step and band_span
       from the tuning bench at every corner. The measured ff to ss ratio is
       1.75, and a MOS gate load in place of a fixed capacitor keeps it there.
       With the wire loads doubled (`make doubled`) every one of these rows
       holds at every corner, coverage_high at ss by 0.16 GHz.
   * - R5
     - Separate single-ended chains for out0 and out180 leave the fall of out0
       to its own chain, about 1.9 % worst duty error at 5 GHz.
     - high
     - Delay cells and buffers of each complementary pair are
       pseudo-differential and cross-coupled at every output.
     - spice/delay_pair.sp and spice/output_pair.sp. Row duty_cycle from the
       trim bench at every corner. duty_cycle_mismatch is missed over ten
       seeds (1.50 % worst, `make mismatch` outside CI): the trim load slows
       both edges of its node, so it cannot set a pair's duty under mismatch
       (see the design failures; pending).
   * - R6
     - Swapping the detector's inputs on alternate decisions leaves a dead band
       as wide as its offset (2.7° for 1.5 ps).
     - high
     - Each search runs straight and swapped and the mean code is kept.
     - Row detector_decisions checks both swap states. The logic bench case
       with a detector offset (row logic_bench), and the trim bench's final
       decisions straight and swapped at every corner (row phase_spacing).
       phase_spacing_mismatch is missed over ten seeds (2.83° worst,
       `make mismatch` outside CI): the detector's per-pin inverters and
       switches, which the swap cannot cancel, were widened, and the rest of
       their spread still moves the search (see the design failures; pending).
   * - R7
     - One trim pass leaves interval errors up to 1.0 ps, since each interval
       depends on two cells.
     - high
     - The pass over the four cells repeats until no code changes, at most
       four times.
     - Logic bench case with all four cells off (row logic_bench), and the
       trim bench at every corner (row phase_spacing). Through the pair latch
       the four passes do not settle at tt and ff (see the design failures),
       although spacing and duty meet their rows.
   * - R8
     - The eight main inverters of the twisted ring form an even ring with a
       static state, and a symmetric noiseless start lands in it.
     - high
     - The ring is parked differentially when disabled and starts from there.
     - Rows ring_start_parked and ring_start_ramp from the ring_start bench at
       every corner.
   * - R9
     - vctrl droops without bound in standby, and 10 mV of droop turns a
       0.5 ns relock into 214 ns at ss.
     - high
     - Refresh every 20 µs for 64 reference cycles with the outputs parked.
     - The model bench measures the droop at each corner and sets the
       refresh period from it (R16 replaced the 20 µs). Row relock includes
       one period of that droop, through the logic's own exit. The logic
       bench case with standby, refresh and exit (row logic_bench).
   * - R10
     - At N = 12 the first fb edge after release lands 0.2 ns plus up to one
       ring period late, past what the relock condition allows.
     - medium
     - The program divider is preloaded. One preload state serves every N,
       because mc is held high in the first period after release, so even N
       land on time too.
     - Row divider_first_edge from the divider bench, every N, every corner
       (at most 0.003 ring periods).
   * - R11
     - A 0.5 ns error puts 50 fC on C2, a 0.3 V kick past the CP's
       compliance, so relock is slower than the linear estimate.
     - medium
     - The model uses the CP currents as functions of vctrl.
     - The charge_pump bench sweeps the currents over the window (row
       cp_mismatch). The model takes the measured currents against vctrl,
       and row relock is judged with them (model bench).
   * - R12
     - With 1 ps steps the lock run may take 100 minutes a corner, about 400
       core-minutes in all.
     - medium
     - The first loop measures its CPU time, and the two-run form is used
       where a corner takes over 30 minutes.
     - The loop bench prints run_cpu_min at every corner. The README records
       it.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A slow chip locked at N = 16 near code 0 has about 1 % of span left for
       drift. If the supply then falls from 0.735 to 0.665 V the ring slows by
       several percent, vctrl reaches the end of the window and lock is lost.
       The logic changes band only before first lock, so it never recovers.
     - high
     - Fixed by the centring path (R13). With band 1 held at the ss models and vctrl at mid-window, the
       ring moves 8.6 % from 0.735 to 0.665 V at 125 °C, 10.5 % from −40 to
       125 °C at 0.665 V, and 20.4 % for both together, against a band span
       of 12.1 % and half a step of 2.4 % (private runs of the ring with its
       loads). Covering both needs a 22.8 % span, about 3.8 GHz/V, which the
       loop gain cannot take, so a slow second tuning input takes it.
     - Rows centring_range, drift_error and drift_band_steps, as for R13.
   * - C2
     - If the loop is closed before the divider is released, the PFD has
       already been set by earlier reference edges and sees fb a whole period
       late, so relock far exceeds 200 ns.
     - high
     - The PFD is held in reset until the falling reference edge after the
       divider's release, then enabled. Refresh and standby exit use the same
       order.
     - Both loop runs use this order on the transistor PFD and divider (PFD
       enabled on the falling reference edge after release). The logic's
       sequence comes with the logic bench (later, listed as logic_sequence).
   * - C3
     - A two-input detector cannot compare the two intervals around one edge,
       so the trim search ends at an extreme and the swap measures the wrong
       angle.
     - high
     - The detector takes all four outputs and an interval-select code, the
       swap exchanges the whole interval paths, and the decision's polarity is
       defined.
     - spice/phase_detector.sp, row detector_decisions over every select code
       and both swap states. The mismatch run of the trim bench takes the
       selector with every device's own threshold (`make mismatch`; its rows
       are pending, see R5 and R6).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - Tracking the band while locked: at ss, N = 16, a supply rise drives
       vctrl below the window and a 4.8 % band step throws the divided clock
       0.46 ns off, back under 5 ps only after 235 ns.
     - high
     - A slow centring path (spice/centring.sp) moves a second ring input,
       vcentre, until vctrl sits at vdd/2. Its range covers the drift over
       either range with no band step. A band step is left for drift beyond
       that range.
     - Row centring_range (centring bench, every corner). Rows drift_error,
       drift_band_steps and centring_crossover, and band_step_slips with the
       step's excursion and settling printed (model bench, every corner).
       The monitor comparators (spice/vcentre_monitor.sp) and their rows
       monitor_high_error, monitor_low_error and monitor_current (monitors
       bench, every corner), and the logic bench's drift and band step cases
       (row logic_bench).
   * - R14
     - A lock flag on fb counts alone rises late after standby exit, or early
       on a loop still tens of picoseconds off.
     - medium
     - A lock detector beside the PFD flags every reference cycle whose up-dn
       difference pulse is wider than about 25 ps. Phase-valid needs 16 clean
       cycles and falls on one wide cycle. The fb count stays as the
       loss-of-lock check.
     - spice/lock_detector.sp and rows lock_window, lock_false_flags and
       lock_missed_flags (monitors bench, every corner). Logic bench cases
       with half the pump current, a cycle slip and standby exits (row
       logic_bench).
   * - R15
     - At ff and N = 12 the search ends on band 31, 3.5 % fast at mid-window,
       and the end-code rule flags a failure although the band reaches
       3.75 GHz at 0.28 V.
     - high
     - At an end code the band fails only when the target count lies outside
       the counts at the two K_v presets. The retry never steps past an end
       code.
     - rtl/calibration.sv. Logic bench cases with a target inside an end band
       and beyond it (row logic_bench), and cold_lock at every corner for
       every N through the logic (model bench).
   * - R16
     - Drift during standby is not followed: after a supply recovery at ss the
       exit needs a band step and 525 ns. A 20 µs refresh also droops
       10.2 mV.
     - high
     - Every refresh wakes the centring path. The refresh period is set from
       the droop measured at the corner so that one period droops at most
       2 mV.
     - Row relock (model bench, every corner) starts from 0.5 ns plus one
       refresh period of the droop measured by the bench's own standby run.
       The refresh sequence and the supply change during standby are logic
       bench cases (row logic_bench). Standby power with the refresh and the
       logic is estimated, not simulated whole: at most 0.37 mW at tt from
       the standby, loop and flow benches (datasheet, standby power).
   * - R17
     - A model without the ss factor on R·C1 relocks in 220 ns against 179 ns
       yet differs by only 3 % on the error sequence. The ten-cycle run
       started 20 ps off fails a sound model through 1.3 mV of start vctrl.
     - high
     - Agreement also compares the time to 5 ps of the settling run. The
       ten-cycle transistor run starts fb 100 ps early, its count is taken per
       fb period, and spur and power come from a separate run started in
       lock.
     - Row model_agreement (loop bench, every corner), with each of its three
       comparisons printed.

Review of the built design and of the spread-spectrum plan
----------------------------------------------------------

Once every row had a figure, the built design was read again by netlist, model,
RTL, bench and datasheet, with cases worked by hand, and the plan gained the
spread-spectrum mode. R18 to R24 and R26 to R30 are built, with the misses
that remain listed in signoff/pending. R25 was tried and not landed, and the
spread-spectrum mode (R31 to R35) is not built yet. Each open part stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - A trim capacitor slows both edges of its node, and through the pair
       latch the partner edge moves by 57 to 94 % of the trimmed one, so the
       phase trim cannot set duty: 1.50 % worst over ten seeds at tt.
     - high
     - Each delay cell trims its rising edge alone, through resistors in the
       first inverter's pull-down, and its latch is stronger than the
       inverter beside it. Each output has a duty trim of its own on its
       falling edge, and each pair a duty sensor (RC averages against
       mid-supply into a swapped comparator). The logic runs the duty
       searches after the spacing trim.
     - spice/delay_pair.sp, spice/output_pair.sp and spice/duty_sensor.sp.
       Rows duty_cycle (trim bench, every corner) and duty_cycle_mismatch
       (trim_mismatch bench, seeds 1 and 2 in CI, ten in `make mismatch`).
       Duty with the wire load doubled at ss is run outside CI and recorded
       in the datasheet.
   * - R19
     - An inverter pair on every detector pin sits before the path switches,
       so its delay is an edge error that the swap cannot cancel: 2.83° worst
       over ten seeds at tt.
     - high
     - Each pin drives only pass gates into the paths, the inverters sit
       behind the switches, and dummy branches give every pin the same
       switched-on load in every select and swap state.
     - spice/phase_detector.sp. Rows detector_decisions (detector bench,
       every corner) and phase_spacing_mismatch (trim_mismatch bench, seeds
       1 and 2 in CI). Over ten seeds, `make mismatch` on commit 6b06dc3
       missed spacing at seeds 4, 8 and 10, where the comparator's own
       offset, not a pin's, exceeded the trim range. With the comparator's
       and stacks' devices enlarged, `make mismatch` on commit 533453d met
       spacing and duty on all ten (1.88° and 0.55 % worst).
   * - R20
     - vcentre leaks 0.81 nA in standby at ss through switches that float
       toward a rail, and the refresh ignores it.
     - high
     - Keepers at vdd/2 on both nodes, a refresh period from the droop of
       both, and a long standby in the model.
     - spice/centring.sp: the OTA's mirrors are off while its output switch
       is open, and switched keepers hold the OTA's output and the preset
       tap at vdd/2. Row vcentre_held_leakage (centring bench, every
       corner: vcentre held at 1/8, 1/2 and 7/8 of vdd, OTA on and off). The
       refresh period and the long standby in the model are listed in
       signoff/pending where not built.
   * - R21
     - Relock is 198.4 ns at ss against 200, with no margin for K_v or
       vcentre.
     - high
     - A gear shift for relock and cold lock, at most 150 ns everywhere.
     - spice/charge_pump.sp (a fifth bit, gated so its switches stand
       still while off), spice/loop_filter.sp (the gear switch),
       rtl/sequencer.sv (64 cycles of gear after each closing). Rows relock
       and relock_model (model bench: vcentre at vdd/2, both monitor
       thresholds, the drift cases' end states and a 1 ms standby, every N)
       and phase_margin_gear, gear_step (gear_shift bench) and
       cp_mismatch_fast; logic bench case gear_shift. spice/ring.sp: the
       centring stage is an NMOS in saturation with a PMOS feeding its
       source, so K_v holds with vcentre at the low monitor threshold, and
       spice/loop_filter.sp has C2 at 50 fF for the gear's margin at ff;
       both rows met at tt, ss and ff in the model bench's runs of commit
       d776a46's working tree. The gear switch's injection in the model
       stands in signoff/pending.
   * - R22
     - The model's K_v and C2 are not the loop's: 16.1 MHz against 15.2 MHz
       at tt, N = 16.
     - medium
     - f(vctrl, vcentre) measured with the chip's loads, C2 with the pump and
       OTA, and an agreement case from the model bench's own parameters.
     - benches/characterise.py measures f(vctrl, vcentre) as a table with the
       chip's loads on the ring and C2 with the pump's output and the OTA's
       input (rows bandwidth and phase_margin). The agreement case from the
       model bench's own parameters stands in signoff/pending.
   * - R23
     - The jitter estimate leaves out the shared starving devices' coherent
       flicker, nbias, the divider and the PFD.
     - medium
     - Flicker summed in power and coherently for shared devices, and runs
       for nbias, the divider and the PFD.
     - model/noise.py and benches/noise_runs.py: stage devices summed in
       power with the starving pair coherent, .noise runs of pbias and
       nbias, and the divider's and PFD's edges from .noise and their
       slopes. Rows jitter and jitter_kv_agreement (model bench, every
       corner); divider edges without an operating point stand in
       signoff/pending.
   * - R24
     - The pump's current is held flat beyond its sweep, where a 0.5 ns kick
       takes vctrl.
     - medium
     - The pump swept from rail to rail.
     - benches/characterise.py sweeps the pump's up and down currents from
       0 to vdd at the lock code and the gear's code for the model, and the
       charge_pump bench prints them at every tenth of vdd (rows relock and
       cp_mismatch).
   * - R25
     - K_v's flatness is set by thresholds: 23.3 % at ss cold and 17.8 %
       with ff devices and slow passives against 15 %.
     - medium
     - A V-to-I whose slope is set by a resistor.
     - Tried and not landed: an amplifier forcing vctrl across a resistor
       held K_v within 1.9 to 6.8 % once settled, but settled too slowly for
       the tuning bench (design failures, "K_v flatness at two crossings").
       Row kv_flatness at the corners; the crossings stay in signoff/pending.
   * - R26
     - The lock detector's window and the PFD's reset grow with the wire
       load: above 40 ps and 70.6 ps at ss with 0.3 fF.
     - medium
     - Wider stages, and both rows also at twice the wire load.
     - spice/pfd.sp and spice/lock_detector.sp with gate-loaded delay
       stages. Rows lock_window_wire2 (monitors bench), pfd_reset_wire2 and
       pfd_delta_wire2 (pfd bench), each bench running its doubled-load case
       beside the normal one at every corner.
   * - R27
     - A disable and re-enable during calibration lets the old search finish
       on counts taken with the ring stopped.
     - high
     - Calibration returns to idle when enable falls or the sequencer leaves
       its state.
     - rtl/calibration.sv with a run input from the sequencer. Logic bench
       cases bounce_* (disable, change N and re-enable in each of the twelve
       states) and retry_band, retry_kv, retry_lock and retry_centring (row
       logic_bench).
   * - R28
     - Trim completion and saturation are levels kept from the last run, so a
       retry after fail_trim fails before its trim starts, and a re-enable
       during a trim lets the old run finish on a stopped ring.
     - medium
     - Completion and failure are one-cycle events, saturation is latched at
       completion, and the trim returns to idle when enable falls or the
       sequencer leaves its locked state. The spacing codes start at mid code
       on every run.
     - rtl/trim_engine.sv and rtl/trim_control.sv. Logic bench cases
       trim_retry, trim_restart (disable and slip during the spacing and the
       duty searches, three successive trims with equal codes) and
       duty_saturated (row logic_bench).
   * - R29
     - The sequencer reads a phase-valid that clears a cycle late, so a band
       step's state lasts one cycle.
     - medium
     - A state honours phase-valid only once it has seen it low.
     - rtl/sequencer.sv. Every logic bench case checks each state's dwell
       against its budget; cases standby_during_step,
       refresh_trip_second_last and refresh_trip_last (row logic_bench). The
       flow bench fails on unconstrained endpoints (row
       logic_unconstrained).
   * - R30
     - Phase-valid rises while the outputs are still untrimmed, about 6° off
       for 800 cycles.
     - medium
     - A ready status that rises only when locked and trimmed, in the
       register map.
     - Logic bench case ready_timing, which checks ready against phase-valid
       and the trim's progress cycle by cycle (row logic_bench).
   * - R31
     - A phase selector retimed by its own output cannot switch cleanly at
       every corner.
     - high
     - A gated OR whose enables change on their own phase's falling edge.
     - Not built yet (signoff/pending).
   * - R32
     - A quarter-cycle modulator alone breaks the jitter row (5.5 ps at
       N = 12).
     - high
     - Eighth cycles from the ring's eight phases.
     - Not built yet (signoff/pending).
   * - R33
     - The spread mode's transistor benches do not fit CI.
     - high
     - The selector bench takes every advance once; the model runs the
       sequence; the 64-cycle run is a make target.
     - Not built yet (signoff/pending).
   * - R34
     - No gear reaches the 100 ns stretch with 55° of margin.
     - medium
     - Targets of 150 ns and about 125 ns with the gear; the stretch tried
       and recorded.
     - Not built yet (signoff/pending).
   * - R35
     - Standby in the spread mode freezes the profile up to 5000 ppm slow.
     - medium
     - A standby request lets the profile run to its top first.
     - Not built yet (signoff/pending).

Review after the margin work
----------------------------

Once the fast gear, vcentre's keepers and the new centring stage had landed,
the netlists, model, logic, benches and datasheet were read again against the
measured figures, with cases worked by hand. R36 and R42 are built, R40 is worked on
in part (CI's CPU time) and stays open in signoff/pending, and the rest are
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R36
     - vcentre takes 0.59 to 1.3 µs from a rail to within 5 mV of vdd/2, but
       the band search counts at cycle 40 (0.13 µs), so it can read the ring
       three to five band steps slow.
     - high
     - The preset switch is an n and a p device in series on a 2.5 kΩ
       divider (0.31 µs from a rail at ss), and START lasts 128 cycles.
     - vcentre_preset_settled and cold_lock_band (model bench, from 0 V,
       7/8 vdd and vdd, every N), vcentre_held_leakage.
   * - R37
     - Relock rests on the fast gear, which no transistor run has shown, and
       vctrl then leaves the tuning table's range.
     - high
     - Tuning table and behavioural ring to 0.05 V from each rail, and the
       gear switch's charge in the model.
     - Not built yet (signoff/pending, review_r21_relock_gear).
   * - R38
     - Trim codes are held while temperature moves, and a standby exit
       raises ready on the old codes.
     - medium
     - A retrim before ready where the held codes miss.
     - Not built yet (signoff/pending, review_r38_trim_temperature).
   * - R39
     - The output path's jitter is taken from .noise at the switching point
       over the whole band, about a hundred times too high.
     - medium
     - A charge-kick run on one delay pair with its buffer, with .noise at
       the cycle's bias points.
     - Not built yet (signoff/pending, review_r39_output_jitter).
   * - R40
     - CI cannot land on a two-core machine: 649 CPU minutes for the clean
       run of 9aeef0c.
     - high
     - At most 200 CPU minutes for the whole of CI, stalls fixed at their
       cause, workers by the CPU affinity, rewritten benches as .sp decks.
     - Each bench's CPU and wall time in the README, from the sampler that
       CI runs beside the sign-off. The budget is not met yet
       (signoff/pending, ci_cpu_budget).
   * - R41
     - The reference spur is read from a loop that is still pulling in (the
       in-lock run's largest error is 16.6 to 22.4 ps).
     - medium
     - The in-lock run starts from the settled state and its spur is taken
       only over cycles with every error under 5 ps.
     - Not built yet (signoff/pending, review_r41_spur_window).
   * - R42
     - mon_strobe was held high through lock, so the monitor decided once
       and drift never stepped the band.
     - high
     - Strobe pulsed every cycle in lock, once a refresh.
     - Row monitor_locked_crossings (monitors bench, the logic's strobe) and
       the logic bench's strobe check.
