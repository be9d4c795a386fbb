# aubpipe datasheet

aubpipe is an 8-bit pipelined ADC for microcontrollers on IHP SG13G2. It converts a 1.0 Vpp differential input at 20 MS/s from the 1.2 V core supply (1.08 to 1.32 V, -40 to 85 C), and its SPEED pin drops it to 5 MS/s with a quarter of stage 1's amplifier current and about a third of the others'. A bootstrapped NMOS switch samples the input, six 1.5-bit stages follow and a 2-bit flash makes the last two bits. Every stage's amplifier is a switched opamp: its output stage is off while its stage samples, and the next stage's sampling switches are its split output devices, so it needs no cascode, Miller capacitor or mid-rail transmission gate at 1.2 V. The correction logic (aub_correct, SystemVerilog) aligns the stage decisions and adds them with one bit of overlap.

All figures below name the run that made them and say whether they come from the schematic, the extracted layout of the amplifier, or the real-number model. Transient runs are noiseless; the model adds noise as an estimate from ngspice .noise.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | core supply and ground |
| VINP, VINN | analog in | VCM +- 0.25 V each, common mode VCM +- 50 mV | differential input, 1.0 Vpp full scale |
| VCM | analog in | 0.55 V | input common mode and reference midpoint |
| VREFP, VREFN | analog in | 0.80 V and 0.30 V | reference, 0.5 V differential |
| IBIAS | current in | 10 uA (12.5 uA at 25 MS/s) | bias current into the pin, set by the host |
| CLK | digital in | 0 to VDD | sample clock, stage 1 samples while CLK is high |
| SPEED | digital in | 0 to VDD | high: 20 MS/s currents; low: a quarter in stage 1 and about a third in stages 2 to 6, for 5 MS/s |
| D0 to D14 | digital out | 0 to VDD | stage decisions and flash thermometer, into aub_correct |
| code[7:0], valid | digital out | logic supply | offset-binary output code and its valid flag, from aub_correct |
| rst_n | digital in | logic supply | asynchronous reset of aub_correct, active low |

The bench sources that the figures assume are an input source of 25 ohm a side, 5 ohm for each of VREFP, VREFN and VCM, and CLK through 50 ohm with 100 ps edges.

## Timing

Stage 1 tracks the input while CLK is high and holds it from the falling edge. The decisions leave stage 6 three cycles later, and aub_correct adds its registers, so each code appears on a rising edge of CLK 5.5 clock periods after the falling edge that ended its sample. valid stays low for six rising CLK edges after rst_n is released and rises on the seventh, one code after the first code that holds a whole conversion.

| Mode | CLK | SPEED | IBIAS |
|---|---|---|---|
| 20 MS/s | 20 MHz | high | 10 uA |
| 5 MS/s, low power | 5 MHz | low | 10 uA |
| 25 MS/s (stretch) | 25 MHz | high | 12.5 uA |

## Operation

Each 1.5-bit stage compares its held input with +-Vref/4 (+-125 mV differential) in two StrongARM comparators, subtracts -Vref, 0 or +Vref through its sub-DAC and doubles the difference with a flip-around switched-capacitor MDAC whose sampling and feedback capacitors are equal (250, 125 and then 100 fF a side along the pipe). The redundancy of the 1.5-bit stage absorbs comparator offset and skew up to 125 mV at each stage. The flash compares the stage-6 output halves at -250, 0 and +250 mV. The code is the sum of (d_j + 1) 2^(7-j) over the six stages plus the flash code, so 0 V reads 127 to 128.

The amplifier's output stage is off while its stage samples, and the split output devices then act as the next stage's sampling switches. Split-capacitor common-mode feedback sets each stage's output common mode from the voltages the next stage forces on the two output halves, and stage 6 is terminated as a stage 7 would be, so every common mode converges to VCM from the back of the pipe. SPEED scales stage 1's amplifier current by four and the others' by about three. Stage 1 runs a third more current than the later stages at 20 MS/s, so its common-mode feedback is reset to a level of its own (VCB1, a replica of its output halves inside the stage); the other stages share VCB from the bias block. The tail bias of each stage is held while its amplifier is on, so a change of SPEED reaches an amplifier in its off phase, together with the common-mode level its feedback is reset to.

## Performance

Every figure in this table comes from one clean-clone run of the sign-off (`signoff run signoff/aubpipe.toml` inside `.ci/run`, commit 3b30cf8). The amplifier is its extracted layout in every bench, the other cells are schematics with estimated wire loads, and transient runs are noiseless. Rows marked "model" come from the real-number model with parameters from block runs of the same corner. Bold figures miss the specification.

| Parameter | Specification | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| Amplifier DC gain, amplify configuration | >= 50 dB | 59.5 | 63.9 | 58.6 | 57.1 | extracted |
| Amplifier phase margin, every stage | >= 50 deg | 56.4 | 65.4 | 61.5 | 51.5 | extracted |
| Stage-1 residue error, turn-on included | <= 0.5 %FS | 0.23 | 0.16 | 0.26 | 0.37 | extracted |
| 64 DC levels at 20 MS/s, after offset removal | <= 1 LSB | 0.98 | 0 | 0.98 | 1.0 | extracted amplifier |
| 64 DC levels at 5 MS/s | <= 1 LSB | 0 | 0 | 0 | 0.98 | extracted amplifier |
| Sampler SFDR, near-Nyquist input | >= 58 dB | 69.1 | 74.3 | 68.6 | 65.5 | schematic |
| SNDR at 20 MS/s, 9.68 MHz, -0.5 dBFS | >= 47 dB | 47.8 | 48.8 | 47.7 | 47.3 | model |
| Model against transistors, 64 levels | <= 1 code | 1 | 0 | 1 | 1 | model and extracted amplifier |
| Power at 20 MS/s | <= 3.6 mW at tt | 2.59 | 1.70 | 2.05 | 3.55 | extracted amplifier |
| Power at 5 MS/s | <= 1.0 mW at tt | 0.89 |  |  |  | extracted amplifier |
| SINAD, 64 samples at 31/64 fs | >= 47 dB at tt | 49.5 |  |  |  | extracted amplifier |
| Start-up from the supply ramp | <= 16 cycles | 7 | 7 | 7 | 7 | extracted amplifier |
| SPEED change, 20 to 5 MS/s and back | <= 4 cycles |  | 1 |  | 4 | extracted amplifier |
| Stretch: 64 levels at 25 MS/s | <= 1 LSB | 0.98 |  |  |  | extracted amplifier |
| Stretch: SNDR | >= 49 dB | 47.8 | 48.8 | 47.7 | 47.3 | model |

The input common mode may move 50 mV either side of VCM (sampler SFDR 64.7 dB or more at the four corners with the peaks 2 LSB over the range, a run of the previous round). With device mismatch (three fixed seeds at tt) the 64 levels at 20 MS/s read 1.016, 0.72 and 0.70 LSB: the first sample misses its 1 LSB row by a 64th of an LSB and is open in the design (signoff/pending). The SNDR, the 64 levels and the SPEED change meet their rows at ff_hot with no margin. At fast transistors, 1.08 V and 85 C with fast passives, a crossing of the supply and temperature ranges, the 64 levels at 20 MS/s fail their 1 LSB row, with the lowest levels a code high and the highest a code low. The other crossings have not run on this circuit.

## Linearity and spectrum (model)

The model records below are of the circuit before this round's changes to stages 1 to 6 (`make model-records` has not run on the present one; scripts/model_records.tcl, run on the model bench's block parameters of that sign-off run). They give a 16,384-sample spectrum at 9.68 MHz and INL and DNL from a 65,536-sample sine histogram:

| Corner | SNDR (dB) | SFDR (dB) | ENOB | DNL (LSB) | INL max (LSB) | Missing codes |
|---|---|---|---|---|---|---|
| tt | 48.0 | 55.1 | 7.68 | +0.11 / -0.35 | 0.32 | 0 |
| ss_cold | 41.5 | 43.9 | 6.61 | +0.35 / -0.79 | 1.19 | 0 |
| ss_hot | 43.4 | 45.6 | 6.91 | +0.38 / -0.49 | 1.20 | 0 |
| ff_hot | 47.1 | 52.7 | 7.54 | +0.13 / -0.46 | 0.49 | 0 |

The model's noise is an estimate from ngspice .noise (kT/C of each stage and amplifier noise), added as a seeded sequence, because transient runs are noiseless.

![Model spectrum at ss_cold](model_spectrum_ss_cold.png)

![Model INL and DNL at ss_cold](model_linearity_ss_cold.png)

## Power by block
Power at tt and 1.2 V from `make power-blocks` (a copy of the converter with a metered supply for each block, generated from the product netlist; 16 whole periods of steady conversion on a slow ramp, extracted amplifier). The totals agree with the 64-level runs' power of that circuit (2.42 and 0.87 mW) within 0.1 %. This table is of the circuit before stage 1's current rose by a third and it gained its own reset level, and `make power-blocks` has not run on the present one, whose 64-level runs read 2.59 mW at 20 MS/s at tt.

| Block | 20 MS/s (mW) | 5 MS/s (mW) |
|---|---|---|
| Clock generator | 0.163 | 0.041 |
| Bias, with the IBIAS term | 0.226 | 0.104 |
| Ladder | 0.019 | 0.017 |
| Input sampler | 0.005 | 0.001 |
| Stage 1, without the sampler | 0.336 | 0.117 |
| Stage 2 | 0.334 | 0.118 |
| Stages 3 to 6 | 1.333 | 0.470 |
| Flash | 0.003 | 0.001 |
| Reference and VCM sources, less the ladder | 0.007 | 0.002 |
| Total | 2.426 | 0.871 |

Every stage uses the same amplifier, so stages 3 to 6 take more than half of the power. The stage lines are supply power only, and the sub-DAC's reference charge is in the reference line.

## Curves

The stage-1 residue at tt against its sampled input, on steps and a near-Nyquist sine (residue bench of the sign-off run, extracted amplifier). The three lines are the ideal transfer for each decision, and points between them belong to decisions taken within the redundancy:

![Stage-1 residue](residue_tt.png)

The stage-1 loop gain and phase at tt for a +1 decision at 20 MS/s (amp_ac bench of the sign-off run, extracted amplifier):

![Amplifier loop](amp_loop_tt.png)

The 64-level code errors after offset removal at each corner (dc64_20 of the sign-off run):

![64-level errors](dc64_errors.png)

The drawn amplifier, aub_amp1, with its join switches and common-mode feedback capacitors (Magic, `make layout-plot`):

![aub_amp1 layout](aub_amp1_layout.png)

The curves are drawn by scripts/plots.tcl (`make plots`) from a sign-off run folder and the model records: the residue, loop and 64-level curves from the clean-clone sign-off run of commit 4e7c589, whose circuit and benches equal those of 3b30cf8, and the model curves from the records above.

## Correction logic

aub_correct is 190 cells and 4,623 um2 in the kit's standard cells after the stock OpenROAD flow at 40 ns (`make flow`). It routes with no violation and has +0.259 ns and +0.110 ns of worst slack at the slow and fast corners with a 5 % derate, both on hold between alignment registers. The flow's report gives 124 uW at its slow corner and 188 uW at its fast corner with its default switching activity. This power is not in the analog figures above.

aub_correct must be clocked from CLK as it reaches aubpipe. Each decision returns to zero 1.55 ns after the CLK edge that captures it (ff_hot, whole converter with the extracted amplifier and each D output driving an sg13g2_buf_1, at 20 and 5 MS/s, a run outside CI), so the logic's clock must reach its flip-flops within that time, less their hold time. The constraint file gives this as the decisions' minimum input delay against the capturing edge, and the routed logic meets it with +1.183 ns and +1.392 ns of hold slack at the slow and fast corners (OpenSTA on the result of `make flow`, outside CI). rst_n is asynchronous and is not synchronised inside aub_correct, so the host must release it clear of a clock edge.
