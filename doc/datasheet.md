# aubpipe datasheet

aubpipe is an 8-bit pipelined ADC for microcontrollers on IHP SG13G2. It converts a 1.0 Vpp differential input at 20 MS/s from the 1.2 V core supply (1.08 to 1.32 V, -40 to 85 C), and its SPEED pin drops it to 5 MS/s with a quarter of the amplifier current. A bootstrapped NMOS switch samples the input, six 1.5-bit stages follow and a 2-bit flash makes the last two bits. Every stage's amplifier is a switched opamp: its output stage is off while its stage samples, and the next stage's sampling switches are its split output devices, so it needs no cascode, Miller capacitor or mid-rail transmission gate at 1.2 V. The correction logic (aub_correct, SystemVerilog) aligns the stage decisions and adds them with one bit of overlap.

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
| SPEED | digital in | 0 to VDD | high: 20 MS/s currents; low: a quarter, for 5 MS/s |
| D0 to D14 | digital out | 0 to VDD | stage decisions and flash thermometer, into aub_correct |
| code[7:0], valid | digital out | logic supply | offset-binary output code and its valid flag, from aub_correct |
| rst_n | digital in | logic supply | asynchronous reset of aub_correct, active low |

The bench sources that the figures assume are an input source of 25 ohm a side, 5 ohm for each of VREFP, VREFN and VCM, and CLK through 50 ohm with 100 ps edges.

## Timing

Stage 1 tracks the input while CLK is high and holds it from the falling edge. The decisions leave stage 6 three cycles later, and aub_correct adds its registers, so each code appears on a rising edge of CLK 5.5 clock periods after the falling edge that ended its sample. valid rises six cycles after rst_n is released, with the first code that holds a whole conversion.

| Mode | CLK | SPEED | IBIAS |
|---|---|---|---|
| 20 MS/s | 20 MHz | high | 10 uA |
| 5 MS/s, low power | 5 MHz | low | 10 uA |
| 25 MS/s (stretch) | 25 MHz | high | 12.5 uA |
