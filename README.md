# Shrellow

Shrellow is one channel of a cochlear-implant filter bank on IHP SG13G2: a
nanowatt Gm-C bandpass centred on 1.4 kHz with a Q of 4, drawing under 200 nW
from 1.2 V. A 3-bit gain word scales the input transconductor Gm1 alone, so
the input-referred noise falls by nearly the gain A while f0 and Q stay put.
In test mode the biquad oscillates, a hysteretic comparator squares its
output, and a small counter shifts f0 out as a 10-bit code of tester clock
cycles over two oscillation periods.

```
           a[2:0]   test                                         clk
             |        |                                           |
  iref --> bias_bank -+-- Iτ, Iτ, IQ, A·IQ, test legs             |
                                                                  v
  vin ---> in_mux --> Gm1 --> vout (C1) --> hyst_comp --> meter_power --> f0_meter
  step_ref --^                 |   ^                          |           |
                               |   +-- Gm3 <-- v1 (C2)        +-- hold    +--> sdo, sdo_valid
                               +--> Gm2 ---------^
                   swap --> Gm4 (loss, reversed in test mode)
                   hold_sw ties vout and v1 to vcm while hold is high
                   lag_trim hangs 0.2 pF on vout except in test mode
```

The loop is the two-integrator bandpass: Gm1 drives C1, Gm2 integrates vout
onto C2, Gm3 feeds v1 back, and Gm4 is the loss. With Gm2 = Gm3 = Gτ and
C1 = C2 = 10 pF, f0 = Gτ / (2π C), Q = Gτ / Gm4 and the midband gain is
Gm1 / Gm4. All four OTAs are the same wide-linear-range cell (diode-degenerated,
bump-linearised nMOS pair with a cascoded single-ended output), biased from a
mirror bank of long thick-oxide units. The bank gives Iτ = 16 nA to Gm2 and
Gm3, IQ = 8.5 units of 0.5 nA to Gm4 and A times 8 units to Gm1.

## Results

Every figure below is from the schematic at the typical corner (tt, 1.2 V,
27 C), made by `signoff sim signoff/shrellow.toml BENCH --corner tt` with the
bench named in the last column. No figure is from a layout, because no cell
is drawn yet. CI judges every row at tt, ss_cold (1.08 V, 0 C) and ff_hot
(1.32 V, 70 C) with `signoff run signoff/shrellow.toml`, which writes its
figures to build/signoff/shrellow/report.json.

At the corners the channel is not yet within every limit. In
`signoff sim signoff/shrellow.toml ac --corner ff_hot` f0 is 1.94 kHz and the
lowest Q of 30 mismatch samples is 3.203, because the OTAs' degeneration
diodes leave saturation hot (doc/design_notes.rst).

| Row | Limit | Figure | Run |
|---|---|---|---|
| f0 | 1050 to 1750 Hz | 1394.5 Hz | ac |
| Q, 30 mismatch samples | 3.2 to 4.8 | 3.65 to 4.54 | ac |
| Output noise over midband gain, A = 6 | ≤ 80 µVrms | 49.1 µVrms | noise |
| Largest input at A = 1 with THD ≤ 2 % | ≥ 25 mVrms | 212.5 mVrms (1.39 % at 160, 2.16 % at 226) | thd |
| Power at A = 6 | ≤ 200 nW | 141.8 nW | power |
| Largest gain error, codes 1 to 6, whole channel with its logic | ≤ 10 % | 5.83 % | channel |
| Largest move of f0 or Q over codes 1 to 6 | ≤ 5 % | 0.062 % | codes |
| Q from the step response, A = 1 | 3.2 to 4.8 | 4.04 | ring |
| Settling of vout after a supply ramp | ≤ 10 ms | 5.70 ms | powerup |
| Common-mode headroom of the A = 6 OTA (own row) | ≥ 50 mV | 402 mV | ota_dc |
| First test code after test entry | ≤ 6 ms | 2.87 ms | testmode |
| Code against vout's two-period time | ±2 counts | −1.07 counts | testmode |
| f0 from the code against the bandpass f0 | ±3 % | −0.40 % | testmode |

The testmode bench compares the code with the f0 that benches/ac.sp gives on
the same netlist, corner and mismatch seed. The thd bench raises the input
from 10 mVrms in steps of 3 dB until THD passes 2 %, at most eleven levels,
and interpolates between the last two. If THD stays within 2 % up to the last
level, it prints that level with vin_max_lower_bound = 1. The lag_trim cell
takes about 0.2 pF off vout in test mode, which cancels part of the lag
that makes the test oscillation run below the bandpass f0
(doc/design_notes.rst).

Rows that are not met, and parts not built yet, are listed with their
measured figures and reasons in signoff/pending, which CI prints.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vin | input | audio input about vcm, from a 10 kΩ source |
| vcm | input | mid-supply reference, loads gates and the hold switches only |
| iref | input | PTAT reference current into the pin, 4 nA at 27 C |
| a2, a1, a0 | input | gain word, A = code for codes 1 to 6, ignored in test mode |
| test | input | high selects test mode |
| clk | input | 100 kHz tester clock, used in test mode only |
| vout | output | bandpass output, drives a 1 pF next stage |
| sdo, sdo_valid | output | test code, 10 bits MSB first while sdo_valid is high |

## Getting started

The project needs ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`,
xschem, Icarus Verilog and tclsh, and `signoff`, the sign-off command that
judges every figure against signoff/shrellow.limits.toml. Only SIGNOFF PASS,
the last line of `signoff run`, is signed off. SIGNOFF OPEN means that every
open item is on the pending list.

```
make typical             # netlists, RTL, and one typical run of the whole channel
make test                # unit tests, then signoff run, whole, and the pending list
make testmode-mismatch   # testmode over 10 mismatch samples at tt and ff_hot
```

`make` alone netlists the leaf cells into build/xschem and compiles the meter
RTL for ngspice's d_cosim. CI (.ci/run) runs `make test` from a clean tree.
`make testmode-mismatch` is not part of CI. It runs 11 testmode runs a corner
(the nominal one and seeds 1 to 10), three at a time, and writes their figures
to build/testmode_mismatch.md. `MISMATCH_CORNERS=tt` limits it to one corner.

## Layout plan

The wlr_ota, bias_bank and cap_pair cells will be drawn in Magic Tcl. The
filter core must then be drawn as one assembled cell, with the four OTAs, the
bank and the capacitors placed and vout, v1, the four tails and the bias lines
routed, so that DRC sees the cells as neighbours, LVS checks the joins and
extraction gives the coupling between the core's high-impedance nets. That
extracted core replaces the schematic core in the main configuration. None of
this is drawn yet (signoff/pending, core_layout).

## Files

| Path | Contents |
|---|---|
| design/ | leaf cells (xschem), biquad.spice, shrellow.spice, the co-simulated meter (meter_logic.spice) and the meter with its rail off for bandpass-mode benches (meter_logic_off.spice) |
| rtl/ | f0_meter.sv and its d_cosim wrapper |
| benches/ | one ngspice deck for each bench of the sign-off |
| scripts/ | Tcl for the command benches (testmode, thd), THD, the test-code decoder, the crossings and the table of mismatch runs, and the Python that draws the layout picture |
| tests/ | tests of those scripts, with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design notes and a picture of the filter core layout (`make layout-png`) |
