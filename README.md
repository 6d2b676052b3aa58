# kea-lowrail

kea-lowrail is a 256-bit (16 words of 16 bits) sub-threshold SRAM hard macro on IHP SG13G2, built from sg13_lv devices. It is the always-on state buffer of a wireless image-sensor node. The array runs from 0.6 to 0.8 V, holds its data at 0.4 V, and offers a March C- test mode on 1.2 V logic.

The bit cell has ten transistors. A four-transistor read buffer touches the storage nodes only through gates, and its foot is held at VDDA on every unaccessed row, so unaccessed read stacks leak almost nothing into the read bitline. A write turns off the header of the addressed row, so the cell's pull-ups lose their supply and the access devices win without a ratioed fight.

## 1. Block diagram

```
 pins (1.2 V)   test mux      input buffers    input registers   row decoder   row drivers
 CLK A D WE ──► (VDDH, TM) ─► (VDDH to VDDA) ─► (VDDA, CLK rise) ─► (NAND) ────► WWL RWL FOOT header
                   ▲                                                                  │
 TM START ──► March C- controller (VDDH)                                              ▼
 DONE FAIL ◄─ FAIL_ADDR   ▲                                                  16 x 16 10T array
                          │                                                  ▲            ▲
 Q[15:0] ◄── level shifters ◄── SR latches ◄── clocked comparators ◄── RBL ──┘            │
             (VDDA to VDDH)                         ▲                 replica column   write drivers
 VREF ──────────────────────────────────────────────┘
```

## 2. Ports and timing

The pins are listed in the table below. Digital pins use VDDH levels.

| Pin | Direction | Function |
|---|---|---|
| CLK | in | every rising edge starts one access |
| A[3:0], D[15:0], WE | in | address, write data and write enable, registered at the rising CLK edge |
| TM | in | test mode, the controller drives A, D and WE while TM is 1, and is held in reset while TM is 0 |
| START | in | starts the March C- run, and resumes it after each retention pause |
| DONE | out | test run complete |
| FAIL | out | at least one read of the test mismatched or was unknown (sticky) |
| FAIL_ADDR[3:0] | out | address of the first mismatch |
| Q[15:0] | out | read data, held until the next read |
| VREF | in | read reference, VDDA - 0.15 V, decoupled by 1 pF inside the macro |
| VDDA | supply | array and periphery, 0.6 to 0.8 V, 0.4 V in retention |
| VDDH | supply | pins, test mux and level-shifter outputs, 1.08 to 1.32 V |
| VSS | supply | ground |

The clock period is 1 us from 0.6 to 0.8 V and 2 us at 0.5 V. A, D and WE must be launched on the falling CLK edge, so the input registers see half a period of setup and of hold. A host that changes them at the rising edge can violate the hold time at slow corners, because the internal clock passes a buffer on VDDA. Every whole-macro testbench launches its inputs in this way. To retain data, the clock is stopped low and VDDA is then lowered to 0.4 V.

## 3. Results

The bit cell and the 16 x 16 array are drawn in Magic (`layout/kea_bitcell.mag`, drawn by `layout/draw_bitcell.tcl` and tiled by `layout/tile_array.tcl`) and extracted with capacitance only. Every figure below comes from one run, `bash .ci/run` on a clean clone of commit aab03ad with an empty HOME, which ran `signoff run` on both configurations in 89.5 minutes on 8 cores. The earlier run of commit 06273ee, on the same netlist, printed the same figures. The array configuration ended SIGNOFF PASS, and the macro configuration SIGNOFF OPEN, with every failed row on the pending list and every planted fault caught. The single-cell rows simulate the extracted cell, the whole-macro rows simulate the extracted array with the schematic periphery, and the controller rows come from the behavioural model and the routed controller. The table gives the worst figure of each row over the corners named, as the datasheet does.

| Row | Limit | Figure | Corners |
|---|---|---|---|
| pattern_typical, bits wrong | 0 | 0 | tt, 0.6 V |
| pattern, bits wrong | 0 | 0 in the 7 runs that reached their end (smallest sense margin 151.8 mV); no value at ss 0.6 and 0.8 V and sf 0.6 V, where the run stopped; 0 at ss and sf, 0.6 and 0.8 V in the stand-in runs outside CI with a tight charge tolerance (`make pattern_standin`, smallest sense margin 153.6 mV) | five corners, 0.6 and 0.8 V |
| pattern_low, bits wrong (stretch) | 0 | 0 | tt, 0.5 V |
| unique, bits wrong | 0 | 0 | tt, 0.6 V |
| address_flips, bits wrong | 0 | 0 | ss, 0.6 V |
| disturb, cells flipped | 0 | 0 | ff, fs, 0.6 V |
| access, clock to Q | 500 ns | 92.3 ns at ss | ss, sf, 0.6 V |
| hold_snm, mean minus 3 sigma | 40 mV | 99.2 mV at fs | five corners, 0.4 V |
| write_margin, mean minus 3 sigma | 60 mV | 92.1 mV at ss | five corners, 0.6 V |
| read_ratio, mean minus 3 sigma | 33.98 dB | 127.4 dB at ff (array) | ff, fs, 0.6 V |
| standby, VDDA plus VDDH | 400 nA | 350.3 nA | ff, 0.4 V |
| standby_mismatch, every sample | 400 nA | 388.4 nA | ff, 0.4 V, 5 samples |
| read_energy | 2 pJ | 0.85 pJ | tt, 0.6 V |
| write_window | 50 ns | 493.9 ns where the pattern reached its end; 482.4 ns at ss 0.6 V in the stand-in runs | five corners, 0.6 and 0.8 V |
| sense_kick | 30 mV | 9.5 mV | five corners, 0.6 and 0.8 V |
| sense_early | 40 mV | -5.6 mV at ss, not met | five corners, 0.6 V |
| sense_margin, mean minus 3 sigma | 50 mV | 160.5 mV | five corners, 0.6 V |
| sense_timing, mean minus 3 sigma | 1.5 | 2.78 at ff | five corners, 0.6 V |
| setup_pins and hold_pins, mean minus 3 sigma | 100 ns | 493.6 ns (setup, ss), 499.9 ns (hold, ff) | five corners, 0.6 V |
| model_access, model against transistors | 15% | 6.4% at sf | five corners, 0.6 V |
| model_margin, mean minus 3 sigma | 1.5 | 1.57 at sf | five corners, 0.6 V |
| march_bench and reset_test | 0 | 0 failures, 0 unknown outputs | behavioural model |
| controller flow | 0 markers, no negative slack | 0 markers; hold slack 0.096 ns (fast) and 0.371 ns (slow) | slow and fast, 5% derate |

The rows that are not met, the test-mode bench, which is built but gave no figure, and the CI time stand in `signoff/pending` with the last figure or error of each. The design notes in `doc/design_notes.rst` record each failure met on the way, and `doc/design_review.rst` keeps the review findings with the run that covers each.

## 4. Tools

The project needs ngspice, Magic, Netgen, Tcl 8.6 with tcltest and tcllib, Python 3 with the klayout module (for the layout pictures) and matplotlib (for the datasheet plots, installed into `build/venv` by `make plots`), Icarus Verilog (the controller's testbenches), Yosys with its built-in slang front end, OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME` and KLayout (the controller's flow and its DRC), the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which is installed on the machine and is not part of this project. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Scripts are Tcl, except the two plotting scripts, which are Python because Tcl here has no plotting.

## 5. Setup and use

The main job, the whole-macro pattern at the typical corner with its table, and the tests (the tcltest suite, then `signoff run` on every configuration in `signoff/`):

    make pattern
    make test

The March C- controller's testbenches in Icarus, and the controller through the stock flow (into `build/flow`):

    make march_bench
    make reset_test
    make flow

Runs kept outside the sign-off run because of their length: the whole macro in test mode with the controller's gates in d_cosim at ss and ff, the pattern at ss and sf with a tight charge tolerance, and the behavioural model's supply shmoo and whole March C- (into `doc/model_records.rst`):

    make testmode
    make pattern_standin
    make model_records

The datasheet plots, from fresh runs:

    make plots
