Design notes
============

Each entry is a failure met while designing, with its cause and the fix now in the
design. Figures are from schematic simulations in ngspice unless a note says otherwise.

Simulation time
---------------

The first figure measured on the assembled converter was the CPU time of ten clock
cycles at ss_cold, on one thread: 231 s for 1,284 MOS devices, before the fixes below.
After them (a 40 ns supply ramp, a 0.5 ns largest step, trtol kept at 7 with the logic
in the loop, series reference switches in place of the sub-DAC gates) it is 104 s for
1,200 devices, with the correction logic in the loop. The devices split as 432 in the 36
aub_fsw switches, 345 in the 15 comparators, 168 in the six amplifiers, 86 in the clock
generator, 48 in the four input switches and 121 in sub-DAC, bias and flash termination.

A 64-level run is 79 cycles. At tt the whole dc64_20 run took 1,305 s of CPU (22 min)
with five other runs sharing the machine, and the sine run 1,288 s, so a 64-level run
needs more than the 15 CPU minutes that the plan allowed. The switches and comparators
are where devices can be saved next.

ngspice spent 87 % of its time evaluating PSP devices (about 10 us a device and Newton
iteration), with 330 accepted time points a cycle and a quarter of all points rejected.
Relaxing abstol and vntol made it slower, and KLU saved 7 %.

Whole-converter operating point
-------------------------------

ngspice's DC operating point of the whole converter did not converge in ten minutes:
every switched-capacitor node floats in one phase or the other. The benches now ramp the
supply, references and bench current and start the transient from zero (uic). With a
10 ns ramp the run stopped at ss_cold with "timestep too small" just after the ramp; the
ramp is now 40 ns, still well before the first level is sampled.

Time step too small at clock edges
----------------------------------

At ss_cold the converter stopped with "timestep too small" on a rising clock edge, with
trapezoidal and with Gear integration at reltol 1e-3, and got through only at reltol
1e-4, four times slower. Limiting the largest step to 0.5 ns fixed it, because the
integrator no longer steps from a quiet stretch straight into an edge. It costs little,
since a cycle already has about 330 points.

Logic in the loop slowed the analogue part
------------------------------------------

With the XSPICE bridges and d_cosim in the deck, ngspice cuts trtol from 7 to 1 for the
whole circuit. The bridges carry explicit delays and the logic samples on clock edges,
so the configuration sets xtrtol=7 and the analogue time steps stay as they are without
the logic.

64-level test levels
--------------------

The first level set sat at the centres of codes 4k + (k mod 4), from 0 to 255, so that
the flash answers every code. At tt without mismatch all 64 codes were exact, but the
mismatch samples, with input offsets of 1.1 and 1.9 LSB, clipped the level at code 0 or
255 and scored 1.09 and 1.91 LSB, although every other level was right after the offset
was removed. The offset removal of the specification is meant to take such offsets out,
so the levels now sit at codes 4k + ((k + 2) mod 4), from 2 to 253, which still give the
two low bits every value. The two over-range levels, 2 LSB beyond each end, check the
ends of the range.

Loop-gain formula
-----------------

The first amp_ac bench combined voltage and current injection with the textbook
(Tv Ti - 1)/(Tv + Ti + 2), with Ti taken as i/(1+i) from the current through the series
source. A check circuit whose return ratio is known exactly showed that this is right
only where the amplifier side has infinite impedance: it gave -9,158 for a loop of 233.
With the break modelled as y = -G x/(Yx + Yy), the return ratio is
T = -(1 + i (1 + Tv))/(2 + Tv + i (1 + Tv)), which matched the check to the last digit.

The first common-mode crossover was read at 12 Hz, where the 1 Gohm bias paths of the
bench still shape the loop. Crossovers are now searched from 10 kHz, falling.

Bootstrapped switches in AC analysis
------------------------------------

A bootstrapped switch has no DC operating point in its on state: the boosted gate is
held only by the charge on its capacitor. amp_ac gives each on switch's gate a 1 Gohm
path to VDD + 0.55 V, the level that its capacitor holds, so the real switches stay in
the loop. The CMFB node of each amplifier comes out as two ports, VFB (capacitors) and
VFBG (output PMOS gates), tied in the stage, so that the common-mode loop can be broken
in the bench.

Amplifier gain
--------------

The lv NMOS is DIBL-limited (intrinsic gain 16 at 0.13 um, 31 at 1 um), so a first stage
of gain 10 ahead of a single output device gave 45 dB at the slewing current. Each
output NMOS is now a self-cascode pair (two series devices on one gate, the lower one in
triode), and the first stage's cross-coupled loads are 97 % of its diodes (gain about 8).
amp1 holds 52.9 to 72.0 dB over the corners (amp_ac), under the 62 dB target at tt, ss_hot and ff_hot.

A cross-coupled PMOS pair on the output, tried to cancel output conductance, depended on
VDD less the output voltage, overcompensated at tt and showed hysteresis. It was dropped.

Power switches at the rails
---------------------------

The first amplifiers had their power switches between the output devices and the
outputs. Each turn-on swung the output PMOS drain from VDD to 0.63 V and pulled the CMFB
node down 56 mV, so the common mode ended each phase 8 to 9 mV high. At ss_cold the
switches were barely on and acted as accidental cascodes (72 dB at balance, 57.6 dB at
+-0.49 V), and at ff_hot they were fully on and the gain fell to 52.9 dB, which put
dc64_20 one code over (1.016 LSB). Every switch now sits between its device and the
rail, so the device drain is the held output and the switch has the full supply as gate
drive. The output PMOS is a self-cascode like the NMOS, the pair is 0.25 um long, and
the first-stage loads are 0.6 um long. amp2 and amp3 came out the same as amp1 once
they had to slew the same steps, so every stage now uses aub_amp1 and the drawn cell
serves all six.

Amplifier slewing
-----------------

Sized for gain alone (90 uA tail, 2.2 uA in each output half at tt), the amplifier
reached 68 dB and 60 degrees but the residue bench read 14.7 %FS at tt and 29 %FS at
ss_cold. The worst step (+0.49 V then -0.49 V) is limited by the rising side, whose
only pull-up is the CMFB PMOS at its quiescent current. The split-capacitor CMFB does
boost that current when the common mode dips, but only by a factor of about 1.5 here.
Larger CMFB capacitors made it worse (more load), and a smaller PMOS gate did not help.
Each output half now runs 9 uA at tt and 5 uA at ss_cold (four times the first cut).
The first stage runs 270 uA so that its pole stays above the higher crossover, because
the extracted layout put 45 fF on AP and AN where the schematic had estimated 15 fF. At
180 uA the extracted amplifier kept only 50.2 degrees at ff_hot and still missed the
worst step at ss_cold by 10.9 mV. The price is gain at the ends of the range at 1.08 V,
where the PMOS stack has 0.28 V to work in (about 57 dB at ss_hot with SPEED high,
under the 62 dB that the plan's error budget asked for), and power (the six first stages
take 1.9 mW at tt and 20 MS/s).

Output common mode with the switches at the rails
-------------------------------------------------

With the power switches at the rails, the PMOS sources of each output half float down
to about VFBG + \|Vth\| while the amplifier is off and jump back to VDD when it turns on.
Through the gate capacitance of MPA and MPB that pushes charge onto VFB, which cuts the
PMOS current until the CMFB pulls the outputs down to restore it. The 64 levels at
ff_hot read 3.0 LSB with the stage-5 output common mode at 0.455 V and stage 6 at
0.495 V, and the residue bench's stage-1 common mode sat at 0.412 V at ff_hot (0.506 V
at ss_cold), which takes the low end of the swing into the NMOS stack's headroom. The
PMOS are now 0.25 um long at the same W/L, a quarter of the gate charge, and a 5.5 fF
MIM capacitor from ENB to VFB takes back the rest as ENB falls. In the residue bench the
stage-1 common mode then ends at 0.555, 0.548 and 0.539 V at tt, ff_hot and ss_cold. The
capacitor is a fixed ratio against a kick that moves with corner, so about 10 mV of
spread is left.

Amplifier common mode and bias
------------------------------

The output common mode first landed 180 mV high: large output PMOS gates dumped channel
charge on the CMFB node at turn-on. Small PMOS (0.75 by 0.5 um fingers) and CMFB
capacitors several times their gate capacitance brought it to 5 to 17 mV.

VCB came out 25 to 40 mV off the balance point, because NMOS threshold depends on finger
width (28 mV between 1.2 and 7.2 um fingers). aub_bias now copies the amplifiers' finger
widths and the amplifiers scale by finger count. PSP also gave half the expected current
for a 48 um device in two fingers, so every finger is 6 um or less.

The VCB reset switch measured 480 kohm at ss_cold as a minimum PMOS with its bulk at VDD;
it is 2 by 0.5 um with its bulk on VCB (23 kohm). The tail was in triode at ss_hot until
it was widened.

Amplifier sizes
---------------

amp2 at three quarters of amp1 did not finish slewing at ss_cold (6.1 mV residue error),
so it has amp1's sizes. amp3 at half of amp1 was still slewing at the sampling instant
at tt, so it is three quarters of amp1.

Stage 6 drives only the flash, about 20 fF, and amp3's phase margin fell to 26 to 41
degrees there. aub_flash2 carries 100 fF of MIM on each output in place of a stage 7.

Comparator
----------

A NAND SR latch driven straight from the StrongARM nodes loaded them unequally with the
held state, and the decision flipped across a 4.5 mV band. Inverters in front of a NOR
latch cut it to 0.2 mV or less, at four devices more.

Minimum-size latch NMOS devices carried half of the offset (12.6 mV sigma); they are now
1.2 by 0.2 um, and the offset sigma is 9.4 to 10.3 mV over the corners.

At reltol 1e-3 decisions within 0.5 mV of the threshold came out non-monotonic, which is
numerical. The comparator's own offset and decision benches run at 1e-4.

The stage-1 comparators first saw VIN through about 680 ohm: their kickback through it
moved the +-125 mV thresholds to +-153 mV. The RC is now about 100 ohm and 450 fF, the
same 45 ps as the sampler's tracking.

Fewer devices in aub_fsw and aub_cmp
------------------------------------

aub_fsw is now 9 MOS in place of 12. One NMOS between the CK pin and the boosted gate,
with its own gate on X, lifts the gate to VDD - Vth at turn-on and discharges it into the
CK driver at turn-off, so it replaces the precharge device, the cascoded pull-down and the
bottom-plate helper. While the switch is on, X sits at A and holds that NMOS off by a full
VDD. Its gate was first tied to VDD, which kept it on with almost no voltage across it
through the off phase, and the converter stopped at tt in both 64-level runs.
We also tried letting Mfollow start the loop from the precharged gate without Mpull, but
at ss_cold that took 12.6 ns to close the switch, so Mpull stays. The cell measures 250 to
370 ohm at ss_cold over 0.3 to 0.8 V and closes within 1.1 ns. Its largest gate voltage is
1.34 V at ff_hot, and the NMOS from CK to G sees up to 1.66 V drain to source for a few
tens of ps at turn-off.

The StrongARM holds its decision for as long as CK is high, which covers the amplify
phase and the edge on which the logic reads, so aub_cmp has no output latch now (21 MOS
in place of 23). The outputs leave their levels 1.6 ns (ff_hot) to 2.4 ns (ss_cold)
after the CLK edge that the logic samples on. They must stay complementary in reset,
because two low outputs would join CSP and CSN through the sub-DAC's PMOS pair, so OUTN
comes from the latchp buffer and OUTP from OUTN. A single inverter gate hung on the
latchp buffer alone moved the threshold by 1.3 mV, so the latchn buffer carries a twin
of it. The outputs now toggle on every decision above the threshold rather than on
every change, which costs about 10 fJ a decision with stage-1 loads.

Every "timestep too small, cause unrecorded" stop that we trapped with floating-point
exceptions enabled (three runs, in the fsw's CK-to-G NMOS and in a PMOS of amp3) made
its first NaN at the same instruction of the PSP model, a square root of 1 - x with x =
1.0000000025. The stop is a rounding overshoot inside the model that any change in step
history can move. With the new aub_fsw it comes in the supply ramp at 5 MS/s when the step
cap is 1 ns, where the old cell got through, so the 5 MS/s benches keep the 0.5 ns cap.

Ladder
------

With the decoupling required to keep three comparators' kick under 1 mV, the taps cannot
also recover within a quarter period at 40 uA or less (the time constant is at least
3 kohm times 14 pF). The taps meet the 1 mV step and carry what is left into the next
edge. In the converter six comparators share T3 and T5, and the step there is 1.0 mV at
tt and 1.4 mV at ff_hot, small against the 125 mV redundancy.

Bootstrapped switches
---------------------

aub_fsw first discharged its gate into the bootstrap capacitor's bottom plate: turn-off
took up to 0.43 ns and took 28 fC from A. The gate now discharges to VSS through a
series device whose gate is at VDD, so no gate sees more than VDD.

The bottom plate dipped to -0.33 V at turn-on, putting 1.53 V on a gate. A device from A
to the bottom plate on CK and a gate pre-charge from VDD fixed it without the 1.8 ns
turn-on that a PMOS puller gave. Without the pre-charge the top plate rose above VDD with
the gate still low, and the charging PMOS drained the capacitor.

The bottom-plate reset pulled down while A was still connected and took 13 to 25 fC;
a weak reset (0.3 by 0.3 um) cut it to 5 to 9 fC.

One gate in aub_fsw and aub_bsw still goes up to 66 mV over VDD for under 100 ps as CK
rises (1.34 V absolute at ff_hot), and one off device in the gate pull-down sees up to
1.42 V. Both are left as they are for now.

Clock generator
---------------

Gap and early-phase lead built from gate delays varied from 0.76 to 1.82 ns over the
corners, and rppd delays read by NAND gates still varied 2.3 times. The main phase is now
gated just before its driver chain, so the chain delays cancel, and each rppd delay is
read by a 1 um long inverter, whose low threshold keeps it flat. The early phases rose
up to 275 ps late until their start gate was widened, and the lead reached 0.63 ns at
ss_hot until the main-phase gate was strengthened.

The clock generator and its loads take 0.37 mW at tt and 20 MS/s against a 0.25 mW share
of the budget (0.23 mW of that is the loads' CV2f).

Drawn aub_amp1
--------------

layout/aub_amp1.tcl draws aub_amp1 with the kit's Magic generators, and aub_fsw as a cell
of its own placed twice (XJP and XJN). Every device sits in its own guard ring in a row.
A row wires into the channel beside it on Metal3 tracks, and Metal4 spines join the
tracks of a net. From the bottom come the two join switches, the output halves FP, FN,
SN and SP (P and N alternating, every second row mirrored), the diode and cross-coupled
loads, the input pair in two common-centroid rows with a dummy at each end, the tail
with the VCB switch and its dummy in their own n-well and the kick capacitor XCKICK
(VFB to ENB) between them, and the four CMFB capacitors over a VSS shield on Metal4.
XCKICK wires up into the channel that already holds the VFB, EN and ENB tracks. AP and
AN run on spines of equal length mirrored about the centre. The ENB spine lies 0.115 um
farther from VFB than the EN spine, so that with the kick capacitor's wiring both couple
equally to VFB. The cell is 36.6 um by 139.4 um (5095 um2). `make layout` writes
build/layout/aub_amp1.gds, and `make layout-plot` draws doc/aub_amp1_layout.png from it.

The devices have their sizes for slewing at ss_cold. Each input device is four units of
6 fingers (3.5 um by 0.25 um each), two in each row of the pair, the tail has 12 fingers,
and the diode and cross-coupled loads have 6 each. The pair, loads and tail put T, VSS
and VDD on the outer source and drain columns, so AP, AN and T get the inner columns with
their smaller junctions and fewer neighbours. The cross-coupled loads sit outside the
diode loads, so the VSS track lies beside AP in one load channel and beside AN in the
other. The VSS spine runs well clear of AP, AN and T, which took about 9 fF off AN. The
channels of aub_amp1 use a 0.63 um track pitch (aub_fsw keeps 0.42 um), which took about
6 fF off each of AP, AN and T.

The figures below come from the extracted layout at the present sizes, in the run of
`signoff run signoff/aub_amp1.toml` that passed (DRC clean, LVS matched with 58 devices
and 14 ports, the CMFB capacitor fault caught by LVS). The schematic column comes from
`signoff sim --schematic` of the same bench. The open-loop gain of amp1_ac changes by at
most 0.23 dB on the extracted layout:

======== ========= =========
Corner   Schematic Extracted
======== ========= =========
tt       60.39 dB  60.24 dB
ss_cold  64.67 dB  64.59 dB
ss_hot   59.27 dB  59.13 dB
ff_hot   58.04 dB  57.81 dB
======== ========= =========

The extracted wiring of the sensitive nets (`signoff extract`), summed over all of their
capacitors, is given below. Most of the coupling between AP or AN and T sits inside the
pair, between the drain and source columns of the same fingers.

===== ======== ===========================================================
Net   Wiring   Largest parts
===== ======== ===========================================================
AP    58.8 fF  24.2 fF to T, 20.7 fF to VSS, 5.2 fF to AN
AN    58.1 fF  23.8 fF to T, 20.5 fF to VSS, 5.2 fF to AP
T     88.7 fF  12.0 fF to VDD, 10.9 fF to INN, 10.8 fF to INP
VFB   28.2 fF  17.5 fF to VSS, 3.0 fF to VCB, 2.19 fF to EN and 2.19 fF to ENB
===== ======== ===========================================================

The kit's MOS generator, with the gate contact on one side only, leaves 0.22 um of pSD
past the gate on the other side, where pSD.i and pSD.j need 0.30 um, and on 0.13 um
gates it puts the poly contact within M1.b and V1.b of the diffusion contacts. The
script moves the guard ring and the poly contact out (diff_gate_space 0.17,
gate_to_polycont 0.36). Full-length vias on wide source and drain columns came within
0.15 um of the Metal2 gate bar (M2.b), so they now cover 60 % of the column on the side
away from the gate. The via tabs on a multi-finger gate bar left 0.20 um notches beside
the gate stub, which the stub now covers, and columns narrower than 0.8 um get a Metal1
patch for M1.d. The generator centres a width on a 0.01 um grid, so the 0.375 um fingers
of MPA are generated 0.38 um wide and the script cuts 5 nm of diffusion off the side away
from the gate contact. The generator draws XCKICK 1.92 um square, and LVS accepts it
against the schematic's 1.915 um.

Bench fixture and run cost
--------------------------

The converter, residue, sampler and start-up benches now take their sources from one
fixture. The start-up bench's own copy had drifted: it started its CMFB and stage-6 nodes
at a fixed 1.2 V, above VDD at the slow corners, where they now start at VDD. A run that
slows the clock and drops SPEED at a cycle boundary, and comes back, gets a clock made of
three pulse trains chosen by time, so that every edge stays a breakpoint with its 100 ps
ramp. Other runs keep the single pulse train.

Each whole-converter bench prints its CPU seconds, Newton iterations and time points.
Before the changes of this section, dc64_20 at tt took 1,005 s, 79,843 iterations and
20,229 points (3,168 rejected), and dc64_5 took 1,752 s, 132,690 iterations and 44,052
points, with the 0.5 ns step cap setting 400 of the 512 points of each 200 ns cycle.
With the 9-MOS aub_fsw and the 21-MOS aub_cmp alone, the same decks took 916 s (82,892
iterations) and 1,632 s (145,412 iterations), both still exact, so the cells save under
10 % and the 10-minute aim at either speed is not met.

A step cap of a hundredth of the period does not work yet. Over the first 1.3 us of
dc64_5 at tt, a 1 ns cap took a third less CPU than 0.5 ns (104 s against 155 s, same
codes and residues within 0.07 mV). With 1, 2 or 4 ns, six of nine runs stopped with
"timestep too small", in the supply ramp or on a clock edge, with the old and the new
switch cells alike. With the old cells every 0.5 ns run went through. These are the NaN
stops of R15 and R20: a floating-point trap puts the first NaN inside the PSP model's
evaluation, the square root of 1 - x with x a rounding step over 1, so any change of the
step history moves the stop. The cap stays at 0.5 ns at every speed until they are
removed.

sh_sfdr now drives the whole stage 1, with the flash and its termination standing in for
stage 2 as they do for a stage 7. The held sample is read from the charge on the summing
nodes, which with Cs = Cf is the mean of the two plate voltages less the summing-node
voltage, so neither the decision nor amp1's error enters it. With the first-landing cells
it reads 75.9, 74.2, 65.0 and 76.9 dB at tt, ss_cold, ss_hot and ff_hot (75.3, 73.8,
65.0 and 86.5 dB with the old linear load). With stage 2 as the load, the input common
mode 50 mV low or high and the peaks 2 LSB over the full scale gave 75.4 and 78.0 dB at
tt, and the run did not stop (make sh-range repeats this at every corner).

The residue bench prints the largest threshold violation of stage 1 (3.1 mV at tt). The
start-up records are 20 rows, the fewest that can show the 16-cycle limit with four
steady rows after it. Started from VDD rather than 1.2 V, the ss_cold start-up takes 14
cycles (16 before) and the stage-6 common mode is 176 mV off at cycle 4 (218 mV before).

With the first-landing cells the SPEED toggle run holds its code at ss_cold, but at
ff_hot the last two samples taken at 5 MS/s read 159 and 97 for 153 once the clock and
SPEED are back at 20 MS/s. Their later stages convert while VCB falls from 0.973 to
0.91 V and the stage outputs' common mode dips to 0.36 V.

Stops just after the rising clock edge
--------------------------------------

Three whole-converter runs stopped with "timestep too small, cause unrecorded" 0.5 to
0.7 ns after a rising clock edge: the 64 levels at tt with the input common mode 50 mV
above VCM (3.575 us), dc64_5 at ss_cold (8.90 us) and the near-Nyquist sine at ss_hot
(1.326 us). In all three the last accepted time point falls in the middle of the P2EB
rise, with P2E above the supply (1.145 V against 1.08 V at ss_cold).

A restart deck of the tt case, with .ic on every node 9 ns before the stop, stops at the
same instant after 17 s of CPU. At the last good point no node passes a rail by more
than 0.13 V, and every device evaluated alone at those voltages returns finite currents
and charges. The Newton iterates of the failing step, read in a debugger, show what goes
wrong. The first iterate puts P2EB at 2.11 V and P2E at -0.09 V, because the 63 um PMOS
of the P2EB driver is linearized in the middle of its edge over a 42 ps step. The six
comparators clocked by P2EB (stages 2, 4 and 6) then take their tails to -1.5 V, their
input-pair drains to -3.4 V and their latch nodes to +-21 V, and the fifth iterate
reaches kilovolts. PSP has no voltage limiting, so a square root in xs3.xamp.xmcb
returns the first NaN, and ngspice starts every shorter step from the NaN iterate. That
is why the run cannot recover and reports only "node vdd is nan". No junction of a
bootstrap loop takes part.

The early-phase drivers had been sized for 0.5 pF. P1E and P2E carry about 40 fF
(summing-node resets and wiring) and P1EB and P2EB 65 to 85 fF (comparator clocks and
wiring), so each last inverter was about ten times its load and its own drain
capacitance was most of the node. The chains now end in 2.8/7 um (P1E, P2E) and
4.2/10.5 um (P1EB, P2EB) inverters. With the converter's clock loads and reltol 1e-5:

======================  ============================  ============================
Early phases            before (tt, ss_cold, ff_hot)  now (tt, ss_cold, ff_hot)
======================  ============================  ============================
P1E, P2E edges          39-42, 54-56, 34-35 ps        61-66, 87-93, 49-52 ps
P1EB, P2EB edges        28-33, 39-43, 23-27 ps        62-75, 86-108, 48-61 ps
P2EB overshoot          52, 96, 37 mV                 42, 52, 34 mV
Lead (PE fall, P fall)  0.35, 0.41, 0.33 ns           0.45, 0.54, 0.40 ns
======================  ============================  ============================

The lighter chains are faster, so the early phase now rises about 0.1 ns ahead of its
main phase and the lead is 0.40 to 0.70 ns (0.70 at ss_hot, 0.57 before). That gives
the comparators more time before EN falls and takes at most 0.13 ns from each settling
window. With the committed circuits and the new generator, the three runs finish: the
tt case reads 0 LSB with both over-range levels right (76,134 Newton iterations, where
the old generator needed 147,378 to reach the stop), dc64_5 at ss_cold reads 0 LSB
with both ends right (132,614 iterations for the whole run, 157,728 to the stop before),
and the sine at ss_hot reads 47.4 dB SINAD (75,261 iterations).

The comparators' floating nodes carried the divergence and remain: the input-pair
drains and the tail float between decisions, and the output-latch stack nodes sit up
to 0.22 V above VDD at ss_cold.

Simulation time, second round
-----------------------------

The drawn amplifier cost more to simulate than its schematic. Magic writes every finger
as a device of its own, so the six extracted amplifiers held 1,128 PSP instances where
their schematics hold 306, and a 64-level run at tt went from 1,005 to 1,906 CPU seconds.
layout/extract.tcl now extracts the drawn cell with the same Magic settings that the
sign-off uses, then merges the fingers of each transistor back into one multi-finger
device (widths, junction areas and perimeters summed, ng the finger count) and drops
the dummies whose four terminals share one net. Every capacitor stays as extracted:
the merged netlist carries the same 451 fF of wiring as Magic's own. signoff/aubpipe.toml
hands it to the converter benches through the cell's ``extracted`` key, and the sign-off
still matches it against the schematic. The amplifier's own configuration keeps
simulating Magic's finger-by-finger netlist.

The sparse solver was the next cost. The same window of twelve cycles of dc64_20 at tt
(0.6 us, one thread, the machine shared) gave:

========================================  ==================  ===========
Netlist and options                       Newton iterations   CPU seconds
========================================  ==================  ===========
Magic's fingers, Sparse 1.3               11,074              226
Magic's fingers, KLU                      11,074              182
Fingers merged, Sparse 1.3                11,117              157
Fingers merged, KLU                       11,119              144
Merged, KLU, largest step 1 ns            9,828               162
Merged, KLU, Gear integration             15,377              198
Merged, KLU, vntol 10 uV, abstol 0.1 nA   10,930              175
========================================  ==================  ===========

KLU and the merged fingers stay. A 1 ns largest step saves 12 % of the iterations at
20 MS/s, but PSP returned NaN in more runs with larger steps, so
20 MS/s keeps 0.5 ns. At 5 MS/s the largest step is now period/100 (2 ns): at tt the
whole dc64_5 run took 80,887 iterations (137,627 before). At ss_cold the 2 ns cap
stopped the run at 22 ns, in the supply ramp, with "timestep too small", so dc64_5 now
carries a pulse train that sets a breakpoint every 0.25 ns until the ramp ends.

In the clean-clone run of commit 92fed14 a 64-level run took 890 to 950 CPU seconds at
20 MS/s and 940 to 980 at 5 MS/s (1,900 and 3,300 before), and the whole of CI took 45
minutes on eight cores. Within a cycle the quiet stretches now run at the 0.5 ns cap (4
points in 2 ns), and the two clock edges take about 120 of the 206 points of a cycle,
so the next savings must come from the edges or from fewer devices.

Flash thresholds
----------------

The flash_th bench finds each flash threshold at the flash input by bisection, seven
decisions each to 2 mV, within 126 mV of the nominal threshold. It runs stage 6 with EN
switching as in the converter, with EN held 5 ns past the decision, and with the
termination references, and so the stage-6 common mode, moved 28 mV each way. The
ladder's decoupling starts charged, because through the string it needs over a
microsecond to settle. A first version without that read a 42 mV EN effect that was
only the taps settling.

=======================================  =====  =======  ======  ======
Flash thresholds (mV)                    tt     ss_cold  ss_hot  ff_hot
=======================================  =====  =======  ======  ======
-250, 0, +250 mV with EN held            -266   -259     -258    -264
                                         -0.9   -18.4    0.6     -0.9
                                         266    259      258     264
Largest move, EN switching               0.1    5.3      5.7     3.8
Largest move, common mode +-28 mV        44     60       52      42
=======================================  =====  =======  ======  ======

EN switching is no longer a concern (R6). The common mode is (R14): the outer
thresholds move 1.5 to 2.1 mV for each mV, because the differential-difference input
pairs of aub_cmp run near weak inversion at a 0.55 V common mode.

The flash now has a comparator of its own, aub_cmpf: a StrongARM whose two gates are
each coupled through four 10 fF capacitors. While stage 6 is off, its termination
forces the output halves and the gates are reset, so the capacitors sample the halves in
a fixed proportion (S:F of 1:3, 2:2 and 3:1 for the -250, 0 and +250 mV thresholds).
Each threshold is then a fraction of VREFP - VREFN, and the common mode cancels between
the two gates. A first version weighted the two gates of the middle comparator
differently and moved 28 mV at ss_cold with EN switching, because the S and F halves
step apart as stage 6 turns off. With both gates weighted alike the largest move is
1.65, 1.93 and 2.31 mV at tt, ss_cold and ff_hot (flash_th, before the bias changes
below). The ladder taps T2, T4 and T6 no longer reach the flash.

Sampler distortion at the slow corners
--------------------------------------

On the real stage 1 the held samples read 55 to 57 dB at ss_cold, with the fifth
harmonic on top (bin 27 of a 31/64 input). Tracking was clean (the plate voltages at the
sampling edge read 78.9 dB), the boosted gate held 0.91 to 0.95 V over the input, the
early phase led its main phase by 547 ps, and feeding the comparators' RC from its own
source changed nothing. The fault was in the summing nodes. The plates' tracking
current, about 6.5 uA a side, flows through the 1 um reset switches (1.8 kohm at
ss_cold), so XP and XN sat up to 29 mV apart when P1E fell. amp1's first stage stays
biased while stage 1 samples, and its wide input pair left its linear range (outputs at
0.19 and 0.54 V against 0.47 V balanced), so the pair's gate charge was sampled onto the
summing nodes as a nonlinear function of the input. The resets are now 4 um, which
holds XP - XN within 6 mV. sh_sfdr then reads 70.1, 74.0, 69.9 and 67.0 dB at tt,
ss_cold, ss_hot and ff_hot, and 71.2 dB at ss with fast passives, 1.08 V and -40 C,
where it read 52.9 dB before.

A 4 um switch between XP and XN on P1E, with the resets left at 1 um, read 75.0 dB at
ss_cold, but two sampler runs stopped with the PSP NaN of the P2EB edge (below), so
the wider resets were kept. Those stops are a reminder that the NaN of "Stops just
after the rising clock edge" is only avoided, not removed: the same deck ran through
with the other circuit, and no bootstrap loop takes part.

The bench reads the held sample from the plate and summing-node voltages. amp1's input
capacitance is about as large as 2C, so part of the amplifier's own error stays in that
reading. At ff_hot the held error follows the summing-node voltage with a slope of
0.97, and taking that out by regression gives 91.8 dB. The bench keeps the plain
reading, which can only be low.

Stage-6 common mode
-------------------

The 53 to 65 mV of the stage-6 common mode was mostly slow settling, not a steady error.
The slow nodes were VCMI (70 ns), IB3 slewing onto four tail gates (150 ns), the 8 uA
VCB replica at ss_cold (100 ns), and at ss_cold the VCB reset switch itself. That PMOS
has VCB, 0.44 V, on its source at ss_cold and is about 130 kohm there, a 42 ns time
constant on VFB's 0.32 pF against a 23 ns off phase, so half of any VFB error and half
of the kick capacitor's turn-off charge outlived each reset. The VCMI mirror is now four
times stronger (9 kohm, 18 ns), IB3's branch is four copies of IB1's, the replica is
four copies, and the reset has an NMOS half (1 um, gate ENB) with its own half-size
dummy, which the amplifier's layout now draws.

In steady state every stage settled 20 to 30 mV high: the ENB-to-VFB capacitor puts
about 6.6 fC on VFB at turn-on against about -1 fC from the output PMOS sources, while
VCB was within 2 mV of the gate voltage that the output stage needs. The replica PMOS is
now 1.2 times two output halves, so VCB sits 18 to 27 mV above that voltage and the
excess charge is taken back.

SPEED pull-ups
--------------

The pull-ups that keep the switched mirror legs' source nodes at VDD took their gate
from SPEEDB, so they were on at SPEED high, fighting the leg switches, and off at SPEED
low, where both devices were off and the node floated at 0.35 to 0.46 V. At SPEED high
the crowbar drew 385 uA at tt (0.46 mW, 625 uA at ff_hot), and the degenerated legs cut
every tail current by 19 to 27 %. The pull-ups now take SPEED and the SPEED inverter is
gone. Because the amplifiers were sized on the reduced currents, the switched legs are
now twice the always-on leg (0.9 um in place of 1.35 um), so 20 MS/s runs three times
the 5 MS/s current and the 20 MS/s tail currents stay within a few percent of those.

amp_ac at ss_cold
-----------------

One loop, stage 6 at d = 0 with SPEED high, voided the ss_cold run (its own operating
point and the four AC ones). From 0 V the common-mode servo took the first Newton step
to NaN, gmin stepping stalled near 1.3e-9 S where gmin matches the 1 Gohm bias paths,
and source stepping and the transient operating point failed after it. The servo now
works around VCB, the bias block's replica of the CMFB level, and .nodeset starts the
outputs at their own levels and VCMI and the summing nodes at the VCMI of a first
operating point. The join switches' boosted gates had been biased under their schematic
names, which the extracted netlist does not have, so both names are biased now (less
than 0.01 dB). A 10 Gohm bias path into VFB, with a servo gain of 500, keeps the
common-mode phase reference within 2.4 degrees at every corner, where the stage-1 loop
at ss_cold had read 28 degrees against the script's 30 degree check. The script now
also fails a loop whose output did not settle balanced at 0.55 V. Most operating points
at the cold corners still get there through gmin stepping, and whether one converges
directly changes with the run's history, so this bench remains sensitive.

Crossed corners
---------------

Each block's short bench ran once at five crossings of the specification's ranges,
outside CI, with `signoff sim` on a scratch configuration that adds these corners to the
locked ones. The run used an earlier sizing of the amplifier (0.5 um output PMOS, no
kick capacitor), extracted, and the schematic of every other cell.

============================== ======== ======== ======= ========
Corner                         gain_db  pm_min   err_pct sfdr_db
============================== ======== ======== ======= ========
ff, 1.08 V, 85 C, bcs          57.7     53.5     0.45    62.0
ff, 1.08 V, 27 C, bcs          59.3     55.5     0.31    68.9
ss, 1.32 V, 27 C, wcs          63.4     61.4     0.24    62.5
ss, 1.08 V, -40 C, bcs         65.3     66.1     0.17    52.9
ff, 1.32 V, 85 C, wcs          58.8     54.0     0.32    68.5
============================== ======== ======== ======= ========

Slow transistors with fast passives at -40 C take the sampler to 52.9 dB, under its
58 dB row, and the locked slow corners now miss it too (see the sampler in Open
failures). The flash bench did not finish at the crossings. Both stand in
signoff/pending.

The same crossings ran again on the present circuit (extracted amplifier with the NMOS
reset half, 4 um stage-1 resets, the bias and flash of this round):

============================== ======== ======== ======== ======= ======= ========
Corner                         gain_db  pm_min   gain_end err_pct peak_v  sfdr_db
============================== ======== ======== ======== ======= ======= ========
ff, 1.08 V, 85 C, bcs          56.9     51.6     52.2     0.43    0.435   64.4
ff, 1.08 V, 27 C, bcs          58.5     53.5     55.0     0.30    0.436   66.7
ss, 1.32 V, 27 C, wcs          62.5     59.8     61.5     0.19    0.439   stopped
ss, 1.08 V, -40 C, bcs         64.2     64.5     61.9     0.20    0.442   71.2
ff, 1.32 V, 85 C, wcs          58.2     52.2     57.1     0.25    0.442   stopped
============================== ======== ======== ======== ======= ======= ========

amp_ac and residue ran before this round's bias change and sh_sfdr after it. Every
figure meets its row. Two sampler runs stopped with "timestep too small, trouble with
node vdd" 0.4 and 1.4 ns after a rising clock edge, the signature of the PSP NaN in
"Stops just after the rising clock edge", so that fault is still in the circuit, and
whether a run meets it depends on the run's step history.

The flash bench ran at the five crossings after this round's changes: the largest
threshold move is 2.7, 2.0, 2.1, 1.4 and 2.3 mV (in the order of the table), against
the 15 mV row.

The crossings ran a third time, with the model bench as well, on the circuit with 2.8 and
2.2 um resets in stages 2 to 6, which did not land (`signoff sim` of a scratch
configuration, outside CI, amplifier extracted):

============================== ======= ======= ======== ======= ======= ======= ===== =====
Corner                         gain_db pm_min  gain_end err_pct peak_v  sfdr_db shift sndr
============================== ======= ======= ======== ======= ======= ======= ===== =====
ff, 1.08 V, 85 C, bcs          56.9    51.7    52.2     0.40    0.441   64.3    2.7   45.4
ff, 1.08 V, 27 C, bcs          58.5    53.5    54.9     0.29    0.441   67.2    1.9   47.6
ss, 1.32 V, 27 C, wcs          62.8    59.7    61.8     0.21    0.442   75.1    2.1   47.6
ss, 1.08 V, -40 C, bcs         64.8    64.5    62.6     0.15    0.443   73.0    8.9   48.9
ff, 1.32 V, 85 C, wcs          58.0    52.3    56.9     0.26    0.442   68.6    0.3   46.8
============================== ======= ======= ======== ======= ======= ======= ===== =====

Every run finished, the two sampler runs that had stopped among them. With three
mismatch seeds at each crossing the least phase margin is 50.9 degrees (ff, 1.08 V,
85 C), the peak residue at most 0.446 V and the threshold violation at most 21.5 mV.
The model's SNDR misses its 47 dB at fast transistors and 85 C, with 45.4 dB at 1.08 V
and 46.8 dB at 1.32 V with slow passives. Stage 1 sets it there: with stage 1's
parameters made ideal the model reads 48.6 and 49.1 dB, and with its step response
alone made ideal 48.4 and 48.8 dB. Its fitted settling time constant is 4.7 and 4.5 ns
(3.9 ns at ff_hot), far slower than stage 1's loop crossover of 117 MHz at 20 MS/s would
give, so a slower part of the step response sets it. That part is not found yet. The
common-mode loop, which crosses over at 16 to 35 MHz there and recovers from the dip
that every large step makes, is the first suspect. These two cases stand in
signoff/pending. The flash's largest move grew from 1.4 to 8.9 mV at slow transistors
with fast passives and -40 C, still within its 15 mV.

They ran a fourth time on a circuit of the round after, outside CI and without the
breakpoints of "Breakpoints over the clock edges": the switch across stage 2's summing
nodes of "Summing-node resets of stages 2 to 6", stage 1's 20 MS/s leg at three times
its always-on leg, and the VCB replica on a whole 6 um stage-1 finger (not the 5.2 um of
commit 0466c31):

============================== ======= ======= ======== ======= ======= ======= ===== =====
Corner                         gain_db pm_min  gain_end err_pct peak_v  sfdr_db shift sndr
============================== ======= ======= ======== ======= ======= ======= ===== =====
ff, 1.08 V, 85 C, bcs          56.1    51.7    50.6     0.46    0.440   62.9    3.96  46.3
ff, 1.08 V, 27 C, bcs          57.7    53.5    53.5     0.34    0.441   65.4    3.04  47.8
ss, 1.32 V, 27 C, wcs          61.6    59.8    60.6     0.18    0.442   72.7    2.23  48.7
ss, 1.08 V, -40 C, bcs         63.3    64.5    60.8     0.15    0.443   69.0    9.10  48.9
ff, 1.32 V, 85 C, wcs          57.4    52.3    55.7     0.28    0.442   67.7    NaN   48.0
============================== ======= ======= ======== ======= ======= ======= ===== =====

The SNDR still misses at fast transistors, 1.08 V and 85 C (46.3 dB, 45.4 before), and
the flash bench stopped with the PSP NaN at 1.32 V and 85 C with slow passives (1.076 us).

On the shipped circuit only the 64-level bench at 20 MS/s has run at a crossing: fast
transistors, 1.08 V and 85 C with fast passives, once, outside CI (`signoff sim` of a
scratch configuration with that one corner, no mismatch, amplifier and flash switch
extracted). It read 1.0156 LSB against 1 LSB, with a gain error of -0.29 %. The four
lowest levels (codes 2, 7, 8 and 13) read a code high and the four highest (242, 247, 248
and 253) a code low, the pattern of "Amplifier gain at the ends of the range, third
round"; five more single-code errors, at 39, 88, 103, 152 and 167, leave the removed
offset a 64th of an LSB. The model on the same levels, from block runs at that crossing,
reads 1.0156 LSB too, within a code of the transistor run at every level. The run took
1,003 CPU seconds and 97,444 Newton iterations. No other bench has run at the crossings
on this circuit.

Runs that differed between clean clones
---------------------------------------

Two clean-clone runs of one commit gave figures that differed in the fourth to sixth
digit (sh_sfdr by up to 0.35 dB), and a 64-level figure that sits at a code boundary
can then pass in one run and fail in the next. The cause was the extracted amplifier:
Magic lists the capacitors of a flat extraction in an order that changes from one
process to the next (the same 361 capacitors, in another order, in two clones), and
ngspice's matrix and its rounding follow the netlist's order. Two `signoff sim` runs of
one build were identical to the last byte. layout/extract.tcl now writes the merged
devices and the capacitors sorted, with the capacitors renumbered, and `make
test-extract` extracts the amplifier a second time and compares the netlists byte for
byte. With the sorted netlist and the previous round's bias, dc64_20 read 1.0 and 1.047
LSB at ff_hot and ss_hot and dc64_5 1.0 LSB at ff_hot (`signoff sim`, one corner each),
as the last clean clone had.

Amplifier gain at the ends of the range, third round
----------------------------------------------------

The 64-level misses at ss_hot and ff_hot are the finite-gain pattern of a 1.5-bit pipe:
a code one low just below each stage-1 threshold and one high just above it, and at
both ends of the range, where stages 1 to 4 all carry residues near 0.48 V, a run of
codes compressed towards the middle. At ff_hot the pattern is symmetric (four codes
high at the bottom, four low at the top), so its mean is zero and the figure reads
exactly 1.0. The residue bench at tt shows the stage-1 transfer 0.4 % short of 2 across
the range, which is about 1/(A beta) with the amplifier's 60.5 dB.

A sweep of amplifier sizes on the schematic (stage 1 in its amplify configuration,
amp_ac's fixture, both speeds and both decisions) gave, at ff_hot and ss_hot:

======================================== ========== ========== ========== ==========
Change from the drawn amplifier          ff_hot     ff_hot     ss_hot     ff_hot
                                         gain (dB)  at 0.49 V  at 0.49 V  margin
======================================== ========== ========== ========== ==========
none (schematic)                         57.9       56.7       55.0       54.4
output PMOS twice as wide                58.0       57.1       57.5       54.6
and output NMOS 0.7 um long              58.9       57.7       56.6       45.6
and input pair 0.35 um long              58.0       57.1       57.6       53.7
and loads 0.9 um long                    58.8       57.9       59.6       47.9
and top output NMOS 1 um long            58.0       56.9       57.1       44.2
and 100 % cross-coupling                 59.2       58.3       58.9       51.1
and 90 % cross-coupling                  56.2       55.2       55.6       59.8
and input pair 63 um wide                57.2       56.3       56.9       51.9
======================================== ========== ========== ========== ==========

Every change that adds gain at ff_hot either loads the first-stage output (longer
output NMOS or loads) or raises the first-stage gain, and both cost margin at ff_hot,
where it is already the least. A longer top device of the output self-cascode did not
lower its output conductance, because the bottom device then ran deeper into triode.
The wider output PMOS is free of margin and adds 2.5 dB at ss_hot, but it doubles the
gate charge that the output stage dumps on VFB at turn-on, which the kick capacitor and
the VCB offset were sized for, and its 64-level run at ff_hot on the extracted layout
read 1.016 LSB (seven codes off). It was not taken. The 62 dB at +-0.49 V that the plan
asks for needs a change of the output stage itself, not a resize, and stands in
signoff/pending with dc64_20.

SPEED toggle
------------

The wrong code after the return to 20 MS/s was the last sample taken at 5 MS/s, not a
fast one. VCB must fall 89 mV (ss_cold) to 128 mV (ff_hot) between the speeds. The IB
lines slewed for 30 to 40 ns, because their diode legs ran 1 to 3 uA into the tail
gates, and the replica added its own lag, so VCB took 50 to 75 ns. Every CMFB reset in
the first three fast cycles then set the stage outputs' common mode 50 to 110 mV low,
and the stage comparators' thresholds move with their input common mode (the 125 mV
threshold of aub_cmp reads 200 mV at ss_cold with the inputs at 0.50 V). Stages 2 and 4
chose 0 where +1 was due, stage 4's residue went over range and the code read 151. An
ideal VCB step at the SPEED edge alone gave 153 throughout. At ff_hot a second effect
showed once VCB was fast: the amplifiers that are on when SPEED rises saw their current
triple mid-phase and ended that phase up to 190 mV low in common mode.

The bias lines now have four times the mirror legs (IB1 to IB3 settle in about 12 ns),
the switched legs are switched on the drain side without pull-ups, and a 0.8 pF MIM
capacitor from VCB to an inverted SPEED steps VCB by about 9 % of VDD at each SPEED
edge. Each stage passes its tail bias through a transmission gate that is open only
while the amplifier is off, so a SPEED change reaches an amplifier together with the
VCB that its CMFB is reset to. speed_toggle reads 1 cycle at ss_cold and at ff_hot
(scratch runs of `signoff sim`), and residue, amp_ac and startup at tt moved by under
0.01 %FS, 0.02 dB and 2 mV.

Model and logic
---------------

The first .noise runs of the model bench printed empty totals, because the noise
command named the input node instead of its source. ngspice's wrdata wrote into the
project root until the bench changed into its run folder. Icarus 13 compares strings in
a case statement wrongly and goes on, so parameter loading silently failed and every
run read 39.7 dB; the model compares with if and else, and both runners fail on any
vvp error or fatal line. Icarus has no associative arrays, so logic_tb uses fixed ones.

The reset test first held its reset long enough for the clock to flush a register whose
reset had been removed, so that mutant read no unknown output. The first reset is now a
short pulse with no clock edge inside it.

In the flow, OpenSTA's worst slack came back in seconds and printed as 0.0000 until it
was converted to the user unit. With CTS_BUF_DISTANCE at 100 the clock root drove all 16
leaf buffers against the Liberty fanout limit of 8, and 50 um gives it 4. The platform
reads the synthesis period only from a `set clk_period` line, so ABC first ran with
`-D 0`. At a placement density of 0.60 the router spent 93 s in one pass on two Metal3
spacing violations, and at 0.50 routing takes 20 s.

Documents against the shipped design
------------------------------------

Three statements in the README, the datasheet and the constraint file of aub_correct
did not hold for the design as shipped. No row was missed by any of them.

The datasheet said that valid rises six cycles after rst_n is released. FILL counts six
rising edges and valid is registered from the count, so valid stays low for six edges
and rises on the seventh, one code after the first whole conversion. logic_tb has
always checked exactly this (FILL_EDGES = 6, then high). Only the wording changed.

The README and the datasheet said that SPEED low runs the amplifiers at a quarter of
their current. The switched mirror leg is twice the always-on one, so the ratio is
(0.45 + 0.9)/0.45 = 3 by sizing, and the converter's power reads 2.42 against 0.87 mW
at tt (dc64_20 and dc64_5 of the clean-clone run of commit b245d53). The documents now
say about a third.

The constraint file gave every decision -min 0.5 ns against the CLK edge that starts
it. At ff_hot the decisions rise 0.37 to 0.57 ns after that edge, and the bound checked
nothing anyway, because the hold check of a half-period path falls on the edge before.
What hold depends on is the return to zero. Each decision falls back 1.55 to 1.70 ns
after the CLK edge that captures it, at ff_hot and 20 MS/s, and 1.56 to 1.68 ns at
5 MS/s (a scratch deck on the converter fixture, a near-Nyquist sine with each D output
driving an sg13g2_buf_1, 32 and 22 cycles, `signoff sim` at ff_hot, outside CI). The
file now sets -min 1.55 against the capturing edge, so the flow's hold check compares
the return to zero with the clock tree of the capturing flip-flops, and the datasheet
says that aub_correct must be clocked from CLK as it reaches aubpipe.

Summing-node resets of stages 2 to 6
------------------------------------

The model's SNDR reads 41.6 dB at ss_cold and 43.3 dB at ss_hot, and review finding R25
put this down to stage 2 not finishing a large step. A block run at ss_cold (the model
bench's deck with the summing nodes and amp2's first-stage outputs saved) shows
otherwise. Stage 2 takes in 0.480 V from stage 1 and ends its amplify phase at 0.420 V
against an ideal 0.461 V, yet its summing nodes have settled within 0.3 mV four
nanoseconds before the end, so the amplifier has finished. The error comes in with the
sample. When P2E falls, XP and XN stand 5.3 mV apart, because the plates' tracking
current flows through the 0.6 um resets, and amp2's first stage, which stays biased
while its stage samples, turns that into 0.14 V between AP and AN. The sampled 5.3 mV gives 11 mV of the error
at the output. Most of the rest is charge that the 84 um input devices move onto the
summing nodes as the loop brings the first stage back to balance, and Cf carries it to
the output (about 30 mV by an estimate from their gate-drain overlap capacitance).

Wider resets remove it, as the wider stage-1 resets did for a related fault (see
"Sampler distortion at the slow corners"). So does a switch across the pair: the
tracking current is differential, so a 1.2 um NMOS from XP to XN on SE (1.0 um in stages
3 to 6) gives the differential path about five times the conductance of the 0.6 um
resets, with less gate on the early phase than two 2.8 um resets. Either way the
summing nodes then follow stage 1's output less, and that showed a second fault, which
the weak resets had hidden: stage 1 faces all of stage 2's capacitance while it
amplifies. At ss_cold its output halves slew for most of the 25 ns phase on the
full-scale step, overshoot by 4 to 5 mV as the common mode comes back, and the residue
row (0.5 %FS) misses. With the 0.6 um resets XP - XN stood 58 mV apart 4 ns into the
phase, so part of that load was in series with the resets and the error went into stage
2's sample instead. The 20 MS/s leg of stage 1's tail bias was made three times its
always-on leg instead of twice (about 360 uA in place of 270 uA at tt), which raises the
output halves' current with it. One VCB serves every stage's common-mode reset, and its
replica takes its current from a tail finger: copied from stage 1 it moved the common
mode of stages 2 to 6, and copied from stage 2 it left stage 1's common mode off at the
start of each phase. A replica finger of 5.2 um of stage 1's 6 um sat between the two.

All runs below are `signoff sim` with the amplifier extracted, before the breakpoints of
"Breakpoints over the clock edges"; the dc64_20 figure at ff_hot is 1 LSB plus the
mean of the code errors, so it moves by a 64th of an LSB whenever the +1 and -1 errors
change their balance:

=================================================  =======  =======  =======  =======  =======
Stages 2 to 6, stage 1's 20 MS/s leg, VCB replica  residue  residue  sndr     sndr     dc64_20
                                                   ss_cold  ff_hot   ss_cold  ff_hot   ff_hot
=================================================  =======  =======  =======  =======  =======
0.6 and 0.5 um resets, 2x, 6 um (f481de1)          0.22     0.32     41.6     47.2     1.0
2.8 and 2.2 um resets, 2x, 6 um                    0.54     not run  48.3     47.3     1.0
switch across, 2x, 6 um                            0.54     0.32     not run  not run  not run
switch across, 3x, 6 um from stage 1               0.16     0.34     48.5     47.6     1.016
switch across, 3x, 6 um from stage 2               0.16     0.49     48.6     46.8     1.0
switch across, 2.5x, 6 um from stage 1             0.14     0.33     48.8     47.4     1.016
switch across, 2.5x, 6 um from stage 2             0.14     0.37     48.7     46.9     1.016
switch across, 3x in every stage                   0.16     0.38     48.5     47.3     1.016
switch across, 3x, 5.2 um from stage 1             0.16     0.39     48.5     47.4     1.0
=================================================  =======  =======  =======  =======  =======

The last line went into commit 0466c31. Its model SNDR read 48.2 and 47.7 dB at tt and
ss_hot, and its 64 levels 0.98 LSB at tt (0.94 to 0.95 LSB with mismatch). Two of its
runs stopped with the PSP NaN of "Stops just after the rising clock edge" (the residue
bench at tt, 1.250 us, and dc64_20 at ss_hot, 2.101 us), as the wider resets' runs had,
and the breakpoints of the next section let them finish.

The clean-clone CI run of commit 0466c31 (with those breakpoints) finished every run and
met every row but one: the model's SNDR 48.3, 48.8, 47.8 and 47.2 dB at tt, ss_cold,
ss_hot and ff_hot, the 64 levels at 20 MS/s 0.98, 0, 0.98 and 1.0 LSB (0.94 to 0.95 LSB
with mismatch), the residue error 0.16 to 0.40 %FS, the transistor sine 50.1 dB at tt,
and the power 2.55 and 0.86 mW at tt. The stage-6 common mode from cycle 4 read 16 to
30 mV against its 10 mV row (startup_cm6) at the four corners, 23 to 29 mV high at tt:
the replica's VCB now sat lower than stage 6 needs. The flash's largest threshold move
read 12.9 mV at ss_cold (1.9 mV before), still within its 15 mV. So one VCB cannot
serve stage 1 at its higher current and stage 6 at its own; stage 1 needs a
common-mode reset level of its own, from a replica of its own output halves. The
circuit went back to that of commit f481de1 for one clean-clone run (commit c42b202),
and came back with that level.

Stage 1 now has it (VCB1 in aub_stage_s1, which no longer takes VCB): a copy of the bias
block's replica inside the stage, fed from stage 1's own tail line, one copy of two
output halves on 1.25 pF, the time constant of the bias block's four copies on 5 pF.
The bias block's replica is back on a 6 um finger of stage 2's tail line, so VCB is
again the level of stages 2 to 6. A first `signoff sim` run read the stage-6 common mode
1.5 and 3.3 mV at tt and ff_hot, the residue error 0.16 and 0.37 %FS at ss_cold and
ff_hot, and the model's SNDR 47.3 dB at ff_hot, but the model's block run at ss_cold
stopped with the PSP NaN at 35.6 ns, in the supply ramp, which the breakpoints over the
clock edges do not cover (next section). With breakpoints through the ramp as well, the
clean-clone CI run of commit 3b30cf8 read the model's SNDR 47.8, 48.8, 47.7 and 47.3 dB
at tt, ss_cold, ss_hot and ff_hot, the 64 levels at 20 MS/s 0.98, 0, 0.98 and 1.0 LSB,
the residue error 0.16 to 0.37 %FS, the stage-6 common mode 1.5 to 6.6 mV, the SPEED
toggle 1 and 4 cycles at ss_cold and ff_hot (1 and 1 before: VCB1 has no kick from
SPEED), the flash's largest move 13.0 mV at ss_cold, and the power 2.59 mW at 20 MS/s
at tt. With mismatch the 64 levels read 1.016, 0.72 and 0.70 LSB in the three
samples at tt, so the first misses its row by a 64th of an LSB.

The model had first fitted this error as a static compression of stage 2 (model_lsb 4
at ss_cold). Since the previous round it has taken each stage's step response from the
block run's waves (a jump at turn-on, a slope that rises with the remaining error, then
exponential settling), starting from the levels that the next stage forced on the output
halves in the off phase, and model_lsb reads 1 at every corner.

Breakpoints over the clock edges
--------------------------------

The circuit of "Summing-node resets of stages 2 to 6" stopped with "timestep too small,
trouble with node vdd" in the residue bench at tt (1.250 us) and in dc64_20 at ss_hot
(2.101 us), and the wider resets had stopped the residue bench at ss_hot (500.49 ns),
each 0.36 to 0.57 ns after a falling clock edge, where P1E or P2E falls and a set of
comparators fires. In the ss_hot case the last accepted step, 78 ps long, took P1E from
1.03 V to 0.21 V, and the Newton iterates of the next step grew to about 1e12 V before
a floating-point trap, set in a debugger, caught the first NaN: a square root of a
negative number inside a PSP device of stage 2's amplifier (xs2.xamp.xm33), fed with
those voltages. Newton diverges because PSP, compiled for ngspice's OSDI interface, has no
voltage limiting. ngspice evaluates such devices at the last iterate and retries a
failed step from it, so no shorter step recovers. The fault was in the circuit before
this round (review finding R15); the changes moved the step history onto it.

The bench clock carries three pulse trains that drive nothing (benches/edges.spice,
included by the fixture and by flash_th). They put twelve breakpoints from 0.15 to 0.70
ns after every clock edge, rising and falling. At each one ngspice restarts with
first-order integration and a step of a tenth of the gap to the next, so no step of that
window is longer than the gap. The same ends came from trtol 3 in place of 7, at more
cost:

=======================================  ===========================  ===========================
Run                                      Without the breakpoints      With them
=======================================  ===========================  ===========================
residue, design, tt                      stopped at 1.250 us          62,344 iterations
residue, design, tt, trtol 3             stopped at 1.250 us          67,343 iterations
residue, 2.8 um resets, ss_hot           stopped at 500.49 ns         61,712 iterations
residue, 2.8 um resets, ss_hot, trtol 3  stopped at 500.49 ns         64,486 iterations
dc64_20, design, tt                      77,062 iterations, 0.98 LSB  94,692 iterations, 0.98 LSB
dc64_20, design, ss_hot                  stopped at 2.101 us          94,655 iterations, 0.98 LSB
=======================================  ===========================  ===========================

The residue bench of the design ran 50,858 Newton iterations at ss_hot without the
breakpoints, so they cost about a fifth more iterations and a third more time points in
every bench that uses the bench clock. With them the circuit of commit 0466c31 read
the model's SNDR 48.3, 48.8, 47.8 and 47.2 dB at tt, ss_cold, ss_hot and ff_hot, and its
64 levels 0.98, 0, 0.98 and 1.0 LSB (0.94 to 0.95 LSB in the three mismatch samples at
tt). They went back for the run of commit c42b202 and came back with stage 1's reset
level. The fixture also sets a breakpoint every 0.25 ns through the 40 ns supply ramp,
as dc64_5 alone did before, because the model's block run at ss_cold stopped in the
ramp with 0.5 ns steps.

This avoids the divergence by smaller steps where it was seen. It does not limit the
Newton iterates, so a run that diverges elsewhere would still stop the same way.

Open failures
-------------

These are met and not mended yet. Each one that misses a row stands in signoff/pending
with its figure.

The 64 levels at 20 MS/s read 1.016 LSB in the first of the three mismatch samples at tt,
single-code errors with the removed offset a 64th of an LSB. The model's SNDR (47.3 dB), the 64
levels (1.0 LSB) and the SPEED toggle (4 cycles) meet their rows at ff_hot with no
margin, and the flash's threshold moves by 13.0 mV at ss_cold against 15.

The 64 levels at 20 MS/s fail their row at fast transistors, 1.08 V and 85 C with fast
passives, where stage 1's gain at the ends of its range is lowest.

At ff_hot stages 1 to 4 end the amplify phase 31 to 36 mV under VCM in common mode,
and the stage comparators' thresholds move with it (review finding R24).

The PSP NaN of "Stops just after the rising clock edge" is avoided by the breakpoints
of "Breakpoints over the clock edges", not removed: nothing limits the Newton iterates.

At the cold corners most of amp_ac's operating points still converge only through gmin
stepping, and whether one converges directly depends on the run's history.
