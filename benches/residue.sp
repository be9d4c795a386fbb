* residue: stage-1 residue at the end of the amplify phase, and the peak residue of a full-scale sine

.param period=50n speed=1 ibias=10u
.param fin={31/(64*period)} amplitude={0.25*pow(10, -0.5/20)}
.include ../spice/aub_stage.spice
.include ../spice/aub_flash2.spice

* The bench sources of the converter benches; the run starts from zero (uic) while they rise
.include fixture.spice

* Input: four settling cycles at 0 V, then 16 steps that include the worst one (+0.49 V
* then -0.49 V), each moving early in the half period before stage 1 samples, then a
* -0.5 dBFS near-Nyquist sine for 32 conversions.
VSTEP step 0 pwl(0 0 202n 0 203n 0.245 252n 0.245 253n -0.245 302n -0.245 303n 0.245
+ 352n 0.245 353n -0.245 402n -0.245 403n 0.15 452n 0.15 453n -0.15 502n -0.15 503n 0.1
+ 552n 0.1 553n -0.1 602n -0.1 603n 0.065 652n 0.065 653n -0.065 702n -0.065 703n 0.05
+ 752n 0.05 753n -0.05 802n -0.05 803n 0 852n 0 853n 0.2 902n 0.2 903n -0.2 952n -0.2
+ 953n 0.245 1002n 0.245 1003n -0.245 1052n -0.245 1053n 0)
BINP vinp_src 0 v=0.55 + v(step) + (time > 1.053u ? amplitude*sin(2*pi*fin*(time - 1.053u)) : 0)
BINN vinn_src 0 v=0.55 - v(step) - (time > 1.053u ? amplitude*sin(2*pi*fin*(time - 1.053u)) : 0)

XCLK vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb aub_clkgen
XBIAS vdd 0 ibias speed ib1 ib2 ib3 vcb vcmi aub_bias
XLAD vrefp vrefn t1 t2 t3 t4 t5 t6 t7 aub_ladder

XS1 vdd 0 p1 p1b p1e p1eb p2 p2b vinp vinn vrefp vrefn vcm t5 t3 vcmi ib1
+ o1fp o1fn o1sp o1sn hi lo aub_stage_s1

* stage 2 loads stage 1, and the flash's termination keeps stage 2's CMFB referenced
XS2 vdd 0 p2e p2eb p1 p1b o1sp o1sn o1fp o1fn vrefp vrefn vcm t5 t3 vcmi vcb ib2
+ o2fp o2fn o2sp o2sn hi2 lo2 aub_stage_s2
XFL vdd 0 p1eb p2 p2b o2fp o2fn o2sp o2sn vrefp vrefn t2 t4 t6 f0 f1 f2 aub_flash2

* differential probes (bench measurement only)
BVIN vin_d 0 v=v(xs1.csp)-v(xs1.csn)
BRES vres_d 0 v=v(o1fp)-v(o1fn)
BREF vref_d 0 v=v(vrefp)-v(vrefn)

.control
save v(vin_d) v(vres_d) v(vref_d) v(hi) v(lo) v(vdd)
* Conversion k samples at the end of period 4+k and amplifies in the next half period.
tran 10n 2.65u 0 0.5n uic
let vins = vector(48)
let residues = vector(48)
let his = vector(48)
let los = vector(48)
let vrefs = vector(48)
let vdds = vector(48)
let times = vector(48)
let k = 0
while k < 48
  let sampled = (5 + k)*50n - 0.5n
  let settled = (5 + k)*50n + 25n - 0.5n
  let decided = (5 + k)*50n + 12n
  meas tran probe_vin find v(vin_d) at=$&sampled
  meas tran probe_res find v(vres_d) at=$&settled
  meas tran probe_hi find v(hi) at=$&decided
  meas tran probe_lo find v(lo) at=$&decided
  meas tran probe_ref find v(vref_d) at=$&settled
  meas tran probe_vdd find v(vdd) at=$&settled
  let vins[k] = probe_vin
  let residues[k] = probe_res
  let his[k] = probe_hi
  let los[k] = probe_lo
  let vrefs[k] = probe_ref
  let vdds[k] = probe_vdd
  let times[k] = settled
  let k = k + 1
end
setplot new
let time = tran1.times
setscale time
let vin = tran1.vins
let vres = tran1.residues
let hi = tran1.his
let lo = tran1.los
let vref = tran1.vrefs
let vdd = tran1.vdds
set wr_singlescale
set wr_vecnames
wrdata conversions.txt vin vres hi lo vref vdd
rusage traniter tranpoints accept rejected time
.endc
