Design review
=============

The plan of the macro was reviewed before design work by reviewers who had no part in it. They worked concrete
cases by hand on the kit's model cards and found the faults below. A second review of the plan, also by reading
alone, added cases S1 to S3. Each row gives the failing case, its severity, the fix, and the test or run that
covers it. A run named here is a bench of signoff/caltide.toml unless it says otherwise.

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
       fixed I_REF is recorded in runs/ring_temperature.txt. The clock bench's 125 C points at tt and fast_hot.
   * - R2
     - One LSB of 0.38% leaves code 127 at 23.94% above code 64, so trim_span_high fails.
     - high
     - B at most 194, code 64 designed near 12.28 MHz. Built with B = 220 and code 64 at 0.95 of I_COMP, because
       the ring's frequency goes as I_TAIL to the power 1.1 to 2.3 and the steps in f were larger than planned
       (design notes, Trim steps larger than planned).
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
     - Not built yet: the planted faults are listed in signoff/pending.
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
     - bias_loop prints vbp_copy_mv. The random copy error is open until a mismatch run is made.

Cases that held
---------------

The reviewers also worked these cases and found no fault: the LDO's start-up from a ramp at slow_cold and its
headroom at 3.0 V, the compensation pairs' tail headroom at slow_cold and saturation at fast_hot, the sign of each
term of the sum, the cancellation of the rail out of the frequency, the frequency law, the current budget, the MIM
area, the offset measure (ladder and divider mismatch drop out), the npn13G2's self-heating at microamperes and the
LDO's Miller-compensated poles.
