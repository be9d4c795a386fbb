* amp_ac: loop gain and phase margin of every amplifier in its stage's amplify configuration

.param vod=0

* The amplifier sits in its stage's amplify configuration: Cs to the references through the
* stage's own sub-DAC switches (a +1 decision) or to VCM through aub_fsw (a 0 decision), Cf
* flipped to its output through aub_fsw, the reset switch open, the next stage's capacitors
* sampling on its outputs. The loop is broken between the summing nodes and the amplifier
* inputs (differential) and between VFB and VFBG (common mode), and each break is read with
* voltage and with current injection.
.subckt amp_fixture VDD VSS VREFP VREFN VCM VCMI GBIAS SP SN OFP OFN CFB
+ params: cs=12.91e-6 wp=12u wn=4u d=1 vod=0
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
XMRSP SP VSS VCMI VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMRSN SN VSS VCMI VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1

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

* DC servos behind 1 F filters (invisible above a few uHz): the output common mode at
* 0.55 V through the CMFB node, the differential output at vod through the summing nodes
ECM cm_err VSS vol='0.6 + 50*((v(OFP)+v(OFN))/2 - 0.55)'
RCM cm_err cm_filt 1meg
CCM cm_filt VSS 1
RCMB cm_filt CFB 1G
EDM dm_err VSS vol='50*(vod - (v(OFP)-v(OFN)))'
RDM dm_err dm_filt 1meg
CDM dm_filt VSS 1
EBP bias_p VSS vol='v(VCMI) - v(dm_filt)'
EBN bias_n VSS vol='v(VCMI) + v(dm_filt)'
RBP bias_p SP 1G
RBN bias_n SN 1G
.ends amp_fixture

* The next stage sampling on both output halves, its summing nodes held at VCMI
.subckt next_load VDD VSS VCMI OFP OFN OSP OSN params: cn=9.129e-6
XCSP NP OSP cap_cmim w={cn} l={cn} m=1
XCFP NP OFP cap_cmim w={cn} l={cn} m=1
XCSN NN OSN cap_cmim w={cn} l={cn} m=1
XCFN NN OFN cap_cmim w={cn} l={cn} m=1
XMRP NP VDD VCMI VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMRN NN VDD VCMI VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
CWP NP VSS 5f
CWN NN VSS 5f
CWOSP OSP VSS 10f
CWOSN OSN VSS 10f
CWOFP OFP VSS 10f
CWOFN OFN VSS 10f
.ends next_load

* Stage 6 drives the flash and aub_flash2's stand-in stage-7 capacitors
.subckt flash_load VDD VSS VCMI OFP OFN OSP OSN
XLSP OSP VSS cap_cmim w=8.165e-6 l=8.165e-6 m=1
XLSN OSN VSS cap_cmim w=8.165e-6 l=8.165e-6 m=1
XLFP OFP VSS cap_cmim w=8.165e-6 l=8.165e-6 m=1
XLFN OFN VSS cap_cmim w=8.165e-6 l=8.165e-6 m=1
CWOSP OSP VSS 15f
CWOSN OSN VSS 15f
CWOFP OFP VSS 15f
CWOFN OFN VSS 15f
.ends flash_load

VVDD vdd 0 {vdd}
VVRP vrefp 0 0.8
VVRN vrefn 0 0.3
VVCM vcm 0 0.55
VGB gbias 0 {vdd + 0.55}

* bias for SPEED high (h) and low (l), each from the bench current
VSPH speed_h 0 {vdd}
VSPL speed_l 0 0
IIBH 0 ibias_h 10u
RIBH ibias_h 0 10meg
CIBH ibias_h 0 1p
IIBL 0 ibias_l 10u
RIBL ibias_l 0 10meg
CIBL ibias_l 0 1p
XBIASH vdd 0 ibias_h speed_h ib1_h ib2_h ib3_h vcb_h vcmi_h aub_bias
XBIASL vdd 0 ibias_l speed_l ib1_l ib2_l ib3_l vcb_l vcmi_l aub_bias

* Loops aSDV: stage S (1, 2, 3 and 6), decision D (p for +1, z for 0), SPEED V (h or l).
* Differential break: + side on the summing node, - side on the amplifier input.
VDP_a1ph sp_a1ph inn_a1ph dc 0 ac 0
VDN_a1ph sn_a1ph inp_a1ph dc 0 ac 0
IDP_a1ph 0 inn_a1ph dc 0 ac 0
IDN_a1ph 0 inp_a1ph dc 0 ac 0
VC_a1ph cfb_a1ph vfbg_a1ph dc 0 ac 0
IC_a1ph 0 vfbg_a1ph dc 0 ac 0
XA_a1ph vdd 0 inp_a1ph inn_a1ph ofp_a1ph ofn_a1ph osp_a1ph osn_a1ph vdd 0 vcb_h ib1_h cfb_a1ph vfbg_a1ph aub_amp1
XF_a1ph vdd 0 vrefp vrefn vcm vcmi_h gbias sp_a1ph sn_a1ph ofp_a1ph ofn_a1ph cfb_a1ph amp_fixture cs=12.91e-6 wp=12u wn=4u d=1 vod={vod}
XL_a1ph vdd 0 vcmi_h ofp_a1ph ofn_a1ph osp_a1ph osn_a1ph next_load cn=9.129e-6
RJP_a1ph xa_a1ph.xjp.g gbias 1G
RJN_a1ph xa_a1ph.xjn.g gbias 1G
VDP_a1pl sp_a1pl inn_a1pl dc 0 ac 0
VDN_a1pl sn_a1pl inp_a1pl dc 0 ac 0
IDP_a1pl 0 inn_a1pl dc 0 ac 0
IDN_a1pl 0 inp_a1pl dc 0 ac 0
VC_a1pl cfb_a1pl vfbg_a1pl dc 0 ac 0
IC_a1pl 0 vfbg_a1pl dc 0 ac 0
XA_a1pl vdd 0 inp_a1pl inn_a1pl ofp_a1pl ofn_a1pl osp_a1pl osn_a1pl vdd 0 vcb_l ib1_l cfb_a1pl vfbg_a1pl aub_amp1
XF_a1pl vdd 0 vrefp vrefn vcm vcmi_l gbias sp_a1pl sn_a1pl ofp_a1pl ofn_a1pl cfb_a1pl amp_fixture cs=12.91e-6 wp=12u wn=4u d=1 vod={vod}
XL_a1pl vdd 0 vcmi_l ofp_a1pl ofn_a1pl osp_a1pl osn_a1pl next_load cn=9.129e-6
RJP_a1pl xa_a1pl.xjp.g gbias 1G
RJN_a1pl xa_a1pl.xjn.g gbias 1G
VDP_a1zh sp_a1zh inn_a1zh dc 0 ac 0
VDN_a1zh sn_a1zh inp_a1zh dc 0 ac 0
IDP_a1zh 0 inn_a1zh dc 0 ac 0
IDN_a1zh 0 inp_a1zh dc 0 ac 0
VC_a1zh cfb_a1zh vfbg_a1zh dc 0 ac 0
IC_a1zh 0 vfbg_a1zh dc 0 ac 0
XA_a1zh vdd 0 inp_a1zh inn_a1zh ofp_a1zh ofn_a1zh osp_a1zh osn_a1zh vdd 0 vcb_h ib1_h cfb_a1zh vfbg_a1zh aub_amp1
XF_a1zh vdd 0 vrefp vrefn vcm vcmi_h gbias sp_a1zh sn_a1zh ofp_a1zh ofn_a1zh cfb_a1zh amp_fixture cs=12.91e-6 wp=12u wn=4u d=0 vod={vod}
XL_a1zh vdd 0 vcmi_h ofp_a1zh ofn_a1zh osp_a1zh osn_a1zh next_load cn=9.129e-6
RJP_a1zh xa_a1zh.xjp.g gbias 1G
RJN_a1zh xa_a1zh.xjn.g gbias 1G
VDP_a1zl sp_a1zl inn_a1zl dc 0 ac 0
VDN_a1zl sn_a1zl inp_a1zl dc 0 ac 0
IDP_a1zl 0 inn_a1zl dc 0 ac 0
IDN_a1zl 0 inp_a1zl dc 0 ac 0
VC_a1zl cfb_a1zl vfbg_a1zl dc 0 ac 0
IC_a1zl 0 vfbg_a1zl dc 0 ac 0
XA_a1zl vdd 0 inp_a1zl inn_a1zl ofp_a1zl ofn_a1zl osp_a1zl osn_a1zl vdd 0 vcb_l ib1_l cfb_a1zl vfbg_a1zl aub_amp1
XF_a1zl vdd 0 vrefp vrefn vcm vcmi_l gbias sp_a1zl sn_a1zl ofp_a1zl ofn_a1zl cfb_a1zl amp_fixture cs=12.91e-6 wp=12u wn=4u d=0 vod={vod}
XL_a1zl vdd 0 vcmi_l ofp_a1zl ofn_a1zl osp_a1zl osn_a1zl next_load cn=9.129e-6
RJP_a1zl xa_a1zl.xjp.g gbias 1G
RJN_a1zl xa_a1zl.xjn.g gbias 1G
VDP_a2ph sp_a2ph inn_a2ph dc 0 ac 0
VDN_a2ph sn_a2ph inp_a2ph dc 0 ac 0
IDP_a2ph 0 inn_a2ph dc 0 ac 0
IDN_a2ph 0 inp_a2ph dc 0 ac 0
VC_a2ph cfb_a2ph vfbg_a2ph dc 0 ac 0
IC_a2ph 0 vfbg_a2ph dc 0 ac 0
XA_a2ph vdd 0 inp_a2ph inn_a2ph ofp_a2ph ofn_a2ph osp_a2ph osn_a2ph vdd 0 vcb_h ib2_h cfb_a2ph vfbg_a2ph aub_amp1
XF_a2ph vdd 0 vrefp vrefn vcm vcmi_h gbias sp_a2ph sn_a2ph ofp_a2ph ofn_a2ph cfb_a2ph amp_fixture cs=9.129e-6 wp=6u wn=2u d=1 vod={vod}
XL_a2ph vdd 0 vcmi_h ofp_a2ph ofn_a2ph osp_a2ph osn_a2ph next_load cn=8.165e-6
RJP_a2ph xa_a2ph.xjp.g gbias 1G
RJN_a2ph xa_a2ph.xjn.g gbias 1G
VDP_a2pl sp_a2pl inn_a2pl dc 0 ac 0
VDN_a2pl sn_a2pl inp_a2pl dc 0 ac 0
IDP_a2pl 0 inn_a2pl dc 0 ac 0
IDN_a2pl 0 inp_a2pl dc 0 ac 0
VC_a2pl cfb_a2pl vfbg_a2pl dc 0 ac 0
IC_a2pl 0 vfbg_a2pl dc 0 ac 0
XA_a2pl vdd 0 inp_a2pl inn_a2pl ofp_a2pl ofn_a2pl osp_a2pl osn_a2pl vdd 0 vcb_l ib2_l cfb_a2pl vfbg_a2pl aub_amp1
XF_a2pl vdd 0 vrefp vrefn vcm vcmi_l gbias sp_a2pl sn_a2pl ofp_a2pl ofn_a2pl cfb_a2pl amp_fixture cs=9.129e-6 wp=6u wn=2u d=1 vod={vod}
XL_a2pl vdd 0 vcmi_l ofp_a2pl ofn_a2pl osp_a2pl osn_a2pl next_load cn=8.165e-6
RJP_a2pl xa_a2pl.xjp.g gbias 1G
RJN_a2pl xa_a2pl.xjn.g gbias 1G
VDP_a2zh sp_a2zh inn_a2zh dc 0 ac 0
VDN_a2zh sn_a2zh inp_a2zh dc 0 ac 0
IDP_a2zh 0 inn_a2zh dc 0 ac 0
IDN_a2zh 0 inp_a2zh dc 0 ac 0
VC_a2zh cfb_a2zh vfbg_a2zh dc 0 ac 0
IC_a2zh 0 vfbg_a2zh dc 0 ac 0
XA_a2zh vdd 0 inp_a2zh inn_a2zh ofp_a2zh ofn_a2zh osp_a2zh osn_a2zh vdd 0 vcb_h ib2_h cfb_a2zh vfbg_a2zh aub_amp1
XF_a2zh vdd 0 vrefp vrefn vcm vcmi_h gbias sp_a2zh sn_a2zh ofp_a2zh ofn_a2zh cfb_a2zh amp_fixture cs=9.129e-6 wp=6u wn=2u d=0 vod={vod}
XL_a2zh vdd 0 vcmi_h ofp_a2zh ofn_a2zh osp_a2zh osn_a2zh next_load cn=8.165e-6
RJP_a2zh xa_a2zh.xjp.g gbias 1G
RJN_a2zh xa_a2zh.xjn.g gbias 1G
VDP_a2zl sp_a2zl inn_a2zl dc 0 ac 0
VDN_a2zl sn_a2zl inp_a2zl dc 0 ac 0
IDP_a2zl 0 inn_a2zl dc 0 ac 0
IDN_a2zl 0 inp_a2zl dc 0 ac 0
VC_a2zl cfb_a2zl vfbg_a2zl dc 0 ac 0
IC_a2zl 0 vfbg_a2zl dc 0 ac 0
XA_a2zl vdd 0 inp_a2zl inn_a2zl ofp_a2zl ofn_a2zl osp_a2zl osn_a2zl vdd 0 vcb_l ib2_l cfb_a2zl vfbg_a2zl aub_amp1
XF_a2zl vdd 0 vrefp vrefn vcm vcmi_l gbias sp_a2zl sn_a2zl ofp_a2zl ofn_a2zl cfb_a2zl amp_fixture cs=9.129e-6 wp=6u wn=2u d=0 vod={vod}
XL_a2zl vdd 0 vcmi_l ofp_a2zl ofn_a2zl osp_a2zl osn_a2zl next_load cn=8.165e-6
RJP_a2zl xa_a2zl.xjp.g gbias 1G
RJN_a2zl xa_a2zl.xjn.g gbias 1G
VDP_a3ph sp_a3ph inn_a3ph dc 0 ac 0
VDN_a3ph sn_a3ph inp_a3ph dc 0 ac 0
IDP_a3ph 0 inn_a3ph dc 0 ac 0
IDN_a3ph 0 inp_a3ph dc 0 ac 0
VC_a3ph cfb_a3ph vfbg_a3ph dc 0 ac 0
IC_a3ph 0 vfbg_a3ph dc 0 ac 0
XA_a3ph vdd 0 inp_a3ph inn_a3ph ofp_a3ph ofn_a3ph osp_a3ph osn_a3ph vdd 0 vcb_h ib3_h cfb_a3ph vfbg_a3ph aub_amp1
XF_a3ph vdd 0 vrefp vrefn vcm vcmi_h gbias sp_a3ph sn_a3ph ofp_a3ph ofn_a3ph cfb_a3ph amp_fixture cs=8.165e-6 wp=5u wn=1.6u d=1 vod={vod}
XL_a3ph vdd 0 vcmi_h ofp_a3ph ofn_a3ph osp_a3ph osn_a3ph next_load cn=8.165e-6
RJP_a3ph xa_a3ph.xjp.g gbias 1G
RJN_a3ph xa_a3ph.xjn.g gbias 1G
VDP_a3pl sp_a3pl inn_a3pl dc 0 ac 0
VDN_a3pl sn_a3pl inp_a3pl dc 0 ac 0
IDP_a3pl 0 inn_a3pl dc 0 ac 0
IDN_a3pl 0 inp_a3pl dc 0 ac 0
VC_a3pl cfb_a3pl vfbg_a3pl dc 0 ac 0
IC_a3pl 0 vfbg_a3pl dc 0 ac 0
XA_a3pl vdd 0 inp_a3pl inn_a3pl ofp_a3pl ofn_a3pl osp_a3pl osn_a3pl vdd 0 vcb_l ib3_l cfb_a3pl vfbg_a3pl aub_amp1
XF_a3pl vdd 0 vrefp vrefn vcm vcmi_l gbias sp_a3pl sn_a3pl ofp_a3pl ofn_a3pl cfb_a3pl amp_fixture cs=8.165e-6 wp=5u wn=1.6u d=1 vod={vod}
XL_a3pl vdd 0 vcmi_l ofp_a3pl ofn_a3pl osp_a3pl osn_a3pl next_load cn=8.165e-6
RJP_a3pl xa_a3pl.xjp.g gbias 1G
RJN_a3pl xa_a3pl.xjn.g gbias 1G
VDP_a3zh sp_a3zh inn_a3zh dc 0 ac 0
VDN_a3zh sn_a3zh inp_a3zh dc 0 ac 0
IDP_a3zh 0 inn_a3zh dc 0 ac 0
IDN_a3zh 0 inp_a3zh dc 0 ac 0
VC_a3zh cfb_a3zh vfbg_a3zh dc 0 ac 0
IC_a3zh 0 vfbg_a3zh dc 0 ac 0
XA_a3zh vdd 0 inp_a3zh inn_a3zh ofp_a3zh ofn_a3zh osp_a3zh osn_a3zh vdd 0 vcb_h ib3_h cfb_a3zh vfbg_a3zh aub_amp1
XF_a3zh vdd 0 vrefp vrefn vcm vcmi_h gbias sp_a3zh sn_a3zh ofp_a3zh ofn_a3zh cfb_a3zh amp_fixture cs=8.165e-6 wp=5u wn=1.6u d=0 vod={vod}
XL_a3zh vdd 0 vcmi_h ofp_a3zh ofn_a3zh osp_a3zh osn_a3zh next_load cn=8.165e-6
RJP_a3zh xa_a3zh.xjp.g gbias 1G
RJN_a3zh xa_a3zh.xjn.g gbias 1G
VDP_a3zl sp_a3zl inn_a3zl dc 0 ac 0
VDN_a3zl sn_a3zl inp_a3zl dc 0 ac 0
IDP_a3zl 0 inn_a3zl dc 0 ac 0
IDN_a3zl 0 inp_a3zl dc 0 ac 0
VC_a3zl cfb_a3zl vfbg_a3zl dc 0 ac 0
IC_a3zl 0 vfbg_a3zl dc 0 ac 0
XA_a3zl vdd 0 inp_a3zl inn_a3zl ofp_a3zl ofn_a3zl osp_a3zl osn_a3zl vdd 0 vcb_l ib3_l cfb_a3zl vfbg_a3zl aub_amp1
XF_a3zl vdd 0 vrefp vrefn vcm vcmi_l gbias sp_a3zl sn_a3zl ofp_a3zl ofn_a3zl cfb_a3zl amp_fixture cs=8.165e-6 wp=5u wn=1.6u d=0 vod={vod}
XL_a3zl vdd 0 vcmi_l ofp_a3zl ofn_a3zl osp_a3zl osn_a3zl next_load cn=8.165e-6
RJP_a3zl xa_a3zl.xjp.g gbias 1G
RJN_a3zl xa_a3zl.xjn.g gbias 1G
VDP_a6ph sp_a6ph inn_a6ph dc 0 ac 0
VDN_a6ph sn_a6ph inp_a6ph dc 0 ac 0
IDP_a6ph 0 inn_a6ph dc 0 ac 0
IDN_a6ph 0 inp_a6ph dc 0 ac 0
VC_a6ph cfb_a6ph vfbg_a6ph dc 0 ac 0
IC_a6ph 0 vfbg_a6ph dc 0 ac 0
XA_a6ph vdd 0 inp_a6ph inn_a6ph ofp_a6ph ofn_a6ph osp_a6ph osn_a6ph vdd 0 vcb_h ib3_h cfb_a6ph vfbg_a6ph aub_amp1
XF_a6ph vdd 0 vrefp vrefn vcm vcmi_h gbias sp_a6ph sn_a6ph ofp_a6ph ofn_a6ph cfb_a6ph amp_fixture cs=8.165e-6 wp=5u wn=1.6u d=1 vod={vod}
XL_a6ph vdd 0 vcmi_h ofp_a6ph ofn_a6ph osp_a6ph osn_a6ph flash_load
RJP_a6ph xa_a6ph.xjp.g gbias 1G
RJN_a6ph xa_a6ph.xjn.g gbias 1G
VDP_a6pl sp_a6pl inn_a6pl dc 0 ac 0
VDN_a6pl sn_a6pl inp_a6pl dc 0 ac 0
IDP_a6pl 0 inn_a6pl dc 0 ac 0
IDN_a6pl 0 inp_a6pl dc 0 ac 0
VC_a6pl cfb_a6pl vfbg_a6pl dc 0 ac 0
IC_a6pl 0 vfbg_a6pl dc 0 ac 0
XA_a6pl vdd 0 inp_a6pl inn_a6pl ofp_a6pl ofn_a6pl osp_a6pl osn_a6pl vdd 0 vcb_l ib3_l cfb_a6pl vfbg_a6pl aub_amp1
XF_a6pl vdd 0 vrefp vrefn vcm vcmi_l gbias sp_a6pl sn_a6pl ofp_a6pl ofn_a6pl cfb_a6pl amp_fixture cs=8.165e-6 wp=5u wn=1.6u d=1 vod={vod}
XL_a6pl vdd 0 vcmi_l ofp_a6pl ofn_a6pl osp_a6pl osn_a6pl flash_load
RJP_a6pl xa_a6pl.xjp.g gbias 1G
RJN_a6pl xa_a6pl.xjn.g gbias 1G
VDP_a6zh sp_a6zh inn_a6zh dc 0 ac 0
VDN_a6zh sn_a6zh inp_a6zh dc 0 ac 0
IDP_a6zh 0 inn_a6zh dc 0 ac 0
IDN_a6zh 0 inp_a6zh dc 0 ac 0
VC_a6zh cfb_a6zh vfbg_a6zh dc 0 ac 0
IC_a6zh 0 vfbg_a6zh dc 0 ac 0
XA_a6zh vdd 0 inp_a6zh inn_a6zh ofp_a6zh ofn_a6zh osp_a6zh osn_a6zh vdd 0 vcb_h ib3_h cfb_a6zh vfbg_a6zh aub_amp1
XF_a6zh vdd 0 vrefp vrefn vcm vcmi_h gbias sp_a6zh sn_a6zh ofp_a6zh ofn_a6zh cfb_a6zh amp_fixture cs=8.165e-6 wp=5u wn=1.6u d=0 vod={vod}
XL_a6zh vdd 0 vcmi_h ofp_a6zh ofn_a6zh osp_a6zh osn_a6zh flash_load
RJP_a6zh xa_a6zh.xjp.g gbias 1G
RJN_a6zh xa_a6zh.xjn.g gbias 1G
VDP_a6zl sp_a6zl inn_a6zl dc 0 ac 0
VDN_a6zl sn_a6zl inp_a6zl dc 0 ac 0
IDP_a6zl 0 inn_a6zl dc 0 ac 0
IDN_a6zl 0 inp_a6zl dc 0 ac 0
VC_a6zl cfb_a6zl vfbg_a6zl dc 0 ac 0
IC_a6zl 0 vfbg_a6zl dc 0 ac 0
XA_a6zl vdd 0 inp_a6zl inn_a6zl ofp_a6zl ofn_a6zl osp_a6zl osn_a6zl vdd 0 vcb_l ib3_l cfb_a6zl vfbg_a6zl aub_amp1
XF_a6zl vdd 0 vrefp vrefn vcm vcmi_l gbias sp_a6zl sn_a6zl ofp_a6zl ofn_a6zl cfb_a6zl amp_fixture cs=8.165e-6 wp=5u wn=1.6u d=0 vod={vod}
XL_a6zl vdd 0 vcmi_l ofp_a6zl ofn_a6zl osp_a6zl osn_a6zl flash_load
RJP_a6zl xa_a6zl.xjp.g gbias 1G
RJN_a6zl xa_a6zl.xjn.g gbias 1G

.control
op
echo "# loop gain_db crossover_hz phase_start_deg phase_x_deg cm_crossover_hz cm_phase_start_deg cm_phase_x_deg" > loops.txt

* Loop gain from voltage and current injection at one break: Tv = -vy/vx with the series
* source (+ on the summing-node side y), and i, the current through that source when a unit
* current is injected on the amplifier side x. With y = -G x/(Yx + Yy) on the closed loop,
* T = -(1 + i (1 + Tv))/(2 + Tv + i (1 + Tv)). Gain is the amplifier's own vo/vi at 10 Hz.
* Each loop's phase reference is read where its gain peaks below 1 MHz: under that, the
* summing nodes' leakage and the 1 Gohm bias paths turn the loop resistive (up to 90 degrees
* at 85 C), and above it the dominant pole turns it. The script checks that the reference
* lies within 30 degrees of 0 and takes the margin from there.
foreach loop a1ph a1pl a1zh a1zl a2ph a2pl a2zh a2zl a3ph a3pl a3zh a3zl a6ph a6pl a6zh a6zl
  alter vdp_$loop acmag=1
  alter vdn_$loop acmag=1
  alter vdn_$loop acphase=180
  ac dec 20 10 10g
  set voltage_plot = $curplot
  alter vdp_$loop acmag=0
  alter vdn_$loop acmag=0
  alter idp_$loop acmag=1
  alter idn_$loop acmag=1
  alter idn_$loop acphase=180
  ac dec 20 10 10g
  set current_plot = $curplot
  alter idp_$loop acmag=0
  alter idn_$loop acmag=0
  alter vc_$loop acmag=1
  ac dec 20 10 10g
  set cm_voltage_plot = $curplot
  alter vc_$loop acmag=0
  alter ic_$loop acmag=1
  ac dec 20 10 10g
  alter ic_$loop acmag=0

  let tv = -({$voltage_plot}.v(sp_$loop) - {$voltage_plot}.v(sn_$loop))/({$voltage_plot}.v(inn_$loop) - {$voltage_plot}.v(inp_$loop))
  let ia = ({$current_plot}.i(vdp_$loop) - {$current_plot}.i(vdn_$loop))/2
  let loop_gain = -(1 + ia*(1 + tv))/(2 + tv + ia*(1 + tv))
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  meas ac reference max_at loop_db from=10 to=1meg
  meas ac phase_start find loop_phase at=$&reference
  let open_db = db(({$voltage_plot}.v(ofp_$loop) - {$voltage_plot}.v(ofn_$loop))/({$voltage_plot}.v(inp_$loop) - {$voltage_plot}.v(inn_$loop)))
  meas ac gain find open_db at=10
  meas ac crossover when loop_db=0 fall=1 from=10k
  meas ac phase_x find loop_phase when loop_db=0 fall=1 from=10k

  let tv = -{$cm_voltage_plot}.v(cfb_$loop)/{$cm_voltage_plot}.v(vfbg_$loop)
  let ia = i(vc_$loop)
  let cm_gain = -(1 + ia*(1 + tv))/(2 + tv + ia*(1 + tv))
  let cm_db = db(cm_gain)
  let cm_phase = 180/pi*cph(cm_gain)
  meas ac cm_reference max_at cm_db from=10 to=1meg
  meas ac cm_phase_start find cm_phase at=$&cm_reference
  meas ac cm_crossover when cm_db=0 fall=1 from=10k
  meas ac cm_phase_x find cm_phase when cm_db=0 fall=1 from=10k
  echo "$loop $&gain $&crossover $&phase_start $&phase_x $&cm_crossover $&cm_phase_start $&cm_phase_x" >> loops.txt
end

* gain held at +-0.49 V differential output, every amplifier at a +1 decision
echo "# end-of-range gain: loop vod gain_db" > ends.txt
foreach level 0.49 -0.49
  alterparam vod=$level
  reset
  op
  set op_plot = $curplot
  foreach loop a1ph a1pl a2ph a2pl a3ph a3pl a6ph a6pl
    alter vdp_$loop acmag=1
    alter vdn_$loop acmag=1
    alter vdn_$loop acphase=180
    ac dec 20 10 1meg
    alter vdp_$loop acmag=0
    alter vdn_$loop acmag=0
    let open_db = db((v(ofp_$loop) - v(ofn_$loop))/(v(inp_$loop) - v(inn_$loop)))
    meas ac gain find open_db at=10
    let vod_reached = {$op_plot}.v(ofp_$loop) - {$op_plot}.v(ofn_$loop)
    echo "$loop $&vod_reached $&gain" >> ends.txt
    setplot $op_plot
  end
end
.endc
