vco_band: VCO core band sweep at both control limits
* ============================================================================
* vco_band.sp          band frequencies, tuning gain and core power
* ============================================================================

.param bit2     = 0
.param bit1     = 0
.param bit0     = 0
.param vtune    = 0.3
.param tedge    = 50p
.param ten      = 0.2n
.param tstop    = 20n
.param tsettle  = 12n
.param sweep_points = 0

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
Vb2    b2src 0    {bit2*vdd}
Rb2    b2src b2   300
Vb1    b1src 0    {bit1*vdd}
Rb1    b1src b1   300
Vb0    b0src 0    {bit0*vdd}
Rb0    b0src b0   300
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

.csparam vddc = {vdd}
* At slow_cold, band 7 with vctrl at 0.59 V ran for about 10 ns after
* enable in a slower mode before it settled, so the count starts at 12 ns.
.csparam tmeas = {tsettle}
.csparam npoints = {sweep_points}

.tran 4p {tstop} 0 4p
.save v(lo_ip) v(lo_in) i(Vcore)

.control
* Every result vector is made here, before the first run, because vectors
* made later belong to one run's plot and vanish with it.
let flo     = vector(8)
let fhi     = vector(8)
let fnear   = vector(3)
let tune    = vector(2)
let tune[0] = 0.3
let tune[1] = vddc - 0.3
let dvkv    = 0.05
let best    = 0
let bestm   = -1e6
let cover   = -1e6
let kv      = 0
let kvspan  = 0
let fcentre = 0
let power   = 0
let band    = 0
let side    = 0
let vt      = 0
let fnow    = 0
let job     = 0
let jobs    = 19 + 8*npoints
let n       = 0

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Jobs 0 to 15 are each band at both control limits. Jobs 16 to 18 are the
* chosen band at VMID - dvkv, VMID and VMID + dvkv. With sweep_points above
* 0, the jobs after them run every band at that many control voltages
* evenly spaced between the limits, for the plots only.
while job < jobs
  if job < 16
    let band = floor(job/2)
    let side = job - 2*band
    let vt   = tune[side]
  end
  if job >= 19
    let band = floor((job - 19)/npoints)
    let vt   = tune[0] + (job - 19 - band*npoints + 1)*(tune[1] - tune[0])/(npoints + 1)
  end
  if job >= 16 and job < 19
    if job = 16
      let n = 0
      while n < 8
        let margin = 1950 - flo[n]
        if fhi[n] - 2050 < margin
          let margin = fhi[n] - 2050
        end
        if margin > bestm
          let bestm = margin
          let best  = n
        end
        let n = n + 1
      end
      let cover = bestm
    end
    let band = best
    let vt   = vddc/2 + (job - 17)*dvkv
  end
  let bit2 = floor(band/4)
  let bit1 = floor((band - 4*bit2)/2)
  let bit0 = band - 4*bit2 - 2*bit1
  alterparam bit2  = $&bit2
  alterparam bit1  = $&bit1
  alterparam bit0  = $&bit0
  alterparam vtune = $&vt
  reset
  run

* rising zero crossings of the LO I pair after start-up
* A run without three crossings or with under 0.2 V of swing reads 0 MHz.
  let vdiff  = v(lo_ip) - v(lo_in)
  let tv     = time
  let npts   = length(tv)
  let i      = 0
  let ncross = 0
  let tfirst = 0
  let tlast  = 0
  let vhi    = -10
  let vlo    = 10
  while i < npts - 1
    if tv[i] >= tmeas
      if vdiff[i] > vhi
        let vhi = vdiff[i]
      end
      if vdiff[i] < vlo
        let vlo = vdiff[i]
      end
      if vdiff[i] < 0 and vdiff[i+1] >= 0
        let tc = tv[i] - vdiff[i]*(tv[i+1] - tv[i])/(vdiff[i+1] - vdiff[i])
        if ncross = 0
          let tfirst = tc
        end
        let tlast  = tc
        let ncross = ncross + 1
      end
    end
    let i = i + 1
  end
  let fnow = 0
  if ncross >= 3 and vhi - vlo > 0.2
    let fnow = (ncross - 1)/(tlast - tfirst)/1e6
  end

  if job < 16
    if side = 0
      let flo[band] = fnow
    else
      let fhi[band] = fnow
    end
  end
  if job >= 16 and job < 19
    let fnear[job - 16] = fnow
  end
  if job = 17
    let tend = tv[npts-1]
    meas tran icore avg i(Vcore) from=$&tmeas to=$&tend
    let power = icore*vddc*1e3
  end
  echo "band $&band vctrl $&vt f $&fnow"
  let job = job + 1
end

let fcentre = fnear[1]
let kv      = (fnear[2] - fnear[0])/(2*dvkv)
let kvspan  = (fhi[best] - flo[best])/(vddc - 0.6)

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------
let x = flo[0]
echo "f_b0_lo_mhz = $&x"
let x = fhi[0]
echo "f_b0_hi_mhz = $&x"
let x = flo[1]
echo "f_b1_lo_mhz = $&x"
let x = fhi[1]
echo "f_b1_hi_mhz = $&x"
let x = flo[2]
echo "f_b2_lo_mhz = $&x"
let x = fhi[2]
echo "f_b2_hi_mhz = $&x"
let x = flo[3]
echo "f_b3_lo_mhz = $&x"
let x = fhi[3]
echo "f_b3_hi_mhz = $&x"
let x = flo[4]
echo "f_b4_lo_mhz = $&x"
let x = fhi[4]
echo "f_b4_hi_mhz = $&x"
let x = flo[5]
echo "f_b5_lo_mhz = $&x"
let x = fhi[5]
echo "f_b5_hi_mhz = $&x"
let x = flo[6]
echo "f_b6_lo_mhz = $&x"
let x = fhi[6]
echo "f_b6_hi_mhz = $&x"
let x = flo[7]
echo "f_b7_lo_mhz = $&x"
let x = fhi[7]
echo "f_b7_hi_mhz = $&x"
echo "best_band = $&best"
echo "f_centre_mhz = $&fcentre"
echo "kv_mhz_per_v = $&kv"
echo "kv_span_mhz_per_v = $&kvspan"
echo "power_mw = $&power"
echo "cover_margin_mhz = $&cover"
.endc

.end
