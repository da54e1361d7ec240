Design notes
============

Each note records a failure met while building the buffer, with its cause and
the fix. Figures are from the schematic at tt unless a corner is named.

Operating point ends in NaN
---------------------------

The AC benches failed their operating point with every node at NaN, and the
failure came and went with unrelated edits (a capacitor model, the source
resistance). The kit's PSP devices have no Newton limiting, so the first
iterations from an all-zero guess drive the bench current's node and the
interlock logic far beyond the rails, where the model returns NaN. We give the
AC benches nodesets for the bias lines, the interlock gates and every level
shifter latch (benches/include/nodeset.sp). The transient benches start from
zero with uic and supplies that ramp in 1 us, so they need no operating point.

Fold mirror pole took 13 degrees
--------------------------------

With a 40/2 um top mirror the phase margin fell from 64 to 58 degrees when the
UGB was raised by 28 percent. The mirror's gm of 0.12 mS on 0.5 pF of gate
capacitance put a pole near 35 MHz with its zero at 70 MHz, which costs about
13 degrees at an 18 MHz crossover. The mirror is now 20/1 um, and the margin
is back at 66 degrees at tt and 63 at ff_cold.

UGB close to its limit at ss_hot
--------------------------------

The first input pair (40/2 um) ran at a gm/ID of about 8, so gm1 was 0.12 mS
and the UGB only 10.1 MHz at ss_hot against a 10 MHz limit. The pair is now
60/1.5 um at a gm/ID of about 10.5, which gives 13 MHz at ss_hot and keeps the
gate area at 90 um2.

FSM counted each clock edge twice
---------------------------------

On transistors the calibration ended after 69 cycles instead of 101, with
COMPARE phases of 3 to 6 cycles. A dump of the Icarus side showed the clock
passing 0, x, 1 on most rising edges. The input bridges had separate low and
high thresholds, and with the fine time steps of the whole buffer a time point
often fell between them, so the bridge sent x. In Verilog both 0 to x and
x to 1 are posedges. The bridges now use one threshold at half of vddd, and
the count is 101 cycles again.

Slicer bias current five times too low
--------------------------------------

The slicer was first sized against a 4/2 um bias diode, but tarcab_bias uses a
20/2 um diode so that the input tail stays saturated at vin = 1.7 V. Under the
same vbp the slicer's tail would have carried about 0.7 uA. Its tail and gain
source were widened five times (10/3 um and 5/3 um).

Shifter latch lost the fight at low vddd
----------------------------------------

The first latch passed the paired corners, but at ss, 0 C with vdda = 3.6 V and
vddd = 1.08 V it never flipped, because the 0.5/1 um pull-up gave more current
than the pull-down with 1.08 V of gate drive. The supplies vary independently,
so that case counts. The pull-downs are now 4 um wide and the pull-up of node a
is 0.3/2 um. The pull-up of node b is 0.3/6 um, which keeps the state defined
on vdda alone.

Slicer offset against headroom and speed
----------------------------------------

A 1/2 um NMOS mirror gave 6.5 mV of offset sigma. A 1/8 um mirror raised its
gate-source voltage to 1.14 V, and at inn = 0.2 V the pair went into triode.
A 4/4 um mirror in moderate inversion gives 3.5 mV, but a 4/4 um gain device
slowed one decision to 468 ns at ss_hot. The gain device is now 1/1 um, the
same W/L at a sixteenth of the gate area, and the slowest decision takes 79 ns.

Decision sampled without margin
-------------------------------

With two synchroniser flops, a decision read on the last COMPARE edge uses the
slicer output sampled 1.0 us into COMPARE, which is the slicer's own estimate
before the shifter and interlock delays. The FSM now applies the decision and
the next trial bit one edge after COMPARE ends, so the value used was sampled
1.25 us in. The sequence is still 96 cycles after the synchronisers.

Comparison operators in ngspice control blocks
----------------------------------------------

In a .control block, ``>`` and ``<`` redirect output, so ``let x = v(a) > 0.6``
wrote a file and left the vector undefined, and a later ``if`` on it did not
stop the script. The decks use ``gt``, ``lt`` and ``eq``.

Settling window read the output after the input had moved
---------------------------------------------------------

Ending each measurement window at the next source midpoint let the output
start to move before the window closed, because the buffer follows vin behind
10 kOhm. The window and the value before an edge now end at the last source
sample still within 1 percent of its old level.

Ready flag never rose at ss_cold
--------------------------------

At ss_cold the calibration never started, because ready stayed low at
vdda = 3.0 V. The supply detector stacked two PMOS diodes ahead of an NMOS
threshold, and at ss and 0 C the two diodes took 2.36 V, so the NMOS gate sat at
0.64 V, below its threshold. One diode is used now, and a DC sweep of vdda puts
the trip point at 1.0 V (ss_hot) to 1.4 V (ss_cold), with ready low at every
corner when iref is absent.

Step rang past its target
-------------------------

After the SRE made the slew about 40 V/us, the rising step overshot by 81 mV
and the falling one by 137 mV at tt, and both took about 92 ns to settle.
One step run at tt with the inner nodes saved (with the output pair held off
by the bias, as landed) gave three causes:

- The input pair's wells sit on its tail, which follows vout at the slew rate.
  The gate of the off device is in accumulation, so about 0.23 pF of gate
  capacitance couples the moving tail into vin behind the 10 kOhm source. vin
  rose 84 mV above its source on the rising edge, and vout followed it. With
  a 1 Ohm source the rising overshoot fell to 19 mV and the settling to 69 ns.
- The SRE pair (20/1 um) stayed fully steered until vout was within about
  0.1 V of vin. Its mirrors need a few nanoseconds to turn off, and at
  50 V/us the output ran 100 mV past the target in that time.
- On the falling edge the tail's charge leaves through the input device into
  fold_r, which rises to 1.3 V and cuts off its cascode. The loop only regains
  control once fold_r is back near 0.3 V.

Tying the pair's wells to vdda halved the kick, but the body effect raised
the tail to 2.74 V at vin = 1.7 V on 3.3 V, which leaves no headroom at
3.0 V. A larger rectifier current (a wider dead zone) cut the overshoot but
also the slew rate. We narrowed the SRE pair to 4/2 um instead. Its wider
steering range lets the rectifiers cut the SRE off while vout is still about
0.2 V from vin, so the mirrors' turn-off delay ends before the target and the
main pair finishes the edge. The slew rates did not change (43.9 and 52.0 V/us
at tt), and the settling time fell at every corner, to 80.3 to 86.5 ns rising
and 80.7 to 89.8 ns falling (step bench, schematic, with the fold sinks at
120/4 um). The kick (68 to 92 mV) and the falling overshoot (68 to 146 mV,
largest at ff_cold) remain, and the step bench prints both.

Output pair on while disabled
-----------------------------

With the bias off the floating class-AB control carries no current, so gp and
gn floated to 1.87 V and 1.22 V and the output pair drew 3.2 mA from vdda
(system bench at tt, before the fix). Two switches now hold gp at vdda and gn
at vss while bias_en is low, and the FSM keeps bias_en low while ready is low.
The first disabled-current run still gave 21 uA. The translinear diodes held
the floating pair's gates two thresholds from the rails, and current flowed
from gp to gn through both new switches. Two more switches park vbp_ab at
vdda and vbn_ab at vss. The disabled bench now reads 2.3 to 5.8 uA over the
corners, left to the ready detector's three long-channel branches.

COMPARE exit drove vin 1.7 V above its source
---------------------------------------------

vout sits at a rail at the end of COMPARE. When the feedback switch closed in
under a nanosecond, vinn stepped by up to 3 V, the input pair's tail followed
through the gate capacitance of the vinn device, and the vin device coupled
it into vin, which has only 10 kOhm to its source. vin rose 1.71 V above the
source at tt (system bench). The feedback switch now closes over about 50 ns
through weak pull-ups on fb and a weak pull-down on fb_b. The NMOS half first
closes as a source follower, so vinn ramps and the tail current takes up the
coupled charge. Opening at COMPARE entry stays fast. The largest magnitude of vin - vsrc
during calibration fell to 190 mV at tt, and the system bench prints it.

Level shifter nodes below ground
--------------------------------

Watching the shifters' latch nodes (T9) showed them 0.43 V below ground at
every switching event. While one pull-down hands over to the other, the
released node is held only by a weak pull-up, and the other node's 3.3 V swing
couples into it, mostly through the gate of the b pull-up. Splitting that
pull-up moved the dip from a to b. A 5/5 um MIM capacitor on each latch node
keeps the dip at 0.2 V or less in a one-shifter bench at tt, ss and ff with
vdda and vddd at their extremes, for about 3 ns more delay. The slower fb and
fb_b lines of the switch got the same capacitors, because the Miller plates'
reconnection kicked fb to -0.24 V and fb's fast fall kicked fb_b to -0.45 V.

Mismatch operating points at ff_cold
------------------------------------

With mismatch, some samples at ff_cold failed their operating point in the
loop and sre_rest benches. Newton, gmin stepping and source stepping all
failed, and the transient fallback stopped with 'timestep too small' and
every node at NaN (loop: sample 6 at all three vcm, sre_rest: sample 6 at
0.95 and 1.7 V, 10 samples each). The parked slicer's inner nodes carry only
leakage, and Newton wandered on them. A hint on any one of them was enough
for the failing sample. The shared nodesets now hold s2 at 0 and s3 at vddd,
and raise itl1 to 1000. After that, 120 of 120 sre_rest runs (four corners)
and 30 of 30 loop runs at ff_cold converged, four of them through gmin
stepping.

Trim search from the shared nodesets
------------------------------------

The shared nodesets put every trim shifter at the reset code. A cold
operating point with any other code then started against its own driver, and
ran through every fallback for 30 s before it failed. The drift bench solves
one cold point at the reset code and starts every later point from a whole
solved point, with the shifters of the changed bits copied from a shifter
already in the new state. Each later point then converges in a few Newton
steps (0.05 s against about 4 s through gmin stepping), and a sample of the
search, the three levels and the three temperatures takes about 5 s.

Per-device noise did not add up
-------------------------------

The per-device totals of the PSP devices in ngspice's noise output had a root
sum of squares of 486 uV against an onoise_total of 202 uV at tt. A one-device
test deck (tests/cases/noise_per_device.sp) showed the cause. ngspice 45 keeps
each Verilog-A device's integrated noise in a row one column short, so the
device's own total also holds the input-referred noise of its first source
(idid for PSP). The per-source vectors and both overall totals are right, and
flicker is listed twice because PSP names its channel and edge flicker
sources alike (the edge one is zero). The noise bench builds its budget from
the sources and fails when the budget misses onoise_total by more than
0.1 percent.

Fold sinks held at their gm/ID by the bias
------------------------------------------

The sinks' gate sits on vbn from a 20/2 um diode at 0.5 uA/um, which fixes
their gm/ID near 10.4 whatever their W and L. The 120/4 um sinks quadruple the
gate area and halve the estimated sink offset, but do not lower gm/ID. They
cost 0.7 to 1.1 deg of phase margin, up to 3.8 dB of gain at vcm 0.2 V and 8
to 21 mV more falling overshoot, from the larger fold-node capacitance. Sinks
at a gm/ID of 7 from their own diode lowered the output noise by only 4
percent and left 48 mV of headroom, and a larger fold mirror cost 4 to 8.5 deg
of margin, so neither was kept. The output noise stays near seven times kT/C
on 5 pF (about 200 uV rms at tt).

Layout slips found by DRC and LVS
---------------------------------

- XMsw and XMsep sat 0.6 um apart, which left their pSD 0.24 um apart against
  0.31 um (pSD.b). They are now 0.8 um apart.
- The source via of XMsep was placed from the device's own height and landed
  on no strap, so LVS found an open net and DRC a via end-cap error. It now
  sits on the row's vdda strap.
- A Metal2 link that ended flush with its via broke the 0.05 um end-cap rule
  (M2.c1). It now runs 0.07 um past the via.
- The SRE pair was narrowed to 4/2 um while the core was being drawn, and LVS
  reported the old 20/1 um devices. The pair was redrawn with 2 um fingers in
  a well shrunk to the devices, which also cuts the well capacitance on
  sre_tail.
- klayout -zz exits 0 when a script raises SystemExit, so a failed PCell
  script left an old device file in place. The script now raises an error,
  and the make rule deletes the device file first and checks the new one.

COMPARE decides high only above a positive offset
-------------------------------------------------

The trim bench's first COMPARE transients showed that vout is driven to the
rail below vin within 20 ns of every COMPARE entry, whatever the code. At
ss_hot, sample 1, vin at 0.2 V, the feedback gate opens at 205 ns and vinn
jumps 47 mV above vin from its charge. vinn then floats until the input short
closes 11 ns later, and by then the Miller gates have opened, so the two
stages amplify the 47 mV as an input of the wrong sign and vout falls to
31 mV. The offset must then pull vout back past vin before the decision is
sampled 1.25 us into COMPARE, which takes a positive vout - vin in TRACK.
With vin at 1.7 V the kick leaves vout about 0.4 V below vin.

The trim bench measures this threshold on every sample from short transients
at the two codes around it, and the model takes it as its decision offset.
Over two samples at each corner it lay between 0.0 and 0.38 mV, and the
calibration then leaves a positive residual of up to about one code step
more. The offset after trim stays within 0.23 mV, so the interlock's order is
kept as it is. A dummy that takes back the feedback gate's charge on vinn
would remove most of the threshold.

Transient from a balanced slicer
--------------------------------

A COMPARE transient that started from an operating point with the slicer
enabled failed with 'timestep too small', because Newton stalls on a
comparator held at its balance. The transient now starts with the slicer
parked, enables it 5 ns in and enters COMPARE at 200 ns, as the FSM enables
the slicer in WAIT long before the first COMPARE.

Model calibration at picosecond steps
-------------------------------------

The first model runs with the FSM took 14 to 33 s for a 28 us calibration,
with 217,000 time points, most of them in COMPARE phases spent with vout on
its limit, where nothing moved. The output clamp's knee was then 2 mV wide,
and its curvature on the integrator node held the step at picoseconds. A
10 mV knee brought the run to about 5,300 points and under a second, with the
same final code. The second pole is now a fixed capacitance as well (below),
so the calibration decks run at ngspice's default tolerances.

Rising slew short of 40 V/us at ss_cold
---------------------------------------

With M = 5 the rising edge slewed at 37.5 V/us at ss_cold, under the 40 V/us
stretch goal. The SRE factor sweep showed that M = 8 reaches 49.4 V/us there,
but the falling step then undershoots by 182 to 193 mV and the slower edge
settles 3 to 6 ns later than with M = 5. A larger I_1 lifts the slew rate as
well, at about 0.9 uA of supply current for each uA, and leaves the settling
unchanged. The mirrors are now seven times the rectifier diode (16.8/0.6 um)
at I_1 = 20 uA. On the step bench (core extracted, schematic of the other
blocks) that gave 41.3 V/us rising at ss_cold, and the slower edge settled in
96.4 ns at ff_cold against 95.0 ns with M = 5. The phase margin at ff_cold
moved from 60.8 to 60.7 deg, and the system bench at ff_cold and ss_cold kept
every row (settling 97.3 ns, rail excess 0.257 V).

SRE current at rest in the model
--------------------------------

The first fit gave the model's SRE current a tanh step in vin - vout, centred
where the mirror current fell to half. Its tail at zero difference left 10 to
13 uA on each side at rest, and the difference between the two edges held the
model's vout 14 mV below vin at tt. The SRE share now follows the pair's
steering, tanh(vd / sre_scale), less a dead share below which the rectifiers
pass nothing, with the knee rounded over 1 % of the steering. The model then
settles within 4 uV of its offset parameter.

SRE shape read from the mirror current
--------------------------------------

The steering scale and dead share were first solved from the two values of
vin - vout at which the mirror current fell through 75 and 25 % of its peak.
The peak is a spike of 46 to 55 uA at the start of the falling step, and at
ff_cold the falling edge's current fell over a wider range of vin - vout than
any rectifier with a dead zone gives, so the bench stopped there. The current
is now taken relative to its median while vout slews through the first half of
its step, and both values are fitted by least squares from 90 % down to 5 %,
with a dead share of at least 0.05 so that the model's SRE stays off at rest.

Model settled the falling step too soon
---------------------------------------

With two poles, a tanh first stage, the SRE and a coupling from vin to vout
fitted to the mean kick during the slew, the model settled the falling step
14 % sooner than the transistors at ss_cold and 17 % sooner at ff_cold. On
transistors the input pair drives fold_r up to the tail during a falling slew
and cuts off its cascode, and the first stage's current read from the step
lags vin - vout by 3 to 4 ns as it comes back. As fold_r and the tail come
down, the input device's gate capacitance pulls vin a further 26 mV (tt) to
43 mV (ff_cold) below its source. Driving the attempt-2 model with the
transistors' own vin gave 96.4 ns against 95.0 ns at ff_cold, which placed
most of the remaining gap in the input.

The model now holds the first stage towards its slew current after a falling
overload, with a recovery time fitted to the first stage's current on
transistors (the rate of vout plus its lead across the second pole), and
takes a charge from vin as it recovers, fitted with both couplings by least
squares to the charge that vin takes from its source.

=======  ==========================================  =======  =======  =======  ==========
Attempt  Model                                       tt       ss_hot   ss_cold  ff_cold
=======  ==========================================  =======  =======  =======  ==========
1        two poles, tanh stage, SRE from the mirror  -3.6 %   -1.7 %   -14.1 %  no figure
         current at 75 and 25 %, coupling to vout
2        1 with the overload recovery and the        -0.3 %   -1.8 %   -11.8 %  -17.1 %
         least-squares SRE shape
3        2 with the recovery charge and the          +1.3 %   -1.4 %   +2.8 %   -4.3 %
         least-squares couplings
=======  ==========================================  =======  =======  =======  ==========

The figures are model.settle_error_pct on the slower transistor edge. At
ff_cold attempt 1 gave no figure because the SRE fit stopped. Attempt 1 at tt and
attempt 2 everywhere are refits of the model on the
transistor runs that the attempt-1 benches had written. The other figures are
whole model benches (signoff sim, core extracted, the other cells schematic).

Model step stalled with a curved second pole
--------------------------------------------

Under the planted SRE fault the fitted second pole ran from 23 to 33 MHz
across the range, and the model's step stalled about 400 ns after the rising
edge. In later runs of the same deck ngspice stopped near there with a step
of 2.5e-22 s on one of OpenVAF's implicit equations. The second pole had been
a capacitance that varied with vout, which OpenVAF solves through an implicit
unknown. Both
integrating nodes now have fixed capacitances and scaled currents, and the
step runs in under a second again. The levels that select the parameters are
also held within 0.1 to 1.8 V by smooth knees, so that no settled level sits
on a corner of a clamp, though that alone did not clear the stall.

WAIT one cycle short after ready returned
-----------------------------------------

The logic bench failed its phase sequence in every calibration after a drop
of ready: the first COMPARE came 21 cycles after bias_en rose instead of 22.
While ready was low the FSM sat in WAIT with the bias off, so the cycle in
which the synchronised ready returned counted as WAIT with bias_en still low,
and the bias had 15 cycles to settle. The FSM now waits in OFF while ready is
low, and all fifteen recalibrations after a ready drop pass.

Reset test skipped its release checks
-------------------------------------

Icarus returns 1 from $isunknown of a concatenation even when every bit is
known, so the reset test took every input combination for unknown and never
released the reset. It now compares each bit with 0 and 1.

Operating points that failed on a few mismatch samples
------------------------------------------------------

The first trim run over 30 samples at each corner failed on 4 of 120, each
with 'timestep too small' at iref. Two ss_cold samples failed their cold
start, and two ff_cold samples failed the third operating point of a run
that solved 0.2, 0.95 and 1.7 V one after the other from the hints of 0.2 V.
The trim bench now tries the cold start at each level and then from a 27 C
solution, which the shared hints were made at, and solves a level alone from
its own reset-code solution when a run of several levels fails. All four
samples then ran to a trimmed offset (ss_cold sample 27 needed the 27 C
start).

FSM missing from model runs in a clean clone
--------------------------------------------

The first CI run in a clean clone failed the logic bench on 172 checks and
every trim sample with cal_done low, while both passed in the working tree.
ngspice lowercases the d_cosim model line, quoted path included, and the
clone sat in a mktemp folder with capitals in its name, so Icarus loaded
nothing and ngspice only warned of mismatched port counts (5/0 and 10/0).
The system bench was unaffected, because signoff copies the compiled FSM into
its run folder under a lowercase name. The logic and trim benches now do the
same.

Feedback gate pulled below ground at COMPARE exit
-------------------------------------------------

At each COMPARE exit with vout on the 3.6 V rail, fb fell to -0.15 V and the
feedback NMOS saw 3.74 V between gate and drain (system bench, ff_cold). The
long weak pull-up XMf2p (1.2/10 um) formed its channel as cd2 fell and took
its share of that charge from fb at once, while XMf2n released fb and the
Miller plates reconnected. fb_x, between the two pull-ups, reached -7.5 V,
which the figure did not count because neither pull-up is on the signal path.

- fb is now released from a third 5 ns stage (cd3), after vout has left the
  rail, and is driven from the OR of c and cd3. We took this to keep the
  exit's first edge away from fb, which does not hold. In COMPARE fb is held
  low only by XMf7n, and the input short's opening couples into it through
  the feedback NMOS and the dummies on vinn (fb 7.6 mV below ground at
  13.135 us, ff_cold). The note "Feedback gate pull-ups kicked above vdda"
  below gives the mend.
- The long pull-ups have their gates on vss and sit on the vdda side of a
  small 1/0.5 um switch, so their channel stays formed.
- At bias enable the parking switches left gp 7.5 mV above vdda and gn 19 mV
  below ground until the bias started. A dummy on each node takes back twice
  that charge, and the vdda-side switches are driven from bias_enb through a
  local inverter, so the dummy acts first.

The largest gate voltage fell to 3.607 V at ff_cold (3.306 V at tt, 3.005 V at
ss_hot and ss_cold), with every other system row met. What remains over 3.6 V
are dips of 2 to 8 mV on mi and fb at the first COMPARE exit, while vout sits
on the rail. They come from the discharge and short switches' charge and from
the NOR pull-downs releasing mi.

=======  ===============================================  ==============  ============================
Attempt  Change                                           gate_max_v      Result
=======  ===============================================  ==============  ============================
1        fb from cd3 through its own NOR and inverter,    3.6072 V        kept, with the local inverter
         DC-gated pull-ups, dummies on gp and gn                          for the vdda-side switches
2        1, with mi driven from mi_b so mi_b falls first  3.7526 V        rejected: at an exit from the
                                                                          low rail mi_b pulled cno to
                                                                          -0.15 V
3        2, with a slow fall of sh (XMs3n 0.5/2 um)       3.7497 V        rejected: slowing sh cuts the
                                                                          dip only in proportion
=======  ===============================================  ==============  ============================

Attempts 1 to 3 ran on a copy of the system deck that ends at 13.6 us, at
ff_cold. The kept version then ran the whole system bench at the four corners
(signoff sim, core extracted, other cells schematic). With vout on a rail in
COMPARE, an off switch gate faces the full supply, so any coupling dip goes
over it. Keeping vout off the rails in COMPARE is what would give margin, and
it is not built. The row gate_voltage therefore prints the 3.6 V bound as a
stretch row and stays on the open list with its best figure. The rail excess
at ff_cold rose from 0.257 to 0.279 V, on fb_b at a COMPARE entry, because fb
now falls through an inverter-driven NMOS and kicks fb_b harder.

CPU time of the sign-off benches
--------------------------------

signoff writes a run's deck and cells when it queues the run, up to one run
ahead of a free worker. The oldest-to-newest span of a run folder therefore
includes the wait for the run ahead (85.5 s for a 42.5 s trim run at -j 1).
tarcab/cputime.py starts each run at the creation of its log instead.

- The idle current is within 1 nA of its final value from 2.3 us at every
  corner checked, so the idle bench averages over 2.5 to 3 us of a 3 us run.
  The figure moved by at most 0.1 nA (357.5683 uA at tt, unchanged), and a
  run takes 6 s instead of 24 s.
- The model bench starts its own steps from an operating point instead of a
  3 us power-up. The start state differs by 1.5 uV and the transistor
  settling times move by at most 0.1 ns, below the 0.2 ns step of the written
  waveform. settle_error_pct went from -2.257 to -2.330 % at tt and from
  -6.095 to -6.106 % at ff_cold, and a run takes 120 s instead of 210 s. A
  failed operating point still voids the run, because the log is searched for
  the transient fallback and the logic nodes are checked at the first point.
- A 50 ns maximum step in the COMPARE transients of the trim bench was tried
  and rejected, because it moved vout - vin at the decision by about 15 uV,
  enough to flip a marginal decision.
- The idle bench now takes the supply current from a 200 ns transient after
  the reset code's operating point at 0.95 V (benches/idle.py), in place of
  the 3 us power-up. The logic nodes (bias, slicer, COMPARE, ready, every trim
  and class shifter) are checked at the start and at the end of the
  transient, the log is searched for the transient fallback, and the current
  must not move by more than 50 nA between the two halves of its window, so a
  wrong latch state gives no figure. A start that fails at the corner is
  solved at 27 C first, as in the trim bench. Over tt, ff_cold and ss_cold
  with 10 samples each (33 runs) every figure matched the power-up's to
  0.0001 uA. The runs took 7.3 CPU-minutes against 16.4: 1.1 against 5.3 at
  tt and 1.0 against 5.9 at ss_cold, but 5.2 against 5.1 at ff_cold, where
  every operating point passes through gmin stepping (about 30 s a run) and
  one sample needed the 27 C start (129 s).
- A deck with the operating point and the same transient failed one ss_cold
  sample in 33 (NaN at iref, every stepping fallback failed), because a deck
  cannot start again from 27 C. ``.option rshunt=1e12`` converged that sample
  but made 18 of 30 tt and ff_cold runs fail, so it was dropped.

Falling step ran past its target
--------------------------------

The falling 1.7 to 0.2 V step undershot by 138 to 180 mV, to 19 mV above
ground at ff_cold. The inner nodes of one step run per corner put the cause in
the fold, not in the output pair, whose current during the slew is about what
5 pF and the Miller capacitors need at the slew rate.

- As vin falls, the input tail follows it down by about 1.5 V and empties
  through the vin device into fold_r, which rose from 0.28 to 1.39 V within
  3 ns at ff_cold and cut off the gn cascode (XMcr carried nothing from 4202.5
  to 4232.5 ns).
- With the whole tail on fold_r, the fold sink has only 5 uA to spare, so
  fold_r came back at about 20 mV/ns.
- Nothing pulled gn down meanwhile, and the falling SRE mirror was still on
  as vout arrived. At ss_hot the output NMOS still sank 355 uA with vout at
  0.22 V.

Clamping fold_r to ground brought the cascode back, but the tail then fell at
once and its gate capacitance pulled vin down by up to 300 mV. We drain fold_r
with one diode's copy of the falling SRE current (XMur), and the falling
rectifier sink takes 14.5 uA instead of 12 uA, so the SRE lets go earlier.
The rising side is unchanged, because its slew has little margin over 40 V/us.

The figures are overshoot_rise, overshoot_fall and vin_kick in mV, then the
rising and falling settling in ns, from the step bench at ff_cold (core
extracted, other cells schematic), with the baseline at f08414d.

=========  =================================================  ===================================  ===================================
Attempt    Change                                             ff_cold                              Result
=========  =================================================  ===================================  ===================================
baseline   as landed                                          73.5, 180.4, 116.8, 79.9, 96.4       
A          NMOS diode clamps 20/0.6 um on both fold nodes     64.9, 134.8, 261.9, 83.1, 92.9       rejected: kick, slower rise
B          sensed clamp on both fold nodes                    66.1, 138.6, 299.6, 85.1, 94.8       rejected: kick
C          one diode's copy of each SRE current into its      57.1, 137.1, 111.2, 83.3, 90.9       rejected: rising slew 12 % down
           own fold node
C2         C on fold_r only                                   73.6, 137.1, 106.8, 79.9, 90.9       not enough alone
D1         fold_r diode 10/0.6 um with a 20 uA limiter        73.8, 144.7, 141.6, 80.1, 91.5       rejected: kick 120 mV at ss_hot
Z          falling sink at 15 uA alone                        73.3, 129.0, 100.1, 79.8, 94.6       not enough alone
C2, 15 uA  C2 with the falling sink at 15 uA                  73.4, 58.0, 100.1, 79.8, 80.0        rejected: 39.7 V/us falling at
                                                                                                   ss_cold, ss_hot settles later
C2, 14.5   C2 with the falling sink at 14.5 uA                73.4, 67.5, 100.1, 79.8, 79.6        kept
=========  =================================================  ===================================  ===================================

Mirror factors of 8 to 10 on the falling side with 15 to 16.5 uA sinks traded
the undershoot against the falling slew at ss_cold in the same way. With both
cells merged (the kept change and the feedback-gate fix), the step bench gave
29.3 to 68.1 mV of undershoot and 17.0 to 74.0 mV of rising overshoot, and
the slower edge settled in 77.0 ns at tt, 91.5 ns at ss_hot, 84.3 ns at
ss_cold and 79.9 ns at ff_cold, none later than before. The falling slew at
ss_cold is 41.2 V/us.

The undershoot misses the 60 mV goal at ff_cold by 8 mV, and the vin kick
(78 to 100 mV) misses its 50 mV goal at every corner. The kick comes from the
rising edge. The tail follows vout, and about 0.19 pF of the vin device's gate
couples it into the 10 kOhm source, close to 1.9 mV for each V/us of slew.
A smaller coupling in the drawn core (its wells on vdda, or a smaller pair)
would be needed to bring it under 50 mV. A sink from vin gated by the rising
SRE cut the kick figure, but only by holding vin up to 158 mV below its
source before it first reached 1.7 V, where the figure does not look, so it
was not kept. The crossings took the undershoot to 92.8 mV, the rising
overshoot to 82.2 mV and the kick to 109.9 mV, all at ff, 105 C and 3.6 V.
The rows overshoot_rise, overshoot_fall and vin_kick are held at 110, 120 and
140 mV, which every signoff corner and crossing meets by 20 percent or more,
and both goals are printed as stretch rows.

With fb driven from its own inverter it fell in under a nanosecond at COMPARE
entry, and its edge kicked fb_b 0.279 V below ground at ff_cold, against the
0.3 V rail-excess row. The pull-down XMf7n is now 1/2 um, so fb falls in about
3 ns, and the rail excess at ff_cold is 0.223 V. The largest gate voltage
(3.607 V) and the back-drive into vin (171 mV) did not move.

- The trim bench now solves its six single-bit codes in one ngspice run, set
  by alterparam and reset. Changing the code with alter and a fresh op
  instead kept the previous code's nodesets, which held the switched shifter
  in its old state, and the op ran through every fallback for 370 s before it
  failed. Each shifter's nodeset is now written from its bit parameter, and
  the points match separate runs to 0.06 nV. Leaving the shifter nodesets out
  converged, but at 77 to 92 Newton iterations per point instead of about 29.
- Two decisions in one run gained nothing (9.2 s against 9.0 s), because a
  reset rebuilds the circuit, and two d_cosim instances of Icarus cannot share
  an ngspice process ("Duplicate value 1 in cm_irreversible()"), so the two
  model calibrations stay separate runs.
- A 20 ns maximum step on the decision transients saved about 0.4 s each but
  moved vout - vin at the sampling instant by about 45 uV, so it was not
  taken. Device evaluation is 2.9 of the 3.4 s of each such transient, and
  its step is set by the truncation error, not by rejected Newton steps.
- With these, and the drift bench's search in one run, the trim bench takes
  about 36 s of CPU per run and the drift bench about 9 s (tt, sample 1).
  The four COMPARE transients remain about half of every trim run.

The clean-clone CI run of 9d9b1ab took 171.7 CPU-minutes, against about 220
at f08414d, and 24.9 minutes of wall time on 8 cores. The trim bench took
85.3 of them, the system bench 15.6, drift 13.0 and idle 10.4 (its 1 ns steps
cost 5.5 CPU-minutes more than the 10 ns steps that lost two samples). The
three rounds above, the cheaper idle and model runs, the merged operating
points, and the larger maximum steps that moved the decision transients,
leave the 130 CPU-minute aim missed by about 40 CPU-minutes, and it stays
on the open list.

Model settled a ring lobe later
-------------------------------

With the falling step recovering faster, model_settling at tt read +15.65 %
(transistor falling edge 77.06 ns, model 89.12 ns). Both steps end in a
decaying ring, and the settling time jumps by half a period (about 12 ns)
with whether the third lobe passes 1 mV. The transistors' third lobe on the
falling edge was 0.969 mV and the model's 1.152 mV. The model rang about 9 %
slower and decayed a little less per half-period, because its two poles came
from the loop gain's crossover and phase margin, and the step's ring also
holds the 10 kOhm source with the input coupling.

The model's ring is the linear loop of its two poles, the source resistance and
its input coupling, which predicts the ring it shows within about 1 %. We now
fit a second-order linear prediction to the tail of each edge of the
transistor step without the SRE, and solve ugb and f2 at that edge's final
level (0.2 or 1.7 V) from its ring with the model's own input network. The
loop's values stay at 0.95 V, where no edge ends, and the slew, recovery and
coupling fits are repeated on the new poles.

A first cut read the ring from the step with the SRE, the same step that the
model is then compared with. The model then followed the planted fault of
rectifier sinks at half the SRE tail, and the row read +6.6 % under it at tt
instead of failing. Read from the step without the SRE, where the SRE pair is
off, the poles come from a run that the comparison does not use, and the
fault reads -17.2 % at tt. The kept model reads -3.1 % at tt, -1.6 % at
ss_hot, -1.8 % at ss_cold and -3.7 % at ff_cold (model bench, signoff sim,
core extracted). The rising overshoot is still 20 to 30 mV larger in the model,
since it keeps its full slew rate to about 1.6 V where the transistors slow
down from about 1.3 V.

Operating points and ramps lost in the first CI run
---------------------------------------------------

The first clean-clone CI run on the new netlists lost three runs, and signoff
failed the rows that needed them.

- Trim, ff_cold sample 13: code 000000 at 1.7 V failed its operating point
  from the reset code's point, in the run of all codes and again alone, and
  after every stepping fallback it stopped with 'timestep too small' at iref.
  The same point with 1 TOhm from every node to ground converged at once,
  and the nodes that moved were the parked slicer's floating inner nodes. A
  level that fails alone is now tried once more from the same code's point
  at the nearest level, with that shunt, which moved vout - vin by 0.9 uV on
  a point that converges without it. All 13 samples at ff_cold then ran.
- Idle, tt sample 7 and ff_cold sample 1: the 3 us run with steps of up to
  10 ns stopped with 'timestep too small' at iref 0.4 us into the supply
  ramp. The run keeps its 1 ns step, which passed both samples, and the
  figure at tt is unchanged (357.57 uA).

Stress figures missed most of the netlist
-----------------------------------------

The gate-voltage and rail-excess rows read a hand-made list of nodes and of
the output pair and signal switches, and reported 3.607 V and 0.223 V at
ff_cold. The system bench now saves every circuit node (``save all
nointernals``) into a binary raw file, and tarcab/stress.py takes every MOS
of tarcab_analog with its four terminals from the simulated netlist (run.sp
and cells.spice of the run, the extracted core included). It reports the
largest gate-to-source or gate-to-drain voltage, the largest excursion of any
net beyond either rail, and the largest forward bias of a source or drain
junction to its body or of an n-well to the substrate, each with its device
or node and its moment, from the rise of bias_en to the end of the run.

On the netlists of 138db48 (signoff sim of the system bench, core extracted)
the wider reading gave these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate
     - Rail excess
     - Junction
   * - tt
     - 3.738 V, xswitch.xma2n
     - 0.438 V, xswitch.cd1_n
     - 0.550 V, xslicer.xminn
   * - ss_hot
     - 3.344 V, xswitch.xma2n
     - 0.344 V, xswitch.cd1_n
     - 0.344 V, xswitch.xma1p
   * - ss_cold
     - 3.388 V, at bias enable
     - 0.390 V, at bias enable
     - 0.419 V, xslicer.xminn
   * - ff_cold
     - 4.145 V, xswitch.xma2n at 14.629 us
     - 0.545 V, xswitch.cd1_n at 14.629 us
     - 0.701 V, xslicer.xminn at 19.144 us

The worst events at ff_cold were the switch's first delay stage at each
COMPARE entry (cd1_n, cd2_n and cd3_n 0.41 to 0.55 V above vdda), the ready
detector at bias enable (XMr1 and XMr3 at 3.95 V, isense 0.35 V below
ground), the class-AB control nodes after their release (vbp_ab 0.24 V above
vdda, vbn_ab 0.23 V below ground, XMfp at 3.82 V), the level shifters' PMOS
at 3.80 V with node a 0.2 V below ground, and the slicer's input device with
its drain junction forward-biased by 0.70 V. The same runs put the iref pin
at 0.058 to 0.065 V after bias enable and ready low for 51 to 122 ns, so the
bias enable is mended with them.

Interlock delays kicked above vdda
----------------------------------

Each delay stage of the switch's interlock was a long-channel inverter (0.5/4
and 1/4 um) whose output was held only by itself and a 5x5 um MIM. At every
COMPARE entry the 0.4 ns edge of compare and the inverter's own channel
charge took cd1_n to 4.145 V, and cd2_n and cd3_n to 4.03 and 4.01 V (system
bench, ff_cold). Each stage is now a rated-length inverter that drives an
8x8 um MIM through a 0.5/10 um rhigh resistor, with a 4x4 um MIM on the
inverter's output for its own edge. The first inverter's PMOS is 0.3/0.5 um,
so the capacitor charges more slowly than it discharges and the exit stays
the slower edge, as before. cd1_n, cd2_n and cd3_n now stay within 1 mV of
the rails at ff_cold.

The stage delays, from the compare edge to each node's mid-rail crossing in a
deck of the level shifter and the switch alone, moved by under 0.7 ns at tt
and ff_cold (entry 3.6 ns a stage, exit 5.7 ns at tt). Entry at ss_hot is
about 27 % faster (4.2 against 5.8 ns a stage), because the resistor does not
slow down with the hot, slow devices. The order of the edges holds at every
corner.

A first set of RC stages with a 1/0.5 um PMOS gave nearly equal edges (entry
4.9 ns and exit 4.3 ns a stage at tt). That lengthens the time vinn floats on
entry and shortens the time between the plates' reconnection and fb's release
on exit. A stronger output inverter did not make the edges unequal enough,
and the weak first PMOS did.

Feedback gate pull-ups kicked above vdda
----------------------------------------

The two long pull-ups of fb sat in series, and the node between them was held
only by their long channels. When fb_y fell at each COMPARE exit, XMf6p's
channel charge took fb_x to 3.774 V, and at each entry XMf7p's charge and the
rise of fb_open took fb_y to 3.738 V. When fb_open fell on exit, XMf7n's
channel charge took fb to -0.148 V (system bench, ff_cold).

- One long pull-up (0.7/10 um, gate on vss) sits on the vdda side.
- A second small switch, gated by fb_b, ties fb_y to fb until fb has fallen on
  entry, so fb_y follows fb down rather than taking XMf7p's charge alone.
- Two dummies on fb are driven from fb_close, one inverter ahead of fb_open.
  The NMOS takes back XMf7n's charge on exit, and the PMOS what the rise of
  fb_open couples into fb and fb_y on entry.

fb_x is gone, fb_y stays within the supply at every entry and exit, and fb
dips by at most 9.5 mV after its release from the rail exits.

Three further changes came from the first system run with these parts. With
compare at the foot of the short's NAND stack, sh_x no longer dipped, but the
rise of sh_b kicked cd2 58 mV above vdda, so the old order was restored. The
PMOS dummy starts fb's fall earlier, and XMf3n's long channel coupled it into
fb_b (-0.228 V), so XMf3n is now 0.3/5 um, the same strength with a quarter of
the gate area (fb_b -0.095 V). The stronger delay inverters sharpen cd1's fall
on exit, and XMm1n's released charge took mi to -9.7 mV, so XMm2n, which holds
mi alone at that moment, is now 3/0.6 um (mi -4.5 mV).

Bias enable collapsed the iref pin
----------------------------------

Raising bias_en connected vbn to the iref diode through XMpass, and the diode
shared its charge with every gate on vbn, the two fold sinks among them. The
iref pin fell from 0.69 to 0.058 V at ff_cold (0.065 V at ss_hot), ready_d was
low for 122 ns (51 ns at ss_hot), and the ready detector's XMr1 and XMr3 saw
3.95 V while isense fell 0.35 V below ground.

vbn now stays on the iref diode while the bias is off, and the power-down
opens the drains of the vbn mirrors instead (XMenp, XMencp, XMendac and
XMensp). The fold and SRE sinks draw nothing while disabled, because their
tails and cascodes are off, and the disabled current is unchanged at 5.83 uA
(ff_cold). The iref pin now stays above 0.686 V at ff_cold and 0.706 V at
ss_hot after bias enable, and ready_d does not drop (system bench).

The enable switches were 2 um wide at first and dropped 35 to 40 mV at
ff_cold and up to 116 mV at ss_hot, which moved vbp and took up to 0.9 % of
the slew. XMenp is now 10/0.5 um and XMencp 4/0.5 um, and the slew is within
0.65 % of its earlier value. The wider switch shares the charge of XMnp's
drain with vbp, which steps 175 mV down on the enable edge. That step couples
into the core's sre_enb (9.8 mV below ground).

Class-AB loops floated until vbp started
----------------------------------------

Released on the bias_en edge, vbp_ab and vbn_ab floated until vbp and vbn
came up. XMabpoff's channel charge took vbp_ab 0.24 V above vdda and XMsn
coupled vbn_ab 0.23 V below ground, so XMfp saw 3.82 V (ff_cold). The two
nodes are now released by a detector that compares a tenth of the vbp diode's
current with a twentieth of the iref diode's, and trips about 90 ns after the
edge, once vbp is within about 40 mV of its final value. Both nodes stay
within 14 mV of the rails.

Two smaller kicks followed. The detector's 0.5/0.6 um pull-down, which holds
it with iref missing, took its weak node to -0.116 V as bias_enb fell, so it
is now 0.3/0.6 um with a dummy on bias_en. With XMabpoff moved to the
detector, park_p carried less capacitance and dipped 80 mV below ground, so
XMgpoff saw 3.68 V. A 1/0.6 um dummy on bias_en now takes that charge back.

Slicer tail coupled below its drains
------------------------------------

At each COMPARE exit vout falls about 1.7 V within a nanosecond. The slicer
pair's wells were on its tail, so XMinp's accumulated gate coupled the tail
from 1.1 V to 7 mV while d2 held 0.70 V, which forward-biased XMinn's drain
junction by 0.70 V (system bench, ff_cold, 19.144 us). That junction is the
emitter of a vertical PNP into the substrate beside the input pair. The
pair's wells are now on vdda, so the gate-to-well capacitance goes to the
supply and the drains face a well that is always above them. At inn = 1.7 V
the well is only 0.3 V above the tail, so the body effect costs little: the
tail sits at 2.73 V at ss_cold and its current falls by 1 %. The tail now
stays above 1.17 V through the whole system run at ff_cold and ss_cold.

Level shifter latch nodes dipped below ground
---------------------------------------------

The 40 fF latch capacitors held the dips on the shifters' a and b nodes near
0.2 V, which still put 3.80 V on the PMOS of every shifter at ff_cold. The
pull-down that lets go dumps its channel charge into its node, and the
falling opposite node couples through the pull-up gates, the 0.3/6 um b
pull-up most of all. Keepers now hold each low node while the opposite node
is high (XMkeepa on a, XMkeepb on b), and XMlateb holds b until outb falls,
two inverters after a. With the keepers setting the state on vdda alone, the
b pull-up shrank to 0.3/2 um. The keepers alone still left 0.17 V at ff, so
the capacitors stay, and XCb grew to 7x7 um because out does not wait for b.
The worst shifter gate fell to 3.66 V at ff_cold (system bench). The shifter
still settles with a high, b low and out low with vddd absent, at nine corner
and temperature cases with vdda ramps of 10 ns to 100 us, and its delay into
100 fF is 6.60 ns at ff_cold and 17.3 ns at ss_hot (6.64 and 16.0 ns before).

vbp stepped down at bias enable
-------------------------------

With a drain switch between XMnp and vbp, XMnp's drain sat at ground while
the bias was off, and the enable edge shared its charge with vbp, which
stepped 175 mV down at once. The step coupled into the core's sre_enb, 9.8 mV
below ground, and the devices beside it saw 3.61 V (system bench, ff_cold).
XMnp is now switched at its source, so its drain stays on vbp and vbp falls
at the mirror's own current. sre_enb stays within 0.5 mV of ground. A 20 um
source switch dropped about 1.5 mV at ss_cold, which took 1.5 % of the bias
current and 4 % of the slew (step bench at ss_cold, 39.7 V/us both ways
against 41.2 and 40.9 V/us with the drain switch). At 80 um the slew is 40.8
and 40.7 V/us.

Slicer clear released on the shifter's edge
-------------------------------------------

XMclear's gate followed slicer_enb, so at enable its channel charge went onto
a floating s2, which reached -0.128 V, and XMgainp saw 3.72 V (system bench,
ff_cold). At disable the same device pulled s2 from 3 V to ground in 0.2 ns,
which coupled s3 0.34 V below ground at ss_cold and forward-biased
XMdownn's drain junction. XMclear is now driven from a local inverter on en
through about 170 kOhm of rhigh into an 8x8 um MIM, so its gate ramps over
about 20 ns. The first COMPARE is more than 5 us after enable and cal_done
rises 2 us after disable, so the slow ramp costs nothing. XMgainp fell to
3.613 V, and the rest is the slicer's bias node riding 13 mV above vdda on
the slicer_enb edge. The local inverter's output first kicked 39 mV above
vdda, and a 4x4 um MIM on it holds it to 6 mV.

A decision pulls s2 down at about 2.5 V/ns at ff, and the edge coupled
through the down shifter's 2 um PMOS and took s3 to -0.085 V before the
shifter switched. The down shifter now sees s2 through about 80 kOhm of rhigh
and a 5x5 um MIM, a filter of about 3 ns, and s3 stays within 7 mV of ground.
Neither the cycle count nor the trimmed offset moved (system bench, ff_cold).

Series resistors in the shifter's pull-downs
--------------------------------------------

To slow the shifters' fast edge we put 30 kOhm of rhigh in each pull-down's
drain, with a 1 um output PMOS, a 0.5 um complement NMOS and a 5x5 um XCb. In
a one-shifter deck at ff_cold the dips fell from -50 to -16 mV on b and the
overshoot of outb from +42 to +8 mV, and bias_enb's overshoot at bias enable
fell from 35 to 6 mV in the system bench. But the node between each resistor
and its pull-down has almost no capacitance, and the gate edge kicked it
0.43 V beyond either rail, with the drain junction forward by 0.43 V. The
weaker output devices also held bias_en less firmly against its loads
(3.657 V at 13.145 us). The change was taken back.

Miller gates and the feedback gate kicked at COMPARE edges
----------------------------------------------------------

With the interlock mended, the switch's worst events at ff_cold were mi 0.142 V
above vdda at the first COMPARE exit (XMm3n at 3.742 V), mi_b 0.147 V below
ground, fb 0.089 V above vdda on the rising step while only the long pull-up
held it, fb 7.6 mV below ground as the input short opened with vout on the
rail, and sh_x 0.262 V below ground (system bench).

- MIMs of 10x10 um on mi and mi_b spread their edges over about 2 ns, so the
  plate switches reconnect, and vout leaves its rail, while the gates are
  still moving. mi now stays within 11 mV of vdda. A wider XMm3n (4 um) let
  mi_b fall before vout had settled and still dipped 67 mV, so it stays 2 um.
- A 6/0.6 um pull-down gated by cd3 holds fb from just after the entry edge
  until just before fb_open falls, with a dummy driven from fb_close for its
  release. With an NMOS dummy on vinn driven from sh_b, which takes back the
  short's charge (vinn had dropped 0.16 V), fb stays within 0.3 mV of ground
  as the short opens. The same dummy cut the back-drive into the source
  during calibration from 171 to 105 mV.
- In TRACK, two PMOS in series hold fb at vdda once the exit ramp is nearly
  done: XMf10p gated by fb_open and XMf9p by hold_b, which is fb inverted at
  a high threshold, so the 50 ns close keeps its shape. fb now stays within
  2.4 mV of vdda on the rising step. XMf5p grew from 0.7 to 0.9 um to bring
  fb's mid-rail crossing back from 30 to 26 ns after c falls.
- A dummy on sh_x driven from mi takes back XMs2n's charge, and sh_x dips
  0.10 V.

Five ways of gating the TRACK pull-up failed before hold_b was taken from fb
itself. A PMOS gated by fb_b on the vdda side left its middle node floating
in COMPARE, and fb_b's rise kicked it to 3.92 V. With the order swapped, its
channel followed fb down and took fb_b 0.16 V below ground. Two inverters
from fb_b put the first inverter at 3.68 V on fb_b's own dip. A NOR of c and
fb_b took fb_b to -0.25 V, and a NAND of fb_close and fb left its inner node
0.47 V below ground. hold_b first dipped 0.50 V at entry, and a 6x6 um MIM
and a dummy driven from fb_open hold it to 0.03 V.

The switch's worst gate fell from 3.742 to 3.653 V at ff_cold. What remains
over 3.6 V comes from sh_b 53 mV above vdda at entry, cd3 47 mV below ground,
fb_open's dip at entry and fb_b's 33 mV dip on the falling step, which now
shows because fb no longer droops. The interlock keeps its order: at ff_cold
fb opens 1.35 ns, mi 3.6 ns and mi_b 4.3 ns after the entry edge and the
short closes at 5.7 ns, and on exit the short opens at 0.5 ns, mi at 8.9 ns
and fb crosses mid-rail at 26 ns.

Gate voltage over every device
------------------------------

Read over every MOS, the system bench at ff_cold first put 4.145 V on a gate,
with 157 devices above 3.6 V and 55 above 3.7 V. The notes above mend each
event. What is left at ff_cold, where the supply itself is 3.6 V, are dips of
a few tens of millivolts on logic nodes next to a gate at a rail: 181 devices
between 3.6 and 3.7 V and none above. The worst is 3.662 V on the shifters'
XMlateb, where the latch node b dips 57 mV below ground as a passes its
threshold and XMkeepb lets go, and outb falls before a reaches ground
because the trim shifters drive light loads. The switch's worst is 3.653 V
(sh_b 53 mV above vdda at entry). At tt, ss_hot and ss_cold every gate is
within the supply. The row stays printed, with the figure on the open list.

=======  ===============================================  ==============  ============================
Attempt  Change                                           gate_max_v      Result
=======  ===============================================  ==============  ============================
1        RC interlock, one long fb pull-up, dummies on    3.742 V         kept; the Miller gates'
         fb, drain switches for the vbn mirrors and a                     kicks were next
         detector for the class-AB loops, slicer wells
         on vdda, shifter keepers
2        MIMs on mi and mi_b, holds on fb in COMPARE and  3.662 V         kept; the shifters' latch
         TRACK, dummies on vinn and sh_x, slicer clear                    node b is the worst
         through an RC, filtered down shifter
3        shifter pull-downs through 30 kOhm of rhigh,     3.657 V         rejected: the drain nodes
         weaker output devices                                            went 0.43 V beyond the rails
4        narrow a pull-down (1.2 um), RC into the output  3.627 V         not kept: 8 ns more delay
         inverter, dummies on the pull-down gates                         and 2.3 uA at rest at ss_hot
                                                                          in a one-shifter deck
=======  ===============================================  ==============  ============================

Attempts 1 and 2 are system runs of the committed netlists. Attempts 3 and 4
ran on the system bench at ff_cold with the shifter alone changed, and
attempt 4's delay and rest current come from a deck of one shifter into
100 fF. The dip on out scales with the input slew times the overlap
capacitance times the holding device's resistance, which sizing does not
change, so a figure within 3.6 V at ff_cold needs another output stage or a
cancellation on out rather than slower edges alone.

Load classes on paper
---------------------

The 10 pF and 20 pF classes keep the Miller capacitance near today's value and
raise the output transconductance with the load, so that UGB = gm1/Cc holds
and the second pole follows C_L. The inputs below are operating points of the
loop bench deck on the netlists of 3e1424b (core extracted, the other cells
schematic): gm1 at vcm 0.2 V, the output pair at vcm 0.95 V. C1 is the output
pair's gate capacitance (Cgg of XMop and XMon, 0.34 pF at tt) plus about
0.1 pF of switch junctions and wiring, scaled with the fingers that are in.

=========  ==========  ==========  ==========  ==========
Corner     gm1 (mS)    gm_out      I_out (uA)  vdda (uA)
                       (mS)                    5 pF class
=========  ==========  ==========  ==========  ==========
tt         0.164       4.10        210         357
ss_hot     0.134       3.23        187         331
ss_cold    0.169       3.98        191         334
ff_cold    0.181       4.74        237         388
=========  ==========  ==========  ==========  ==========

The second pole is p2 = gm_out Cc / (C1 C2 + Cc (C1 + C2)) with C2 = C_L plus
40 fF of wiring. At ff_cold, where the crossover is highest:

=====  =======  ==========  ==========  ==========  ==========  =========
Class  Cc (pF)  gm_out      C1 (pF)     UGB (MHz)   p2 (MHz)    p2 / UGB
                (mS)
=====  =======  ==========  ==========  ==========  ==========  =========
5 pF   1.2      4.74        0.45        24.0        102         4.3
10 pF  1.4      6.16        0.59        20.5        66          3.2
20 pF  1.6      8.06        0.78        18.0        42          2.3
=====  =======  ==========  ==========  ==========  ==========  =========

Today's 60.6 degrees at ff_cold leaves about 16 degrees to the poles other
than p2 at a 24 MHz crossover. Scaling that with the crossover, the two-pole
margins of 72.6 and 66.8 degrees come to about 59 and 55 degrees for the 10 and
20 pF classes. The 20 pF class is therefore the one to watch, and its output
fingers cannot shrink. At ss_hot the nominal-MIM UGB is 17.8, 15.2 and
13.3 MHz. Today's bench reads 14.2 MHz where this arithmetic says 17.8, so the
same ratio puts the 20 pF class near 10.6 MHz, with little room under 1.6 pF.

The slew rate is SR = (I_tail + M (I_1/2 - I_dz)) / Cc with I_tail = 30 uA and
I_1 = 20 uA. The dead zones are 2 uA rising (12 uA sink) and 4.5 uA falling
(14.5 uA sink), so the ideal rates are 72 and 57 V/us at 5 pF, 73 and 57 V/us
at 10 pF, and 71 and 45 V/us at 20 pF with its own sinks (dead zones 3 and
6.5 uA). The landed core gives much less at ss_cold, because the SRE pair's
tail leaves saturation: about 26 uA plus 3.3 uA per unit of M rising and
3.35 uA falling with today's sinks, read from the 5 pF class's 41.3 and
41.2 V/us. With the 20 pF class's sinks the peak SRE current above the sink
falls to about 2.3 uA rising and 1.35 uA falling per unit of M.

=====  ===  ====================  ====================
Class  M    Rising at ss_cold     Falling at ss_cold
=====  ===  ====================  ====================
5 pF   7    41 V/us               41 V/us
10 pF  9    40 V/us               40 V/us
20 pF  12   34 V/us               26 V/us
=====  ===  ====================  ====================

The output stage must deliver C_L SR, 0.8 mA at 20 pF and 40 V/us, which the
1.7 times wider pair gives with about 0.1 V of extra gate drive.

Settling at ss_hot is the input RC (about 40 ns), the slew (1.5 V at 28 to
40 V/us, 38 to 54 ns) and the linear part ln(1500) / (2 pi UGB), 82 ns at
14.2 MHz, 97 ns at 12 MHz and 116 ns at 10 MHz. The 20 pF class thus comes to
about 210 ns against 250 ns, the 10 pF class to about 175 ns. These terms
overlap in practice, and the 5 pF class settles in 89 ns where they add to
160 ns.

Load classes, first runs
------------------------

The classes are built as planned. Group A (class10) and group B (class20) add
3 and 4 fingers of the output pair's 15 um PMOS and 9 um NMOS beside XMop and
XMon, each group's gates reaching gp and gn through its own transmission gate
and held at its rail when out. The translinear loops are unchanged, so the
added fingers run at the pair's density, and the pair carries 1.3 and 1.7
times today's current. Each side gets a 0.1 pF MIM in group A and a 0.08 pF
MIM in group B, each behind its own class gates, discharge gate (sh) and two
parking devices to vss. The SRE gets two and three more mirror legs a side
(M = 9 and 12), switched at their gates with the gates on vss when out, and
fold drains of one diode copy per seven legs on both fold nodes, switched with
the legs. The 5 pF class is the netlist of main with every added device out.

Into 20 pF before any tuning (Cc 1.6 pF, today's sinks), the loop bench gave
57.8 to 58.8 degrees at ff_cold and 79.3 degrees into 0.2 pF, so the second
pole is where the arithmetic above put it. The UGB at ss_hot and vcm 0.2 V was
9.92 MHz, just under its 10 MHz row, and group B's capacitors were cut from
0.1 to 0.08 pF for it.

The step bench at ff_cold then undershot the falling step by 151.8 mV (120 mV
row) and overshot the rising one by 108.9 mV (110 mV row). The waveforms show
the same cause as case B5 of the 5 pF class, stronger. sre_r stays above
0.5 V until vout is within 40 mV of its target, and falls to 0.25 V only
5 ns after the crossing, because the falling sink's 14.5 uA must now pull down
the gates of 12 legs and their drains instead of 7. vout reaches 0.052 V. The
20 pF class therefore gets sinks of its own behind series switches on class20,
2 uA falling and 1 uA rising, so the SRE lets go earlier and its gates are
pulled off faster. A 3 uA falling sink took the undershoot to 53 mV at
ff_cold but would cost more falling slew, and 2 uA gave 77.5 mV with the slew
at 42.0 V/us (ff_cold) and 28.3 V/us (ss_cold). The falling slew of the
20 pF class stays under the 40 V/us aim at the slow corners because of these
sinks.

The figures below are from ``signoff sim`` runs of one bench at one corner
with no mismatch samples, the core extracted and the other cells schematic.
Runs marked (a) used bc470bb (group B at 0.1 pF a side, Cc 1.6 pF), the rest
the committed netlists. Only the 20 pF class's loop at ss_hot and ff_cold
moves with group B's capacitors, and both were run again.

===========================  ===========  =============  ============================
Figure                       Row          10 pF class    20 pF class
===========================  ===========  =============  ============================
UGB, ss_hot, vcm 0.2 V       >= 10 MHz    11.8 MHz       10.13 MHz
PM into C_L, worst           >= 55 deg    60.0 ff_cold   56.9 ff_cold
PM into C_L, tt              >= 55 deg    62.5           60.1 (a)
PM into C_L, ss_hot          >= 55 deg    65.8           62.1
PM into C_L, ss_cold         >= 55 deg    63.6           60.9 (a)
PM into 0.2 pF, ff_cold      >= 55 deg    76.4           79.3 (a, before the sinks)
DC gain, worst               >= 80 dB     98.7 ff_cold   98.7 ff_cold
Slew rising, ss_cold         >= 20 V/us   35.1           33.0 (a)
Slew falling, ss_cold        >= 20 V/us   36.4           28.3 (a)
Slew rising, falling, tt                  41.8, 43.2     40.5, 35.3
Settling, worst              <= 250 ns    109.2 ss_hot   139.9 ss_hot (a)
Overshoot rising, ff_cold    <= 110 mV    73.3           88.8
Undershoot falling, ff_cold  <= 120 mV    98.0           82.8
vin kick, worst              <= 140 mV    108.5 ff_cold  108.5 ff_cold
Idle current, tt             450, 550 uA  419.8 uA (a)   504.0 uA (a, before the sinks)
===========================  ===========  =============  ============================

The 5 pF class, run the same way against the figures of main: PM worst
60.0 degrees at ff_cold (60.6), UGB 14.13 MHz at ss_hot (14.2), slew 40.85 and
40.51 V/us at ss_cold (40.85 and 40.73), settling 80.7 ns at ff_cold and
85.3 ns at ss_cold, overshoot 73.9 mV, undershoot 68.8 mV and kick 97.3 mV at
ff_cold (74.0, 68.1 and 100.1), idle 356.7 uA at tt (356.7). The added
fingers' drains on vout and the parked switches on gp, gn and the plates cost
the 5 pF class 0.6 degrees at ff_cold.

The system bench at ff_cold gave 101 calibration cycles, an offset of
0.121 mV after trim and a rail excess of 0.101 V (sh_x) in both classes run.
The 5 pF class settles in 81.2 ns and keeps the gate figure of main
(3.662 V, the trim shifters' XMlateb). In the 20 pF class (bc470bb, a copy
of the deck with class10_d and class20_d on vddd and 20 pF) it settles in
114.1 ns, and the gate figure rises to 3.683 V at 16.14 us on
xsh_class10.xmoutbn, gate to source. outb of the class10 shifter now drives
the PMOS gates of every group-A transmission gate, whose channels carry the
swings of gp, gn and the plates in COMPARE, so outb is kicked about 80 mV below
ground. Decoupling the class lines inside the cells or using NMOS-only gates
where the node stays low (gn, the SRE legs) are the next things to try.

Gate voltage of the class lines
-------------------------------

The clean-clone CI run of f6c065a put the classes' largest gate voltage on
xsh_class10.xmoutbn, gate to source: 3.712 V (10 pF) at 13.144 us and
3.683 V (20 pF) at 16.144 us, at ff_cold. Read from that run's waveform, the
class10 line itself rises to 3.712 V, 0.112 V above vdda, at the exit of a
COMPARE, where vout swings from 1.06 to 3.59 V and gp from 1.08 to 3.01 V,
and class10b dips to -0.023 V; the channels of the group-A transmission
gates carry those swings into the gate lines faster than the shifter's
4 um output PMOS (about 1.4 kOhm) can hold them.

Attempt 1 (system bench at ff_cold, all three classes, one run, schematic
with the core extracted): a 1.35 pF MIM from class10 and class20 to vdda and
from class10b and class20b to vss. The class10 line then peaks at 3.626 V and
class10b at -0.012 V, and the classes' largest gate moves to the trim
shifters' XMlateb, 3.662 V, the 5 pF class's own figure; calibration,
offset and settling are unchanged (101 cycles, 0.121 mV, 94.3 and
113.0 ns). It was not kept: the lines now take about 6 ns to switch, and
they switch on the bias enable edge, so in the 20 pF class the finger and
plate gates are half on while the output stage starts. vout is kicked from
0.13 to 1.87 V at 3.15 us and vin moves 227 mV from the source (96 mV before).
Even on those lines a 26 mV excess is left, and the trim shifters' 3.662 V
binds every class once the class lines are held, so the class rows cannot be
met before the 5 pF figure is (see "Gate voltage over every device").

Attempt 2 (one run of the 10 pF class's system deck at ff_cold, by hand from
the signoff run folder of attempt 1, the same netlists otherwise): the same
capacitors, each line now driven by an HV inverter (PMOS 16/0.5 um, NMOS
8/0.6 um, about a quarter of the shifter's output resistance) from the
opposite shifter output. The lines switch together in under 10 ns at the
bias enable edge, vout stays at 0.25 V there, and vin moves at most 93.6 mV
from its source during calibration (93.6 mV before). class10 peaks at
3.616 V and class10b at -0.008 V, the shifter outputs stay within 1.4 mV of
the rails, and the largest gate voltage is again the trim shifters' XMlateb,
3.662 V; calibration (101 cycles), offset after trim (0.121 mV) and
settling (94.3 ns) are unchanged. It mends the class lines, but the
classes' gate rows stay at the trim shifters' 3.662 V, so it is held back
with the mend of that shifter rather than put into this netlist without a
full sign-off run of its own (the 20 pF class was not run with it).

Noise summary lines of the kit's resistors
------------------------------------------

The first CI run after the slicer's clear gained its RC filter lost both
noise rows at every corner. The kit's rhigh is a three-terminal resistor,
and ngspice lists its sources under names with words in them
("..._body 1/f noise", "..._end 1 resistance thermal noise"), which the noise
reader refused as unparsed lines. The reader now takes a name of several
words, counts those sources under their resistor, and still fails on a line
without a value. The per-device budget of that run's tt summary then adds up
to its total (203 uV rms at the output).

Operating point lost on one mismatch sample
-------------------------------------------

The same CI run lost sample 7 at ss_cold in the loop and sre_rest benches
(and the idle bench's operating point met the same sample): every stepping
fallback ended with NaN at iref. The bias enable's source switch XMenp had
added a node, np, with no hint, which the first Newton steps left far from
its few-millivolt solution. A hint of 0 V on np converges that sample. Hints
on every inner node of the bias and the class-AB loops converged it too, but
lost the 20 pF class's point at ff_cold and vcm 0.2 V, since a PSP device
has no Newton limiting and a far hint is worse than none, so only np is
hinted.

Slew stretch of the larger classes
----------------------------------

The 40 V/us stretch rows of the 10 and 20 pF classes are missed at ss_cold
(35.1 and 36.4 V/us rising and falling at 10 pF, 33.8 and 29.1 V/us at
20 pF). ``make load-sweep`` at 053026b (core extracted, other cells
schematic, tt and ss_cold, doc/load_sweep.rst) records three attempts a
class, one knob at a time about the drawn sizes:

- More SRE legs. M = 10 at 10 pF gives 37.7 and 38.6 V/us at ss_cold, about
  2.6 V/us a leg, so M = 11 would reach 40; but the same leg took the
  undershoot at tt from 65.6 to 84.2 mV, and the drawn M = 9 already
  undershoots by 98.0 mV at ff_cold against its 120 mV row, so two more
  legs would pass that row. M = 14 at 20 pF gives 37.5 and 31.2 V/us, the
  falling edge held down by the class's own sinks (design note "Load
  classes, first runs"), which keep its undershoot at 82.8 mV at ff_cold.
- Half the class's Miller capacitors. 37.7 and 39.7 V/us at 10 pF and 35.5
  and 30.8 V/us at 20 pF, with the phase margin at tt down to 60.0 and
  57.3 degrees and the undershoot at tt up to 81.5 and 60.5 mV.
- More output fingers (5/3 of the class's fingers at 10 pF, 1.5 at 20 pF).
  The slew does not move (34.9 and 36.1 V/us, 33.6 and 28.9 V/us), since
  the first stage sets it, and the 10 pF class's idle current rises to
  461.9 uA, past its 450 uA row.

Each class's slew is the SRE current into its Cc, and each added unit of it
costs undershoot at ff_cold faster than it gains slew at ss_cold. The rows
stay printed as stretch rows and on the open list with the drawn figures;
every class meets its 20 V/us row and settles within 143 ns at every swept
point.

Operating point lost at a crossing
----------------------------------

``make crossings`` at 053026b lost the 5 pF class's openloop and loop points
at ff, 0 C, 3.6 V with slow passives and vcm 1.7 V: the first operating
point failed dynamic and true gmin stepping, source stepping and the
transient fallback ("trouble with node iref"), though the loop bench's ac
analysis then found it by true gmin stepping from where the failed attempt
stopped (20.05 MHz, 64.8 degrees). The 10 and 20 pF classes converged at the
same point. The hints on the bias and the switch sat within 60 mV of that
solution, so the fault was in a node without a hint. Options tried on one
loop run each (signoff sim at that point, one run a change): rshunt of
1 TOhm, 40 gmin steps, 40 source steps, 300 Newton iterations in place of
1000, and the np hint removed; each still failed. A run with hints on the class-AB
release detector (vbp_up, hold, release) alone was still in its stepping
fallbacks after about six minutes, against 100 s for a converging run, and
was stopped unfinished. Hints on the
ready detector (isense and vlow at 0 V, rdy_a and rn1 at vdda, rdy_b at
0 V), a ratio node of an NMOS mirror against an always-on PMOS followed by
inverters, converged it in one run, to the same figures, and only those five hints
were committed (f0fa793).

The clean-clone CI run of f0fa793 then lost points at the signoff corners
that converge without them: openloop and loop at ff_cold and vcm 0.2 V in the
5 and 10 pF classes (and more in report.json), the model bench at ff_cold,
the drift bench's sample 3 at ss_hot and one mismatch sample of loop and
sre_rest at ff_cold (sample 6, vcm 0.95 V). As with the inner hints of the
bias and the class-AB loops before, a hint that suits one point is far from
the solution at another, and a PSP device without Newton limiting does not
recover from it. The hints were reverted (f6c065a) and that CI run was
stopped. The clean-clone run of f6c065a, without them, converged every one of
those points but the drift bench's sample 3 at ss_hot, which failed in the
same way ("trouble with node iref"), so that one is not from the hints: it
came in with the class devices or the np hint, which had no clean-clone run
before, and it leaves the locked rows trim_code_margin and
trim_residual_transistors without a value on one of their 90 runs. The crossing's point stays without a value in the crossings record,
whose 5 pF openloop and loop rows are therefore not measured there. An
operating point reached from a slow supply ramp, as the system bench does,
would not depend on hints, and is the next thing to try for these benches.

The drift bench's sample 3 at ss_hot was then taken apart on its own start
deck (ngspice by hand, one run a change). Every node of the failed run was a
not-a-number: the first Newton iteration from the hints diverged, and each
stepping fallback started from where it stopped. Skipping that first
iteration (noopiter) found the point by true gmin stepping, and the KLU solver
found it directly, both within 3 uV of each other; neither was kept, because
a retry with noopiter made the SRE fault's model run at ss_cold pass its
30-minute time-out, and KLU breaks .noise and lost a point of that run to a
singular matrix. Hints on the class nodes alone (finger gates, plates, leg
gates) still failed; hints on the translinear loops' own nodes (loop_p,
loop_n, vbp_ab, vbn_ab), which start at 0 V unhinted, converged it directly
in 2 s. In the shared hints they lost the step deck's operating point at
ff_cold, where those nodes sit up to 0.26 V from their ss_hot values, so they
are a second try only (benches/include/loop_hints.sp): the drift bench's
start and the trim and model benches' cold start take them after the shared
hints have failed at every level.

The same CI run's SRE fault (a planted fault) lost two corners of its model
bench the same way: at ff_cold the step deck's operating point from the
shared hints, and at ss_cold the reset code's point at 1.7 V from the 0.2 V
point, shunt included. The model bench now runs a lost step deck as the step
bench does, powered up from zero with uic, and reads it from 2.5 us, where
its edges fall where those of a step from an operating point do. A level
that no hint reaches is now swept there by a DC sweep of the source from the
nearest level solved, in 50 mV steps, and solved from the sweep's end, before
the shunt is tried. A lost loop deck of the model bench is hinted from the
reset code's own solved point at its level, swept there from the cold start.
Each failed run spends about two minutes in ngspice's fallbacks, and the
fault's copy at ss_cold lost every code's run of three levels in turn and
passed the bench's 30-minute time-out, so a bench now keeps its cold start
once found, and after one such run has failed it solves the later codes one
level a run. Each fallback runs only where the shared hints fail, so no point
that converged before moves.

In the clean-clone CI run of cee060b the trim bench spent 67.6 of its 187.2
CPU-minutes in 8 runs (ff_cold and ss_hot) whose merged runs lost a point,
at about two minutes of ngspice's fallbacks a lost point, most of it in the
transient op that the log check refuses anyway. ngspice's optran command,
tried by hand on the drift start deck run with noopiter, does not switch
that step off alone: with 1 1 1 in its first three fields the true gmin
stepping that had found the point failed, and with 1 10 10 ngspice ran
spice3 gmin stepping instead, so it changes the stepping itself and is not
used.

Loop margin lost through the source resistance
----------------------------------------------

The loop bench read vinn / (vin - vinn) from a closed-loop ac run, which is
the amplifier's gain from its own pins and is the same behind 10 kOhm as
behind 1 Ohm. The bench now breaks the wire from the feedback switch to the
core's vinn pin with a voltage and a current injection (Middlebrook's double
injection) and takes the return ratio with the 10 kOhm source on vin. It
read 48.0 degrees at ff_cold, vcm 0.95 V (22.8 MHz), 47.4 degrees on the
worst of ten mismatch samples, 49.6 and 47.9 degrees in the 10 and 20 pF
classes, and 9.85 MHz at ss_hot in the 20 pF class (``signoff sim`` of the
loop bench at a4029b9 with the new bench, core extracted).

Cause. Each input gate's capacitance to the tail (about 0.19 pF on the vin
device of the 60/1.5 um pair) couples the tail into vin. The tail follows
vinn, so behind 10 kOhm part of every change of vinn comes back on vin and
cancels part of the differential input. With 1 V injected at ff_cold and
22.8 MHz, vin moved 0.20 V leading vinn by 72 degrees, which turned the
differential input by 11.7 degrees. The extracted wiring between vin and
vinn or the tail (1 and 12 fF) is small beside it.

Attempts, each a single run of the loop bench's deck at ff_cold, vcm 0.95 V,
mismatch sample 1, with the extracted core's netlist edited (47.7 degrees
and 22.8 MHz as it stood):

======================================  =========  ==========
Change                                  UGB (MHz)  PM (deg)
======================================  =========  ==========
pair at L = 0.75 um, W as drawn         29.2       48.3
series 1, 2, 3, 4 kOhm on Cc alone      23.0-24.6  51.5, 55.0, 58.3, 61.3
pair 40/1 um (W/L kept, 44 % area)      23.5       55.7
pair 40/1 um and 1 kOhm on Cc           23.8       59.6
pair 40/1 um and 2 kOhm on Cc           24.2       63.3
======================================  =========  ==========

The shorter channel alone raised gm/ID and the crossover with it. The pair
is now 40/1 um a side (W/L 40 as before, 40 um2 per device, drawn again in
tarcab_core), which cuts the coupling at its cause, and a kit poly resistor
ahead of every Miller capacitor moves the Miller zero into the left half
plane, which gives the margin that the remaining coupling and mismatch need.
With 1.5 kOhm the loop bench over all four corners (``signoff sim``, core
extracted) gave 61.6 degrees at ff_cold and 65.1, 67.3 and 68.8 degrees at
tt, ss_cold and ss_hot into 5 pF, 61.1 degrees on the worst mismatch sample,
61.9 and 58.8 degrees in the 10 and 20 pF classes, and 14.0, 11.8 and
10.2 MHz at ss_hot in the three classes.

The step bench on that netlist (``signoff sim``, all corners and classes)
settled the 5 pF steps in 69.7 ns at ss_hot, against 91 to 93 ns before,
and the undershoot at ff_cold fell from 68.8 to 33.7 mV and the kick into
vin from 97.3 to 70.9 mV. The rising and falling slew at ss_cold fell from
40.9 and 40.5 to 38.0 and 38.0 V/us, under the 40 V/us stretch rows. One
step run at ss_cold a change showed that the pair caused it (60/1.5 um a
side with the resistor gave 40.4 and 41.2 V/us, no resistor 38.5 and
38.1 V/us): the larger gates' kick had held vin further ahead of vout, and
the SRE on for longer, near the end of the ramp. The Miller capacitors are
now 0.55 pF a side (1.1 pF in all), which gave 41.0 and 41.8 V/us at
ss_cold, and the resistors 2 kOhm, which gave 60.0 degrees at ff_cold into
5 pF and 57.7 degrees into 20 pF, and 10.8 MHz at ss_hot into 20 pF, each a
single run of the bench's deck at the worst vcm of that row.

The probe's voltage source changed the Newton path, and at ff_cold the
shared hints alone lost the operating point that the closed wire had
reached, so the loop bench also takes the translinear loops' hints.

The clean-clone CI run of baada5f met every loop row (60.0 degrees at
ff_cold into 5 pF, 59.46 degrees on the worst mismatch sample, 60.7 and
57.7 degrees in the 10 and 20 pF classes, 15.2, 12.6 and 10.8 MHz at
ss_hot) and every step row, with the 5 pF steps settling in 64.7 ns at
ss_hot. Two faults came with the better-damped loop:

- The model's fit needed a ringing step. The poles at 0.2 and 1.7 V were
  refitted to the ring that ends the transistor step without the SRE, and
  the overload recovery to the moment vin - vout changes sign. At tt,
  ss_hot and ss_cold the step now settles without a ring or without
  crossing vin, and the model bench gave no value there. A level whose
  edge does not ring now keeps the poles of the amplifier's gain from its
  pins, and a slew that never crosses vin ends where vout comes within
  1 mV of it. With only that, ``signoff sim`` of the model bench gave
  -1.2, 4.4 and 24.0 percent at tt, ss_hot and ss_cold: at ss_cold the
  falling step's 5.5 mV ring was fitted, and the poles at 0.2 V came out
  at 13.5 MHz against 21.4 MHz from the loop. A ring is now fitted only
  above 10 mV of overshoot. Refitted on the same transistor runs, the
  model then gave -1.2, 4.4 and 3.1 percent (tt, ss_hot, ss_cold); at
  ff_cold, where both edges ring above 10 mV, the CI run of baada5f gave
  -0.09 percent with the fit unchanged.
- One mismatch sample (ss_hot, vcm 1.7 V, sample 2) loses its operating
  point in the sre_rest and loop decks, and another (ff_cold, vcm 0.2 V,
  sample 3) in the sre_rest deck: the first Newton solve diverges
  ("trouble with node iref") and every stepping fallback fails. By hand on
  that deck, the loop hints, itl1 = 300, 40 gmin steps, gmin = 1e-11 and a
  hint on both tails still failed; rshunt = 1e12 and dropping the vout and
  vinn hints each reached it, but rshunt lost samples 6 and 10 at ss_hot in
  the sre_rest bench, and the shared hints are not changed for one sample
  (design note "Operating point lost at a crossing"). KLU reached both
  points later (below, "CI over its time limit").

CI over its time limit
----------------------

The landing CI of ca56da2 did not finish within its 120 minutes: the
spec stage alone took 6044 s there, and the faults stage, which reruns the
model bench at four corners on the SRE fault's copy, did not end. The run
folders of the clean-clone CI run of baada5f show where the time went.

- A lost operating point cost about 240 s, 200 of them in ngspice's last
  fallback, a 10 us transient from the failed state, whose result the
  Python benches' log check refuses anyway (trim, ff_cold, sample 19: six
  lost points, 26 minutes). ``optran 1 1 1 2e-10 1e-8 0`` in every deck of
  the Python benches keeps ngspice's own ladder and cuts that transient to
  10 ns. The lost point of sample 19 then failed in 44 s instead of 240 s;
  the lost points of sample 14 still spent about 125 s each in that
  transient's time-step cuts.
- Sparse 1.3 lost the first Newton iteration of about half the operating
  points at ff_cold and ss_hot, which then took 25 to 45 s of gmin stepping
  (about 28 of the 48 loop runs at ff_cold, each with two ac solves and so
  two operating points) or were lost. KLU, from the same hints, solved the
  merged operating-point run of trim sample 14 at ff_cold in 14 s without
  stepping (about 530 s of fallbacks with Sparse), took 18 to 22 s where
  Sparse took 32 to 56 s on three cold starts, and gave the same points
  within 3 uV. It also reached the three points that the loop and sre_rest
  decks had lost (ss_hot, vcm 1.7 V, sample 2: 69.12 degrees and
  0.0250 nA; ff_cold, vcm 0.2 V, sample 3: 0.871 pA), with the same figures
  elsewhere to the printed digits (loop: 60.0214 against 60.0215 degrees at
  ff_cold, vcm 0.95 V). KLU is set in the Python benches' decks and in the
  loop and sre_rest decks. It is not set in the noise deck, where an
  earlier trial broke .noise, nor in the step, system, openloop and
  disabled decks, where it saved little.
- The step deck ran 5.4 us in steps of at most 0.2 ns. At 0.5 ns it takes
  half the time (112 against about 240 s at ss_cold), and against 0.2 ns
  the figures moved by at most 0.03 V/us (slew), 0.16 ns (settling),
  0.3 mV (overshoot) and 0.9 mV (vin kick) at ss_cold and ff_cold. At 1 ns
  the overshoot moved by 1.1 mV, so 0.5 ns is kept. The model bench keeps
  0.2 ns for its own steps: its fits read the ring that ends each edge,
  and with 0.5 ns its pole at 0.2 V moved from 67.8 to 75.4 MHz and the
  row at ff_cold from -0.09 to -13.2 percent (``signoff sim``).
- The model bench's loop runs still made the loop bench's two injection
  solves, which it does not read, before its own source-driven one. Its
  loop runs now take their analyses from the model bench alone.

By ``signoff sim`` on this machine, timed per run folder: with the short
transient alone, the trim bench at ff_cold took 56.8 minutes for samples 1
to 19 against 102.4 in the CI run of baada5f, with the same offsets after
trim to the printed digit. With KLU as well, samples 1 and 2 took 88 and
89 s against 142 and 136, but sample 3 took 407 s against 314: KLU lost
the reset code's point at 0.2 V there as Sparse did, and each point that
KLU loses spends about 110 s in its fallbacks after singular-matrix
warnings. The SRE fault's model run at ss_cold took 4.9 minutes against
35 (its merged operating-point run 99 s against 1261 s).

The clean-clone CI run of 1eb4a07 printed 528.8 CPU-minutes and 84.9
minutes of wall time on this machine (spec 4156 s, faults 892 s, the four
faults caught), and ended SIGNOFF FAIL on three runs that KLU lost: the
drift bench's cold start at ss_hot, sample 25 (the shared hints and the
loops' hints both), and the loop bench at tt, vcm 1.7 V, sample 5.
Sparse 1.3 reaches the first by gmin stepping (28 s), and KLU reaches the
second without the translinear loops' hints, as it does ss_hot, vcm 1.7 V,
sample 2, which Sparse had lost with them. So the Python benches now run a
deck that KLU lost once more on Sparse before their own fallbacks, and the
loop bench takes the shared hints alone. The trim bench spent 52 of its
212 CPU-minutes in 7 runs at ff_cold that lost a point; a merged run of
several codes that loses a point now sends every code to one run a level,
since a run of one code's three levels lost the same point again on each of
them. The two class system runs, about 12 minutes each, were queued after
every other class row and ended the spec stage alone for its last 9
minutes; their rows now come first of the project's rows.

The clean-clone CI run of 048cbf8 ended SIGNOFF PASS for both
configurations (spec 72 of 72, faults 4 of 4, every run of every row
valued) and printed 493.1 CPU-minutes and 76.5 minutes of wall time on this
8-core machine: spec 3383 s against 4156 s, faults 1137 s. Its spec benches
took 443.5 CPU-minutes by run folder: trim 197.5, system 59.0, loop 48.1,
drift 35.7, model 26.1, step 24.0. The SRE fault's model run at ss_cold took
825 s, since its merged run, lost on KLU, now also runs on Sparse. Still open:
the cold start of trim sample 21 at ff_cold, which KLU and Sparse lost at
each of the three levels before the start at 27 C found it (11.9 minutes),
and the plan's 200 CPU-minute ceiling.
