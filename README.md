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

Every figure below is from the schematic (no layout is extracted yet), simulated by `signoff run signoff/aubpipe.toml` in a clean clone of this repository, with the correction logic in the loop through d_cosim. Transient runs are noiseless. Figures in bold miss their limit and are listed in signoff/pending.

| Row (bench.figure) | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Amplifier DC gain, amp1 (amp_ac.gain_db) | >= 50 dB | 56.8 | 72.0 | 59.3 | 52.9 |
| amp1 gain at +-0.49 V output (amp_ac.gain_end_db) | 62 dB target | 55.7 | 57.6 | 53.9 | 52.6 |
| Phase margin, amp1 (amp_ac.pm_deg) | >= 50 deg | 63.3 | 77.8 | 72.8 | 59.7 |
| Least margin, every amplifier (amp_ac.pm_min_deg) | >= 50 deg | 59.1 | 62.9 | 62.9 | 57.2 |
| Least common-mode margin (amp_ac.cm_pm_min_deg) | >= 45 deg | 87.1 | 96.2 | 87.9 | 86.2 |
| Stage-1 residue error (residue.err_pct) | <= 0.5 %FS | 0.18 | 0.39 | 0.25 | 0.29 |
| Peak stage-1 residue, -0.5 dBFS sine (residue.residue_peak_v) | <= 0.45 V | 0.441 | 0.439 | 0.436 | 0.441 |
| Sampler SFDR (sh_sfdr.sfdr_db) | >= 58 dB | 75.3 | 73.8 | 65.0 | 86.5 |
| 64 levels at 20 MS/s (dc64_20.err_lsb) | <= 1 LSB | 0 | 0 | 0 | **1.016** |
| 64 levels at 5 MS/s (dc64_5.err_lsb) | <= 1 LSB | 0 | **no value** | 0 | 0 |
| Over-range levels off 0 and 255 (dc64_20 and dc64_5 .overrange_miss) | 0 | 0 | 0, **no value** | 0 | 0 |
| Start-up (startup.cycles) | <= 16 cycles | 9 | 16 | 13 | 7 |
| Stage-6 common mode from cycle 4 (startup.cm6_err_mv) | <= 10 mV | **41** | **218** | **170** | **66** |
| Power at 20 MS/s (dc64_20.power_mw) | <= 3.6 mW | 1.02 | | | |
| Power at 5 MS/s (dc64_5.power_mw) | <= 1.0 mW | 0.30 | | | |
| Sine, 31/64 fs, -0.5 dBFS (sine.sinad_db) | >= 47 dB | 49.2 | | | |
| Stretch: 64 levels at 25 MS/s (dc64_25.err_lsb) | <= 1 LSB | 0.98 | | | |

With mismatch (three fixed seeds at tt) the peak stage-1 residue is 0.446, **0.455** and 0.445 V, and dc64_20 reads 0.97, 0.94 and 0.91 LSB. The dc64_5 run at ss_cold stops at 8.9 us with "timestep too small". Power at ss_cold, ss_hot and ff_hot is 0.71, 0.80 and 1.38 mW at 20 MS/s.

CPU time of each whole-converter run, one thread each with eight runs sharing the machine: dc64_20 1,246 to 1,320 s, dc64_5 2,141 to 2,199 s, dc64_25 1,227 s, sine 1,277 s, startup (two 20-cycle runs) 364 to 385 s. The whole of `.ci/run` took 71 minutes on eight cores, 63 of them in the spec check and 7 in the planted fault.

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
| aub_amp1 | xschem, drawn | VDD VSS INP INN OFP OFN OSP OSN EN ENB VCB IB VFB VFBG | switched opamp of every stage |
| aub_clkgen | xschem | VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB | non-overlapping phases with early phases and drivers |
| aub_bias | xschem | VDD VSS IBIAS SPEED IB1 IB2 IB3 VCB VCMI | bias from the bench current, SPEED-switched, with the VCB replica |
| aub_ladder | xschem | VREFP VREFN T1 .. T7 | rppd threshold ladder with MIM decoupling |
| aub_stage_s1, aub_stage_s2, aub_stage_s3 | SPICE (spice/aub_stage.spice) | see the file | one 1.5-bit stage each |
| aub_flash2 | SPICE (spice/aub_flash2.spice) | see the file | 2-bit flash and stage 6's termination |
| aubpipe | SPICE (spice/aubpipe.spice) | VDD VSS VINP VINN VCM VREFP VREFN IBIAS CLK SPEED D0..D14 | the converter |
| aub_correct | SystemVerilog (rtl/) | clk rst_n raw[14:0] code[7:0] valid | alignment and correction |

Every stage uses the same amplifier, aub_amp1. Stages 2 to 6 first had smaller copies (aub_amp2 and aub_amp3), but once the output stage was sized to slew the worst step they came out equal to amp1, so one cell serves all six and its drawn layout is simulated in every stage. The amplifier's ports differ from the plan. CMR is gone, because the split-capacitor CMFB takes its reference from the voltages that the next stage forces on the output halves and needs only VCB. VFB (the CMFB capacitors' node) and VFBG (the output PMOS gates) are one node in use and are tied in the stage, but they are separate ports so that amp_ac can break the common-mode loop there. Stage 6's flash carries 100 fF on each output in place of a stage 7, because the amplifier's phase margin needs the load it was sized for.

aub_amp1 and aub_fsw are drawn by layout/aub_amp1.tcl (Magic, with the kit's device generators) and simulated in every converter bench from their layout, extracted with capacitance only. Their own configuration, signoff/aub_amp1.toml, checks DRC and LVS and holds the amplifier's gain on its extracted layout alone.

![aub_amp1 layout](doc/aub_amp1_layout.png)

The decision bits are D(2j-2) = LO and D(2j-1) = HI of stage j (input above -Vref/4 and above +Vref/4), and D12..D14 the flash thermometer (above -250, 0 and +250 mV). The output code is offset binary, 127 to 128 at 0 V, and each code appears on the rising edge of CLK 5.5 clock periods after the falling edge that ends its sample.
