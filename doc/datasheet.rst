Tarcab datasheet
================

Tarcab is a class-AB unity-gain buffer on IHP SG13G2 that drives the 5 pF
sampling capacitor of a telemetry ADC from a 10 kOhm source. A 1.5 V step
settles to within 1 mV in 250 ns. At every enable the buffer trims its own
offset with a 6-bit current DAC, and it raises cal_done only once the trim is
done, so the ADC samples a trimmed buffer. Two more load classes, chosen by
load[1:0], drive 10 and 20 pF with the same limits. Every device on the 3.0 to 3.6 V
supply vdda is an sg13_hv MOS. The calibration FSM is built from the kit's
1.2 V standard cells on vddd, where the level shifters and the slicer and
ready outputs also have their low-voltage inverters.

Description
-----------

The amplifier has two stages. A PMOS input pair with a 30 uA tail feeds a
folded cascode, and the class-AB output pair is driven through two
translinear loops that set its quiescent current. Miller capacitors of
1.1 pF in total (kit MIM) compensate the loop, each behind a 2 kOhm kit
poly resistor that puts the Miller zero in the left half plane. The input
pair's gates (40/1 um a side) are kept small, because their capacitance to
the tail couples the tail into vin behind the 10 kOhm source and takes phase
margin. The loop gain is the return ratio at the wire from the feedback
switch to the core's vinn pin, with the 10 kOhm source in place.

A second PMOS pair with a tail current I_1 = 20 uA shares the input pair's
gates. It is off for small signals, because dead-zone rectifiers on its
drains sink I_1/2 plus 0.1 I_1 (rising side) and plus 0.225 I_1 (falling
side). During a large step one side of the pair takes the whole tail, and
the current above the dead zone is mirrored M = 7 times into the fold node
that charges the Miller capacitor. On the falling edge one more copy of that
current drains fold_r, where the input tail's charge lands, so the gn
cascode keeps conducting and the step undershoots by 44 mV at most (ff_cold,
clean-clone CI run of 048cbf8). This is the
slew-rate enhancement of "A Class AB Operational Transconductance Amplifier
(OTA) with a Slew-Rate Enhancement (SRE) Auxiliary Circuit" (Li, Luo and
Wei, Section III.A), which lifts the slew rate from I_tail/Cc towards
(I_tail + M/2 I_1)/Cc. Every node that turns an SRE mirror off is pulled
off actively, so no mirror leaves a slow tail after the step. The record
*SRE factor sweep* gives the slew rate, settling time and supply current
against M and I_1 around the drawn values. M = 7 is the smallest factor of
those run that lifts the rising slew rate past 40 V/us at ss_cold, and the
slower edge settles within 0.5 ns of its time at M = 5. A larger I_1 costs
supply current without shortening the settling.

The trim DAC steers 63 units of 25 nA between the two fold nodes, so a code
gives a differential current of (2 code - 63) units. During calibration,
kit transmission gates open the feedback, float the Miller capacitors and
short the inputs, and the two stages then act as a comparator whose output
a slicer reads against vin.

The input pair, the SRE pair and the trim DAC are drawn as one
common-centroid cell, tarcab_core, which is simulated extracted from its
layout in every bench. The other blocks are simulated from their
schematics with estimated wire loads.

Block diagram
-------------

::

                 en  rst_n  clk                                 cal_done
                  |    |     |                                     ^
           +------v----v-----v-------------------------------------+----+
           | tarcab_cal (SAR FSM, vddd)                                 |
           +---+------------+-----------------+----------------^-------+
               | compare    | trim[5:0]       | bias_en  ready |  cmp  |
           +---v------------v-----------------v---+  +---------+--+----+
           | tarcab_shift x 9 (vddd to vdda)       |  | tarcab_slicer   |
           +---+------------+-----------------+---+  +------^----------+
               |            |                 |             |
  iref --> tarcab_bias --> tarcab_core --> tarcab_fold --> tarcab_classab --+--> vout
                           (input pair,      ^   (folded       (translinear  |   (5 pF)
                            SRE pair,        |    cascode)      loops, Cc)   |
                            trim DAC)    tarcab_sre                          |
  vin (10 kOhm) -------------+------ tarcab_switch (feedback, short, Cc) ----+

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - tarcab_bias
     - cascode bias from iref, power-down switches on bias_en, and the ready flag (iref present and vdda above its working minimum) shifted into vddd
   * - tarcab_core
     - PMOS input pair and tail, SRE pair with its tail and enable, trim DAC unit sources and steering switches
   * - tarcab_fold
     - folded cascode with NMOS fold sinks, NMOS and PMOS cascodes and PMOS top sources
   * - tarcab_sre
     - dead-zone rectifiers on the SRE drains and the M mirrors into the fold nodes
   * - tarcab_classab
     - output pair, two translinear loops, Miller capacitors, and power-down devices that hold the output gates off while the bias is off
   * - tarcab_switch
     - transmission gates for the feedback, the input short and both plates of each Miller capacitor, with their break-before-make interlock
   * - tarcab_slicer
     - comparator of vout against vin for calibration, with its shifter into vddd
   * - tarcab_shift
     - level shifter from vddd to vdda, one for each control bit, whose output rests low when vdda rises without vddd; a loss of vddd after power-up leaves it in its last state
   * - tarcab_cal
     - successive-approximation FSM in SystemVerilog

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - vin
     - input
     - vdda
     - signal from a 10 kOhm source, 0.2 to 1.7 V
   * - vout
     - output
     - vdda
     - buffered signal into 5 pF
   * - iref
     - input
     - vdda
     - bench reference current, 10 uA into the pin
   * - clk
     - input
     - vddd
     - 4 MHz calibration clock
   * - en
     - input
     - vddd
     - high enables the buffer and starts a calibration
   * - rst_n
     - input
     - vddd
     - low resets the FSM, asserted asynchronously and released synchronously
   * - cal_done
     - output
     - vddd
     - high once the trim is done
   * - sre_en
     - input
     - vdda
     - high enables the SRE pair, tied to vdda in use
   * - load[1:0]
     - input
     - vddd
     - load class: 00 for 5 pF, 01 for 10 pF, 10 for 20 pF, 11 as 01; synchronised like en
   * - vdda
     - supply
     -
     - analog supply
   * - vddd
     - supply
     -
     - logic supply and the low side of the level shifters
   * - vss
     - supply
     -
     - common ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Analog supply vdda
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Logic supply vddd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 105
     - C
   * - Signal range at vin
     - 0.2
     -
     - 1.7
     - V
   * - Source resistance
     -
     - 10
     -
     - kOhm
   * - Load capacitance, class 00, 01 and 10
     -
     - 5, 10, 20
     -
     - pF
   * - Reference current into iref
     -
     - 10
     -
     - uA
   * - Calibration clock
     -
     - 4
     -
     - MHz

en must stay low until vdda is at least 3.0 V and iref has settled. The
ready flag only guards against the loss of either, so a calibration started
on a slowly rising supply would trim a starved input stage.

The results are simulated at four corners. Process, supply and temperature
vary together, and the resistors and capacitors follow the process.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdda (V)
     - vddd (V)
     - Temperature (C)
     - Passives
   * - tt
     - typical
     - 3.3
     - 1.2
     - 27
     - typical
   * - ss_hot
     - slow
     - 3.0
     - 1.08
     - 105
     - worst case
   * - ss_cold
     - slow
     - 3.0
     - 1.08
     - 0
     - worst case
   * - ff_cold
     - fast
     - 3.6
     - 1.32
     - 0
     - best case

Load classes
------------

load[1:0] selects the capacitor that the buffer drives. Each larger class
switches in, beside the 5 pF netlist, output fingers at the output pair's
own current density, a Miller capacitor on each side behind its own plate
gates and discharge gate, and SRE mirror legs with their fold drains, so
that the unity-gain bandwidth, the second pole and both slew rates follow
the load. Every device of a class that is out is held off at its gate (a
PMOS finger at vdda, an NMOS finger and an SRE leg at vss), and a Miller
capacitor that is out has both plates parked on vss. A change of the
synchronised code acts as a drop and return of en: cal_done falls at once,
the class switches during WAIT and a full calibration follows.

.. list-table::
   :header-rows: 1

   * - load[1:0]
     - C_L
     - Output pair (PMOS / NMOS fingers of 15 / 9 um)
     - Miller capacitance a side
     - SRE factor M
     - Supply current at rest, limit
   * - 00
     - 5 pF
     - 10 / 10
     - 0.55 pF
     - 7
     - 500 uA
   * - 01, 11
     - 10 pF
     - 13 / 13
     - 0.65 pF
     - 9
     - 450 uA
   * - 10
     - 20 pF
     - 17 / 17
     - 0.73 pF
     - 12
     - 550 uA

The 20 pF class adds its own dead-zone sinks (2 uA falling, 1 uA rising),
so that its larger mirror lets go of the output gates before vout arrives;
its falling slew rate at the slow corners is the price. The record
*Load-class sweep* gives the step, loop and idle figures of each class
against M, the Miller capacitance and the output fingers, and the figure
below gives the slew rate and settling against M.

Calibration
-----------

The FSM holds the analog side in one of two modes. In TRACK the buffer is the
normal unity-gain loop. In COMPARE the feedback gate is open, both plates of
each Miller capacitor are open and the inputs are shorted, so the two stages
integrate the residual offset and vout runs toward a rail. The slicer reads
its sign against vin. The order of the gates is set in the vdda domain by
the interlock in tarcab_switch. Entering COMPARE, the feedback gate opens,
then the Miller gates, then the input short closes. Leaving COMPARE, the
short opens before the feedback gate and the Miller gates close.

The search starts from code 100000 and tests one bit per step, from bit 5
down to bit 0. A raised code raises vout - vin. A high slicer output means
that vout - vin is positive, so the bit under test is cleared, and the
decision is applied one clock edge after COMPARE ends. The search therefore
ends on the highest code whose residual is not positive.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - Mode
     - Outputs
   * - WAIT, once en, rst_n and ready are high
     - 16
     - TRACK
     - bias_en and slicer_en high, bias settling
   * - each bit from 5 to 0, trial bit set
     - 6
     - TRACK
     -
   * - each bit from 5 to 0, decision
     - 6
     - COMPARE
     - slicer_en low at the end of the last COMPARE
   * - FINAL
     - 8
     - TRACK
     - code held, then cal_done rises

The sequence takes 96 cycles, or 24 us at 4 MHz. Counted from the release of
rst_n with en and ready already high, cal_done rises on the 101st clock edge,
because the reset synchroniser and the input synchronisers take two edges
each and one more edge leaves the OFF state. The limit is 256 cycles.

The slicer is switched off at the end of the last COMPARE, so its bias step
has settled before cal_done rises, and the ADC may sample from that edge on.
A drop of en, rst_n or ready ends a calibration and clears cal_done, and the
next enable calibrates again. bias_en stays low while ready is low, and with
the bias off the output gates are held off, so a disabled buffer draws no
output current.

Entering COMPARE, the feedback gate's charge lifts the floating vinn about
50 mV above vin for the 10 ns until the input short closes, and the two
stages drive vout to the lower rail. The offset must then pull vout back past
vin before the decision is sampled 1.25 us later, so COMPARE decides high
only above a small positive vout - vin in TRACK (the decision threshold in
the results). The search therefore leaves a residual between that threshold
less one code step and the threshold.

The trim weight in volts follows 1/gm1 of the input pair, so a trim made at
27 C moves with temperature. The drift after a 27 C trim is given in the
results below.

Model
-----

model/tarcab_buffer.va is a Verilog-A model of the buffer for system
simulation, compiled by OpenVAF. It has the buffer's pins and its control
inputs (bias_en, slicer_en, compare, sre_en and trim[5:0], read at half of
vddd), so it runs with the calibration FSM in place of the transistors.

- The first stage is a tanh-limited transconductance into the integrating
  capacitance, with its own slew limit for each edge, with and without the
  SRE, and the SRE current added above its dead zone.
- A second pole follows, and both poles are interpolated over the output
  level. At 0.2 and 1.7 V they are solved from the ring that ends the
  transistor step without the SRE, with the model's own source resistance
  and input coupling, where that ring overshoots by 10 mV or more. At
  0.95 V, where no step ends, and at a level whose step settles without
  such a ring, they come from the
  crossover and phase margin of the amplifier's gain from its own pins,
  vinn / (vin - vinn), since the model holds the input coupling apart.
  The output is limited short of each rail.
- The offset at the reset code and the six trim weights are given at 0.2,
  0.95 and 1.7 V and interpolated over vin.
- In COMPARE the inputs are shorted, so the offset, the trim and the
  decision threshold alone drive the first stage, and the slicer compares
  vout with vin.

The model bench fits every parameter at each corner from its own transistor
runs (both steps, the step without the SRE, the amplifier's gain and operating
points) and compares the settling time of the slower edge. The trim bench
runs the calibration FSM around the model with each mismatch sample's
offsets, trim weights and decision thresholds measured on transistors, so
the offset after trim over 30 samples needs no transistor transient in the
search.

Results
-------

Each row is judged by the sign-off run of the buffer's configuration. The
table below is generated by tarcab/results.py from that run's values, and
names the run. Each load class has its own rows at the same limits, except
the supply current at rest, whose limit grows with the class; the
calibration and system rows of the 10 and 20 pF classes run at ff_cold
only, the corner with the largest stresses. In every transistor bench
tarcab_core is simulated from its extracted layout and every other block
from its schematic. The offset after trim comes from the model with
pre-trim offsets, trim steps and decision thresholds measured on the
extracted core, and the logic and flow rows from the RTL and the routed
FSM.

.. include:: results.rst

The stress figures are read by the system bench over every MOS and every
net of tarcab_analog in the simulated netlist, from the rise of bias_en to
the end of the run (the clean-clone CI run of 048cbf8, core extracted, other
cells schematic). In the 5 pF class the largest gate voltage is 3.662 V at
ff_cold, gate to drain of the trim-bit-1 shifter's XMlateb at 19.379 us
during the calibration, against 3.349 V at tt and 3.043 V at ss_cold; it
stays on the open list with its 3.6 V row. The largest excursion of a net
beyond a rail is 0.124 V, sh_x of the switch below ground at 25.157 us at
ss_cold, and the largest forward bias of a junction is the same 0.124 V, the
source junction of the switch's XMs1n at the same moment. In the 10 and 20
pF classes, run at ff_cold, the largest gate voltage is 3.723 and 3.693 V,
gate to source of the class10 shifter's XMoutbn at 13.144 us, whose gate is
the class10 line itself, pushed up to 0.123 V above the supply at a COMPARE
exit by the channels of the class switches it drives; the rail excess and
the junction figure stay at or under 0.123 V. Stronger drivers on the class
lines (a recorded attempt, not in this netlist) hold those lines within 16
mV of the rails and leave the classes at the trim shifters' 3.662 V. The
COMPARE decision threshold, which has no row of its own, lies between
-0.005 and +0.548 mV over the 120 trim runs (30 samples at each corner, vin
at 0.2 and 1.7 V), largest at ss_cold with vin at 0.2 V, sample 7.

Figures
-------

Each figure names the run that made it. ``make figures`` makes the step,
loop and trim runs, the plots and their captions, ``make m-sweep`` the
slew rate against M, and ``make load-sweep`` the load classes' slew rate
and settling against their M.

.. include:: figures/step.rst

.. include:: figures/loop.rst

.. include:: figures/offset.rst

.. include:: figures/slew_vs_m.rst

.. include:: figures/load_sweep.rst

.. include:: figures/layout_core.rst
