# Noocel

Noocel is a SKY130 capacitance-to-digital channel for mutual-capacitance
touch controllers. It converts the differential capacitance dC = C1 - C2 of
one sensing cell with up to 100 pF of parasitic on each plate into an 8-bit
code, at 5 mV/fF (RANGE = 0, full scale +/-180 fF) or 1 mV/fF (RANGE = 1,
+/-900 fF). The front end is a fully differential switched-capacitor charge
amplifier that uses oversampling successive approximation: over 32 steps of
nested non-overlapping phases, C_OSA absorbs the error that the parasitics
leave, while C_D stays connected and a cross-coupled replica C_X returns its
charge. The held output is then sampled by a top-plate CDAC and resolved by
a StrongARM comparator and the SAR logic. The channel runs from a 200 kHz
clock, 1.62 to 1.98 V and -40 to 105 C.

## 1. Block diagram

The bench supplies everything to the left of the pins.

```
 bench                    |  Noocel channel
 VR 0.9 V ---[50R]--------+--> TX driver --TX--[1k]--+-- C1 --+--[1k]-- AP --+-- C_OSA -- BP (OTA inn) --+
                          |                          +-- C2 --+--[1k]-- AN --+-- C_OSA -- BN (OTA inp) --+--> OTA + SC CMFB
                          |              CP1, CP2 to ground at the cell      C_D, C_X, C_H                      |
                          |                                                                     OUTN, OUTP -+--> CDAC (vinp, vinn)
 CLK 200 kHz --[50R]------+--> clockgen: ph1 ph2 ph3 tx xon rst sample cmp_clk, cph1 cph2 <-- enables -- SAR logic (d_cosim) <-- comparator
 IBIAS 5 uA, VREFP 0.9 V, VREFN 0 V, RST_N, START, RANGE                                                --> CODE[7:0], DONE
```

The blocks and their sources are listed below.

| Block | Source | Contents |
|---|---|---|
| ota | `cells/ota.sch` | folded-cascode OTA, low-Vt input pair, sinks set by the CMFB |
| cmfb | `cells/cmfb.sch` | switched-capacitor CMFB on the free-running phases, VCM divider |
| osa_network | `cells/osa_network.sch` | C_OSA, C_H, C_D and C_X arrays, switches, TX driver, RANGE |
| clockgen | `cells/clockgen.sch` | nested phases, xon delay, sample and comparator clocks, CMFB phases |
| comparator | `cells/comparator.sch` | StrongARM with NAND SR latch |
| cdac | `cells/cdac.sch` | 2 x 128 units of 39.6 fF, monotonic switching |
| osa_core | `spice/osa_core.spice` | ota, cmfb and osa_network |
| noocel | `spice/noocel.spice` | the whole channel |
| SAR logic | `rtl/sar_logic.sv`, `rtl/sar_cosim.sv`, `spice/sar_digital.spice` | sequencer and register, run in d_cosim under Icarus |

The stage inverts, so the CDAC takes vinp from OUTN, and positive dC gives
codes above 128. The ideal code is 127.5 + VR dC / (C_D LSB), with C_D
measured on a replica in each deck at its corner.

## 2. Results

The table below gives the figures of the last whole run of
`signoff run signoff/noocel.toml`. Every figure is from the schematic in
ngspice 45 (no layout is drawn yet); the corner column names the corner of
the worst value.

RESULTS_TABLE

## 3. Usage

One conversion at the typical corner, dC = +40 fF and CP1 = CP2 = 100 pF,
printing the code and its ideal:

    make convert

Everything that CI runs, the Python tests and the whole sign-off:

    make test

`make test` needs `signoff`, the project's sign-off command, installed on
the path with ngspice, xschem, Icarus and the SKY130 kit under `$PDK_ROOT`.
Its last line is its verdict, and only a last line of `SIGNOFF PASS` is
signed off. Items that are not met yet are listed in `signoff/pending`,
which CI prints first; with those open, the verdict is `SIGNOFF OPEN`.

## 4. Run time

RUN_TIME

## 5. Documents

- `doc/design_review.rst`: the review findings of the plan and the runs
  that cover them.
- `doc/design_notes.rst`: the design failures met while building the
  channel.
