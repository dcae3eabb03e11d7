Caltide datasheet
=================

Caltide is a crystal-free, temperature-compensated 12 MHz clock macro for IHP SG13G2. It runs from one supply
of 3.0 to 3.6 V and the chip's 1.2 V bandgap reference, and after a one-point trim at 27 C and 3.3 V it holds its
frequency over -40 to 125 C without a crystal or a reference clock. The trim code is a static 7-bit input.

Operation
---------

A regulator (caltide_ldo) makes the 1.2 V rail VDD12 from VDDH with an sg13_hv pass device and a PMOS-input
error amplifier. A three-stage differential ring (caltide_ring) with symmetric loads and MIM load capacitors sets
the frequency, and a converter (caltide_d2s) turns its output into a full-swing CMOS clock. The replica bias
(caltide_rbias) holds the replica's low level at the load-gate voltage VBP, so the ring's swing is
V_SW = VDD12 - VBP and f = I_TAIL / (k C_NODE V_SW).

The compensation generator (caltide_tcgen) takes its reference current from that swing less a fixed offset,
I_0 = (V_SW - V_OFF) / R_0. R_0 hangs from a tap of its own rppd divider, 7 of 40 equal units below VDD12, so
V_OFF = 7/40 of VDD12 (0.21 V) and the divider's Thevenin resistance counts into R_0. The ring's curve at a fixed
tail current depends on that current, and the corners trim at different currents; the offset takes from the
low-current dies at the hot end what their ring gives too much. The shape c(T) comes from the V_BE of a
diode-connected npn13G2, fed from a bias that does not follow the swing, halved by an rppd divider and compared
with taps of an rppd ladder by PMOS differential pairs. The fit over the three corners uses one pair, whose tap
sits at 26 of the ladder's 96 units and whose falling branch feeds 21 output units; two more pairs (taps at 28 and
30 units) are drawn without output units, as spares for a later refit. The pair's branch current and 15 units of
I_0's share are summed into I_COMP, and R_0's sink, its copies and the pair's outputs sit under cascodes held at
one drain voltage, so that I_COMP follows neither VBP nor its own node. The trim DAC (caltide_trimdac) scales
I_COMP into the ring's reference I_REF by M(code):

- codes 0 to 63 (trim6 low): M = (208 + code) / 288
- codes 64 to 127 (trim6 high): M = (144 + code) / 220

The six low bits switch unit devices beside a base of 208 units, and trim6 scales the DAC's input diode, so no
step of M exceeds 1/208 while the range (1.71) covers the process corners. Inside the macro f steps by about 1.1
times M's step, because I_0 follows the swing that I_REF sets.

::

   VDDH --+--[ldo]-- VDD12 --+-----------------+------------------+--------------+
   VBG ---'                  |                 |                  |              |
                          [tcgen]--I_COMP-->[trimdac]--I_REF-->[rbias]--VBN,VBP-->[ring]--OUTP,OUTN-->[d2s]--> CLK
                             ^ I_0 = (V_SW-V_OFF)/R_0 ^ trim0..trim6 |
                             +------------------------------ VBP --+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 25 48

   * - Pin
     - Direction
     - Level
     - Function
   * - VDDH
     - supply
     - 3.0 to 3.6 V
     - the macro's only supply
   * - VSS
     - ground
     - 0 V
     -
   * - VBG
     - input
     - 1.200 V
     - bandgap reference, loaded by one MOS gate
   * - trim0 to trim6
     - input
     - 1.2 V CMOS, static
     - trim code, trim6 is the MSB, 64 is nominal
   * - CLK
     - output
     - 0 to VDD12
     - the clock, 12.000 MHz after trim
   * - VDD12
     - output
     - 1.2 V
     - regulated rail, for observation only; it must not be loaded

Conditions of the figures
-------------------------

Every figure below comes from ngspice with the kit's models. The blocks are the transistor schematics, except the
compensation generator, which is simulated from its drawn layout as extracted by Magic (capacitance only, with
the npn's self-heating turned off as in the schematic). The other blocks are not drawn, so their wiring is an
estimate of 10 to 30 fF a net at the top level.

The macro's benches drive VBG from 1.2 V through 10 kOhm, each trim pin from 0 or 1.2 V through 1 kOhm, and load
CLK with 100 fF and an sg13g2_buf_4. Frequency, duty cycle and deviation are measured from CLK's crossings of
VDD12/2 at the end of each record, over two windows of eight periods that agree within 0.02%. The whole macro's
points, the model's ring runs and the start-up deck integrate by the trapezoidal rule with the step limited to
0.4 ns, and ring_law by gear at 0.2 ns. The step_limit bench holds the whole macro's points at tt, code 64, within
0.0068% of the same points run by gear at 0.1 ns and reltol 1e-5 (row 0.01%).

.. list-table:: Corners
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - MOS
     - Resistors
     - Capacitors
     - npn
     - VDDH
     - Temperature
   * - tt
     - tt
     - typical
     - typical
     - typical
     - 3.3 V
     - 27 C
   * - slow_cold
     - ss
     - wcs
     - wcs
     - wcs
     - 3.0 V
     - -40 C
   * - fast_hot
     - ff
     - bcs
     - bcs
     - bcs
     - 3.6 V
     - 125 C

At every corner the trim is found at 27 C and 3.3 V, and the drift is taken from -40 to 125 C at the corner's
VDDH against that point. The crossings of transistors against passives (ss with bcs passives, ff with wcs
passives, ff at 125 C and 3.0 V) were run once by make crossings and are listed apart.

Frequency and drift
-------------------

From the clock bench at each corner in the CI run on a clean clone of 2026-12-25 (commit 6c1ba5a), recorded in
runs/clock_corners.txt. Transistors with the extracted generator.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 20 20 20

   * - Corner
     - Code
     - f at 27 C, 3.3 V
     - Drift, -40 to 125 C
     - Largest, at
     - Limit
   * - tt
     - 64
     - 12.009 MHz
     - +0.09% / -0.28%
     - -40 C
     - 1.0%, met
   * - slow_cold
     - 114
     - 12.011 MHz
     - +0.57% / -0.57%
     - 125 C
     - 1.5%, met
   * - fast_hot
     - 9
     - 12.014 MHz
     - +0.49% / -1.01%
     - 100 C
     - 1.5%, met

The trimmed frequency lies within 0.3% of 12.000 MHz at every corner, and tt meets the stretch goal of 0.4%. At the
fast process the part trims near code 9, where the ring's tail current is lowest; its curve bows by 1.0% at
100 C, where the single compensation pair cannot follow the ring's hot end at that current. At the crossings of
transistors against passives (make crossings, runs/crossings.txt, not rows) the part trims at codes 26, 94 and 9
and drifts 0.79% (ss, bcs passives, largest at 125 C), 0.88% (ff, wcs passives, at 100 C) and 1.00% (ff, 125 C,
3.0 V, at 100 C).

.. image:: drift.png

Trim
----

From the clock bench at each corner (runs/clock_corners.txt) and the trimdac bench of the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - f at code 0 against code 64
     - -25.06%
     - -24.72%
     - -25.62%
   * - f at code 127 against code 64
     - +33.64%
     - +33.28%
     - +34.31%
   * - f at codes 0, 64, 127
     - 9.000, 12.009, 16.049 MHz
     - 7.161, 9.512, 12.678 MHz
     - 11.466, 15.415, 20.704 MHz
   * - step of f from the trimmed code, down and up
     - 0.397% / 0.521%
     - 0.427% / 0.424%
     - 0.507% / 0.508%

The trimdac bench runs the DAC inside the bias core: fed by the extracted generator, loaded by rbias, the loop
through the swing closed, DC over all 128 codes at the corner's temperature, -40, 125 and 27 C. The DAC's own
ratio I_REF / I_COMP steps by 0.370 to 0.481% at every corner and temperature, with DNL under 0.11 LSB of its half,
and I_REF rises at every code, the MSB included. I_REF itself steps further, because I_0 follows the swing that
I_REF sets; I_REF / V_SW, which stands for f and reads 5 to 6% above f's own step, steps by 0.377 to 0.601%, the
largest at code 0 at 125 C at fast_hot. Over five fixed-seed mismatch samples at tt the ratio's largest step is
0.480 to 0.491%. The DAC's ideal-input run (trimdac_ideal, 35 uA into a copy of the tail diode) is kept as a block
check without rows.

.. image:: trim.png

Supply, current, duty cycle and start-up
----------------------------------------

From the signoff run that .ci/run made on a clean clone on 2026-12-25 (commit 6c1ba5a), whose table is kept in
runs/signoff_table.md, and the clock points in runs/clock_corners.txt. Transistors with the extracted generator.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Limit
   * - Frequency change over VDDH 3.0 to 3.6 V, code 64
     - 0.002% at worst (fast_hot)
     - 0.2%
   * - Current from VDDH, 27 C, trimmed, tt
     - 0.437 mA
     - 1.0 mA
   * - Duty cycle, every point of the drift sweep
     - 50.02 to 50.10%
     - 47 to 53%
   * - Start-up, VDDH at 90% to CLK within 1%
     - 1.89 to 4.21 us (VDDH ramped from 0 in 5 us, code 0; a faster ramp takes longer at slow_cold)
     - 20 us
   * - Highest VDD12 at power-up, whole macro
     - 1.2004 to 1.2013 V
     - 1.32 V

.. image:: startup.png

Compensation generator
----------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Source
   * - Pair offset sigma, 30 fixed-seed samples, tt
     - 0.94, 0.90 and 1.10 mV (limit 2.0 mV)
     - offset bench, extracted generator
   * - I_COMP per volt of its reference V_SW - V_OFF at 125 C against 25 C
     - -8.60 to -8.73% over the three corners (row -9.7 to -7.7%)
     - tcgen_alone, extracted generator
   * - I_COMP per volt of its reference over 40 mV of VBP
     - 0.084% at most (row 0.1%)
     - tcgen_alone, extracted generator
   * - I_COMP over 45 mV of its node
     - 0.083% at most (row 0.1%)
     - tcgen_alone, extracted generator
   * - Area of the drawn generator
     - 25,850 um2 (about 252 x 104 um)
     - signoff run of signoff/caltide_tcgen.toml

tcgen_alone holds VDD12 at 1.2 V, as the regulator does, VBP 0.65 V below it and ICOMP on a copy of the DAC's
upper input diode (220 fingers), at -40, 27 and 125 C. The offset divider is 40 equal rppd units of 0.5 by 10.7 um
(about 5 uA from VDD12). The voff bench reads V_OFF at 210.9 mV at tt with 1.94 mV sigma over 30 fixed-seed
samples, the OTA's offset and the divider's ratio included, and a change of 0.42 to 0.67 mV from -40 to 125 C over
the corners; the plan's 3 mV at three sigma and 0.5 mV are not met yet (signoff/pending).

With the pair's output units taken out and I_0's share scaled to the same I_COMP at 27 C, the clock at tt trims
at the same code (64) and drifts from -5.31% at -40 C to +7.64% at 125 C, against -0.28% to +0.09% with the pair
(make compensation, runs/compensation_tt.txt).

The generator is drawn by layout/caltide_tcgen.tcl. Each pair is in common centroid with dummies inside its own
n-tap and p-tap rings, each pair's NMOS loads are interleaved with dummies, the divider halves are interdigitated
and the ladder has a dummy at each end. The REFGATE mirror, the PMOS bias mirror and the pool of the pair's
output units are not in common centroid. The layout passes the kit's DRC and matches its schematic in LVS. The
other blocks are not drawn, so the macro's own area (budgeted at 0.06 mm2) is not known yet.

.. image:: caltide_tcgen_layout.png

Real-number model
-----------------

model/caltide.sv is a timed real-number model with the macro's ports, for the chip's simulations. It reads a
parameter file that the model bench writes from block runs at the same corner (the generator's current against
temperature per volt of its reference V_SW - V_OFF, the ring's frequency and swing against tail current, VDD12 and
temperature, the DAC's ratio at every code, and VDD12 against VDDH), solves the loop through the swing,
I_REF = M(code) c(T) (V_SW(I_REF, T) - V_OFF) / R_0(T), by twenty fixed-point steps, and toggles CLK every half
period. Against the whole transistor macro at -40, 27 and 125 C at the model's own trim code it agrees within
0.042% at tt, 0.120% at slow_cold and 0.099% at fast_hot (model bench, CI run on a clean clone of commit 6c1ba5a,
runs/model_corners.txt). The model's own drift follows the transistors' (0.26% at tt, 0.62% at slow_cold and 0.88%
at fast_hot, against 0.28%, 0.57% and 1.01%).

.. list-table:: Model against the transistors, model minus macro
   :header-rows: 1
   :widths: 25 15 20 20 20

   * - Corner
     - Model code
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 64
     - +0.042%
     - +0.021%
     - -0.002%
   * - slow_cold
     - 114
     - +0.090%
     - +0.073%
     - +0.120%
   * - fast_hot
     - 9
     - -0.004%
     - 0.000%
     - -0.099%

The model's records are kept in runs/ (make model-records and make model-samples, run on the sources of the CI run
above). Its 128-code curve lies within 0.060% at tt, 0.075% at slow_cold and 0.011% at fast_hot of the clock
bench's points (runs/model_trim_curve.txt). Its temperature curve in 5 C steps drifts 0.26%, 0.62% and 0.93%
(runs/model_temperature_curve.txt). At tt and slow_cold that is the drift at the clock bench's eight temperatures,
but at fast_hot the curve bottoms out at 85 C, between the bench's 75 and 100 C, 0.045% beyond the model's figure
at those temperatures, so the transistors' own figure there may read about that much low. Its trim search, with the
target at each code's own frequency, returns that code at all 128 codes at every corner, the MSB included
(runs/model_trim_search.txt). With the generator of each of 30 fixed-seed mismatch samples at tt, the other blocks
nominal, its drift is 0.35% on average, 0.12% sigma and 0.70% at most (runs/model_samples_tt.txt).
