vco_band: VCO core band search at both control limits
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
* Where bias is a listed cell, signoff drops this copy and supplies its own.
.include ../spice/bias.spice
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
let flo     = 0*vector(8)
let fhi     = 0*vector(8)
let ran     = 0*vector(8)
let fnear   = vector(3)
let tune    = vector(2)
let tune[0] = 0.3
let tune[1] = vddc - 0.3
let dvkv    = 0.05
let best    = 0
let bestm   = -1e6
let cover   = -1e6
let margin  = 0
let kv      = 0
let kvspan  = 0
let fcentre = 0
let power   = 0
let band    = 0
let vt      = 0
let fnow    = 0
let stage   = 0
let kind    = 0
let runs    = 0
let k       = 0
let lo      = 0
let hi      = 8
let sweep   = 0
let rising  = 1
let prev    = -1
let missing = 0
let n       = 0

* ----------------------------------------------------------------------------
* Band search
* ----------------------------------------------------------------------------
* The cover margin of a band is min(1950 - f_lo, f_hi - 2050) MHz. Both
* f_lo and f_hi rise with the band, so the first term falls and the second
* rises: the margin rises up to the first band c whose f_hi - 2050 is at
* least its 1950 - f_lo and falls beyond it. The best band is therefore c
* or c - 1, and the bisection for c runs the ends of both, so the choice
* among the bands run equals the choice among all eight. When the bands
* run are out of order or one did not oscillate, that argument fails, so
* the ends of every band are run, as they are for the plots (sweep_points).
*
* stage 0  bisection for c on both control limits
* stage 1  both limits of every band not yet run
* stage 2  order check and choice of the band, no run
* stage 3  chosen band at VMID - dvkv, VMID and VMID + dvkv
* stage 4  every band at sweep_points interior voltages, for the plots
if npoints > 0
  let stage = 1
end

while stage < 5
  let runs = 0

* next band and its runs
  if stage = 4
    if sweep < 8
      let band = sweep
      let kind = 2
      let runs = npoints
    else
      let stage = 5
    end
  end
  if stage = 3
    let band = best
    let kind = 1
    let runs = 3
  end
  if stage = 2
    let rising  = 1
    let prev    = -1
    let missing = 0
    let n       = 0
    while n < 8
      if ran[n] = 0
        let missing = missing + 1
      end
      if ran[n] = 1
        if flo[n] <= 0 or fhi[n] <= 0
          let rising = 0
        end
        if prev >= 0
          if flo[n] <= flo[prev] or fhi[n] <= fhi[prev]
            let rising = 0
          end
        end
        let prev = n
      end
      let n = n + 1
    end
    if rising = 0 and missing > 0
      echo "band search: bands out of order or silent, every band runs"
      let stage = 1
    else
      let n = 0
      while n < 8
        if ran[n] = 1
          let margin = 1950 - flo[n]
          if fhi[n] - 2050 < margin
            let margin = fhi[n] - 2050
          end
          if margin > bestm
            let bestm = margin
            let best  = n
          end
        end
        let n = n + 1
      end
      let cover = bestm
      let stage = 3
    end
  end
  if stage = 1
    let band = 0
    while band < 7 and ran[band] = 1
      let band = band + 1
    end
    if ran[band] = 0
      let kind = 0
      let runs = 2
    else
      let stage = 2
    end
  end
  if stage = 0
    if lo < hi
      let band = floor((lo + hi)/2)
      let kind = 0
      let runs = 2
    else
      let stage = 2
    end
  end

* transient runs of the band
  let k = 0
  while k < runs
    if kind = 0
      let vt = tune[k]
    end
    if kind = 1
      let vt = vddc/2 + (k - 1)*dvkv
    end
    if kind = 2
      let vt = tune[0] + (k + 1)*(tune[1] - tune[0])/(npoints + 1)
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

    if kind = 0
      if k = 0
        let flo[band] = fnow
      else
        let fhi[band] = fnow
      end
    end
    if kind = 1
      let fnear[k] = fnow
      if k = 1
        let tend = tv[npts-1]
        meas tran icore avg i(Vcore) from=$&tmeas to=$&tend
        let power = icore*vddc*1e3
      end
    end
    echo "band $&band vctrl $&vt f $&fnow"
    let k = k + 1
  end

* search state after the runs
  if runs > 0
    if kind = 0
      let ran[band] = 1
      if stage = 0
        if fhi[band] - 2050 >= 1950 - flo[band]
          let hi = band
        else
          let lo = band + 1
        end
      end
    end
    if kind = 1
      let stage = 4
      if npoints <= 0
        let stage = 5
      end
    end
    if kind = 2
      let sweep = sweep + 1
    end
  end
end

let fcentre = fnear[1]
let kv      = (fnear[2] - fnear[0])/(2*dvkv)
let kvspan  = (fhi[best] - flo[best])/(vddc - 0.6)

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------
* Only the bands that ran print their limits.
let n = 0
while n < 8
  if ran[n] = 1
    let x = flo[n]
    echo "f_b{$&n}_lo_mhz = $&x"
    let x = fhi[n]
    echo "f_b{$&n}_hi_mhz = $&x"
  end
  let n = n + 1
end
echo "best_band = $&best"
echo "f_centre_mhz = $&fcentre"
echo "kv_mhz_per_v = $&kv"
echo "kv_span_mhz_per_v = $&kvspan"
echo "power_mw = $&power"
echo "cover_margin_mhz = $&cover"
.endc

.end
