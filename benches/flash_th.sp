* flash_th: flash thresholds with stage 6's EN switching and held, and with its common mode moved

.param period=50n speed=1 ibias=10u
.include ../spice/aub_stage.spice
.include ../spice/aub_flash2.spice

* Schedule: 16 start-up cycles, then four conditions of three blocks, one block a flash
* threshold. Condition 0 holds EN through the decision, 1 to 3 switch it as the converter
* does, with the stage-6 common mode moved by 0, +shift and -shift.
.param first=16 steps=7 span=128m shift=28m hold={period/10}
.param start={first*period+8n}

* supply, references and bench current as in the converter benches
VVDD vdd_src 0 pwl(0 0 40n {vdd})
RVDD vdd_src vdd 0.2
VVRP vrp_src 0 pwl(0 0 40n 0.8)
RVRP vrp_src vrefp 5
VVRN vrn_src 0 pwl(0 0 40n 0.3)
RVRN vrn_src vrefn 5
VVCM vcm_src 0 pwl(0 0 40n 0.55)
RVCM vcm_src vcm 5
IIB 0 ibias pwl(0 0 40n {ibias})
RIB ibias 0 10meg
CIB ibias 0 1p
VSPD speed_src 0 pwl(0 0 40n {speed*vdd})
RSPD speed_src speed 1k

* Condition labels, switched mid-P2 where both clocks are low. ngspice's floor can land
* just under a whole number, so each quotient gets half a step of margin.
BPOS pos 0 v=max(0, (time - start)/period)
BCYC cycle 0 v=floor(v(pos))
BBLK block 0 v=floor((v(cycle) + 0.5)/steps)
BSEL sel 0 v=v(block) - 3*floor((v(block) + 0.5)/3)
BCOND cond 0 v=min(3, floor((v(block) + 0.5)/3))
BHOLD held 0 v=v(cond) < 0.5 ? 1 : 0
BSHIFT moved 0 v=v(cond) > 2.5 ? -shift : (v(cond) > 1.5 ? shift : 0)

* The flash latches on its own generator's clock. For the held condition stage 6 and its
* termination run from a second generator whose clock stays high for hold longer, so stage 6
* amplifies for as long before the decision and EN stays on until well after it.
VCLK clk_src 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
RCLK clk_src clk 50
VCLD late_src 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p+hold} {period})
.include edges.spice
BSCK stage_src 0 v=v(held) > 0.5 ? v(late_src) : v(clk_src)
RSCK stage_src sclk 50

XFCK vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb aub_clkgen
XSCK vdd 0 sclk s1 s1b s1e s1eb s2 s2b s2e s2eb aub_clkgen
XBIAS vdd 0 ibias speed ib1 ib2 ib3 vcb vcmi aub_bias
XLAD vrefp vrefn t1 t2 t3 t4 t5 t6 t7 aub_ladder

* The ladder's decoupling needs over a microsecond to charge through the string, so its
* capacitors (returned to VREFN, which starts at 0 V) start at their final voltages
.ic v(xlad.xc1.1)=0.0625 v(xlad.xc2.1)=0.125 v(xlad.xc3.1)=0.1875 v(xlad.xc4.1)=0.25
.ic v(xlad.xc5.1)=0.3125 v(xlad.xc6.1)=0.375 v(xlad.xc7.1)=0.4375
.ic v(t1)=0.0625 v(t2)=0.125 v(t3)=0.1875 v(t4)=0.25 v(t5)=0.3125 v(t6)=0.375 v(t7)=0.4375

* Bisection of each threshold at the flash input. A block starts at the base input that
* puts stage 6's output on the nominal threshold, and each later cycle steps by
* span/2^k against the last decision of the flash comparator under test.
VWIN win 0 pulse(0 1 10n 50p 50p 4n {period})
BSTEP stepno 0 v=v(cycle) - steps*v(block)
BDEC decided 0 v=(v(sel) < 0.5 ? v(d0) : (v(sel) < 1.5 ? v(d1) : v(d2))) > 0.5*v(vdd) ? 1 : 0
CSAR sar 0 1p
BSAR 0 sar i=v(win)*(v(stepno) < 0.5 ? -v(sar)*1p/0.2n : 1p/4n*span*pow(2, -v(stepno))*(1 - 2*v(decided)))

* Stage 6 gives d = -1, 0, +1 at -3/8, 0 and +3/8 of the 1 V range, so its output
* sits on the -250, 0 and +250 mV thresholds
BINP inp_src 0 v=0.55 + 0.5*(0.375*(v(sel) - 1) + 0.5*v(sar))
BINN inn_src 0 v=0.55 - 0.5*(0.375*(v(sel) - 1) + 0.5*v(sar))
RINP inp_src inp 25
RINN inn_src inn 25

* Stand-in for stage 5's merged output switches: on in stage 6's sampling phase
XNSP inp s2 o5sp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XPSP inp s2b o5sp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XNFP inp s2 o5fp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XPFP inp s2b o5fp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XNSN inn s2 o5sn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XPSN inn s2b o5sn vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XNFN inn s2 o5fn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XPFN inn s2b o5fn vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* Termination references: the stage-6 common mode follows their midpoint
BTRP trp_src 0 v=v(vrefp) + v(moved)
BTRN trn_src 0 v=v(vrefn) + v(moved)
RTRP trp_src trefp 5
RTRN trn_src trefn 5

XS6 vdd 0 s2e s2eb s1 s1b o5sp o5sn o5fp o5fn vrefp vrefn vcm t5 t3 vcmi vcb ib3
+ o6fp o6fn o6sp o6sn hi lo aub_stage_s3
XFL vdd 0 p1eb s2 s2b o6fp o6fn o6sp o6sn trefp trefn t2 t4 t6 d0 d1 d2 aub_flash2

* Clock loads of the converter: wiring, and the gates of the other stages, since the
* EN edge against the flash's latch edge is what this bench measures
CWP1 s1 0 250f
CWP1B s1b 0 165f
CWP2 s2 0 235f
CWP2B s2b 0 165f
CWP2E s2e 0 35f
CWP2EB s2eb 0 55f
CWP1EB p1eb 0 65f

* probes (bench measurement only)
BFL vfl 0 v=v(o6sp) - v(o6sn)
BCM cm6 0 v=0.5*(v(o6sp) + v(o6sn))
BHALF half 0 v=0.5*v(vdd)

.control
* one row a decision: the schedule above, 50 ns periods from cycle 16
save v(vfl) v(cm6) v(d0) v(d1) v(d2) v(p1eb) v(half) v(sel) v(held) v(moved)
tran 10n 5.05u 0 0.5n uic
let count = 84
let vfls = vector(count)
let cms = vector(count)
let d0s = vector(count)
let d1s = vector(count)
let d2s = vector(count)
let sels = vector(count)
let helds = vector(count)
let moveds = vector(count)
let times = vector(count)
let k = 0
while k < count
  let after = (16 + k + 1)*50n - 3n
  meas tran latched when v(p1eb)=v(half) rise=1 td=$&after
  let label = latched - 20n
  let read = latched + 6n
  meas tran probe_vfl find v(vfl) at=$&latched
  meas tran probe_cm find v(cm6) at=$&latched
  meas tran probe_d0 find v(d0) at=$&read
  meas tran probe_d1 find v(d1) at=$&read
  meas tran probe_d2 find v(d2) at=$&read
  meas tran probe_sel find v(sel) at=$&label
  meas tran probe_held find v(held) at=$&label
  meas tran probe_moved find v(moved) at=$&label
  let vfls[k] = probe_vfl
  let cms[k] = probe_cm
  let d0s[k] = probe_d0
  let d1s[k] = probe_d1
  let d2s[k] = probe_d2
  let sels[k] = probe_sel
  let helds[k] = probe_held
  let moveds[k] = probe_moved
  let times[k] = latched
  let k = k + 1
end
setplot new
let time = tran1.times
setscale time
let vfl = tran1.vfls
let cm = tran1.cms
let d0 = tran1.d0s
let d1 = tran1.d1s
let d2 = tran1.d2s
let flash = tran1.sels
let held = tran1.helds
let moved = tran1.moveds
set wr_singlescale
set wr_vecnames
wrdata decisions.txt vfl cm d0 d1 d2 flash held moved
rusage traniter tranpoints accept rejected time
.endc
