Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. The table below keeps each finding with its fix and the run that covers it. A run marked open has not been made yet.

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
     - open, test-mode bench with the controller in d_cosim
   * - R2
     - A fixed delay chain fired the sense amplifier before a 3-sigma weak cell on a lifted FOOT had developed its swing at sf, 0 C
     - serious
     - Sense enable comes from a replica column on the accessed row's FOOT and RWL (``kea_replica``), four stacks a row with a scaled load
     - open, access bench and sense-margin row
   * - R3
     - Row enables taken straight from CLK reached the previous row while the decoder changed
     - serious
     - Row lines are the decoded row gated by WLEN from a decode replica (``kea_timing``)
     - open, pattern bench (consecutive rows of opposite data) and disturb bench
   * - R4
     - Level shifter too slow or stuck at sf, 0 C, VDDH 1.32 V with a weak input pair, or too leaky once widened
     - serious
     - Long-L cross-coupled pMOS, 0.75 um input nMOS
     - lshift bench, 30 samples at sf (5.6 ns mean plus 3 sigma) and ff (2.85 nA worst)
   * - R5
     - Controller sequences around the pauses, FAIL_ADDR, DONE and reset
     - serious
     - WE low outside elements, address travels with each read, TM as asynchronous reset
     - open, controller not built
   * - R6
     - CPU time of the 64-cycle pattern
     - serious
     - Short periphery, KLU solver, 20 ns maximum step
     - a four-cycle deck took 153 s of CPU at tt (38 s a cycle), so the pattern needs about 40 min; open
   * - R7
     - A weakened read path moved model and transistors alike
     - serious
     - Model prints its sense margin, held at 1.5 or more
     - open, model not built
   * - R8
     - Access measured on one read gave at most one output edge
     - moderate
     - Alternating reads of 0xFFFF and 0x0000
     - open, access bench not written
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
