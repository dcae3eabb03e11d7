# Caltide

Caltide is a crystal-free 12 MHz clock macro for a sensor-interface chip on IHP SG13G2. A regulator makes a 1.2 V
rail from VDDH. A three-stage differential ring with symmetric loads and MIM load capacitors sets the frequency,
and a converter turns its output into a full-swing clock. The replica bias is self-biased: its OTA holds the
replica's low level at the load-gate voltage VBP, so each half of a symmetric load carries half of the tail at the
low level, and the ring runs at f = I_TAIL / (k C_NODE V_SW) with the swing V_SW = VDD12 - VBP. The compensation
generator takes its reference current from that swing, I_0 = V_SW / R_0, so the swing cancels and
f = M(code) c(T) / (k R_0 C_NODE). The shape c(T) is cubic in temperature: the V_BE of a diode-connected npn13G2,
halved by an rppd divider, is compared with three staggered taps of an rppd ladder by three PMOS differential
pairs, whose branch currents are summed with a share of I_0 into I_COMP. A 7-bit static trim DAC scales I_COMP by
M(code) for a one-point trim at 27 C and 3.3 V: the six low bits switch units beside a base of 185, and trim6
scales the input diode, so M = (185 + code) / 260 for codes 0 to 63 and M = (121 + code) / 193 for codes 64 to
127. Every step is at most 1/185 of the current, and the range of 1.81 covers the process corners.

```
 VDDH --+--[ldo]-- VDD12 --+----------------+-----------------+-------------+
 VBG ---'                  |                |                 |             |
                         [tcgen]--I_COMP-->[trimdac]--I_REF-->[rbias]--VBN,VBP-->[ring]--OUTP,OUTN-->[d2s]--> CLK
                           ^  I_0 = V_SW/R_0    ^ trim0..trim6    |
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

Every figure below comes from the transistor schematics of all six blocks, with estimated wire loads (no block
is drawn yet, so nothing comes from an extracted layout or from the model). Unless a row says otherwise it comes
from the signoff run that .ci/run made on a clean clone on 2026-12-23, whose table is kept in
runs/signoff_table.md. The clock bench's points at the three corners are listed in runs/clock_corners.txt.

| Figure | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Frequency after trim at 27 C, 3.3 V | 11.964 to 12.036 MHz | 12.018 (code 54) | 11.999 (code 125) | 12.359 (code 0) | missed at fast_hot |
| Drift over -40 to 125 C after trim | 1.0% at tt, 1.5% at every corner | 0.49% | 0.22% | 2.12% | missed at fast_hot |
| Drift, stretch | 0.4% at tt | 0.49% | | | missed (stretch) |
| Trim span, code 0 and code 127 against code 64 | -24% and +24% | -24.91%, +24.56% | -24.93%, +24.56% | -24.86%, +24.49% | met |
| Largest trim DAC step, all 128 codes (DC) | 0.55% | 0.5491% | 0.5491% | 0.5495% | met |
| Frequency change over VDDH 3.0 to 3.6 V, code 64 | 0.2% | | | 0.0017% at worst | met |
| Duty cycle over the drift sweep | 47 to 53% | | | 50.02 to 50.10% | met |
| Current from VDDH, 27 C, trimmed | 1.0 mA | 0.438 mA | | | met |
| Compensation-pair offset sigma, 30 samples | 2.0 mV | 1.05, 1.05, 1.21 mV | | | met |
| Loop phase margin, ldo, replica bias, reference | 45 degrees | | | | met, least 53.0 degrees (replica bias, fast_hot) |
| Loop gain margin, ldo, replica bias, reference | 10 dB | | | | met, least 10.8 dB (replica bias, slow_cold) |
| Start-up, VDDH at 90% to CLK within 1% | 20 us | | | 5.67 us at worst | met |
| Highest VDD12 at power-up, whole macro | 1.32 V | 1.284 V | 1.372 V | 1.297 V | missed at slow_cold |
| Model against transistors | 0.3% | | | | open, the model is not built |

The trimmed clock at tt stays within +0.49% and -0.23% of its 27 C frequency from -40 to 125 C, and at slow_cold
within +0.22% and -0.18%. At fast_hot the whole range of the trim DAC is used: code 0 still gives 12.359 MHz,
because the spread of f at code 64 over the corners (9.694 to 16.448 MHz) is larger than the DAC's usable range,
and the drift there rises to +2.12% at 125 C. At slow_cold VDD12 overshoots to 1.372 V on a 5 us power-up ramp,
because the bias core now starts after the rail is up and the regulator sees a light load until then. The three
are listed in signoff/pending with their causes.

Open items, with their reasons, are listed in signoff/pending.

## Running it

On a fresh machine of the project's kind (Debian with the chip tools and the IHP SG13G2 kit under `$PDK_ROOT`),
each of these two commands does all of its own set-up:

```
make clock
make test
```

`make clock` netlists the schematics and runs the whole clock at the typical corner: the trim search at 27 C and
3.3 V, then the trimmed code from -40 to 125 C, printing the trimmed frequency (`freq_mhz`) and the drift
(`drift_pct`). It runs 13 to 15 whole-macro points of 4 us, up to four at a time, and takes about 10 minutes on
8 cores. Each point keeps its deck, log and waveform in its own folder under build/signoff/caltide/spec/clock/tt/.
One bench at one corner runs as `signoff sim signoff/caltide.toml BENCH --corner tt` (corners tt, slow_cold and
fast_hot). `make test` installs pytest where it is missing, builds everything from source, runs the tests of the
measurement code and `signoff run` on each configuration in signoff/, and prints signoff/pending. CI runs
`.ci/run`, which installs what it needs, calls `make test` and prints its wall and CPU time (17 minutes and 116
CPU-minutes on 8 cores for the run kept in runs/signoff_table.md). Longer records are
make targets: `make ring-law` (ring and rbias at a fixed tail current over temperature, runs/ring_law.txt),
`make crossings` (each block's short bench and the clock at the crossings of transistors against passives, from
crossings/caltide_crossings.toml, which CI does not run), `make compensation` and `make record` (the table of a
whole `signoff run`).

The project needs `signoff`, the sign-off tool installed on these machines. It judges every row of
signoff/caltide.limits.toml (an equal copy of the locked limits) and the project's own rows in
signoff/caltide.toml. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that every failure stands
in signoff/pending, with its reason.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf schematics: caltide_ldo, caltide_tcgen, caltide_trimdac, caltide_rbias, caltide_ring, caltide_d2s |
| spice/ | the hand-written top level, caltide |
| benches/ | ngspice decks, and the circuit that the clock bench places around the macro |
| caltide/ | the measurement code: frequency, duty cycle, deviation, start-up time and the trim search |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| crossings/ | the configuration of the crossings, run by make crossings and never by CI |
| doc/ | design review, design notes |
| tests/ | tests of the measurement code, with their inputs in tests/cases/, and planted faults in tests/faults/ |
| runs/ | records of the runs that figures name |
