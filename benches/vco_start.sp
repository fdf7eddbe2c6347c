vco_start: VCO core start-up from enable, band 0 at low control
* ============================================================================
* vco_start.sp         VCO start time after enable
* ============================================================================

.param tedge  = 50p
.param ten    = 5n
.param tstop  = 25n
.param vtune  = 0.3

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
Vsup   sup   0    {vdd}
Vcore  sup   core 0

* bias cell, enabled from the start so the operating point holds it
Xbias  sup 0 sup nb pb mid vbrf lob vbin ready release bias

* ----------------------------------------------------------------------------
* Control, band pins and enable
* ----------------------------------------------------------------------------
Vtune  tunesrc 0  {vtune}
Rtune  tunesrc ctl 1k
Rb2    b2    0    300
Rb1    b1    0    300
Rb0    b0    0    300
Ven    ensrc 0    pulse(0 {vdd} {ten} {tedge} {tedge} 1 2)
Ren    ensrc en   100

* ----------------------------------------------------------------------------
* Core under test
* ----------------------------------------------------------------------------
Xvco core 0 en b2 b1 b0 ctl mid nb lo_ip lo_in lo_qp lo_qn vco_core

* ----------------------------------------------------------------------------
* Mixer LO inputs and wiring
* ----------------------------------------------------------------------------
.subckt mixer_lo lo vss vb
XC1 lo  gate cap_cmim w=8u l=8u
XM1 vss gate vss vss sg13_lv_nmos w=4u l=0.13u
XM2 vss gate vss vss sg13_lv_nmos w=4u l=0.13u
XR1 gate vb  vss rsil w=0.5u l=1470u
Cw  lo  vss  20f
.ends mixer_lo

XLip lo_ip 0 lob mixer_lo
XLin lo_in 0 lob mixer_lo
XLqp lo_qp 0 lob mixer_lo
XLqn lo_qn 0 lob mixer_lo

.csparam tenable = {ten}
.csparam tend    = {tstop}

.tran 4p {tstop} 0 4p
.save v(lo_ip) v(lo_in) i(vcore)

.control
let tcross = vector(400)
let cswing = vector(400)
let ncross = 0
let tfinal = 0
let swing  = 0
let start  = (tend - tenable)*1e9
let found  = 0
let k      = 0

run
let vdiff = v(lo_ip) - v(lo_in)
let tv    = time
let npts  = length(tv)

* ----------------------------------------------------------------------------
* Rising crossings after enable, with the swing of the cycle each one ends
* ----------------------------------------------------------------------------
let i    = 0
let chi  = -10
let clo  = 10
while i < npts - 1
  if tv[i] >= tenable
    if vdiff[i] > chi
      let chi = vdiff[i]
    end
    if vdiff[i] < clo
      let clo = vdiff[i]
    end
    if vdiff[i] < 0 and vdiff[i+1] >= 0 and ncross < 400
      let tcross[ncross] = tv[i] - vdiff[i]*(tv[i+1] - tv[i])/(vdiff[i+1] - vdiff[i])
      let cswing[ncross] = chi - clo
      let ncross = ncross + 1
      let chi = -10
      let clo = 10
    end
  end
  let i = i + 1
end

* ----------------------------------------------------------------------------
* Final period and swing over the last 6 ns
* ----------------------------------------------------------------------------
* Fewer than six crossings leave tfinal at 0, and no cycle can then pass.
let tail = tend - 6e-9
meas tran vfmax max vdiff from=$&tail to=$&tend
meas tran vfmin min vdiff from=$&tail to=$&tend
let swing = vfmax - vfmin
if ncross >= 6
  let tfinal = (tcross[ncross-1] - tcross[ncross-5])/4
end

* ----------------------------------------------------------------------------
* First good cycle after enable
* ----------------------------------------------------------------------------
* cswing[k+1] is the swing of the cycle from tcross[k] to tcross[k+1].
let k = 0
while k < ncross - 1 and found = 0 and tfinal > 0
  let period = tcross[k+1] - tcross[k]
  if cswing[k+1] >= 0.8*swing and abs(period - tfinal) <= 0.1*tfinal
    let start = (tcross[k] - tenable)*1e9
    let found = 1
  end
  let k = k + 1
end

let fstart = 0
if tfinal > 0
  let fstart = 1e-6/tfinal
end
echo "final_mhz = $&fstart"
echo "final_swing_v = $&swing"
echo "start_ns = $&start"

* ----------------------------------------------------------------------------
* Core current in sleep
* ----------------------------------------------------------------------------
* Taken from the transient before enable, since a failed operating point
* would pass for one silently.
let sleep_from = tenable - 4e-9
let sleep_to = tenable - 0.5e-9
meas tran isleep avg i(vcore) from=$&sleep_from to=$&sleep_to
let sleep_ua = isleep*1e6
echo "sleep_ua = $&sleep_ua"
.endc

.end
