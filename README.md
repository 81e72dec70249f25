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

The figures below come from the whole run of `signoff run
signoff/noocel.toml` that `.ci/run` made on a fresh clone on 2026-12-23.
Every figure is from the schematic in ngspice 45, since no layout is drawn
yet; the specification asks for the first three rows on the extracted core,
which is open. Each row gives the worst value over the corners tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V,
105 C, low R and C) and the corner where it falls.

| Row | Limit | Worst | Corner | Other corners | Bench |
|---|---|---|---|---|---|
| Gain error, dC = +/-40 fF, CP = 100 pF | +/-1 % | -0.77 % | ff_hot | -0.15 % tt, +0.59 % ss_cold | convert |
| Code shift, CP 10 to 100 pF | +/-1 LSB | 0 LSB | all | 0 at every corner | convert |
| Code error at 5 mV/fF, +/-40 fF (codes 156 and 99 at tt) | +/-3 LSB | 0.51 LSB | ss_cold | 0.07 tt, 0.09 ff_hot | convert |
| Code error at 1 mV/fF, two cells | +/-3 LSB | 0.46 LSB | ss_cold | 0.39 tt, -0.25 ff_hot | range1 |
| Offset, mean + 3 sigma of 20 samples | +/-4 LSB | 2.60 LSB | tt | code 0.20 LSB mean, 0.80 LSB sigma; held output 1.0 mV mean, 3.9 mV sigma | offset |
| Power over a conversion | 150 uW | 86.0 uW | tt | 71.4 ss_cold, 111.4 ff_hot (not bound) | convert |
| OTA phase margin, reset and hold | 55 deg | 87.7 deg | ss_cold | 89.0 tt, 88.5 ff_hot | ota_loop |
| CMFB phase margin | 50 deg | 90.7 deg | ff_hot | 91.5 tt, 98.2 ss_cold | cmfb_loop |
| Start-up, common mode within 10 mV | 20 us | 10.25 us | ss_cold | 10.16 tt, 10.10 ff_hot | startup |
| Noise at CP = 10 pF, estimate (stretch, missed) | 0.5 fF | 1.67 fF | ff_hot | 1.47 tt, 1.28 ss_cold | noise |
| Code error at +/-170 and +/-850 fF (own row) | +/-3 LSB | 1.29 LSB | ss_cold | 0.69 tt, 0 ff_hot (saturated) | fullscale |
| Smallest phase guard (own row) | 10 ns | 17.3 ns | ff_hot | 20.5 tt, 28.6 ss_cold | clockgen |
| xon lag after tx_drv (own row) | 70 to 130 ns | 72.8 ns | ff_hot | 88.2 tt, 126.0 ss_cold | clockgen |
| ph2 pulses in SAR, extra phase edges, ph2 pulses and reset gaps while idle (own rows) | 0 | 0 | all | | clockgen, startup |

C_D measured on the replica reads 180.1 fF at tt, 204.9 fF at ss_cold and
157.1 fF at ff_hot, so at ff_hot the full scale of range 0 is +/-157 fF and
the +/-170 fF conversions read 255 and 0, as they must. The noise row is a
stretch goal and is missed by a factor of three; the model, INL and core
area rows are not measured yet, and the SAR logic's own bench and flow are
not built. Every open item is listed in `signoff/pending`.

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

One conversion at tt (`make convert`) takes 1 min 15 s of CPU time on one
thread on this machine. The three conversions of the convert bench run at a
tighter tolerance (reltol = 1e-4, Gear) for the held output and the code
shift, and take about 5.3 CPU minutes each at tt. The whole CI run
(`.ci/run` on a fresh clone, 8 cores) took 16 min 13 s of wall time and
123 CPU minutes.

## 5. Documents

- `doc/design_review.rst`: the review findings of the plan and the runs
  that cover them.
- `doc/design_notes.rst`: the design failures met while building the
  channel.
