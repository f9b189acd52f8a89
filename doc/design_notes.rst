..
   =========================================================================
   design_notes.rst: design failures met, with cause and fix
   =========================================================================

venbpsd design notes
====================

Each entry is a circuit or bench that did not work as first written, with
the cause that was found and the fix that was made. Figures name the run
that showed them.

1. Logic gates
--------------

1.1 Slow rising edges
   The first gates rose in 0.54 to 0.75 ns into 200 fF at tt, because the
   PMOS was only one to two times the NMOS width. The PMOS was widened
   (inv 7 um, nand2 6.5 um, nand3 7 um, nor2 12 um), which gave 0.39 to
   0.45 ns (scratch gate deck, schematic, tt).

1.2 Narrow PMOS fingers
   A 7 um inverter PMOS drawn as four 1.75 um fingers rose in 2.05 ns. The
   same width as two 3.5 um fingers rose in 0.39 ns. The cause was not
   isolated further and is taken as a model-bin effect. The gates use
   fingers of 3.5 um or wider.

2. Switches
-----------

2.1 Narrow switch fingers
   A 4 um swn drawn as two fingers measured about 400 ohm at 0.55 V and
   15.9 kohm at 0.9 V at ss_cold, against 360 ohm and 6.0 kohm as one
   finger. The switch NMOS devices use one finger.

2.2 VCM switches at ss_cold
   At ss_cold a low-Vt NMOS with 0.9 V on its source has about 0.1 V of
   overdrive, so one swn unit reads 6.0 kohm at 0.9 V (ron sweep, ss_cold).
   The VCM switches of the resonator and the adder were changed to
   transmission gates (swt), which read 1.65 kohm a unit at 0.9 V at
   ss_cold and 461 ohm at tt, and each 10-unit branch has two of them.

3. Clock generator
------------------

3.1 CKQ too early at ff_hot
   CKQ taken from the middle of the delay chain rose only 0.03 ns after PH2
   fell at ff_hot. It was moved to the last tap of the chain, which gives
   0.34 to 0.63 ns over the corners, at the cost of about 0.5 ns more
   decision delay at ss_cold.

3.2 CKQ polarity
   The first CKQ buffer had three inversions after the NOR gate, giving the
   wrong polarity. It was found on reading the netlist before simulation and
   changed to two.

4. Benches
----------

4.1 Comparison in an ngspice control block
   ``let x = a > b`` in a control block is read as output redirection and
   writes a file. The comparison is written with ``lt`` and ``gt``.

4.2 Control vectors after a reset
   The settle bench runs the same transient three times with ``alterparam``
   and ``reset``. Every ``let`` vector of the first run belongs to its plot
   and was gone in the later runs, so the measures found nothing. The values
   that cross runs are kept in shell variables (``set``).

4.3 Ideal common-mode loop in a DC bench
   A scratch DC bench forced the CMFB node with an ideal source referred to
   VBN. The solver moved VBN to 7.9 V to satisfy it. The ideal loop is now a
   clamped B source referred to ground, and the ota bench closes its DC loops
   through 1e12 H only.

4.4 Settling bench blind to the largest transfer
   The first settle bench held VALID high and stepped INT1 in PH2 with the
   A1 charge alone. Rewritten with the quantizer deciding a 10 mV input
   (VALID 1.44 ns after PH2 falls at ss_cold) and a u sequence that takes w
   to 1.65 FS (range 0) and 0.95 FS (range 1) before PH2(7), it read
   0.70 % for INT1 in PH2 at fs/4 against the 0.5 % row (settle bench,
   ss_cold, schematic, landed OTA). Six VCM transmission gates and four
   virtual-ground switches on each C1 half, in place of two and two, gave
   0.52 %, so the rest is OTA1 (section 5).

4.6 Common-mode transient inside the settling steps
   With the replica-biased OTA and only four cycles between the reset and
   the steps, INT2 in PH1 read 0.93 % at range 0 (settle bench, ss_cold,
   schematic), because the output common mode was still recovering from the
   reset and moved between the nominal and the extended runs. The bench now
   idles for 15 cycles first. The worst step then read 0.29 % (INT1 in PH2,
   range 1) against 0.29 % after 30 idle cycles, and the run takes 11
   minutes a range.

4.5 Quantizer wire loads
   Estimated wire loads on the clock phases, CKQ and the quantizer nets
   slowed the 10 mV decisions by 0.31 to 0.55 ns, to 2.60 ns from PH2 to
   VALID (make quantizer, ss_cold, schematic). The 2.5 ns budget of the
   plan is exceeded by 0.1 ns and the settle bench carries that delay.

5. OTA
------

5.1 Low DC gain of the first cut
   The first folded cascode gave 37.6 dB at tt (DC sweep, schematic). The
   top PMOS sources sat at a drain-source voltage of 0.26 V against a
   saturation voltage of 0.27 V, and the cascodes had L = 0.15 um. In the
   resonator this read as a ringing error of 2.6 % and a pole radius of
   0.983 (ring bench, tt, scratch run). The sources, cascodes and sinks were
   moved to L = 1 um, the top devices widened to 120 um, and VBPC lowered so
   that the sources keep 0.39 V. The gain became 61 to 64 dB at tt.

5.2 Slow INT2 at fs/4
   With a 500 uA tail, INT2 in PH1 at range 1 (C1 bank of 20 units as load)
   settled with a time constant near 5 ns, and the fs/4 ringing error was
   0.97 % (ring bench, tt). The tail was raised to about 850 uA, which gives
   3.0 mS and brought the error to 0.36 %.

5.3 Common-mode kick at reset release
   The CMFB node has no DC path, so the operating point leaves it anywhere.
   With a 1 pF sink-gate load behind one refresh unit, the refresh corrected
   only 4.6 % of the error per cycle, and the outputs hit the rail when the
   integrator reset was released after four cycles (ring bench, tt). The
   sense and refresh capacitors were doubled to two units each. The ring
   bench now holds the reset for ten cycles and reads the swing only after
   the kick, because the four-cycle start is the start-up bench's case.

5.4 Common-mode offset of the switched-capacitor CMFB
   The refresh makes the output common mode equal VCM plus the difference
   between the sink-gate voltage that balances the currents and VBN. At tt
   the outputs settle 23 to 30 mV above VCM for sink splits from 75/70 to
   90/70 um, and 66 mV with a 130/20 split (start-up bench, tt, schematic).
   Transmission gates on the CMFB switches changed it by 2 mV, so charge
   injection is not the cause. Most of the imbalance comes from the tail,
   which is mirrored at L = 0.5 um from a VBP diode at L = 1 um and carries
   850 uA instead of the 500 uA that the width ratio gives. An 800 uA tail at
   L = 1 um (40 times the diode) brought the error at tt to 6 mV and the
   start-up count to 40 cycles (start-up bench, tt, schematic), but it was
   not carried through the other benches, and the design keeps the 220 um,
   L = 0.5 um tail. More refresh capacitance speeds the start-up (13 cycles
   with six units) but loads the outputs at every PH2 and raised the fs/4
   ringing error from 0.36 % to 0.95 % (ring bench, tt). The start-up row
   stays open at 22 mV (tt) and 29 mV (ff_hot).

5.5 Ringing fit and amplifier offset
   The first ring fit had no constant term. In the mismatch samples each
   OTA offset shifts x1 by a constant, which biased the fitted pole, and the
   20-sample spread reached 0.25 to 0.78 % against 0.29 to 0.36 % nominal
   (first sign-off run). Both pole fits now carry a constant term, which
   moves no pole, and the spread fell to 0.24 to 0.46 % (ring bench, tt,
   20 samples). A measurement test with a known offset covers it.

5.6 Hold-network step at ff_hot
   OTA2 in hold (Ci2 only, 0.2 pF load) was stepped by 10 fF into each
   virtual ground at ff_hot (make step). The output first moves 21 mV the
   wrong way through Ci2 and then overshoots the 37.7 mV step by 12.4 %, with
   a 1 % rebound after the peak, although the small-signal margin of that
   network is 64 to 66 degrees (ota bench). The feedforward through Ci2 and
   the second pole near the 430 MHz crossover are the likely causes. It is
   open against the 5 % target.

5.7 Gain at the top of the swing
   With the top sources at L = 1 um, the source and its cascode shared
   0.44 V at ss_cold, and near a 1.26 V output their output conductance
   reached 0.2 to 0.3 mS, which gave 50 to 53 dB at the edges of the
   +-0.36 V range (scratch DC sweep, ss_cold, schematic). The top sources
   went to 960/2 um with low-voltage cascode biases, which lifted the edges
   to 60 to 62.6 dB. The 66 dB aim needs gain boosting or less output
   current and is not reached.

5.8 Input pair against loop speed
   A 400/1 um input pair put about 2 pF of gate on the virtual grounds and
   slowed every loop. 280/0.7 um read 0.75 to 0.86 % ringing error at fs/4,
   200/0.5 um read 0.59 % but cost 1.5 dB of gain and left 50.6 degrees in
   the worst network, and 240/0.6 um was kept at 0.61 to 0.68 % (ring bench,
   schematic, three corners).

5.9 Folding-node pole
   A 240/1 um NMOS cascode put the folding-node pole low enough to leave
   56.6 degrees. It went to 168/0.7 um.

5.10 CMFB sink capacitance
   A 480/2 um CMFB sink put 5 to 11 pF on CMC, so each refresh corrected
   only a few percent of the error. The CMFB share went to 150/1 um, about a
   third of the sink current.

5.11 Slow bias start-up
   Start-up took 80 to 101 cycles because a 25 uA VBN copy charged about
   50 pF of sink gates and a 60 uA VBP diode about 180 pF of PMOS gates.
   VBN now comes from a 1/8 copy of the OTA (76 uA) and VBP from 120 uA,
   which gave 24 to 52 cycles (startup bench, schematic).

5.12 Replica offset
   A VBN copy that carried the tail current at the top source's drain
   voltage gave 15 to 23 mV of output common-mode offset, because the real
   tail sits 0.4 V lower and carries 4 to 7 % more. The half-circuit replica
   with its input device at VCMI brought the offset to 3.7 mV or less.

5.13 Common-mode lock-up after reset at ss_cold
   During reset the CMFB pulled the outputs to 0.5 to 0.6 V against the
   reset switches. After release, the output common-mode recovery pumped the
   input common mode to 0.8 V through Ci and the branch capacitors, the
   tail entered triode at 1.7 V, and a CMFB with 20 % authority could not
   pull it back (settle bench, 2.8 %). The CMFB share was raised to a third
   and VCMI lowered to about 0.4 V.

5.14 Gain-limited ringing error at fs/4
   The fs/4 ringing error stayed at 0.56 to 0.65 % over the corners (ring
   bench, schematic), and a run at tt with the clock slowed to 15 MHz still
   read 0.435 %, so most of it is static. It is set by the finite gain
   against a low feedback factor, about 0.42 % at tt. Thirteen input-pair
   geometries kept that product between 0.41 and 0.48 %, because a smaller
   pair raises the feedback factor as much as it costs gain. The gain is
   capped by the NMOS side of the output, where the drain conductance of
   the L = 0.6 um input pair loads the folding node. Closing it needs more
   gain at the folding node without slowing it (gain boosting) or less
   capacitance on the virtual grounds, and is open.

5.15 Long sinks against the folding-node pole
   Sinks of 600/2 and 900/3 um sat 0.1 to 0.15 V above saturation, where
   their channel charge loads the folding node while their conductance
   barely falls (49.7 degrees with 900/3 at ss_cold). A 300/1 um sink gave
   62.3 degrees at almost no cost in gain. A PMOS cascode narrowed to
   640 um sped only the small-load networks and lost margin, so it stays at
   960 um.

5.16 Scratch decks without the sign-off init
   Scratch ring decks run without the sign-off .spiceinit (numdgt and
   ngbehavior) read about 0.05 % low. Scratch runs now copy it.

5.17 Plain folded cascode against the drawn loads
   With the wiring of the drawn core added at the virtual grounds, X1, w and
   the plates, the plain folded cascode (240/0.6 input pair, 64 dB) settled
   with a time constant near 2.8 ns at tt, linear and not slew-limited, and
   its finite gain added about 0.45 % to the fs/4 ringing error. A ring run
   of the schematic with these loads lumped onto its nets read 1.83 % at
   fs/4 (signoff sim ring, tt), close to the extracted 2.10 %. A shorter,
   wider input pair settles fast but costs 3 dB of gain, and the gain row
   already sat at 60.4 dB at ff_hot. The NMOS cascodes are now gain-boosted,
   and the input pair is 640/0.35 in weak inversion. The same lumped ring
   run reads 0.06 % (fs/6) and 0.01 % (fs/4).

5.18 Booster level shift across corners
   A first booster, a PMOS follower driving an NMOS common-source stage,
   sets the folding node at the difference of two gate voltages. It moved
   from 0.11 V at ss_cold to 0.43 V at ff_hot, which put the sinks in triode
   at one end and cut the output swing at the other. Each booster is now a
   standard-Vt PMOS pair that compares its folding node with VBNC and drives
   the cascode gate from a mirror load. The folding node then sits at VBNC
   within a few millivolts at every corner. The low-Vt cascode keeps its
   gate below 0.95 V, inside the booster's output range.

5.19 Booster loop in a bench with an ideal common-mode loop
   In a trial deck whose output common mode was held by an ideal, wideband
   feedback source, both boosters oscillated in common mode near 600 MHz.
   With the switched-capacitor CMFB of the cell in place the same core
   settles cleanly, so trial decks keep ota_cmfb in the loop.

5.20 Phase margin of the light networks
   The first boosted core (800/0.35 input pair, 300/1 sinks, 30 uA boosters)
   left 43 degrees in the hold and gap networks at ss_cold (ota bench),
   because the wide input drains and long sinks load the folding node and
   the fast boosters add a doublet near crossover. The sinks are now
   150/0.5 and 75/0.5, the input pair 640/0.35, and each booster runs on
   15 uA. The ota bench then reads at least 67.1 degrees at ss_cold, 70.8
   at tt and 70.1 at ff_hot, with 74.0 dB as the lowest gain over the swing
   (schematic).

5.21 Operating point at the swing edge
   With the boosted cascodes, ngspice found no operating point for the ota
   bench at -0.72 V differential output (gmin and source stepping failed at
   tt and ss_cold), while +0.72 V converged. The bench now sets a nodeset
   on the outputs at their target voltages, and all three points converge.

5.22 Replica out of step with the resized core
   After the sinks and the input pair were shortened, the bias replica
   still copied the old devices, and the outputs sat 90 mV above VCM
   (start-up bench, tt). The replica now copies the new input device and
   sinks at 1/8, and its folding node is the boosters' reference, so the
   sinks of the core and of the replica see the same drain voltage. The
   start-up bench reads 8.3 mV (tt) and 8.5 mV (ff_hot) of final
   common-mode error.

5.23 Power of the extracted core
   With the drawn resonator and OTA in the modulator, power at tt rose from
   8.65 mW (schematic) to 9.06 mW against the 9 mW row (signoff run of the
   modulator configuration). The extracted wiring of the phase nets, about
   0.33 to 0.41 pF each, and the booster tails add about 0.4 mW. The row is
   open at this point. The VBP branch now carries 60 uA and the replica
   copies the OTA at 1/16, which saves 0.19 mW of bias current. Power reads
   8.88 mW at tt (signoff sim of the mod bench, drawn resonator and OTA).
   Start-up at ss_cold takes 39 cycles instead of 25 (startup bench,
   extracted). The smaller branches charge the same PMOS gate loads, but
   the slower start was not traced node by node.

5.24 Narrow fingers in the 1/16 replica
   The first 1/16 replica kept 23 fingers on its tail half, 5 um each,
   while the OTA tail has wide fingers. The narrow fingers carry less
   current at the same gate voltage, so CMC balanced 20 mV below VBN
   (operating point of the ota bench, tt), the outputs settled 35 mV off
   VCM and the start-up bench timed out at 101 cycles. The tail half now
   has 12 fingers, and the offset is 0.8 mV. Halving the NCB branch at the
   same time moved VBNC up by 31 mV through the narrow triode device, so
   that branch keeps its 30 uA.

5.25 INT2 settling at the hot 1.7 V crossings
   make crossings on the schematic reads 0.70 % of settling error at ss,
   85 C, 1.7 V and 1.01 % at ff, 85 C, 1.7 V against the 0.5 % row, in
   INT2's DAC step and its PH1 transfer at fs/4, while ss_cold reads
   0.22 %. The same run at ff, 85 C, 1.7 V with the previous bias reads
   1.02 %, and with the settle bench before its shorter runs 1.007 %, so
   neither change is the cause. The cause has not been found, and the two
   crossings stand open.

6. Verification flow
--------------------

6.1 Stale netlist in a full run
   One full run simulated an alternative OTA netlist that a parallel edit had
   written into build/netlist, and read 1572 % settling error at ss_cold and
   4.4 % notch error. Its figures were discarded. Netlists are rebuilt by
   make from the committed schematics before every run.

6.2 Finger-level extraction too slow to simulate
   Magic's flat netlist makes every finger its own BSIM4 instance (1,444
   MOSFETs in the resonator against 188 merged), and one extracted ring
   run took 988 s against about 110 s for the schematic. ``make pex``
   extracts capacitance only, merges parallel fingers into one device with
   the summed width and nf, and keeps every capacitor (100 % of Magic's
   wiring capacitance). The ring result moves by 0.0025 points (tt, fs/4).

6.3 Merged fingers as M copies
   ext2spice's own merge writes M=N and scales one finger's junction areas
   by N, which misstated the areas of some nodes by half, and the kit
   scales mismatch with w*l*mult, not M. The script extracts with
   ``merge none`` and sums widths, areas and perimeters itself.

6.4 Net names in the project's extraction
   With only the ports labelled in the top cell, the inner nets came out
   with generated names and the benches could not probe wp, wn or CMC.
   The resonator labels its inner nets on their metal3 trunks, and the OTA
   labels CMC. Subcell labels are erased before flattening, because the
   two OTAs' OUTP labels would otherwise join.

6.5 Capacitor order from run to run
   Magic writes the coupling capacitors in a different order on each run,
   so the script sorts them and the netlist is the same byte for byte.

6.6 CI over its time aim
   The clean-clone CI run took about 35 minutes on 8 cores against the
   30-minute aim. The sign-off runs its benches in the order of the limit
   rows, so the two settle runs of about 700 s start last and set the end,
   after 46 ring runs. The ring bench now prints every 0.25 ns instead of
   every 0.1 ns, which cut one run from 136 s to 96 s and moved the fs/6
   error at tt from 0.4850 % to 0.4848 % (standalone ngspice on the
   extracted resonator). A 0.5 ns step moved it by 0.012 points and was not
   taken. Each settle run now stops half a cycle after its last measured
   edge, and its figures at ss_cold did not change (0.2168 %). A start-up
   run ending at 72 cycles instead of 100 gave the same counts, but OTA1
   was still 11.3 mV off VCM at its end (tt), against 9.0 mV after 100
   cycles, so the start-up bench keeps its 100 cycles. A 0.2 ns
   step or a relative tolerance of 1e-4 in the settle bench gave the same
   figures within 0.008 points but no clear speed-up, so neither was taken.
   The next clean-clone CI run still took about 41 minutes. With eight runs
   in parallel each mod run took 780 to 840 s and each ring run about
   100 s, while a settle run that ran nearly alone took 259 s, so the runs
   are limited by the shared machine rather than by their step counts. The
   30-minute aim is not met.

6.7 Small coupling capacitors in the extraction
   ``ext2spice cthresh 0.1`` dropped 579 of the resonator's 2,021
   capacitors (24.7 fF in all) and cut a ring run from 97 s to 78 s of
   CPU time, but the ringing error at tt moved from 0.4848 % to 0.4909 %
   (fs/6) and from 0.0576 % to 0.0645 % (fs/4). At 0.5 fF the fs/4 error
   fell to 0.0334 %. Both thresholds move a row by more than a change of
   solver does, so the extraction keeps every capacitor. Datasheet section
   6 gives the rows.

6.8 Bit-stream figures under another solver
   KLU in place of Sparse 1.3 cut a mod run at tt from 606 s to 360 s of
   CPU time. The tone error moved from 0.0012 to 0.048 dB (fs/6) and from
   0.156 to 0.259 dB (fs/4), and the notch error by up to 0.005 points.
   Power moved by 0.002 mW, and the ring, settle and start-up figures,
   where no decision feeds back, by at most 0.0005 points. The bit streams
   differ from the first decision after the reset on (112 and 180 of 320
   bits differ). Both integrators start from zero and the tone starts at
   zero, so that decision sees an adder output within rounding of zero,
   and the rest of the stream follows from it. A first check with two deck
   lines swapped under Sparse gave the same figures to the last digit and
   showed nothing. Under Sparse with VCM raised by 1 uV, the bit streams
   at tt were those of KLU bit for bit, with tone errors of 0.0481 and
   0.2585 dB and notch errors of 0.4735 and 0.0571 %. KLU is kept, and a
   tone or notch figure of the mod bench is good to about 0.1 dB and
   0.005 points while the bench leaves its first decision to rounding.

6.9 Run order in the sign-off
   signoff starts the runs of a configuration in the order of the limit
   rows that first use them. A trial configuration with three command
   benches, listed in one order under ``[[bench]]`` and judged by rows in
   another, ran them in row order under both ``signoff sim`` and ``signoff
   run``, and a row of the including file ran after the included rows.
   The locked venbpsd.limits.toml names the ring rows first, so the 46
   ring runs start before the six mod runs, and neither the bench order
   nor a row of the project's own file can change that. Starting mod
   first needs its rows moved ahead in the locked file.

6.10 Shorter reset in the ring bench
   A ring bench with 6 cycles of reset and the kick at cycle 8, in place
   of 10 and 12, took 44.5 s of CPU time against 59.4 s, but moved
   mismatch sample 1 at fs/4 from 0.0563 % to 0.0456 % (tt, KLU on both).
   Only 0.003 points of that come from the shorter record, so the reset
   and the kick cycle are kept and only the record after the kick is cut
   from 48 to 36 cycles.

6.11 Fewer idle cycles in the settle bench
   With 8 idle cycles in place of 15, a settle run took 330 s of CPU time
   against 528 s (KLU on both), but the output common mode was still
   28 mV off VCM before the steps, against 19 mV, and the worst error rose
   from 0.217 % to 0.306 % (fs/4) and from 0.127 % to 0.229 % (fs/6) at
   ss_cold. The bench keeps its 15 idle cycles.

6.12 Step transient through inductor bias loops
   The OTA block run of the model first closed its DC bias loops through
   1e12 H, as the ota bench does for its AC runs. Its short step transient
   stopped at 0.4 ps on a vanishing time step (tt, extracted OTA). With
   all three loops through 1 Tohm resistors instead, the CMFB switch that
   is on in the chosen phase held the CMFB control node, the output common
   mode settled at 0.864 V instead of VCM, and the gain at 0.36 V per side
   read 1.2 dB above the ota bench (76.8 against 75.6 dB at tt). The
   differential loops now close through noiseless 1 Tohm resistors, and the
   common-mode loop keeps its inductor. The transient then runs, and the
   gain reads 75.64 dB.

6.13 Settle bench tolerance under KLU
   With KLU, a relative tolerance of 1e-4 in place of 1e-5 cut a settle
   run from 485 to 316 s of CPU time at ss_cold, with eight runs sharing
   the machine, and every one of the ten step errors moved by at most
   0.0003 points (0.2168 % worst at fs/4 against 0.2165 %). The bench
   now runs at 1e-4. Holding each measured phase 100 ns instead of 300 ns
   longer moved the errors by up to 0.03 points, because the outputs are
   still moving 100 ns into the hold, so the 300 ns holds stay. Trapezoidal
   integration in place of Gear took 9 % less time and was not taken.

6.14 Time step and ring record
   None of the transient decks set a maximum step, so ngspice held every
   step to the print step (0.25 ns in ring and mod, 0.1 ns in start-up and
   0.05 ns in settle and the clock block run). With the maximum at 0.5 ns
   (ring, mod, start-up) and 0.2 ns (settle, clock) the step control
   works from the truncation error alone. Every figure in this note is
   from the extracted resonator and OTA, on copies of the run folders of
   the CI of commit bb1c1e8 and in the CI of commit fc4d373. The ring
   figure carries its own numerical error. At a relative tolerance of
   1e-4 the ring deck reads 0.4924 % and 0.0761 % at tt, against
   0.4837 % and 0.0581 % at 1e-3. The ring record now ends 26 cycles
   after the kick, which leaves 24 samples to the fit. Refitted on their
   first 24 samples, the 46 ring runs of a CI moved by at most 0.0081
   points. Both changes together moved the six corner figures of the
   ring bench by -0.0065 to +0.0124 points (0.4837 to 0.4912 % at tt
   fs/6, 0.4378 to 0.4502 % at ff_hot fs/4), and at tt towards the
   tighter tolerance. The settle errors moved by at most 0.0013 points,
   the start-up count not at all, the mod notch by at most 0.0044 points
   and power by 0.001 mW. A 1 ns maximum saved nothing more in the ring deck
   and moved the mod notch by 0.01 points. Device bypass
   (``.options bypass=1``) cut a ring run by 16 % but moved it from
   0.4837 % to 0.3244 %, and a relative tolerance of 2e-3 moved it by
   0.04 points, so neither was taken. The clock block run's phase times
   moved by 14 and 20 ps.

6.15 Loop-gain injection on the extracted OTA
   The ota bench formed the differential loop gain from one side of the
   break, -v(yn)/v(gn) for the voltage injection and -i(via) for the
   current injection. The drawn OTA is not its own mirror image (INP to
   OUTP 0.73 fF, INN to OUTN 0.08 fF in the extraction), so the injected
   differential signal leaks into the input common mode, and below about
   1 MHz the one-sided ratios read a loop gain of 45 dB in INT1's PH1
   network at tt against the 80 dB open-loop gain printed by the same
   deck. The bench and the model's OTA block run now take both ratios
   between the two sides, -(v(yn) - v(yp)) / (v(gn) - v(gp)) and
   (i(vib) - i(via)) / 2.

   The differential loop gain then fits -1.045e4 / (1 - jf / 23 kHz)
   below 1 MHz within 0.1 %, a right-half-plane pole. The couplings from
   each input to the output in phase with it (0.81 fF in all, against
   0.39 fF to the outputs in opposite phase) form a positive loop that
   the break at the inputs does not open. Its gain, estimated as A times
   0.4 fF over a few hundred fF at the input, is above one, which the
   fitted pole bears out. The open-loop OTA would
   therefore latch, while the closed loop, with one counter-clockwise
   encirclement of -1, is stable, and near the crossover the phase
   behaves as in an ordinary dominant-pole loop. The 0.4 fF sits in
   parallel with 530 fF of integrating capacitance. With the differential
   ratios the worst phase margin moved from 69.7 to 66.4 degrees at tt
   (the adder in its hold network during the gap),
   from 66.7 to 63.1 degrees at ss_cold and to 70.4 degrees at ff_hot
   (``signoff sim signoff/venbpsd.toml ota``, extracted OTA), and the
   4.3 % overshoot of ``make step`` fits a margin near 65 degrees.

7. Layout
---------

7.1 Sparse first floorplan
   The first drawn resonator placed every branch in its own column and
   routed the cross-block nets through two metal4 channels. It passed DRC
   and LVS, but covered 477,860 um2, and the extracted X1P and wp carried
   353 fF and 371 fF of wiring (about 90 fF of it P-to-N coupling) against
   the 40 fF estimate. OTA1 in PH2 and OTA2 in PH1 were left about 1 %
   unsettled, and the extracted ring read 2.36 % (fs/4, tt), 3.36 % (fs/4,
   ss_cold) and 0.87 % (fs/6, ss_cold) against 0.7 % (signoff run of the
   resonator configuration). The core was replanned with each OTA beside
   its own array and the C0 and C1 switches between the two arrays.

7.2 Cells extended on disk
   Magic loads a cell that already exists as a .mag file and paints over
   it, so a second run of the script doubled every shape. The script
   deletes its own .mag, .ext and .gds files first.

7.3 MIM spacing
   capm.11 keeps other metal3 1.34 um from a MIM plate. That sets the
   8.1 um unit pitch and how far the top-plate stubs step off the plate.

7.4 Merged metal2 rails
   Metal2 rails of two switch columns merged inside a shared bus strip and
   shorted PH1 to PH2DB and VDD to VSS (LVS). Each bus strip is now fed
   from one side only.

7.5 Via enclosure in the OTA
   Metal1 drops and gate risers ended flush with via1 (via.5a and Magic's
   metal1-over-via1 rule, about 10,000 errors), and the metal2 stubs of the
   tap rings ended 0.02 um past via1 (m2.5). Both now extend past the via.

7.6 Latch-up tap distance
   A shared ring around device rows longer than 120 um had taps only at
   the row ends (LU.2, LU.3). Tap straps now cross each ring between rows.

7.7 Input-pair well on TAIL
   The input pair's n-well is tied to TAIL, so its capacitance to the
   substrate lands on TAIL. A well spanning the whole block width gave
   1186 fF on TAIL. The well was shrunk to its row, and the L = 1 and
   L = 2 devices were drawn as 20 um fingers, which took TAIL to 798 fF and
   OUTP to 262 fF (extracted OTA cell).

7.8 Via2 enclosure at track ends
   Metal2 tracks ended 0.15 um past the trunk via2, which broke KLayout
   via2.5 (54 errors) and Magic via2.4a (218 errors). Metal2 now runs
   0.3 um past every end via.

7.9 Top-plate coupling inside a row
   With the two top-plate tracks of a row 1.6 um apart, g1a and g1b coupled
   by 52 fF and ra0p and ra0n by 52 fF. Moving the tracks to +-4.4 um on
   metal4 stubs cut these to 25 and 28 fF.

7.10 Drawn OTA against its schematic
   The first merge of the drawn OTA failed LVS on sizes (an input pair of
   280/0.7 um against 240/0.6 um). Later, a 300/1 um sink drawn in pairs of
   20 um fingers came out at 280 um, and 30 um fingers broke the latch-up
   tap distance (LU.2). The sink is now 20 fingers of 15 um in both the
   schematic and the layout.

7.11 Extracted ringing error of the banded floorplan
   The banded floorplan (OTA1, INT1 array, switch rows, INT2 array, OTA2)
   halved the wiring on X1 and w, but the extracted ring still reads 2.2 to
   2.9 % at fs/4 and 0.9 to 1.1 % at fs/6 (signoff run of the resonator
   configuration). X1 and w carry 315 to 330 fF, of which about 183 fF is
   inside the OTA cell, and each C1 bottom plate carries 180 to 200 fF,
   because the C1 VCM switches sit in rows 0, 2 and 7 and their trunks run
   most of the array height. The coupling between the virtual grounds and
   the outputs that would change the ratios is small (5 to 9 fF across the
   halves). With a settling time constant of about 2.3 ns on the schematic,
   the added load leaves INT2 in PH1 and INT1 in PH2 unsettled by over
   1 %. The fix is a faster OTA and the C0 and C1 switches placed in the
   rows of their own capacitors, and it is open.

7.12 Virtual-ground wiring of the wide input pair
   The first redraw of the boosted OTA raised the wiring on the virtual
   grounds to 210 to 224 fF, because 64 gate fingers per side need longer
   gate rails (INP and INN inside the OTA went from 61 to 81 fF). The rows
   now sit against the east ring, the input gate rails are 1.5 um apart,
   and the input row lies next to the NMOS rows so its pads meet the
   integrating-capacitor rows. g1a and g1b are back at 189 and 207 fF.

7.13 Folding-node rails across a shared row
   With the booster PMOS in the input pair's row, the folding-node rails
   spanned the whole row and each folding node carried 194 fF, because the
   row procedure gave a net's rails under and over a row one common span.
   Separate spans and short inner trunks bring it to 181 fF.

7.14 Bottom-plate tracks under the other side
   Each row's bottom-plate tracks ran under the other net's plates, which
   coupled X1P to X1N by 25 to 31 fF and lc1fp to lc1sp by about 20 fF.
   The tracks now run 3.3 um off the row centre, reached through metal3
   tabs, and the end dummies tie to a VSS trunk on their own side. The C1
   bottom plates fell from 211 to 224 fF to 187 to 200 fF, and the C0
   bottom plates from 162 to 168 fF to 122 to 125 fF.

7.15 Planted layout fault after a band move
   Moving the C0 and C1 switches into the bands of their capacitor rows
   changed the band table, and the patch of the planted layout fault no
   longer applied. It was made again against the new table, and LVS still
   catches it.

8. Model
--------

8.1 Transistor ringing at fs/4 across corners
   The model bench compares the model's ringing with the ring deck run on
   the extracted resonator at the same corner. At fs/6 the two agree
   within 0.19 % at every corner. At fs/4 the transistors ring at
   0.248922 fs at ss_cold and 0.251095 fs at ff_hot (-0.43 % and +0.44 %),
   while the model rings at 0.249973 fs and 0.249566 fs, so model_ring
   reads 0.42 % and 0.61 % against 0.3 %. The model's C0 and C1 come from
   the extracted capacitors, and its gain, settling and slew lower its
   fs/4 frequency by 0.22 % at ff_hot (0.250105 fs with them off), the
   other way from the transistors.

   One-variable runs of the ring bench at fs/4 (extracted) show that the
   shift follows temperature. At tt the error is -0.28 % at -40 C, -0.06 %
   at 27 C and +0.20 % at 85 C. At ff it is -0.02 % at 27 C and +0.43 %
   at 85 C with 1.8 or 1.9 V. At ss and -40 C it is -0.28 % at 1.8 V
   against -0.43 % at 1.7 V. The pole radius moves with it, above 1 when
   cold and below 1 when hot. In the fs/4 waveform at tt, x1 steps by a
   fixed -14.6 mV at every PH2 to PH1 edge and w by a fixed -6.7 mV at
   every PH1 to PH2 edge, whatever the state, which moves no pole. Loading
   the four booster outputs of the resonator's OTAs with 0.5 pF each, so
   that the boosters are slower while the DC gain is kept, moves the fs/4
   ringing to 0.249569 fs at ss_cold and 0.250323 fs at ff_hot and the
   radius to 1.005 and 1.012. The booster loops therefore set most of the
   corner spread at fs/4, through a settling component that the model's
   single pole per network does not have. The fix belongs to the booster
   redesign, whose loop margin is the open booster_pm row. With the
   single pole, model_ring read 0.61 % at ff_hot (8.2 gives the later
   attempts).

8.2 Phase-end error of the OTA networks
   Run at 15 MHz instead of 30 MHz (one variable, extracted, 48 cycles),
   the ring deck rings at fs/4 with -0.198 % at tt, -0.189 % at ss_cold
   and -0.168 % at ff_hot, against -0.06 %, -0.43 % and +0.44 % at
   30 MHz. The corner spread is therefore a settling effect of the
   30 MHz phases, and not of the capacitors or the gain.

   A 0.1 V differential step in each network of the OTA block run shows
   the boosted OTA's own settling at the end of the phase. In the C1
   network at fs/4 it overshoots by 0.13 % at ff_hot, is within 0.002 %
   at tt and is 0.22 % short at ss_cold, where a 10 ns tail remains. The
   single pole from the AC crossover has it 0.20 % short at ff_hot,
   because it cannot overshoot. The model now takes this phase-end error,
   eps, in place of the single pole wherever the OTA does not slew. This
   lowered model_ring from 0.61 % to 0.384 % at ff_hot and from 0.42 % to
   0.302 % at ss_cold (``signoff sim signoff/venbpsd.toml model``, commit
   0b63cb6). The small steps run under KLU in a deck of their own. In the
   OTA run, under Sparse 1.3, the output drifted by 60 uV over the 50 ns
   record and moved eps at tt by up to 0.0005.

   A third trial switched the OTA's CMFB phases together with the step,
   as in the resonator, to see whether the switched CMFB capacitors kick
   the boosters. Every eps moved by less than 5e-5, so this was not
   taken. The OTA in its own network therefore accounts for about a
   third of the fs/4 spread, and the rest arises only in the switched
   resonator as a whole. Three attempts are recorded: the single pole
   from the AC crossover (0.61 %), the measured phase-end error
   (0.384 %, kept) and the phase-end error with the CMFB phases
   switching (no change). With the feedback factors measured between
   both sides of the break (note 6.15) it reads 0.372 % at ff_hot and
   0.317 % at ss_cold (clean-clone CI of commit 8031513), and it stays
   open until the booster redesign.

9. Logic
--------

9.1 Kit cells in the modulator benches
   The gate netlist of ``make logic`` names sky130_fd_sc_hd cells, and the
   sign-off replaces every such cell with the kit's own netlist, which has
   no junction areas, so the estimated areas of the build copy never
   reached a sign-off run. Each cell that synthesis uses is now listed in
   signoff/venbpsd.toml with ``parasitics = "c"``, so the benches run the
   kit's layout of the cell extracted with capacitance, and ``make logic``
   fails when synthesis picks a cell that is not listed. The 20 cells
   raise the circuit equations of the mod deck from 2,351 to 4,062 and
   the CPU time per time step by about 65 %, with the same number of
   steps. In a 45-cycle trial of the mod deck at tt the extracted cells
   took 122 s and the kit netlist with estimated junction areas 102 s.
   The extracted cells were kept, because they are the cells as drawn.

9.2 Range register after reset
   Every register of venbpsd_ctrl is cleared by the synchronised reset,
   so RANGE leaves reset at 0. With the RANGE pin high, the register
   changes three edges after the release and the change restarts the
   four-period hold, so at fs/4 the integrators are released at 12.6
   periods instead of 9.6 in the mod bench. This costs three periods once
   and keeps every output known in reset, so it was kept. The mod bench
   starts its record at the one rising edge of RES_RST_N.
