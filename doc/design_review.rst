..
   =========================================================================
   design_review.rst: review findings of the modulator plan and their tests
   =========================================================================

venbpsd design review
=====================

1. Scope
--------

The loop timing, block partition, unit capacitors and budgets were reviewed
before design work by reviewers who had only the requirements and the plan.
Each finding below was worked as a concrete failing case, and the plan was
fixed before any circuit was drawn. The status column gives the state of the
covering test in the current tree, with the run that produced it.

2. Findings
-----------

The table below lists every finding with its covering test. Rows R12 to R18
come from a later review of the first whole circuit, in which the landed
netlists, benches and documents were read against the specification and the
plan, and one ota bench, one DC sweep of the OTA and the ideal loop equations
were run. Rows R19 to R22 come from a review of the drawn and extracted
core and of the model and logic plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Status
   * - R1
     - INT1 sampled u in PH1 while INT2 and the adder sampled it at the end
       of PH2. The T/2 skew raised the STF at the centre by 2.2 dB (fs/6)
       and 4.7 dB (fs/4).
     - serious
     - Every input branch samples u at the end of PH2. INT1 integrates its
       A0/B0 charge in PH1 and its C1 charge in PH2.
     - tone_fs6_tt and tone_fs4_tt against the ideal model. Model tests
       model_stf_tone_range0, model_stf_tone_range1, model_stf_exact_range0
       and model_stf_exact_range1 (STF of 1 at both centres).
     - Met. tone_fs6_tt and tone_fs4_tt pass (0.005 and 0.097 dB, schematic), and the four STF model tests pass.
   * - R2
     - Phase margin taken only with OTA1 in PH2. OTA2 in hold crosses over
       near 1.4 GHz with about 52 degrees.
     - serious
     - One margin per network (INT1 in PH1 and PH2, INT2 in PH1 and hold,
       both ranges, adder tracking). The adder is reset with its outputs on
       VCM and its inputs on VCMI, never in unity feedback.
     - ota_pm and cmfb_pm at every corner. Step transient of OTA2 in hold
       at ff_hot.
     - ota_pm and cmfb_pm met at tt, ss_cold and ff_hot (worst 58.7 and 70.0 degrees, schematic). The OTA2 hold step at ff_hot (make step) overshoots by 12.4 % after a 21 mV feedthrough kick, against the 5 % target, so that part is open.
   * - R3
     - The ring bench with Y held pushed w to 1.9 FS (0.4 V per side) at
       fs/6, beyond the swing at ss_cold.
     - serious
     - The ring bench starts from reset with Y high and INP/INN on
       VREFP/VREFN and kicks u to 0.7 FS for one cycle (ideal peak 0.29 FS).
     - ring rows. The ring bench prints swing_v, the peak OTA1 and OTA2
       output swing per side after the kick.
     - Met. The ring rows pass at every corner and over 20 mismatch samples (worst 0.59 %, schematic). The peak swing per side after the kick is 0.10 V at ss_cold and 0.19 V at ff_hot, inside 0.36 V.
   * - R4
     - The tone rows cannot see the notch (a notch 3 % off moves the 256-bit
       tone by at most 0.4 dB), and no transistor row covered the RANGE
       path.
     - serious
     - The mod bench fits the pole pair of x1(n) against the run's own u(n)
       and y(n) and prints notch_err_pct.
     - notch_fs6_tt, notch_fs4_tt, notch_fs6, notch_fs4. Measurement tests
       model_notch_shifted (0.7 % shift) and model_notch_stuck_bank.
     - Met. The notch rows pass at every corner (worst 0.51 %, schematic). The model tests of a 0.7 % shifted notch and of a stuck bank pass.
   * - R5
     - At ss_cold a transmission gate at 0.9 V conducts through its NMOS
       alone, and the settling budget had no switch term.
     - serious
     - Low-Vt switches on every node, VCM switches as low-Vt transmission
       gates, switch RC at most a tenth of the OTA time constant.
     - make ron (on-resistance of every switch cell, 0.3 to 1.5 V, at
       ss_cold, tt and ff_hot). settle row.
     - make ron run at ss_cold, tt and ff_hot (recorded in the datasheet). VCM switches were changed to transmission gates from it. The settle row is met at 0.49 % (ss_cold, schematic).
   * - R6
     - y can take 2.5 ns after PH2 falls, while the adder reset and the DAC
       could start 0.5 to 0.8 ns into PH1.
     - minor
     - The quantizer exports VALID. The DAC switches are gated by PH1D and
       VALID, and the adder reset waits for VALID.
     - make quantizer (decision delays, 1 V and 10 mV, both signs, both
       previous decisions) and make valid (quantizer, adder and resonator,
       VALID against the DAC and adder-reset gates), both at ss_cold.
     - make quantizer and make valid run at ss_cold. VALID rises 1.11 to 2.02 ns after PH2 falls, the DAC gate 0.13 to 0.56 ns after VALID and the adder reset 0.13 to 0.15 ns after VALID, for 300 mV and 10 mV of both signs after both previous decisions.
   * - R7
     - The settle row had no range, and INT1's PH2 time constant at fs/4 is
       1.57 times that at fs/6.
     - minor
     - The settle row runs at range 0 and 1 and takes the worst of the PH1
       and PH2 steps of both integrators.
     - settle row at ss_cold.
     - Met with little margin. The settle row runs at range 0 and 1 at ss_cold, and the worst case is INT1 in PH2 at fs/4, 0.49 % (schematic).
   * - R8
     - The SNDR margin over tone placements is 1.2 to 3.6 dB, and a tone
       exactly at fs/4 can read 45.7 dB in a limit cycle.
     - minor
     - SNDR tones on a prime bin 30 to 60 kHz above the centre. Settling
       cut to 0.05 % per phase.
     - sndr rows. Model SNDR over 16 tone placements per range at ss_cold.
     - Met in the model. ``make placements`` runs the model with the block figures of the ss_cold model bench over 16 prime-bin placements per range, 30 to 74 kHz above and below the centre, at -6 dBFS (65,536 points), and the lowest SNDR is 47.55 dB (fs/6) and 49.30 dB (fs/4), with the phase-end errors of the OTAs in the model.
   * - R9
     - A RANGE change in mid-run pushed the states to 2.42 FS.
     - minor
     - venbpsd_ctrl resets the integrators for four cycles after every
       synchronised RANGE change.
     - Logic bench toggling RANGE around the model.
     - Met. venbpsd_ctrl holds RES_RST_N low for four periods from the
       edge where RANGE changes. The logic bench toggles RANGE more than 20
       times around the model and reports no failed check, with the states
       within 1.8 FS (fs/6) and 1.25 FS (fs/4), and the planted fault that
       cuts the hold to one period is caught with 142 failed checks
       (``signoff sim signoff/venbpsd.toml logic``).
   * - R10
     - kT/C noise was stated below -80 dBFS. Referred through the A0
       capacitor it is about -72 dBFS at fs/4 and 85 C.
     - minor
     - Text corrected. No row fails.
     - Per-branch estimate from .noise in the datasheet.
     - Estimated in the model bench's block runs (kT/C of each branch from the extracted capacitors, OTA noise from .noise, referred to the input through the loop at the notch), stated as an estimate: -70.7 dBFS (tt), -72.3 dBFS (ss_cold) and -69.2 dBFS (ff_hot) in 200 kHz at fs/4. The model injects it as seeded white noise.
   * - R11
     - CI time omitted start-up runs, fault reruns and the logic cells.
     - minor
     - Counted. Circuit faults aim at ring and ota rows.
     - Per-bench CPU times from the CI log.
     - A clean-clone CI run on 8 cores took 19.7 minutes of wall time and 125.2 CPU minutes (commit 8031513) with the control logic's kit cells in the mod and start-up decks, against 14.2 and 88.6 before them (commit 379584c) and 20.3 and 114 at commit bb1c1e8. Every run is within a quarter of its time-out, with the mod time-out at 60 minutes. The datasheet's CI section gives the CPU time per bench before and after each step of cuts, measured run by run, because signoff reports time per check, not per bench.
   * - R12
     - At ss_cold the OTA kept 60 dB only over about +-0.26 V per side
       (51.6 dB at 0.70 V differential), while a -6 dBFS tone at fs/6 takes
       the states to 1.65 FS, 0.35 V per side.
     - serious
     - The top of the output stage is biased from a replica of the source
       and cascode at their own current density, and the top sources are
       widened.
     - ota bench, gain_db taken as the lowest DC gain over balanced outputs
       and +-0.36 V per side, every corner. The mod bench prints
       x1_side_v and w_side_v.
     - Met at the three corners, open at one crossing. With the gain-boosted NMOS cascodes the lowest gain over the range is 75.6 dB (tt), 74.1 dB (ss_cold) and 76.5 dB (ff_hot) on the extracted OTA, above the 66 dB target. At ff 85 C 1.7 V the edge gain is 59.0 dB and at ss 85 C 1.7 V 62.8 dB (make crossings, schematic). The mod bench reads up to 0.33 V per side on x1 and 0.35 V on w at fs/6 (extracted).
   * - R13
     - The adder between the fall of PH2 and its reset (Cf alone) had
       52.1 degrees at ff_hot, and OTA1 and OTA2 in the non-overlap gaps
       were not measured.
     - serious
     - The folding-node pole and the minimum load are raised so that every
       network keeps 55 degrees with margin.
     - ota bench, one line for the adder hold network and one for each OTA
       in the gaps, in ota_pm and cmfb_pm at every corner.
     - Met. The ota bench measures the adder hold network and each OTA in the gaps, and the worst network keeps 66.7 degrees (ss_cold, extracted OTA).
   * - R14
     - INT1 in PH2 at fs/4 read 0.49 % at ss_cold against 0.5 %, and the
       C1 path switches alone gave 0.52 ns of RC.
     - serious
     - More transconductance for OTA1, six VCM transmission gates and four
       virtual-ground switches on each C1 half, and at most 0.25 % on the
       schematic before the core is drawn.
     - settle row at ss_cold, schematic and then extracted.
     - Met at the three corners, open at two crossings. The settle row read 0.069 % on the schematic before the bias trim, and reads 0.22 % on the extracted resonator (worst at ss_cold, fs/4), against the 0.25 % target on the schematic. INT2 reads 0.70 % at ss 85 C 1.7 V and 1.01 % at ff 85 C 1.7 V (make crossings, schematic), with the cause not found. Each C1 half has six VCM transmission gates and four virtual-ground switches, about 0.18 ns of RC from the make ron figures.
   * - R15
     - The settle bench held VALID static and stepped INT1 in PH2 with the
       A1 charge alone, so it missed the loop's largest transfer
       (C1 w = 0.8 V at fs/4) and the late DAC.
     - serious
     - The bench runs the quantizer on a 10 mV input, so VALID rises with
       its own delay, and steps INT1 in PH2 with w at 1.65 FS (range 0)
       and 0.95 FS (range 1).
     - settle row at ss_cold.
     - Met in the bench. VALID rises 1.9 ns after PH2 falls on a 10 mV decision, w reaches 1.65 FS (range 0) and 0.95 FS (range 1) before the PH2 step, and the bench idles 15 cycles after the reset first.
   * - R16
     - The switched-capacitor CMFB copied the mismatch between the sink
       gate and VBN into the output common mode, 22 mV (tt) and 29 mV
       (ff_hot) above VCM, so the start-up row was missed.
     - serious
     - The CMFB reference comes from a replica of the OTA's own current
       balance.
     - startup row at every corner.
     - Met. The start-up row reads 25 to 39 cycles (extracted), and after 100 cycles the common mode is at most 9.0 mV off VCM (tt), 5.4 mV (ss_cold) and 6.6 mV (ff_hot), inside the 10 mV target, with the replica at 1/16 and 12 tail fingers. In the settle bench at the crossings the outputs sit 5 to 15 mV off VCM before the steps (make crossings, schematic).
   * - R17
     - OTA2 in hold at ff_hot overshot a 10 fF step by 12.4 %.
     - minor
     - With R13.
     - make step at ff_hot.
     - Met. make step at ff_hot overshoots by 4.3 % with the boosted OTA (schematic).
   * - R18
     - The leaf schematics were grids of devices written by a generator,
       the ota bench kept a second copy of the OTA, and a missing crossover
       would have repeated the previous network's margin.
     - minor
     - Every leaf is drawn as the circuit and edited directly, the
       generator is gone, the CMFB is its own sub-cell so the bench opens
       the common-mode loop without a copy, and a network without a
       crossover voids the run.
     - The schematics themselves, ota bench.
     - Met. Every leaf schematic is drawn by hand and the generator is removed. The ota bench opens the common-mode loop between ota_core and ota_cmfb, and a network with no crossover voids the run.
   * - R19
     - The drawn resonator does not keep the ratio of whole units. Summed
       by branch from the extracted netlist, C0/Ci2 is -0.86 % and C0 C1 at
       range 0 is -0.57 % (about -0.32 % of the fs/6 notch), and the C1
       step is 2.0127. The top-plate wiring of Ci1 and Ci2 and the C0 cross
       term are the largest terms.
     - serious
     - Every unit gets the same top-plate stub and the same overlap of its
       own bottom plate, top-plate tracks are shielded from other
       branches' bottom plates, and P and N are drawn as mirror images.
     - Effective ratios summed from the extracted netlist, recorded in the
       datasheet; ring and notch rows on the extracted core; make mismatch.
     - Open. The drawn core is unchanged, and the extracted fs/6 ringing
       error stays at 0.48 to 0.49 %.
   * - R20
     - Each booster's unity gain (about 49 MHz at ff, 85 C, 1.7 V) sits
       below the main loop's closed-loop bandwidth (about 85 MHz), so the
       boost's doublet falls below the crossover and leaves a slow tail.
       INT2 settles to 0.70 % (ss) and 1.01 % (ff) at 85 C, 1.7 V.
     - serious
     - Put each booster's unity gain at least 1.5 times above the main
       loop's closed-loop bandwidth at 85 C and below the folding-node
       pole, and measure the booster loop's own margin.
     - booster_pm row from the ota bench at every corner; settle rows of
       the project's own at 85 C, 1.7 V; make crossings.
     - Open. The ota bench does not break the booster loops yet, so
       booster_pm stands in the pending list.
   * - R21
     - Power has 1.3 % of margin (8.88 mW at tt against 9 mW), because
       each tail carries 14 % more than its mirror ratio gives, and the
       booster fix and the control logic must fit in it.
     - minor
     - Set each tail by a diode at the tail's own drain voltage (or
       cascode it), take back the excess, and record power at 1.9 V.
     - power row at tt; power at 1.9 V recorded.
     - Open. The tails are unchanged.
   * - R22
     - The control logic drove an active-high RST into the resonator,
       whose port is RST_N, and the model was a portless loop with RANGE
       fixed per run and no reset, clipping, feedback factor or gain
       against output level, so no logic bench could wrap it.
     - minor
     - The resonator keeps RST_N and the logic drives it active low. The
       model has CLK, RANGE, RST_N, INP, INN and Y ports, holds both
       integrators at zero while RST_N is low, and transfers charge per
       phase with the phase's feedback factor, gain against output level,
       settling, slew and clipping taken from block runs at the corner.
     - Model tests (ideal loop bit for bit, each non-ideality on a worked
       first cycle or its direction), the model bench rows, and the logic
       bench and Icarus reset test for the logic part.
     - Met. The model bench runs at tt, ss_cold and ff_hot, and the model
       tests pass. venbpsd_ctrl drives the resonator's RST_N from its
       RES_RST_N register, active low, and its synthesised cells run in
       the mod and start-up benches. The logic bench reports no failed
       check and the Icarus reset test no unknown output
       (``signoff sim signoff/venbpsd.toml logic``).

One finding was not taken. The MIM mismatch was read as 2.8 % over the square
root of the area, which would give 0.56 % per unit. The kit's
sky130_fd_pr__cap_mim_m3_1 applies 0.47 % over the square root of the area in
um2, which is 0.094 % per 5 x 5 um unit, and the 2.7 % figure is the global
process spread that cancels in every ratio. The 20-sample mismatch rows check
this.
