Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. Each finding below was worked through a concrete case at the worst corner,
and the plan was changed where it failed. A second review of the plan and the
specification added the cases S1 to S4. The table gives the failing case, its
severity, the fix (or the reason for none) and the bench that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A clock-long OPEN phase lets the feedback gate's charge on vinn be
       integrated into the comparison, so the search ends 1 to 2 mV off.
     - serious
     - No OPEN phase. The interlock in tarcab_switch opens the feedback gate,
       then the Miller gates, then closes the input short, a few ns apart in
       the vdda domain, and reverses the order on exit. A half-size dummy sits
       on vinn.
     - system.offset_after_mv at every corner (row offset_after_transistors)
   * - R2
     - The second pole at 2 x UGB leaves no phase margin at ff_cold once the
       gate capacitance of the output pair is counted.
     - serious
     - Output pair at about 210 uA with gm near 4 mS, a small fold mirror
       (pole near 5 x UGB) and the plate gates in series with each Miller
       capacitor.
     - loop.pm_deg at every corner and vcm
   * - R3
     - A PMOS SRE mirror recharged only by its own diode turns off as 1/t and
       leaves a settling tail of about 300 ns at ss_hot.
     - serious
     - Both SRE mirrors are NMOS and sink from the opposite fold node. The
       dead-zone sink on each mirror gate pulls it down actively once the
       step ends.
     - step.settle_fall_ns and settle_rise_ns at every corner
   * - R4
     - With vdda or iref late, the slicer output is constant and the search
       runs to a rail code, and with vddd absent the shifters could close the
       feedback gate and the input short together.
     - serious
     - tarcab_bias makes a ready flag (iref flowing and vdda above 1.0 to 1.4 V),
       the FSM waits until ready has been high for 16 cycles, and
       tarcab_shift rests with its output low when vdda rises without vddd
       (bias off, short off, feedback on).
     - system bench power-up, and the supply orders of doc/power_up.rst
   * - R5
     - The search leaves up to a whole step, not half a step.
     - minor
     - A whole step is budgeted. The extra negative unit in COMPARE is kept
       in reserve.
     - trim bench, trim.offset_after_mv over 30 samples at every corner
   * - R6
     - Leaving COMPARE could overlap the input short and the feedback gate
       through two shifters of unequal delay.
     - minor
     - The interlock of R1 orders both edges from one control bit.
     - system bench
   * - R7
     - A Miller capacitor with one plate open drives its free plate beyond a
       rail in COMPARE.
     - minor
     - A gate on each plate, so the capacitor floats whole.
     - system.rail_excess_v (row rail_excess)
   * - R8
     - Gates see 3.6 V against the 3.3 V rating.
     - minor
     - Every device whose gate sees the full rail is drawn at 0.6 um (NMOS)
       or 0.5 um (PMOS) or longer. The largest voltage is reported.
     - system.gate_max_v at ff_cold
   * - R9
     - A fixed DAC current corrects more at 105 C than at 27 C.
     - minor
     - Reported as drift.
     - drift bench, drift.drift_0c_mv and drift.drift_105c_mv
   * - R10
     - The output NMOS cannot meet a fixed Vdsat rule hot.
     - minor
     - Restated as saturation at Vds = 0.2 V against the gm/ID tables.
     - openloop.dc_gain_db at vcm = 0.2 V at every corner
   * - R11
     - The SRE pair's own tail and well capacitance weaken the rising edge.
     - minor
     - I_1 and M from a sweep, and the model's SRE fitted on each edge.
     - step.sr_rise_vus, the SRE factor sweep (doc/m_sweep.rst) and the model
       bench, which fits the SRE on each edge
   * - R12
     - A trim bench that repeats the transistor transient costs about 240
       core-minutes.
     - minor
     - The trim bench uses operating points and the model only.
     - CI time, recorded at each landing
   * - S1
     - A slicer stuck low ends the search at code 63 with about +9 mV of
       offset, while cal_cycles, function_corners and the model's trim row
       still pass.
     - serious
     - A project row holds the transistor offset after cal_done within
       1 mV at every corner. The trim bench measures the COMPARE decision
       threshold on transistors for every sample and corner, and the model
       takes it.
     - row offset_after_transistors, trim.decision_020_mv and
       trim.decision_170_mv
   * - S2
     - With a slow vdda ramp, ready rises near 1.4 V and the trim is made with
       a starved tail, far below the 3.0 V minimum.
     - moderate
     - en must stay low until vdda is at least 3.0 V and iref has settled
       (README, Ports). ready remains a guard against the loss of either.
     - not simulated; a ramp of milliseconds is outside CI
   * - S3
     - A trim made at one input level is not checked at the others, and the
       tail current and gm1 move over the signal range.
     - moderate
     - The trim bench must find the code at each end of the range and report
       the worst offset at 0.2, 0.95 and 1.7 V.
     - trim bench, which searches at 0.2 and 1.7 V and reports the worst of
       the three levels
   * - S4
     - A floating Miller capacitor keeps its TRACK voltage, and reconnecting
       it at a rail pushes the inner plate about 1 V beyond vdda.
     - serious
     - A discharge gate across each capacitor closes after both plate gates
       open and opens before they close, so the plates come back within the
       rails.
     - row rail_excess at every corner

Review of the first landing
---------------------------

The first landing was reviewed on a clean-clone CI run. Each case T1 to T12
below names the row or the recorded run that now shows it. Figures of these
rows are in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The step overshot 60 to 100 mV rising and 100 to 170 mV falling, and
       the rising edge kicked vin about 80 mV above its source.
     - moderate
     - One step run with the inner nodes saved found three causes (the kick
       through the pair's gate-to-well capacitance, the SRE pair steering
       fully until the target, and the fold node's recovery after the tail
       discharge). The SRE pair is now 4/2 um, so it turns off about 0.2 V
       before the target. See the design notes.
     - step rows overshoot_rise, overshoot_fall and vin_kick; settle_rise and
       settle_fall
   * - T2
     - ngspice's input-referred total over 1 Hz to 100 MHz said little, and
       the per-device totals did not add up.
     - moderate
     - Input noise to 10 MHz, output noise to 1 GHz and two spot densities.
       The per-device budget is built from the sources, because ngspice 45
       mixes an input-referred term into each Verilog-A device's own total.
     - noise rows input_noise, output_noise, input_density_1khz and
       input_density_1mhz; tests/cases/noise_per_device.sp
   * - T3
     - The FSM smoke deck named the kit by an absolute path.
     - minor
     - The deck takes the path from PDK_ROOT.
     - make smoke in CI
   * - T4
     - The specification asks for own scripts for LU.b and the wide-metal
       spacing.
     - minor
     - None is written, because signoff's DRC runs the kit's maximal deck,
       which holds both rules (README, Sign-off).
     - drc of signoff/tarcab_core.toml
   * - T5
     - With the bias off, both output devices conducted 3.2 mA.
     - serious
     - Switches hold gp at vdda, gn at vss and the floating pair's gates at
       the rails while bias_en is low, and the FSM keeps bias_en low while
       ready is low.
     - disabled rows disabled_current and disabled_current_without_vddd at
       every corner; doc/power_up.rst
   * - T6
     - The slicer turned off on the edge that raised cal_done, and vout - vin
       reached 3.9 mV after it.
     - serious
     - The slicer turns off at the end of the last COMPARE.
     - system row error_after_done at every corner
   * - T7
     - Each COMPARE exit drove vin up to 2 V above its source.
     - serious
     - The feedback switch closes over about 50 ns, so vinn ramps and the
       tail current takes up the coupled charge.
     - system row vin_backdrive at every corner
   * - T8
     - The pre-trim offset sigma was about 2.6 mV against 1.5 mV planned,
       2.1 mV of it from the fold sinks.
     - moderate
     - The fold sinks are 120/4 um, about four times the gate area.
     - drift bench (drift.offset_pretrim_mv, three sigma over 30 samples)
   * - T9
     - rail_excess read the first nanoseconds of the ramp, left the slicer
       and shifter nodes unwatched, and gate_voltage was only vdda.
     - moderate
     - The window starts at the enabling rise of bias_en. The slicer,
       shifter and switch gate nodes are watched, which found the shifter
       latch nodes 0.43 V below ground (now capacitors on them), and
       gate_voltage is the largest gate-to-source or gate-to-drain voltage of
       the output pair and every signal switch.
     - system rows rail_excess and gate_voltage at every corner
   * - T10
     - At ff, 105 C and 3.6 V the DC gain at vcm 0.2 V fell to 87.9 dB.
     - minor
     - Run with the other crossings.
     - doc/crossings.rst
   * - T11
     - sre_en was driven by an ideal source and listed nowhere.
     - minor
     - Listed in the README's signals (tied high in use) and driven through
       1 kOhm in every bench.
     - every bench
   * - T12
     - Operating points with mismatch at ff_cold ended in NaN at iref.
     - moderate
     - The mismatch benches use the nodesets with itl1 = 1000, check the
       logic-driven nodes and fail a sample that does not converge.
     - drift bench at every corner

Review of the plan for the modes
--------------------------------

The plan for the load classes, the background recalibration and the drawn
signal path was reviewed against the landed netlists. Its cases L1 to L9 are
mended in the plan, and each is covered by the work that builds its mode.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A Miller capacitance of 2.4 pF in the 20 pF class halves the UGB to
       about 7 MHz at ss_hot.
     - serious
     - Cc stays at or under about 1.6 pF (1.4 pF at 10 pF, 1.56 pF at
       20 pF), and the output transconductance and M rise with the load
       instead.
     - rows ugb_10p, ugb_20p, phase_margin_10p and phase_margin_20p at every
       corner and vcm
   * - L2
     - One grace cycle before the first update COMPARE leaves an acquisition
       started on the last edge about 5 ns.
     - serious
     - Three tracking cycles after cal_done falls, with the slicer switched
       on in the first.
     - background recalibration, not built yet
   * - L3
     - A floating extra Miller capacitor pushes gp 0.7 to 1.1 V above vdda on
       COMPARE exit.
     - serious
     - A discharge gate on every switched capacitor, driven with the input
       short, and both plates held on vss outside the selected class.
     - rows rail_excess_10p and rail_excess_20p (system run at ff_cold)
   * - L4
     - Comparator noise makes a code at a decision edge dither by one step
       between updates.
     - serious
     - A dead band from an extra steered DAC unit set against the move under
       test.
     - background recalibration, not built yet
   * - L5
     - M of 14 on 2.4 pF gives only 30 to 35 V/us.
     - minor
     - Resolved by L1, with M = 9 and 12.
     - rows slew_rise_10p to slew_fall_stretch_20p at every corner
   * - L6
     - Switching translinear diode legs in lowers the output current.
     - minor
     - No translinear leg is switched. Output fingers are switched in beside
       the pair, and an off PMOS finger has its gate on vdda.
     - rows supply_current_10p and supply_current_20p
   * - L7
     - A load change while cal_done is high leaves a mismatched class.
     - minor
     - A synchronised change of load acts as a drop and return of en, and
       the class outputs change only on the entry into WAIT.
     - the logic bench's load cases and the reset test over every load
       level
   * - L8
     - Top-level wire loads would go with the drawn leaves.
     - minor
     - The loads between blocks stay in tarcab_analog.
     - drawn signal path, not built yet
   * - L9
     - CI would outgrow its budget.
     - minor
     - Benches made cheaper first, the update started by recal, class rows in
       the short benches, and the CPU-minutes of every bench recorded.
     - .ci/run prints its CPU time, and the README records the CPU-minutes
       of every bench; the idle bench now starts from a checked operating
       point; the update is not built yet; the 180 CPU-minute aim is not met
       with the classes (493.1 CPU-minutes in the clean-clone CI run of
       048cbf8, open item ci_cpu_budget)

Review of the built specification
---------------------------------

The landed buffer was reviewed netlist by netlist, with the step bench run at
ss_hot with its inner nodes saved. Cases B3, B5 and B6 are mended here. B1,
B4 and B7 go with the background recalibration, which changes the ready
flag, the COMPARE entry and the trim over temperature. B2 was mended with the
stress work below, since its bias enable put gates past the supply.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - ready trips at 1.0 to 1.4 V of vdda, so a calibration on a slow ramp
       ends with a starved input tail.
     - serious
     - ready above the buffer's working minimum.
     - background recalibration, not built yet
   * - B2
     - Raising bias_en pulls the iref pin to 0.065 V and drops ready for
       about 50 ns at ss_hot.
     - serious
     - vbn stays on the iref diode while the bias is off, and the power-down
       opens the vbn mirrors instead (the vbp sink at its source). The iref
       pin stays at 0.686 V or above after bias enable and ready does not
       drop, at every corner (system bench, signoff sim at 6053f09 and after).
     - rows iref_pin_after_enable (at least 0.6 V) and ready_after_enable
       (0 ns)
   * - B3
     - A gate sees 3.74 V at ff_cold on every calibration.
     - serious
     - The feedback gate's line is released one delay stage after the
       Miller plates reconnect, its long pull-ups have their gates on vss,
       and dummies take back the parking switches' charge on gp and gn. The
       largest gate voltage fell from 3.74 to 3.607 V at ff_cold. Dips of 2
       to 8 mV at the first COMPARE exit, with vout on the rail, remain over
       3.6 V after three recorded attempts (design notes). Read later over
       every device rather than a list, the figure was 4.145 V (M5 and M6).
     - row gate_voltage, at most 3.6 V, printed as a stretch row and on the
       open list with its best figure
   * - B4
     - The COMPARE decision threshold reaches 0.5 mV at ss_hot.
     - serious
     - Close the input short before the feedback gate opens on entry.
     - background recalibration, not built yet
   * - B5
     - The falling step undershoots 120 to 180 mV and the rising step kicks
       vin by 78 to 117 mV.
     - serious
     - The tail's charge on a falling step lifted fold_r and cut off the gn
       cascode, while the falling SRE stayed on. One diode's copy of the
       falling SRE current now drains fold_r and the falling rectifier sink
       takes 14.5 uA. The undershoot is 29 to 68 mV and no edge settles
       later. The 60 mV goal is missed at ff_cold by 8 mV, and the kick,
       set by the rising edge's coupling in the drawn core, stays at 78 to
       100 mV against its 50 mV goal (design notes).
     - rows overshoot_rise (at most 110 mV), overshoot_fall (at most
       120 mV) and vin_kick (at most 140 mV), with the goals printed as
       stretch rows and on the open list
   * - B6
     - Stability was shown only into 5 pF, while the buffer drives about
       0.2 pF between acquisitions.
     - minor
     - Loop gain into 0.2 pF at every corner and input level. The margin is
       72.8 to 82.0 deg, least at ff_cold with vcm 0.2 V (signoff sim of the
       loop bench at 8b15872, core extracted).
     - row phase_margin_light_load
   * - B7
     - A part trimmed at 0 C and run at 105 C comes near the 1 mV limit.
     - minor
     - Background recalibration.
     - background recalibration, not built yet

Review of room and margin
-------------------------

The buffer after the room-and-margin work was reviewed cell by cell, and a
second run read every device of the system bench at ff_cold. M1 and M2 are
mended with the load classes. M3 to M6 are mended here, and every figure below comes
from the system bench with the core extracted and the other cells schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A 20 pF class built by narrowing the translinear diodes gets gm only
       as I^0.6 and overshoots 130 mV at ff_cold.
     - serious
     - Switched output fingers at today's current density, 1.3 and 1.7
       times the pair, each gate switched and parked at its rail.
     - rows phase_margin_20p, overshoot_rise_20p and supply_current_20p,
       and the planted fault class20_fingers_inverted
   * - M2
     - The falling-step repair is tuned for 5 pF, and fold_l has no drain
       for the rising edge.
     - serious
     - Fold drains on both fold nodes that switch with the SRE legs, and
       sinks of its own for the 20 pF class.
     - rows overshoot_fall_10p, overshoot_fall_20p and the class slew rows
   * - M3
     - vbp_ab reaches 3.842 V and vbn_ab -0.232 V after park_p releases them
       at bias enable.
     - serious
     - The class-AB loops are released by a detector once vbp is within
       about 40 mV of its final value. Both nodes stay within 14 mV of the
       rails at ff_cold.
     - rows gate_voltage, rail_excess and junction_forward, over every
       device and net
   * - M4
     - fb_x reaches 3.774 V and fb_y 3.738 V at every COMPARE exit, and fb
       dips to -0.147 V.
     - serious
     - One long pull-up on the vdda side with a second small switch, dummies
       on fb, a hold on fb in COMPARE and in TRACK, and an NMOS dummy on
       vinn. fb_x is gone, fb stays within 2.4 mV of vdda and 0.3 mV of
       ground where it was kicked, and the back-drive into the source fell
       from 171 to 105 mV. The design note on the exit's first edge is
       corrected.
     - rows gate_voltage, rail_excess and junction_forward
   * - M5
     - The stress figures read a hand-made list of nodes and devices.
     - serious
     - tarcab/stress.py reads every MOS of tarcab_analog with its terminals
       from the simulated netlist and every net from the raw file, from the
       rise of bias_en to the end of the run, and names the device or node
       and the moment of each worst. A junction figure is added.
     - rows gate_voltage, rail_excess and junction_forward, with tests of
       the reading code
   * - M6
     - 157 gates above 3.6 V at ff_cold, the worst 4.145 V: the interlock's
       long-channel delays, the bias enable, the slicer's tail (junction
       forward by 0.70 V) and the level shifters (3.80 V).
     - serious
     - RC interlock stages from rated-length inverters, the bias enable of
       B2, the slicer's wells on vdda with a slow clear and a filtered down
       shifter, and keepers in the shifters. Rail excess fell from 0.545 to
       0.101 V and the junction figure from 0.701 to 0.101 V at ff_cold, and
       every gate is within the supply at tt, ss_hot and ss_cold. At ff_cold
       181 devices sit between 3.6 and 3.662 V, on dips of the shifters' and
       the switch's logic nodes, after four recorded attempts (design notes).
     - rows rail_excess and junction_forward (gating), and gate_voltage,
       printed and on the open list with its best figure; make crossings
       and make power-up
   * - L1
     - The loop bench could not see the 10 kOhm source; its return ratio
       gave 48 degrees at ff_cold.
     - serious
     - Input pair 40/1 um, 2 kOhm ahead of each Miller capacitor, Cc
       1.1 pF.
     - every loop row
