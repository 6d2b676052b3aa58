# kea-lowrail

kea-lowrail is a 256-bit (16 words of 16 bits) sub-threshold SRAM hard macro on IHP SG13G2, built from sg13_lv devices. It is the always-on state buffer of a wireless image-sensor node. The array runs from 0.6 to 0.8 V, holds its data at 0.4 V, and offers a March C- test mode on 1.2 V logic.

The bit cell has ten transistors. A four-transistor read buffer touches the storage nodes only through gates, and its foot is held at VDDA on every unaccessed row, so unaccessed read stacks leak almost nothing into the read bitline. A write turns off the header of the addressed row, so the cell's pull-ups lose their supply and the access devices win without a ratioed fight.

## 1. Block diagram

```
 pins (1.2 V)   test mux      input buffers    input registers   row decoder   row drivers
 CLK A D WE ──► (VDDH, TM) ─► (VDDH to VDDA) ─► (VDDA, CLK rise) ─► (NAND) ────► WWL RWL FOOT header
                                                                                      │
 Q[15:0] ◄── level shifters ◄── SR latches ◄── StrongARM sense ◄── RBL ◄── 16 x 16 10T array
             (VDDA to VDDH)                        ▲                          ▲
 VREF ─────────────────────────────────────────────┘        replica column ──┘ write drivers
```

## 2. Results

Every figure below comes from the schematic (no layout exists yet). The table is introduced by the run that made each figure.

| Row | Corner | Figure | Source and run |
|---|---|---|---|
| level-shifter delay, mean plus 3 sigma | sf, 0 C, VDDH 1.32 V | 5.6 ns (limit 100 ns) | schematic, `signoff sim signoff/kea_lowrail.toml lshift --corner sf --samples 30` |
| level-shifter leakage, worst of 30 samples | ff, 70 C, VDDH 1.32 V | 2.85 nA | schematic, `signoff sim ... lshift --corner ff --samples 30` |
| pattern, four-cycle deck (two writes, two reads) | tt, 0.6 V | 0 of 32 bits wrong, 173 s of CPU | schematic, plain ngspice run of a four-cycle deck made by the bench generator |
| hold_snm, mean minus 3 sigma, 30 samples | worst of five corners (fs), 0.4 V | 91.5 mV (limit 40 mV) | schematic, `signoff sim signoff/kea_lowrail.toml hold_snm` |
| hold_snm_low | tt, 0.3 V | 113.3 mV (stretch, above 0) | schematic, same run |
| read_ratio, mean minus 3 sigma, 30 samples | worst of ff and fs, 0.6 V | 125.5 dB (limit 33.98 dB) | schematic, `signoff sim signoff/kea_lowrail.toml read_ratio` |
| write_margin, mean minus 3 sigma, 30 samples | tt, 0.6 V | 118.1 mV (limit 60 mV) | schematic, `signoff sim signoff/kea_lowrail.toml write_margin --corner tt` |

The rows not in this table are not met yet. `signoff/pending` lists every open row and part with its reason.

## 3. Tools

The project needs ngspice, Tcl 8.6 with tcltest, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which is installed on the machine and is not part of this project. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.

## 4. Setup and use

The whole-macro pattern at the typical corner, with its table:

    make pattern

The tests (the tcltest suite, then `signoff run` on the configuration):

    make test
