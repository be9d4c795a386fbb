# aubpipe

aubpipe is an 8-bit, 20 MS/s pipelined ADC for microcontrollers on IHP SG13G2. It runs from the 1.2 V core supply (1.08 to 1.32 V, -40 to 85 C), and its SPEED pin drops it to 5 MS/s at a quarter of the amplifier currents. A bootstrapped NMOS switch samples the differential input, six 1.5-bit stages follow and a 2-bit flash makes the last bits. Correction logic in SystemVerilog aligns the stage decisions and adds them with one bit of overlap.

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

The figures below come from a clean-clone run of `.ci/run` at commit 92fed14 (`signoff run signoff/aubpipe.toml`, empty HOME, eight cores), with the correction logic in the loop through d_cosim. aub_amp1 and aub_fsw are simulated from their extracted layout (capacitance only) in every bench, so every figure that involves them is an extracted one, although the sign-off's table calls the configuration's runs "schematic"; every other cell is its schematic with estimated wire loads. Transient runs are noiseless. Figures in bold miss their limit and are listed in signoff/pending. After that run only this README, the design notes, the design review and signoff/pending changed.

| Row (bench.figure) | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Amplifier DC gain, stage 1 (amp_ac.gain_db), extracted | >= 50 dB | 60.5 | 65.3 | 59.9 | 57.7 |
| Gain at +-0.49 V output, every stage (amp_ac.gain_end_min_db), extracted | 62 dB target | 59.1 | 63.1 | 54.9 | 56.5 |
| Phase margin, stage 1 (amp_ac.pm_deg), extracted | >= 50 deg | 56.4 | 65.4 | 61.5 | 51.5 |
| Least margin, every stage (amp_ac.pm_min_deg), extracted | >= 50 deg | 56.4 | 65.4 | 61.5 | 51.5 |
| Least common-mode margin (amp_ac.cm_pm_min_deg), extracted | >= 45 deg | 89.5 | 89.2 | 89.3 | 90.2 |
| Stage-1 residue error (residue.err_pct), extracted | <= 0.5 %FS | 0.20 | 0.42 | 0.33 | 0.33 |
| Peak stage-1 residue (residue.residue_peak_v), extracted | <= 0.45 V | 0.442 | 0.444 | 0.441 | 0.441 |
| Stage-1 threshold violation (residue.threshold_miss_mv), extracted | <= 100 mV | 2.9 | 0.0 | 0.0 | 3.3 |
| Sampler SFDR (sh_sfdr.sfdr_db) | >= 58 dB | 70.3 | 75.0 | 72.6 | 66.6 |
| Flash threshold shift (flash_th.shift_mv) | <= 15 mV | 0.54 | 1.95 | 0.43 | 2.35 |
| 64 levels at 20 MS/s (dc64_20.err_lsb) | <= 1 LSB | 0.98 | 0.91 | **1.05** | 1.0 |
| Over-range levels, 20 MS/s (dc64_20.overrange_miss) | 0 | 0 | 0 | 0 | 0 |
| 64 levels at 5 MS/s (dc64_5.err_lsb) | <= 1 LSB | 0 | 0 | 0 | 1 |
| Over-range levels, 5 MS/s (dc64_5.overrange_miss) | 0 | 0 | 0 | 0 | 0 |
| Start-up (startup.cycles) | <= 16 cycles | 7 | 7 | 7 | 7 |
| Stage-6 common mode from cycle 4 (startup.cm6_err_mv) | <= 10 mV | 0.9 | 4.6 | 8.2 | 2.4 |
| SPEED toggle (speed_toggle.cycles) | <= 4 cycles |  | **7** |  | **6** |
| Power at 20 MS/s (dc64_20.power_mw) | <= 3.6 mW at tt | 2.36 | 1.54 | 1.86 | 3.25 |
| Power at 5 MS/s (dc64_5.power_mw) | <= 1.0 mW at tt | 0.85 | 0.52 | 0.66 | 1.21 |
| Sine, 31/64 fs, -0.5 dBFS (sine.sinad_db) | >= 47 dB | 49.5 |  |  |  |
| Stretch: 64 levels at 25 MS/s (dc64_25.err_lsb) | <= 1 LSB | 0.98 |  |  |  |

With mismatch (three fixed seeds at tt) the 64 levels read 0.78, 0.94 and 0.53 LSB, the peak stage-1 residue 0.442 to 0.443 V and the largest threshold violation 0, 2.9 and 0 mV. The residue error, which its row judges without mismatch, reads 0.49, 0.64 and 0.28 %FS on those seeds, because amp1's offset is part of it. With mismatch at ff_hot the least phase margin reads 48.5, 51.6 and 52.9 degrees, so the project row amp_pm_mismatch misses (review finding R23). Power limits hold at tt only; the other corners are shown for reference.

The 64 levels at ss_hot read four codes one high, at levels 64 codes apart, and the top level one low, where the amplifier holds 54.9 dB at +-0.49 V. The SPEED toggle settles at once when the converter slows down, but on the return to 20 MS/s one conversion (the first at ff_hot, the second at ss_cold) reads 151 for 153. The figure counts output cycles after the change, so with 5.5 cycles of latency any wrong conversion after a change reads as more than 4 cycles.

The input common mode may sit anywhere within 50 mV of VCM: sh_sfdr with the input common mode at VCM - 50 mV and at VCM + 50 mV and the peaks 2 LSB beyond the full scale reads 64.7 dB or more at the four corners (the cases of `make sh-range`, run one by one with `signoff sim` on the circuit of this round before the bias changes). `make dc64-cm` and `make sine-corners` were not run on the present circuit.

Each block's short bench also ran once at five crossings of the specification's ranges (design notes, "Crossed corners"). Every figure met its row there, but two sampler runs stopped with the PSP NaN of the clock edge (ss at 1.32 V and 27 C, ff at 1.32 V and 85 C with slow passives).

The amplifier's own configuration, signoff/aub_amp1.toml, passes on the drawn cell (DRC clean, LVS matched, the planted layout fault caught), with amp1_ac.gain_db of 60.4, 65.2, 59.8 and 57.7 dB at tt, ss_cold, ss_hot and ff_hot on Magic's extraction of the layout. The gain target of the plan (62 dB at +-0.49 V output) is not met.

CPU seconds and Newton iterations of each whole-converter run in the clean-clone run, one thread each with up to eight runs sharing the machine:

| Run | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| dc64_20 | 889 s, 76,233 | 947 s, 79,293 | 893 s, 76,547 | 922 s, 81,022 |
| dc64_20, mismatch seeds 1 to 3 | 840 s, 833 s, 756 s |  |  |  |
| dc64_5 | 942 s, 85,543 | 946 s, 88,746 | 949 s, 85,364 | 982 s, 89,435 |
| dc64_25 | 859 s, 72,721 |  |  |  |
| sine | 891 s, 76,649 |  |  |  |
| startup (two runs) | 489 s, 41,175 | 502 s, 41,801 | 481 s, 40,979 | 497 s, 43,579 |
| speed_toggle |  | 388 s, 41,445 |  | 387 s, 42,151 |

The whole clean-clone run of `.ci/run` took 2,685 s (45 minutes) on eight cores, with one other simulation sharing the machine for its first half, and its analyses added up to about 310 CPU minutes. A 64-level run costs about 15 CPU minutes at either speed, against the 10 that the plan aims at, and CI stays over its 200 CPU-minute aim; both are listed in signoff/pending. That run ended SIGNOFF FAIL only on its pending list: the project row amp_pm_mismatch missed without a pending row, and the mismatch samples of dc64_20, listed as pending, met. The list now has both right: a second clean-clone run, of commit 476976b (the figures above, the list and these notes), ended SIGNOFF PASS for aub_amp1 and SIGNOFF OPEN for aubpipe in 2,871 s, with `.ci/run` exiting 0. Its figures equal the first run's except sh_sfdr (within 0.35 dB) and a few start-up and residue readings in the fourth to sixth digit, so the runs are not bit-exact from one to the next.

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

Every stage uses the same amplifier, aub_amp1. Stages 2 to 6 first had smaller copies (aub_amp2 and aub_amp3), but once the output stage was sized to slew the worst step they came out equal to amp1, so one cell serves all six and its drawn layout is simulated in every stage. The amplifier's ports differ from the plan. CMR is gone, because the split-capacitor CMFB takes its reference from the voltages that the next stage forces on the output halves and needs only VCB. VFB (the CMFB capacitors' node) and VFBG (the output PMOS gates) are one node in use and are tied in the stage, but they are separate ports so that amp_ac can break the common-mode loop there. Stage 6's flash carries 100 fF on each output in place of a stage 7, because the amplifier's phase margin needs the load it was sized for.

aub_amp1 and aub_fsw are drawn by layout/aub_amp1.tcl (Magic, with the kit's device generators) and simulated in every converter bench from their layout, extracted with capacitance only. Their own configuration, signoff/aub_amp1.toml, checks DRC and LVS and holds the amplifier's gain on Magic's extraction of the drawn cell alone. Magic writes every finger as a device of its own, which made the six amplifiers 1,128 PSP instances in place of 306, so the converter benches simulate layout/extract.tcl's netlist instead: the same Magic extraction with each transistor's fingers merged back into one device and every capacitor kept (signoff/aubpipe.toml gives it as the cell's `extracted` netlist, and the sign-off matches it against the schematic). On amp1_ac the two netlists agree within 0.08 dB at every corner (60.49 against 60.43 dB at tt, `signoff sim` of a scratch configuration that gives the merged netlist to the amplifier's own bench).

The flash compares the stage-6 output halves through capacitors (aub_cmpf). While stage 6 is off its termination forces the halves, and each comparator's gates sample them in a fixed proportion (S:F of 1:3, 2:2 and 3:1), so the thresholds are fractions of VREFP - VREFN and the common mode cancels. The ladder taps T2, T4 and T6 are not used by the flash.

![aub_amp1 layout](doc/aub_amp1_layout.png)

The decision bits are D(2j-2) = LO and D(2j-1) = HI of stage j (input above -Vref/4 and above +Vref/4), and D12..D14 the flash thermometer (above -250, 0 and +250 mV). The output code is offset binary, 127 to 128 at 0 V, and each code appears on the rising edge of CLK 5.5 clock periods after the falling edge that ends its sample.
