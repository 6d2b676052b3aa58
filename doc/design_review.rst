Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. The first netlists were then read and simulated at five corners, and a second reading of the plan worked further cases through it. The table below keeps each finding with its fix and the run that covers it. A finding marked open is not closed: its run was made and missed, stopped or gave no figure, and the row or item stands in ``signoff/pending`` with the last figure or error.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Controller changed A, D and WE just after the CLK pin while the VDDA registers clocked later, so registers captured mixed bits
     - serious
     - The controller launches A, D and WE on the falling CLK edge
     - open, test-mode bench with the controller in d_cosim (``make testmode``), whose runs at ss and ff stopped in up(r0,w1) after every read of the first words had returned 0x0000
   * - R2
     - A fixed delay chain fired the sense amplifier before a 3-sigma weak cell on a lifted FOOT had developed its swing at sf, 0 C
     - serious
     - Sense enable comes from a replica column on the accessed row's FOOT and RWL (``kea_replica``), four stacks a row with a scaled load
     - access bench at ss and sf, alternate reads of 0xFFFF and 0x0000; model_margin at every corner
   * - R3
     - Row enables taken straight from CLK reached the previous row while the decoder changed
     - serious
     - Row lines are the decoded row gated by WLEN from a decode replica (``kea_timing``)
     - pattern bench at every corner (consecutive rows of opposite data) and disturb bench
   * - R4
     - Level shifter too slow or stuck at sf, 0 C, VDDH 1.32 V with a weak input pair, or too leaky once widened
     - serious
     - Long-L cross-coupled pMOS, 0.75 um input nMOS
     - lshift bench, 30 samples at sf and the leakage row at ff
   * - R5
     - Controller sequences around the pauses, FAIL_ADDR, DONE and reset
     - serious
     - WE low outside elements, address travels with each read, TM as asynchronous reset
     - march_bench (fault-free run, stuck-at, transition, coupling and retention faults) and reset_test in Icarus around the model; the planted controller fault fails march_bench
   * - R6
     - CPU time of the 64-cycle pattern
     - serious
     - Short periphery, KLU solver, 20 ns maximum step, long runs first in the limits file
     - analysis time of each pattern run, printed in its log; in the sign-off run of commit b877176, on the netlist with estimated wire loads, the pattern runs that ended took 3,244 to 3,556 s against the bench's 60-minute limit and four were still running at it (open, ``cpu_budget`` in ``signoff/pending``)
   * - R7
     - A weakened read path moved model and transistors alike
     - serious
     - Model prints its sense margin, held at 1.5 or more
     - project row model_margin at every corner, 30 samples, and model_margin_nominal without mismatch; the planted halved replica load fails the nominal row (1.444 at sf against 1.5), and the planted exchanged comparator inputs fail sense_reads
   * - R8
     - Access measured on one read gave at most one output edge
     - moderate
     - Alternating reads of 0xFFFF and 0x0000, latest of all output crossings, any wrong bit voids the figure
     - access bench, ``scripts/read_check.tcl`` and its cases
   * - R9
     - Femtoampere stack leakage below gmin and abstol
     - moderate
     - gmin and abstol at 1e-18 in the read_ratio bench
     - read_ratio bench and its tcltest case
   * - R10
     - Stretch pattern at 0.5 V ran out of clock-high time
     - minor
     - Pattern deck period is 2 us below 0.55 V
     - pattern_low
   * - R11
     - Main function held at only three corners
     - serious
     - Pattern row at all five corners, 0.6 and 0.8 V
     - pattern
   * - R12
     - Lognormal read ratio judged as a plain ratio
     - moderate
     - Ratio held in dB at 33.98 dB
     - read_ratio bench and a tcltest case of the dB conversion
   * - R13
     - Whole-macro pattern stopped with 'timestep too small' a few nanoseconds after a falling clock edge, at every corner under reltol 1e-3 and at sf under 1e-4
     - serious
     - Clock distribution and registers mended at the cause (see the design notes)
     - pattern at every corner; ``read_check.tcl`` fails a run whose table ends before its stop time and prints the end time; in the sign-off run of commit b877176 the pattern stopped at ss, 0.6 V (49.598 us) and fs, 0.6 V (3.5155 us), and the stand-in runs at ss and sf reached their end (open, see the design notes)
   * - R14
     - StrongARM input pair kicked RBL and VREF by 0.11 to 0.17 V when SAE rose, on a 0.15 V margin
     - serious
     - VREF decoupled by a MIM capacitor in the macro (``kea_vrefcap``), input pair resized for kickback
     - sense bench, kickback row at every corner at 0.6 and 0.8 V
   * - R15
     - The pattern's analog figure was the output's distance from VDDH/2, which shows nothing about a near miss
     - moderate
     - The pattern prints the smallest RBL - VREF (reads of 0) and VREF - RBL (reads of 1) when SAE crosses VDDA/2
     - pattern, ``sense_margin_mv``, and the cases of ``tests/macro.test``
   * - R16
     - Standby taken from an operating point with metastable latches read 0.79 uA on VDDH
     - serious
     - Standby is averaged from a transient after a write and a read, with the clock stopped and VDDA lowered to its retention level
     - standby bench, VDDA and VDDH parts printed
   * - R17
     - A pending reason forecast a run instead of stating what the last run showed
     - moderate
     - Each pending reason states the last run's figure or error
     - review of ``signoff/pending``
   * - R18
     - Single-cell benches stayed on the schematic cell after the array was drawn
     - serious
     - The bit cell gets its own layout key, and bench loads come from the extracted array
     - hold_snm, write_margin and read_ratio simulate the extracted cell; the write-margin row supply (16.5 fF against 17.0 fF on the extracted array) and the sense bench's bitline (about 10 fF) are carried by 16 extracted cells, and every whole-macro bench simulates the extracted array
   * - R19
     - The retention pause never ran on transistors
     - serious
     - The test-mode bench ramps VDDA to 0.4 V and back in the first pause
     - open, test-mode bench (``make testmode``); at ss and ff VDDA reached 0.400 V in the pause and every read after it returned 0x0000 with FAIL low, but both runs stopped in up(r0,w1)
   * - R20
     - One model bench holding a whole-macro reference and 30 samples would take hours
     - serious
     - ``model`` unsampled, ``model_margin`` on blocks only
     - model and model_margin benches at every corner, each with a deck of blocks or a short access run
   * - R21
     - standby.i_standby_na left VDDH unjudged
     - serious
     - The figure is VDDA plus VDDH with no controller, both parts printed beside it
     - standby bench
   * - S1
     - One replica stack a row is as variable as a cell, so a fast replica and a 3-sigma weak cell can drop the sense ratio below 1 at ss, 0 C
     - serious
     - The replica has four stacks a row in parallel, which halves its spread; the ratio must be shown with replica and cell mismatch sampled together
     - project rows sense_margin (at least 50 mV) and sense_timing (RWL-to-SAE time over the weak cell's 50 mV development time, at least 1.5) on ``bench/sense_margin.sp``, one read column beside the replica column, 30 samples of replica and cell mismatch together at every corner
   * - S2
     - No block timed the end of a write, so a short header window or a WWL falling with the bitlines could lose a slow cell's new data
     - serious
     - The header window is WLEN and WE, the WWL window its four-stage delay, so the header is back on before WWL falls; the bitlines keep their data until the next rising edge
     - project row write_window, at least 50 ns in every pattern write at every corner
   * - S3
     - A checkerboard passes with a decoder that folds A[3:2] onto A[1:0] or with crossed columns
     - serious
     - A whole-macro bench writes a different word to every address, every bit column different, and reads all back
     - project row unique at tt
   * - S4
     - A write that changes one bit leaves one access device to discharge the floated supply and 15 unchanged cells
     - moderate
     - write_margin changes only the measured cell and rewrites the other 15 with their data, in both polarities; the unique bench ends with two one-bit rewrites
     - write_margin at five corners, unique at tt
   * - S5
     - A host launching A, D and WE at the rising CLK edge breaks the registers' hold time at ss, 0 C
     - serious
     - Users launch A, D and WE on the falling CLK edge, as the controller does
     - every whole-macro bench launches on the falling edge at every corner; project rows setup_pins and hold_pins (``bench/pins.sp``) hold the half period less the pin setup and hold through test mux, input buffer and register at 100 ns or more at every corner with mismatch, a margin for the host's duty cycle (10% of the period), the controller's clock-to-output and clock skew

A clean-clone sign-off run of the drawn and extracted array at every corner was then read, and its stopped runs were repeated with ngspice directly. The table below keeps the four findings of that reading.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R22
     - The pattern stopped at ss, 0.6 V (8.00524 us) and sf, 0.6 V (52.53 us) with a NaN solution, after one Newton attempt diverged on weakly held nodes and every retry inherited it
     - serious
     - Remedies are judged on every whole-macro deck at every corner; a run still stopped after three recorded remedies stays pending with a stand-in outside CI
     - every whole-macro run of CI; project row address_flips at ss; remedy table in the design notes; stand-in runs of ``make pattern_standin`` at ss and sf, 0.6 and 0.8 V, all to their end with no bit wrong on the netlists of commits 82eae61 and 48b9e16; three remedies judged (keeper order, gear, a reset pMOS on the comparator's regenerative sources), none carrying every deck; the idle-node holds of the write driver moved the stops but did not end them, so the pattern and write-window rows stand as ``tool:`` rows with the stand-in recorded (open)
   * - R23
     - sense_timing missed at ss and sf because one cell's log-normal read current spreads the ratio upward
     - serious
     - Read stack of four times the gate area (0.17/0.92 um) in the cell and the replica
     - sense_timing at every corner, 30 samples of replica and cell mismatch on the extracted cell
   * - R24
     - Standby met only on a nominal run, and mismatch samples drew 418 to 428 nA
     - serious
     - Write bitlines float between writes (tri-state ``kea_wdrv``), which takes the leakage of every cell's low-side access device off VDDA
     - project row standby_mismatch, 5 samples at ff, 0.4 V (376.6 to 388.4 nA in a ``signoff sim`` run at one corner)
   * - R25
     - The comparator's decision for a 134 mV input in the whole macro turned with the solver tolerance
     - serious
     - A comparator whose early differential for a 50 mV input stands above the latch's offset (open; a double-tail comparator met it without mismatch but lost reads with mismatch and in the whole macro, and was not kept)
     - project row sense_early on the sense bench at every corner, without mismatch while it is unmet

The landed netlists, benches, controller, model, flow scripts, tests and documents were then read again, one reviewer each for the circuits, the logic with its model and flow, and the documents. One finding was measured directly: the standby bench at ff, 0.4 V ending on a write. The table below keeps the twelve findings of that reading.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R26
     - The write drivers were enabled by the registered WE alone, so a host that wrote and then stopped the clock low left both write bitlines driven through retention, and standby at ff, 0.4 V drew 474.0 nA against 400 nA (350.3 nA after a read)
     - serious
     - WE gated by CK in each write driver, so both bitlines are released whenever CLK is low
     - project row standby_write, ff, 0.4 V, 5 mismatch samples, last access a write and the other rows holding the complement; bitline and wordline times in the design notes
   * - R27
     - WBL, WBLB and NEN of the tri-state write driver were held by leakage alone during reads, and the diverging-terminal diagnosis named them where the whole-macro runs stopped
     - serious
     - A minimum nMOS holds each write bitline to ground while CK is high and WE is 0; in idle and retention the bitlines keep their floating level, since a rail hold costs standby; every other node held by leakage alone is listed with its reason
     - node table in the design notes; every whole-macro run of CI; standby, standby_mismatch and standby_write
   * - R28
     - The tester stopped the clock after the last write of up(w0), so the macro's write register held 1 through the first pause, and the March bench checked the controller's WE pin, which cannot fail there
     - serious
     - The tester stops the clock after the edge that captures the controller's uncompared read (17 and 33)
     - march_bench checks the macro model's registered write enable at both pauses; the test-mode bench stops its clock at the same edges
   * - R29
     - March C- on solid words passes a short between two bit columns or a coupling between bits of one word
     - serious
     - March C- over the word backgrounds 0000, 5555, 3333, 0F0F and 00FF with their complements, the pauses in the first
     - march_bench case with a short between two bit columns in the model instance, caught with its first failing address
   * - R30
     - An unknown read compared as a match, so a lost retention ended with FAIL low
     - serious
     - An unknown read counts as a mismatch
     - march_bench case with the pause below the retention voltage, FAIL expected
   * - R31
     - Three of the model's four access terms came from a transistor deck of the whole read path, and the one computed term, the replica delay, was 35 to 45% low
     - serious
     - Each term from its own block deck, the replica current a DC current at a stated bias, reference times from the whole-macro access run only
     - project row model_replica at every corner, with model_access
   * - R32
     - The flow's clean route counted only the detailed router's markers
     - moderate
     - Antenna, KLayout DRC and the slew, capacitance and fanout violators read as figures that must exist, the marker count checked against the router's log
     - flow rows; tcltest cases of each reader with a known count, a garbled report and a missing one
   * - R33
     - The sense bench's RBL fell about 20 mV between its switch opening and SAE, so its stated inputs were not those at the decision
     - serious
     - RBL set so that the level at SAE is the stated input, which the bench prints
     - open, the sense bench with the input probe and the trimmed set levels is built and run outside the main line, and its figures are to be retaken with the 0.1 ns step ceiling before it replaces the present bench; rows sense_reads, sense_early and a new sense_early_mismatch
   * - R34
     - The periphery had no wire load, and the decode replica led the last row select by 0.2 ns at ff, 0.8 V without one
     - serious
     - Estimated wire capacitance on every periphery net longer than one cell, in the macro, in the replica's copies and in the benches that rebuild such nets, from one shared list of lengths
     - project row decode_lead at every corner at 0.6 and 0.8 V; every whole-macro row; the same loads in the pins, sense-margin and sense benches are open with the sense bench above
   * - R35
     - The level-shifter row held sf while ss, 0 C with VDDH 1.32 V was slower, and its bench drove the shifter from an inverter
     - moderate
     - The bench drives the shifter from the comparator's SR latch, and the row holds ss with VDDH 1.32 V as well
     - open with the sense bench above, lshift_delay held at sf until it lands (``signoff sim`` of that bench on the schematic at ss, 0 C, VDDH 1.32 V gave 31.5 ns in the worst of 30 samples with the latch drive)
   * - R36
     - Worst picks tested in one order only, failure tests passing on any stderr output, and a write-margin search that printed 598 mV when the cell flipped at every level
     - moderate
     - Both orders with the worst bit mid-word, exit status and absent figure checked, the search's two end trials run first
     - tcltest cases; end trials of the write-margin bench
   * - R37
     - A generated results table edited by hand, README figures from two runs quoted as one, and statements on the pauses and on 0.5 V that no run supported
     - moderate
     - Generated files written only by their generator from a named run, every figure with its source and run, statements limited to what a run shows
     - results table and README written by ``scripts/results_table.tcl`` from the landing sign-off run
