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
