* amp1_ac: open-loop DC gain of aub_amp1 alone in stage 1's amplify configuration

.include $ROOT/build/xschem/aub_bias.spice
.include $ROOT/build/xschem/aub_fsw.spice

* Stage 1 at a +1 decision: Cs to the references through the sub-DAC rail switches, Cf
* flipped to the output through aub_fsw, reset switches open, and stage 2 sampling on
* both output halves. The differential loop is broken between the summing nodes and the
* amplifier inputs, and VFB drives VFBG directly.

* bias, SPEED high
VVDD vdd 0 {vdd}
VVRP vrefp 0 0.8
VVRN vrefn 0 0.3
VGB gbias 0 {vdd + 0.55}
VSPEED speed 0 {vdd}
IIB 0 ibias 10u
RIB ibias 0 10meg
CIB ibias 0 1p
XBIAS vdd 0 ibias speed ib1 ib2 ib3 vcb vcmi aub_bias

* amplifier under test, enabled
XA vdd 0 inp inn ofp ofn osp osn vdd 0 vcb ib1 vfb vfbg aub_amp1
VFBG vfb vfbg 0

* Cs and Cf, 250 fF each
XCSP sp csp cap_cmim w=12.91e-6 l=12.91e-6 m=1
XCFP sp cfp cap_cmim w=12.91e-6 l=12.91e-6 m=1
XCSN sn csn cap_cmim w=12.91e-6 l=12.91e-6 m=1
XCFN sn cfn cap_cmim w=12.91e-6 l=12.91e-6 m=1

* sub-DAC rail switches of a +1 decision, phase device then decision device
XMRP rp 0 vrefp vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=1
XMUP csp 0 rp vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=1
XMRN rn vdd vrefn 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMUN csn vdd rn 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* flip-around switches, on
XFP vdd 0 vdd 0 ofp cfp aub_fsw
XFN vdd 0 vdd 0 ofn cfn aub_fsw

* reset switches, off
XMRSP sp 0 vcmi 0 sg13_lv_nmos w=4.0u l=0.13u ng=1 m=1
XMRSN sn 0 vcmi 0 sg13_lv_nmos w=4.0u l=0.13u ng=1 m=1

* stage 2 sampling on both halves, 125 fF each, its summing nodes reset to VCMI
XNSP np osp cap_cmim w=9.129e-6 l=9.129e-6 m=1
XNFP np ofp cap_cmim w=9.129e-6 l=9.129e-6 m=1
XNSN nn osn cap_cmim w=9.129e-6 l=9.129e-6 m=1
XNFN nn ofn cap_cmim w=9.129e-6 l=9.129e-6 m=1
XNRP np vdd vcmi 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XNRN nn vdd vcmi 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1

* A bootstrapped switch that is on holds its gate VDD above the signal on its capacitor;
* 1 Gohm gives that level a DC path without touching the AC response.
RGFP xfp.g gbias 1G
RGFN xfn.g gbias 1G
RGJP xa.xjp.g gbias 1G
RGJN xa.xjn.g gbias 1G

* DC servos behind 1 F filters (invisible above a few uHz): output common mode at 0.55 V
* through VFB, differential output at zero through the summing nodes
ECM cm_err 0 vol='0.6 + 50*((v(ofp)+v(ofn))/2 - 0.55)'
RCM cm_err cm_filt 1meg
CCM cm_filt 0 1
RCMB cm_filt vfb 1G
EDM dm_err 0 vol='-50*(v(ofp)-v(ofn))'
RDM dm_err dm_filt 1meg
CDM dm_filt 0 1
EBP bias_p 0 vol='v(vcmi) - v(dm_filt)'
EBN bias_n 0 vol='v(vcmi) + v(dm_filt)'
RBP bias_p sp 1G
RBN bias_n sn 1G

* differential break, + side on the summing node
VDP sp inn dc 0 ac 1
VDN sn inp dc 0 ac 1 180

.control
op
ac dec 10 10 1k
let gain = db((v(ofp) - v(ofn))/(v(inp) - v(inn)))
meas ac gain_db find gain at=10
.endc

.end
