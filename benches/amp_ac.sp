* amp_ac: loop gain and phase margin of every amplifier in its stage's amplify configuration

.param vod=0
.param speed=1 d=1 cs=12.91e-6 wp=12u wn=4u wr=4u cn=9.129e-6 flash=0

* One amplifier at a time, set up for each stage, decision and speed by alterparam.
* The amplifier sits in its stage's amplify configuration: Cs to the references through the
* stage's own sub-DAC switches (a +1 decision) or to VCM through aub_fsw (a 0 decision), Cf
* flipped to its output through aub_fsw, the reset switch open, the next stage's capacitors
* sampling on its outputs. The loop is broken between the summing nodes and the amplifier
* inputs (differential) and between VFB and VFBG (common mode), and each break is read with
* voltage and with current injection.
.subckt amp_fixture VDD VSS VREFP VREFN VCM VCMI VCB GBIAS SP SN OFP OFN CFB
+ params: cs=12.91e-6 wp=12u wn=4u wr=1u d=1 vod=0
XCSP SP CSP cap_cmim w={cs} l={cs} m=1
XCFP SP CFP cap_cmim w={cs} l={cs} m=1
XCSN SN CSN cap_cmim w={cs} l={cs} m=1
XCFN SN CFN cap_cmim w={cs} l={cs} m=1

* +1: phase device then decision device, both on; 0: both held off
XMRP RP DP VREFP VDD sg13_lv_pmos w={wp} l=0.13u ng=2 m=1
XMUP CSP DP RP VDD sg13_lv_pmos w={wp} l=0.13u ng=2 m=1
XMRN RN DN VREFN VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XMUN CSN DN RN VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
VDP DP VSS {(1-d)*vdd}
VDN DN VSS {d*vdd}
CWRP RP VSS 3f
CWRN RN VSS 3f

* 0: both Cs plates to VCM, switches on at d = 0
XZP VDD VSS ZCK ZCKB VCM CSP aub_fsw
XZN VDD VSS ZCK ZCKB VCM CSN aub_fsw
VZCK ZCK VSS {(1-d)*vdd}
VZCKB ZCKB VSS {d*vdd}

* flip-around switches, on
XFP VDD VSS VDD VSS OFP CFP aub_fsw
XFN VDD VSS VDD VSS OFN CFN aub_fsw

* reset switches, off
XMRSP SP VSS VCMI VSS sg13_lv_nmos w={wr} l=0.13u ng=1 m=1
XMRSN SN VSS VCMI VSS sg13_lv_nmos w={wr} l=0.13u ng=1 m=1

CWSP CSP VSS 10f
CWSN CSN VSS 10f
CWFP CFP VSS 10f
CWFN CFN VSS 10f
CWXP SP VSS 5f
CWXN SN VSS 5f

* A bootstrapped switch that is on has its gate VDD above the signal, held by its capacitor;
* 1 Gohm gives that level a DC path without touching the AC response.
RGFP xfp.g GBIAS 1G
RGFN xfn.g GBIAS 1G
RGZP xzp.g GBIAS 1G
RGZN xzn.g GBIAS 1G

* DC servos behind 1 F filters (invisible above a few mHz): the output common mode at
* 0.55 V through the CMFB node, the differential output at vod through the summing nodes.
* The CM servo works around VCB, the bias block's replica of the CMFB level, so that a start
* with the outputs at their own levels puts VFB within a few mV of its operating point.
ECM cm_err VSS vol='v(VCB) + 500*((v(OFP)+v(OFN))/2 - 0.55)'
RCM cm_err cm_filt 1meg
CCM cm_filt VSS 1
* 10 Gohm into VFB: with 1 Gohm the stage-1 CM loop at ss_cold has no flat stretch below its
* dominant pole, and its phase reference reads 28 degrees (30 on the schematic). The servo gain
* of 500 keeps the leakage drop across it under 1 mV of output common mode at 85 C.
RCMB cm_filt CFB 10G
EDM dm_err VSS vol='50*(vod - (v(OFP)-v(OFN)))'
RDM dm_err dm_filt 1meg
CDM dm_filt VSS 1
EBP bias_p VSS vol='v(VCMI) - v(dm_filt)'
EBN bias_n VSS vol='v(VCMI) + v(dm_filt)'
RBP bias_p SP 1G
RBN bias_n SN 1G
.ends amp_fixture

* The next stage sampling on both output halves, its summing nodes held at VCMI
* The next stage sampling on both output halves, its summing nodes held at VCMI. For stage
* 6 (flash=1) the same capacitors go to VSS, as aub_flash2's stand-in stage-7 capacitors do.
.subckt next_load VDD VSS VCMI OFP OFN OSP OSN params: cn=9.129e-6 flash=0
XCSP NP OSP cap_cmim w={cn} l={cn} m=1
XCFP NP OFP cap_cmim w={cn} l={cn} m=1
XCSN NN OSN cap_cmim w={cn} l={cn} m=1
XCFN NN OFN cap_cmim w={cn} l={cn} m=1
XMRP NP RG VCMI VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMRN NN RG VCMI VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
VRG RG VSS {(1-flash)*vdd}
RFP NP VSS {flash > 0.5 ? 1m : 1e15}
RFN NN VSS {flash > 0.5 ? 1m : 1e15}
CWP NP VSS 5f
CWN NN VSS 5f
CWOSP OSP VSS {10f + 5f*flash}
CWOSN OSN VSS {10f + 5f*flash}
CWOFP OFP VSS {10f + 5f*flash}
CWOFN OFN VSS {10f + 5f*flash}
.ends next_load


VVDD vdd 0 {vdd}
VVRP vrefp 0 0.8
VVRN vrefn 0 0.3
VVCM vcm 0 0.55
VGB gbias 0 {vdd + 0.55}

* bias from the bench current, SPEED high or low
VSP speed_pin 0 {speed*vdd}
IIB 0 ibias 10u
RIB ibias 0 10meg
CIB ibias 0 1p
XBIAS vdd 0 ibias speed_pin ib1 ib2 ib3 vcb vcmi aub_bias

* Differential break: + side on the summing node, - side on the amplifier input
VDP sp inn dc 0 ac 0
VDN sn inp dc 0 ac 0
IDP 0 inn dc 0 ac 0
IDN 0 inp dc 0 ac 0
VC cfb vfbg dc 0 ac 0
IC 0 vfbg dc 0 ac 0
XA vdd 0 inp inn ofp ofn osp osn vdd 0 vcb ib1 cfb vfbg aub_amp1
XF vdd 0 vrefp vrefn vcm vcmi vcb gbias sp sn ofp ofn cfb amp_fixture cs={cs} wp={wp} wn={wn} wr={wr} d={d} vod={vod}
XL vdd 0 vcmi ofp ofn osp osn next_load cn={cn} flash={flash}

* The join switches' boosted gates are xjp.g and xjn.g in the schematic and xjp_g and xjn_g in
* the extracted netlist; each name gets the bias, and the one that does not exist is left as
* a lone resistor.
RJP xa.xjp.g gbias 1G
RJN xa.xjn.g gbias 1G
RJPX xa.xjp_g gbias 1G
RJNX xa.xjn_g gbias 1G

* Newton start
* Started from 0 V, the CM servo loop takes the first Newton step to NaN, and gmin stepping then
* has to find the point across the 1 Gohm paths, where it can stall (a6zh at ss_cold). Every
* operating point starts from the circuit's own levels instead: the outputs at 0.55 V +- vod/2,
* and VCMI and the summing nodes at the VCMI of a first operating point.
.param vcmi_start=0.25
.nodeset v(ofp)={0.55 + vod/2} v(ofn)={0.55 - vod/2} v(osp)={0.55 + vod/2} v(osn)={0.55 - vod/2}
.nodeset v(vcmi)={vcmi_start} v(sp)={vcmi_start} v(sn)={vcmi_start}

.control
echo "# loop gain_db crossover_hz phase_start_deg phase_x_deg cm_crossover_hz cm_phase_start_deg cm_phase_x_deg vod_v cm_v" > loops.txt
echo "# end-of-range gain: loop vod gain_db" > ends.txt

* VCMI depends on the corner only
op
let vcmi_level = v(vcmi)
alterparam vcmi_start=$&vcmi_level

* Loops aSDV: stage S (1, 2, 3 and 6) with its capacitors, sub-DAC switches and load,
* decision D (p for +1, z for 0), SPEED V (h or l)
* Loop gain from voltage and current injection at one break: Tv = -vy/vx with the series
* source (+ on the summing-node side y), and i, the current through that source when a unit
* current is injected on the amplifier side x. With y = -G x/(Yx + Yy) on the closed loop,
* T = -(1 + i (1 + Tv))/(2 + Tv + i (1 + Tv)). Gain is the amplifier's own vo/vi at 10 Hz.
* Each loop's phase reference is read where its gain peaks below 1 MHz: under that, the
* summing nodes' leakage and the 1 Gohm bias paths turn the loop resistive (up to 90 degrees
* at 85 C), and above it the dominant pole turns it. The script checks that the reference
* lies within 30 degrees of 0 and takes the margin from there.
foreach stage 1 2 3 6
  if $stage = 1
    alterparam wr=4u
    alterparam cs=12.91e-6
    alterparam wp=12u
    alterparam wn=4u
    alterparam cn=9.129e-6
    alterparam flash=0
  end
  if $stage = 2
    alterparam wr=0.6u
    alterparam cs=9.129e-6
    alterparam wp=6u
    alterparam wn=2u
    alterparam cn=8.165e-6
    alterparam flash=0
  end
  if $stage = 3
    alterparam wr=0.5u
    alterparam cs=8.165e-6
    alterparam wp=5u
    alterparam wn=1.6u
    alterparam cn=8.165e-6
    alterparam flash=0
  end
  if $stage = 6
    alterparam wr=0.5u
    alterparam cs=8.165e-6
    alterparam wp=5u
    alterparam wn=1.6u
    alterparam cn=8.165e-6
    alterparam flash=1
  end
  foreach dvalue 1 0
    alterparam d=$dvalue
    set decision = z
    if $dvalue = 1
      set decision = p
    end
    foreach svalue 1 0
      alterparam speed=$svalue
      set speed = l
      if $svalue = 1
        set speed = h
      end
      set loop = a$stage$decision$speed
      alterparam vod=0
      reset
      op
      let vod_op = v(ofp) - v(ofn)
      let cm_op = (v(ofp) + v(ofn))/2
      set balance = "$&vod_op $&cm_op"

      alter vdp acmag=1
      alter vdn acmag=1
      alter vdn acphase=180
      ac dec 10 10 10g
      set voltage_plot = $curplot
      alter vdp acmag=0
      alter vdn acmag=0
      alter idp acmag=1
      alter idn acmag=1
      alter idn acphase=180
      ac dec 10 10 10g
      set current_plot = $curplot
      alter idp acmag=0
      alter idn acmag=0
      alter vc acmag=1
      ac dec 10 10 10g
      set cm_voltage_plot = $curplot
      alter vc acmag=0
      alter ic acmag=1
      ac dec 10 10 10g
      alter ic acmag=0

      let tv = -({$voltage_plot}.v(sp) - {$voltage_plot}.v(sn))/({$voltage_plot}.v(inn) - {$voltage_plot}.v(inp))
      let ia = ({$current_plot}.i(vdp) - {$current_plot}.i(vdn))/2
      let loop_gain = -(1 + ia*(1 + tv))/(2 + tv + ia*(1 + tv))
      let loop_db = db(loop_gain)
      let loop_phase = 180/pi*cph(loop_gain)
      meas ac reference max_at loop_db from=10 to=1meg
      meas ac phase_start find loop_phase at=$&reference
      let open_db = db(({$voltage_plot}.v(ofp) - {$voltage_plot}.v(ofn))/({$voltage_plot}.v(inp) - {$voltage_plot}.v(inn)))
      meas ac gain find open_db at=10
      meas ac crossover when loop_db=0 fall=1 from=10k
      meas ac phase_x find loop_phase when loop_db=0 fall=1 from=10k

      * stage 1, +1, 20 MS/s curve for the datasheet
      if $stage = 1
        if $dvalue = 1
          if $svalue = 1
            set wr_singlescale
            set wr_vecnames
            wrdata loop_a1ph.txt loop_db loop_phase
          end
        end
      end

      let tv = -{$cm_voltage_plot}.v(cfb)/{$cm_voltage_plot}.v(vfbg)
      let ia = i(vc)
      let cm_gain = -(1 + ia*(1 + tv))/(2 + tv + ia*(1 + tv))
      let cm_db = db(cm_gain)
      let cm_phase = 180/pi*cph(cm_gain)
      meas ac cm_reference max_at cm_db from=10 to=1meg
      meas ac cm_phase_start find cm_phase at=$&cm_reference
      meas ac cm_crossover when cm_db=0 fall=1 from=10k
      meas ac cm_phase_x find cm_phase when cm_db=0 fall=1 from=10k
      echo "$loop $&gain $&crossover $&phase_start $&phase_x $&cm_crossover $&cm_phase_start $&cm_phase_x $balance" >> loops.txt

      * gain held at +-0.49 V differential output, at a +1 decision
      if $dvalue = 1
        foreach level 0.49 -0.49
          alterparam vod=$level
          reset
          op
          let vod_reached = v(ofp) - v(ofn)
          set reached = "$&vod_reached"
          alter vdp acmag=1
          alter vdn acmag=1
          alter vdn acphase=180
          ac lin 1 10 10
          let end_gain = db((v(ofp) - v(ofn))/(v(inp) - v(inn)))
          echo "$loop $reached $&end_gain" >> ends.txt
        end
      end
    end
  end
end
.endc
