Design review
=============

The plan of the macro was reviewed before design work by reviewers who had no part in it. They worked concrete
cases by hand on the kit's model cards and found the faults below. A second review of the plan, also by reading
alone, added cases S1 to S3. The first cut was then reviewed from its netlists, benches and CI records, with the
ring and rbias run alone at a fixed tail current, and the plan was changed (R9 to R16). One reviewer read the
changed plan and added R17 to R20. R21 came from the whole-macro runs at the corners. Each row gives the failing
case, its severity, the fix, and the test or run that covers it. A run named here is a bench of
signoff/caltide.toml unless it says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A swing of 0.45 V sits at the PMOS threshold, so at fast_hot the diode half of a symmetric load passes
       more than the tail and the replica loop has no working point.
     - high
     - Swing of about 0.6 V, long-channel loads, ring pair L of 0.5 um or more, long-channel NMOS input in the
       replica OTA.
     - bias_loop prints vbp_v and diode_share at codes 0 and 127. The ring's frequency against temperature at
       fixed I_REF is the bench ring_law (make ring-law). The clock bench's 125 C points at tt and fast_hot.
   * - R2
     - One LSB of 0.38% leaves code 127 at 23.94% above code 64, so trim_span_high fails.
     - high
     - B at most 194, code 64 designed near 12.28 MHz. The first cut needed B = 220 (design notes, Trim steps
       larger than planned). With the self-biased ring f is proportional to the DAC's ratio, and B = 182.
     - The clock bench prints f at codes 0, 64 and 127 and the code found, at every corner.
   * - R3
     - A one-sided search can return the farther code, 0.48% off at fast_hot.
     - high
     - The search keeps the nearer of the two codes either side of the target, clamped at 0 and 127.
     - tests/test_trim.py: a target between two codes, beyond code 127 and below code 0.
   * - R4
     - A deck with VDDH fixed at 3.3 V cannot run under signoff at the other corners.
     - high
     - Every deck writes VDDH as {vdd} and reaches other levels with alter. The loop benches are fed through
       the ldo.
     - Every bench of signoff/caltide.toml.
   * - R5
     - Drift taken at 3.3 V alone never runs the trimmed part at 3.0 V and -40 C.
     - medium
     - The clock bench trims at 27 C and 3.3 V and sweeps temperature at the corner's VDDH.
     - The clock bench at slow_cold and fast_hot.
   * - R6
     - V_T spans 0.29 to 0.41 V, not up to 0.46 V, so a tap placed high never balances its pair.
     - medium
     - Taps inside 0.29 to 0.41 V, outer balance points at least 15 K inside the range, offset sweep from
       -60 to 150 C.
     - The offset bench prints each pair's balance temperature and a value in every sample.
   * - R7
     - A trim bit built from half its units is caught for some bits only, and reruns the longest bench.
     - medium
     - The circuit faults are a missing LDO Miller capacitor and a compensation tap moved one segment. The
       layout fault is a ladder tap wired one segment off.
     - The fault ldo_no_miller fails ldo_phase_margin (signoff's faults check). The generator's tap fault waits
       for the model and the layout fault for the drawn generator, both listed in signoff/pending.
   * - R8
     - A frequency window taken before the bias loops settle reads a frequency that is still moving.
     - medium
     - A point counts once two successive windows of 8 periods agree within 0.02%, and fails after a fixed
       count of periods.
     - tests/test_measure.py: a settling clock and a drifting one.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - At power-up the ldo's first stage charges high while both inputs are off, the pass gate is held low and
       VDD12 follows VDDH to about 2 V.
     - high
     - The first-stage loads are diodes, so the stage discharges by itself, and a pull-up driven by the
       amplifier takes the pass gate to VDDH when VDD12 overshoots.
     - ldo_ramp (5 us with VBG present or following VDDH, 1 ms) and startup, rows ldo_startup_peak and
       startup_peak.
   * - S2
     - The reference loop of the generator can rest at zero current, and a fast start-up ramp hides it.
     - high
     - The OTA's tail is fed from a resistor on VDD12, so the loop cannot rest at zero. Held at zero and
       released, I_0 reaches 12.57 uA at every corner, where the reviewed circuit stayed at 2.7e-5 uA.
     - ref_release, row ref_release_current.
   * - S3
     - The VBP output buffer's own loop is never checked for stability.
     - medium
     - The VBP buffer is no feedback amplifier. The OTA output drives two identical NMOS sinks into PMOS diodes,
       one making the replica's load gate and one making VBP, so there is no loop to break. The copy error is
       0.003 to 0.045 mV at DC over the corners and codes, and about 1.9 mV sigma estimated from the kit's
       matching coefficients (no mismatch run).
     - bias_loop prints vbp_copy_mv. Five fixed-seed mismatch samples of bias_loop at tt gave a sigma of 0.96
       to 1.50 mV over the codes and temperatures (signoff sim with --samples 5, not a CI row).

Review of the first cut and of the changed plan
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R9
     - A replica held at a ladder tap leaves the loads' diode share to the process, so the ring's curve at a
       fixed tail current differs by 27% between corners and drift_corners reads 18% at slow_cold.
     - high
     - The replica is self-biased (its low level held at VBP) and the generator's I_0 is taken from the swing.
     - ring_law at the three corners (make ring-law, runs/ring_law.txt), drift_corners in the clock bench. The
       curve still steepens as the tail current falls, and drift_corners was met only after the generator was
       refitted over the three corners on the model (design notes, Drift at fast_hot and CPU).
   * - R10
     - The crossings of transistors against passives are never run, and the trim cannot reach 12 MHz there.
     - high
     - With the swing reference f spreads as R_0, C_NODE and k only. The crossings run from a configuration
       outside signoff/.
     - make crossings (crossings/caltide_crossings.toml, runs/crossings.txt), run again on the refitted generator;
       signoff/pending lists what it left open.
   * - R11
     - A step of 0.6% lets the nearer code lie 0.31% from 12 MHz.
     - medium
     - B = 182, so a step is at most 0.5495% of f. R21 later set B to 185.
     - trimdac bench inside the bias core, rows trim_step (the DAC's ratio), trim_step_smallest, trim_dnl and
       trim_monotonic; the clock bench's rows trim_fstep_up and trim_fstep_down on f's steps from the trimmed code.
   * - R12
     - A frequency point ignores the rest of its record once two windows agree.
     - medium
     - A point is taken at the end of its record, and every period after the first agreeing windows lies within
       1% of the last two windows' mean.
     - tests/test_measure.py: a runt and a lost edge after the windows agree, a drift after an early agreement.
   * - R13
     - The trim search walks one code at a time and gives up on a bent curve.
     - medium
     - The search interpolates again, from the nearest brackets and then from the slope of the last pair run,
       with at most six more runs.
     - tests/test_trim.py: curves bent both ways, powers of 0.4 and 2.3, and a step at code 64.
   * - R14
     - The trim DAC's switches drop up to 238 mV and its units share one draw through m.
     - medium
     - The bits' gates are switched, so no switch carries current (at most 0.02 mV). Bits are repeated unit
       instances. The base and the input diode are one device each with fingers, because their errors only move
       B and the gain, which the trim removes.
     - trimdac bench over all 128 codes at the three corners and at -40, 27 and 125 C, inside the bias core, and
       five fixed-seed mismatch samples at tt (row trim_step_mismatch); trimdac_ideal keeps the ideal-input run.
   * - R15
     - The record of what the pairs do compares two operating points.
     - medium
     - The record without the pairs must scale I_0's share so that I_COMP at 27 C is equal.
     - make compensation (runs/compensation_tt.txt): the uncompensated bench (python3 -m caltide.compensation)
       finds the pairs' output units and the share's units of the extraction by their nets, and scales the share
       by one factor, found again from the scaled netlist until I_COMP at 27 C agrees within 0.1% with the pairs'
       (34.012 against 34.016 uA); the record prints both currents.
   * - R16
     - CI already takes 158 CPU-minutes before faults, layout and model.
     - medium
     - The whole-macro transient runs 3 us with the trim DAC's units merged where no mismatch runs, the clock
       bench prints point_cpu_s, and .ci/run prints its CPU time.
     - .ci/run's closing line.
   * - R17
     - The replica OTA's NMOS input has no headroom once its inputs sit at VBP.
     - high
     - PMOS input pairs in the replica OTA and in the generator's OTA.
     - bias_loop, fed by the extracted generator, prints the ring, replica and OTA tail headroom and the
       generator's pair and OTA tails (through copies held at their nets' voltages) at codes 0 and 127 and at -40,
       27 and 125 C; ref_loop prints the generator OTA tail's headroom the same way. Every tail keeps 0.153 V or
       more at slow_cold.
   * - R18
     - With code 64 at 12.000 MHz slow_cold cannot reach 11.964 MHz.
     - high
     - Code 64 designed near 12.3 MHz at tt.
     - The clock bench's f at codes 0, 64 and 127 at every corner.
   * - R19
     - A 1 ms ramp of the whole macro would take up to 119 CPU-minutes a corner.
     - high
     - The 1 ms ramp runs on the bias core without the ring. The budget is 150 CPU-minutes.
     - bias_ramp (rows bias_ramp_current and bias_ramp_vdd12) and ref_release. .ci/run's closing line.
   * - R20
     - A model that takes I_COMP from temperature alone misses the loop through the swing.
     - high
     - The model solves the loop through the swing.
     - The model bench (row model_agreement) and model_drift (row model_drift_typical). At fast_hot the model
       first read 0.4% low, from a DAC block run fed by an ideal I_COMP; fed by the generator it agrees within
       0.3% at every corner (design notes, Model 0.40% off at fast_hot).
   * - R21
     - A linear DAC at a largest step of 0.55% has a range of 1.698, while f at code 64 spreads by 1.697 over the
       corners and follows the DAC's ratio to a power of about 0.95, so fast_hot gave 12.359 MHz at code 0.
     - high
     - trim6 scales the input diode (260 or 193 fingers) instead of switching 64 units, so the range is 1.81 at
       a largest step of 1/185 (B = 185).
     - trimdac bench (rows trim_step, trim_step_mismatch over five samples, trim_dnl, trim_monotonic) and
       freq_trimmed in the clock bench at every corner. Found in the whole-macro runs, and the change has had no
       review apart from the design work.

Review of the built macro
-------------------------

The built macro was reviewed from its netlists, benches and CI records, and the plan was changed to the swing
offset after a second reading. The rows below are those that the swing-offset reference, the trim inside the
macro and the repaired measurement cover. R25, R26, R29 to R31, R34 to R36, R42 and R43 of that review belong to
the three pairs, the matched redraw and the trim lock, and are not in this table yet. R44 and R45 came from later
checks of the records against the benches' settings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R22
     - The ring's curve at a fixed tail current depends on the current (k(27 C)/k(125 C) 1.108 at 27 uA, 1.089
       at 60 uA at tt), and the corners trim at 22 to 52 uA, so fast_hot ended at +1.21%.
     - high
     - The swing offset V_OFF (R37 to R41); sizing the ring alone was measured and does not close it.
     - ring_law at 18, 22, 27, 42 and 60 uA at three corners (make ring-law, runs/ring_law.txt), make
       ring-sizes (runs/ring_sizes.txt), the clock bench at three corners.
   * - R23
     - Inside the macro code 63 sat above code 64 by 0.21% at slow_cold, because I_COMP followed its node, which
       trim6 moves by about 45 mV.
     - high
     - R_0's sink and its copies cascoded at one fixed drain voltage, pair 1's outputs cascoded; I_COMP within
       0.1% over those 45 mV.
     - tcgen_alone (row tcgen_node_move); the trimdac bench fed by the generator and loaded by rbias (rows on
       its steps and monotonicity); the clock bench's steps to the neighbouring codes.
   * - R24
     - The trim DAC's rows and the generator's row were judged on ideal inputs (35 uA into a quarter-size diode,
       ICOMP pinned at 0.75 V).
     - high
     - The DAC's rows on the DAC inside the bias core; the generator's rows with ICOMP on a copy of the DAC's
       input diode; the ideal-input DAC run kept as a block check without rows.
     - trimdac, trimdac_ideal, tcgen_alone.
   * - R27
     - A CLK that never switches (a ripple about mid-rail, or a partial swing) read as a good clock.
     - high
     - Every period that a point uses swings to within 10% of each rail.
     - Tests clock_ripple_midrail and clock_partial_swing, both of which must fail.
   * - R28
     - A record cut short read as a good clock.
     - medium
     - The bench passes its stop time, and a record that ends before it fails.
     - Tests clock_cut_between_lines and clock_cut_in_number; the 12-period case stays as the too-short case.
   * - R32
     - A share added after the DAC weights the dies by code, not by tail current, and leaves ff_wcs and ss_bcs
       0.79% apart.
     - high
     - Not built; the swing offset was taken instead.
     - The clock bench at the corners; make crossings.
   * - R33
     - MF sank R_0's current at VBP while its copies sat elsewhere, so I_COMP per volt of swing followed VBP
       (0.28 to 0.37% over 40 mV as built).
     - high
     - MF cascoded with its copies at one drain voltage, and the npn fed from the bias diode instead of a copy
       of I_0.
     - tcgen_alone (row tcgen_vbp_move, at most 0.1% over 40 mV of VBP).
   * - R37
     - The estimate from ring_law alone did not reproduce the built macro at V_OFF = 0 (a tilt of up to 0.5%).
     - high
     - Each corner's own block runs, generator included, in the estimate.
     - make swing-offsets (runs/swing_offsets.txt): with the ring grid at eight temperatures and seven tail
       currents, within 0.130% of the macro at V_OFF as built (0.161% before), outside the 0.1% asked and open in
       signoff/pending (swing_offset_estimate); the corners' tilt itself is left to the refit of the three pairs.
   * - R38
     - The estimate's hot end at fast_hot lay below ring_law's lowest current.
     - high
     - ring_law and the model's ring grid reach 18 uA.
     - runs/ring_law.txt; the model's ring grid in make swing-offsets and make generator-fit.
   * - R39
     - With the offset f steps by up to 1.10 times M's step, beyond 0.55%.
     - high
     - The DAC's base grows to 200 units.
     - trimdac (steps of I_REF and of I_REF / V_SW inside the bias core); the clock bench's steps to the
       neighbouring codes.
   * - R40
     - Holding R_0's far end at VBP + V_OFF leaves the OTA no headroom and stalls its start-up.
     - high
     - The tap form: R_0 hangs from a divider tap at VDD12 - V_OFF, and the OTA, MF and the copies stay at VBP.
     - ref_loop, ref_release, bias_ramp and startup at every corner.
   * - R41
     - V_OFF had no tolerance: a constant error of about 4 mV or a drift of 0.5 mV over temperature costs the
       drift its margin, and the OTA's offset is about 1.75 mV sigma.
     - medium
     - V_OFF is a ratio of VDD12 from 40 equal units. A third sizing of the OTA and divider (branch voff3, not
       merged) meets the tolerance; two earlier ones were tried and not taken.
     - voff bench of signoff/caltide_tcgen.toml (30 samples at tt: 1.94 mV sigma; 0.42 to 0.67 mV over
       temperature; on voff3 0.827 mV sigma over 29 samples and 0.002 to 0.091 mV, one sample hung). Open in
       signoff/pending (v_off_tolerance).
   * - R44
     - With gear at a 1 ns step, f read up to 0.19% off a converged point, its sign changing with temperature.
     - medium
     - Trapezoidal rule at 0.4 ns; gear at 0.2 ns in ring_law.
     - step_limit (row step_limit_error); make step-limits.
   * - R45
     - The start-up figure gave no ramp or code, and a faster ramp takes longer at slow_cold.
     - low
     - The datasheet and README name the 5 us ramp and code 0.
     - startup at every corner.

Cases that held
---------------

The reviewers also worked these cases and found no fault: the LDO's start-up from a ramp at slow_cold and its
headroom at 3.0 V, the compensation pairs' tail headroom at slow_cold and saturation at fast_hot, the sign of each
term of the sum, the cancellation of the rail out of the frequency, the current budget, the MIM
area, the offset measure (ladder and divider mismatch drop out), the npn13G2's self-heating at microamperes and the
LDO's Miller-compensated poles. The frequency law was counted among them at first, but the first cut's ring did
not follow it (R9).
