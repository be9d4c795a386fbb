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

The figures below come from the clean-clone run of `.ci/run` at commit bf2b260 (`signoff run signoff/aubpipe.toml`), with the correction logic in the loop through d_cosim. aub_amp1 and aub_fsw are simulated from their extracted layout (capacitance only) in every bench, so every figure that involves them is an extracted one; every other cell is its schematic with estimated wire loads. Transient runs are noiseless. Figures in bold miss their limit or target and are listed in signoff/pending. The clean-clone run had not reached the mismatch samples, the flash thresholds and the SPEED toggle when these notes were written. The mismatch and toggle figures below are from `signoff sim` runs of the same commit, and the flash figures from runs on the first-landing amplifiers.

| Row (bench.figure) | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Amplifier DC gain, stage 1 (amp_ac.gain_db), extracted | >= 50 dB | 60.2 | **no value** | 59.1 | 57.8 |
| Gain at +-0.49 V output, every stage (amp_ac.gain_end_min_db), extracted | 62 dB target | **59.0** | **no value** | **54.0** | **56.9** |
| Phase margin, stage 1 (amp_ac.pm_deg), extracted | >= 50 deg | 58.1 | **no value** | 62.7 | 53.6 |
| Least margin, every stage (amp_ac.pm_min_deg), extracted | >= 50 deg | 58.1 | **no value** | 62.7 | 53.6 |
| Least common-mode margin (amp_ac.cm_pm_min_deg), extracted | >= 45 deg | 89.5 | **no value** | 89.3 | 90.2 |
| Stage-1 residue error (residue.err_pct), extracted | <= 0.5 %FS | 0.21 | 0.23 | 0.42 | 0.31 |
| Peak stage-1 residue (residue.residue_peak_v), extracted | <= 0.45 V | 0.436 | 0.430 | 0.426 | 0.438 |
| Stage-1 threshold violation (residue.threshold_miss_mv), extracted | <= 100 mV | 0.0 | 0.0 | 0.0 | 3.1 |
| Sampler SFDR (sh_sfdr.sfdr_db) | >= 58 dB | 63.8 | **55.2** | **53.8** | 67.0 |
| Flash threshold shift (flash_th.shift_mv), first-landing amplifiers | <= 15 mV | **44.3** | **59.8** | **52.1** | **41.6** |
| 64 levels at 20 MS/s (dc64_20.err_lsb) | <= 1 LSB | 1 | 0.906 | 0.953 | **1.02** |
| Over-range levels, 20 MS/s (dc64_20.overrange_miss) | 0 | 0 | 0 | 0 | 0 |
| 64 levels at 5 MS/s (dc64_5.err_lsb) | <= 1 LSB | 0 | 0 | 0 | 1 |
| Over-range levels, 5 MS/s (dc64_5.overrange_miss) | 0 | 0 | 0 | 0 | 0 |
| Start-up (startup.cycles) | <= 16 cycles | 7 | 8 | 7 | not finished |
| Stage-6 common mode from cycle 4 (startup.cm6_err_mv) | <= 10 mV | **53** | **65** | **60** | not finished |
| SPEED toggle (speed_toggle.cycles) | <= 4 cycles |  | **no value** |  | 1 |
| Power at 20 MS/s (dc64_20.power_mw) | <= 3.6 mW at tt | 2.59 | 1.77 | 2.14 | 3.37 |
| Power at 5 MS/s (dc64_5.power_mw) | <= 1.0 mW at tt | 0.80 | 0.49 | 0.62 | 1.14 |
| Sine, 31/64 fs, -0.5 dBFS (sine.sinad_db) | >= 47 dB | 48.8 |  |  |  |
| Stretch: 64 levels at 25 MS/s (dc64_25.err_lsb) | <= 1 LSB | 1 |  |  |  |

With mismatch (three fixed seeds at tt, `signoff sim ... residue --samples 3`) the peak stage-1 residue is 0.438, 0.438 and 0.440 V and the largest threshold violation 21.2, 21.2 and 0 mV. The sampler SFDR misses its row at the slow corners since the bench drives the real stage 1 (the first-landing stage read 74.2 and 65.0 dB there), and the cause is not found yet. The flash threshold shift was measured on the first-landing amplifiers at 44.3, 59.8, 52.1 and 41.6 mV (tt, ss_cold, ss_hot, ff_hot). The SPEED toggle, from a `signoff sim` run of the same commit, settles in 1 cycle at ff_hot, while at ss_cold the codes back at 20 MS/s still step between 152 and 155 (for 153) at the end of the record, so that run gives no value. The amp_ac run at ss_cold is void, because five of its 32 operating points did not converge. Power limits hold at tt only; the other corners are shown for reference.


The amplifier's own configuration, signoff/aub_amp1.toml, passes on the drawn cell (DRC clean, LVS matched, the planted layout fault caught), with amp1_ac.gain_db of 60.2, 64.6, 59.1 and 57.8 dB at tt, ss_cold, ss_hot and ff_hot on the extracted layout. The gain target of the plan (62 dB at +-0.49 V output) is not met: the output stage runs the current that the worst residue step needs at ss_cold, and at 1.08 V that leaves the PMOS stack too little headroom at the top of the range.

CPU seconds and Newton iterations of each whole-converter run, one thread each with eight runs sharing the machine:

| Run | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| dc64_20 | 1906 s, 76,524 | 1897 s, 79,562 | 1858 s, 76,283 | 1841 s, 78,650 |
| dc64_5 | 3316 s, 137,627 | 3463 s, 140,720 | 3227 s, 134,026 | 3518 s, 139,581 |
| dc64_25 | 2048 s, 72,946 |  |  |  |
| sine | 2268 s, 76,813 |  |  |  |
| startup | 826 s, 41,515 | 1161 s, 42,417 | 1559 s, 40,875 | not finished |
| speed_toggle (`signoff sim`) |  | no value |  | 1626 s, 40,494 |


The clean-clone run of `.ci/run` (commit bf2b260, empty HOME, eight cores) had passed its tests and the drawn amplifier's configuration (SIGNOFF PASS) and was still in the converter's mismatch samples after 90 minutes, with other runs sharing the machine, when these notes were committed. Its spec check is dominated by the 64-level runs, so CI exceeds the 200 CPU-minute aim by about three times; this is listed in signoff/pending.

## Use

The main job converts a near-Nyquist sine at 20 MS/s, typical corner, and prints its SINAD:

    make all && signoff sim signoff/aubpipe.toml sine --corner tt

The tests (measurement-script tests, then `signoff run` on every configuration in signoff/):

    make test

Figures still unmet, and parts not built yet, are listed in signoff/pending.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the IHP SG13G2 models ($PDK_ROOT/ihp-sg13g2) | every bench |
| xschem | netlists the leaf cells (`make netlist`) |
| Magic | draws aub_amp1 and aub_fsw (`make layout`) |
| KLayout | draws the layout plot (`make layout-plot`); signoff runs the kit's DRC with it |
| Verilator (through `ngspice vlnggen`) | builds the correction logic for d_cosim |
| tclsh 8.6 with tcltest | measurement scripts and their tests |
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |

`.ci/run` checks for each of these and for Icarus, Yosys, Netgen and OpenROAD (used by signoff and by later parts), installs the Debian packages it needs, builds everything and runs `make test`.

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

aub_amp1 and aub_fsw are drawn by layout/aub_amp1.tcl (Magic, with the kit's device generators) and simulated in every converter bench from their layout, extracted with capacitance only. Their own configuration, signoff/aub_amp1.toml, checks DRC and LVS and holds the amplifier's gain on Magic's extraction of the drawn cell alone. Magic writes every finger as a device of its own, which made the six amplifiers 1,128 PSP instances in place of 306, so the converter benches simulate layout/extract.tcl's netlist instead: the same Magic extraction with each transistor's fingers merged back into one device and every capacitor kept (signoff/aubpipe.toml gives it as the cell's `extracted` netlist, and the sign-off matches it against the schematic). On amp1_ac the two netlists agree within 0.12 dB at every corner (60.33 against 60.24 dB at tt).

The flash compares the stage-6 output halves through capacitors (aub_cmpf). While stage 6 is off its termination forces the halves, and each comparator's gates sample them in a fixed proportion (S:F of 1:3, 2:2 and 3:1), so the thresholds are fractions of VREFP - VREFN and the common mode cancels. The ladder taps T2, T4 and T6 are not used by the flash.

![aub_amp1 layout](doc/aub_amp1_layout.png)

The decision bits are D(2j-2) = LO and D(2j-1) = HI of stage j (input above -Vref/4 and above +Vref/4), and D12..D14 the flash thermometer (above -250, 0 and +250 mV). The output code is offset binary, 127 to 128 at 0 V, and each code appears on the rising edge of CLK 5.5 clock periods after the falling edge that ends its sample.
