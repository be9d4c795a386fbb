* aubpipe: 8-bit 20 MS/s pipelined ADC, six 1.5-bit switched-opamp stages and a 2-bit flash
* D0..D11 are the stage decisions (LO then HI for stages 1 to 6), D12..D14 the flash thermometer.

.include aub_stage.spice
.include aub_flash2.spice

.subckt aubpipe VDD VSS VINP VINN VCM VREFP VREFN IBIAS CLK SPEED
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
XCLK VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB aub_clkgen
XBIAS VDD VSS IBIAS SPEED IB1 IB2 IB3 VCB VCMI aub_bias
XLAD VREFP VREFN T1 T2 T3 T4 T5 T6 T7 aub_ladder

* odd stages sample in P1, even stages in P2
XS1 VDD VSS P1 P1B P1E P1EB P2 P2B VINP VINN VREFP VREFN VCM T5 T3 VCMI IB1
+ O1FP O1FN O1SP O1SN D1 D0 aub_stage_s1
XS2 VDD VSS P2E P2EB P1 P1B O1SP O1SN O1FP O1FN VREFP VREFN VCM T5 T3 VCMI VCB IB2
+ O2FP O2FN O2SP O2SN D3 D2 aub_stage_s2
XS3 VDD VSS P1E P1EB P2 P2B O2SP O2SN O2FP O2FN VREFP VREFN VCM T5 T3 VCMI VCB IB3
+ O3FP O3FN O3SP O3SN D5 D4 aub_stage_s3
XS4 VDD VSS P2E P2EB P1 P1B O3SP O3SN O3FP O3FN VREFP VREFN VCM T5 T3 VCMI VCB IB3
+ O4FP O4FN O4SP O4SN D7 D6 aub_stage_s3
XS5 VDD VSS P1E P1EB P2 P2B O4SP O4SN O4FP O4FN VREFP VREFN VCM T5 T3 VCMI VCB IB3
+ O5FP O5FN O5SP O5SN D9 D8 aub_stage_s3
XS6 VDD VSS P2E P2EB P1 P1B O5SP O5SN O5FP O5FN VREFP VREFN VCM T5 T3 VCMI VCB IB3
+ O6FP O6FN O6SP O6SN D11 D10 aub_stage_s3

XFL VDD VSS P1EB P2 P2B O6FP O6FN O6SP O6SN VREFP VREFN T2 T4 T6 D12 D13 D14 aub_flash2

* reference decoupling, 2 pF each: takes the sub-DACs' charge each half period so the
* 5 ohm bench sources see a smoothed load
XDRP VREFP VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1
XDRN VREFN VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1
XDCM VCM VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1

* wiring estimates: clock trunks and inter-stage nets
CWP1 P1 VSS 50f
CWP1B P1B VSS 50f
CWP2 P2 VSS 50f
CWP2B P2B VSS 50f
CWP1E P1E VSS 30f
CWP1EB P1EB VSS 30f
CWP2E P2E VSS 30f
CWP2EB P2EB VSS 30f
CWRP VREFP VSS 50f
CWRN VREFN VSS 50f
CWCM VCM VSS 50f
.ends aubpipe
