Design notes
============

Each entry gives a design failure met on the way, its cause and its fix.

Level-shifter delay tail
   With 0.5 um input nMOS the shifter fought its cross-coupled pMOS at sf, 0 C and reached 49 ns in the worst of 30 samples. The input pair was widened to 0.75 um, which kept the off leakage at ff, 70 C under 3 nA.

Sense-amplifier offset
   With minimum cross-coupled devices the StrongARM misread a 50 mV input in 8 of 30 samples at ss, 0.6 V and 14 of 30 at ff, 0.8 V. Wider and longer input and latch devices (2/0.5 um inputs, 1/0.3 um nMOS and 0.6/0.3 um pMOS latch) read all 30 correctly at both corners.

Sense amplifier at 0.5 V, ss, 0 C
   The first sizing left the SR latch near its metastable point for over 100 ns. The final sizing resolves in 78 ns, above the 40 ns share of the access budget.

Whole-macro transient time
   A maximum step of 1 ns (the default from a 1 ns print step) took 14 min for four cycles. A 20 ns maximum step and the KLU solver cut it to 153 s.

Control-section comparison
   A ``>`` inside a ``let`` of an ngspice control section is read as a redirection and writes a file. Comparisons use ``gt`` and ``lt``.

Decode replica of odd length
   The first decode replica inverted nine times, so WLEN (CLK and the replica output) was never asserted and neither reads nor writes took place. Every read returned the latches' power-up value. One margin stage was removed, so the chain inverts eight times and WLEN is CLK with a delayed rise.

Write-margin trials from a metastable start
   Every write-margin trial began from an operating point in which all 16 cells of the row sat half-way between their states (Q and QB near 0.26 V at ff, 70 C), so VVDD sagged to about 0.56 V under 16 crowbar currents. With seed 20 at ff and reltol 1e-3 every trial of one polarity stopped with 'timestep too small' at vvdd 6.24 ns in, and the deck still printed a margin from the stopped trials. Each cell now starts from its stored data through ``.ic``, and a trial that does not reach 200 ns leaves the deck without a margin, so the post script fails. All 30 ff samples then ran at reltol 1e-3 and 1e-4 (worse polarity, mean minus 3 sigma 210.2 and 214.2 mV), and all 30 tt samples (118.2 and 119.4 mV). These figures come from the schematic cell, run outside the sign-off tool with the kit's mismatch libraries and seeds 1 to 30.

Clock stall under 21 registers
   The whole-macro deck stopped with 'timestep too small' 5.12 ns after a falling clock edge at sf, 0 C, naming node vref. With every node saved, the clock input buffer (a 0.3 um nMOS) was seen to take about 4 ns to pull its output from 0.6 to 0.2 V and then stall near 0.14 V under the clock inverters of 21 registers and the timing block. Each register made its own two phases from that slow edge, so both of its latches were partly open at once, and internal nodes were pushed to 0.646 V just before the solver failed. The new ``kea_clkbuf`` makes CK and CKB once for every register, with edges of 0.2 to 1.0 ns and 0.5 to 1.1 ns between the phases at sf and ss. The registers lost their local clock inverters, their keepers are now switched off while the input passes, and their unused complement output became the slave's storage node, which takes each register from 22 to 16 devices. A 6-cycle cut of the pattern deck then ran to its end at tt, ss, sf and fs at 0.6 V and at ff at 0.8 V with ``method=gear reltol=1e-4``, at 26 to 29 s of CPU a cycle (plain ngspice runs of the schematic). With reltol 1e-3 it still stopped at tt, ss and sf, about 2.3 ns after a rising edge, so sign-off runs at 1e-4.

Decode replica shorter than the decoder
   At sf the first decode replica raised WLEN 6.7 ns after the clock, while the last row select settled 7.4 to 7.7 ns after it, so a row line could pulse on the previous address. The replica now copies the register's slave gate and output stage with their real gate loads and has two more margin stages. WLEN then rises after the last row select has settled at every corner (sf 6.0 against 7.0 ns, ss 16.3 against 20.8 ns, fs 4.6 against 5.4 ns, tt 4.8 against 5.8 ns, ff at 0.8 V 1.3 against 1.5 ns), from the same plain ngspice runs.

Sense-amplifier kickback
   In the whole macro at tt, 0.6 V, the StrongARM's 2/0.5 um input pair pulled RBL from 0.62 to 0.45 V and VREF from 0.45 to 0.34 V within 2 ns of SAE rising, on a 0.15 V margin. On the new sense bench (16 comparators on one VREF, a real column on the measured RBL) the old design kicked 153 mV and misread one of four reads at tt, 0.6 V. Narrower inputs alone still kicked 80 to 90 mV at ff, 0.8 V, because the input pair's sources and drains swing the full supply when the tail switch closes. The clock switch of the StrongARM now sits above the input pair, split into one switch a branch, and the 0.3/1 um inputs have grounded sources, so they stay inverted and only their drains move. A dummy nMOS on each input, driven by the inverse of SAE, takes back the channel charge that the rising drains release. VREF is decoupled by a 1 pF MIM capacitor (``kea_vrefcap``). The largest kick on the sense bench is now 6.7 to 10.7 mV over the five corners at 0.6 and 0.8 V, and 30 mismatch samples each at ss, 0.6 V and ff, 0.8 V read a 50 mV input correctly (largest kick 9.7 and 21.8 mV, on a one-column cut of the bench). These figures come from plain ngspice runs of the schematic. The price is idle current: one comparator draws 2.8 nA at ff, 0.4 V, 70 C, about 45 nA for 16, against 8 nA for the old tail.

Standby over its limit
   The first standby run from a transient (a write and a read at 0.6 V, then the clock stopped and VDDA at 0.4 V, ff, 70 C) drew 436.8 nA, 412.1 nA from VDDA and 24.6 nA from VDDH, against 400 nA. The new comparators add about 45 nA over the old tail. The pMOS of the row drivers that are off at rest sit at the full VDS, and 16 rows of 1.2 um WWL and RWL drivers, 0.6 um header drivers and 0.3 um foot pre-drivers made up a large share. Their length went from 0.13 to 0.3 um, since a longer pMOS leaks less in this kit and none of them times a critical edge. The WWL and RWL change alone gave 401.5 nA, and all four 384.9 nA (360.2 nA from VDDA, 24.6 nA from VDDH). Access at ss, 0.6 V stayed at 113 ns with the first change. These figures come from ``signoff sim`` runs of the schematic at one corner.

Unwritten cells resolving mid-run
   After the clock repair the whole pattern still stopped at ss, 0.6 V (3.32 us, 'timestep too small') and at ff, 0.8 V (37.5 us), and swapping either the new comparator or the new row driver back in made the ss stop go away, so the stop moved with any change of the netlist. All node voltages of the ss run, saved up to the stop, showed 208 cells of the 13 rows not yet written sitting between their states (Q and QB near 0.29 V, or 0.23 and 0.34 V) and drifting apart, and stack nodes of the decoder and row drivers held at -0.14 V. The operating point had left every unwritten cell metastable, and the stop came as many of them regenerated at once. Every whole-macro deck now gives each cell a start state by ``.ic`` (the complement of the first checkerboard, so the first writes flip every cell), as a powered-up array always has one.

Stops after a rising edge at ff, 0.8 V
   With the cells' start data set, the 4-cycle cut of the pattern ran to its end at ss, 0.6 V, but at ff, 0.8 V it stopped 0.3 ns after a rising clock pin edge (2.5003 us, and 1.5003 us with a 20 ns step ceiling), as the whole-pattern run had at 37.5003 us. No node lay outside the rails at the stop. The stop went away with the old comparator, with the old row drivers, or with only the header and foot pre-driver pMOS back at 0.13 um, so it follows small netlist changes rather than one block. The same deck ran to 2.7 us at ff, 0.8 V with ``method=trap`` and to 3.8 us at ss, sf, tt and fs at 0.6 V, 134 to 156 s of CPU each, so sign-off runs with trapezoidal integration at reltol 1e-4. The cause inside the solver was not found, and a whole-macro run that stops still gives no figure.

SR output latches left metastable
   In the sign-off run with trapezoidal integration the pattern stopped at ss, 0.6 V (9.86 us) and sf, 0.6 V (47.5 us), and disturb stopped at ff, 0.6 V (0.511 us). All node voltages of the ss case, saved up to the stop, showed the SR output latch of column 8 at 0.12 and 0.44 V, regenerating at that instant. The first 16 cycles of the pattern are writes, so no read had set the output latches, and the operating point had left them between their states, as it had left the cells. Every whole-macro deck now starts each output latch with Q low by ``.ic``. On the schematic, disturb at ff, 0.6 V then ran to its end (16.25 us, no cell flipped, smallest hold 599.9 mV) and the pattern at sf, 0.6 V ran to its end with no bit wrong (smallest sense margin 167.6 mV, shortest write window 492.4 ns, 1,789 s of CPU). The pattern at ss, 0.6 V still stopped, at 8.005 us, 5 ns after a falling edge while the register masters switched, also with an ideal capacitor on VREF. These are plain ngspice runs of the schematic made before the supply-port repair below.

Supply port read as a parameter
   With the array moved out of the core, ``kea_core`` had 166 ports and VDDH came late in the list. Its level shifters then drew no current from VDDH in the standby run, and the test mux sat at 0.67 V in a transient at tt. A small deck reproduced the cause: from about the hundredth node of an instance line on, ngspice replaces a node whose name is also a parameter (``vddh``) by the parameter's value, and the port is left open. The supplies now lead the port list of ``kea_core`` and of its instance in every deck. Every run of the restructured core made before this change is void.

Stops on the extracted array
   With the extracted array in place, the pattern ran to its end at tt, 0.6 V with trapezoidal integration (no bit wrong, smallest sense margin 143.8 mV against 164.8 mV on the schematic array, shortest write window 493.9 ns, ``signoff sim`` at one corner). At ff, 0.8 V it stopped at 4.503 us, while all 16 cells of row 4 flipped at once on their floated supply, and standby at ff stopped at 1.007 us during its first write in the same way. Neither the maximum step (50 ns), the print step (0.5 ns), ``xmu=0.4`` (1.503 us) nor the sparse solver removed the stop. Gear at the same tolerances stopped at 2.500 us and 1.500 us (sparse solver), always 0.3 ns after a rising clock pin edge, when the pin crosses 0.39 V and the clock buffer starts to switch; with 2 ns pin edges it stopped 0.6 ns after the first edge, at the same pin voltage. The clock buffer alone with four registers ran through. A tighter charge tolerance carried the 6-cycle cut at ff, 0.8 V to its end (``chgtol=1e-15`` with twice the timepoints, ``chgtol=1e-16`` with 3.6 times), and so did backward Euler with five times the timepoints. The cause inside the solver was not found. These are plain ngspice runs of decks made by ``signoff sim``.

   Trapezoidal integration also stopped access at sf, 0.6 V (1.502 us, in the first write), and gear stopped it at ss (1.507 us), so neither method alone runs every bench. The access, unique, disturb and standby decks now set ``chgtol=1e-15``. With it, access ran through at ss (113.4 ns, 659 s of CPU against 329 s without) and at sf (47.6 ns, 582 s), disturb at ff and fs (no cell flipped, 734 s at ff), and standby at ff (389.1 nA, 364.4 nA from VDDA and 24.6 nA from VDDH). The unique deck took more than 30 minutes at tt with it, so its time-out was raised to 60 minutes. The pattern keeps the default charge tolerance, because twice its cost does not fit the CI budget, and stands pending where it stops. These figures come from ``signoff sim`` at one corner on the extracted array.

   In the sign-off run with the longer access and pull-up devices of the cell (see the write-margin entry), the pattern at ff, 0.8 V ran to its end, and it stopped at ss, 0.6 V (8.005 us, the same instant as on the schematic array, so the cause lies in the periphery) and at sf, 0.6 V (52.53 us). Every other whole-macro run reached its end.

Pattern run time over its budget
   In the clean-clone sign-off run (8 runs side by side on 8 cores, trapezoidal integration, reltol 1e-4, 100 ns step ceiling) a whole 64-cycle pattern took 26 to 32 minutes from deck to log: tt 28 and 29, ff 27 and 28, fs 27 and 26, sf 30 (0.8 V) and ss 32 (0.8 V) minutes at 0.6 and 0.8 V. That is about twice the 15-minute budget. The clock repair took 126 devices out of the registers, and the wider step ceiling saved about 10% of the Newton iterations (5,663 against 6,175 for a 6-cycle cut at tt), but device evaluation of about 4,500 PSP instances still sets the cost of every timepoint. The whole sign-off run took 58 minutes.

   In the clean-clone sign-off run of commit 9b5a0d1 (72 minutes on 8 cores) the pattern runs that reached their end took 1,474 to 1,895 s of analysis time each (tt, 0.6 V 1,581 s with 11,534 timepoints), unique 1,728 s, access 533 and 488 s, and disturb 602 and 654 s, still above the 15-minute budget for a pattern run and the 60-minute CI budget.

   An 8-cycle cut of the pattern at tt, 0.6 V (schematic, plain ngspice) took 306 s, of which about 100 s went to the operating point, with 1,177 accepted and 304 rejected timepoints and 4.8 Newton iterations a timepoint. Gear at reltol 3e-4 took 245 s against 271 s for the transient part, trapezoidal integration at 3e-4 stopped at 3.5 us, and both methods at 1e-3 stopped at 0.512 us, as the header of the first write turned off. A 1.2 kOhm poly resistor in series with the VREF capacitor changed neither the stops nor the cost (277 s), and a shunt capacitor on every node (``cshunt``) left the operating point singular. The whole pattern at tt, 0.6 V on the extracted array with ``chgtol=1e-15`` ran to its end with no bit wrong (smallest sense margin 143.9 mV) in 3,858 s of analysis time and 28,086 timepoints, against about 28 minutes with the default charge tolerance, so the pattern keeps the default.

Register keepers with floating middle nodes (open)
   The pattern at ss, 0.6 V on the extracted array stopped at 8.005 us, 5.2 ns after a falling edge at which all four address bits and all 16 data bits changed. All node voltages saved from 7.95 us to the stop showed the master outputs of the 11 registers whose input fell rising from 0.08 to 0.50 V in the last accepted step, while the middle node of each master keeper (between the pMOS gated by the master output and the pMOS gated by CKB) floated up to 0.67 V, above VDDA, and the middle nodes of the slave keepers sat at 0.44 to 0.72 V. A clocked keeper inverter leaves its middle node floating whenever both of its devices are off, and the gate coupling of the switching master output drives it past the rail. Saved node voltages of the stop at sf, 0.6 V (52.53 us, during a read) showed the same in the decoder NANDs (stack nodes at -0.15 to -0.21 V) and the row-driver NANDs (-0.08 V), with trapezoidal ringing of 0.4 mV on R1 and R2.

   Both keepers were then built as an inverter and a transmission gate, as in the usual static register, which leaves no node of the register floating at the same 16 devices. The deck of the ss stop then ran past 8.005 us to its end at 8.012 us, with 6,087 Newton iterations against 14,634 up to the stop. With that register the whole pattern stopped elsewhere instead: at ss, 0.6 V at 16.713 us (213 ns into the first read, after one 108 ns step), at sf, 0.6 V at 30.598 us, and at tt, 0.5 V at 5.005 us (4.6 ns after a rising edge in a write), where the present register runs through. With ``chgtol=1e-15`` the ss run stopped at 17.697 us. One trial of the pins bench at tt stopped at the clock edge as well. The tt, 0.5 V stop stayed with the old replica load, and with the old register the same deck ran past it to 6.2 us, where it was cut, so it follows the register. The register keeps its clocked keepers, and the pattern at ss and sf, 0.6 V stays pending. These runs were made with ``signoff sim`` at one corner, or with plain ngspice on its decks, on the extracted array.

Crossings of the operating ranges
   Each block's shortest bench was run once outside CI at the crossings that the operating ranges allow, on the schematic with gear integration. No block stopped working there. The figures are given in the table below, each as the block's bench prints it, with the row's statistic where the row has samples.

   .. list-table::
      :header-rows: 1

      * - Bench
        - ss, 0 C, VDDH 1.32 V
        - ff, 70 C, VDDA 0.6 V, VDDH 1.08 V
      * - hold_snm (mV)
        - 123.6
        - 110.6
      * - write_margin (mV)
        - 85.7
        - 232.1
      * - read_ratio (dB)
        - 137.9
        - 126.1
      * - lshift delay (ns)
        - 70.7
        - 3.1
      * - sense kick (mV)
        - 7.2
        - 6.7
      * - sense_margin (mV)
        - 167.3
        - 168.2
      * - pins setup and hold (ns)
        - 6.3 and 0.22
        - 0.94 and 0.20

   With the MIM capacitor at its own worst corners against the transistors' (best-case capacitance at ss, worst-case at ff), the largest kick was 6.7 and 7.1 mV and the sense margin 168.5 and 167.3 mV. The lowest sense-timing ratio, mean minus 3 sigma, was 1.90 at ss with best-case capacitance, against 1.5. The level shifter at ss, 0 C, VDDH 1.32 V is the slowest block, with one sample alone at 65 ns, inside the 100 ns share of the access budget.

Write margin at ss, 0 C
   The first drawn cell, with 0.36/0.13 um access devices and 0.15/0.13 um pull-ups, reached 56.1 mV at ss against 60 mV on 30 samples. At 0 C the access device sinks too little current to pull the floated row supply and the high node down within the write, and the rising WWL first lifts the floated supply 50 to 70 mV above VDDA. In one extracted sample Q reached the bitline level early, and the flip then waited on QB, which its pull-up raises from VVDD with only the bitline level on its gate. Two properties of the sg13_lv devices set the fix. A 0.36 um nMOS of 0.16 um length carries 2.5 times the current of a 0.13 um one at ss, 0 C with 0.5 V on the gate, and leaks 82% more at ff, 0.4 V, 70 C (321 against 176 pA). A 0.15 um pMOS carries more current at lengths of 0.15 to 0.4 um than at 0.13 um at ss, 0 C, and less only from about 0.5 um, while its leakage at ff, 0.4 V, 70 C falls with length to a quarter at 0.6 um (53 against 200 pA). A longer pull-up alone therefore lowered the margin, to 75.9, 75.7 and 73.0 mV at 0.2, 0.25 and 0.4 um against 83.5 mV (schematic with 16.5 fF on VVDD, 12 samples). The access devices are now 0.36/0.16 um and the pull-ups 0.15/0.6 um, whose lower leakage pays for the longer access: one cell leaks 734.0 pA at ff, 0.4 V, 70 C against 736.0 pA (mean of both data), and on the schematic the margin is 109.7 mV at ss and 127.0 mV at sf (12 samples). The wide pull-up gates make the core 0.06 um longer, so the read buffer, the read stack and their bitlines moved right inside the same pitch, and the read stack moved up to clear the substrate tap. The row supply runs at the top of the cell, away from WWL, and the qb gate is contacted above its pull-up instead of under WWL. The drawn cell gives 98.8 mV at ss, 114.8 mV at sf and 169.6 mV and above at tt, ff and fs, hold margins of 102.5 mV (fs) and above at 0.4 V, and read ratios of 128.6 dB (ff) and 131.5 dB (fs), each on 30 samples from ``signoff sim``.

Sense-timing ratio with a skewed spread (open)
   In the sign-off run the ratio of the RWL-to-SAE time over the time the accessed cell takes to pull RBL 50 mV below VREF was 1.95 or more in every one of the 150 samples, but its mean minus 3 sigma was 0.53 at ss and 0.79 at sf against 1.5 (ss: mean 4.06, sigma 1.17, samples from 2.38 to 6.98). A cell's read current spreads log-normally under mismatch, so the ratio spreads upward with a coefficient of variation near 0.3, and mean minus 3 sigma is then only about a tenth of the mean. Scaling the replica's delay scales mean and sigma together, so the figure grows only in proportion to the SAE delay, which the 500 ns read window bounds. Three attempts were made at ss, 0.6 V, each on 30 samples of replica and cell mismatch (``signoff sim`` of the sense-margin bench, extracted cell, schematic periphery):

   .. list-table::
      :header-rows: 1

      * - Replica
        - Mean
        - Sigma
        - Mean minus 3 sigma
        - CLK to SAE, mean and largest (ns)
      * - 4 stacks a row, 8.5 um MIM load (sign-off run)
        - 4.06
        - 1.17
        - 0.53
        - 96.6 and 117.4
      * - 4 stacks a row, 16.2 um MIM load
        - 9.39
        - 2.80
        - 0.85
        - 172.5 and 206.6
      * - 4 stacks a row, 24 um MIM load
        - 17.54
        - 5.40
        - 1.35
        - 288.3 and 342.5
      * - 3 stacks a row, 24 um MIM load
        - 22.01
        - 7.03
        - 0.92
        - 347.3 and 408.4

   With three stacks the replica's own spread added to the cell's, so the figure fell although the mean rose. The 24 um load met the row at tt (5.28), ff (5.30) and sf (2.86) on the same bench, with the weakest of the 30 cells at ss still given 9.9 times its development time before SAE, but it tripled access at ss, 0.6 V (302.1 ns against 113.6 ns) and raised the read energy at tt from 0.90 to 1.20 pJ (both with the trial register of the entry above). In the whole macro on the extracted array it also made runs stop that had reached their end with the 8.5 um load: the pattern at tt, 0.6 V at 16.548 us, unique at 18.551 us and access at ss, 0.6 V at 3.675 us (``signoff sim`` at one corner, 'timestep too small'). The 24 um runs of the sense-margin bench had its read extended from 280 to 480 ns after the clock edge, since SAE came later than the bench allowed. The replica therefore keeps its 8.5 um load, and the row stands as unmet at ss and sf.

Pin timing search too coarse
   The pins bench finds the setup and hold of a data pin by bisection. With seven steps of about 1.1 ns, all 10 mismatch samples at tt gave the same slack in the sign-off run, so the sign-off tool could not see mismatch act and gave no figure. The search now takes 14 steps and ends within 8.5 ps. Trials so close to the capture boundary leave a register near its metastable point, and with the trial register one of them stopped at the clock edge, so the bench sets ``chgtol=1e-15``. On 10 samples a corner the setup then ranged from 0.76 ns (ff) to 5.40 ns (ss) and the hold from -2.03 to 0.08 ns, and the slacks, mean minus 3 sigma, were 493.9 ns (setup, ss) and 499.9 ns (hold, ff and ss) or more (``signoff sim`` at each corner, schematic blocks).

Sense decision turned by the time step (open)
   In the whole macro at tt, 0.6 V with ``reltol=1e-3 chgtol=1e-15``, 17 reads of 0xFFFF came back wrong. In one column RBL stayed at 0.584 V against VREF at 0.45 V, yet OUTR led OUTV by 13 mV 28 ns after the clock edge and OUTV overtook it by 30 ns. With reltol 1e-4, and with gear at 1e-3, the read was right, but the outputs were within 3 mV of each other at 28 ns.

   The cause was found on a one-comparator cut of the sense bench (ideal RBL and VREF sources, 70 fF on SAE for the other comparators, Q starting high). Between reads the sources of the regenerative nMOS (SR and SV) sit near VDDA, and SAE lifts them to 0.69 V at ss, 0 C through the 2 um switches. When SAE rises they fall about 0.45 V before the regenerative nMOS conduct, and the node of the larger input falls up to 100 mV faster. This difference is the comparator's pre-amplification, but the gate-source capacitance of each regenerative nMOS, whose gate is the opposite output, couples it into the wrong output. The outputs therefore first part the wrong way and cross over when the regenerative pair turns on, so the decision changes sign once and the step control decides whether the crossing is kept. On the cut with a 20 ns step ceiling at tt, 0.6 V and a 134 mV input, OUTR - OUTV 1 ns after SAE was 6.0 mV the wrong way at reltol 1e-4 and 6.2 mV the right way at reltol 1e-3 with ``chgtol=1e-15``, although the cut's decision stayed right at both. With a 50 mV input the cut gave 10 mV the wrong way 5 ns after SAE crosses VDDA/2 at ss, 0.6 V, and with 134 mV at tt it gave 5.8 mV the wrong way 1 ns after. The sense bench itself gives -5.4 mV for the new figure ``early_mv`` at ss, 0.6 V (``signoff sim`` at one corner, schematic).

   The new project row sense_early asks for 40 mV toward the right side 5 ns after SAE crosses VDDA/2, mean minus 3 sigma over 30 samples at every corner, 0.6 V. The regenerative pair's offset sigma is about 12.5 mV by the kit's mismatch coefficients (3.9 mV um for the 1/0.3 um nMOS, 2.2 mV um for the 0.6/0.3 um pMOS), and 40 mV is its 3 sigma.

   The following variants were tried on the cut. Idle current is one comparator at ff, 0.4 V, 70 C, and the samples are seeds of the kit's mismatch libraries at ss, 0.6 V with a 50 mV input of either sign (plain ngspice, schematic, trapezoidal integration at reltol 1e-4).

   .. list-table::
      :header-rows: 1

      * - Variant
        - Idle (nA)
        - 5 ns after SAE, no mismatch, ss (mV)
        - Wrong or undecided about 35 ns after SAE, ss samples
      * - Present comparator
        - 4.36
        - -10.1 (wrong way, positive input only)
        - 0 of 40
      * - Reset pMOS on SR and SV
        - 4.51
        - -10.1 and -11.2 (wrong way)
        - not run
      * - Switches above the regenerative nMOS, which sit on the input drains, inverters and a NOR latch on the outputs
        - 3.48
        - 15.5 and 19.1
        - 13 of 60
      * - Present comparator with a 1/0.3 um dummy from each output to SR or SV
        - 4.36
        - 3.9 and 7.2
        - 2 of 40
      * - Dummies, inverters and NOR latch, 2 um switches
        - 4.56
        - not run
        - 1 of 28
      * - Dummies, inverters and NOR latch, 1 um switches
        - 3.43
        - not run
        - 4 of 40
      * - Dummies, 0.6/1 um inputs
        - 4.37
        - 3.2 and 8.7
        - 3 of 28
      * - Dummies, inverters and NOR latch, 1 um switches, 0.6/1 um inputs
        - not run
        - not run
        - 6 of 28

   Moving the switches above the regenerative pair removed the wrong-way start at every corner and cut the idle current by a fifth, but it also removed the pre-amplification, so the latch's own mismatch decided a 50 mV read. The dummies cancel the coupling and keep the sign right from the start, but their load doubled the decision time at ss, and samples with Q starting high did not resolve within the read. The inverters removed a pull of a few mV toward the previous read, which the NAND latch's gates fed back into the outputs. None of these met the row without raising the idle current or losing reads, so the comparator is unchanged and the row stands unmet at ss.

   The first mismatch samples of the row on the sense bench (``signoff sim`` at 0.6 V, schematic, seeds 1 to 4, cut short) gave 84.8, 31.2, 114.2 and 69.8 mV at sf, but 56.9, -322.4, 2.4 and -34.0 mV at fs, where samples 2 and 4 misread the small stored-0 read. That read reaches SAE with RBL only about 30 mV above VREF (29.8 mV at tt without mismatch), not 50 mV, since RBL falls about 20 mV from its set level before SAE (the cause was not traced). The sense_reads row runs without mismatch and does not show this.

   The sense bench's decisions and kick do not depend on the tolerance, because its 20 ps print step caps the time step (default ceiling). The table gives the bench at 0.6 V from ``signoff sim`` at one corner (reltol 1e-4) and plain ngspice on the same deck with reltol 1e-3, schematic, trapezoidal integration.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Decisions A to D, reltol 1e-4 and 1e-3
        - Kick (mV), 1e-4 and 1e-3
        - Early (mV), 1e-4 and 1e-3
        - Decision at 50 mV (ns), 1e-4 and 1e-3
      * - tt
        - 0101 and 0101
        - 5.79 and 5.79
        - 66.15 and 66.15
        - 6.90 and 6.90
      * - ss
        - 0101 and 0101
        - 5.82 and 5.81
        - -5.39 and -5.39
        - 20.31 and 20.31
      * - ff
        - 0101 and 0101
        - 5.49 and 5.49
        - 580.93 and 580.93
        - 3.14 and 3.14
      * - sf
        - 0101 and 0101
        - 5.42 and 5.42
        - 89.52 and 89.52
        - 7.09 and 7.09
      * - fs
        - 0101 and 0101
        - 6.23 and 6.23
        - 109.40 and 109.41
        - 5.84 and 5.84

   Every read was right (Q of 0, 1, 0, 1) at both tolerances. The agreement says nothing of the whole macro, whose step ceiling is 100 ns, so the pattern at both tolerances with this comparator remains to be run.

Read stack of four times the gate area
   The sense-timing ratio follows one cell's read current, and with 0.3/0.13 um stack devices that current spread with a coefficient of variation of 0.25 at ss, 0 C and 0.12 at ff, 70 C (200 single stacks with both gates at 0.6 V and 0.55 V on the drain, plain ngspice runs of the schematic with the kit's mismatch libraries). Every shape of four times the gate area tried (six shapes from 0.15/1.04 to 0.6/0.26 um) spread by only 0.056 to 0.071 at ss and 0.031 to 0.042 at ff, far less than the halving that the threshold term alone predicts, which points to the steep dependence of the current on channel length near 0.13 um, where the kit's reverse short-channel effect acts. Both stack devices are now 0.17/0.92 um, the shape of that area that stays nearest the old current over the corners, as the table below gives for one stack and for the foot lift of 20 conducting stacks on the 3 um foot nMOS (plain ngspice runs of the schematic without mismatch).

   .. list-table::
      :header-rows: 1

      * - Corner
        - 0.3/0.13 um stack (uA)
        - 0.17/0.92 um stack (uA)
        - Ratio
        - Foot lift, old and new (mV)
      * - ss, 0 C
        - 0.615
        - 1.10
        - 1.79
        - 23.1 and 53.0
      * - sf, 0 C
        - 1.07
        - 1.48
        - 1.38
        - 29.8 and 54.1
      * - tt, 27 C
        - 2.03
        - 1.90
        - 0.94
        - 39.7 and 50.7
      * - fs, 70 C
        - 3.64
        - 2.25
        - 0.62
        - not run
      * - ff, 70 C
        - 4.96
        - 2.71
        - 0.55
        - 59.2 and 46.1

   The foot lift stays below the old worst case (59.2 mV at ff), so the foot nMOS and the RWL drivers keep their sizes. The long stack leaks more with a gate at 0 V (2.9 nA against 0.19 nA at ff, 70 C, 0.6 V across the stack), which only the accessed cell of a read of 0 sees, because unaccessed stacks sit between a precharged RBL and a foot at VDDA. The replica's stacks copy the new devices and its 8.5 um MIM load is kept, since the stack current at tt is within 6% of the old one. At ss the faster stack shortens CLK to SAE from 96.6 to 75.6 ns (mean of 30 samples).

   The long channels are drawn side by side along the nMOS row, with the diffusion widened to 0.30 um only under the two end contacts. The cell pitch grows from 5.40 x 2.70 um to 7.04 x 2.70 um (19.01 against 14.58 um2), and the array tiler takes the new pitch with the port positions unchanged. The row wire loads of the sense-margin testbench were scaled from the extracted array of the new pitch (rwl0 28.7, foot0 14.4, vvdd0 20.2 and wwl0 27.5 fF). Both cell and array are DRC clean and match their schematics in the ``signoff run`` of the array configuration.

   The figures below come from ``signoff sim`` at one corner (30 samples where the row has them) on the extracted cell or the extracted array with the schematic periphery, and from the array configuration's ``signoff run`` for the array read ratio.

   .. list-table::
      :header-rows: 1

      * - Row
        - Corner
        - Figure
        - Limit
        - Netlist
      * - sense_timing (mean, sigma)
        - ss, 0.6 V
        - 3.14 (4.75, 0.54)
        - at least 1.5
        - extracted cell
      * - sense_timing (mean, sigma)
        - sf, 0.6 V
        - 2.90 (3.63, 0.25)
        - at least 1.5
        - extracted cell
      * - sense_timing (mean, sigma)
        - tt, 0.6 V
        - 3.38 (3.93, 0.18)
        - at least 1.5
        - extracted cell
      * - sense_timing (mean, sigma)
        - ff, 0.6 V
        - 2.80 (3.19, 0.13)
        - at least 1.5
        - extracted cell
      * - sense_timing (mean, sigma)
        - fs, 0.6 V
        - 3.68 (4.25, 0.19)
        - at least 1.5
        - extracted cell
      * - sense_margin
        - ss, sf, tt, ff, fs at 0.6 V
        - 161.5 to 162.4 mV
        - at least 50 mV
        - extracted cell
      * - hold_snm
        - fs, 0.4 V
        - 99.2 mV
        - at least 40 mV
        - extracted cell
      * - write_margin
        - ss, 0.6 V
        - 92.1 mV
        - at least 60 mV
        - extracted cell
      * - read_ratio
        - ff, 0.6 V
        - 127.8 dB
        - at least 33.98 dB
        - extracted cell
      * - array read_ratio
        - ff and fs, 0.6 V
        - 127.4 and 132.0 dB
        - at least 33.98 dB
        - extracted array
      * - access
        - ss, 0.6 V
        - 92.3 ns
        - at most 500 ns
        - extracted array
      * - access
        - sf, 0.6 V
        - 39.9 ns
        - at most 500 ns
        - extracted array
      * - read_energy
        - tt, 0.6 V
        - 0.588 pJ
        - at most 2 pJ
        - extracted array
      * - standby
        - ff, 0.4 V, 70 C
        - 388.6 nA
        - at most 400 nA
        - extracted array

   Against the previous drawn cell, hold_snm at fs fell from 102.5 to 99.2 mV and write_margin at ss from 98.8 to 92.1 mV, while access at ss went from 113.6 to 92.3 ns and the read energy from 0.90 to 0.588 pJ.

   The other read_energy and standby corners, write_margin and hold_snm at their other corners, and the whole-macro pattern, unique and disturb runs were not made with the new stack. The standby figure comes from a run without mismatch, and no standby run with mismatch was made.

   This is the first attempt of a new round at the sense-timing row, after the three replica attempts of the entry above. On these runs the row is met at all five corners, the lowest figure being 2.80 at ff.

Standby current by block (open)
   Standby met its limit by 2.9% on one nominal run (388.6 nA at ff, 0.4 V, 70 C), and mismatch samples of the same deck drew 418 to 428 nA in an earlier run. To see where the current goes, the standby deck that ``signoff sim`` wrote at ff (extracted array, schematic periphery, before the larger read stack) was run again with plain ngspice, and the drain current of every transistor was read at the last time point with ``show all : ids``. Each path from VDDA to ground was counted at the device that touches the supply. The sum of these estimates is 411 nA against 364 nA measured from VDDA, so the table overstates each share by about a tenth.

   .. list-table::
      :header-rows: 1

      * - Block
        - Estimate (nA)
        - Path
      * - write drivers (16)
        - 91.6
        - the bitline pMOS hold WBL and WBLB at VDDA, and the access device on the low side of every cell leaks into it
      * - comparators (16)
        - 88.5
        - reset pMOS, regenerative nMOS and the off 2 um enable switch over an input that conducts, about 1 nA a branch, and the SAE inverter
      * - cell cores through the row headers
        - 58.3
        - off pull-down and pull-up of every cell
      * - row drivers without headers (16)
        - 49.3
        - 30 nA of it through the off 3 um foot nMOS of every row
      * - read-buffer inverters of the cells
        - 49.2
        - the off device of each buffer
      * - decoder, registers, timing, input and clock buffers, precharge
        - 71.1
        - many small paths
      * - level shifters and test mux, from VDDH
        - 24.0
        - off devices at 1.32 V

   About half of the current is the cells' own (write access, cores and read buffers), and the comparators are the largest share of the periphery. A two-high foot pull-down of 6 um devices, sized to sink the read current as the single 3 um device does, lowered the nominal standby only to 385.5 nA (``signoff sim`` at ff, 0.4 V), because the doubled width takes back most of what the stack saves at 0.4 V. It cost four times the gate area and was not kept. The comparator's idle path and a longer pull-up in the read buffer are the next candidates.

Stops reproduced by the address-flip bench
   The flips bench writes and reads words 7, 8, 15 and 0, so every address bit and all 20 address and data registers switch at the falling edges at which the pattern stopped at ss, 0.6 V. Before the larger read stack it stopped at 1.00524 us, 5.24 ns after the falling edge that launches address 8, the same offset from the edge as the pattern's stop at 8.00524 us, after about 2.5 minutes of CPU. A PSP build that prints diverging terminals (diagnosis only) named the same devices as in the pattern: the slave-keeper nMOS of the odd data registers, whose middle node reached about 4,200 V in one Newton attempt. The same deck with the following settings ran past the stop to 2.2 us (plain ngspice on the deck of ``signoff sim``, trapezoidal unless named).

   .. list-table::
      :header-rows: 1

      * - Setting, reltol 1e-4
        - ss, 0.6 V, to 2.2 us
        - tt, 0.6 V, whole bench (8.25 us)
      * - trapezoidal, as in sign-off
        - stops at 1.00524 us
        - 7,276 iterations, 330 s
      * - ``chgtol=1e-15``
        - passes, 3,163 iterations
        - not run
      * - ``trtol=1``
        - passes, 2,877 iterations
        - 12,723 iterations, 525 s
      * - gear
        - passes, 2,120 iterations
        - 9,062 iterations, 398 s

   Gear also ran the bench to its end at ff, 0.8 V (8,877 iterations), where gear had stopped after rising clock edges on earlier netlists. The tighter truncation error of ``trtol=1`` costs 1.75 times the iterations at tt and does not fit the CI time, so gear is the candidate, judged on every whole-macro deck at every corner.

Replica term of the behavioural model
   The model first took the replica delay as the replica load times its trip swing over the replica current, with the current taken with RWL0 at VDDA and FOOT0 at 0 V. It came out 35 to 45% below the replica time of the read-path deck at every corner (4.87 against 8.25 ns at tt, 0.6 V, 17.07 against 25.86 ns at ss, 1.86 against 3.41 ns at ff, 7.72 against 12.29 ns at sf and 3.13 against 5.66 ns at fs; ``signoff sim`` of the model bench at each corner, extracted array and bit cell, schematic periphery), while the model's access error stayed between 7.1 and 11.2%.

   The two causes were then simulated apart. With the current taken at the DC bias of a read, RWL0 at VDDA and FOOT0 at the lift that the row's 16 conducting cells and the replica's four stacks give through the foot driver (50.2 mV at tt), the term rose to 7.36 ns against 9.11 ns in the slowest read of the whole-macro run, still 19.2% low (``signoff sim signoff/kea_lowrail.toml model --corner tt -j 1`` on commit 19382de, model against the whole macro on the extracted array). In the same run RBLR fell at 40.0 mV/ns during the read of 0xFFFF, against 39.8 mV/ns from the DC current and the replica load, so the rest was time before the stacks conduct. RWL is still rising after VDDA/2, and in the first read after a write FOOT falls after RWL (next entry).

   The model now adds a start term T_START from the decode deck, which reads row 0 after a write of row 15. It runs from RWL0 at VDDA/2 to the later of RWL0 at 90% of VDDA and FOOT0 falling through VDDA/2. The weak cell starts with the replica, so the model's sense margin keeps the discharge alone. The replica term then lies within 14% of the whole-macro run at every corner (entry on the model against the transistors).

FOOT after RWL in the first read after a write (open)
   In the first read after a write, FOOT of the read row falls after its RWL has passed VDDA/2, against the order of the architecture (FOOT down before RWL rises). In the whole-macro runs of the model bench the lag is 1.68 ns at tt, 4.80 ns at ss, 0.17 ns at ff and 4.73 ns at sf, while FOOT leads by 0.31 ns at fs and by 0.67 to 2.67 ns in every read after a read (runs of the next entry). No bit is read wrong, because the accessed stacks see FOOT at VDDA and draw nothing until it falls, but the replica starts late. The same row with the same data takes 1.55 ns longer to the trip than in a read after a read at tt (9.11 against 7.56 ns), 4.39 ns at ss and 4.66 ns at sf.

   The registered WE falls slowly under its load of 16 write-driver gates, the timing block and 112.6 um of wire. In the decode deck at tt it reached VDDA/2 about 6.5 ns after the clock pin and still sat at about 0.14 V when R2 rose 11.3 ns after the pin. The pMOS of R1's NOR that WE drives is then weak, so R1 rises 1.5 ns after R2 (33.4 against 31.8 ns), where after a read it leads by 0.6 ns. These figures come from plain ngspice runs of the model's decode deck at tt with R1, R2 and WE saved, started once after a read and once after a write (schematic periphery, extracted bit cell). The timing block is unchanged. Qualifying R1 with WEB, as R2 is, or buffering the registered WE should restore the order, but neither was simulated. The model takes its decode deck after a write, so its start term covers the lag.

Behavioural model against the transistors
   The model's access time is the sum of four terms, each from its own block deck at the corner: the decode deck (clock pin to RWL0 and FOOT0 in a read of row 0 after a write of row 15), the replica deck (trip level from a DC sweep, loads as charge over swing, and the replica and cell currents at the DC bias of a read), the comparator deck (16 comparators fired by RBLR falling at the model's own rate) and the shifter deck (two level shifters driven by their latches). The replica term is the start term plus the replica load times its trip swing over the DC replica current. The transistor figures are the spans of the same events in the whole-macro access run, the slowest of its three reads for each term. Both come from ``signoff sim signoff/kea_lowrail.toml model --corner C -j 1`` on commit c8d285b, one run a corner at 0.6 V. The block decks simulate the schematic periphery with the extracted bit cell, and the whole-macro run the schematic periphery with the extracted array.

   The table below gives each term as model / transistors.

   .. list-table::
      :header-rows: 1

      * - Term, ns
        - tt
        - ss
        - ff
        - sf
        - fs
      * - decode (CLK pin to RWL at VDDA/2)
        - 14.93 / 15.25
        - 51.14 / 51.42
        - 6.50 / 6.76
        - 18.54 / 18.71
        - 13.52 / 13.86
      * - start (model only)
        - 1.39
        - 3.09
        - 1.46
        - 3.70
        - 2.14
      * - discharge (model only)
        - 7.36
        - 15.72
        - 4.34
        - 8.79
        - 6.53
      * - replica (RWL at VDDA/2 to the trip)
        - 8.74 / 9.11
        - 18.81 / 19.20
        - 5.80 / 5.10
        - 12.48 / 13.16
        - 8.67 / 7.72
      * - replica error, model_replica row
        - 4.0%
        - 2.0%
        - 13.8%
        - 5.1%
        - 12.4%
      * - sense (trip to the last latch output)
        - 15.90 / 15.18
        - 50.67 / 46.56
        - 6.25 / 6.10
        - 19.05 / 17.44
        - 14.05 / 13.72
      * - shift (latch output to pin)
        - 1.94 / 2.00
        - 6.65 / 6.75
        - 1.19 / 1.19
        - 2.41 / 2.44
        - 2.05 / 2.05
      * - access (CLK pin to Q)
        - 41.52 / 39.49
        - 127.27 / 115.77
        - 19.74 / 18.64
        - 52.49 / 47.24
        - 38.30 / 36.59
      * - access error, model_access row
        - 5.1%
        - 9.9%
        - 5.9%
        - 11.1%
        - 4.7%
      * - CPU time of the run
        - 523 s
        - 556 s
        - 499 s
        - 512 s
        - 584 s

   Every row holds its 15% at every corner. The replica term runs high at ff and fs, where RWL rather than FOOT sets the start and the stacks reach most of their current before RWL is at 90% of VDDA. It runs low at tt, ss and sf, where FOOT falls later in the whole macro than in the decode deck (4.80 against 3.09 ns after RWL at ss). The model's access time stays above the transistors' at every corner. The access figure of the whole-macro run counts only reads that follow a read, while the model's start is that of a read after a write, and at ss and sf the comparator deck's sense term also exceeds the whole macro's (50.67 against 46.56 ns at ss). The whole-macro access run takes 436 to 505 s of analysis of each run (459 s at tt). The model's nominal sense margin at 0.6 V, with the replica current at the lifted foot, is 2.90 at tt, 3.10 at ss, 2.70 at ff, 2.45 at sf and 3.34 at fs (same runs). The model_margin row with 30 samples was not rerun.

Measure results hiding their nodes
   The first read-path deck named its measure results after the nodes they measured (``let sq0 = -1`` before ``meas tran sq0 when v(sq0)=...``). The vector then hid the node, every latch measure ran on a constant and failed with 'out of interval', and the bench stopped. The results now carry a ``t_`` prefix.

Model sense margin (open)
   The model_margin row misses its 1.5 at tt and ss, 0.6 V (``signoff sim`` of the model_margin bench with 30 samples at each corner, extracted bit cell, schematic periphery). At tt the 30 ratios run from 1.60 to 4.59, mean 2.61 and sigma 0.63, so mean minus 3 sigma is 0.71. At ss they run from 1.39 to 6.37, mean 2.83 and sigma 1.06, giving -0.36, and two samples (1.39 and 1.45) fall below 1.5 on their own. Both currents are sub-threshold and spread log-normally, so a few strong replicas and weak cells stretch sigma far more than they lower the mean. The sense_timing row shows the same at ss and sf on its own bench. The replica keeps its 8.5 um load for the reasons given under the sense-timing ratio, and the row stands as unmet.

Register keepers with their clock devices at the rails
   With the larger read stack merged, the address-flip bench at ss, 0.6 V ran to its end with trapezoidal integration (no bit wrong, smallest sense margin 153.3 mV, shortest write window 480.1 ns), while gear stopped it at 0.50689 us, where a PSP build that prints diverging terminals (diagnosis only) named the storage nodes of cell r15c8. Gear was therefore not taken. The whole pattern at ss, 0.6 V still stopped at 8.00524 us, the same instant as before, in the data registers' slave keepers (``signoff sim`` at ss, extracted array). In each clocked keeper the clock device sat next to the storage node and the data device at the rail, so while the latch held a 1 the stack node was reached only through an nMOS passing a high level, a node of almost no conductance. Both keepers now put their clock devices at the rails and their data devices at the storage node, so that the conducting clock device ties each stack node to its rail while the latch holds. The device count is unchanged. The same pattern deck then ran past the stop to 20 us, where it was cut (plain ngspice on the deck of ``signoff sim``, 634 s of analysis). Every whole-macro deck at every corner is judged on the next sign-off run.

   In the clean-clone sign-off run of commit 8eed0cc (95 minutes on 8 cores), the pattern at sf, 0.6 V ran to its end for the first time (no bit wrong, smallest sense margin 154.2 mV), and so did every other whole-macro run except the pattern at ss, which stopped at 49.579 us (0.6 V) and 34.000 us (0.8 V), and the stretch pattern at tt, 0.5 V (53.077 us), each with a NaN solution. One trial of the pin-timing bench, which uses the same register, stopped at sf, 0.6 V (sample 9, 0.161 us), so setup_pins and hold_pins gave no value although they were met with the earlier keeper order. The keeper change is the first remedy judged on every whole-macro deck, and the bench's stopped trial and the ss stops are still open. Gear in the pins bench carried the stopped trial at sf, but stopped sample 9 at ss at 0.225 us instead (``signoff sim`` at every corner, 10 samples), so the bench keeps trapezoidal integration.

Pin-timing trials stopped by the charge tolerance
   With the keepers' clock devices at the rails, one trial of the pins bench stopped with 'timestep too small' at sf, 0.6 V (sample 9, 0.161 us, the 13th bisection trial), so setup_pins and hold_pins gave no value in the sign-off run of commit 8eed0cc. A PSP build that prints diverging terminals (diagnosis only) named the hold register first (its slave keeper and master nodes, near 11.9 kV and 6.6 kV), then the data registers. Without ``chgtol=1e-15`` sample 9 ran through, but sample 7 at sf then stopped at 0.157 us. A step ceiling of 0.2 ns or 0.5 ns carried both samples (sample 7 setup slack 497.69 and 497.71 ns, sample 9 setup slack 497.96 ns and hold slack 500.22 ns), and so did a shunt resistance, ``trtol=1`` or the sparse solver on sample 9 alone. The bench now runs each trial with a 0.5 ns ceiling and the default charge tolerance. Weak ratioed keepers were not taken, because a long nMOS leaks more than a short one in this kit (0.15/1 um draws 3.0 nA against 0.17 nA for 0.15/0.13 um at ff, 0.4 V, 70 C).

   With the ceiling, every trial of 10 samples a corner ran to its end (``signoff sim`` of the pins bench at 0.6 V, schematic blocks). Setup and hold slack, mean minus 3 sigma, were as follows.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Setup slack (ns)
        - Hold slack (ns)
      * - tt
        - 498.31
        - 500.05
      * - ss
        - 493.62
        - 500.05
      * - ff
        - 499.05
        - 499.89
      * - sf
        - 497.42
        - 499.996
      * - fs
        - 498.61
        - 500.08

Step ceilings of the margin benches
   ngspice takes the step ceiling from the print step when none is given, so the sense-margin bench ran with 0.5 ns and the write-margin bench with 1 ns steps at most, although their waveforms move over tens of nanoseconds. Both now set a 5 ns ceiling. Five samples of the sense-margin bench at ss, 0.6 V gave margins within 0.6 mV and ratios within 0.3 % of the earlier runs in 242 s of CPU against 354 s, and four samples of the write-margin bench at ss gave the same figures in 88 s against 130 s (``signoff sim`` at one corner, extracted cell).

Double-tail comparator (not kept)
   A double-tail comparator was tried against the sense_early row, so that a first stage would amplify before anything regenerates. While SAE is low, reset pMOS hold the integrating nodes DR and DV at VDDA and minimum nMOS gated by them hold both outputs low. When SAE rises, 0.3/0.2 um switches connect DR and DV to the input pair (0.6/1 um, grounded sources), which discharges them at rates set by RBL and VREF. The second stage has no clock. Each output is fed through a pMOS gated by the opposite integrating node, so the side whose node falls first rises first, and a cross-coupled pair regenerates into a NOR latch.

   The sense bench on the schematic without mismatch (``signoff sim`` at one corner, reltol 1e-4, 0.1 ns print step) gave the figures below. Idle is the current of all 16 comparators before the first read, and the decision time is from SAE at VDDA/2 to an output difference of VDDA/2 for the 50 mV reads.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Early at 0.6 V (mV)
        - Kick at 0.6 and 0.8 V (mV)
        - Decision at 50 mV, 0.6 and 0.8 V (ns)
        - Idle at 0.6 V (nA)
        - Wrong reads
      * - tt
        - 279.8
        - 7.5 and 15.7
        - 5.06 and 1.82
        - 0.66
        - 0
      * - ss
        - 66.5
        - 4.7 and 12.6
        - 10.46 and 3.00
        - 0.02
        - 0
      * - ff
        - 599.9
        - 12.9 and 20.5
        - 2.33 and 1.21
        - 36.0
        - 0
      * - sf
        - 513.4
        - 7.3 and 15.6
        - 4.39 and 1.80
        - 0.19
        - 0
      * - fs
        - 432.3
        - 9.6 and 15.9
        - 4.57 and 1.75
        - 11.0
        - 0

   The figures at ff, sf and fs at 0.8 V, and the 0.6 V decision times there, come from the same bench with a 20 ps print step, which agreed with the 0.1 ns step at tt and ss within 2 mV for early and 0.03 mV for kick.

   With mismatch it failed. Five samples a corner at 0.6 V (``signoff sim``, schematic) read wrong in two samples at tt, ss and sf, three at fs and one at ff, and the failing samples at ss read every word as a one, the 150 mV inputs included. Switches four times as wide (1.2/0.2 um) made ss worse, with every sample below -2 mV and three reading wrong. In the whole macro it failed without mismatch. The address-flip bench at ss, 0.6 V (``signoff sim``, extracted array) wrote correctly, with the smallest sense margin at 147.7 mV, but returned 0xFFFF for the first three reads, 32 bits wrong. Saved node voltages of that run showed SAE rising in about 4 ns and both integrating nodes of a column reading 0 falling from 0.6 V to below 20 mV within 4 ns, the RBL side first, after which the side that the second stage favours won in every column. The first stage integrates for too short a time to carry the input into the second stage once SAE rises as fast as the timing block drives it, and the sense bench's slower SAE edge hid this. The comparator was not kept, and the row stays open.

Write bitlines left floating between writes
   The static write driver held WBL and WBLB at VDDA whenever WE was low, so the access device on the low side of every cell leaked into a bitline, about 92 nA of the standby current in the entry on standby current by block. ``kea_wdrv`` is now a tri-state driver, and both bitlines float while WE is low. A data pMOS and a data nMOS drive each bitline, and the pMOS pair and the nMOS pair share one enable device each at the rails (0.6/0.13 um throughout, so the two-high pull-up matches the former 0.3 um pMOS). D and DB keep one data nMOS on, which ties NEN to the low bitline. Each bitline settles where the leakages of its 16 cells balance, between 27 and 63 mV with the checkerboard of the standby deck, so the cells storing a one on that side see their access device with its gate below its source.

   In the first version PEN was held by nothing but leakage between writes. It settled at 96 mV, reached only through a data pMOS with its gate at ground, the same kind of weakly held node at which the register keepers had stopped the solver. A minimum nMOS now pulls PEN to ground from the local WE complement, so the enable pair is an inverter. The pull-down adds a leakage path to the bitline through the data pMOS whose gate is low, and it discharges the high bitline to about one pMOS threshold once WE falls after a write.

   The first write after an idle period has to raise one bitline from near ground. A deck of the timing block, the WE register and 16 drivers on 20 fF bitlines at ss, 0.6 V, 0 C (schematic, plain ngspice) put the rising bitline at 90 % of VDDA 24.8 ns after the clock edge, against 24.0 ns for W1, which turns the header off, and 28.1 ns for W2, which raises WWL. A column of 16 cells with this driver, idle from its operating point, wrote a one into a cell holding a zero with WWL raised 20 ns after WE at the same corner, and the other 15 cells kept their data. The pull-up can be widened if a slower corner closes this gap, at some cost in leakage.

Standby with mismatch
   Three changes were tried under the standby_mismatch row: the two-high foot pull-down (not kept, see standby current by block), the double-tail comparator (not kept, see above) and the tri-state write driver, which was kept. Standby at ff, 0.4 V, 70 C came out as follows (``signoff sim`` of the standby bench, extracted array, schematic periphery, five mismatch samples with the sign-off seeds).

   .. list-table::
      :header-rows: 1

      * - Comparator and write driver
        - Run
        - VDDA (nA)
        - VDDH (nA)
        - Total (nA)
      * - clocked comparator, static driver
        - nominal
        - 363.9
        - 24.6
        - 388.6
      * - clocked comparator, static driver
        - 5 samples
        - not recorded
        - not recorded
        - 417.4 to 431.3
      * - clocked comparator, driver with PEN floating
        - nominal
        - 315.0
        - 24.6
        - 339.7
      * - clocked comparator, driver with PEN floating
        - 5 samples
        - 339.0 to 347.3
        - 25.5 to 28.7
        - 365.7 to 374.7
      * - clocked comparator, driver with PEN pulled down
        - nominal
        - 325.7
        - 24.6
        - 350.3
      * - clocked comparator, driver with PEN pulled down
        - 5 samples
        - 346.9 to 360.7
        - 27.1 to 29.7
        - 376.6 to 388.4
      * - double-tail comparator, static driver
        - nominal
        - 350.8
        - 24.6
        - 375.4
      * - double-tail comparator, static driver
        - 5 samples
        - 379.9 to 387.3
        - 26.9 to 29.3
        - 408.8 to 414.2
      * - double-tail comparator, driver with PEN pulled down
        - nominal
        - 312.3
        - 24.6
        - 336.9
      * - double-tail comparator, driver with PEN pulled down
        - 5 samples
        - 333.7 to 346.9
        - 27.9 to 30.4
        - 361.9 to 376.3

   With the clocked comparator and the driver with PEN pulled down, every sample meets 400 nA, by 11.6 nA at the highest.

Charge tolerance of the unique bench
   The unique bench had kept ``chgtol=1e-15`` from the stops on the first extracted array, and in the sign-off run of commit 8eed0cc it took 2,015 s of analysis, the last long run to start. With the write driver that floats its bitlines, and without the tighter charge tolerance, it ran to its end at tt, 0.6 V with no bit wrong and a smallest sense margin of 151.98 mV in 1,042 s of analysis and 6,604 timepoints (``signoff sim`` at one corner, extracted array). The address-flip bench at ss, 0.6 V, which never had the tighter tolerance, also read every bit right on the same netlist (smallest sense margin 147.4 mV, shortest write window 481.0 ns). The unique deck now keeps the default charge tolerance.

Test-mode bench stopped in the second element (open)
   The test-mode bench runs the synthesised controller in d_cosim over up(w0), a pause in which VDDA and VREF are ramped to 0.4 V and back with the clock stopped low and VDDH held, and then up(r0,w1). Its bridges take 91.4 ps, the fastest clock-to-output of the kit's standard-cell Liberty at the fast corner. The co-simulation itself keeps a 1 ns output delay, because with 1 ps (tt) and 91.4 ps (ss) ngspice stepped back past the clock event after the controller had run, and the Icarus link reported a time reversal at every falling edge of the first element. A, D and WE therefore move about 1.1 ns after the falling CLK edge. With the digital bridges present ngspice lowers ``trtol`` to 1, so the step control differs from the other whole-macro benches under the same options.

   Both runs (``signoff sim`` at ss and ff, 0.6 V, extracted array, tri-state write driver) stopped with 'timestep too small' at the start of a rising clock edge in up(r0,w1), at 37.500 us at ss (1,248 s of analysis, 8,108 timepoints) and at 40.500 us at ff (1,187 s, 8,350 timepoints), so the bench gave no figure. Up to the stops VDDA reached 0.400 V, every read after the pause returned 0x0000 with FAIL low, and the smallest sense margin was 162.3 mV at ss and 151.8 mV at ff (read by hand with the read check on shortened expectations). The uncompared read of word 15 after the restart also returned 0x0000 at both corners. A PSP build that prints diverging terminals (diagnosis only) showed, in the first Newton pass it flagged, row 10's header and VVDD and write bitline 2 with its driver at ss, and the slave stages of data registers 12 and 10 at ff. Before the write driver became tri-state the same deck stopped at 42.5 us (ss) and 37.5 us (ff).

   With the clock stopped after the last write of up(w0), the macro's WE register keeps that write's 1 through the pause, so the write drivers hold both bitlines while WWL is low. This follows from the register timing and was not probed in the runs.

   On the netlist with the estimated wire loads and the clock-gated write drivers (commit 48b9e16), with the tester stopping the clock after the uncompared read, both runs stopped again, at 38.500 us at ss and at ff, the rising clock edge 22 in up(r0,w1) (``signoff sim ... testmode --corner ss|ff --at vdd=0.6 -j 1``, extracted array). The ss run took 3,636 s of analysis for 11,100 timepoints and the ff run 2,699 s for 9,118, with ten other simulations sharing the 8 cores, so both would have passed the bench's 90-minute wall limit. The ``signoff`` processes were therefore stopped first and ngspice finished the same decks alone, and the reads were taken from their tables with a short script outside the project. Up to the stops VDDA reached 0.400 V in the pause, the first read after it (edge 20) returned 0x0000 at both corners, and FAIL stayed low. After the stopped transient, ngspice's batch mode ran the netlist's transient a second time with the co-simulation already spent (the controller's inputs and outputs unconnected), which took 5,256 s at ff and gave nothing. The stand-in deck ``testmode_tight`` (``make testmode_tight``, ``chgtol=1e-15`` at reltol 1e-4) is built from the same deck and was not run yet, since its two runs do not fit beside the sign-off run.

Model records over the supply
   The long records of the behavioural model (``make model_records``, here run as ``tclsh scripts/model_records.tcl tt ss`` on commit 2fc4be3) take the block parameters at each corner and supply from the model's read-path deck (schematic blocks with the extracted array), then run the whole March C- with both retention pauses at 0.3 V on the model at clock periods of 1 and 2 us. The table is in ``doc/model_records.rst``, written by the script. At tt every supply from 0.45 to 0.8 V passed at both periods (model access 316.7 ns at 0.45 V, 31.1 ns at 0.6 V, model sense margin 1.99 to 3.62). At ss every supply from 0.55 to 0.8 V passed (213.4 ns at 0.55 V, 88.9 ns at 0.6 V), but at 0.45 V the replica bitline never reached the trip level of the sense enable within the deck's 1.5 us, and at 0.5 V the slowest Q did not cross within it, so the model has no parameters there and the record shows those points as failed. The ff, sf and fs corners were not run.

Whole-macro runs of the sign-off run of commit 06273ee (open)
   The clean-clone sign-off run of commit 06273ee (tri-state write driver, unique without the tight charge tolerance) took 7,976 s on 8 cores, which other simulations shared for much of the time, so the analysis times below are higher than on an idle machine. Every whole-macro run reached its end except three patterns, each stopped with 'timestep too small' and the trouble node named as vref. The ss, 0.6 V stop moved from 49.579 us to 24.579 us with the new write driver, ss, 0.8 V from 34.000 us to 51.513 us, and sf, 0.6 V, which had run through, now stopped at 49.535 us, all during reads. The stretch pattern at tt, 0.5 V ran to its end for the first time. The whole 64-cycle patterns took 2,204 to 3,264 s of analysis under that load and unique 1,313 s. The run of commit aab03ad below, on the same netlist and on an otherwise idle machine, ended every run at the same instant with the same timepoints, and its table gives the costs.

Whole-macro runs of the sign-off run of commit aab03ad (open)
   The clean-clone sign-off run of commit aab03ad, on the same netlist as that of commit 06273ee, took 5,367 s (89.5 minutes) on 8 cores, with only a 4-minute diagnosis run beside it at its start: the macro's rows 4,432 s, its three planted faults 840 s. It printed the same figures as the run of commit 06273ee, and the same three patterns stopped at the same instants (ss at 24.579 and 51.513 us, sf, 0.6 V at 49.535 us). The analysis time of every whole-macro run stayed within 75% of its bench's time-out; the longest, the stretch pattern at 0.5 V, took 1,911 s against 60 minutes, and the model bench's whole-macro access runs, which the table below does not list, took 252 to 340 s at the five corners (tt 306 s) against 40 minutes. A whole 64-cycle pattern took 1,533 to 1,805 s, against the 900 s of the plan. The table was written from the run's folders by the run-cost script, since rewritten in Tcl as ``scripts/run_costs.tcl``. The standby runs have a fixed length and print no end time.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Run
        - End
        - Analysis (s)
        - Timepoints
      * - pattern
        - ff_vdd_0.6
        - 64.25 us
        - 1532.68
        - 11201
      * - pattern
        - ff_vdd_0.8
        - 64.25 us
        - 1678.99
        - 12848
      * - pattern
        - fs_vdd_0.6
        - 64.25 us
        - 1563.08
        - 11684
      * - pattern
        - fs_vdd_0.8
        - 64.25 us
        - 1793.38
        - 12786
      * - pattern
        - sf_vdd_0.6
        - stopped at 49.535 us
        - 1323.56
        - 8838
      * - pattern
        - sf_vdd_0.8
        - 64.25 us
        - 1804.66
        - 13371
      * - pattern
        - ss_vdd_0.6
        - stopped at 24.579 us
        - 797.338
        - 4364
      * - pattern
        - ss_vdd_0.8
        - stopped at 51.513 us
        - 1480.27
        - 10420
      * - pattern
        - tt_vdd_0.5
        - 128.5 us
        - 1910.94
        - 12164
      * - pattern
        - tt_vdd_0.6
        - 64.25 us
        - 1710.35
        - 11963
      * - pattern
        - tt_vdd_0.8
        - 64.25 us
        - 1774.57
        - 13147
      * - unique
        - tt_vdd_0.6
        - 36.25 us
        - 1182.56
        - 6604
      * - flips
        - ss_vdd_0.6
        - 8.25 us
        - 342.823
        - 1458
      * - disturb
        - ff_vdd_0.6
        - 16.25 us
        - 575.834
        - 5309
      * - disturb
        - fs_vdd_0.6
        - 16.25 us
        - 670.307
        - 5550
      * - access
        - sf_vdd_0.6
        - 8.25 us
        - 500.836
        - 3874
      * - access
        - ss_vdd_0.6
        - 8.25 us
        - 527.023
        - 3980
      * - standby
        - ff_vdd_0.4
        - no end time printed
        - 163.386
        - 982
      * - standby
        - ff_vdd_0.4_sample_1
        - no end time printed
        - 180.378
        - 1009
      * - standby
        - ff_vdd_0.4_sample_2
        - no end time printed
        - 189.933
        - 997
      * - standby
        - ff_vdd_0.4_sample_3
        - no end time printed
        - 177.458
        - 1006
      * - standby
        - ff_vdd_0.4_sample_4
        - no end time printed
        - 180.308
        - 1014
      * - standby
        - ff_vdd_0.4_sample_5
        - no end time printed
        - 171.898
        - 1018
      * - read_energy
        - tt_vdd_0.6
        - 7.25 us
        - 219.889
        - 964

Diverging devices of the stops of commit 06273ee, and three settings tried on them (open)
   The pattern decks at ss and sf, 0.6 V of the sign-off run of commit 06273ee were made again with ``signoff sim`` on the same netlist (extracted array, tri-state write driver, trapezoidal, reltol 1e-4) and run with plain ngspice under a PSP build that prints diverging terminals (diagnosis only). Both reproduced their stops to the printed digit, at 24.579 us and 49.5355 us. The trouble node that ngspice names, vref, is the first unknown of the matrix (the first port of the core); it is named because the whole solution is NaN, and VREF itself is not involved. The ss, 0.8 V stop was not diagnosed.

   At ss, 0.6 V the stop falls 79 ns after the rising edge that captures address 8, in the read of row 8 (cycles 16 to 31 are reads). In the first Newton attempt that printed, terminals were already at 1e4 V on the pull-up and pull-down devices of cell r1c13 (its supply VVDD1), the pMOS and the enable nMOS of the column-13 write driver, the column-7 precharge pMOS, and the read stacks of rows 8, 11, 13 and 14 on RBL7. At sf, 0.6 V the stop falls 35.5 ns after the rising edge of a read (cycles 48 to 63 are reads), near the sense decision (access at sf is 39.9 ns), and the first devices were the comparators of columns 15, 13, 11 and 5, at OUTR and at SR, the source node of the regenerative nMOS. While SAE is low, SR is reached only through that nMOS passing a high level from OUTR, a node of almost no conductance, the same kind of node as the register keepers' middle nodes before their clock devices went to the rails. No circuit change was made for either.

   Three settings were then tried on the two decks (plain ngspice, one thread, each line an added ``.option`` after the sign-off options):

   .. list-table::
      :header-rows: 1

      * - Setting
        - ss, 0.6 V pattern
        - sf, 0.6 V pattern
      * - sign-off (trapezoidal, reltol 1e-4)
        - stops at 24.579 us
        - stops at 49.5355 us
      * - gear, reltol 1e-3
        - stops at 0.526 us (100 s)
        - stops at 8.507 us
      * - ``xmu=0.45``, reltol 1e-4
        - stops at 51.578 us (1,663 s)
        - reaches 64.25 us, 0 bits wrong, smallest sense margin 154.9 mV, write window 492.2 ns (1,954 s, 11,971 timepoints, 59,884 iterations)
      * - gear, reltol 1e-4
        - reaches 64.25 us, 0 bits wrong, smallest sense margin 153.55 mV, write window 480.6 ns (2,762 s, 18,244 timepoints, 86,302 iterations)
        - reaches 64.25 us, 0 bits wrong, smallest sense margin 154.26 mV, write window 492.4 ns (2,522 s, 17,710 timepoints, 78,864 iterations)

   The analysis times were taken with up to seven other simulations on the 8 cores. Gear at reltol 1e-4 carried both decks with the same reads and sense margins as the stand-in runs below, at about 1.5 times the timepoints of a sign-off run against 2.5 times for the tight charge tolerance. Gear had stopped the address-flip bench at ss on an earlier netlist (see the keeper entry), so it is judged on every whole-macro deck at every corner before it goes into any deck.

Gear on every whole-macro deck (not kept)
   Gear at reltol 1e-4 was then tried on the other whole-macro decks of the sign-off run at their corners (``signoff sim`` of each bench with ``method=gear`` in the sign-off options, one run a worker, eight side by side, commit aab03ad): the other eight patterns, the stretch pattern, unique, the test-mode bench at ss and ff, disturb, access, the address-flip bench, the model's access runs, standby with its five samples and read energy. The pattern at ff, 0.8 V stopped at 3.5003 us, 0.3 ns after a rising clock edge, after 220 s, where trapezoidal integration runs it to its end. A PSP build that prints diverging terminals (diagnosis only) named the slave and master devices of the WE register and of address registers 1 to 3 first, with the gates of their slave pass devices, on the internal clock, at about 7e4 V. Gear had stopped after rising clock edges at ff, 0.8 V on earlier netlists too (see the entry on stops on the extracted array). Since gear cannot carry every deck, the other runs were cut after about 10 minutes without figures, and gear went into no deck. This is the second setting judged against the whole set of decks, after the keeper order.

Stand-in pattern runs with the tight charge tolerance
   The stand-in deck ``pattern_tight`` is the pattern with ``chgtol=1e-15`` at reltol 1e-4, run outside sign-off by ``make pattern_standin`` (``signoff sim`` at ss and sf, 0.6 and 0.8 V, four runs side by side with up to four other simulations on the 8 cores), on commit 82eae61, whose netlist is that of the sign-off run of commit 06273ee (extracted array, schematic periphery). Every run reached 64.25 us with no bit wrong.

   .. list-table::
      :header-rows: 1

      * - Run
        - Errors
        - Smallest sense margin (mV)
        - Shortest write window (ns)
        - Analysis (s)
        - Timepoints
      * - ss, 0.6 V
        - 0
        - 153.55
        - 482.37
        - 3,752
        - 30,172
      * - ss, 0.8 V
        - 0
        - 156.25
        - 497.28
        - 3,725
        - 31,770
      * - sf, 0.6 V
        - 0
        - 154.26
        - 492.90
        - 3,525
        - 29,457
      * - sf, 0.8 V
        - 0
        - 157.60
        - 498.39
        - 3,537
        - 30,326

   The tight charge tolerance costs about 2.5 times the timepoints of a sign-off pattern run (11,000 to 13,000), so it does not fit the CI bound, and the three runs that stop in sign-off stay pending.

   On the netlist with the estimated wire loads and the clock-gated write drivers, ``make pattern_standin`` was run again on commit 48b9e16, with up to ten other simulations on the 8 cores. Each run's ``signoff`` process was stopped before the bench's wall limit and ngspice finished the deck alone, and the figures were taken with ``scripts/read_check.tcl`` on each run's table. Every run reached 64.25 us with no bit wrong. The analysis times are wall times on the loaded machine, not costs.

   .. list-table::
      :header-rows: 1

      * - Run
        - Errors
        - Smallest sense margin (mV)
        - Shortest write window (ns)
        - Analysis (s)
        - Timepoints
      * - ss, 0.6 V
        - 0
        - 153.21
        - 476.48
        - 8,611
        - 36,047
      * - ss, 0.8 V
        - 0
        - 155.12
        - 496.38
        - 8,491
        - 36,685
      * - sf, 0.6 V
        - 0
        - 152.47
        - 492.44
        - 8,203
        - 34,573
      * - sf, 0.8 V
        - 0
        - 155.97
        - 498.02
        - 8,137
        - 35,403

   The distinct-word sequence of the unique bench stopped at tt, 0.6 V in the sign-off run of commit b877176 (1.5176 us). Its stand-in with the tight charge tolerance (``make unique_standin``, ``signoff sim`` on commit 492a110, the netlist of that run) reached 36.25 us with no bit wrong and a smallest sense margin of 129.92 mV, after 2,531 s of analysis and 18,747 timepoints on one core.

Reset devices on the comparator's regenerative sources (not kept)
   The third remedy aimed at the node that the sf, 0.6 V stop named first. A minimum pMOS (0.15/0.13 um) from each regenerative source of ``kea_sense`` (SR and SV) to VDDA, gated by SAE, held both nodes at VDDA between reads, where before they were reached only through a regenerative nMOS passing a high level. Everything else was the netlist of the sign-off run of commit aab03ad (extracted array, schematic periphery). The runs were ``signoff sim`` of each bench at the corners below, side by side on the 8 cores, on an unmerged branch.

   .. list-table::
      :header-rows: 1

      * - Run
        - Without the reset devices (sign-off run of commit aab03ad)
        - With them
      * - pattern, ss, 0.6 V
        - stops at 24.579 us
        - stops at 56.5815 us (1,762 s, 10,558 timepoints)
      * - pattern, ss, 0.8 V
        - stops at 51.513 us
        - reaches 64.25 us, 0 bits wrong, smallest sense margin 156.5 mV, write window 497.17 ns (2,024 s, 13,645 timepoints)
      * - pattern, sf, 0.6 V
        - stops at 49.535 us
        - stops at 50.5345 us (1,470 s, 9,076 timepoints)
      * - sense_early (mV), tt / ss / ff / sf / fs
        - 61.3 / -5.6 / 579.5 / 83.9 / 98.8
        - 48.2 / -6.9 / 577.6 / 66.1 / 78.6
      * - sense_kick (mV) at 0.6 V, largest over the corners
        - 7.03
        - 6.95
      * - idle current of 16 comparators at ff, 0.6 V (nA)
        - 55.8
        - 59.4
      * - standby / largest standby_mismatch sample at ff, 0.4 V (nA)
        - 350.3 / 388.4
        - 352.7 / 392.6

   Both 0.6 V stops moved rather than went away, so the remedy fails on the whole set without the other decks being run. The reset also lowered the early differential at every corner and added current to every idle comparator; the levels of SR and SV were not probed in these runs. It was not kept.

Remedies judged on the whole-macro decks
   This table gathers the remedies tried against the stops of the extracted-array netlists, with the entries that hold each run's end time and CPU.

   .. list-table::
      :header-rows: 1

      * - Remedy
        - Runs
        - Outcome
        - Entry
      * - Keeper clock devices at the rails (kept)
        - clean-clone sign-off run of commit 8eed0cc, every whole-macro deck at every corner
        - sf, 0.6 V pattern ran through; ss at 0.6 and 0.8 V and the stretch pattern at tt, 0.5 V stopped
        - register keepers with their clock devices at the rails
      * - Gear at reltol 1e-4 (not kept)
        - the two stopped 0.6 V decks, then every other whole-macro deck at its corners on commit aab03ad
        - carried ss and sf, 0.6 V; stopped the pattern at ff, 0.8 V at 3.5003 us
        - gear on every whole-macro deck
      * - ``xmu=0.45`` (not kept)
        - the two stopped 0.6 V decks
        - carried sf, 0.6 V; stopped ss, 0.6 V at 51.578 us
        - diverging devices of the stops of commit 06273ee
      * - Reset pMOS on the comparator's regenerative sources (not kept)
        - the three stopped decks
        - carried ss, 0.8 V; stopped ss, 0.6 V at 56.5815 us and sf, 0.6 V at 50.5345 us
        - reset devices on the comparator's regenerative sources

   No remedy carried every deck. The pattern and write-window rows therefore stand as ``tool:`` rows: ngspice retries a failed time step from the last iterate of the diverged Newton attempt and the kit's PSP model has no voltage limiting, so one diverging attempt leaves every retry NaN and the run ends at a step of 1.25e-19 s. The runs of ``make pattern_standin`` on the netlist of the sign-off run (entry on the stand-in pattern runs) stand in for them.

Nodes held by leakage alone
   Every block was read phase by phase (precharge, read, write, idle with the clock stopped low, the ramp to 0.4 V and retention) for nodes that have no conducting path to a rail or to a driven node. The table lists them with what holds them now. Two-input gates have their stack node between two off devices whenever both inputs turn them off, and each such node is listed once by block. The write bitlines were the nodes that the diverging-terminal diagnosis named during reads, and they are the ones that changed.

   .. list-table::
      :header-rows: 1

      * - Node
        - Phase
        - Held now
        - Why it stays so
      * - WBL, WBLB (16 columns)
        - read
        - tied to ground by a minimum nMOS while CK is high and WE is 0
        - held, changed
      * - WBL, WBLB (16 columns)
        - idle, ramp, retention
        - floating, at the level the last access left, moving toward the level where the cells' leakage balances
        - a hold at either rail puts the access devices of every cell holding the other value on a full VDS, which costs standby (the static driver drew 388.6 nA nominal and 417.4 to 431.3 nA in five mismatch samples at ff, 0.4 V)
      * - NEN of the write driver
        - read
        - through its conducting data nMOS to a held bitline
        - held, changed
      * - NEN of the write driver
        - idle, ramp, retention
        - floating
        - tied to ground it would pull one bitline of every column to ground through the conducting data nMOS
      * - PEN of the write driver
        - every phase but a write
        - pulled to ground by a minimum nMOS
        - held
      * - write driver stack nodes (NAND, NOR, pull-down enable)
        - idle, when both devices are off
        - floating, between two off devices
        - two-input gate stack node
      * - VVDD of the row being written
        - write, WWL high
        - floating, by design
        - the write relies on it
      * - bit cell read-stack node (cells whose QBB is 0, unaccessed rows)
        - every phase but a read of that row
        - floating, between the off RWL device and the off data device
        - a pMOS from each such node to VDDA was tried on an earlier netlist and the node still diverged (8,700 V); a device in every cell also grows the drawn cell
      * - RBL of a column reading 0
        - read, after PRE rises
        - floating at its precharged level, dynamic by design
        - a precharged bitline that the accessed cell leaves alone
      * - comparator regenerative sources SR, SV
        - idle and precharge (SAE low)
        - through a regenerative nMOS passing a high level from OUTR or OUTV
        - a minimum reset pMOS on each was tried and not kept (entry on the reset devices)
      * - comparator SR latch stack nodes QM, QBM
        - when both devices are off
        - floating
        - two-input gate stack node
      * - register keeper stack nodes PM, NM (master) and PS, NS (slave)
        - the half of the clock period in which the keeper's clock device is off, one node of each pair
        - floating, between the off clock device and the off data device
        - the clock devices sit at the rails, so each node is tied to its rail while its latch holds
      * - decoder and row-driver NAND stack nodes
        - when both devices are off (every unselected row, and W1, W2, R1 or R2 low)
        - floating
        - two-input gate stack node
      * - timing block NAND and NOR stack nodes (WLEN, W1, W2, R1, R2)
        - when both devices are off
        - floating
        - two-input gate stack node
      * - controller inputs of the test mux (CA, CD, CWE)
        - normal mode
        - held by the controller's outputs in reset
        - held

   The supplies, every row line (WWL, RWL, FOOT, the header gate), PRE, SAE, WLEN, CK, CKB, the registers' storage nodes and every output are driven in every phase. With the clock stopped low after a write, the registered WE stays 1 and the write driver's NAND keeps WDEN high, so the drivers release both bitlines exactly as after a read.

Solid words in the March C- run
   March C- on solid words writes every bit of a word alike, so a short between two bit columns (RBL7 and RBL8, or D7 and D8 in the test multiplexer) and a coupling fault between two bits of one word passed. The controller now repeats the whole March C- over the word backgrounds 0x0000, 0x5555, 0x3333, 0x0F0F and 0x00FF, each with its complement. This is the repetition over data backgrounds that the abstract of "March tests for word-oriented memories" (A. J. van de Goor and I. B. S. Tlili, Design, Automation and Test in Europe, 1998) gives as the traditional test of a word-oriented memory. Any two bit positions differ in at least one bit of their index, so every pair of columns holds opposite values in at least one of these backgrounds. The two retention pauses stay in the first background, and the sequence up to the second pause is unchanged. On a read the D pins carry the expected word, which travels to the compare with its address. A Yosys synthesis with the typical Liberty gives 67 registers, 306 cells and 5,586 um² against 34 registers and 2,983 um² before, since D and its staged copy are now 16 distinct bits each.

Unknown reads taken as a match
   The compare used ``!=``, so a read of X (the model's array after VDDA fell below its retention voltage) was no mismatch, and such a run ended with FAIL low and DONE high. The compare now uses the case inequality ``!==``, which Icarus evaluates as a mismatch on any unknown bit. Yosys 0.69 (``read_slang``, ``synth``, ``abc`` with the typical Liberty) maps the controller with either operator to the same cells, so the gates are unchanged.

Write register held through the first pause
   The March bench stopped the clock after edge 16, the capture of the last write of up(w0), and checked the controller's WE pin, which was already low while the macro's own WE register held 1 through the 0.4 V pause. The controller launches an uncompared read after each element, so the bench now stops after the edge that captures it, edge 17 from the first START and edge 33 from the second, and checks the model's registered write enable there. With five backgrounds, DONE rises at edge 753 from the third START.

Cases of the March bench and the code they guard
   Each new case of ``march_bench`` was shown to fail once by a temporary edit of the controller on commit 33794c3, which was then reverted. The runs were Icarus runs of ``make march_bench`` around the behavioural model. The table below gives each edit and what the bench printed for the cases it guards.

   .. list-table::
      :header-rows: 1

      * - Cases
        - Temporary edit
        - Printed
      * - D7 shorted to D8, RBL7 shorted to RBL8, coupling from bit 4 to bit 5 of word 9
        - every background solid (0x0000)
        - "FAIL not asserted at the compare of the faulty word" and "FAIL or FAIL_ADDR not held to the end" in all three, and "FAIL_ADDR wrong at the first mismatch" in the coupling case; every run also printed "accesses differ from March C-" (33 failures)
      * - first and second pause below the retention voltage
        - compare with ``!=``
        - "FAIL not asserted at the compare of the faulty word" and "FAIL or FAIL_ADDR not held to the end" in both (4 failures)
      * - words 5 and 10 stuck at 1
        - FAIL_ADDR written at every mismatch
        - "FAIL or FAIL_ADDR not held to the end", also in the two shorts and the two pauses below the retention voltage (5 failures)
      * - START during up(w0), in the third background and after DONE
        - START accepted in every phase
        - "the macro's write register high at the stop" after edges 17 and 759, "DONE not asserted at the last compare", "accesses differ from March C-", "a write outside an element", "DONE low at the end" and "FAIL on a fault-free memory" (7 failures)
      * - TM dropped in the third background
        - background counter left out of the reset, with a start value for Icarus
        - "the macro's write register high at the stop after edge 33 of segment 2", "DONE before the last compare", "accesses differ from March C-" and "a write outside an element", in this case alone (4 failures)
      * - stops after edges 17 and 33, every run
        - WE left as it was outside an element
        - "the macro's write register high at the stop" after edge 17 and after edge 33, and "a write outside an element", in every run (86 failures)

   The planted fault that takes FAIL_ADDR from the A pins still applies with ``patch -p1`` after its context was moved, and its run printed "FAIL_ADDR wrong at the first mismatch" and "FAIL or FAIL_ADDR not held to the end" for words 0 and 15 stuck at 1 from up(r0) (4 failures).

Clock root buffer over its fanout limit
   With 67 registers on the gated clock, the stock flow with a buffer distance of 100 um let the root buffer of the tree drive 16 leaf buffers, against the fanout limit of 8 in the kit's Liberty, and the new fanout row read one violator. The clock tree stage alone was rerun on the placed design at other distances. At 70 um the largest fanout of a clock buffer was 8, and at 50 and 30 um it was 5. The flow now uses 50 um, and its run on commit 3986528 (``signoff sim`` of the flow bench, routed layout) read no slew, capacitance or fanout violator.

Density rules on the controller block
   The platform's KLayout deck, run on one thread on the final GDS of the controller, gave 15 markers on commit f9e13fe and again on commit 3986528, all of them density rules (AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d). With the deck's density rules turned off it gave none. These rules bound the global density of a chip and its coverage in 800 um windows after fill, which a 176 um block alone cannot meet, so the flow counts them apart and prints them in a stretch row.

Write drivers left on through retention
   The write drivers were enabled by the registered WE alone. A host that wrote and then stopped the clock low left WE at 1 in its register, so every driver held WBL and WBLB at D and not D through the whole retention, and every cell holding the complement leaked through both access devices. The standby bench changed only so that its last captured access was a write, with 15 of the 16 cells of each column holding the complement, drew 474.0 nA at ff, 0.4 V (451.4 nA from VDDA, 22.6 nA from VDDH). Each driver now gates WE with CK in a NAND (WDEN), whose output enables the pull-up, and the pull-down enable is a series stack of WE and CK, so both bitlines are released whenever CK is low. While CK is high and WE is 0, a minimum nMOS holds each bitline to ground, and NEN follows through its conducting data nMOS. An inverter of WDEN was tried first as the pull-down enable. Its off pMOS added 1.2 nA a driver at ff, 0.4 V, 70 C (DC operating point of one driver, 2.42 nA against 1.20 nA for the old driver), which raised standby to 371.1 nA and the five standby_mismatch samples to 400.2 to 406.8 nA. The series stack and 0.3 um long NOR pMOS bring the driver back to 1.22 nA.

   A new project row, standby_write, runs a standby bench whose last captured access is a write of 0x5A5A to row 3, with the other 15 rows holding 0xA5A5. With the final driver (``signoff sim`` at ff, 0.4 V, extracted array, schematic periphery, five mismatch samples) it drew 359.4 to 370.7 nA (331.6 to 341.8 nA from VDDA, 26.6 to 29.0 nA from VDDH), and standby after a read drew 351.9 nA nominal and 378.5 to 391.4 nA in the five standby_mismatch samples. After a read the bitlines leave the read hold at ground and float up toward the level at which the cells' leakage balances, so standby after a read stays above standby after a write.

   The gate must not delay the bitlines. In the address-flip deck at ss, 0.6 V, 0 C, the write of 0xA5A5 to row 8 after 0x5A5A to row 7 flips every bitline. Taken from CK at VDDA/2 (plain ngspice on the deck of ``signoff sim``), WBL0 reached 90% of VDDA at 17.3 ns (16.6 ns on the netlist before this change and the wire loads), WBLB0 fell to 10% at 8.9 ns (11.3 ns), and WWL8 crossed VDDA/2 at 50.8 ns (36.6 ns). The wordline now rises 33.5 ns after the bitline, against 20.0 ns, because the estimated wire loads delay WLEN through the decode replica.

WLEN behind the last row select
   Without wire loads the decode replica led the last row select by only 0.2 ns at ff, 0.8 V. The replica now carries the estimated wire of the predecode line (43.2 um) and of a row select (20 um), as the lines it copies do. The decode bench steps the address 7, 8, 15, 0, 15 with the periphery of the core and the array's lines as wire only, since the cells sit behind the row drivers and the column circuits and do not move the row selects or WLEN. For each of the four address changes it takes the later of the old row select falling and the new one rising through VDDA/2, and prints how long after it WLEN and the first row enable (R1 in a read, W1 in a write) cross VDDA/2. The table below gives the smallest of the four at each corner (``signoff sim ... decode --corner tt,ss,ff,sf,fs --at vdd=0.6,0.8``, schematic periphery, no mismatch, on commit 4a2cd7a, which holds the netlist of commit 48b9e16).

   .. list-table::
      :header-rows: 1

      * - Corner
        - WLEN after the last row select, 0.6 V (ns)
        - Enable after it, 0.6 V (ns)
        - WLEN after the last row select, 0.8 V (ns)
        - Enable after it, 0.8 V (ns)
      * - tt
        - 1.979
        - 4.749
        - 0.441
        - 1.314
      * - ss
        - 10.132
        - 18.231
        - 0.934
        - 2.290
      * - ff
        - 0.608
        - 1.937
        - 0.264
        - 0.792
      * - sf
        - 2.791
        - 5.157
        - 0.522
        - 1.244
      * - fs
        - 1.244
        - 4.173
        - 0.395
        - 1.332

   WLEN follows the last row select at every corner and supply, by least at ff, 0.8 V. There, five mismatch samples (``--samples 5`` at ff, 0.8 V, the same commit) gave a lead of 0.184 to 0.282 ns with a sigma of 0.045 ns, and the enables followed by 0.748 to 0.886 ns. The project row decode_lead holds the lead above 0 at every corner at both supplies, without mismatch.

Solver settings compared at tt, 0.6 V
   The whole pattern at tt, 0.6 V was run on the netlist of commit 48b9e16 with four solver settings, by plain ngspice on the deck that the sign-off run of commit b877176 had made, changing only the options line, eight runs side by side on 8 cores. The last two settings of the table ran afterwards with four and then two runs beside them. Every run reached 64.25 us with no bit wrong, and the smallest sense margins lie within 0.42 mV and the shortest write windows within 0.58 ns of each other. ``trtol=1`` keeps the product of reltol and trtol that sets the step (1e-3) close to the header's (7e-4). At the default trtol of 7 with ``chgtol=1e-15`` the same setting had read 136 bits wrong on an earlier netlist, whose comparator decided a 134 mV input the wrong way, and on this netlist it reads every bit right.

   .. list-table::
      :header-rows: 1

      * - Setting
        - Errors
        - Smallest sense margin (mV)
        - Shortest write window (ns)
        - Analysis (s)
        - Timepoints
        - Newton iterations
      * - trapezoidal, reltol 1e-4 (header)
        - 0
        - 151.589
        - 492.697
        - 2,785
        - 15,234
        - 70,718
      * - trapezoidal, reltol 1e-3, trtol 1
        - 0
        - 151.672
        - 492.248
        - 2,507
        - 13,197
        - 62,383
      * - gear, reltol 1e-4
        - 0
        - 151.566
        - 492.825
        - 3,414
        - 21,094
        - 90,629
      * - gear, reltol 1e-3, trtol 1
        - 0
        - 151.545
        - 492.762
        - 3,033
        - 18,509
        - 78,547
      * - trapezoidal, reltol 1e-3, chgtol 1e-15
        - 0
        - 151.258
        - 492.662
        - 1,893
        - 10,962
        - 53,620
      * - gear, reltol 1e-3, chgtol 1e-15
        - 0
        - 151.580
        - 492.784
        - 2,692
        - 17,817
        - 76,527

   With the trapezoidal setting at reltol 1e-3 and trtol 1 the ss, 0.6 V pattern stopped at 21.5998 us ('timestep too small', vref named, 1,013 s), and the sf, 0.6 V pattern reached its end with no bit wrong (smallest sense margin 153.52 mV, shortest write window 491.74 ns, 2,646 s, 14,266 timepoints). The sign-off pattern deck now carries this setting (``signoff sim`` at tt, 0.6 V gave the same 13,197 timepoints and 151.672 mV, and at tt, 0.5 V it reached 128.5 us with no bit wrong, 150.86 mV and 976.42 ns in 2,317 s).

Pattern runs on the netlist with wire loads (open)
   The clean-clone sign-off run of commit b877176 (extracted array, estimated wire loads, clock-gated write drivers, trapezoidal at reltol 1e-4) gave the pattern runs below. Four reached 64.25 us with no bit wrong. At ss, 0.6 V the run stopped at 49.598 us and at fs, 0.6 V at 3.5155 us, both with 'timestep too small' naming VREF, and the runs at ss, 0.8 V, at sf, 0.6 and 0.8 V and at fs, 0.8 V were still running at the bench's 60-minute wall limit and gave nothing. The runs that ended took 3,244 to 3,556 s of analysis for 14,454 to 15,635 timepoints, so a pattern run now fills almost all of its bench's limit on a loaded machine, against the 75% that a whole-macro run may use.

   .. list-table::
      :header-rows: 1

      * - Run
        - End
        - Errors
        - Smallest sense margin (mV)
        - Shortest write window (ns)
        - Analysis (s)
        - Timepoints
      * - tt, 0.6 V
        - 64.25 us
        - 0
        - 151.59
        - 492.70
        - 3,556
        - 15,234
      * - tt, 0.8 V
        - 64.25 us
        - 0
        - 153.64
        - 497.77
        - 3,506
        - 15,635
      * - ff, 0.6 V
        - 64.25 us
        - 0
        - 152.98
        - 496.87
        - 3,244
        - 14,454
      * - ff, 0.8 V
        - 64.25 us
        - 0
        - 156.34
        - 498.66
        - 3,455
        - 15,195
      * - ss, 0.6 V
        - stopped at 49.598 us
        - no value
        - no value
        - no value
        - 3,085
        - 11,982
      * - fs, 0.6 V
        - stopped at 3.5155 us
        - no value
        - no value
        - no value
        - 304
        - 686

   The same ss, 0.6 V deck run by plain ngspice with a PSP build that prints diverging terminals (diagnosis only, rebuilt from the kit's Verilog-A on this machine) did not stop. It reached 64.25 us with no bit wrong (smallest sense margin 153.18 mV, shortest write window 474.56 ns, 16,466 timepoints), so the rebuilt model does not reproduce the sign-off build's arithmetic exactly, and the diverging devices of these stops were not found.

   In the clean-clone sign-off run of commit 2c7a54b, on the same netlist with the pattern deck at reltol 1e-3 and trtol 1, the pattern reached 64.25 us with no bit wrong at tt, ff, sf and fs at 0.6 and 0.8 V (smallest sense margin 151.52 mV at fs, 0.6 V, shortest write window 491.74 ns at sf, 0.6 V, 12,407 to 14,266 timepoints) and at tt, 0.5 V (150.86 mV, 976.42 ns). At ss it stopped at 21.5998 us (0.6 V) and 30.5155 us (0.8 V), with vref named.

Sign-off run over its time limit (open)
   The CI run of commit 5f70ac5 did not end within its 7,200 s limit. On this machine the tt, 0.6 V pattern took 2,785 s of analysis with eight pattern runs side by side (70,718 Newton iterations), against 1,710 s and 11,963 timepoints on the netlist before the wire loads and the clock-gated write drivers (sign-off run of commit aab03ad). The runs of all rows share the 8 cores in row order, so the macro's rows end when about an eighth of their CPU time has passed. That was about 840 CPU-minutes, estimated from the run folders of the sign-off run of commit b877176 scaled to a machine with nothing else on it, or about 105 minutes, and the planted faults added 14 minutes after it. Four changes cut it.

   * The pattern deck sets reltol 1e-3 and trtol 1, for 12% fewer Newton iterations with the reads unchanged at tt, 0.6 V (solver comparison above).
   * The sense bench's step ceiling went from 20 ps to 0.1 ns. A run took 39 to 47 s against about 290 s, and the decision times moved by at most 0.02 ns, early by 0.7 mV and kick by 1 mV at every corner and supply (``signoff sim`` at five corners and both supplies).
   * The pin search runs over -20 to 30 ns in 12 trials of 150 ns, in place of -40 to 100 ns in 14 trials of 300 ns. A run took about 35 s against 84 s, and setup and hold moved by at most 0.09 ns in the first eight tt samples.
   * The exchanged comparator inputs are planted against sense_reads (ten runs of under a minute) in place of the address-flip run at ss, which took about ten minutes alone at the end of the run.

   The clean-clone sign-off run of commit 2c7a54b, which carries these changes, took 7,232 s on 8 cores with nothing else on them: the macro's rows 5,857 s and its planted faults 1,278 s. The pattern runs took 2,076 to 2,463 s of analysis with eight side by side (tt, 0.6 V 2,320 s), and the stretch run at 0.5 V, which now reached its end, 2,894 s. The faults took that long because the halved replica load was run on all 150 samples of model_margin, two runs at a time. It now fails a nominal row, model_margin_nominal, of five runs (``signoff sim`` at five corners: 2.45 to 3.34 without the fault and 1.444 at sf with it, against 1.5), and the whole run has not been repeated since.


Plot script behind the sense-margin deck
   The read-waveform plot edits the sense-margin deck to write each read's curves, and it looked for a ``tran 0.5n 300n`` line at the start of a line. Once the deck gained its 5 ns step ceiling and its indented control section, ``make plots`` stopped with "the sense margin deck no longer has its save and tran lines". The script now accepts the indented line with the ceiling and keeps the ceiling in the edited deck.
