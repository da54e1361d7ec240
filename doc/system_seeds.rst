System bench over mismatch seeds
================================

The system bench runs the whole buffer on transistors with the calibration FSM
in d_cosim: power-up, calibration with the input at 0.2 V, then both 1.5 V
steps. A run takes a few minutes, so mismatch seeds are run outside CI by
``make system-seeds``, which writes this page. For each seed we give the clock
cycles from the reset release to cal_done and vout - vin on transistors after
cal_done (system.offset_after_mv).

Run
---

- Commit 85fd352, typical corner (tt, 3.3 V, 27 C).
- Netlists: tarcab_core extracted from its drawn layout, every other cell as
  its schematic.
- 10 of 10 seeds gave a run folder.

Results
-------

The nominal row is the same bench without mismatch.

=======  ======  ===========  ====================================
Seed     Cycles  Offset (mV)  Result
=======  ======  ===========  ====================================
nominal     101      -0.0556  within limits
1           101      +0.0424  within limits
2           101      +0.1180  within limits
3           101      +0.0764  within limits
4           101      -0.0354  within limits
5           101      -0.0261  within limits
6           101      +0.1509  within limits
7           101      +0.0299  within limits
8           101      +0.0042  within limits
9           101      -0.0655  within limits
10          101      +0.1990  within limits
=======  ======  ===========  ====================================

Over the 10 seeds that printed an offset, the worst is +0.1990 mV, the mean
+0.0494 mV and the standard deviation 0.0861 mV. Every seed kept its offset
within 1 mV either way and calibrated within 256 cycles.
