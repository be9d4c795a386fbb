Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had taken no part
in it and who worked concrete failing cases through it by hand. Each finding below
keeps its failing case, its severity, the fix now in the design and the run that covers
it. A second reading of the plan added the cases S1 and S2. The converter as first
landed was then read netlist by netlist against the plan, with short runs to confirm
each case, and R11 to R20 come from that reading. The state column gives what the runs
of the sign-off configuration show (tt, ss_cold, ss_hot and ff_hot, and three mismatch
seeds at tt), with aub_amp1 and aub_fsw simulated from their extracted layout: "open"
means the run exists and its figure is not met yet, and "not built" means that the
covering bench or part does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 25 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - Stage 6 has no next stage, so its split-capacitor CMFB would take its charge from
       floating outputs and drift a few mV every cycle, until the flash (which has no
       redundancy) mis-codes. A code-0 short between the S plates floats the same way.
     - Blocks
     - In its off phase stage 6 is terminated by rail-side switches as a stage 7 would
       be (S P to VREFP, S N to VREFN, F P to VREFN, F N to VREFP), in aub_flash2. Code 0
       connects both S plates to the VCM pin through aub_fsw.
     - startup bench from the stage-6 nodes at 0 V and at VDD, printing the stage-6
       common mode each cycle (row startup_cm6, 10 mV from cycle 4)
     - Met: startup_cm6 reads 2.6, 6.2, 6.5 and 4.9 mV at tt, ss_cold, ss_hot and ff_hot, from the stage-6 nodes at 0 V and at VDD (clean-clone run of commit b245d53)
   * - R2
     - The 64-level figure removes only the mean error, so codes at -1, 0 and +1 score
       1 + abs(mean). A 50 dB stage-1 gain alone spreads 0.9 LSB, and a 50 ohm
       reference source moves the end levels by 1 LSB.
     - Blocks
     - Input-referred error budgeted at +-0.45 LSB; amp1 and amp2 gain target 62 dB held
       at +-0.49 V output; 5 ohm reference sources; ladder at most 40 uA.
     - tests of the dc64 script with unbalanced -1/0/+1 sets in both orders; dc64 prints
       gain_err_pct; amp_ac prints gain_end_db
     - Covered: the script's tests pass. dc64_20 reads 0.98, 0.91, 1.05 and 1.0 LSB (tt, ss_cold, ss_hot, ff_hot), so the row misses at ss_hot; every error is a single code
   * - R3
     - After the halves join, amp1 can face a 1.0 V differential step and, sized for a
       55 MHz crossover, needs 65 ns to slew it in a 19 ns budget.
     - Blocks
     - Output stage sized for slewing, first-stage pole at three times the crossover,
       flip-around switch at most 500 ohm.
     - residue bench with +0.49 V then -0.49 V input; amp_ac with the real flip-around
       switch in the loop
     - Met: 0.20 to 0.42 % of full scale over the four corners
   * - R4
     - A 1,000-device converter at the measured PSP speed needs 15 to 70 CPU minutes a
       64-level run, and the first lock implied 24 such runs.
     - Blocks
     - Device count is a design parameter; the model's agreement is computed inside
       dc64_20; runs start settled, save only what they read and set their minutes
       from measurement.
     - timed runs, recorded in the design notes and the README
     - Open: see R19
   * - R5
     - The stage-1 comparators and the sampler see the input at different moments; skew
       plus offset can use up the 125 mV redundancy on a near-Nyquist input, and no DC
       run would show it.
     - Costs margin
     - Comparators latch on the early phase; their inputs get an RC matched to the
       sampler.
     - residue bench with a -0.5 dBFS near-Nyquist sine, printing the peak stage-1
       residue (row residue_peak, 0.45 V)
     - Met at the four corners (0.441 to 0.444 V) and with mismatch (three seeds at tt, 0.442 to 0.443 V)
   * - R6
     - The flash latched on the edge that turns stage 6 off, while the output devices
       dump their inner charge on the floating outputs.
     - Costs margin
     - Every comparator latches on its stage's early phase, before EN falls.
     - flash thresholds with EN switching and held
     - Met: flash_shift, the larger of the EN and common-mode moves, reads 0.4 to 2.4 mV at the four corners
   * - R7
     - At the end levels stage 1 swings to 0.794 V and 0.306 V a side, leaving 0.286 V
       at ss_cold for the PMOS power switch and output device.
     - Costs margin
     - Power-switch drop at most 30 mV at ss_cold; gain held at +-0.49 V output.
     - amp_ac prints gain_end_db at every corner
     - Covered: gain_end_db is printed at every corner; power-switch drop at most 8 mV in the amplifier's own bench
   * - R8
     - With 60 fF in stages 3 to 6 the capacitor mismatch alone takes 0.15 to 0.30 LSB.
     - Costs margin
     - Stages 3 to 6 use 100 fF.
     - dc64_20_mismatch (three seeds)
     - Met: three seeds read 0.75, 0.98 and 0.97 LSB (clean-clone run of commit b245d53)
   * - R9
     - The 25 MS/s stretch on the 20 MS/s bias leaves 14 ns of settling.
     - Cosmetic
     - The bench current scales with the clock (12.5 uA at 25 MS/s).
     - dc64_25 at tt
     - Met at tt: 0.98 LSB
   * - R10
     - The model's agreement was read from a bench that no row named.
     - Blocks
     - The 64-level bench computes model_lsb beside err_lsb.
     - dc64_20 is a command bench that runs the transistor deck, the model's block runs and the model on the same levels (row model_match)
     - Met: model_lsb reads 1 at the four corners (clean-clone run of commit b245d53)
   * - S1
     - The plan's 64 levels sit at the centres of codes 4k+2, so the flash always
       answers 2 and a frozen flash passes.
     - Blocks
     - The levels sit at codes 4k + (k mod 4), so the two low bits take every value, and
       two levels 2 LSB beyond each end of the range must read exactly 0 and 255.
     - dc64_20, dc64_5 and dc64_25 (rows dc64_20_ends and dc64_5_ends)
     - Fixed: both over-range levels read exactly 0 and 255 wherever the run finished
   * - S2
     - At a quarter current the first stage's gain doubles and its pole falls to a
       quarter, so the phase margin at 5 MS/s can fall to about 45 degrees.
     - Blocks
     - amp_ac runs every amplifier with SPEED high and low from the bias block's real
       currents and reports the lowest gain and margins.
     - amp_ac
     - Fixed: every amplifier runs at both speeds in amp_ac; the lowest margins are 51.5 degrees (differential) and 89.2 degrees (common mode), at ff_hot and ss_cold
   * - R11
     - The power switches sat between the output devices and the outputs. Each turn-on
       swung the PMOS drain from VDD to 0.63 V and pulled the CMFB node down 56 mV, and
       the switches acted as accidental cascodes at ss_cold and were fully on at ff_hot
       (52.9 dB, dc64_20 one code over).
     - Blocks
     - Every power switch sits between its device and the rail; the output PMOS is a
       self-cascode; one amplifier cell (aub_amp1) serves every stage.
     - amp_ac gain at balance and at +-0.49 V for every stage, both speeds and both
       decisions, every corner; startup_cm6
     - Fixed: the switches sit at the rails; the amplifier holds 57.7 to 65.3 dB at balance on its extracted layout
   * - R12
     - VCB could fall only through a 1.8 uA replica against 0.6 pF and three CMFB resets a
       half period, 40 mV a cycle from VDD, so the stage-6 common mode reached 0.55 V at
       cycle 13.
     - Blocks
     - VCB comes from two output halves copied as a diode-connected replica (18 uA at tt)
       on 5 pF, and each CMFB reset switch has a half-size dummy on the opposite clock.
       The SPEED-switched mirror legs are pulled to VDD when off, so no bias node floats.
     - startup from the CMFB and stage-6 nodes at 0 V and at VDD (rows startup and
       startup_cm6); speed_toggle
     - Fixed: start-up takes 7 cycles at every corner from 0 V and from VDD, and the stage-6 common mode is within 8.2 mV of 0.55 V from cycle 4 (R22 and the faster bias nodes)
   * - R13
     - amp1 stayed under the planned 62 dB, and at ff_hot 1/(A beta) of 0.49 % put a
       0.31 LSB step at every stage-1 transition.
     - Blocks
     - Longer input pair and loads, self-cascode output PMOS, first stage at 270 uA.
       The slewing current that the residue needs costs gain at the ends of the range at
       1.08 V, so the 62 dB target is met at balance at tt and ss_cold only.
     - amp_ac gain_end_db and gain_end_min_db; dc64_20 at every corner
     - Open as a target: 57.7 to 65.3 dB at balance and 54.8 dB at +-0.49 V at ss_hot on the extracted amplifier, under the 62 dB target; dc64_20 reads 1.05 LSB at ss_hot and 1.0 LSB at ff_hot. A sweep of nine resizes in this round found none that adds gain at ff_hot without costing margin there (design notes)
   * - R14
     - The flash thresholds moved 1.2 to 1.7 mV for each mV of stage-6 common mode, 47 mV
       for a 28 mV error at ss_cold, with no redundancy behind them.
     - Costs margin
     - R11 and R12 first, then the flash itself.
     - flash_th with the stage-6 common mode moved by +-28 mV (row flash_shift)
     - Met: the flash compares through capacitors (aub_cmpf) and flash_shift reads 0.4 to 2.4 mV at the four corners and 1.4 to 2.7 mV at five crossed corners
   * - R15
     - Whole-converter runs at slow corners stopped with "timestep too small" 0.7 ns after
       a rising clock edge (dc64_5 at ss_cold, a near-Nyquist sine at ss_hot).
     - Blocks
     - The early-phase drivers were ten times their load, so the first Newton iterate of
       an edge put P2EB at 2.1 V and drove six comparators to kilovolts until a PSP square
       root returned NaN (design notes, "Stops just after the rising clock edge"). The
       chains now end in drivers sized for their 40 to 85 fF.
     - dc64_5 at every corner; `make sine-corners`
     - Avoided, not removed: the fix of R25 moved the step history, and the residue bench at tt and dc64_20 at ss_hot stopped with the same NaN, 0.36 and 0.57 ns after a falling clock edge, and a model block run at ss_cold in the supply ramp. Breakpoints from 0.15 to 0.70 ns after every clock edge and every 0.25 ns through the supply ramp (design notes, "Breakpoints over the clock edges") keep each step there short, at about a fifth more Newton iterations, and every run of the clean-clone CI run finishes. Nothing limits the iterates
   * - R16
     - The peak-residue rows read the sine's amplitude, not the redundancy: a comparator
       error up to about 97 mV would not raise the peak.
     - Costs margin
     - The residue bench also prints the largest threshold violation of the stage-1
       decisions.
     - residue (rows threshold_miss and threshold_miss_mismatch, 100 mV)
     - Met at the four corners: the largest violation is 0 to 3.3 mV. With mismatch (three seeds at tt) it is 0, 2.9 and 0 mV
   * - R17
     - amp_ac's common-mode margin passed an inverted loop (260 to 272 degrees at
       ss_cold), the fixture gave every stage stage-1 switch sizes, and only d = +1 ran.
     - Costs margin
     - Margins are taken from the loop's own low-frequency phase, read where its gain
       peaks, and a loop that starts more than 30 degrees off 0 fails the run. Each stage
       has its own sub-DAC switches, and d = 0 runs beside d = +1.
     - amp_ac; the tcltest case amp-inverted-loop
     - Fixed: the inverted-loop case fails as it must; every operating point converges at the four corners, with a balance check; least margins 51.5 degrees (differential, ff_hot) and 89.2 degrees (common mode)
   * - R18
     - The leaf schematics had no wire loads, and sh_sfdr loaded the sampler with a
       linear 25 fF.
     - Costs margin
     - aub_amp1 and aub_fsw are drawn and simulated from their extracted layout; the other
       cells carry wire estimates; sh_sfdr drives the real stage 1.
     - amp_ac, residue, sh_sfdr at every corner
     - Met: sh_sfdr on the real stage 1 reads 70.3, 75.0, 72.6 and 66.6 dB (tt, ss_cold, ss_hot, ff_hot) with the 4 um stage-1 resets
   * - R19
     - A 64-level run cost 21 CPU minutes at 20 MS/s and 36 at 5 MS/s, and CI took 71 of
       its 120 minutes.
     - Blocks
     - aub_fsw 12 to 9 devices, aub_cmp 23 to 21, one bench fixture, shorter start-up
       runs, every converter bench printing its CPU seconds and Newton iterations.
     - the README's CPU table and the clean-clone CI time
     - Open: a 64-level run takes 790 to 1,100 CPU seconds at 20 MS/s and about 1,200 at 5 MS/s alone (1,900 and 3,300 before), against 600, and the 64-level bench now adds about 250 CPU seconds of model block runs; see the README for the CI time
   * - R20
     - An input 2 LSB over the top of the range with its common mode 50 mV high stopped a
       tt run, so the input common-mode range was under 50 mV on one side.
     - Blocks
     - The same driver fault as R15; no bootstrap junction takes part.
     - sh_sfdr with the input common mode at VCM +-50 mV and the input up to 2 LSB over
       the range; `make dc64-cm`
     - Covered: sh_sfdr with the input common mode at VCM - 50 mV and VCM + 50 mV and the peaks 2 LSB over the full scale reads 64.7 dB or more at the four corners (`make sh-range` cases); `make dc64-cm` was not run on the present circuit

Review of the second landing
----------------------------

The converter changed its architecture after the first review: one amplifier cell
serves all six stages, every power switch sits at its rail, the output devices are
self-cascodes, a kick capacitor from ENB to VFB takes back the turn-on charge, VCB comes
from a replica of two output halves, aub_fsw and aub_cmp lost devices, and aub_amp1 is
drawn and simulated extracted. That design was read again by a reviewer who had taken
no part in it, against the specification and the plan, with short runs to confirm each
case. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 25 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R21
     - The pull-ups of the SPEED-switched mirror legs took their gate from SPEEDB. At
       SPEED high they fought the leg switches (385 uA at tt, 0.46 mW, and every tail
       current 19 to 27 % low); at SPEED low both devices were off and the source nodes
       floated at 0.35 to 0.46 V.
     - Costs margin
     - The pull-ups take SPEED and the SPEED inverter is gone. The switched legs are
       twice the always-on leg, so the 20 MS/s tail currents stay close to those the
       amplifier was sized on.
     - amp_ac at every corner and both speeds; power_20 and power_5
     - Fixed: the pull-up nodes sit at 0 V at SPEED high and at VDD at SPEED low by construction; power at 20 MS/s fell from 2.59 to 2.36 mW at tt (dc64_20, clean-clone run). The SPEED toggle now misses at ff_hot too (6 cycles), which may come from the source nodes swinging from VDD to 0 V when SPEED rises; that is not shown. No DC bench of aub_bias alone was built
   * - R22
     - The VCB reset switch, a PMOS with VCB (0.44 V) on its source, is 133 kohm at
       ss_cold: a 42 ns time constant on VFB against a 23 ns off phase, so half of a
       50 mV VFB error and half of the kick capacitor's turn-off charge outlive each
       reset.
     - Costs margin
     - An NMOS half (1 um, gate ENB) with its own half-size dummy beside the PMOS, drawn
       in the amplifier's layout.
     - startup at every corner (row startup_cm6)
     - Fixed: startup_cm6 reads 0.9, 4.6, 8.2 and 2.4 mV at tt, ss_cold, ss_hot and ff_hot (clean-clone run, with the replica change of the design notes), where it read 53 to 65 mV
   * - R23
     - The 94 % cross-coupled first-stage load leaves a net conductance of about 0.06 of
       the diode's gm, so a few percent of gm mismatch moves the first-stage pole by tens
       of percent. amp_ac at ff_hot with six mismatch seeds of its own read 48.4 to
       52.2 degrees, three of them under 50.
     - Blocks for silicon
     - Cross-coupling near 0.85 to 0.9 with the gain recovered in the output stage, or
       more margin by design (with 85 % the nominal margin is 62 degrees and the gain
       54.5 dB at ff_hot).
     - project row amp_pm_mismatch (amp_ac, three fixed-seed samples at ff_hot)
     - Met with little margin: the project row amp_pm_mismatch reads 52.6, 51.0 and 50.9 degrees over the sign-off's three seeds at ff_hot (51.5 nominal) in the clean-clone run of commit b245d53, where it read 48.5, 51.6 and 52.9 before this round's bias change moved the draws. The cross-coupling is unchanged, so the sensitivity is still there

Review of the third round
-------------------------

This round changed the bias (four-times mirror legs, legs switched on the drain side, a
capacitor from VCB to an inverted SPEED) and put a transmission gate in each stage's
tail bias that holds it while the amplifier is on. It also added the real-number model,
the logic's bench, its reset test and its flow. A reviewer who had no part in these
changes read them with short runs of aub_cmp, aub_bias, the residue deck and the
model's block deck. The review found that the hold switch and the VCB step are sound
(hold switch 13.9 kohm at ss_cold with SPEED high, 23 Gohm off, IBH within 2 mV of IB;
the 9 % step leaves 8 to 17 mV for the replica). No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 25 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R24
     - At ff_hot stages 1 to 4 end the amplify phase at 0.514 to 0.519 V of common
       mode, 31 to 36 mV under VCM, because the replica's VCB is 25 mV off the VFB that
       the amplifier settles to. aub_cmp's +Vref/4 threshold moves with its input
       common mode (123 mV at 0.55 V, 147 mV at 0.515 V, 159 mV at 0.50 V at ff_hot),
       so the comparators of stages 2 to 5 lose 24 to 36 mV of the 125 mV redundancy.
       The same offset was in the previous round's circuit.
     - Costs margin
     - Trim the VCB replica so that VFB ends within 10 mV of VCB at every corner, or
       give the comparator's reference pair the input's common mode.
     - The stage-1 threshold violation rows (residue.threshold_miss_mv, 100 mV)
       watch stage 1 only
     - Open: not mended in this round, and no row watches the common mode of stages 2 to 5
   * - R25
     - At ss_cold stage 2 does not finish a large step: a 0.92 V differential step ends
       57 mV short (about 14 mV, 3.6 LSB, at the input), its output common mode is
       kicked to 0.47 V at turn-on and is still rising at the end of the phase, while
       stage 1 finishes a 0.935 V step within 1 mV. The 64-level ramp hides it, because
       its steps are small, but a near-Nyquist sine steps stage 2 by up to 0.9 V on
       nearly every sample: the transistor sine at ss_cold reads 39.7 dB SINAD, and the
       model's SNDR reads 42.8 dB at ss_cold and 45.2 dB at ss_hot against 47.
     - Blocks for silicon
     - The model carries the history of each stage's output. The cause was not
       slewing: stage 2's summing nodes settle, but they stand 5.3 mV apart when its
       sample is taken, through the 0.6 um resets, and the first stage's imbalance comes
       back as input-pair charge at the output. A 1.2 um switch across stage 2's summing
       nodes (1.0 um in stages 3 to 6) removes it. With all of stage 2 as its load, stage
       1 then misses the residue row at ss_cold (0.54 %FS), so its 20 MS/s tail current
       rose by a third, and its common-mode feedback is reset to a level of its own
       (VCB1, a replica of its output halves inside the stage), since one VCB for every
       stage left stage 6's common mode 16 to 30 mV high (design notes, "Summing-node
       resets of stages 2 to 6").
     - Row sndr (model) at every corner, row model_match (dc64_20.model_lsb)
     - Fixed for the locked corners: the clean-clone CI run of commit 3b30cf8 reads the
       model's SNDR 47.8, 48.8, 47.7 and 47.3 dB and the 64 levels 0.98, 0, 0.98 and 1.0
       LSB at tt, ss_cold, ss_hot and ff_hot, with no margin at ff_hot. One of the three
       mismatch samples at tt reads 1.016 LSB, a 64th over its row, and stands in
       signoff/pending
   * - R26
     - The four-times mirror legs raise the bias block's own supply current from 130 to
       186 uA at SPEED high and from 65 to 84 uA at SPEED low (aub_bias alone, tt), so
       the bias alone is 0.22 and 0.10 mW against the plan's 0.10 and 0.05 mW for bias
       and ladder together.
     - Cosmetic
     - Keep the power tables of the README and the datasheet to the measured figures;
       the limits still hold.
     - Rows power_20 and power_5 at tt; `make power-blocks`
     - Open: the budget line is exceeded, the power limits are met (see the README)
   * - R27
     - The datasheet put valid a cycle early and SPEED low at a quarter current, and the
       decisions' hold bound checked nothing.
     - Costs margin
     - Corrected wording; return to zero as -min 1.55 ns on the capturing edge
     - flow hold slack, logic_tb
     - Fixed
   * - R28
     - At ff, 1.08 V, 85 C with fast passives the 64 levels at 20 MS/s miss 1 LSB:
       lowest levels a code high, highest a code low.
     - Blocks for silicon
     - None yet
     - dc64_20 there, outside CI
     - Open
