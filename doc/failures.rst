Design failures
===============

Each entry is a failure met while the design was built, with its cause and
the fix. Figures name the run that showed them.

Prescaler lost its state
------------------------

The first TSPC prescaler alternated output periods of 261 and 339 ps at 5 GHz
in the divider bench at tt. Charge sharing from the inner node of a pull-down
stack lifted the floating first-stage node to 0.28 V while clk was high. The
mostly-off mcx device was moved to the top of that stack.

Prescaler undershoot
--------------------

The clock device at the top of the output stages pulled an internal node to
−0.23 V on each falling clk edge (divider bench, tt). The clock devices now sit
at the bottom of those stacks.

Even N could not be realigned
-----------------------------

Found by analysis of the release path. With the release taken by the
prescaler's first flip-flop, even N needed an odd number of ring cycles from
release to the first fb edge, which no preload can give. mc is now held high in
the first period after release, and one preload state (state 4) serves every
N. The divider bench shows a first-edge error of at most 0.003 ring periods at
tt, ss and ff.

Divider bench too slow
----------------------

A first divider bench took 80 s of CPU per simulated ns. The kit buffers'
extracted nets hold 1e-5 Ω resistors, which took about five times as many
Newton iterations. Benches drive clocks through kit inverters instead, and the
loop bench's reference does the same.

Operating point failed at ss
----------------------------

The divider's operating point gave NaN from the kit models at ss. Its runs now
start with uic, and the resets set every state before the release. The whole
top had the same trouble (a transient operating point that failed with
"timestep too small" at tt), so the loop bench ramps the supply and every high
code from 0 V in 100 ps, which makes the all-zero state the operating point.

Slow fb edges in the behavioural reference moved the locked phase
-----------------------------------------------------------------

The first behavioural divider made fb from tanh(12 sin(2π count/N)), whose edge
takes about 80 ps at 312.5 MHz. The PFD's input gates switch away from vdd/2,
so the locked phase measured at vdd/2 moved by several picoseconds (settling
run at tt: −18.8 ps with that edge, −11.8 ps with a 10 ps edge on the same
blocks). fb is now made with tanh(100 sin(…)), about as sharp as the transistor
divider's.

Charge pump mismatch from shared steering switches
--------------------------------------------------

With one pair of steering switches for all current cells, the switches' drop
changed with the code and gave 13 % up-down mismatch at code 15 at ss
(charge_pump bench). Each current cell now has its own switches, so every code
sees the replica's drop.

Replica amplifier left saturation
---------------------------------

The first replica amplifier's input pair had its drains on the 0.3 V node it
drives, and fell out of saturation at the window's ends (−6 % mismatch at
0.52 V, charge_pump bench at tt). It now has diode loads and mirrored outputs
with a gain of 3.

Transmission-gate steering injected charge
------------------------------------------

Transmission-gate steering switches added about 0.5 fC a cycle for each
picosecond of skew between up and upb (pfd bench, tt). The up cells now use
p-type switch pairs and the down cells n-type pairs.

Floating dump node
------------------

Switch injection on a floating dump node came back to vctrl, about ±0.5 fC
across the window. The dump node now carries 200 fF.

Pump and filter leakage in standby
----------------------------------

At ss and 125 °C the pump's floating cell outputs leaked about 100 nA onto
vctrl and the filter's taps about 46 nA. Clamp and keeper resistors to vdd/2
bring it to at most 2.7 nA. Note that the PFD's en must fall with the pump's,
because with up held high and the pump disabled about 170 nA still leaks onto
vctrl at ss.

Preset switches too resistive
-----------------------------

The filter's first preset switches were about 1 kΩ for 8 fins, and the preset
levels came out at 0.335, 0.459 and 0.582 of vdd. Wider switches and trimmed
end resistors give 0.31, 0.50 and 0.69.

PFD lost edges after a reset
----------------------------

An input edge that came within t_rst + 15 ps of the other input's edge was lost
(pfd bench, tt). The reset now releases as soon as either flip-flop clears, and
a flip-flop re-arms once both inputs have fired while its clock is low. The
first try at the re-arm held the reset at 115 ps, and taking the disarm from
the third delay stage fixed it. The blind gap is now 25 to 42 ps.

PFD output skew
---------------

Unequal loads gave 1.3 ps between up and dn. Larger drivers bring it to about
0.5 ps. Dummy gate loads made the offset worse and were taken out.

Bias start-up drew current while disabled
-----------------------------------------

The bias start-up pull-up drew 12 to 23 µA with en low. It is now gated by the
enable.

Bias bench failed at ss and −40 °C
----------------------------------

The operating point at 0 V supply failed. The bench now starts from 0 V with
uic.

Ring operating point did not converge
-------------------------------------

With the ring parked, or with kit-cell inputs high at t = 0, the operating point
sent ngspice's stepping to NaN (seen at −40 °C, and marginally at 25 °C).
Benches now ramp the supply, the codes and vctrl from 0 V.

Starved branch floated when parked
----------------------------------

The starved-branch nodes sat between two off devices when the ring was parked.
The two halves of each stage now share their control devices, so one switch of
each pair is always on.

NMOS-only V-to-I could not be linear from 0.18 V
------------------------------------------------

With Vth near 0.3 V an NMOS-only degenerated stage gives no current at the
bottom of the window. The tuning stage is now a complementary pair of rvt
devices, each degenerated by a resistor (13 kΩ and 6.5 kΩ), on a standing
current.

Fixed load capacitors gave too wide an ff to ss ratio
-----------------------------------------------------

With ideal load capacitors the ff to ss frequency ratio was 2.0 to 2.2, which
6 % steps cannot cover. A MOS gate load tracks the devices' speed and brings
the ratio to 1.75.

K_v compressed at high current
------------------------------

The starved switches were too small, so K_v fell at the top of the window.
They are now nf = 4, with nf = 16 control devices.

Doubled wire load cut the ss top frequency by 9 %
-------------------------------------------------

The plate wire caps of the band bank add off-state capacitance. A lighter MOS
load (nf 13 to 12) leaves 4.2 % margin at ss with doubled wires.

Output edge too slow at ss
--------------------------

The output pair's rise was 28 ps at ss, and a stronger pull-up alone pushed the
duty to 52 %. Equal 12-finger pull-up and pull-down and a stronger first stage
give 22 ps rise and 16 ps fall.

Park devices too weak to park a running ring
--------------------------------------------

Park devices as wide as the latch were marginal when parking a running ring.
They are now twice the latch width, checked at four phases at ss and ff.

Time-step stalls in the kit inverters' nets
-------------------------------------------

Steps over 4 ps, and now and then an enable edge, gave "timestep too small"
inside the kit INVx1's extracted nets. The step is capped at 4 ps, our own
inverters stand behind the ring's kit cells, the enable edge is 50 ps, and the
tuning bench repeats a stalled run once with a finer step.

Detector operating point with an equaliser
------------------------------------------

An equaliser PMOS between the two integrators made the operating point fail,
because the nodes are exactly equal and the device sat at Vds = 0. It was
removed, and the two precharge devices are enough.

Detector comparator hysteresis
------------------------------

The latch load on the comparator outputs depended on the latch state, so the
comparator favoured its last decision by more than 5 mV. Equal inverters now
stand between the comparator and the latch.

Detector offset that the swap could not cancel
----------------------------------------------

Edge coupling between the P and Q select lines through the shared one-hot
nodes gave 0.13 ps of offset at ss that survived the swap. 2 fF on every
select line brings it to about 0.02 ps.

Loop core operating point failed at ff
--------------------------------------

The settling run's operating point failed with "timestep too small" at ff in
the first whole sign-off run. Its supply and codes now ramp from 0 V too.

Phase error of the first transistor lock run
--------------------------------------------

The first transistor run started in lock released the divider at a fixed time,
so the first fb edge landed where the ring's phase put it, 45 ps early at tt,
and the ten cycles were spent pulling in (count error 1, spur −27.9 dBc). The
bench now makes a short run to find that edge and moves the reference to put it
20 ps late, which gives count error 0 and −41.7 dBc.

Repeated time rows in a tuning record
-------------------------------------

The tuning bench stopped at ff with "time: not strictly increasing" after all
32 band runs had finished. At a PWL corner of band 23's vctrl staircase ngspice
took steps finer than the ten digits that wrdata prints, so four rows carried
the same time. The reader now keeps the first row of a repeated time and still
fails a record whose time goes backwards.

Operating points at ff and −40 °C
---------------------------------

An AC run of the loop filter with the disabled ring attached, and operating
points of the pump with its bias and of the centring integrator, did not
converge at ff (ngspice fell back to a transient operating point and stopped
with "timestep too small"). The model bench now fits the filter from a current
step in a transient that ramps its supply from 0 V, and the integrator's deck
carries `.options rshunt=1e12`. The standby leakage onto vctrl is solved block
by block (pump with bias and PFD, filter, centring, ring). Solved together, the
fall-back operating point left nanoamperes of charging current against about
22 pA of real leakage at tt. Where a block still does not converge at ff it is
solved 20 °C warmer, up to 25 °C, and the bench prints the temperature it used
(0 °C at ff in the whole run), which overstates the droop there.

K_v falls as vcentre leaves mid-range
-------------------------------------

Cutting the ring's frequency by 13 % through the centring input takes most of
the starved branch's current, and the PMOS half of the tuning stage then runs
into triode and shunts pbias. Half-way to either end of the centring range K_v
is 8 to 18 % lower than at vdd/2, and near the bottom end it halves (centring
bench, all corners). The model scales each band's tuning curve by the centring
table and does not carry this fall, so the drift cases stay within 0.16 V of
vdd/2, where the loop gain is within its 0.8 to 1.25 spread. The monitor
thresholds that the logic will use must sit inside that part of the range.

Loop bench stalls at ff
-----------------------

Both transistor runs of the loop bench stalled at a 4 ps step at ff in the kit
cells' extracted nets, and each was run again at 2 ps, which made the loop
bench at ff the longest bench of the whole run (55 minutes). Each corner now
starts at the step it converges at (2 ps at ff), and the settling run and the
transistor runs go in parallel.

The monitor's first string failed the standby operating point
--------------------------------------------------------------

The vcentre monitor's threshold string was first 4 MΩ, and the standby deck's
operating point then failed with "timestep too small" (that deck only
converges through ngspice's transient fall-back, even without the new
blocks). The string is now 400 kΩ and always on (about 1.75 µA), so its taps
also need no settling after a wake-up. Both new blocks clear their latches
while disabled, because the standby operating point otherwise settled on a
latch's balanced state and stalled.

The trim has little authority inside a pair
-------------------------------------------

Through the cross-coupled output latch, a delay cell's code moves its partner
edge by 71 to 77 % of its own move at tt, 88 to 94 % at ss and 57 to 63 % at ff
(trim bench). The latch holds each pair near 180° on its own (a 2 ps source
error comes out as 0.2 ps), so the trim mostly sets the 0 to 90 spacing. The
four-pass search therefore does not settle at tt and ff: a second start moves
the codes again and their common mode drifts toward the ends. The one-sided
range is 4.8, 6.2 and 3.1 ps at tt, ss and ff against the plan's 8 ps at ss,
and the LSB is 0.28 ps at ff against 0.25 ps. Spacing and duty still meet
their rows at every corner. Over ten mismatch seeds, with the detector's
input stage widened, no code reached an end (see below). Trimming the pair's common mode and its difference as two
codes would give the search independent controls.

Bit steps measured from code 0 did not add up
---------------------------------------------

The trim bench first measured each bit's edge step from code 0, and code 21
predicted from those steps came out about 1 ps off, because the steps depend
on the code around them. The top bit is now measured from 31 to 32, which is
exact near mid code, and the remaining error of the detector model at the
final codes is 0.30, 0.82 and 0.38 ps at tt, ss and ff. With the comparator
offset left after four bisection runs, it accounts for most of the decisions
at the final codes that disagree with the search.

A trim fault that the search absorbed
-------------------------------------

The first circuit fault tried for the trim rows wired one cell's trim bits in
reverse order. The bench measures every bit's step and the search works from
those figures, so the reversed order cost only 0.6° and was not caught. The
planted circuit fault is now a wrong tap in the lock detector's window chain,
caught by the monitors bench.

The trim bench costs three times its budget
-------------------------------------------

One detector decision on the delay cells, buffers and detector takes about
45 CPU seconds, and the bench takes 24 of them at the final codes plus the
characterisation, so a corner costs about 31 CPU minutes against a budget of
10, in two processes of about 30 minutes wall each. A mismatch seed takes its
final decisions at the codes found alone and costs about 20 CPU minutes, so
ten seeds take about 200 against a budget of 40 and do not fit in CI's time;
the mismatch run is `make mismatch`, outside CI. A 4.5 ns frame costs 66 CPU
seconds at the 3 ps step limit (2894 time points, tt); at 4 ps and 5 ps it
costs 59 and 53 seconds and moves edges by up to 0.14 and 0.40 ps, and at
6 ps ngspice skips edges altogether, so the step stays at 3 ps.

The bench in CI now takes its final decisions at the codes found alone, as a
mismatch seed does, in one process, and the decisions one LSB either side
are `make decisions`. A corner then costs 15.7 to 18.3 CPU minutes (commit
d008c25), still over the budget.

Counting a search step costs 43 cycles
--------------------------------------

Each band search step takes 8 settle cycles, the 32 gated cycles and 3 more to
read the stopped counter and decide, against the 40 of the architecture's
budget, so the search and its neighbour take up to 256 cycles against 240.
Cold lock still comes in at about 500 cycles against the budget of 616,
because the lock itself takes 21 to 46 cycles against 200.

A detector with no window stopped the monitors bench
----------------------------------------------------

With the planted lock-detector fault at ss the detector flagged no pulse of
the 10 to 40 ps sweep, and the bench stopped on the missing window, so it
printed no figure at all and the fault's row (missed flags) had no value
instead of failing. The bench now reports a window outside its sweep as a
finding: it leaves the window unprinted, so that row fails on its own, and
prints the false and missed flags and the monitor's figures. Under the fault
at ss it printed 16 missed flags.

The standby deck stalled after the detector grew
------------------------------------------------

After the phase detector's input inverters and switches were widened, the
standby deck's transient fallback for its operating point stopped at 33 ps
with a time step too small on ref_in, the net between the reference's source
resistance and its kit inverter (whole run of commit a480a3b, tt). The
gear method and a supply ramp stalled the same way. The deck now takes the
kit inverters' tighter current tolerance (abstol 1 nA, with KLU), as the trim
deck does, and gave 0.0294 mW at tt as before.

The standby deck found no operating point with the larger detector
------------------------------------------------------------------

CI on commit 3fff31e failed power_standby at tt: with the enlarged phase
detector, the standby deck's operating point failed by gmin stepping, source
stepping and the transient fallback alike ("Transient op failed, timestep too
small"), after singular matrix warnings on the duty sensors', detector's and
ring's inner nets. A relative tolerance of 1e-4, gear integration and 50 gmin
and source steps failed the same way. Started from its initial state (uic,
the filter at 0.35 V) the deck ran at tt with a 10 ps largest step
(0.0306 mW), but at ff and with the wire doubled at tt the run stopped 4 to
5 ps in on node ref_in, at both 10 and 5 ps. A 2 ps step ran at tt, ss and
ff and with 0.3 fF at tt and ff, and the deck now uses it, at about 6.4 CPU
minutes in place of 1.2 at 10 ps. Ramping the supplies over 0.2 ns in place of the step
settled the parked blocks in other states, 0.0405 mW at tt against 0.0311,
so the figure depends on how the latches of the parked blocks come up; every
start tried stays more than 35 times under the limit (0.054 mW at most, ramped
at ff).

The trim misses its rows under mismatch
---------------------------------------

The first whole mismatch run (ten seeds at tt, `make mismatch` on commit
626beef, schematic) gave a worst spacing error of 8.10° (seed 10) and a worst
duty error of 1.70 % (seed 10), against 2° and 1 %; four seeds met both rows.
Three causes showed in its records:

- The detector's input inverters and path switches are per input pin, so the
  swap cannot cancel their mismatch: their delay errors are edge errors to the
  search. The mean of the straight and swapped flip points, which the search
  settles on, lay up to 3.6 ps of P − Q from zero (seeds 2 and 10).
- The search runs on a detector model that is linear about mid code. At codes
  far from it (seed 10 ended at 5 and 58) the model put edge 90 at −1.3 ps
  where the transistors gave −4.5 ps, and the search stopped at the wrong
  codes; three seeds had decisions at the final codes that disagreed with it.
- Each delay cell's trim load slows both edges of its node, and the pair's
  latch drags the partner edge along, so the trim cannot set a pair's duty.
  Duty under mismatch follows the rising and falling delays of each chain
  (seed 3: out0 high 2.8 ps short while out0 to out180 was 99.6 ps).

Attempt 2 (commit 84a1d01 with that detector, committed as 944f859) put the
detector's input inverters at four fingers and its path switches at two,
which halves the spread of the uncancelled delays. On four of the six seeds
that failed in the first run (2 to 5) the worst spacing
fell from 4.34° to 2.85° and the mean flip points to within 1.6 ps, while
duty stayed at 1.42 and 1.49 % (seeds 2 and 3).

Attempt 3 (commit a480a3b) keeps that detector, and the bench now takes the
codes found on transistors, fits the model's edge offsets and detector there
and runs the search again (one refit, eight frames). Over the ten seeds it
gave a worst spacing of 2.83° (seed 5; seeds 7 and 10 at 2.44° and 2.45°) and
a worst duty of 1.50 % (seed 3), and only seed 10 kept two final decisions
against the search. Seed 5 first stopped in the refit: one high decision lay
0.15 mV of comparator input above a low one, since the comparator's offset
moves with the inputs' common mode; the fit now takes the middle of such an
overlap up to 0.5 mV (commit b4a6e86), and seed 5 was run again on it.

The spacing row needs less detector error than the front end now leaves, and
the duty row needs a trim that moves one edge of each output: a delay cell
that trims the rising edge alone (a starved pull-down in place of the
switched load), with the pair latch then holding each fall on the partner's
rise. That is a new delay cell and new characterisation at every corner, so
both rows stay in signoff/pending with their best figures.

A ratioed capacitor trim still moved the partner
------------------------------------------------

The first try at a one-edge delay cell kept the switched load on the first
inverter's output and made that inverter ratioed (a pull-up of six fins
against a pull-down of two), so the load would slow the trimmed fall three
times more than the rise, with a latch a third stronger than the second
inverter (scratch deck of one pair with the output pair, tt). The code moved
out0's rise by 13.2 ps over its range, but out0's fall by 5.3 ps and out180's
rise by 4.8 ps: the loaded node's rise still came after the partner's, so the
latch waited for it. The switched load was dropped.

A precharged capacitor was too slow or too heavy
------------------------------------------------

Capacitors joined to the first inverter's output only while the input is
high, and recharged by a device of their own while it is low, load one edge
alone. Through PMOS switches and a transfer gate of two fins the charge
arrived after the crossing, so 6.3 fF gave 2.6 ps of range (tt), and a
transfer gate strong enough would have doubled each ring phase's load. It was
dropped.

Parallel starved legs gave steps that grow as 1/I
-------------------------------------------------

Legs that add pull-down current give a delay in 1/I. With the legs below one
input device (so the ring sees one gate) the range from code 0 to 63 was
2.6 ps, nearly all of it in the last codes, and legs on the input each add a
gate to the ring's phase. The delay cells now take resistors in series with
the pull-down, each shorted by its bit, whose delays add. Their values are
set so that each bit's step stays binary with its bypass's on-resistance
across it.

Trim resistors give half the step at ss that they give at ff
------------------------------------------------------------

The resistors degenerate the pull-down, and the delay per ohm follows the
stage's transconductance and the second inverter's trip point against the
latch. With the values tuned for 0.25 ps steps at tt, the largest step is
0.32 ps at ff and the range from mid code is 3.8 ps up and 5.1 ps down at ss
(scratch pair deck), against the plan's 0.25 ps at ff and 8 ps at ss. The
resistors' own spread (0.8 at ff, 1.2 at ss) helps, but not enough to turn
the ratio over. The plan's two figures cannot both be met with this cell, and
the range was favoured: at ss the trim bench's codes come within 11 of an
end (code 52 of 63, trim bench on commit 416f669), and spacing meets its row
there.

A duty trim on the output inverter's input slowed the outputs
-------------------------------------------------------------

The first duty trim put the resistors in the pull-up of the node that drives
the output inverter (48 fins). To move the fall by ±4 ps the resistors had to
be kΩ-level, and at ss that node rose for about 100 ps without reaching the
rail: out0 fell in about 60 ps, and its next rise moved 3 ps with the duty
code. Each side of the output pair is now three inverters fed from the other
input, with the trim resistors in the first, light inverter's pull-down, so
the two inverters after it restore the edge. The rise moves 0.1 ps over the
whole duty range.

The sensor's strobe kick read as a 24 mV offset
-----------------------------------------------

The first duty sensor switched its averages onto the comparator through two
gates on the output's side and one on the reference's, with the reference
node on 400 fF. The strobe kicked each comparator input onto the switches'
own few femtofarads, 42 mV on one input and 24 mV on the other, and the flip
point sat 24 mV (3.4 % of duty) from mid-supply in both swap states, so the
swap could not cancel it. Both inputs now carry 100 fF, the reference passes
an always-on gate and the same two RC sections as an output, and its divider
sits on 2 pF. The flip point is within 0.1 mV of mid-supply at tt and ss.

The outputs' mean level read 0.3 % under their crossing duty at ss
------------------------------------------------------------------

The sensor balances the outputs' mean level, and the duty row is taken at
mid-level crossings. With the output inverter at 14 fingers of pull-up
against 12 of pull-down, the rise took 23 ps and the fall 18 ps at ss, and
the mean level read 0.32 % of duty under the crossing duty (0.14 % at tt).
The bench's model takes the difference into the sensors' offsets, so the
search still aims right, but the trim at ss ended 0.45 % high. The pull-up is
now 17 fingers: 20.9 and 18.2 ps at ss, and 0.06 % or less at every corner.

The detector bench moved the wrong source
-----------------------------------------

With the three-inverter output pairs each output follows its pair partner's
input, and the detector bench drove the pairs from four independent sources
with only the middle pin's shifted. The shift then reached the partner
output's fall, not the middle output's rise: 26 wrong decisions of 48 and a
flip point of −6.88 ps at tt. In the chip the delay pair's latch holds the two
inputs of a pair together, so the bench now shifts the middle pin and its
partner alike, and gave 0 wrong decisions at tt.

The pump was on before the loop closed in the loop bench's top runs
-------------------------------------------------------------------

With the new phase path the top's K_v at tt came out 2.019 GHz/V against
1.993, across the pump code rule's rounding point, so the loop bench ran at
pump code 7 instead of 8, and model agreement rose from 16.0 % to 21.9 %
against 20 %. The transistor run's first correction had moved the error by
62 ps where the model moved it by 36 ps, and its first pump event carried
16.1 fC where the pump's current gives 10 fC, at code 7 as at code 8. The
bench held the pump on from time zero, so its dump node, started at 0 V with
every other node, was still settling at the first event, while the
sequencer enables the pump with the divider's release. The top runs now
enable it there: the first event carries 13.0 fC and the first correction is
50.5 ps (probe runs of the early run at tt).

The detector model stopped on seed 3 of the mismatch run
--------------------------------------------------------

In `make mismatch` on commit cfa4d72, seed 3 stopped at the trim bench's
refit: "decisions do not follow the comparator input: high at -4.955 mV, low
at -7.886 mV". The bench fits one comparator offset to every decision of the
detector and let high and low decisions overlap by 0.5 mV. With the front end
inside the swap and the seed's devices, the flip point sat higher in the
straight frames than in the swapped ones, by at least 2.93 mV, and moved by
at least 0.86 mV within select 3 swapped, between a characterisation frame and
one at the codes found (0.71 and 0.21 ps of P - Q at the seed's 4.15 mV/ps). The comparator's
input 5 ps before the strobe does not fix its decision alone. The detector
model only guides the search, and the figures are taken on the transistors at
the codes found, so the bench now lets decisions overlap by 4 mV (about 1 ps)
and takes the middle; a wider overlap still fails. All ten seeds were then
run again by `make mismatch` on commit 6b06dc3, and every seed's fit held
(next entry).

Spacing under mismatch missed at three of ten seeds
---------------------------------------------------

`make mismatch` on commit 6b06dc3 met duty on all ten seeds (0.71 % worst)
and spacing on seven, and missed it at seeds 4, 8 and 10 (6.40°, 3.08° and
2.56° against 2°); seeds 1 and 2, which CI runs, gave 0.64° and 1.18°. At
seeds 4 and 8 the detector's comparator is far off (a flip point above
+55.5 mV and at −47.8 mV, 19 and 11 ps of P − Q), more than a cell's range
of 5 to 7 ps can take up, so the straight and swapped searches ran into the
ends of the range and their mean is not the balance point; the bench's own
search model predicted 6.18° and 3.27° there. The seeds' threshold draws put
it in the comparator's input pair (45 mV apart at seed 4, 8 fins each) and
latch (one 2-fin NMOS 58 mV off at seed 8), with the integrators' 2-fin
stacks adding. At seed 10 the detector's offset was 3.0 ps, but the bench's
linear detector model, fitted on its offset frames, missed one of them by
10 mV, and the search that it guided stopped where the transistors gave
2.56° (the model predicted 0.47°). This is the first ten-seed run of this
detector and these cells. For seed 4 to fit, half the detector's offset and
the edge errors together must stay inside a cell's 5.9 ps, so the offset has
to fall from 19 ps to about 4 ps. By area alone (the offset falls as the
square root of the fins) that is some 16 to 25 times the comparator's and
the stacks' fins, with the integrators' capacitors scaled to keep the gain;
an offset trim of the comparator that the logic sets first, with both
integrators on the same interval, needs no such area. Either, and for the
bench a refit of the detector near the codes found, is the change named;
the row over ten seeds stands in signoff/pending until it is made.

The area change was then tried on a scratch copy of the detector (not in
the product): the comparator's input pair at 4 fins by 32 fingers, its latch
at 2 by 16 and its tail at 4 by 16, with larger resets and strobe drivers,
and each integrator stack at 2 fins by 4 fingers on 300 fF in place of 75 fF,
with the precharge, start and integrate drivers scaled to match. At seeds 4,
8 and 10 the trim then met spacing, 1.08°, 1.26° and 1.88°, with duty at
0.16, 0.15 and 0.55 % (`signoff sim` of trim_mismatch on the scratch copy,
25 CPU minutes a seed), the comparator's flip point moving to +23.7, −25.4
and −22.7 mV. The other seven, in a second run, gave 0.57° to 1.34° and
duty 0.20 to 0.34 % (21 CPU minutes a seed), so both rows were met on all
ten seeds (1.88° and 0.55 % worst). At the corners it met phase_spacing and duty_cycle
(0.651° and 0.256 % at tt, 0.213° and 0.153 % at ss, 0.772° and 0.225 % at
ff) and the detector bench gave no wrong decision at tt and ss, but at ff
its deck stopped with "timestep too small" 0.41 ns into one select and swap
state (k2, swapped). The stall and its fix are the next entry, and with it the
change was taken in commit 533453d.

The detector bench stalled at ff with the larger comparator
-----------------------------------------------------------

With the larger comparator and stacks, four of the detector bench's eight
decks at ff (k0 and k2, straight and swapped) stopped with "timestep too
small" at 0.41 or 0.51 ns, during a strobe, while the comparator's nodes
regenerated. ngspice named the reference buffer's input, a kit cell's net of
micro-ohm resistors, and the cause inside the solver was not found. For k2
swapped, gear integration, KLU, 1 TΩ from every node, a gmin of 1e-15, a
vntol of 10 µV, a trtol of 1 and 100 iterations a point all stopped at the
same time; the default current tolerance ran at ten times the cost, and a
relative tolerance of 1e-4 ran k2 but stopped k0 at 0.51 ns. Holding the
enable low for the first 0.6 ns moved the stall of k0 to a later strobe
(0.91 ns). A largest step of 1.5 ps in place of 2 ps ran all eight decks,
at 15.1 s against 13.1 s for a deck's first 3 ns, and the bench now uses
it. With it the detector bench gave no wrong decision of 48 at tt, ss and
ff, with offsets of −0.060, −0.085 and −0.039 ps (`signoff sim` of the
detector bench at each corner). The trim bench's decks, which take their
step from the bench and use KLU, had run at every corner with this detector
before the change.
`make mismatch` on commit 533453d then met spacing and duty on all ten
seeds, 1.88° and 0.55 % worst (seed 10), in 21.9 CPU minutes a seed.

The ring had not settled for the jitter run at ss
-------------------------------------------------

CI on commit 1101232 failed every model row at ss: the model bench's jitter
run stopped with "the ring has not settled 1.2 ns after release". With the new
phase path on the ring, the free-running ring at N = 16's lock point (band 1,
vctrl 0.31 V) gave periods of 199.886, 199.686, 199.687 and 199.684 ps after
its first, a spread of 0.20 ps, just over the bench's 0.1 % of the period
(0.1997 ps). The run now lasts 1.6 ns after release, so the four periods
compared start two cycles later; the test itself is unchanged.

The ring start bench stalled at ff
----------------------------------

CI on commit 90ea00f found no figure for ring_start_parked and ring_start_ramp
at ff: ngspice stopped 0.8 ns after the parked copy's enable with "timestep
too small" (on an inner net of the ring's enable inverter, after singular
matrix warnings on the drain nets of the ring's load devices), and it did so
again with the bench run alone. The deck had run at ff before the delay pairs
and output pairs took their new cells. Gear integration, a 1 nA current
tolerance, the default sparse solver in place of KLU and 1 TOhm from every
node to ground each stalled as well, at 1.6 to 2.4 ns. A largest step of
1 ps in place of 3 ps runs through: 1.889 and 1.883 ns to start from parked
and from the ramp at ff (`signoff sim`, ring_start at ff, one run, about
4 minutes).

The loop bench's band left the window with the wire load doubled
----------------------------------------------------------------

With 0.3 fF on every local net (`make doubled`, tt), the loop bench stopped
before its lock runs: band 8, which the ring bench put inside the control
window, needed 0.524 V on the whole top to reach 5 GHz, 4 mV above the
window's top. The ring bench lacks the rest of the chip, whose extra load
slows the ring, and the bench took its band from the ring bench alone. The
logic does not have this weakness, because it counts the top itself and steps
one band on a failed lock. The bench now does the same: where the top's
lock point leaves the window it tunes the next band and repeats the two align
runs, once. At tt with the doubled load it moved to band 7; at 0.15 fF the
lock point stays inside the window at every corner, so the step is not taken.

The PFD's reset and the lock detector's window grew with the wire
-----------------------------------------------------------------

With 0.3 fF on every local net (`make doubled`, commit 71bec78) the PFD's reset
pulse at ss grew from 55.7 to 70.6 ps, over the 60 ps limit, and the lock
detector's window at ss left the bench's 10 to 40 ps sweep, so it missed 4
cycles of 40 ps pulses. Both delays came from chains of small inverters whose
load was mostly wire, and the reset pulse spanned 33.1 ps (ff, 0.15 fF) to
70.6 ps (ss, 0.3 fF), more than the 2:1 that the row allows.

The delay now comes from device capacitance. In the PFD, del2 and del4 carry
MOS gate loads and are driven by slvt inverters, whose delay spreads less
from ff to ss, while del1, del3, the nor, the reset nand and the clear devices
were widened so that their wire costs little. In the lock detector, d1 and d3
carry gate loads, and the toggle flip-flop's slave path went from 1 to 2 fins,
because the shortest tick that latches was itself set by wire. Over tt, ss and
ff at both loads the reset pulse now spans 33.0 to 55.6 ps and the window 18.5
to 34.5 ps (pfd and monitors benches on the working tree before commit), and
both benches print the doubled-load figures on every run. The planted tap
fault had to move to the toggle flip-flop, because a mis-tapped chain now
gives false flags instead of missed ones.

The standby deck and two decks at ss cold find no operating point
-----------------------------------------------------------------

With the doubled wire load the standby deck found no operating point at tt and
ff, and at ss and −40 °C (`make crossings`) neither did the model bench's PFD
deck nor the centring bench's integrator deck (ngspice: "Transient op failed,
timestep too small", with a singular matrix on inner nets of kit cells). With
ff devices at −40 °C and slow passives the model bench's pump noise deck at
N = 13 failed in the same way. That a shunt to ground mends it (below) points
to inner nets that too little leakage ties at the cold corners. On the
PFD deck, a larger gmin and more gmin and source steps did not help, while
1 GΩ from every node to ground did. That shunt would leak more than the
filter does, so it is not used. A node set for the kit cells' inner nets is
the fix, and the cases are listed as open.

The centring bench's integrator deck now converges at ss and −40 °C. gmin and
source stepping met a singular matrix first on the control inverters' inner
nets, and once those had a node set, on the OTA's bias chain and reference.
Every copy has static controls, so the run starts from their levels and from
the bias chain near its own (an initial state, without an operating point),
and the rest settles within nanoseconds. The bench runs there with the
centring range at 17.6 %. The standby deck now also runs with the default
tolerances: without the 1 nA current tolerance it gave the same power at tt,
ss and ff and with 0.3 fF at ff (0.0311, 0.0272, 0.0401 and 0.0426 mW, scratch
runs of the deck that signoff wrote for commit 1332f32).

K_v flatness at two crossings
-----------------------------

At ss and −40 °C (`make crossings`) K_v departs from its band's mean by up to
23.3 %, and with ff devices and slow passives by 17.8 %, against 15 % (13.9 %
worst at the corners). Every other ring row holds there.
The stage hands over between an rvt NMOS with 13 kΩ and an rvt PMOS with
6.5 kΩ at mid-window, both in weak inversion there, with only 1 to 3 gm·R of
degeneration, so its slope follows the thresholds.

An amplifier forcing vctrl across a resistor (50 kΩ of the filter's kind),
with a self-cascoded copy into pbias, held K_v within 1.9 to 6.8 % of each
band's mean at every corner and crossing once settled (scratch decks of the
stage with the bench's five levels, 8 ns after release and 3 ns a level). Its
output gate carries 50 fF for stability and the pairs' 2 µA tails slew it, so
the stage took 3 to 5 ns to settle after enable (more than 8 ns at ss, −40 °C
with vctrl at 0.18 V) and 0.3 to 1.3 ns after an 85 mV step. The tuning bench
measures 2.5 ring periods after release and allows 2 periods between levels,
so at tt it read a K_v spread of 197 % with two reversals. Two earlier forms
failed on their own: with a PMOS and an NMOS pair tied at one output the
forced node could not follow vctrl at the bottom of the window (43.8 % at tt),
and with diode-loaded pairs and mirrors the copy's cascode left saturation
near the top (10.6 % at tt but 17.9 % with ss devices and fast passives). Five
times the tail current shortened the start to 1.3 to 1.6 ns only, with 24 to
34 % overshoot. The threshold-set stage was kept, and a resistor-set stage that
starts within a few hundred picoseconds is still needed, so the case stays
open.

vcentre leaked while held
-------------------------

The first centring path left two nodes floating while their switches onto
vcentre were open: the preset divider's tap, with the divider unpowered, and
the OTA's output, which the OTA drove to a rail while held. One half of each
switch then had its gate a few tens of millivolts from its source and the
distance to a rail across it, and vcentre leaked 0.81 nA held at vdd/2 at ss
against 0.006 nA at tt (centring bench). On 5.5 pF that is 0.15 mV/µs, which
moved the ring about 16 times faster than vctrl's own droop. The OTA's mirrors
are now off whenever its output switch is open, and both nodes are held at
vdd/2 by switched keepers (10 MΩ and 2 MΩ a side) that open when their switch
closes. The switches were resized for leakage, because at the monitor's
thresholds an open switch still sees vcentre's distance from vdd/2. Held at
1/8, 1/2 and 7/8 of vdd, vcentre now leaks at most 0.015, 0.025 and 0.023 nA
at tt, ss and ff, or 0.6 to 0.7 of vctrl's droop through the ring (centring
bench on the working tree before commit). The preset from a rail now takes
1.3 µs at ss in place of 0.35, which is listed as open.

The fifth pump cell moved the static offset
-------------------------------------------

The fast gear needs a fifth pump bit. Its cell of sixteen units first had its
steering switches on the PFD's up, upb, dn and dnb lines like the others,
which doubled the switch load on each line, and the PFD's static offset went
from +0.3 to +1.6 ps to −4.6 to −5.4 ps (pfd bench at tt, ss and ff). The
lock rows allow 5 ps of locked error, so this alone could have failed them.
The fifth cell's switches are now driven through gates of its own bit, so
they stand still while the bit is off and each line sees one small gate
input. The first gates were nand and nor stacks, which brought the offset
back to +0.47 ps at tt, but a stack's inner node floats while the bit is off,
and in CI on commit 6bb1933 the pfd bench and the gear_shift deck found no
operating point at ff (singular matrix on the lock detector's and the kit
inverters' inner nets, so the stacks were not shown to be the cause). Pass
gates with a clamp on each gated node, which leave no node floating,
replaced them: offset +0.38 ps at tt and −0.33 ps at ff, every pfd row met at tt and
ff, and gear_step 0.448 mV at ff (pfd, gear_shift and charge_pump benches on
the working tree after 6bb1933). In the fast gear the cell switches about
20 ps after the others with the same pulse width.

Pump code changes disturb the currents for a nanosecond
-------------------------------------------------------

A code change connects the parked gates of the pump's cells to icp_ref and
nbase, which share their charge with them. With the pump alone at tt, from
code 9 to 19 and back, the up current fell to about 20 % and the down current
to zero for about 0.1 ns, and both were back within 1 % after about 1 ns. A
code that changes on the rising reference edge, where the PFD's pulses are,
would pump an unequal charge in that cycle, so the logic changes icode and
gear away from that edge.

A dummy switch to cancel the gear switch's charge
-------------------------------------------------

As gear falls, the switch leaves 0.5 to 1.9 fC in the filter, mostly from its
PMOS half, and vctrl settles 0.11 to 0.45 mV higher (gear_shift bench). A dummy
PMOS of 56 fins, turned on as the switch turns off, cut the step to about
0.1 mV either way. Its gate leakage in the normal gear, 40 to 85 pA, would
nearly double vctrl's standby droop at ss, so it was left out and the step
is bounded by the gear_step row instead.

Calibration outlived a disable
------------------------------

The calibration engine ignored enable and the sequencer's state, so after a
disable and re-enable within a calibration it kept counting on a stopped ring,
and its late completion was taken as the new run's result. The engine now has
a run input (enable and the CALIBRATE state), returns to idle the cycle run
falls, and gates its counter and the pump-table write by it. The logic bench
disables, changes N and re-enables in every sequencer state.

Stale phase-valid in STEP and in an extended refresh
----------------------------------------------------

The lock monitor clears its flag a cycle after it is disarmed or cleared, so
STEP ended after one cycle and a monitor trip in the last two cycles of a
refresh entered standby a cycle after the band step. A waiting state now
honours phase-valid only after seeing it low since the wait began (a band step
in a refresh begins a new wait). The bench checks every state's dwell, and
runs a standby request during a step and trips at refresh cycles 62 and 63.

PFD left on after the pump on failure and disable
-------------------------------------------------

On FAILED and on a disable en_cp fell at a rising edge and en_pfd half a cycle
later. The pump, divider, bias and ring now stay on for one cycle after the
loop opens there, as on entering standby, and the plant flags any pump or
divider turn-off while the PFD is on.

Monitor synchronisers unconstrained in the flow
-----------------------------------------------

A false path from the analog monitor inputs left the first flops of their
synchronisers unconstrained (six endpoints in check_setup), unnoticed because
the flow bench did not read check_setup. Those inputs now have a zero input
delay with a half-cycle max delay and no hold check, and the flow bench fails
on any unconstrained endpoint.

Fast gear short of phase margin at ff
-------------------------------------

At ff the filter's R and C1 are both low, so the zero sits high against the
crossover and the normal gear already has the least margin (58.8° against
61.3° at tt). The fast gear (code 17 from code 8, R × 0.634) gave 53.5°
against 55° in the model bench. By the model's loop at ff, a milder R ratio
helps and a smaller pump step alone does not: R divided by 1.33 with a pump
of 1.5 to 1.67 times gives 55.6°, while R × 0.634 gives at most 53.5° with
any pump step from 1.5 to 4 times (at twice). A milder ratio also slows relock, whose
tail falls with R, so the gear as planned was kept and the case is listed
as open.

K_v collapses at the low vcentre threshold
------------------------------------------

The model bench's f(vctrl, vcentre) table at ff shows the ring's vcentre input
saturating below about 0.15 V, where K_v at mid-window falls from 1.98 to
0.43 GHz/V. Relock from the monitor's low threshold (0.092 V) then took
339 ns with the gear against 200. The low threshold must move inside the range
where K_v holds, or the vcentre input's range must reach lower, and the case
is listed as open.

Pump sweep from the rail failed at ff
-------------------------------------

A DC sweep of the pump from vctrl = 0 found no operating point at ff. The
model bench now sweeps from mid-window out to each rail and joins the two
halves.

Jitter estimate without the bias lines, divider and PFD
-------------------------------------------------------

The estimate referred the tuning stage's noise to vctrl alone, left out nbias
and its mirror, summed the ring's flicker over devices as one amplitude, and
took the starving pair as independent on each side of a stage. The divider and
the PFD were not estimated. Every stage device is now summed in power, with
the starving pair summed coherently over both sides. The bias lines' noise
enters through their gain, taken from the stages' conductance and the impulse
sensitivity (this gain gives the ring's K_v to within 16 %). The divider and
PFD edges come from .noise at their switching points and their slopes. The
estimate rose from 2.24 to 2.51 ps at tt, and is 3.21 ps at ss (model).

Chain decks without an operating point
--------------------------------------

The PFD and divider decks of the jitter estimate found no operating point near
a switching point, because the kit cells' extracted inner nets and latches
that regenerate in the sweep stop ngspice. The decks hold the kit inverters'
static outputs, keep the flip-flops that the edge would fire disarmed, find
the switching point in one sweep, settle the deck there, and start the noise
run from a node set. The prescaler and the clock inverter still fail, and are
counted at the largest measured edge until they converge.

The loop bench read K_v from two runs at different steps
--------------------------------------------------------

With the new blocks the whole top stalled at a 4 ps step at tt too (on node
ref_in, the kit inverter's extracted net at the reference input), in the low
align run but not the high one. The low run was repeated at 2 ps, and the
step alone moved the top's frequency by about as much as the 5 mV between the
two runs, so K_v read 0.36 GHz/V against about 1.95, the pump code came out
at 15, and model agreement on the top's run read 79.3 % against 20 (loop
bench at tt on the files of commit 4d71a41). An align run that needed a finer
step than its partner is now repeated at that step.

The pump's sweep at code 31 found no operating point at ff
---------------------------------------------------------

With the fifth cell gated by pass gates, the model bench's pump sweeps at ff
stopped at code 31 (the first point of the last sweep, on the bias's kit
inverter), where every earlier sweep's first point had already needed gmin
stepping. The pump decks now carry 1 TΩ from every node to ground, as the
standby deck does, which moves the measured currents by well under a
nanoampere, and all 64 sweeps of the failing deck then ran (scratch run of the
deck that the model bench wrote).

The planted filter fault crashed the model bench
------------------------------------------------

With the model bench's filter step now at 12 ns and the pump on vctrl, the
planted fault's tenfold zero resistor left vctrl still moving from the supply
ramp at the step (R·C2 about 11 ns), so the bench stopped with an error, and
signoff, which needs the row to go from pass to fail, did not count the fault
as caught (CI on commit 6bb1933). The fault is now a doubled resistor (each
part of the split entered with the whole 9.5 kΩ), which settles in time and
doubles the loop gain: about 32 MHz against the 24 MHz limit by the model's
loop at ff.

The whole run did not fit in CI's two hours
-------------------------------------------

CI on commit 1bff00d stopped at its limit of 7200 s. The spec part took
5392 s, and the planted faults, which start after it, had not ended. Each
fault runs its row's bench on two of the eight cores, so the model bench's
three corners run in two rounds, and the flow fault ran its flow on two
cores. Runs of single decks found no time step or solver option that saves
time without moving the figures. A 3 ps step in the loop's early run at ff
moved its first error by 3.7 ps, and 4 ps stalled at once. With KLU the same
run had used 17.8 CPU minutes, unfinished, against 18.9 for the whole run
without it. An align run took 280.6 CPU seconds with a 1 nA current
tolerance and 280.5 without, and steps of 5 and 8 ps stalled the settling
run. The trim bench's final decisions were cut to the codes found, the flow
was given four cores (13.9 minutes of wall time beside other runs, against
17.8 alone on two, with the same figures), and the project's rows now start
the longest benches first. `bash .ci/run` on a clean clone of commit 86bb925
then took 4291 s, with 3429 s for the spec part and 816 s for the faults.

The planted filter fault stopped the model bench at ss
------------------------------------------------------

CI on commit a69cb52 failed on the planted filter fault: with each part of
the split resistor at the whole 9.5 kΩ, the model bench at ss stopped with
"vctrl still moves at 1.51e+05 V/s before the step", so the bandwidth row had
no figure at ss and signoff did not count the fault as caught. The supply
ramp's kick on vctrl decays with R·C2, and the doubled resistor left 0.5 mV of
drift at the 12 ns step (scratch copies of the step deck at ss: 1.75e4 V/s
unpatched, 1.51e5 V/s patched, against about 5e4 V/s that the settling check
allows). The step now comes at 24 ns. The model bench on a patched copy at ss
then read 28.8 MHz (bandwidth fails, as the fault should make it).

The ring's K_v collapsed with vcentre at the monitor's low threshold
--------------------------------------------------------------------

Relock from vcentre at the monitor's low threshold took 339.2 ns at ff (model
bench on a69cb52). The centring stage's PMOS half, gated by vcentre and
sourcing into pbias, runs in triode once its gate is near ground (pbias sits
above vcentre plus a threshold), so its current followed pbias and took the
tuning stage's current away; at ff it took all of it and pinned the diode.
DC sweeps of the tuning and centring stages (scratch decks) gave the slope of
pbias's current on vctrl at mid-window, with vcentre at 1/8 of vdd, as 0.31,
0.56 and 0.04 of its value at vdd/2 at tt, ss and ff. A larger source resistor
with a wider PMOS held 0.73 to 0.75 but left only 56 % of the current to take
away at ss, too little for the centring range. The stage is now an NMOS that
carries most of the standing current at vdd/2 and stays in saturation
(0.84 to 0.96 of the slope at 1/8 of vdd). Model bench at ff: relock from the
low threshold 118.4 ns.

The first NMOS centring stage missed kv_flatness and a cold lock
----------------------------------------------------------------

The first NMOS stage (6.5 kΩ, 200 kΩ for the rest of the standing current)
raised the currents at ff by about 13 %: the tuning bench read kv_flatness
15.08 % at ff (K_v falling toward the top of the window), and in the model
bench at ff the logic's calibration failed at N = 12, as band 31 no longer
reached 3.75 GHz low enough in the window. The rising tuning half's resistor
went from 13 to 11 kΩ (a DC prediction through each band's measured f(I) put
the flatness at 7 to 12 %), and the standing current came back to the old
level.

The NMOS centring stage raised drift_error to 5.19 ps at ss
-----------------------------------------------------------

The PMOS half had also made the ring less sensitive to vdd, as its current
rose with vdd at a held vcentre. Without it the ring's supply sensitivity at
ss rose from 58.5 to 69.0 %/V, and a supply ramp at N = 15 gave 5.19 ps
against 5 (model bench at ss). 120 kΩ from vdd into the NMOS's source took
4 to 7 µA/V more away but lowered the current at the bottom of the window,
and with C2 at 50 fF the figure read 5.71 ps at ss and 5.22 at tt. A PMOS
gated by vcentre that feeds the NMOS's source from 50 kΩ (its drain near
ground, so it never leaves saturation) takes 20 to 37 µA/V away as vdd rises:
drift_error 4.34, 4.93 and 4.84 ps at tt, ss and ff.

The fast gear's phase margin at ff
----------------------------------

The gear (pump code 2 (icode + 1) - 1, R × 0.634) gave 53.2 to 53.5° at ff,
where R and C1 are low and the zero sits high, and the pole from C2 and the
reference's sampling take the rest. A gear with R × 0.75 and a pump of 1.75
times gave 55.4° by the model's loop but relock_model 160 ns at ss (model
bench on a patched copy). C2 is now 50 fF in place of 115 fF, which moves the
pole up: the model bench reads 55.3° in the gear at ff and 61.2° in the
normal gear, with the reference spur still far inside its −30 dBc limit by the
ripple's scale.

The loop bench's start check read the charge sharing on the smaller C2
------------------------------------------------------------------------

CI on commit d776a46 stopped the loop bench at tt: "align_low: v(vctrl)
started at 0.3625 V, not at the 0.375 V set". The check is there to catch an
initial state that ngspice dropped, and it compared vctrl's first sample with
a 10 mV tolerance; with C2 at 50 fF the gates on vctrl take about 12 mV of its
charge at the first step (a few millivolts on 115 fF). The check now reads
the filter's zero node on C1, which keeps the value set and still falls to
zero where the initial state is dropped. The planted filter fault's patch
carried C2's old line as context and now carries the new one (model bench on
a patched copy at ff: bandwidth 34.8 MHz, which fails).

The stalls that make CI slow have no cure in the deck
-----------------------------------------------------

Most of CI's time goes to runs that stall with "timestep too small" and are
repeated at a finer step, or that run at a fine step from the start because
they once stalled. We looked for the cause in every bench that does this, by
hand on its own deck, and found none that a deck can remove. The node that
ngspice names is the first failing one in its numbering, not the cause
(ref_in in the loop, standby and detector decks, a kit inverter's drain such
as xring.xenk.n_m0_d in the ring, tuning, centring and model decks). In the
one case dumped, the drain of an on NMOS in a kit inverter sat within 30 µV of
0 V while the step fell to about 1e-12 of the largest step after 14
rejections. With gmin at 1e-15 the standby deck reported a singular matrix at
a device's self-heating node. None of these moved the stall: 0.01 to 20 fF on
the named node, a series resistor or pull-up on an enable, gear integration,
KLU off or on, abstol, vntol, reltol, trtol, itl4, xmu, rshunt, supply ramps,
our own transistors in place of the kit's reference inverters. The loop's
whole top takes about 13 Newton iterations a point at 4 ps and about 4 at
2 ps, so a nanosecond costs about the same CPU at either step. Starting the
top at 2 ps, which saves the stalled 4 ps run (1.1 to 5.3 CPU minutes a run
at tt), was tried at tt and not kept, because it was not run at ss and ff.

ngspice's smallest step is 1e-11 of the largest (CKTdelmin in its transient
set-up), and the stalls ended at steps of 1.25e-23 to 2.5e-23 s, so a run at
1 or 2 ps gets through the same Newton trouble that ends a run at 4 ps. The
likely cause is the kit cells' extracted nets (ohm-level resistors on
attofarad capacitors) together with BSIM-CMG's behaviour near Vds = 0, which
only a change of the cells or the model would reach. Trim runs with gear
integration at 1.5 ps did not stall at tt but moved every code, and were not
run at ss and ff, so they were not kept.

The stalls are repeatable, so the benches now start a run at the step that
converges where the coarser one always stops. The trim bench's 3 ps check deck
at tt stops at 5.5272e-10 s every time, and abstol, reltol, itl4, gmin,
rshunt, trtol, chgtol and vntol leave that instant where it is (gear and xmu
move it by a few picoseconds). It stalled there again in a hand run on
8f06514, so the check at tt now starts at 1.5 ps as well. At tt the whole top
goes through at 3 ps (the in-lock run at 22.7 CPU minutes against 29.9 at 2
ps, alone on one core), while at 4 ps it stopped at ref_in 16.7 ns in. At ff
it stops at 3 ps within 1.2 ns, with the kit inverters, with the source
driving them directly, and with device-level inverters (at 9.7 ns, and at 2.5
ns with 2 fF on ref_mid), so ff stays at 2 ps. Which tuning bands stall at 4
ps at tt changes with any change to the deck (bands 8, 11, 17 and 21 stalled
in one run and not in the one before), and a band measured at 4 ps reads up to
0.16 % slower than at 2.4 ps. So the tuning figures at tt followed the stalls;
the bands at or above the stalling step now start at the retry step at tt and
ff.

The trim bench's ngspice held every node of every run
-----------------------------------------------------

The trim bench runs a whole corner in one interactive ngspice, and ngspice
kept every node voltage and source current of the circuit at every point of
every run until it quit, although the bench writes ten probes. By the check
run at tt the process held 3.7 GB (hand run on 8f06514), and CI runs five such
chains at once (three corners and two mismatch seeds) beside the other
benches. Each run now saves the ten probes alone and drops its plot once they
are written. The save list has to be given again after every reset, because
reset clears it. The process stays near 35 MB, and the data files are the
same as before. Runs of 2 and 3 ns of the same deck, with and without the
save, took the same CPU within the machine's spread.

Spinning OpenMP threads in the flow
-----------------------------------

Beside other runs, the flow's global placement cost ten times its CPU: idle
OpenMP threads spin while the thread they wait for is descheduled, and the
spin counts as CPU. A rerun of placement without IOs on the same input gave
the same database in 64.2 CPU seconds with the default wait policy and in
5.4 with OMP_WAIT_POLICY=PASSIVE, which flow/run.sh now sets. The flow also
stops after its final report, since the GDS merge and the report's images
are read by nothing. The flow bench went from 18.1 to 15.1 CPU minutes with
the same routed layout; what is left is the detailed router's own work.

The flow's planted period fault counted as a crash
--------------------------------------------------

With a clock period written in ns, the flow now stops after CTS, since no
repair can close a setup slack below minus the period. The bench first
printed that slack and exited 1, and signoff then threw the figure away ("runs
gave no value"), so the planted fault counted as a crash and not as a catch.
A stopped flow now prints setup_slack_ns and exits 0. The row fails on its
figure (-1.19 ns), and every other flow row fails for want of one.

The band search counted while vcentre still moved
-------------------------------------------------

vcentre floats on its 5 pF in IDLE and FAILED, so a cold lock starts from
wherever the last lock or failure left it. The preset switches were sized for
held leakage (about 50 kΩ at ss) and took 0.96, 1.3 and 0.59 µs from vdd to
within 5 mV of their level at tt, ss and ff, while the band search took its
first count at cycle 43. The model set vcentre to vdd/2 in one step, so no
cold lock it ran could show it. Once the model ran the preset path measured on
the schematic and cold lock started from 0 V, 7/8 vdd and vdd (model bench at
tt on 5b7434d), vcentre was 78, 156 and 195 mV from its level over the first
count, and cold lock at N = 14 ended on band 16 where the search picks band 12.

A bigger switch could not be both fast and tight. An n device onto vcentre
leaks through its channel near the bottom of the range, where its gate is only
vcentre below its source, and a p device does so near the top, while an off n
device also leaks 5 to 9 pA a fin from its drain at 7/8 vdd. The preset
switch is now an n device on vcentre's side in series with a p device, so at
either end of the range one of them is off by half the supply and only the n
device's two fins of drain leakage reach vcentre, on a 2.5 kΩ divider. From a
rail it takes 0.21, 0.31 and 0.14 µs at tt, ss and ff (centring bench) and
0.33 µs at ss and −40 °C in a run of the block alone, and the held leakage fell
to 14.4, 17.2 and 19.1 pA. START now lasts 128 cycles, so the first count comes
0.1 µs after the slowest of these. The series node between the two devices sits where only
off devices hold it, so the standby operating point in the model bench needs
a 1 TΩ shunt there, which moves vcentre's standby current by under 0.1 pA.

The centring integrator's own ramp took the drift error past 5 ps
-----------------------------------------------------------------

With the series preset switch in place, the drift row read 5.05 ps at ss
(limit 5), on the supply ramp from 0.735 to 0.665 V at N = 12, and 5.01 ps at
N = 15. The error there was 2.3 ps while the supply moved and rose to its peak
about 80 cycles after the ramp ended. vcentre keeps moving after the ramp, and
each step of it is a frequency step that the main loop has to follow. Rerun
from the same measured parameters with the OTA's gm and current scaled, the
worst drift case at ss went to 5.18 to 5.52 ps with both doubled and to 4.68 ps
with both halved, while ff did not move (4.71 ps) and tt fell from 4.37 to
4.16 ps. The OTA's output mirrors are now 8:1 in place of 4:1, which halves
gm and the output current and leaves the input pair's branches where they
were. On the schematic at ss the worst drift case is 4.69 ps, relock in the
model 144 ns (own limit 150) and the centring crossover half what it was.
The band step beyond the centring range at ff costs more with the slower
integrator: 358 ps of excursion and 170 ns back under 5 ps, against 205 ps and
144 ns, still without a slip (whole run of 0aa1b34). No row bounds it.

The vcentre monitor decided once per lock
-----------------------------------------

The logic raised mon_strobe when the loop closed and held it high through
LOCK_WAIT, LOCKED and STEP. The monitor's comparators decide only on the
strobe's rise and keep that result, so a drift in lock never stepped the band
and a centring failure was never flagged. The benches hid it, because the
monitors bench strobes the comparators every cycle, the model samples the bits
every cycle, and the logic bench's plant followed the strobe's level. With the
plant taking the bits on a rise only, the logic bench's band_step case made no
step and centring_end_band stayed locked on band 31. A monitors-bench run that
drives the monitor with the logic's own strobe through a cold lock left both
of its crossings in lock unflagged at tt. The strobe is now a pulse from each
falling edge to the next rising edge in every cycle of lock and once a
refresh, built from a toggling falling-edge flop and a rising-edge copy of it.
The crossings are flagged at tt, ss and ff, and the logic bench passes. The
strobe's output path now has the least setup slack, 43.9 ps at the slow
corner.

The divider's gate and output edges found no operating point
------------------------------------------------------------

In the jitter estimate the program divider's last two edges, the fb gate (q2
to fbb) and the output inverter (fbb to fb), found no operating point at ff,
and the output edge none at tt, neither from the settled node set nor from
the plain sweeps. They were then counted at the largest measured edge, and at
ff, with no divider edge measured, at the largest PFD edge. The failing
attempts took about 7 CPU minutes at ff and 3 at tt (scratch runs of the two
edges on the files of 8f06514).

Two parts of their deck had no defined DC level. With the prescaler left out
nothing drives pre_out, which reaches only gates, so its level rests on gate
leakage and the 10^16 Ω shunt. With the PFD taken out of the deck the operating
point at ff still ended in NaN, and with pre_out held as well it converged. The
PFD's reset loop, free in the deck, has a DC solution with the loop's nodes
near mid-supply, which ngspice finds from scratch (the PFD alone at ff: uy
and dy at 0.32 V, rstb at 0.38 V). With pre_out held and the loop free the
operating point at ff still failed.

The divider decks now hold pre_out high, where it is while the edge that set
q2 passes on to fb, and the PFD's uy and dy at vdd, its cleared state.
Neither node is on the path of the two edges. Both edges now find their
operating point and pass the switching-point check at tt, ss and ff, in 0.1
to 1 CPU minute each. At ss, where both were measured before, their noise
spectra moved by at most 1.6e-5 of themselves. At tt the divider's share of
the jitter fell from 0.259 to 0.251 ps and the total from 2.512 to 2.511 ps,
because the gate edge, the noisier of the two, had stood in for the output
edge. At ff the share rose from 0.158 to 0.170 ps and the total from 1.838 to
1.840 ps, because the largest PFD edge, which had stood in for both, is
quieter than the noisier of the two (model bench at tt and ff on the working tree of
bf7e9d3, against the same runs with the edges that failed before counted as
stand-ins).
