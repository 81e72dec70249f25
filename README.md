# Noocel

Noocel is a SKY130 capacitance-to-digital channel for mutual-capacitance
touch controllers. It converts the differential capacitance dC = C1 - C2 of
one sensing cell with up to 100 pF of parasitic on each plate into an 8-bit
code, at 5 mV/fF (RANGE = 0, full scale +/-180 fF) or 1 mV/fF (RANGE = 1,
+/-900 fF). The front end is a fully differential switched-capacitor charge
amplifier that uses oversampling successive approximation: over 32 steps of
nested non-overlapping phases, C_OSA absorbs the error that the parasitics
leave, while C_D stays connected and a cross-coupled replica C_X returns its
charge. Each sense pin is isolated from C_OSA and C_D while the excitation
and replica charges meet, so the gain does not follow the trace resistance
of the panel. The held output is then sampled by a top-plate CDAC and
resolved by a StrongARM comparator and the SAR logic. The channel runs from
a 200 kHz clock, 1.62 to 1.98 V and -40 to 105 C.

## 1. Block diagram

The bench supplies everything to the left of the pins.

```
 bench                    |  Noocel channel
 VR 0.9 V ---[50R]--------+--> TX driver --TX----------+-- C1 --+-- AP --[iso]-- AI --+-- C_OSA -- BP (OTA inn) --+
                          |                            +-- C2 --+-- AN --[iso]-- AJ --+-- C_OSA -- BN (OTA inp) --+--> OTA + SC CMFB
                          |              CP1, CP2 to ground at the cell   C_X on the pins, C_D and C_H inside          |
                          |                                                                        OUTN, OUTP -+--> CDAC (vinp, vinn)
 CLK 200 kHz --[50R]------+--> clockgen: ph1 ph2 ph3 tx xon blank rst sample cmp_clk, cph1 cph2 <-- enables -- SAR logic (d_cosim) <-- comparator
 IBIAS 5 uA, VREFP 0.9 V, VREFN 0 V, RST_N, START, RANGE                                                       --> CODE[7:0], DONE
```

The blocks and their sources are listed below.

| Block | Source | Contents |
|---|---|---|
| ota | `cells/ota.sch` | folded-cascode OTA, low-Vt input pair, sinks set by the CMFB |
| cmfb | `cells/cmfb.sch` | switched-capacitor CMFB on the free-running phases, VCM divider |
| osa_network | `cells/osa_network.sch` | pin isolation switches, C_OSA, C_H, C_D and C_X unit arrays, hold, reset and phase switches, TX driver, RANGE |
| osa_core | `spice/osa_core.spice`, `layout/osa_core.tcl` | ota, cmfb and osa_network, drawn as one core |
| clockgen | `cells/clockgen.sch` | nested phases, xon delay, blank window, sample and comparator clocks, CMFB phases |
| comparator | `cells/comparator.sch` | StrongARM with NAND SR latch |
| cdac | `cells/cdac.sch` | 2 x 128 unit instances of 39.6 fF, monotonic switching |
| noocel | `spice/noocel.spice` | the whole channel |
| SAR logic | `rtl/sar_logic.sv`, `rtl/sar_cosim.sv`, `spice/sar_digital.spice` | sequencer and register, run in d_cosim under Icarus |

The core is drawn by one Magic script and signed off on its own in
`signoff/osa_core.toml` (DRC, LVS, capacitance extraction and a start-up
row). Every channel bench of `signoff/noocel.toml` simulates its extracted
netlist. The OTA and CMFB loop benches break the loop between the OTA and
the network, inside the drawn core, so they run on the schematic blocks.
The layout is shown in `doc/osa_core_layout.png`, made by
`make layout-png`.

The stage inverts, so the CDAC takes vinp from OUTN, and positive dC gives
codes above 128. The ideal code is 127.5 + VR dC / (C_D LSB), with C_D
measured on a replica in each deck at its corner.

## 2. Results

The figures below come from the run of `.ci/run` on a fresh clone of commit
a477198 on 2026-12-23 (`signoff run` on both configurations). The channel
benches simulate the extracted core with the other blocks as schematics;
the OTA and CMFB loop benches and the noise estimate run on the schematic
blocks of the core, as the View column says. Each row gives every CI corner:
tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V,
105 C, low R and C).

| Row | Limit | tt | ss_cold | ff_hot | View | Bench |
|---|---|---|---|---|---|---|
| Gain error, dC = +/-40 fF, CP = 100 pF | +/-1 % | -0.97 % | -1.05 % (missed) | -0.86 % | extracted core | convert |
| Code shift, CP 10 to 100 pF | +/-1 LSB | 0 | 0 | 0 | extracted core | convert |
| Code error at 5 mV/fF, +/-40 fF | +/-3 LSB | 0.07 | 0.49 | 0.09 | extracted core | convert |
| Code error at 1 mV/fF, two cells | +/-3 LSB | 0.68 | 0.46 | -0.25 | extracted core | range1 |
| Power over a conversion | 150 uW | 87.6 uW | 74.0 (not bound) | 112.5 (not bound) | extracted core | convert |
| OTA phase margin, reset, hold, pin isolated | 55 deg | 88.9 | 69.0 | 85.2 | schematic blocks | ota_loop |
| CMFB phase margin | 50 deg | 90.9 | 97.8 | 90.0 | schematic blocks | cmfb_loop |
| Start-up, common mode within 10 mV | 20 us | 10.44 | 6.73 | 7.04 | extracted core | startup |
| Code error at +/-170 and +/-850 fF (own row) | +/-3 LSB | 1.31 | 0.71 | 0 (saturated) | extracted core | fullscale |
| Smallest phase guard (own row) | 10 ns | 20.9 | 29.0 | 17.7 | schematic | clockgen |
| blank after xon (own row) | 30 ns | 63.5 | 92.6 | 47.6 | schematic | clockgen |
| Noise at CP = 10 pF / 100 pF, estimate (stretch, missed) | 0.5 fF | 1.91 / 18.8 fF | 1.63 / 16.0 | 2.21 / 21.7 | schematic blocks | noise |

At the fast cold crossing (ff, -40 C, 1.98 V, low R and C) the
conversions at +100 and -130 fF read code errors of 0.03 and 0.41 LSB with
sample below 0.1 mV in the SAR cycles, and the clockgen bench counts no
extra edge (own rows, extracted core and schematic clock generator). The
drawn core passes DRC and LVS in `signoff/osa_core.toml`, its start-up row
reads 7.8 to 12.6 us, its planted layout fault is caught, and it covers
163,530 um2.

The gain error misses the specification's -1 % at ss_cold on the extracted
core, while the schematic core reads -0.47 % there. The extraction puts
about 2 fF of wiring in parallel with each C_X and C_D unit (design notes
1.20 and 1.22), and the loss is not yet drawn out. The own rows
`trace_gain` (-1.08 % at tt with 2 kOhm traces), `mismatch_gain` and
`hold_charge_shift` are not met either. Every open item, with its figure,
is listed in `signoff/pending`.

The real-number model was not part of that CI run. Run alone by
`signoff sim` at commit 9516487, the model bench fits the model at each CI
corner from block runs (extracted core) and reads a model code minus
transistor code of 0, 0 and -1 LSB at tt, ss_cold and ff_hot (dC = +40 fF,
CP = 100 pF, limit +/-2 LSB). The model's INL over both ranges at 100 pF is
at most 0.20 LSB (stretch limit 1 LSB). The model, its fit, these figures
and the sweeps against CP and over the full code range are in
`doc/model.rst`.

## 3. Usage

One conversion at the typical corner, dC = +40 fF and CP1 = CP2 = 100 pF,
printing the code and its ideal:

    make convert

Everything that CI runs, the Python tests and the whole sign-off:

    make test

`make test` builds the netlists, the logic and the core's layout, runs the
Python tests, and then `signoff run` on `signoff/osa_core.toml` and on
`signoff/noocel.toml`. It needs `signoff`, the project's sign-off command,
installed on the path with ngspice, xschem, Icarus, Magic, Netgen, KLayout
and the SKY130 kit under `$PDK_ROOT`. The last line of each run is its
verdict, and only a last line of `SIGNOFF PASS` is signed off. Items that
are not met yet are listed in `signoff/pending`, which CI prints first;
with those open, the verdict is `SIGNOFF OPEN`.

The block benches and conversions at +/-100 fF at the crossings of the
corners (ss at 105 C and 1.62 V, ff at 105 C and 1.62 V, ff at -40 C and
1.98 V, and transistors against passives of the other corner) run outside
CI:

    make crossings

The real-number model (`model/noocel_model.sv`) takes its parameters from
block runs at a corner in the `model` bench, which also converts one cell in
transistors as its reference. Two sweeps of the fitted model run outside CI
at tt and keep their tables and plots under `doc/`: the gain error and codes
against CP from 1 pF to 1 nF with transistor conversions at 1 pF, 10 pF,
100 pF and 1 nF, and the full-code transfer and INL on both ranges:

    make cp-sweep
    make linearity

## 4. Run time

One conversion at tt (`make convert`) takes about 1 min 15 s of CPU time
on one thread with the schematic core. The gain conversions and the
front-end runs use a tighter tolerance (reltol = 1e-4, Gear) and take
several CPU minutes each with the extracted core. The `.ci/run` of
2026-12-23 on a fresh clone with 8 cores took 64 min 44 s of wall
time, above the 30 minutes aimed at; the ten mismatch samples of the
front end (30 tight runs) are the largest share. The model bench, which
was not in that run, takes 3.5 to 4.4 CPU minutes a corner, and 1 min 55 s
to 2 min 27 s of wall time on two threads.

## 5. Documents

- `doc/design_review.rst`: the review findings of the plan and the runs
  that cover them.
- `doc/model.rst`: the real-number model, its fit and its results.
- `doc/design_notes.rst`: the design failures met while building the
  channel.
