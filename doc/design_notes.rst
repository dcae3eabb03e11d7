Design notes
============

Each design failure met while the blocks were built, with its cause and its fix. The runs are those of the
benches named, at the corners named.

Regulator
---------

VDD12 followed VDDH at power-up
   The reviewed topology (mirror load on the first stage, Miller capacitor on the first-stage output, no pull-up)
   was rebuilt on the kit's devices and run on a 5 us VDDH ramp: VDD12 rose to 3.09 V and stayed near 3.03 V, and
   on a 1 ms ramp it settled at 1.94 V. Cause: while VDDH is too low for the VBG side to conduct, nothing
   discharges the first-stage output, so the second stage holds the pass gate low. Fix: the first-stage loads
   are diode-connected, so the stage discharges by itself. That alone left a 1.38 V peak on the 5 us ramp,
   because about 9.6 uA slews the 7.35 pF Miller capacitor while VDDH rises at 0.66 V/us. A pull-up driven by the
   amplifier itself was added: a mirror of the VBG-side load is compared with 1.25 times its normal current, and
   when VDD12 overshoots that side takes most of the tail and pulls the pass gate to VDDH. In regulation the
   pull-up is fully off. The peak is now at most 1.297 V (ldo_ramp, three corners, 0.5 mA load).

Line regulation of 2 to 6 mV/V
   Cause: the resistor bias rises about 38% per volt of VDDH, and a 2.5% mismatch of finger widths in the
   second-stage mirror turned that into a supply-dependent offset. Fix: equal finger widths in the mirror. The
   line regulation is now under 0.5 mV/V (ldo_loop).

Light-load overshoot at power-up
   With a 20 uA load the 5 us ramp still peaks at 1.41 to 1.43 V, because the pull-up shuts the pass device but
   only the load discharges the output. The macro draws far more than 20 uA once its blocks are biased, and the
   whole-macro startup bench holds the macro's own peak to 1.32 V (row startup_peak). The case at 20 uA is not
   covered by a row.

Ring and replica bias
---------------------

The ring latched
   Cause: every stage was wired non-inverting. Fix: the inputs of the first stage are crossed.

Gain margin of 8.7 dB at slow_cold, code 127
   Cause: the replica loop's gain is highest where the diode half carries the least current, and the nulling
   zero sat near the crossover. Fix: Cc raised to 3 pF, the nulling resistor cut to about 12 kOhm and the OTA
   tail cut to I_REF/20. The gain margin is now at least 21 dB (bias_loop, three corners).

Working point at its limits at slow_cold
   The diode share was 0.151 and the OTA tail headroom 0.154 V. Fix: the diode PMOS widened from 3.2 to 3.4 um
   and the OTA input pair changed from 10/2 um to 20/1 um.

Replica offset of about -2 mV
   Cause: the second stage's current density did not match the mirror's after the tail change. Fix: the
   second-stage device widened to 14.6 um.

Random copy error of VBP near 6 mV
   Cause: short sinks in moderate inversion in the two copies that make REPGATE and VBP. Fix: sinks of 1/10 um
   in strong inversion and diodes of 2/4 um, giving an estimated 1.9 mV sigma from the kit's matching
   coefficients. No mismatch run was made.
