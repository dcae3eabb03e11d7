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

The compensation generator (caltide_tcgen) takes its reference current from that swing, I_0 = V_SW / R_0, so
the swing cancels and f = M(code) c(T) / (k R_0 C_NODE). The shape c(T) comes from the V_BE of a diode-connected
npn13G2, halved by an rppd divider and compared with taps of an rppd ladder by PMOS differential pairs. The
fit over the three corners uses one pair, whose tap sits at 25 of the ladder's 96 units and whose falling branch
feeds 21 output units; two more pairs (taps at 28 and 30 units) are drawn without output units, as spares for a
later refit. The pair's branch current and a share of I_0 are summed into I_COMP. The trim DAC
(caltide_trimdac) scales I_COMP into the ring's reference I_REF by M(code):

- codes 0 to 63 (trim6 low): M = (185 + code) / 260
- codes 64 to 127 (trim6 high): M = (121 + code) / 193

The six low bits switch unit devices beside a base of 185 units, and trim6 scales the DAC's input diode, so no
step exceeds 1/185 of the current while the range (1.81) covers the process corners.

::

   VDDH --+--[ldo]-- VDD12 --+-----------------+------------------+--------------+
   VBG ---'                  |                 |                  |              |
                          [tcgen]--I_COMP-->[trimdac]--I_REF-->[rbias]--VBN,VBP-->[ring]--OUTP,OUTN-->[d2s]--> CLK
                             ^ I_0 = V_SW/R_0    ^ trim0..trim6     |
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
VDD12/2 at the end of each record, over two windows of eight periods that agree within 0.02%.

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

From the clock bench at each corner, recorded in runs/clock_corners.txt, and the crossings in runs/crossings.txt.
Transistors with the extracted generator.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 20 20 20

   * - Corner
     - Code
     - f at 27 C, 3.3 V
     - Drift, -40 to 125 C
     - Highest, at
     - Limit
   * - tt
     - 68
     - 12.012 MHz
     - +0.37% / -0.75%
     - 100 C
     - 1.0%, met
   * - slow_cold
     - 125
     - 12.021 MHz
     - +0.15% / -0.69%
     - 125 C
     - 1.5%, met
   * - fast_hot
     - 5
     - 12.000 MHz
     - +1.21% / -0.64%
     - 125 C
     - 1.5%, met
   * - ss, bcs passives
     - 39
     - 12.006 MHz
     - 0.52% at worst
     - 100 C
     - not a row
   * - ff, wcs passives
     - 88
     - 12.012 MHz
     - 0.85% at worst
     - 100 C
     - not a row
   * - ff, 125 C, 3.0 V
     - 5
     - 12.000 MHz
     - 1.21% at worst
     - 125 C
     - not a row

The trimmed frequency lies within 0.3% of 12.000 MHz at every corner. The drift at tt misses the stretch goal of
0.4%. At the fast process the part trims near code 5, where the ring's tail current is lowest and its curve
steepest at the hot end; the generator's shape is a compromise over the three corners, which leaves tt at -0.75%
near 100 C and fast_hot at +1.21% at 125 C.

.. image:: drift.png

Trim
----

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - f at code 0 against code 64
     - -24.34%
     - -24.32%
     - -24.34%
   * - f at code 127 against code 64
     - +32.64%
     - +32.69%
     - +32.41%
   * - f at codes 0, 64, 127
     - 8.964, 11.848, 15.715 MHz
     - 6.955, 9.189, 12.193 MHz
     - 11.784, 15.574, 20.621 MHz
   * - step of f from the trimmed code
     - 0.512% / 0.512%
     - 0.395% / 0.400%
     - 0.503% / 0.497%

The trim DAC alone (trimdac bench, DC over all 128 codes on a fixed I_COMP) steps by at most 0.541% of I_REF at
every corner and at -40 and 125 C, with DNL under 0.02 LSB of its half and no reversal. Over five fixed-seed
mismatch samples at tt its largest step is 0.539 to 0.553%.

.. image:: trim.png

Supply, current, duty cycle and start-up
----------------------------------------

From the signoff run that .ci/run made on a clean clone, whose table is kept in runs/signoff_table.md, and the
clock points in runs/clock_corners.txt. Transistors with the extracted generator.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Limit
   * - Frequency change over VDDH 3.0 to 3.6 V, code 64
     - 0.0027% at worst (slow_cold)
     - 0.2%
   * - Current from VDDH, 27 C, trimmed, tt
     - 0.436 mA
     - 1.0 mA
   * - Duty cycle, every point of the drift sweep
     - 50.02 to 50.11%
     - 47 to 53%
   * - Start-up, VDDH at 90% to CLK within 1%
     - 0.93 to 2.79 us (2.79 us at slow_cold)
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
     - 1.36, 1.00 and 1.07 mV (limit 2.0 mV)
     - offset bench, extracted generator
   * - I_COMP per volt of swing at 125 C against 25 C
     - -10.89 to -11.12% over the three corners (row -12.1 to -10.1%)
     - tcgen_alone, extracted generator
   * - Area of the drawn generator
     - 25,344 um2 (about 250 x 103 um)
     - signoff run of signoff/caltide_tcgen.toml

With the pair's output units taken out and I_0's share scaled to the same I_COMP at 27 C, the clock at tt trims
at the same code (68) and drifts from -4.44% at -40 C to +7.97% at 125 C, against -0.75% to +0.37% with the pair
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
temperature per volt of swing, the ring's frequency and swing against tail current, VDD12 and temperature, the
DAC's ratio at every code, and VDD12 against VDDH), solves the loop through the swing by a few fixed-point steps,
and toggles CLK every half period. Against the whole transistor macro at -40, 27 and 125 C at the model's own
trim code it agrees within 0.076% at tt, 0.047% at slow_cold and 0.140% at fast_hot (model bench, CI run on a
clean clone, runs/signoff_table.md). The model's own drift follows the transistors' (0.73% at tt, 0.69% at
slow_cold and 1.21% at fast_hot, against 0.75%, 0.69% and 1.21%).

.. list-table::
   :header-rows: 1
   :widths: 25 15 20 20 20

   * - Corner
     - Model code
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 68
     - -0.076%
     - -0.059%
     - -0.047%
   * - slow_cold
     - 125
     - -0.030%
     - -0.047%
     - -0.023%
   * - fast_hot
     - 5
     - -0.116%
     - -0.133%
     - -0.140%

The model's records are kept in runs/ (make model-records and make model-samples, on the final netlists). Its
128-code curve lies within 0.067% at tt, 0.045% at slow_cold and 0.143% at fast_hot of the clock bench's points
(runs/model_trim_curve.txt). Its temperature curve in 5 C steps drifts 0.73%, 0.71% and 1.21%, so no extreme hides
between the clock bench's eight temperatures (runs/model_temperature_curve.txt). Its trim search, with the target
at each code's own frequency, returns that code at all 128 codes except code 63 at tt and slow_cold, where the
curve folds back at the MSB and code 64 is returned (runs/model_trim_search.txt, signoff/pending). With the
generator of each of 30 fixed-seed mismatch samples at tt its drift is 0.71% on average, 0.14% sigma and 0.99% at
most (runs/model_samples_tt.txt).
