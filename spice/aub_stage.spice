* aubpipe 1.5-bit stages: stage 1 (with the input sampler), stage 2, stages 3 to 6

* d = 0 select: CK = A and LO and not HI
* Near-minimum gates: they drive only the clock pins of two aub_fsw (about 7 fF).
.subckt aub_stage_zero VDD VSS A LO HIB CK CKB
XMPA CKB A VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMPB CKB LO VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMPC CKB HIB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMNA CKB A MID1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNB MID1 LO MID2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNC MID2 HIB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMPI CK CKB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMNI CK CKB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
.ends aub_stage_zero

* Sub-DAC of one stage: bottom plates of Cs to VREFP, VCM or VREFN in the amplify phase.
* PMOS reaches VREFP and NMOS reaches VREFN, each through a phase device shared by both
* sides and a decision device, so no gate logic sits in the reference paths; only the
* VCM connection needs a bootstrapped switch.
.subckt aub_stage_dac VDD VSS A AB HI HIB LO LOB CSP CSN VREFP VREFN VCM
+ params: wp=8u wn=3u
* Each path is two devices in series, each twice the width a lone switch would have, so the
* path keeps a lone switch's resistance; NMOS are a third of the PMOS width for their mobility.
XMRP RP AB VREFP VDD sg13_lv_pmos w={wp} l=0.13u ng=2 m=1
XMRN RN A VREFN VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1

* d = +1: P to VREFP, N to VREFN
XMUP CSP HIB RP VDD sg13_lv_pmos w={wp} l=0.13u ng=2 m=1
XMUN CSN HI RN VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1

* d = -1: P to VREFN, N to VREFP
XMDP CSP LOB RN VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XMDN CSN LO RP VDD sg13_lv_pmos w={wp} l=0.13u ng=2 m=1

* d = 0: both to VCM
XZERO VDD VSS A LO HIB ZCK ZCKB aub_stage_zero
XZP VDD VSS ZCK ZCKB VCM CSP aub_fsw
XZN VDD VSS ZCK ZCKB VCM CSN aub_fsw

* wiring
CWRP RP VSS 3f
CWRN RN VSS 3f
.ends aub_stage_dac

* Stage 1: the input is sampled on Cs and Cf by four bootstrapped switches in S.
* The comparators see VIN through an RC matched to the sampler's tracking, so both
* take the same delayed copy of a fast input.
.subckt aub_stage_s1 VDD VSS S SB SE SEB A AB VINP VINN VREFP VREFN VCM TH TL
+ VCMI IB OFP OFN OSP OSN HI LO
XSSP VDD VSS S SB VINP CSP aub_bsw
XSSN VDD VSS S SB VINN CSN aub_bsw
XSFP VDD VSS S SB VINP CFP aub_bsw
XSFN VDD VSS S SB VINN CFN aub_bsw

* Comparator input RC: tau about 45 ps like the sampler's tracking. R is kept near 100 ohm
* because the comparators' kickback through it shifts their thresholds in proportion.
XRCP VINP VCP VSS rppd w=4.0e-6 l=1.2e-6 m=1 b=0
XRCN VINN VCN VSS rppd w=4.0e-6 l=1.2e-6 m=1 b=0
XCCP VCP VSS cap_cmim w=17.3e-6 l=17.3e-6 m=1
XCCN VCN VSS cap_cmim w=17.3e-6 l=17.3e-6 m=1

XCMPH VDD VSS SEB VCP VCN TH TL HI HIB aub_cmp
XCMPL VDD VSS SEB VCP VCN TL TH LO LOB aub_cmp

* 250 fF each: the plan's stage-1 size, set by kT/C and capacitor matching at 8 bits
XCSP XP CSP cap_cmim w=12.91e-6 l=12.91e-6 m=1
XCFP XP CFP cap_cmim w=12.91e-6 l=12.91e-6 m=1
XCSN XN CSN cap_cmim w=12.91e-6 l=12.91e-6 m=1
XCFN XN CFN cap_cmim w=12.91e-6 l=12.91e-6 m=1

* summing-node reset, opened early for bottom-plate sampling
* The plates' tracking current flows through these switches. At 1 um they held XP and XN
* 29 mV apart at ss_cold, and amp1's wide input pair left its linear range as the sample
* was taken (57 dB SFDR, fifth harmonic). 4 um keeps the two within 6 mV.
XMRP XP SE VCMI VSS sg13_lv_nmos w=4.0u l=0.13u ng=1 m=1
XMRN XN SE VCMI VSS sg13_lv_nmos w=4.0u l=0.13u ng=1 m=1

* sub-DAC widths scale with Cs
XDAC VDD VSS A AB HI HIB LO LOB CSP CSN VREFP VREFN VCM aub_stage_dac wp=12u wn=4u

* flip-around
XFP VDD VSS A AB OFP CFP aub_fsw
XFN VDD VSS A AB OFN CFN aub_fsw

* Tail bias held through the amplify phase. A SPEED change then reaches the amplifier
* only in its off phase, together with the VCB that its CMFB is reset to; an amplifier
* whose current changed mid-phase ended it up to 190 mV low in common mode.
XHN IB AB IBH VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XHP IB A IBH VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* Common-mode reset level of stage 1's own (VCB1): a copy of aub_bias's VCB replica, fed
* from this stage's tail bias line. Stage 1 runs a third more current than stages 2 to 6
* at 20 MS/s, and one VCB set for both left stage 6's common mode 16 to 30 mV high or
* stage 1's SNDR at ff_hot under 47 dB. One copy of two output halves on 1.25 pF keeps the
* time constant of the bias block's four copies on 5 pF.
XMVA VA IB VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 m=1
XMVL VA VA VSS VSS sg13_lv_nmos w=3.6u l=0.6u ng=2 m=1
XMVPS RX VSS VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=4 m=1
XMVPA RW VCB1 RX VDD sg13_lv_pmos w=1.8u l=0.25u ng=4 m=1
XMVPB VCB1 VCB1 RW VDD sg13_lv_pmos w=10.8u l=0.25u ng=12 m=1
XMVN VCB1 VA RY VSS sg13_lv_nmos w=16u l=0.5u ng=8 m=1
XMVB RY VA RZ VSS sg13_lv_nmos w=3.2u l=0.5u ng=8 m=1
XMVNS RZ VDD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XCB1 VCB1 VSS cap_cmim w=29u l=29u m=1
XAMP VDD VSS XN XP OFP OFN OSP OSN A AB VCB1 IBH CMF CMF aub_amp1

* wiring estimates
CWSP CSP VSS 10f
CWSN CSN VSS 10f
CWFP CFP VSS 10f
CWFN CFN VSS 10f
CWXP XP VSS 5f
CWXN XN VSS 5f
CWHI HI VSS 5f
CWLO LO VSS 5f
.ends aub_stage_s1

* Stage 2: Cs and Cf are sampled through amp1's output halves (merged switches)
.subckt aub_stage_s2 VDD VSS SE SEB A AB CSP CSN CFP CFN VREFP VREFN VCM TH TL
+ VCMI VCB IB OFP OFN OSP OSN HI LO
XCMPH VDD VSS SEB CSP CSN TH TL HI HIB aub_cmp
XCMPL VDD VSS SEB CSP CSN TL TH LO LOB aub_cmp

* 125 fF each: stage 2 carries half of stage 1's accuracy
XCSP XP CSP cap_cmim w=9.129e-6 l=9.129e-6 m=1
XCFP XP CFP cap_cmim w=9.129e-6 l=9.129e-6 m=1
XCSN XN CSN cap_cmim w=9.129e-6 l=9.129e-6 m=1
XCFN XN CFN cap_cmim w=9.129e-6 l=9.129e-6 m=1

* Summing-node resets scaled with the capacitors, and a switch across the pair. The
* plates' tracking current is differential, so the resets alone held XP and XN 5.3 mV
* apart at ss_cold as the sample was taken; the amplifier's first stage turned that into
* 0.14 V, and its input pair's charge left the residue 41 mV short. 1.2 um across the pair
* gives the differential path about five times the resets' conductance, with less gate on
* SE than widening both resets would take.
XMRP XP SE VCMI VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMRN XN SE VCMI VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMEQ XP SE XN VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1

* sub-DAC widths scale with Cs
XDAC VDD VSS A AB HI HIB LO LOB CSP CSN VREFP VREFN VCM aub_stage_dac wp=6u wn=2u

XFP VDD VSS A AB OFP CFP aub_fsw
XFN VDD VSS A AB OFN CFN aub_fsw

* tail bias hold
XHN IB AB IBH VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XHP IB A IBH VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XAMP VDD VSS XN XP OFP OFN OSP OSN A AB VCB IBH CMF CMF aub_amp1

CWSP CSP VSS 10f
CWSN CSN VSS 10f
CWFP CFP VSS 10f
CWFN CFN VSS 10f
CWXP XP VSS 5f
CWXN XN VSS 5f
CWHI HI VSS 5f
CWLO LO VSS 5f
.ends aub_stage_s2

* Stages 3 to 6
.subckt aub_stage_s3 VDD VSS SE SEB A AB CSP CSN CFP CFN VREFP VREFN VCM TH TL
+ VCMI VCB IB OFP OFN OSP OSN HI LO
XCMPH VDD VSS SEB CSP CSN TH TL HI HIB aub_cmp
XCMPL VDD VSS SEB CSP CSN TL TH LO LOB aub_cmp

* 100 fF each: the floor set by capacitor mismatch in stages 3 to 6 (review finding R8)
XCSP XP CSP cap_cmim w=8.165e-6 l=8.165e-6 m=1
XCFP XP CFP cap_cmim w=8.165e-6 l=8.165e-6 m=1
XCSN XN CSN cap_cmim w=8.165e-6 l=8.165e-6 m=1
XCFN XN CFN cap_cmim w=8.165e-6 l=8.165e-6 m=1

* summing-node resets scaled with the capacitors, and a switch across the pair as in stage 2
XMRP XP SE VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMRN XN SE VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMEQ XP SE XN VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1

* sub-DAC widths scale with Cs, with a floor for the wiring
XDAC VDD VSS A AB HI HIB LO LOB CSP CSN VREFP VREFN VCM aub_stage_dac wp=5u wn=1.6u

XFP VDD VSS A AB OFP CFP aub_fsw
XFN VDD VSS A AB OFN CFN aub_fsw

* tail bias hold
XHN IB AB IBH VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XHP IB A IBH VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XAMP VDD VSS XN XP OFP OFN OSP OSN A AB VCB IBH CMF CMF aub_amp1

CWSP CSP VSS 10f
CWSN CSN VSS 10f
CWFP CFP VSS 10f
CWFN CFN VSS 10f
CWXP XP VSS 5f
CWXN XN VSS 5f
CWHI HI VSS 5f
CWLO LO VSS 5f
.ends aub_stage_s3
