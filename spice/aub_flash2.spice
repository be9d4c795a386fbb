* aubpipe 2-bit flash on stage 6's output, and stage 6's dummy-DAC termination

* CK latches the three comparators at the end of stage 6's amplify phase. In stage 6's
* off phase (TP high) its output halves are forced as a stage 7 would force them, so its
* split-capacitor CMFB keeps a reference: S P to VREFP, S N to VREFN, F P to VREFN, F N to VREFP.
.subckt aub_flash2 VDD VSS CK TP TPB OFP OFN OSP OSN VREFP VREFN T2 T4 T6 D0 D1 D2

* Comparators on capacitor-coupled gates (aub_cmpf), four units a gate. Each gate samples the
* weighted mean of the halves as the termination forces them, so each threshold is a fraction
* of VREFP - VREFN and the output common mode does not enter it. Both gates of a comparator
* take the S and F halves in the same proportion.
*          P gate (S:F, sampled)   N gate (S:F, sampled)   threshold
*   XCMP0  1:3, 0.425 V            1:3, 0.675 V            -250 mV
*   XCMP1  2:2, 0.55 V             2:2, 0.55 V             0
*   XCMP2  3:1, 0.675 V            3:1, 0.425 V            +250 mV
* The ladder taps T2, T4 and T6 are not used.
XCMP0 VDD VSS CK TPB VREFP OSP OFP OFP OSN OFN OFN D0 D0B aub_cmpf
XCMP1 VDD VSS CK TPB VREFP OSP OSP OFP OSN OSN OFN D1 D1B aub_cmpf
XCMP2 VDD VSS CK TPB VREFP OFP OSP OSP OFN OSN OSN D2 D2B aub_cmpf

* termination: small switches, since they only hold the halves through the off phase
XMSP OSP TPB VREFP VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMSN OSN TP VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMFP OFP TP VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMFN OFN TPB VREFP VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* Stand-in for a stage 7's capacitors: amp3's phase margin needs the load it was sized for
XLSP OSP VSS cap_cmim w=8.165e-6 l=8.165e-6 m=1
XLSN OSN VSS cap_cmim w=8.165e-6 l=8.165e-6 m=1
XLFP OFP VSS cap_cmim w=8.165e-6 l=8.165e-6 m=1
XLFN OFN VSS cap_cmim w=8.165e-6 l=8.165e-6 m=1

* wiring estimates
CWD0 D0 VSS 5f
CWD1 D1 VSS 5f
CWD2 D2 VSS 5f
.ends aub_flash2
