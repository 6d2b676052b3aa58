kea-lowrail 256-bit sub-threshold SRAM
======================================

1. Design
---------

kea-lowrail is a 256-bit static memory of 16 words of 16 bits on IHP SG13G2. The array and its periphery run from VDDA between 0.6 and 0.8 V and hold their data at 0.4 V. The pins, the test multiplexer and the March C- test controller run from VDDH at 1.2 V.

The bit cell has ten transistors. Its read buffer touches the storage nodes only through gates, and a write turns off the supply of the addressed row, so the access devices win without a ratioed fight. A, D and WE are registered at the rising CLK edge in registers on VDDA. The write drivers drive the write bitlines only while CLK is high in a write, hold them at ground while CLK is high in a read, and leave them floating while CLK is low, so in idle and retention the access devices of the cells leak into no driven line. A replica column times the sense amplifiers, and level shifters bring Q up to VDDH. The macro contains no feedback amplifier and no self-biased block, so no stability or start-up figure applies. The sense amplifiers and the cells are regenerative latches whose state is set by the access.

2. Ports
--------

The pins of the macro are listed in the table below. Digital pins use VDDH levels.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - every rising edge starts one access
   * - A[3:0], D[15:0], WE
     - in
     - address, write data and write enable, registered at the rising CLK edge
   * - Q[15:0]
     - out
     - read data, held until the next read
   * - TM
     - in
     - test mode, and asynchronous reset of the test controller while low
   * - START
     - in
     - starts the March C- run, and resumes it after each retention pause
   * - DONE
     - out
     - test run complete
   * - FAIL
     - out
     - at least one read mismatched (sticky)
   * - FAIL_ADDR[3:0]
     - out
     - address of the first mismatch
   * - VREF
     - in
     - read reference, VDDA - 0.15 V, decoupled by 1 pF inside the macro
   * - VDDA
     - supply
     - array and periphery, 0.6 to 0.8 V, 0.4 V in retention
   * - VDDH
     - supply
     - pins, test logic and level-shifter outputs, 1.08 to 1.32 V
   * - VSS
     - supply
     - ground

3. Timing
---------

A, D and WE must be launched on the falling CLK edge. The 2 us period at 0.5 V rests on one pattern run at tt (row pattern_low), and no run at 0.5 V was made at a slow corner. The input registers on VDDA are clocked a few ns behind the CLK pin, so inputs that change at the rising edge can violate their hold time. The timing rules are given in the table below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
   * - Clock period, minimum
     - VDDA 0.6 to 0.8 V
     - 1 us
   * - Clock period, minimum
     - VDDA 0.5 V, typical corner only
     - 2 us
   * - A, D, WE launch
     - every mode
     - falling CLK edge, half a period of setup and of hold
   * - START and TM change
     - test mode
     - 10 to 100 ns after a rising CLK edge
   * - Q valid
     - read
     - before the next rising CLK edge

4. Operating modes
------------------

4.1 Normal operation
~~~~~~~~~~~~~~~~~~~~

With TM low the pins drive the array. Every rising CLK edge captures A, D and WE. A write stores D at address A, and a read puts the word at address A on Q, where it stays until the next read. The test controller is held in reset and its clock is gated off, so it draws no switching current.

4.2 Retention
~~~~~~~~~~~~~

To retain data, the clock is stopped low and VDDA is then lowered to 0.4 V. The last access before the stop can be a read or a write. The write drivers drive the write bitlines only while CLK is high in a write, so with the clock low they release both bitlines, even though the registered WE stays 1 after a write. The bitlines then float toward the level at which the cells' leakage balances. Standby was simulated in both states at ff, 0.4 V, 70 C (rows standby, standby_mismatch and standby_write in the results). Before the clock restarts, VDDA must be back within its operating range. The first rising edge after the restart captures whatever A, D and WE carry, so the host must hold WE low for that edge.

4.3 Test mode
~~~~~~~~~~~~~

With TM high the controller drives A, D and WE through the test multiplexer. It runs March C- over the 16 words,

    up(w0), pause, up(r0,w1), pause, up(r1,w0), down(r0,w1), down(r1,w0), up(r0)

first with the word background 0x0000 and its complement, then again with 0x5555, 0x3333, 0x0F0F and 0x00FF and their complements, as March tests for word-oriented memories prescribe (van de Goor and Tlili, March tests for word-oriented memories). The five backgrounds make every pair of bit columns differ in some word, so a short or a coupling between two bits of one word fails. Both pauses are in the first background.

The controller launches each access on a falling CLK edge, the array captures it at the next rising edge, and the read data is compared at the rising edge after that. FAIL is set at the compare of the first read that mismatches or reads an unknown level, and FAIL_ADDR then holds its address. DONE rises at the edge of the last compare, so FAIL and FAIL_ADDR are final once DONE is high. WE is low in reset, after each element, in both pauses and after DONE.

A run is started by raising START. The controller samples START at falling edges and acts on a sample at 1 that follows one at 0, so START must return low before the next strobe. A strobe during a run or after DONE is ignored. Edges are counted as rising CLK edges after the falling edge that samples the strobe, and that edge's access is captured at edge 1. The counts are given in the table below.

.. list-table::
   :header-rows: 1

   * - Segment
     - From
     - Last counted edge
     - State after it
   * - up(w0), then one uncompared read
     - first START
     - 17
     - first pause, all words 0x0000, the macro's WE register at 0
   * - up(r0,w1), then one uncompared read
     - second START
     - 33
     - second pause, all words 0xFFFF, the macro's WE register at 0
   * - up(r1,w0) to up(r0), then the four other backgrounds
     - third START
     - 753
     - DONE high, FAIL and FAIL_ADDR final

The whole test takes 803 counted edges, and with the edge that samples each START 806 rising edges, about 806 us at a 1 us period, plus the two pauses. At each pause the controller issues only reads with WE low and compares none of them. The tester stops the clock low after the counted edge, which captures the first of these reads, so the macro's write register holds 0 through the pause. It then lowers VDDA to 0.4 V, restores it, restarts the clock and strobes START. The first pause retains all zeros and the second all ones, and a word that lost its data is reported by the read that follows in the next element. TM low at any time resets the controller, and a new run then needs a new START.

5. Results
----------

The figures of the macro come from the sign-off runs of the project's two configurations, which simulate every row of the specification at its corners. The single-cell rows and the whole-macro rows use the extracted array, and the rest of the periphery is simulated from its schematic. The controller's figures come from two Icarus testbenches around the real-number behavioural model (March C- checks and unknown outputs after reset) and from the stock OpenROAD flow for ihp-sg13g2, which reports router markers and the worst setup and hold slack at the slow and fast corners with a 5% derate. The behavioural model takes its parameters from block simulations at the same corner, run by the model bench through the corner's models and the cells' netlists. A decode deck (clock buffer with every register and write driver on CK, address registers, decoder, timing block and row drivers, with the core's wire estimates) gives the delay from the CLK pin to RWL at VDDA/2 in a read of row 0 after a write of row 15, and the start term from there until the read stacks conduct. A replica deck gives the trip level of the sense-enable input, the loads of the replica and of one read column as charge over swing, and their DC read currents with RWL at VDDA and the foot at its lift. A comparator deck fires the 16 comparators from a replica bitline falling at the model's own rate, and a shifter deck drives two level shifters from their latches. The model's access time is the sum of these terms, and its replica term and access time are compared with the spans of the same events in a whole-macro run of one write and three reads on the extracted array. The model_margin row takes the model's sense margin over 30 samples of replica and cell mismatch drawn together.

The table below gives every row's worst figure over its corners from the clean-clone sign-off run of commit 2c7a54b, on the present netlist. Rows that missed stand in ``signoff/pending`` with their reasons, and the whole-macro runs that stopped gave no figure.

.. include:: results.rst

In that run the pattern reached its end with 0 bits wrong at tt, ff, sf and fs, 0.6 and 0.8 V, and stopped with 'timestep too small' at ss, 0.6 and 0.8 V, so the pattern and write-window rows stay open. ngspice retries a failed time step from the diverged Newton iterate and the kit's PSP model has no voltage limiting, so one diverging attempt ends the run, and the remedies judged on the whole-macro decks (design notes) did not carry every deck. Outside the sign-off run, the same pattern deck with a charge tolerance of 1e-15 C (``make pattern_standin``, schematic periphery with the extracted array, on commit 48b9e16, whose netlist is that of the sign-off run) reached its end at ss and sf, 0.6 and 0.8 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - Bits wrong
     - Smallest sense margin (mV)
     - Shortest write window (ns)
   * - ss, 0.6 V
     - 0
     - 153.21
     - 476.48
   * - ss, 0.8 V
     - 0
     - 155.12
     - 496.38
   * - sf, 0.6 V
     - 0
     - 152.47
     - 492.44
   * - sf, 0.8 V
     - 0
     - 155.97
     - 498.02

The model's long records were run outside the sign-off run (``make model_records`` at tt and ss on commit 2fc4be3) with the earlier controller, which ran March C- on solid words only, before the model's start term was added, and they were not run at ff, sf or fs. The table below, written by ``scripts/model_records.tcl``, gives the model's access time and sense margin at each supply and whether the whole March C- with both retention pauses passed at clock periods of 1 and 2 us.

.. include:: model_records.rst

The hold butterfly and the read waveforms were made by ``make plots`` and the layout pictures by ``scripts/layout_png.py`` on commit 2cde1e3, whose netlist and layout are those of the sign-off run. The access-time curve was made by ``make plots`` on commit 025ef38, before the read stack, the write driver, the wire loads and the model's start term changed, and was not made again.

.. figure:: kea_hold_butterfly.png

   Hold butterfly of the extracted bit cell at tt, 27 C, VDDA 0.4 V (hold_snm bench).

.. figure:: kea_read_waveforms.png

   Read of one column beside the replica column at ss, 0 C, VDDA 0.6 V (sense_margin deck, schematic column with extracted cells, run again with the replica bitline saved).

.. figure:: kea_access_vdda.png

   Access time from the clock edge at ss, 0 C, from the behavioural model and from the whole-macro run on the extracted array (model bench at 0.6, 0.7 and 0.8 V).

.. figure:: kea_bitcell.png

   Drawn bit cell, 7.04 x 2.70 um.

.. figure:: kea_array.png

   Drawn 16 x 16 array.

6. Simulating the SPICE view
----------------------------

The SPICE view is the core netlist (``cells/kea_core.spice`` with its leaf cells) and the array (``cells/kea_array.spice``, or the extraction of the drawn array). The project's whole-macro runs use trapezoidal integration at reltol 1e-4 with the KLU solver, a 100 ns maximum step and ``.ic`` on every cell's storage nodes and every output latch. The sign-off pattern deck sets reltol 1e-3 with trtol 1 on top of it, which saves 12% of its Newton iterations and read the same at tt, 0.6 V as the header's setting (design notes). With these settings alone, some runs stop with 'timestep too small' when one Newton attempt diverges on a node held by leakage alone, and the instant moves with any change of netlist or sequence. The pattern at ss and sf and the test-mode bench at ss and ff stopped in this way (design notes).

Adding a charge tolerance of 1e-15 C (``.option chgtol=1e-15``) to that setting carried every whole-macro run made with it to its end: the stand-in pattern at ss and sf, 0.6 and 0.8 V, on two netlists (commits 82eae61 and 48b9e16), and the access, model_access, disturb, standby and standby_write benches of every sign-off run. It costs about 2.4 times the timepoints. On commit 48b9e16 the stand-in pattern at ss, 0.6 V took 36,047 timepoints, against 15,234 for the sign-off pattern at tt, 0.6 V, and on commit 82eae61 the four stand-in runs took 3,525 to 3,752 s of analysis each on one core. This setting is recommended for any whole-macro simulation. After the test-mode deck's transient stopped, ngspice's batch mode ran it a second time from the deck's ``.tran`` line once the control section had ended, which cost 5,256 s at ff and gave nothing. That deck carries a ``.meas`` line outside its control section, and the pattern decks, which carry none, were not run twice after a stop.
