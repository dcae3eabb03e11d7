# Caltide

Caltide is a crystal-free 12 MHz clock macro for a sensor-interface chip on IHP SG13G2. A regulator makes a 1.2 V
rail from VDDH. A three-stage differential ring with symmetric loads and MIM load capacitors sets the frequency,
and a converter turns its output into a full-swing clock. The replica bias is self-biased: its OTA holds the
replica's low level at the load-gate voltage VBP, so each half of a symmetric load carries half of the tail at the
low level, and the ring runs at f = I_TAIL / (k C_NODE V_SW) with the swing V_SW = VDD12 - VBP. The compensation
generator takes its reference current from that swing less a fixed offset, I_0 = (V_SW - V_OFF) / R_0: R_0 hangs
from a tap of an rppd divider at VDD12 - V_OFF, with V_OFF = 7/40 of VDD12 (0.21 V). The ring's own curve depends
on its tail current, and the corners trim at different currents; the offset takes from the low-current dies at the
hot end what their ring gives too much. The shape c(T) comes from the V_BE of a diode-connected npn13G2, halved by
an rppd divider and compared with taps of an rppd ladder by PMOS differential pairs, whose branch currents are
summed with a share of I_0 into I_COMP under cascodes held at one drain voltage. The fit over the three corners
uses one pair (tap at 26 of 96 units, 21 output units) and 15 share units; two more pairs are drawn without output
units, as spares for a later refit. A 7-bit static trim DAC scales I_COMP by M(code) for a one-point trim at 27 C
and 3.3 V: the six low bits switch units beside a base of 208, and trim6 scales the input diode, so
M = (208 + code) / 288 for codes 0 to 63 and M = (144 + code) / 220 for codes 64 to 127. Every step of M is at
most 1/208 of the current, and the range is 1.71.

```
 VDDH --+--[ldo]-- VDD12 --+----------------+-----------------+-------------+
 VBG ---'                  |                |                 |             |
                         [tcgen]--I_COMP-->[trimdac]--I_REF-->[rbias]--VBN,VBP-->[ring]--OUTP,OUTN-->[d2s]--> CLK
                           ^ I_0 = (V_SW-V_OFF)/R_0 ^ trim0..trim6 |
                           +---------------------------- VBP ----+
```

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDH | supply | 3.0 to 3.6 V | only supply of the macro |
| VSS | ground | 0 V | |
| VBG | input | 1.200 V | bandgap reference of the chip, loaded by one MOS gate |
| trim0 to trim6 | input | 1.2 V CMOS, static | offset-binary trim code, 64 is nominal, trim6 is the MSB |
| CLK | output | 1.2 V CMOS | 12.000 MHz after trim |
| VDD12 | output | 1.2 V | regulated rail, for observation only |

## Results

The figures below come from ngspice on the transistor schematics of the ldo, trim DAC, replica bias, ring and
converter, with estimated wire loads between blocks, and on the compensation generator as drawn and extracted
(layout/caltide_tcgen.tcl, capacitance only). Unless a row says otherwise they come from the signoff run that
.ci/run made on a clean clone on 2026-12-25 (commit 6c1ba5a), whose table is kept in runs/signoff_table.md; the CI
run of commit 932c8cd gave the same table. The clock bench's points at the three corners are listed in
runs/clock_corners.txt. The whole macro's points, the model's ring runs and the start-up deck integrate by the
trapezoidal rule with the step limited to 0.4 ns, ring_law by gear at 0.2 ns, and the project row step_limit_error
holds such points within 0.01% of the same points run by gear at 0.1 ns and reltol 1e-5. doc/datasheet.rst gives
the conditions.

| Figure | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Frequency after trim at 27 C, 3.3 V | 11.964 to 12.036 MHz | 12.009 (code 64) | 12.011 (code 114) | 12.014 (code 9) | met |
| Drift over -40 to 125 C after trim | 1.0% at tt, 1.5% at every corner | 0.28% (-40 C) | 0.57% (125 C) | 1.01% (100 C) | met |
| Drift, stretch | 0.4% at tt | 0.28% | | | met (stretch) |
| Trim span, code 0 and code 127 against code 64 | -24% and +24% | -25.06%, +33.64% | -24.72%, +33.28% | -25.62%, +34.31% | met |
| Step of f from the trimmed code to each neighbour | 0.2 to 0.55% | 0.397%, 0.521% | 0.427%, 0.424% | 0.507%, 0.508% | met |
| Largest step of the DAC's ratio inside the bias core, all 128 codes | 0.55% | 0.480% | 0.480% | 0.480% | met |
| Largest step of the DAC's ratio, 5 mismatch samples | 0.6% | 0.480 to 0.491% | | | met |
| Frequency change over VDDH 3.0 to 3.6 V, code 64 | 0.2% | | | 0.002% at worst | met |
| Duty cycle over the drift sweep | 47 to 53% | | | 50.02 to 50.10% | met |
| Current from VDDH, 27 C, trimmed | 1.0 mA | 0.437 mA | | | met |
| Compensation-pair offset sigma, 30 samples, extracted generator | 2.0 mV | 0.94, 0.90, 1.10 mV | | | met |
| Loop phase margin, ldo, replica bias, reference | 45 degrees | | | | met, least 52.2 degrees (replica bias, fast_hot) |
| Loop gain margin, ldo, replica bias, reference | 10 dB | | | | met, least 12.2 dB (replica bias, slow_cold) |
| Start-up, VDDH ramped from 0 in 5 us at code 0, VDDH at 90% to CLK within 1% | 20 us | 2.82 us | 4.21 us | 1.89 us | met; a faster ramp takes longer at slow_cold |
| Highest VDD12 at power-up, whole macro | 1.32 V | | | 1.2013 V at worst | met |
| Model against transistors, -40, 27 and 125 C | 0.3% | 0.042% | 0.120% | 0.099% | met |
| Whole-macro f against 0.1 ns and reltol 1e-5, code 64, -40 and 125 C | 0.01% (project row) | 0.0068% | | | met |
| Area of the drawn generator | 26,000 um2 (goal) | 25,850 um2 | | | drawn, DRC and LVS clean |

The trimmed clock at tt stays within 0.28% of its 27 C frequency from -40 to 125 C, the largest at -40 C. At
slow_cold it stays within 0.57%, the largest at 125 C, and at fast_hot within 1.01%, the largest at 100 C. The
generator's reference follows the swing less an offset of 0.21 V, and its shape was fitted over the three corners
with the model's block runs (runs/generator_fit.txt, made before the step limit was tightened). Every open item,
with its reason and best figure, is listed in signoff/pending.

## Running it

On a fresh machine of the project's kind (Debian with the chip tools and the IHP SG13G2 kit under `$PDK_ROOT`),
each of these two commands does all of its own set-up:

```
make clock
make test
```

`make clock` netlists the schematics, draws and extracts the generator, and runs the whole clock at the typical
corner: the trim search at 27 C and 3.3 V, then the trimmed code from -40 to 125 C, printing the trimmed
frequency (`freq_mhz`), the drift (`drift_pct`) and the CPU time of its longest point (`point_cpu_s`). It runs 12
to 18 whole-macro points of 3 us (a point that does not settle in time runs again for 4.5 us), one at a time for
every eight cores, and takes about 15 minutes on 8 cores. Each point keeps its deck, log and waveform in its own
folder under build/signoff/caltide/spec/clock/tt/.
One bench at one corner runs as `signoff sim signoff/caltide.toml BENCH --corner tt` (corners tt, slow_cold and
fast_hot). `make test` installs pytest where it is missing, builds everything from source, runs the tests of the
measurement code and `signoff run` on each configuration in signoff/, and prints signoff/pending. CI runs
`.ci/run`, which installs what it needs, calls `make test` and prints its wall and CPU time (24 minutes and 116
CPU-minutes on 8 cores for the run kept in runs/signoff_table.md, within the budget of 150 but above the 100 aimed
at). `make layout` draws the generator with Magic
and extracts it, and `signoff run signoff/caltide_tcgen.toml` checks it alone (DRC, LVS, the bench tcgen_alone).
The real-number model is model/caltide.sv; `make model-test` runs its Icarus testbench and `make model` its bench
at tt. Longer records are make targets: `make model-records` and `make model-samples` (runs/model_*.txt),
`make startup-record` and `make plots` (the datasheet's plots in doc/, from the records), `make ring-law` (ring and rbias at a fixed tail current over temperature, runs/ring_law.txt),
`make crossings` (each block's short bench and the clock at the crossings of transistors against passives, from
crossings/caltide_crossings.toml, which CI does not run), `make compensation` and `make record` (the table of a
whole `signoff run`). The design's own searches are make targets as well: `make swing-offsets` (the model's
estimate of the corners' curves for a range of V_OFF, runs/swing_offsets.txt), `make generator-fit` (the
generator's variants through the model at three corners, ranked, runs/generator_fit.txt), `make ring-sizes` (ring
sizings against ring_law at tt, from sizing/caltide_ring_sizes.toml, runs/ring_sizes.txt), `make reltol` (one
point at two tolerances, runs/reltol_tt.txt) and `make step-limits` (the step_limit bench's points at several
integration methods and step limits, runs/step_limits_tt.txt).

The project needs `signoff`, the sign-off tool installed on these machines, and xschem, ngspice, Magic, KLayout's
Python module and Icarus Verilog from the machine image; `make plots` installs matplotlib where it is missing. It judges every row of
signoff/caltide.limits.toml (an equal copy of the locked limits) and the project's own rows in
signoff/caltide.toml. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that every failure stands
in signoff/pending, with its reason.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf schematics: caltide_ldo, caltide_tcgen, caltide_trimdac, caltide_rbias, caltide_ring, caltide_d2s |
| spice/ | the hand-written top level, caltide |
| benches/ | ngspice decks, and the circuit that the clock bench places around the macro |
| caltide/ | the measurement code (frequency, duty cycle, deviation, start-up time, trim search), the model bench, the swing-offset estimate and the generator fit |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| crossings/ | the configuration of the crossings, run by make crossings and never by CI |
| sizing/ | the configuration of the ring's sizing variants, run by make ring-sizes and never by CI |
| layout/ | the Magic Tcl script of the drawn generator, and the KLayout steps that finish its GDS and its picture |
| model/ | the real-number model in SystemVerilog, its driver and its testbench |
| doc/ | datasheet and its plots, design review, design notes |
| tests/ | tests of the measurement code, with their inputs in tests/cases/, and planted faults in tests/faults/ |
| runs/ | records of the runs that figures name |
