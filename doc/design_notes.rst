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
   With a 20 uA load the 5 us ramp peaked at 1.41 to 1.43 V, and the whole macro at 1.3716 V at slow_cold, where
   the swing-referenced bias core starts after the rail is up. Cause: while VDDH ramps and VDD12 is flat, the pass
   gate must follow VDDH, which takes C1 dVDDH/dt (about 4.4 uA at 0.6 V/us) from its pull-up, and only 1.5 to 2
   uA was left, so VDD12 followed VDDH to about 1.29 V. The overshoot pull-up then slammed the pass gate up to
   VDDH and C1 coupled 0.14 V onto VDD12. Fix: a ramp boost. A 1.54 pF MIM (C6) senses the ramp rate through a
   diode (M23), and a six-finger mirror (M24) adds about 1.25 C1 dVDDH/dt of pull-up on the pass gate. M22 holds
   the sense node at VDDH once the ramp ends, so ramps slower than about 0.08 V/us get no boost and the boost
   draws no current in operation. The light-load peak is now at most 1.2002 V (ldo_ramp, row ldo_light_load_peak)
   and the whole macro's at most 1.2013 V (startup), with the loop margins unchanged.

Indirect compensation oscillated
   Moving C1 from the pass gate to the cascode source was tried first against the overshoot. Its phase margin
   read 87 degrees, but the regulator oscillated in a transient with a 2 us period at tt, and the light-load gain
   margin was -7 dB at fast_hot from a peak near 5 to 10 MHz. C1 stays on the pass gate.

Ramp boost left VDD12 low
   Without M22 the boost left VDD12 15 mV low 1 us after the ramp and 3 mV low after 5 us, because M23's
   subthreshold current decays only as 1/t and the mirror passes it on. A boost of 8 to 10 times C1's need held
   VDD12 at 0.26 to 0.41 V at the end of the ramp at slow_cold, because it outweighs the amplifier's pull-down in
   dropout. Six fingers (1.25 C1) are used.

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

Self-biased ring and swing-referenced generator
-----------------------------------------------

The notes above belong to the first cut, whose replica held the swing at a ladder tap. The failures below were
met while the replica was made self-biased and the generator's I_0 was taken from the swing.

Replica OTA without headroom at VBP
   With its reference input at VBP (0.31 to 0.60 V over the corners and codes) the first cut's NMOS input pair had
   no tail headroom at slow_cold. Fix: a PMOS input pair with its body on its own source, and a PMOS tail biased
   from VBN. The OTA tail keeps 0.216 V at slow_cold, -40 C and 65 uA (bias_loop).

Ring tail squeezed at the crossing
   The ring tail's smallest headroom comes while the pair crosses over, not at the low level, and was 0.098 V at
   65 uA, slow_cold, -40 C. Fix: tails of 96/3 um, pairs of 6/0.5 um and loads of 3.6/1 um, which keep 0.150 V
   there. An 8 um pair alone also reached 0.15 V, but the corners' temperature curves then parted by 0.51% at
   125 C (ring_law). The wider tails make the ring's curve steeper at every corner: +9.5% at 125 C against 27 C at
   a fixed 42 uA, where the plan expected +7.7%.

Diode share in the ring cell
   Measured at the node minimum of a ring cell the diode half carries 36 to 44% of the tail, because the node
   turns about 45 to 125 mV above VBP before the next stage switches. Loads of 4.8 um gave the same share, so it
   is a property of three stages rather than of the load. In the replica the share is 50.0 to 50.1% at every
   corner (bias_loop) and 49.1 to 50.3% over five mismatch samples. The ring's curves agree between corners all
   the same (0.10% at -40 C, 0.22% at 125 C), so the share in the ring stays as it is and is listed as open.

I_0 copies 6% high
   The copies of I_0 into the generator's bias and into the sum came out 6.3% high, because the device that holds
   R_0's far end sits at VBP (0.41 V) while the copies' drains sat near 0.7 V, and L = 10 um still left 3.4%.
   Fix: NMOS cascodes biased from R_0's far end, which bring the error to 0.4 to 0.7%.

Reference loop phase margin of 44 degrees at -40 C
   Cause: the pole at R_0's far end (R_0 against the input-pair gates) near a 17 MHz crossover. Fix: the OTA tail
   halved, the input pair cut to 5/1 um and 1.5 pF on REFOUT. The margin is now at least 67.9 degrees (ref_loop,
   three corners).

Stalled npn on the slow ramp
   The 1 ms VDDH ramp of the bias core stopped with 'timestep too small' at slow_cold, with the npn near zero
   current at -40 C. Fix: a keep-alive current of 60 to 85 nA into the npn and a 1 us largest time step in
   bias_ramp. The run still fails with a 5 us step, so the step is a workaround.

Pair 3 balanced too near the cold end
   With its tap at segment 31 the third pair balanced at -26.9 C at fast_hot, 13 K inside the range. Fix: the tap
   moved to segment 30 and the outputs refitted. Every pair now balances at least 26 K inside the range
   (offset, three corners).

Trim DAC sweep fell back to gmin stepping
   Switching every bit of a code at once made the operating point of each DC code fall back to gmin stepping at
   slow_cold, with the real ldo only. Fix: the trimdac bench moves each bit from one code to the next over eight
   sweep points. About 30 fallbacks remain at ss and 125 C, and their cause inside the ldo was not found.

Whole-macro transient at 220 s of CPU
   With 309 unit devices in the trim DAC and the generator's units written as repeated instances, one point of
   6 us took 220 s (supply bench, tt), against 90 s for the first cut and a budget of 60 s. Fix: the DAC's base,
   which is always on and whose error only moves B, is one device of 182 fingers, and the transient runs 4 us,
   because the self-biased loops settle within 0.01% by 1.3 us at tt. A point (code 54 at tt, 10,137 time
   points) now takes 113 s of CPU, measured while CI ran beside it, still above the budget.

Drift of 3.0% after the first integration
   The generator had been tuned for the plan's ring curve (-4.8% at -40 C, +7.7% at 125 C), and the whole macro at
   tt drifted from -0.83% at -40 C to +3.03% at 125 C (clock bench), with the same shape at slow_cold (+2.63%)
   and fast_hot (+4.43%). Cause: the final ring is steeper, as noted above. Fix: the output counts were refitted
   on a DC sweep of the bias core against the shape that the whole-macro run asked for (I_COMP per volt of swing
   +5.8% at -40 C and -9.7% at 125 C): the I_0 share from 15 to 13 units, the first pair's falling branch from 11 to
   21 units, the second pair's rising branch from 1 to 3 and the third's falling branch from 4 to 1. The fit leaves
   +0.44% to -0.34% at tt and +0.77% to -0.47% at fast_hot in the generator alone.

Code 64 too fast for the DAC's range
   The first whole-macro run gave 12.92 MHz at code 64 at tt and 16.98 MHz at fast_hot, where code 0 reached only
   12.74 MHz. Fix tried: R_0 lengthened from 208.5 to 214 um and the refit above, which set code 64 to 12.504 MHz
   at tt, 9.694 MHz at slow_cold and 16.448 MHz at fast_hot (runs/clock_corners.txt). slow_cold then trims at
   code 125 (11.999 MHz), but fast_hot still gives 12.359 MHz at code 0. Cause: the spread of f at code 64 over
   the corners is 1.697, and the DAC's ratio reaches f only to a power of about 0.93 at the corners (code 0 gives
   0.7514 of code 64 at fast_hot, code 127 gives 1.2456 at slow_cold), so the usable range is 1.658. A longer R_0
   moves the miss from fast_hot to slow_cold (217 um was estimated to give 12.19 MHz at fast_hot and 11.91 MHz at
   slow_cold, so both would miss). freq_trimmed stays open at fast_hot until the spread of k over the corners
   shrinks or the DAC's range grows without a larger step.

VDD12 overshoot at slow_cold power-up
   The whole macro on a 5 us VDDH ramp peaked at 1.3716 V at slow_cold (startup, signoff run on a clean clone),
   where the first cut peaked at 1.297 V at worst. VDD12 reaches 1.27 V at 4 us while the swing-referenced bias
   core is still starting, so the ldo carries only a light load. Fix tried first: an sg13_hv PMOS from VDD12 to
   ground driven by the ldo's overshoot detector. The peak moved only to 1.3688 V, so the device was taken out
   again. The ramp boost of the regulator (above) holds the peak to 1.2013 V.

Ring curve depends on the tail current
   The ring's curve at a fixed tail current is not the same at every current: at tt f(-40 C)/f(27 C) is -3.61% at
   42 uA and -4.82% at 27 uA, and f(125 C)/f(27 C) is +7.20% at 60 uA, +9.47% at 42 uA and +12.51% at 27 uA
   (make ring-law, runs/ring_law.txt), so k is not independent of the current as the plan expected. The
   generator's shape was fitted at the currents that tt and slow_cold trim to, so fast_hot, which trims at code 0
   and the lowest current, drifts to +2.12% at 125 C. This is open (drift_corners at fast_hot).

ring_law window off the end of its record
   The first ring_law deck placed its two closing windows from a period estimated early in the record, and at
   some points they ran past its end, so the measure failed. Fix: the period is taken from rises 8 to 12 and the
   windows start 18.5 periods before the end.

ring_law stopped at 100 C at tt
   In make ring-law the 42 uA point at 100 C at tt stopped with 'timestep too small' at node vbg, while the other
   points of that run and the slow_cold run completed. The cause was not found. Fix: the deck sets
   .nodeset v(vdd12)=1.2, as the clock deck does, after the same stop at the ff_wcs crossing; make ring-law then
   ran every point at all three corners (runs/ring_law.txt).

Trim range, layout and CPU
--------------------------

Trim range short of the corners
   With M(code) = (182 + code) / 246 the DAC's range is 1.698 at a step of 0.549%, and a linear DAC cannot
   have more, because its largest relative step is the one at code 0. The corners need about 1.745 in the DAC's
   ratio, since f follows the ratio to a power of 0.93 to 0.96. Fix: trim6 now scales the input diode instead of
   switching 64 units. While trim6 is low, 67 more fingers join the input diode, so the lower half of the codes
   runs at M = (B + code) / D_LOW and the upper half at M = (B + code - 64) / D_HIGH. The step from code 63 to 64
   stays under 1/B while D_LOW / D_HIGH is at most (B + 1)(B + 63) / B^2, so the range (D_LOW / D_HIGH)(B + 63) / B
   reaches about 1.78. With B = 182, D_HIGH = 191 and D_LOW = 258, fast_hot trimmed at code 3 (12.007 MHz) and
   slow_cold at code 121 (11.997 MHz), but five mismatch samples of the trimdac bench gave a largest step of up to
   0.567%. B was then raised to 190 (nominal step 0.526%, samples 0.524 to 0.542%), with D_HIGH = 200 and D_LOW =
   267. On the extracted generator slow_cold then needed code 127 (12.015 MHz), so D_HIGH went to 198 and D_LOW to
   265. That gave span_low -23.89% at tt (clock bench), because code 0 against code 64 is D_HIGH / D_LOW, which the
   step from code 63 to 64 holds above B^2 / ((B + 1)(B + 63)), and f follows the ratio to a power of 0.94. With
   B = 185, D_HIGH = 193 and D_LOW = 260 the ratio is 0.742 and the largest step 0.541%.

Whole-macro point at 113 s of CPU
   Most of a point's time went to the trim DAC's 127 unit devices and their switches, which ngspice evaluates
   at every time point although they carry DC only. Fix: in runs without mismatch the clock bench gives the
   DAC's identical devices in parallel as one device with m, which is exact there, and keeps every unit where
   the header loads mismatch models. The record is 3 us, and a point whose record holds fewer than two agreeing
   windows (slow codes at slow_cold) runs once more for 4.5 us.

Operating point lost with merged units
   With the generator's copies merged as well, the operating point at slow_cold, code 0, failed after gmin and
   source stepping, and a transient at slow_cold, code 121, 3.0 V stopped at 0.22 us with 'timestep too small'
   at the npn. Fix: the clock deck sets .nodeset v(vdd12)=1.2, and only the DAC's devices are merged.
   The generator's units were merged again later (CI over its CPU budget, below); the operating point then failed
   at two of about 30 points (tt code 67, slow_cold code 126) while the same decks on the unmerged netlist found
   it. The failure costs about 107 s of CPU before ngspice gives up. Fix: the clock bench runs a point whose
   operating point fails once more on the netlist unmerged, and a second failure fails the point.

Wire loads in the generator's schematic
   The estimated wire loads (cparasitic) in caltide_tcgen failed LVS, which refuses ideal elements. Fix: they were
   removed once the extraction gave the wiring (2.9 pF in all).

Guard rings repainted the wells
   Each guard ring repaints the well inside it, so the order n-well then outer p-tap ring turned the pairs' n-tap
   ring into p+, and LU.a flagged all 18 pair devices. Fix: rings are drawn from the outside in, each n-well
   before its own ring.

Metal areas under the minimum
   M2.d failed on the 0.5 um rppd heads (0.133 um2 of Metal2), and M3.d and M4.d on the 0.3 um via pads under the
   MIM. Fix: a 0.4 x 0.4 um Metal2 patch on every head and 0.4 um pads.

Resistors without EXTBlock
   Magic's GDS carries no EXTBlock (111/0) on rppd, so LVS did not see the resistors as devices. Fix: a KLayout
   step adds the layer over each resistor body.

MIM larger than Magic's generator
   Magic's cap_cmim generator clamps w and l at 30 um, so the 32 um capacitor is drawn as four 16 um squares with
   their plates joined in Metal5 and TopMetal1.

Risers crossing in a shared channel
   Where two rows share a routing channel, risers from above and from below met at the same x (VSS and VDD12,
   then share_c and REFGATE). Fix: separate tracks for risers from each side.

Magic waiting on its input
   Magic in batch waits on stdin after a script error. Fix: make layout feeds it /dev/null and checks for the
   summary line.

Area row alone in the generator's configuration
   The spec check of a configuration of kind analog refuses one whose only binding row is an area ('no binding
   row is measured by a bench'). Fix: the bench tcgen_alone measures I_COMP per volt of swing against
   temperature on the generator alone, with row tcgen_shape_hot, and the area is a goal.

Benches that probed the generator's devices
   ref_release, bias_ramp and ref_loop read R_0 through its device (@n.xgen.xr0.nr1[r_dc]) and ref_loop read the
   OTA tail and the start-up devices, and every one failed on the extracted generator, whose devices carry no
   schematic names. Fix: each bench holds a copy of R_0 as drawn (ten rppd segments of 21.4 um) across 0.6 V and
   reads I_0 from VDD12 - V(vr0) over it. ref_loop prints the OTA tail's drain-source voltage from its nets and no
   longer prints the start-up devices' current.

npn stalled in the extracted generator
   Magic's extraction drops the npn's selft=0, and the clock bench at fast_hot, code 127 stopped with 'timestep
   too small' at the npn. Fix: make layout puts selft=0 back into the extraction that the benches simulate. A
   point at fast_hot, code 127 still stalled once at 0.78 us with it, and passed with any other step limit, a 1 pF
   capacitor on the npn or another gmin, so the clock bench runs a stalled point once more with a step limit of
   0.7 ns, and a second stall fails it.

Reference loop lost its operating point
   In the CI run on a clean clone ref_loop's operating point at slow_cold and fast_hot failed after the transient
   fallback at some temperatures, with the extracted generator and the regulator's ramp boost. Fix: the deck sets
   .nodeset v(vdd12)=1.2, as the clock deck does; ref_loop then passes at both corners (least 47.2 degrees).

Drift at fast_hot and CPU
-------------------------

Drift of 2.39% at fast_hot (third attempt)
   With taps 26, 28 and 30 units and output units 21 (pair 1, falling branch), 3 (pair 2, rising) and 1 (pair 3,
   falling) the drift was 0.56% at tt, 0.29% at slow_cold and 2.39% at fast_hot, the last all in the step from
   +0.41% at 100 C to +2.39% at 125 C. Cause: f V_SW / I at a fixed tail current rises by 11.6% from 27 to 125 C at
   26 uA at fast_hot and by 10.0% at 38 uA at tt (the model's ring tables), and fast_hot trims at 23 to 29 uA, so a
   curve fitted at tt leaves fast_hot's hot end high. The pairs cannot make a knee that sharp: their tap steps are
   12.5 mV where a pair steers over about 150 mV. Fix: the generator was refitted over the three corners at once.
   The model's parameter files of the three corners (model bench, block runs of the extracted generator) were
   kept, and for each of about 430 variants of taps, share units and output units only the generator's block run
   was repeated on the schematic and the model's trim and drift were run again (a scratch search, not kept),
   ranked by the largest of drift/1.0% at tt and drift/1.5% at slow_cold and fast_hot, with the trimmed frequency
   inside 0.25% of 12 MHz. Raising the share units with the pairs' outputs looked better still (0.28/0.57/0.51%),
   but the trim then left the DAC's range at fast_hot (code 0), so the share stays at 13 units. The fit: tap vr1
   at 25 units, pair 1's 21 falling-branch units alone, pairs 2 and 3 without output units (kept drawn as spares
   for a later refit). The model gave 0.77%, 0.72% and 1.10%; the clock bench gave 0.75% at tt (code 68), 0.69% at
   slow_cold (code 125) and 1.21% at fast_hot (code 5) (runs/clock_corners.txt). The typical corner pays for it:
   its drift rose from 0.56% to 0.75%, and the stretch row (0.4%) stays missed.

Pair outputs through the share's cascode
   The DAC block run fed by the generator (below) showed I_REF at code 63 above code 64 by 0.05% at tt and 0.24%
   at slow_cold. Fix tried: the pair's output units routed through MCZ, the cascode of the share, widened to 43 um.
   It changed the low half by 0.1% only, because MCZ holds share_c at vr0 for matching, not for output impedance,
   and runs at 70 mV of drain-source voltage; it moved fast_hot's drift to 1.39%. Reverted; the overlap is listed.

Reference current short at the ff_wcs crossing
   In make crossings on the refitted generator, ref_release at ff with wcs passives ended at 9.58 uA after the
   release, under ref_release_current's 10 uA, while the other crossings and corners gave 12.2 to 15.6 uA. The loop
   did start (0.19 uA held, then 9.58 uA); the wcs R_0 with ff devices sets a lower I_0. Not mended: the crossing is
   no row, and it is listed in signoff/pending.

CI over its CPU budget
   The CI run took 175 CPU-minutes in the caltide configuration alone (1500 s wall on eight cores), read from a
   sampler of every ngspice's CPU time: clock benches 73, supply 28, model 22, start-up 19, trimdac 12, the rest
   about 20. Fixes: the supply bench is a command bench on the clock bench's points (merged units, 3 us records)
   instead of three 4 us transients of the unmerged netlist; the start-up record is 10 us instead of 16 us (VDDH is
   at 90% at 4.5 us, and the clock settles about 3 us later; a start-up of more than about 4 us now fails the bench
   instead of being measured); the trimdac sweep takes 4 steps a code instead of 8 (71 s against 98 s a run); the
   generator's identical units are merged with m, as the DAC's are (67 s against 85 s a point at tt); and each
   bench runs a quarter of the cores' worth of points side by side instead of half, since the corners' benches
   already run side by side and a point's CPU time grew from about 85 s to 110 to 220 s when more ngspice runs
   than cores ran at once. The CI run on a clean clone then took 1155 s of wall time and 8078 s of user CPU (135
   CPU-minutes, faults and layout included), with points of 95 to 109 s at worst in the clock benches.

CI over its CPU budget again
   The clean-clone CI run of the swing-offset generator took 9794 s of user CPU (163 CPU-minutes) and 2034 s of
   wall time, where two earlier runs of the same tree had taken 133 and 139. Its last bench to end was trimdac at
   slow_cold (Trim DAC at -40 C from the transient fallback, below), and about a fifth of the whole-macro runs
   repeated a deck that another bench of the same run had simulated: the model bench's points at its trimmed code
   are the clock bench's points where both trim to the same code, the supply bench's point at 3.3 V and 27 C is the
   clock bench's first point at code 64, and model_drift repeats the model bench's block runs at tt. Fixes: a deck
   is keyed by its text with its included files read in place and comment lines left out, and a bench that asks for
   a key already run in the same sign-off run takes a copy of its files (caltide/shared.py), so that the clock,
   supply, model and model_drift benches at tt took 1107 s of CPU together, with every figure equal to the CI
   run's (signoff sim of the four benches at tt). The whole-macro decks solve with KLU, which took 60 s against 67 s
   for the point at tt, code 64, with the frequency 2 ppm apart, and gave the clock bench's figures at slow_cold
   within 0.003% of the CI run's (signoff sim of clock at slow_cold). At fast_hot the next CI run read f at code
   64 0.044% lower and at code 127 0.072% higher than before (code 127 had run at the retry's step limit of 0.7 ns
   before), while the trimmed code's points moved by 0.003% at most, so the faster points carry about 0.05% of
   solver error at reltol 1e-4. KLU did not speed the start-up deck (319 s against 295 s at fast_hot), which stays
   on the default solver. The CI run on a clean clone of commit 2d0cf50 then took 1199 s of wall time and 6934 s
   of user CPU (116 CPU-minutes), against 163, and a second one of commit 6a39da5 took 7327 s (122); it is still
   above the 100 aimed at (signoff/pending, ci_cpu).

Trim inside the macro and the swing offset
------------------------------------------

Tails under 0.15 V with the generator in the loop
   bias_loop fed the DAC from a fixed 34 or 52 uA, which left the replica tail 0.075 V and the ring tail 0.108 V at
   65 uA at slow_cold, and the replica OTA's tail 0.143 to 0.147 V at every corner. Fed by the extracted
   generator (xgen in the deck, as in the macro) the tail runs 20 to 59 uA over the corners, codes 0 and 127 and
   -40 to 125 C, and the deck reads the generator's own tails through copies held at their nets' voltages. The
   generator's OTA tail then kept only 0.117 V at fast_hot. Fixes: the replica OTA's bias mirror (MOBD, MO5, MO7)
   at L = 1 um instead of 2 um, and the generator's OTA tail at W/L = 2 from a bias diode of W/L = 8. On the
   generator with the swing offset (signoff run in the working tree before the DAC's base went to 208), bias_loop
   at slow_cold gives the ring tail 0.159 V, the replica tail 0.153 V, the replica OTA's tail 0.164 V and the
   generator's OTA tail 0.181 V, and every tail keeps at least 0.168 V at tt and fast_hot.

ring_law stopped at 100 C at tt again
   In make ring-sizes the 42 uA point at 100 C at tt stopped with 'timestep too small' at node vbg, with the
   deck's nodeset on VDD12 in place. Fix: 1 pF on vbg, the chip bandgap's output capacitance, in the deck.

Diode share in the ring cell, three sizings
   make ring-sizes (runs/ring_sizes.txt) runs ring_law at tt at 18 to 60 uA on the ring as built and on three
   variants, each a sed on the ring's netlist alone. As built the diode half carries 37 to 45% of the tail at the
   node minimum. Input pairs four times as wide leave it at 37 to 45% and steepen the curve (k(125 C)/k(27 C) 0.85
   to 0.86 against 0.89 to 0.92). Loads (diode and bias halves) of 3.0 um instead of 3.6 um, while the replica keeps
   its own, bring it to 46 to 53%, because a ring load weaker than the replica's takes the cell's low level below
   VBP, but they leave the ring tail 0.116 V at 60 uA at tt, and k(125 C)/k(27 C) still spans 0.895 to 0.922 from
   18 to 60 uA, as built 0.893 to 0.918. Both together give 46 to 54% on the steeper curve. The share in the ring
   is not what sets the ring's dependence on its tail current, so none of the variants was taken, and the share
   stays listed with its three attempts.

I_COMP following its node
   trim6 moves the DAC's input node by about 45 mV, and I_COMP moved by 0.45 to 0.50% with it (tcgen_alone with
   ICOMP on a copy of the DAC's input diode), because the copies of I_0 sat under cascodes held at VBP with about
   70 mV of drain-source voltage and pair 1's output units had no cascode. Fix: R_0's sink MF gets its own cascode
   (MFC), and every cascode (MFC, MCP, MCZ and the new MCO1 over pair 1's outputs) takes its gate from MCD, a
   narrow long diode to VSS, so that MF and its copies sit at one drain voltage of 0.17 to 0.42 V. I_COMP then
   moves by at most 0.062% over the 45 mV (row tcgen_node_move). With MCD at L = 8 um the same move was 0.12%,
   because the copies' drains sat too near their saturation voltage.

I_COMP per volt of swing following VBP
   Over 40 mV of VBP, the span of one corner from -40 to 125 C, I_COMP per volt of swing moved by 0.28 to 0.37% as
   built. The cascodes took 0.25% of it. The rest came from the npn's feed, a copy of I_0, so that V_BE, the halved
   V_BE and the pairs' balance followed the swing. Fix: the npn is fed from MBR, whose current does not follow the
   swing. The move is 0.026 to 0.040% (row tcgen_vbp_move, extracted generator at tt).

Reference loop margin with the cascodes
   With R_0's sink cascoded the node at R_0's far end no longer sees MF's output conductance, the loop's gain rose
   by about 2 dB and its crossover to 7 MHz, and ref_loop at fast_hot gave 41 degrees on the extracted generator
   (61 on the schematic, the difference being the OTA mirror's wiring). Fix: the OTA's tail halved (MOT at W/L =
   2), which gives 53.7 degrees at fast_hot, 56.6 at tt and 60.6 at slow_cold.

Start-up stalled with cascodes biased from I_0
   With MCD fed from the PMOS bias mirror, which is a copy of I_0, the cascodes had no gate voltage in the
   zero-current state, so the reference could not leave it: ref_release ended at 0.001 uA at tt and 0.00002 uA at
   slow_cold. Fix: MPC, MCD's feed, is a copy of MBR, which carries current from power-up. ref_release then ends
   at 12.39, 11.93 and 12.08 uA at tt, slow_cold and fast_hot.

Trim DAC judged inside the bias core
   With the DAC fed by the extracted generator and loaded by rbias, loop closed (trimdac bench), I_REF steps by 1.4
   to 1.7 times the DAC's own ratio, because the loop through the swing adds to each step, so the trim_step rows
   missed at 0.70 to 0.86% although f's steps at the trimmed codes were 0.42 to 0.54% (clock bench). Fix: the
   DAC's rows judge its own ratio I_REF / I_COMP at the bias core's node voltages, and f's steps to both
   neighbours of the trimmed code are rows of the clock bench. I_REF / V_SW, which the bench also prints, reads 5 to
   6% above f's own step. With a base of 200 units f stepped by about 0.56% at the fast corners, since the loop
   multiplies M's step by about 1.09 at tt and 1.11 at fast_hot at 27 C, so the base is 208 units, the upper input
   diode 220 and the lower 288 fingers: M = (208 + code) / 288 below code 64 and (144 + code) / 220 above, a range
   of 1.706. The bench switches its bits at once (the earlier ramped bits gave the same steps within 0.001% at six
   times the CPU) and drops the first point of each sweep, because an operating point found from scratch sat up
   to 0.24% off the swept curve; ref_loop and bias_loop take single operating points from scratch and may carry
   that offset. At -40 C at slow_cold and ss_bcs nearly every code falls back through gmin and source stepping, so
   those runs take 11 to 12 minutes of CPU.

Trim DAC at -40 C from the transient fallback
   At slow_cold the trimdac sweep at -40 C lost Newton at most carries, and at 20 codes (0 to 18 and 64 to 82)
   ngspice fell back to its transient operating point, the end of a 10 us transient rather than a DC solution.
   Those codes sat up to 0.06% off the curve, so the steps alternated (DNL 0.143 LSB, largest step 0.502% in the CI
   run of the swing-offset generator), and the run took 764 s of CPU. Fix: at a cold corner the sweep counts down,
   ramps the bits of every carry over ten steps and jumps bit 0 alone, and reads each code by its bits, so that a
   code missed or met twice fails the bench. At slow_cold no code then falls back, DNL reads 0.072 LSB, the largest
   step 0.480% and the smallest 0.377%, at 98 s of CPU (signoff sim of trimdac at slow_cold). tt and fast_hot keep
   the jumps, because a ramp's half-on switches sent them into gmin stepping at six times the CPU, and their
   figures are those of the CI run.

Loose reltol
   A whole-macro point at tt, code 64, was run at the configuration's reltol of 1e-4 and at 1e-3 side by side (make
   reltol). With gear at a 1 ns step, at 1e-3 it took 31 s of CPU against 53 s, but its frequency read 0.138% low,
   its periods spread by 1,431 ppm against 45 ppm and its two closing windows did not agree, so it gave no settled
   frequency. By the trapezoidal rule at 0.4 ns (runs/reltol_tt.txt) it took 42 s against 62 s and settled 0.009%
   low, but its periods still spread by 1,859 ppm against 44 ppm, which would take most of the 0.01% that the
   step_limit_error row allows. reltol stays at 1e-4.

Frequency read at a 1 ns step limit
   Every whole-macro point, the model's ring block runs, the start-up deck and ring_law integrated by gear with the
   step limited to 1 ns. At that limit the ring's phase had not converged, and the error changed sign with
   temperature, so every drift curve was tilted: at tt, code 64 and 3.3 V the clock bench read +0.125% at -40 C,
   -0.026% at 27 C and -0.189% at 125 C against the same points run by gear at 0.1 ns and reltol 1e-5 (make
   step-limits, runs/step_limits_tt.txt). make reltol had compared two tolerances at the same step limit, and the
   model's ring block runs carried the same error as the clock bench, so the model agreed with the bench rather than
   with the converged circuit and neither showed it. Gear's error falls with the square of the step (0.051% at
   0.5 ns, 0.018% at 0.3 ns, 0.0053% at 0.2 ns), but at 0.2 ns a point took 108 s of CPU against 70 s at 1 ns, and a
   signoff run of both configurations took 10940 s of user CPU (182 CPU-minutes). The trapezoidal rule does not damp
   the ring's phase as gear does, and reads 0.049% off at 1 ns, 0.012% at 0.5 ns and 0.0068% at 0.4 ns, at 67 s a
   point. Fix: the whole macro's points, the model's ring block runs and the start-up deck run by the trapezoidal
   rule with the step limited to 0.4 ns (caltide/clock.py), and the project row step_limit_error holds the clock
   bench's points at tt within 0.01% of the gear reference at -40 and 125 C. ring_law runs by gear at 0.2 ns: by the
   trapezoidal rule its operating point fell back to a transient that stopped at 60 uA and 5 C at tt and at 18 uA and
   -40 C at slow_cold, where gear's passes, and a nodeset of the bandgap input at 1.2 V passed the first of them but
   not the second. Its bench allows 90 minutes, since gear at 0.2 ns did not finish within 45 at tt and fast_hot with
   other runs beside it. Trap at 0.4 ns read every point of the three corners' clock benches within 0.011% of gear at
   0.2 ns (signoff sim of the clock bench at each corner with both settings). The documents' drift, trim, crossing,
   compensation and model figures come from runs at these settings. The generator fit (runs/generator_fit.txt) and
   the ring sizings (runs/ring_sizes.txt) were not run again and keep gear at 1 ns.

CI over its CPU budget, third time
   With the trapezoidal rule at 0.4 ns a signoff run of both configurations took 9174 s of user CPU (153
   CPU-minutes) in 1554 s, over the budget of 150. A sampler of every ngspice's CPU time put the clock benches at
   3575 s (41 points), the model's block runs at 1330 s, the start-up decks at 1180 s, the supply bench at 790 s and
   the step_limit bench's two reference points at 456 s. Each command bench ran two points side by side on top of
   the eight benches that signoff runs at once, so up to 13 ngspice runs shared the eight cores, and twelve copies
   of one point at once on eight cores took 84 s of CPU each against 76 s for eight. Fix: a bench takes one worker
   for every eight cores. The CI run on a clean clone of commit 6c1ba5a then took 6980 s of user CPU (116
   CPU-minutes) in 1440 s of wall time, still above the 100 aimed at (signoff/pending, ci_cpu). With one worker
   the model_offsets benches of make swing-offsets outlasted their 30 minutes, so that target gives each of its three
   benches at a time two workers (CALTIDE_WORKERS) and the bench 60 minutes.

Swing offset chosen from the model's estimate
   make swing-offsets (runs/swing_offsets.txt) runs the model's block runs at the three corners and the three
   crossings and solves each corner's trimmed curve for V_OFF from 0 to 0.25 V, R_0 scaled to keep I_0 at a
   swing of 0.66 V. At V_OFF = 0 the estimate reproduces the built macro's corner curves against tt's (the clock
   lines of runs/clock_corners.txt and runs/crossings.txt) within 0.161%, the worst at fast_hot at 100 C, and
   within 0.07% at slow_cold, ss_bcs and ff_wcs. This is outside the 0.1% asked of it, but where the estimate from
   ring_law alone was up to 0.5% off, since each corner now has its own generator. The largest difference of a
   corner's curve from tt's falls from 1.76% at V_OFF = 0 to 0.89% at 0.14 to 0.16 V and rises again beyond.
   These figures are of the run on the generator before its refit with the offset; runs/swing_offsets.txt now
   holds the run on the refitted generator (below).

Estimate between the ring grid's temperatures
   On the refitted generator, the estimate at V_OFF = 0 (the generator as built, no offset added) missed the
   macro's corner curves by up to 0.16% at fast_hot, and its misses lay at -15, 5, 50 and 100 C, between the ring
   grid's temperatures of -40, 27, 75 and 125 C, where a cubic through four points does not follow the bend of
   fast_hot's ring curve. Fix: for the estimate the ring grid takes the clock bench's eight temperatures (the model
   holds up to eight points an axis). make swing-offsets then reproduced the macro within 0.070% at fast_hot and
   ff_hot_low and within 0.100% at slow_cold, but at ff_wcs it was 0.131% off at 75 C and 0.113% at 125 C, and at
   ss_bcs 0.101% at 100 C. Both crossings trim between the ring grid's tail currents (ff_wcs at 34.8 uA, between 26
   and 38 uA), so a third attempt gave the estimate's grid seven tails from 18 to 56 uA. It moved the misses by
   less than 0.01% (0.126% at ff_wcs at 75 C, 0.111% at slow_cold at 125 C, 0.102% at ss_bcs at 100 C), so the rest
   lies outside the ring's grid, in the generator's table or the DAC's, and the 0.1% asked of the estimate stays
   open. These runs, like those above, took gear's 1 ns step. Run again by the trapezoidal rule at 0.4 ns
   (runs/swing_offsets.txt), the estimate misses by 0.130% at ff_wcs at 75 C, 0.102% at ss_bcs at 100 C and 0.098%
   at slow_cold at 125 C, and every added offset still widens the corners' spread from tt's (0.91% as built, 1.18%
   with 50 mV more, 1.55% with 100 mV more), so no larger V_OFF would narrow it.

Generator refitted with the swing offset
   The cascodes and the npn's new feed lowered I_COMP per volt of swing by 7.7% and changed its shape (tcgen_alone
   at tt: +5.6% at -40 C and -9.7% at 125 C against +6.2% and -11.1%), and the DAC's base grew to 200 units, so the
   generator was refitted. make generator-fit (runs/generator_fit.txt) runs every block once at each corner, then
   for each variant of the generator's schematic only the generator's block run and the model's trim and drift.
   Variants are ranked by the largest of drift / limit (1.0% at tt, 1.5% at the other corners) and ruled out when
   a corner trims more than 0.25% from 12 MHz or within two codes of the range's ends. A first grid of 100
   variants (V_OFF of 0, 4, 5 and 6 divider units of 40, pair 1's tap at 23 to 27 units, 17 to 25 output units,
   13 share units) left slow_cold at code 127 in every variant. The second grid, kept in the target, has 72
   variants with 14 or 15 share units. The one taken has V_OFF at 7 of 40 units (0.21 V), pair 1's tap at 26
   units, 21 output units and 15 share units: the model gave 0.233% at tt (code 61), 0.932% at slow_cold (code
   111) and 0.946% at fast_hot (code 8), against 0.75%, 0.69% and 1.21% of the built macro before. The fit ran on
   MCD at L = 8 um, before it went to 12 um (I_COMP following its node, above). The tcgen_shape_hot band moved
   with the fit to -8.7% +/- 1.0%.

Offset divider and the generator's area
   The offset divider is 40 rppd units of 0.5 by 10.7 um from VDD12 to VSS, R_0 hangs from the seventh, and R_0
   itself is 22.3 um of the 1 um rppd, since the divider's Thevenin resistance is most of the reference's
   resistance. Drawn next to R_0, it took the generator to 28,793 um2 against the area goal of 26,000 um2. Fixes:
   the ladder's 96 units are 0.5 by 10 um instead of 1 by 20 um (the same squares, so the taps stay), MCZ is six
   fingers of 6.25 um and MFC three of 5 um so that the cascodes do not set the band's height, which brought the
   cell to 25,850 um2. Splitting MCD into three series units and moving MCO1 beside the output units each made
   the cell larger, through the router's extra tracks.

V_OFF's error and the generator's OTA
   The voff bench (signoff/caltide_tcgen.toml) takes I_0 of the extracted generator at two swings and solves
   I_0 = (V_SW - V_OFF) / R for V_OFF, so the OTA's offset and the divider's ratio are both in it. As built it reads
   210.9 mV at tt with 1.94 mV sigma over 30 fixed-seed samples, 5.8 mV at three sigma against the plan's 3 mV, and
   it moves from -40 to 125 C by 0.42 mV at tt, 0.46 mV at slow_cold and 0.67 mV at fast_hot against 0.5 mV. One
   attempt: the OTA's pair at 10/2 um in two fingers each, placed ABBA, and its loads at 4/8 um, which kept the
   reference loop at 59 degrees or more, gave 1.32 mV sigma, but V_OFF then moved by 0.78 to 1.40 mV over
   temperature, since the longer loads shift the OTA's systematic offset with temperature. It was not taken, and the
   tolerance is listed as open.

V_OFF's error, second attempt, reverted
   Split by device group, the voff bench's samples gave the OTA's loads 1.47 mV sigma, its pair 1.32 mV and the
   divider 0.74 mV, and the OTA had 2.3 to 4.7 mV of systematic offset over temperature at tt (loads 120 mV below
   REFGATE, gain about 40; signoff sim of the voff bench at tt with each group's mismatch alone, and a probe of the
   OTA's nodes). The attempt, commit d2b80d6: pair 22/2 um in four fingers a side, loads 1.5/21 um at MF's current density,
   the tail's main part a copy of I_0 with a start-up part of 1/16 of MBR, divider units 0.7 by 14.98 um. On the
   extracted generator V_OFF then moved by 0.21, 0.13 and 0.33 mV over temperature and spread 0.807 mV sigma over 30
   samples (signoff sim of the voff bench at each corner and with 30 samples at tt), and the clock bench at tt drifted
   0.269% (signoff sim at tt). But the bias core's low-current state became sticky: in the CI run of d2b80d6 on a
   clean clone the startup bench at slow_cold gave no periods, trimdac at slow_cold found no operating point at -40 C, and
   the model's generator block run at tt found none either. Cause: with the tail following I_0, the OTA has almost no
   current in the zero-current state. The change was reverted; the next attempt keeps the tail's start-up part large
   enough to leave that state at every corner, checked with startup and trimdac at slow_cold before the rest.

V_OFF's error, third attempt, not merged yet
   Commit e8097c6 and its successor 8c2cb46 (branch voff3) keep the OTA's tail at a quarter of MBR with no part
   that follows I_0, so the bias core leaves its zero-current state as before, and take attempt two's pair (22/2 um
   in four fingers a side) with loads of 4.2/18 um, which sit ota_d about 120 mV under REFGATE, where the offset's
   drift over temperature cancels that of its slope with VBP. The long loads' mirror pole took phase from the
   reference loop, so 20 kOhm of rppd in CC's leg puts a zero at about 5 MHz, and the divider's units are 1 by 21.4
   um. On the extracted generator V_OFF moves by 0.002, 0.042 and 0.091 mV from -40 to 125 C at tt, slow_cold and
   fast_hot and spreads 0.827 mV sigma over the 29 samples that finished at tt (2.5 mV at three sigma), both within
   the plan. Startup (1.74 to 3.99 us), trimdac at slow_cold, model_drift at tt (0.278%), ref_loop and bias_loop
   (49.6 to 85.3 degrees, 12.2 dB or more), tcgen_alone's rows and the clock at tt (0.267% drift, code 63) were
   met, and DRC and LVS are clean at 25,830 um2 (signoff sim of each bench in that commit's tree). A first sizing
   that added a tail part following I_0 (2/2 um from pbias) met V_OFF too, but trimdac at slow_cold then ended its
   27 C pass in 'timestep too small' at the npn, and on the schematic that part alone raised the sweep's transient
   fallbacks from one to six, so it was dropped. The bias loop's least phase margin falls from 53.0 to 49.6 degrees
   at fast_hot, because the reference loop now crosses over at 0.76 to 2.4 MHz instead of about 1.2 to 4.2 MHz.
   Sample 17 of the voff bench hung for 23 minutes at 125 C, in ngspice's transient fallback after the sweep's jump
   from a VBP of 0.55 to 0.50 V, and was stopped. Its operating point at 125 C converges from scratch and the same
   sweep converges in 5 mV steps, which points at the solver rather than the circuit, but the samples run is not a
   pass until the bench gets past it.
   It is not mergedbecause every record in runs/ and the figures that the datasheet takes from them were made on
   the present OTA and must be made again with it, along with a CI run.

Real-number model
-----------------

Model 0.40% off at fast_hot
   The model bench agrees with the whole macro within 0.08% at tt and 0.05% at slow_cold, but at fast_hot it reads
   0.38 to 0.40% low at all three temperatures. The offset is uniform, so it sits in the working point or the ring
   rather than in the interpolation over temperature. The ring's block run takes its tail from an ideal source and
   VDD12 from a source through 2 Ohm, where the macro has the DAC and the regulator, and at 125 C the tail (22.6 uA)
   lies under the ring grid's lowest point. A macro point that records I_REF and the swing would tell the two
   apart. It has not been run.
   Second attempt: the model's points at codes 0, 64 and 127 against the clock bench's showed the offset only in
   the lower half of the codes (code 0 -0.43%, code 64 -0.03%, code 127 +0.08%), and fast_hot trims at code 4 where
   tt and slow_cold trim above 64. Cause: below code 64 the DAC's input diode has 260 fingers instead of 193, so
   I_COMP's node sits higher, and the generator's output units, which have no cascode, give more current there;
   the DAC's block run fed it from an ideal source and missed that. Fix: the DAC's block run is fed by the
   generator at a fixed swing of 0.65 V, and the model uses its I_REF at each code against code 64's. The lower
   half moved by +0.31% at fast_hot, +0.49% at tt and +0.68% at slow_cold, and the model bench at fast_hot agreed
   within 0.14% (model3 runs at fast_hot and tt, on the refitted generator).

Planted tap move not caught
   Moving the tap vr1 one segment up raises the model's drift at tt from about 0.5% to 0.91%, under the 1.0% of
   model_drift_typical, and the other one-segment moves of vr1 to vr3 moved it less. The fault stays in as a
   listed miss. After the refit over the corners (above), where pair 1 alone shapes the curve, the same move of
   vr1 (now from 25 to 26 units) is the planted fault.
