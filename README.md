# aubpipe

aubpipe is an 8-bit, 20 MS/s pipelined ADC for microcontrollers on IHP SG13G2. It runs from the 1.2 V core supply (1.08 to 1.32 V, -40 to 85 C), and its SPEED pin drops it to 5 MS/s at a quarter of stage 1's amplifier current and about a third of the others'. A bootstrapped NMOS switch samples the differential input, six 1.5-bit stages follow and a 2-bit flash makes the last bits. Correction logic in SystemVerilog aligns the stage decisions and adds them with one bit of overlap.

Every amplifier is a switched opamp. Its output stage is off while its stage samples, and the next stage's sampling switches are the split output devices themselves, so no cascode, Miller capacitor or mid-rail transmission gate is needed at 1.2 V. Split-capacitor common-mode feedback takes its reference from the voltages that the next stage forces on the output halves, and stage 6 is terminated as a stage 7 would be so the chain stays referenced.

```
          CLK ──► aub_clkgen ──► P1 P2, early phases P1E P2E, complements
   IBIAS, SPEED ──► aub_bias ──► IB1 IB2 IB3, VCB, VCMI
   VREFP, VREFN ──► aub_ladder ──► thresholds T1..T7

 VINP/VINN ─► aub_bsw ─► stage 1 ─► stage 2 ─► stage 3 ─► stage 4 ─► stage 5 ─► stage 6 ─► aub_flash2
                        amp1        amp2       amp3 ..........................      termination
                 D1 D0 ▼     D3 D2 ▼    D5 D4 ▼    D7 D6 ▼    D9 D8 ▼   D11 D10 ▼    D12..D14 ▼
                                  aub_correct (SystemVerilog, in ngspice through d_cosim) ─► code[7:0], valid
```

## Results

The figures below come from the clean-clone run of `.ci/run` at commit 3b30cf8 (`signoff run signoff/aubpipe.toml`, empty HOME, eight cores), with the correction logic in the loop through d_cosim. aub_amp1 and aub_fsw are simulated from their extracted layout (capacitance only) in every bench, so every figure that involves them is an extracted one, although the sign-off's table calls the configuration's runs "schematic"; every other cell is its schematic with estimated wire loads. Transient runs are noiseless. The SNDR and model_lsb rows come from the real-number model, whose parameters come from block runs at the same corner in the same bench. Figures in bold miss their limit and are listed in signoff/pending.

| Row (bench.figure) | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Amplifier DC gain, stage 1 (amp_ac.gain_db), extracted | >= 50 dB | 59.5 | 63.9 | 58.6 | 57.1 |
| Gain at +-0.49 V output, every stage (amp_ac.gain_end_min_db), extracted | 62 dB target | 57.9 | 61.4 | 52.0 | 55.4 |
| Phase margin, stage 1 (amp_ac.pm_deg), extracted | >= 50 deg | 56.4 | 65.4 | 61.5 | 51.5 |
| Least margin, every stage (amp_ac.pm_min_deg), extracted | >= 50 deg | 56.4 | 65.4 | 61.5 | 51.5 |
| Least common-mode margin (amp_ac.cm_pm_min_deg), extracted | >= 45 deg | 91.3 | 90.7 | 90.7 | 91.8 |
| Stage-1 residue error (residue.err_pct), extracted | <= 0.5 %FS | 0.23 | 0.16 | 0.26 | 0.37 |
| Peak stage-1 residue (residue.residue_peak_v), extracted | <= 0.45 V | 0.442 | 0.442 | 0.441 | 0.441 |
| Stage-1 threshold violation (residue.threshold_miss_mv), extracted | <= 100 mV | 2.9 | 0.0 | 0.0 | 3.2 |
| Sampler SFDR (sh_sfdr.sfdr_db) | >= 58 dB | 69.1 | 74.3 | 68.6 | 65.5 |
| Flash threshold shift (flash_th.shift_mv) | <= 15 mV | 0.20 | 12.98 | 0.21 | 0.20 |
| 64 levels at 20 MS/s (dc64_20.err_lsb) | <= 1 LSB | 0.98 | 0 | 0.98 | 1.0 |
| Model against transistors, 64 levels (dc64_20.model_lsb), model | <= 1 code | 1 | 0 | 1 | 1 |
| Over-range levels, 20 MS/s (dc64_20.overrange_miss) | 0 | 0 | 0 | 0 | 0 |
| 64 levels at 5 MS/s (dc64_5.err_lsb) | <= 1 LSB | 0 | 0 | 0 | 0.98 |
| Over-range levels, 5 MS/s (dc64_5.overrange_miss) | 0 | 0 | 0 | 0 | 0 |
| SNDR near Nyquist (model.sndr_db), model | >= 47 dB | 47.8 | 48.8 | 47.7 | 47.3 |
| Start-up (startup.cycles) | <= 16 cycles | 7 | 7 | 7 | 7 |
| Stage-6 common mode from cycle 4 (startup.cm6_err_mv) | <= 10 mV | 1.5 | 6.1 | 6.6 | 3.3 |
| SPEED toggle (speed_toggle.cycles) | <= 4 cycles |  | 1 |  | 4 |
| Power at 20 MS/s (dc64_20.power_mw) | <= 3.6 mW at tt | 2.59 | 1.70 | 2.05 | 3.55 |
| Power at 5 MS/s (dc64_5.power_mw) | <= 1.0 mW at tt | 0.89 |  |  |  |
| Sine, 31/64 fs, -0.5 dBFS (sine.sinad_db) | >= 47 dB | 49.5 |  |  |  |
| Stretch: 64 levels at 25 MS/s (dc64_25.err_lsb) | <= 1 LSB | 0.98 |  |  |  |
| Stretch: SNDR (model.sndr_db), model | >= 49 dB | 47.8 | 48.8 | 47.7 | 47.3 |

With mismatch (three fixed seeds at tt) the 64 levels read 1.016, 0.72 and 0.70 LSB (the first misses its row by a 64th of an LSB and is listed in signoff/pending), the peak stage-1 residue 0.442 to 0.447 V and the largest threshold violation at most 3.0 mV. With mismatch at ff_hot the least phase margin reads 50.9 to 52.6 degrees (project row amp_pm_mismatch, review finding R23), which meets its row with little to spare. Power limits hold at tt only, and the 20 MS/s power at the other corners is shown for reference.

The correction logic meets its rows: logic_tb reports 0 failures over its sequences, the Icarus reset test 0 unknown outputs, and the stock OpenROAD flow at 40 ns routes it with 0 violations and +0.259 ns (slow) and +0.110 ns (fast) of worst slack with a 5 % derate (the worst is hold at both corners). The routed logic is 190 cells and 4,623 um2 without fillers, and the flow's report gives 124 uW at its slow corner and 188 uW at its fast one with its default switching activity, apart from the analog power above. Of the four planted faults, all are caught: the layout fault of aub_amp1 (LVS), stage 1's feedback capacitor at the wrong size (residue), stage 2's feedback capacitor at 100 fF (the model's SNDR) and one stage's alignment one cycle short (logic_tb).

The model's SNDR had missed at the slow corners (41.6 and 43.3 dB) because of stage 2's sample (review finding R25): its summing nodes stood 5.3 mV apart at ss_cold when the sample was taken, through the 0.6 um resets, and the charge that the amplifier's input pair gave back as its first stage returned to balance left the residue up to 41 mV short. A switch across the summing nodes of stages 2 to 6 removes that error, but stage 1 then faces all of stage 2's capacitance, so its 20 MS/s tail current rose by a third, and its common-mode feedback is now reset to a level of its own (VCB1, a replica of its output halves inside the stage), because one VCB for every stage left stage 6's common mode 16 to 30 mV high (commit 0466c31). The benches carry breakpoints over the clock edges and the supply ramp, which keep ngspice out of the PSP NaN of review finding R15 and add about a fifth to every run's Newton iterations (design notes, "Summing-node resets of stages 2 to 6" and "Breakpoints over the clock edges"). The SNDR at ff_hot (47.3 dB), the 64 levels at ff_hot (1.0 LSB) and the SPEED toggle at ff_hot (4 cycles) meet their rows with no margin.

The crossings of the specification's ranges (fast transistors at 1.08 V and 85 C and at 27 C, slow ones at 1.32 V and 27 C, and each with the passives of the other extreme) ran once outside CI on the circuit with 2.8 and 2.2 um resets, which did not land: amp_ac, residue, sh_sfdr and flash_th met every row there, and the model's SNDR read 45.4 dB at fast transistors, 1.08 V and 85 C, and 46.8 dB at 1.32 V and 85 C with slow passives, set by stage 1's step response (design notes, "Crossed corners"). On a circuit of this round (the switch across stage 2's summing nodes and the extra stage-1 current, with the VCB replica on a whole stage-1 finger) and without the breakpoints, amp_ac, residue and sh_sfdr met every row at the crossings, the model read 46.3 dB at fast transistors, 1.08 V and 85 C, and flash_th stopped with the PSP NaN at 1.32 V and 85 C with slow passives. On the shipped circuit the 64 levels at 20 MS/s fail their row at fast transistors, 1.08 V and 85 C with fast passives. The crossings stand in signoff/pending.

The input common mode may sit anywhere within 50 mV of VCM: sh_sfdr with the input common mode at VCM - 50 mV and at VCM + 50 mV and the peaks 2 LSB beyond the full scale read 64.7 dB or more at the four corners in the previous round (`make sh-range`, run one by one with `signoff sim`). It was not run again on this round's bias, and `make dc64-cm` and `make sine-corners` were not run on the present circuit.

The amplifier's own configuration, signoff/aub_amp1.toml, passes on the drawn cell (DRC clean, LVS matched, the planted layout fault caught). Its layout did not change in this round.

CPU seconds and Newton iterations of each whole-converter run in the clean-clone run of commit 4e7c589, whose circuit and benches equal those of 3b30cf8. The sign-off ran its benches side by side on the eight cores, so the seconds depend on the load; the iteration counts do not. The breakpoints over the clock edges and the supply ramp add about a fifth to the iterations of the runs before them (76,487 for dc64_20 at tt in commit c42b202). The 64-level runs at 20 MS/s add about 100 to 110 CPU seconds of the model's block runs.

| Run | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| dc64_20 | 770 s, 98,376 | 788 s, 102,683 | 758 s, 98,913 | 793 s, 100,742 |
| dc64_5 | 731 s, 102,842 | 753 s, 107,788 | 730 s, 103,199 | 756 s, 104,373 |
| dc64_25 | 588 s, 94,407 |  |  |  |
| sine | 607 s, 98,863 |  |  |  |
| startup (two runs) | 450 s, 73,161 | 473 s, 74,385 | 463 s, 72,694 | 457 s, 74,053 |
| speed_toggle |  | 540 s, 58,854 |  | 565 s, 58,466 |

The whole clean-clone run of `.ci/run` took 70.5 minutes on eight cores (4,233 s), and its processes used 345 CPU minutes, against the 200 CPU minutes that CI aims at (listed as cost in signoff/pending). It ended SIGNOFF PASS for aub_amp1 and SIGNOFF FAIL for aubpipe on its pending list alone: eight rows listed as pending (the logic's four, model_match, amp_pm_mismatch and speed_toggle) had been met, and the planted model fault could not be counted, because the sndr row it is aimed at already misses at ss_cold and ss_hot. Only signoff/pending and the documents changed after that run: the list now holds dc64_20, sndr, the model fault, the cost and the crossed corners. A second clean-clone run, of commit 206f59d (this list and the documents), ended SIGNOFF PASS for aub_amp1 and SIGNOFF OPEN for aubpipe, with `.ci/run` exiting 0 after 49.0 minutes and 330 CPU minutes, and every figure equal to the first run's to the printed digit: the runs of one build are now identical from one clean clone to the next (design notes, "Runs that differed between clean clones"). A third clean-clone run, of commit 5f9a0ed (the documents and the decision constraints of aub_correct), exited 0 after 76.2 minutes and 498 CPU minutes (user and system time of `.ci/run`), with SIGNOFF PASS for aub_amp1 and SIGNOFF OPEN for aubpipe. Its figures and the Newton iterations of every whole-converter run equal those above, and its 64-level runs at 20 MS/s took 1,011 to 1,083 CPU seconds. A clean-clone run of commit aada24b, with wider summing-node resets in stages 2 to 6, ended SIGNOFF FAIL for aubpipe after 117 minutes with other runs sharing the machine: the residue bench stopped with the PSP NaN at ss_hot and in one mismatch sample, although the sndr and dc64_20 rows were met, and the resets went back (design notes, "Summing-node resets of stages 2 to 6"). The last clean-clone run, of commit f481de1 (the circuit of 5f9a0ed, with the documents of this round), exited 0 after 77.0 minutes and 511 CPU minutes, with SIGNOFF PASS for aub_amp1 and SIGNOFF OPEN for aubpipe, every figure and Newton iteration count equal to those above, and 64-level runs at 20 MS/s of 1,159 to 1,349 CPU seconds. A clean-clone run of commit 0466c31 (the switch across the summing nodes, a third more stage-1 current and breakpoints over the clock edges) finished every run of its spec check with 29 of 30 items met, all but startup_cm6 (design notes, "Summing-node resets of stages 2 to 6"); it was stopped during its fault runs, since its verdict could only be SIGNOFF FAIL, and the circuit went back. A clean-clone run of commit c42b202 (the circuit and benches of f481de1, with the documents of this round), exited 0 after 33.6 minutes and 228 CPU minutes (user and system time of `.ci/run`), with two more runs of the project sharing the machine at the lowest priority, SIGNOFF PASS for aub_amp1 and SIGNOFF OPEN for aubpipe (28 of 30 spec items, 2 of 3 faults), and every figure and Newton iteration count equal to those of f481de1. A clean-clone run of commit 4e7c589 (stage 1's own reset level) finished every run of its spec check, and the 64 levels with mismatch read 1.016 LSB in the first sample at tt, a row not on its pending list, so its verdict could only be SIGNOFF FAIL; it was stopped before its fault runs, and the row went onto the list in commit 3b30cf8. A clean-clone run of commit 3b30cf8 exited 0 after 47.3 minutes and 289 CPU minutes (user and system time of `.ci/run`), with SIGNOFF PASS for aub_amp1 and SIGNOFF OPEN for aubpipe: 29 of 30 spec items (dc64_20_mismatch open), and all three planted faults caught, stage 2's capacitor fault among them. The last clean-clone run, of commit e046800 (documents and signoff/pending only), exited 0 after 79.3 minutes and 537 CPU minutes (user and system time of `.ci/run`), with SIGNOFF PASS for aub_amp1 and SIGNOFF OPEN for aubpipe (29 of 30 spec items, all three faults caught), the figures of 3b30cf8 and the Newton iterations of the table above; its 64-level runs at 20 MS/s took 1,079 to 1,292 CPU seconds. Only the reasons in signoff/pending changed after it.

## Use

The main job converts a near-Nyquist sine at 20 MS/s, typical corner, and prints its SINAD:

    make all && signoff sim signoff/aubpipe.toml sine --corner tt

The tests (measurement-script tests, then `signoff run` on every configuration in signoff/):

    make test

Figures still unmet, and parts not built yet, are listed in signoff/pending.

Records too long for CI are make targets, and their results are in the datasheet (doc/datasheet.md):

| Target | What it runs |
|---|---|
| `make model-records` | INL and DNL by sine histogram and a long spectrum on the real-number model, at every corner |
| `make power-blocks` | power of each block at tt, both speeds, from a copy of the converter with a metered supply for each block |
| `make flow` | the correction logic through the kit's stock OpenROAD flow alone |
| `make dc64-cm`, `make sh-range`, `make sine-corners` | 64 levels with the input common mode moved, the sampler at the range corners, the sine at every corner |
| `make plots` | the datasheet's plots, from a sign-off run folder and the model records (gnuplot) |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the IHP SG13G2 models ($PDK_ROOT/ihp-sg13g2) | every bench |
| xschem | netlists the leaf cells (`make netlist`) |
| Magic | draws aub_amp1 and aub_fsw (`make layout`) |
| KLayout | draws the layout plot (`make layout-plot`); signoff runs the kit's DRC with it |
| Verilator (through `ngspice vlnggen`) | builds the correction logic for d_cosim |
| tclsh 8.6 with tcltest and tcllib | measurement scripts and their tests, the model's and the flow's scripts |
| Icarus Verilog | the real-number model, the logic's bench and its reset test |
| OpenROAD-flow-scripts ($FLOW_HOME) with Yosys and OpenROAD | the correction logic through the kit's stock flow |
| gnuplot | the datasheet's plots (`make plots`, not part of CI) |
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |

`.ci/run` checks for each of these, for Netgen (used by signoff) and for the flow's ihp-sg13g2 platform, installs the Debian packages it needs (tcl, tcllib, make, rsync), builds everything and runs `make test`. gnuplot is not checked, because no test uses it.

## Blocks

| Cell | Kind | Ports | Job |
|---|---|---|---|
| aub_bsw | xschem | VDD VSS CK CKB VI VO | bootstrapped input switch |
| aub_fsw | xschem, drawn | VDD VSS CK CKB A B | small bootstrapped switch for nodes between 0.30 and 0.80 V (9 MOS) |
| aub_cmp | xschem | VDD VSS CK INP INN REFP REFN OUTP OUTN | StrongARM comparator with differential-difference input; it holds its decision while CK is high |
| aub_cmpf | xschem | see the symbol | flash comparator: a StrongARM whose gates sample the terminated stage-6 halves through capacitors |
| aub_amp1 | xschem, drawn | VDD VSS INP INN OFP OFN OSP OSN EN ENB VCB IB VFB VFBG | switched opamp of every stage |
| aub_clkgen | xschem | VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB | non-overlapping phases with early phases and drivers |
| aub_bias | xschem | VDD VSS IBIAS SPEED IB1 IB2 IB3 VCB VCMI | bias from the bench current, SPEED-switched, with the VCB replica |
| aub_ladder | xschem | VREFP VREFN T1 .. T7 | rppd threshold ladder with MIM decoupling |
| aub_stage_s1, aub_stage_s2, aub_stage_s3 | SPICE (spice/aub_stage.spice) | see the file | one 1.5-bit stage each |
| aub_flash2 | SPICE (spice/aub_flash2.spice) | see the file | 2-bit flash on aub_cmpf and stage 6's termination |
| aubpipe | SPICE (spice/aubpipe.spice) | VDD VSS VINP VINN VCM VREFP VREFN IBIAS CLK SPEED D0..D14 | the converter |
| aub_correct | SystemVerilog (rtl/) | clk rst_n raw[14:0] code[7:0] valid | alignment and correction |
| aub_model | SystemVerilog (model/) | see the file | real-number model of the pipe, with parameters from block runs at each corner; drives the same aub_correct |

Every stage uses the same amplifier, aub_amp1. Stages 2 to 6 first had smaller copies (aub_amp2 and aub_amp3), but once the output stage was sized to slew the worst step they came out equal to amp1, so one cell serves all six and its drawn layout is simulated in every stage. The amplifier's ports differ from the plan. CMR is gone, because the split-capacitor CMFB takes its reference from the voltages that the next stage forces on the output halves and needs only VCB. VFB (the CMFB capacitors' node) and VFBG (the output PMOS gates) are one node in use and are tied in the stage, but they are separate ports so that amp_ac can break the common-mode loop there. Stage 6's flash carries 100 fF on each output in place of a stage 7, because the amplifier's phase margin needs the load it was sized for.

aub_amp1 and aub_fsw are drawn by layout/aub_amp1.tcl (Magic, with the kit's device generators) and simulated in every converter bench from their layout, extracted with capacitance only. Their own configuration, signoff/aub_amp1.toml, checks DRC and LVS and holds the amplifier's gain on Magic's extraction of the drawn cell alone. Magic writes every finger as a device of its own, which made the six amplifiers 1,128 PSP instances in place of 306, so the converter benches simulate layout/extract.tcl's netlist instead: the same Magic extraction with each transistor's fingers merged back into one device and every capacitor kept (signoff/aubpipe.toml gives it as the cell's `extracted` netlist, and the sign-off matches it against the schematic). On amp1_ac the two netlists agree within 0.08 dB at every corner (60.49 against 60.43 dB at tt, `signoff sim` of a scratch configuration that gives the merged netlist to the amplifier's own bench).

The flash compares the stage-6 output halves through capacitors (aub_cmpf). While stage 6 is off its termination forces the halves, and each comparator's gates sample them in a fixed proportion (S:F of 1:3, 2:2 and 3:1), so the thresholds are fractions of VREFP - VREFN and the common mode cancels. The ladder taps T2, T4 and T6 are not used by the flash.

![aub_amp1 layout](doc/aub_amp1_layout.png)

The decision bits are D(2j-2) = LO and D(2j-1) = HI of stage j (input above -Vref/4 and above +Vref/4), and D12..D14 the flash thermometer (above -250, 0 and +250 mV). The output code is offset binary, 127 to 128 at 0 V, and each code appears on the rising edge of CLK 5.5 clock periods after the falling edge that ends its sample.
