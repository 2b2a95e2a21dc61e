* Retiming flip-flop testbench
.include header.spice
.include cells.spice
.options method=trap

* set the stimulus timing, changed by the control loop
.param x=60p dinit=0 hold=0 tck=20p te=20p tcl=2n tfirst=60p tedge=130p
.param sign=0 off=0
.param tfall={tedge + max(off, 0) + 25p}
.param td1={sign ? tedge + off - te/2 : (hold ? tfirst + 20p : tedge - x - te/2)}
.param td2={sign ? tfall - te/2 : (hold ? tedge + x - te/2 : tedge + 300p)}
.param tc4={sign ? tfall - tck/2 : tedge + 70p}

VDD VDD 0 {vdd}
VSS VSS 0 0

* clock a loading edge at tfirst and the edge under test at tedge
VCK CKS 0 PWL(0 0 {tfirst - tck/2} 0 {tfirst + tck/2} {vdd} {tfirst + tck/2 + 20p} {vdd}
+ {tfirst + 3*tck/2 + 20p} 0 {tedge - tck/2} 0 {tedge + tck/2} {vdd} {tc4} {vdd} {tc4 + tck} 0)
RCK CKS CK 100

* move D once or twice around the clock edge
VD DS 0 PWL(0 {vdd*dinit} {td1} {vdd*dinit} {td1 + te} {vdd*(1 - dinit)}
+ {td2} {vdd*(1 - dinit)} {td2 + te} {vdd*dinit})
RD DS D 100

* pulse the clear low after the operating point, and again at tcl
* The clear is held high at time zero because the ff operating point does not converge with it low.
VRN RNS 0 PWL(0 {vdd} 1p {vdd} 2p 0 10p 0 30p {vdd} {tcl} {vdd} {tcl + 20p} 0)
RRN RNS RN 100

* load Q with two flops and QB with one
xdut D CK RN Q QB VDD VSS kielo_rtflop
xload1 Q VSS VDD L1 L1B VDD VSS kielo_rtflop
xload2 Q VSS VDD L2 L2B VDD VSS kielo_rtflop
xload3 QB VSS VDD L3 L3B VDD VSS kielo_rtflop

* mirror the flop for the sign pair, loaded the same way
xpair CK D RN QP QPB VDD VSS kielo_rtflop
xload4 QP VSS VDD L4 L4B VDD VSS kielo_rtflop
xload5 QP VSS VDD L5 L5B VDD VSS kielo_rtflop
xload6 QPB VSS VDD L6 L6B VDD VSS kielo_rtflop

.control
set noaskquit
let tstop = 230e-12
let tslow = 430e-12

* bisect the setup and hold offsets
echo "searching setup and hold"
foreach case 0 1 2 3
  let casenum = $case
  let dinit = (casenum eq 1) | (casenum eq 3)
  let holdcase = casenum gt 1
  alterparam dinit = $&dinit
  alterparam hold = $&holdcase
  let lo = -40e-12
  let hi = 60e-12
  let step = 0
  while step lt 8
    let mid = (lo + hi) / 2
    alterparam x = $&mid
    reset
    tran 0.5p $&tstop
    let half = v(vdd)[0] / 2
    let qend = v(q)[length(v(q)) - 1]
    let good = ((dinit eq 0) & (qend gt half)) | ((dinit eq 1) & (qend lt half))
    if good
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let offset_ps = hi * 1e12
  if casenum eq 0
    echo "setup_rise_ps = $&offset_ps"
  end
  if casenum eq 1
    echo "setup_fall_ps = $&offset_ps"
  end
  if casenum eq 2
    echo "hold_rise_ps = $&offset_ps"
  end
  if casenum eq 3
    echo "hold_fall_ps = $&offset_ps"
  end
end

* measure clock-to-Q with sharp clock edges
echo "measuring clock-to-Q"
alterparam hold = 0
alterparam x = 60p
alterparam dinit = 0
reset
tran 0.5p $&tstop
let half = v(vdd)[0] / 2
meas tran tcq_rise trig v(ck) val=$&half rise=2 targ v(q) val=$&half rise=1
let tcq_rise_ps = tcq_rise * 1e12
print tcq_rise_ps
alterparam dinit = 1
reset
tran 0.5p $&tstop
let half = v(vdd)[0] / 2
meas tran tcq_fall trig v(ck) val=$&half rise=2 targ v(q) val=$&half fall=1
let tcq_fall_ps = tcq_fall * 1e12
print tcq_fall_ps

* repeat with a tap-like 100 ps clock edge
alterparam tck = 100p
alterparam tedge = 330p
alterparam dinit = 0
reset
tran 0.5p $&tslow
let half = v(vdd)[0] / 2
meas tran tcq_slow_rise trig v(ck) val=$&half rise=2 targ v(q) val=$&half rise=1
let tcq_slow_rise_ps = tcq_slow_rise * 1e12
print tcq_slow_rise_ps
alterparam dinit = 1
reset
tran 0.5p $&tslow
let half = v(vdd)[0] / 2
meas tran tcq_slow_fall trig v(ck) val=$&half rise=2 targ v(q) val=$&half fall=1
let tcq_slow_fall_ps = tcq_slow_fall * 1e12
print tcq_slow_fall_ps
alterparam tck = 20p
alterparam tedge = 130p

* clear a set flop and hold it through a clock edge
echo "checking the clear"
alterparam dinit = 1
alterparam x = -100p
alterparam tcl = 90p
reset
tran 0.5p $&tstop
let half = v(vdd)[0] / 2
meas tran clear_q trig v(rn) val=$&half fall=2 targ v(q) val=$&half fall=last
let clear_q_ps = clear_q * 1e12
let clear_held = (v(q)[length(v(q)) - 1] lt half) & (v(qb)[length(v(qb)) - 1] gt half)
print clear_q_ps
print clear_held
alterparam tcl = 2n

* sweep the sign pair across the UP to DN offset
echo "sweeping the sign pair"
alterparam sign = 1
alterparam dinit = 0
alterparam tck = 10p
alterparam te = 10p
foreach offset -10 -8 -6 -4 -3 -2 -1 0 1 2 3 4 6 8 10
  let offv = $offset * 1e-12
  alterparam off = $&offv
  reset
  tran 0.5p $&tstop
  let half = v(vdd)[0] / 2
  let late = v(q)[length(v(q)) - 1] gt half
  let early = v(qp)[length(v(qp)) - 1] gt half
  echo "sign_offset_ps = $offset late = $&late early = $&early"
end
.endc
.end
