# Caltide

Caltide is a crystal-free 12 MHz clock macro for a sensor-interface chip on IHP SG13G2. A regulator makes a 1.2 V
rail from VDDH. A three-stage differential ring with symmetric loads and MIM load capacitors sets the frequency,
and a converter turns its output into a full-swing clock. The ring's tail current is a cubic function of
temperature: the V_BE of a diode-connected npn13G2, halved by an rppd divider, is compared with three staggered
taps of an rppd ladder by three PMOS differential pairs, and their currents are summed into the reference current.
A 7-bit static trim scales that current for a one-point trim at 27 C and 3.3 V.

```
 VDDH --+--[ldo]-- VDD12 --+---------------+-----------------+-------------+
 VBG ---'                  |               |                 |             |
                         [tcgen]--I_COMP-->[trimdac]--I_REF-->[rbias]--VBN,VBP-->[ring]--OUTP,OUTN-->[d2s]--> CLK
                           |  tap V_LOW       ^ trim0..trim6    ^
                           +------------------|-----------------+
```

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDH | supply | 3.0 to 3.6 V | only supply of the macro |
| VSS | ground | 0 V | |
| VBG | input | 1.200 V | bandgap reference of the chip, loaded by one MOS gate |
| trim0 to trim6 | input | 1.2 V CMOS, static | offset-binary trim code, 64 is nominal |
| CLK | output | 1.2 V CMOS | 12.000 MHz after trim |
| VDD12 | output | 1.2 V | regulated rail, for observation only |

## Results

RESULTS_TABLE

## Running it

On a fresh machine of the project's kind (Debian with the chip tools and the IHP SG13G2 kit under `$PDK_ROOT`):

```
python3 -m pip install pytest
make clock
```

`make clock` netlists the schematics and runs the whole clock at the typical corner: the trim search at 27 C and
3.3 V, then the trimmed code from -40 to 125 C, printing the trimmed frequency (`freq_mhz`) and the drift
(`drift_pct`). `make test` builds everything from source, runs the measurement tests and `signoff run` on each
configuration in signoff/, and prints signoff/pending. CI runs `.ci/run`, which installs what it needs and calls
`make test`.

The project needs `signoff`, the sign-off tool installed on these machines. It judges every row of
signoff/caltide.limits.toml (an equal copy of the locked limits) and the project's own rows in
signoff/caltide.toml. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that every failure stands
in signoff/pending, with its reason.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf schematics: ldo, tcgen, trimdac, rbias, ring, d2s |
| spice/ | the hand-written top level, caltide |
| benches/ | ngspice decks, and the circuit that the clock bench places around the macro |
| caltide/ | the measurement code: frequency, duty cycle, deviation, start-up time and the trim search |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| doc/ | design review, design notes |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ |
| runs/ | records of the runs that figures name |
