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

Compensation generator
----------------------

Ratioed mirror 60% high
   An NMOS mirror ratioed by width (4 um into 16 um) in weak inversion came out 60% high, and the error moved
   with temperature (a DC sweep of the generator alone, outside the configuration). Fix: every ratioed mirror is built from unit devices.

Offset sweep lost samples
   Sweeping temperature upward from -60 C, the operating point failed in 8 of 30 mismatch samples (offset
   bench). Fix: the
   offset bench sweeps downward from 150 C, where the first operating point is easy.

Wire loads shorted into the ladder
   Wire-load symbols placed on top of ladder labels joined two taps without a warning from xschem. Only its exit
   code showed it. Fix: the loads were moved, and the Makefile stops on a failed netlist.

Reference loop at rest
   With the OTA's tail mirrored from I_0, the reference loop has a second operating point at zero current. Held
   at zero and released (ref_release), I_0 stayed at 2.7e-5 uA at slow_cold and escaped only through leakage,
   after about 8 us, at tt. Fix: the OTA's tail is fed from a resistor on VDD12, so the OTA always has current.
   I_0 now reaches 12.57 uA at every corner.

The compensation tuned for a linear ring
   The generator was first tuned to make I_COMP(T) proportional to the inverse of the ring's frequency at a fixed
   tail current. The whole macro then drifted from -6.96% at -40 C to +3.79% at 125 C at tt (clock bench), because
   the ring's frequency goes as about I_TAIL to the power 1.6 (f at codes 0, 64 and 127 is 7.748, 12.411 and
   17.683 MHz). Fix: runs of the whole macro at codes 53 and 69 gave the local exponent at each temperature, 2.32
   at -40 C falling to 1.37 at 125 C, and from it the ratio that I_COMP must follow (0.9855 at -40 C to 1.0398 at
   125 C). Taps vr1 and vr2 moved to segments 26 and 28, the pair loads became 4 units and the pair outputs 10, 7
   and 14 units. The first two whole-macro runs of that sizing stopped at their operating point (see below). The
   third gave a worst deviation of +0.50% at -40 C at tt (clock bench), so drift_typical is met and the stretch
   row (0.4%) is missed by 0.1%. A DC model of the three-pair sum reaches about 0.41% at best, so the stretch row
   needs a fourth pair or finer output ratios.

Ring and replica bias
---------------------

The ring latched
   Cause: every stage was wired non-inverting (ring_temperature). Fix: the inputs of the first stage are crossed.

Gain margin of 8.7 dB at slow_cold, code 127
   Cause: the replica loop's gain is highest where the diode half carries the least current, and the nulling
   zero sat near the crossover. Fix: Cc raised to 3 pF, the nulling resistor cut to about 12 kOhm and the OTA
   tail cut to I_REF/20. The gain margin is now at least 21 dB (bias_loop, three corners).

Working point at its limits at slow_cold
   The diode share was 0.151 and the OTA tail headroom 0.154 V (bias_loop). Fix: the diode PMOS widened from 3.2 to 3.4 um
   and the OTA input pair changed from 10/2 um to 20/1 um.

Replica offset of about -2 mV
   Seen in bias_loop's replica_low_mv. Cause: the second stage's current density did not match the mirror's
   after the tail change. Fix: the
   second-stage device widened to 14.6 um.

Random copy error of VBP near 6 mV
   Cause: short sinks in moderate inversion in the two copies that make REPGATE and VBP. Fix: sinks of 1/10 um
   in strong inversion and diodes of 2/4 um, giving an estimated 1.9 mV sigma from the kit's matching
   coefficients. No mismatch run was made.

Frequency law of the ring
   At I_REF = 27 uA the ring swings about 0.36 V of the 0.6 V that the replica sets, and its frequency follows
   the loads rather than I_TAIL / (k C_NODE V_SW). f at 27 C is 12.26 MHz at tt, 15.53 MHz at slow_cold and
   11.65 MHz at fast_hot, and over -40 to 125 C it moves +4.3 to -6.0% at tt, +16.3 to -21.3% at slow_cold and
   -4.6 to +5.8% at fast_hot (runs/ring_temperature.txt). Cause: each node falls at the diode half's share s of
   I_TAIL and rises at 1 - s, and both levels are reached within a half period only while s stays near 0.35 to
   0.47. At V_SW = 0.6 V and a fixed I_TAIL that share is set by the load PMOS alone at V_SG = V_SW, and it spreads
   by a factor of 2.1 to 2.5 over process and temperature (a diode-connected device alone at 0.6 V, L from 0.35
   to 4 um). Scaling C_NODE only rescales time. Fix tried: five load sizings (diode and bias devices from
   3/1 um to 6.8/2 um) and a larger MIM, on a scratch bench that reproduces the recorded frequencies within 0.3%.
   None brought the corners' deviation curves closer than the present sizing (15.5% between slow_cold and tt,
   11.6% between fast_hot and tt), and sizings with a weak bias device railed the replica loop. The drift at
   the corners therefore stays open until the plan changes the swing or the load, which needs its own review.

Whole macro
-----------

Transient operating point failed
   With some generator sizings the whole-macro transient stopped at its operating point ('timestep too small'
   after singular matrices among the inner nodes of the rppd ladder), while the plain operating point of the same
   deck converged. The .ic that kicks the ring holds two ring nodes during that operating point. Op-only runs of
   39 bench points showed that the failures depend on the netlist's topology and line order rather than on
   values, and that only the npn with selft=0 together with the 96 ladder segments provokes them. Fix: every
   bench runs with rshunt = 1e12, which removes the singular matrices. Its 1 pA per volt is far below the
   smallest bias current of the macro (about 0.1 uA in each unit device of the trim DAC). With it, a generator
   sizing that had stopped at its operating point ran every point. No figure was compared with and without the
   shunt. The ladder is also written from the top down, the one order that passed all 39 points without it.

Frequency points that did not settle at slow_cold
   At slow_cold and code 0 (7.6 MHz) the bias loops take about 3 us to settle within 0.02%, and a 4 us transient
   gave only 22 periods after the first microsecond, so the clock bench failed. Fix: every clock and supply
   transient runs 6 us. One frequency point then takes about 85 s of CPU at tt, against the plan's 60 s.

Trim steps larger than planned
   The ring's frequency goes as about I_TAIL to the power 1.1 to 2.3, depending on corner, temperature and code,
   so one LSB moved f by 0.5 to 0.8% instead of the planned 0.39%. With B = 190 and a 254-unit input diode the
   codes either side of 12 MHz at slow_cold were 42 (11.956 MHz) and 43 (12.040 MHz), 0.70% apart, and neither
   lay within 0.3%, so freq_trimmed failed there (clock bench). The spans left some room: +28.7% at slow_cold,
   where f saturates at high current, and -30.1% at fast_hot. Fix: B = 220 cuts the step by (190 + code) over
   (220 + code), and an input diode of 298 units sets code 64 at 0.95 of I_COMP, so every corner trims nearer the
   middle of the range, where the step is smaller still. The plan's bound of B at most 194 assumed f proportional
   to I_TAIL and no longer applies. The trimmed frequencies are now 12.004 MHz (code 69) at tt, 11.997 MHz
   (code 52) at slow_cold and 12.022 MHz (code 44) at fast_hot, and the narrowest span is -26.4% at fast_hot.
   The current at each corner's trim point, and so its drift, stays as it was. The interpolated code still misses
   the bracket by a few codes, and the search steps on, for up to four more codes.

Transient stopped at 125 C without the pairs
   With B = 190 the run of the whole macro with the pair outputs taken out of the sum stopped at 4.78 us of its
   125 C point with 'timestep too small', the npn of the generator named as the trouble (make compensation). The
   same run with B = 220, at a lower tail current, completed every point. The cause was not found, and the clock
   bench's own points ran at all three corners in both cases.
