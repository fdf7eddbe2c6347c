vco_start: VCO start from READY over bands, control ends and re-enables
* ============================================================================
* vco_start.sp         VCO start time from the bias's READY
* ============================================================================

.include ../spice/bias.spice

.param bit2   = 0
.param bit1   = 0
.param bit0   = 0
.param vtune  = 0.3
.param tedge  = 50p

* EN steps at their 50% points: settled, 5 ns low, settled, 50 ns low,
* settled
.param ton1   = 2n
.param toff1  = 36n
.param ton2   = 41n
.param toff2  = 67n
.param ton3   = 117n
.param tstop  = 143n

* ----------------------------------------------------------------------------
* Supply, enable and bias
* ----------------------------------------------------------------------------
Vsup   sup   0    {vdd}
* The VCO's current is read across a 1 ohm sense resistor, 4 mV when it
* runs. A 0 V source there stopped the extracted core at EN's rise under KLU.
Rsense sup   core 1
Ven    ensrc 0    pwl(0 0 {ton1-tedge/2} 0 {ton1+tedge/2} {vdd}
+                     {toff1-tedge/2} {vdd} {toff1+tedge/2} 0
+                     {ton2-tedge/2} 0 {ton2+tedge/2} {vdd}
+                     {toff2-tedge/2} {vdd} {toff2+tedge/2} 0
+                     {ton3-tedge/2} 0 {ton3+tedge/2} {vdd})
Ren    ensrc en   100

Xbias  sup 0 en nb pb mid vbrf lob vbin ready release bias

* ----------------------------------------------------------------------------
* Gate loads of the other blocks on the bias pins
* ----------------------------------------------------------------------------
* Every gate that the core hangs on nbias, pbias and vmid outside the VCO,
* with its own geometry, drains on the supply so that each sits in
* saturation as in its cell. The rx_input reference is 95 um2 and carries
* most of the nbias load.
XGnref  sup nb  0   0   sg13_lv_nmos w=9.5u l=10u        $ rx_input XMref
XGnmult sup nb  0   0   sg13_lv_nmos w=25u  l=0.5u ng=7  $ multiplier tails, squaring sources, XNV
XGnfilt sup nb  0   0   sg13_lv_nmos w=32u  l=0.5u ng=16 $ loop_filter tail and output source
XGpmult 0   pb  sup sup sg13_lv_pmos w=32u  l=0.5u ng=8  $ multiplier output sources
XGmid   sup mid 0   0   sg13_lv_nmos w=20u  l=0.5u ng=4  $ loop_filter reference input

* ----------------------------------------------------------------------------
* Control and band pins
* ----------------------------------------------------------------------------
Vtune  tunesrc 0  {vtune}
Rtune  tunesrc ctl 1k
Vb2    b2src 0    {bit2*vdd}
Rb2    b2src b2   300
Vb1    b1src 0    {bit1*vdd}
Rb1    b1src b1   300
Vb0    b0src 0    {bit0*vdd}
Rb0    b0src b0   300

* ----------------------------------------------------------------------------
* Core under test, enabled by READY as in sikloop_core
* ----------------------------------------------------------------------------
Xvco core 0 ready b2 b1 b0 ctl mid nb lo_ip lo_in lo_qp lo_qn vco_core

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

.csparam vddc   = {vdd}
.csparam ton1c  = {ton1}
.csparam toff1c = {toff1}
.csparam ton2c  = {ton2}
.csparam toff2c = {toff2}
.csparam ton3c  = {ton3}
.csparam tstopc = {tstop}

.control
save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(ready) v(sup) v(core)

* Every vector that outlives a run is made here, before the first run,
* because vectors made later belong to one run's plot and vanish with it.
* vector(n) counts up from 0, so zeros are made as vector(n)*0.
let tsearch  = 36n
let twindow  = 6n
let target   = 2000
let fband    = vector(8)*0
let ran      = vector(8)*0
let low      = 0
let high     = 7
let best     = 0
let phase    = 0
let kind     = 0
let band     = 0
let vt       = 0
let ncase    = 0
let icase    = 0
let bands    = vector(6)*0
let tons     = vector(3)
let toffs    = vector(3)
let tons[0]  = ton1c
let tons[1]  = ton2c
let tons[2]  = ton3c
let toffs[0] = toff1c
let toffs[1] = toff2c
let toffs[2] = tstopc
let worst    = 0
let sleepmax = 0

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Phase 0 finds the band nearest 2 GHz at VMID by bisection on short runs,
* as the burst bench does, and phase 1 runs the cases over the whole EN
* pattern. A run's kind is 0 for a bisection step, 1 for an end band of the
* bisection and 2 for a case. A search run lasts as long as the first
* enable, because READY comes up to 19 ns after EN and the frequency is
* read over the last 6 ns.
* The maximum step is 4 ps, as in the burst. On the extracted core at typ,
* band 2 stalled at EN's rise with a 5 ps step under KLU (timestep too
* small) and ran with 4 ps.
while phase < 2

* next run
  if phase = 0
    if high - low > 1
      let band = floor((low + high + 1)/2)
      let kind = 0
    else
      if ran[low] = 0
        let band = low
        let kind = 1
      else
        if ran[high] = 0
          let band = high
          let kind = 1
        else
          let best = low
          if abs(fband[high] - target) < abs(fband[low] - target)
            let best = high
          end
          let bands[0] = 0
          let bands[1] = 0
          let bands[2] = 7
          let bands[3] = 7
          let bands[4] = best
          let bands[5] = best
          let ncase = 4
          if best > 0 and best < 7
            let ncase = 6
          end
          let phase = 1
        end
      end
    end
  end
  if phase = 1
    if icase < ncase
      let band = bands[icase]
      let vt = 0.3
      set side = lo
      if icase - 2*floor(icase/2) = 1
        let vt = vddc - 0.3
        set side = hi
      end
      let kind = 2
    else
      let phase = 2
    end
  end

  if phase < 2
    let b2 = floor(band/4)
    let b1 = floor((band - 4*b2)/2)
    let b0 = band - 4*b2 - 2*b1
    if kind < 2
      let vt = vddc/2
    end
    alterparam bit2  = $&b2
    alterparam bit1  = $&b1
    alterparam bit0  = $&b0
    alterparam vtune = $&vt
    reset
    if kind < 2
      tran 4p $&tsearch 0 4p
    else
      tran 4p $&tstopc 0 4p
    end

* rising zero crossings of LO I (ci) and LO Q (cq), in time order
* sortorder puts the interpolated crossings first, and every other sample
* reads 1 s.
    let tv  = time
    let n   = length(tv)
    let ta  = tv[0,n-2]
    let tb  = tv[1,n-1]
    let sig = v(lo_ip) - v(lo_in)
    let sa  = sig[0,n-2]
    let sb  = sig[1,n-1]
    let up  = (sa lt 0)*(sb ge 0)
    let tup = up*(ta - sa*(tb - ta)/(sb - sa + (sb eq sa))) + (1 - up)
    let ni  = floor(mean(up)*length(up) + 0.5)
    let order = sortorder(tup)
    let ci  = vector(ni + 1)
    let k = 0
    while k < ni
      let ci[k] = tup[order[k]]
      let k = k + 1
    end
    let sig = v(lo_qp) - v(lo_qn)
    let sa  = sig[0,n-2]
    let sb  = sig[1,n-1]
    let up  = (sa lt 0)*(sb ge 0)
    let tup = up*(ta - sa*(tb - ta)/(sb - sa + (sb eq sa))) + (1 - up)
    let nq  = floor(mean(up)*length(up) + 0.5)
    let order = sortorder(tup)
    let cq  = vector(nq + 1)
    let k = 0
    while k < nq
      let cq[k] = tup[order[k]]
      let k = k + 1
    end

* frequency over the last cycles before tend, 0 with fewer than 3 crossings
    let tend = tsearch
    if kind = 2
      let tend = toffs[0]
    end
    let first = -1
    let last  = -1
    let k = 0
    while k < ni
      if ci[k] >= tend - twindow and ci[k] <= tend
        if first < 0
          let first = k
        end
        let last = k
      end
      let k = k + 1
    end
    let pfinal = 0
    let fnow   = 0
    if first >= 0 and last - first >= 2
      let pfinal = (ci[last] - ci[first])/(last - first)
      let fnow   = 1e-6/pfinal
    end

* band search
    if kind < 2
      let fband[band] = fnow
      let ran[band] = 1
      if kind = 0
        if fnow > target
          let high = band
        else
          let low = band
        end
      end
      echo "search: band $&band at VMID, $&fnow MHz"
    end

* case: start of each enable against the first enable's final period
* A cycle is good within 1% of the final period, with LO Q's rising
* crossing 70 to 110 degrees after LO I's. Start is READY's rise to the
* first cycle of the good run that lasts until EN falls. An enable without
* READY, or whose last cycle is bad, reads its whole wait.
    if kind = 2
      let caseworst = 0
      let e = 0
      while e < 3
        let ton   = tons[e]
        let toff  = toffs[e]
        let above = (v(ready) gt vddc/2)*(tv gt ton)*(tv lt toff)
        let tready = vecmin(tv*above + (1 - above))
        let start = (toff - ton)*1e9
        if tready < 1 and pfinal > 0
          let start = (toff - tready)*1e9
          let runstart = -1
          let qp = 0
          let k = 0
          while k < ni - 1
            if ci[k] >= tready and ci[k+1] <= toff
              let period = ci[k+1] - ci[k]
              while qp < nq and cq[qp] < ci[k]
                let qp = qp + 1
              end
              let lag = 1000
              if qp < nq
                let lag = 360*(cq[qp] - ci[k])/period
              end
              if abs(period/pfinal - 1) <= 0.01 and abs(lag - 90) <= 20
                if runstart < 0
                  let runstart = ci[k]
                end
              else
                let runstart = -1
              end
            end
            let k = k + 1
          end
          if runstart >= 0
            let start = (runstart - tready)*1e9
          end
        end
        let enable = e + 1
        echo -n start_b$&band
        echo -n _$side
        echo -n _en$&enable
        echo _ns = $&start
        if start > caseworst
          let caseworst = start
        end
        let e = e + 1
      end
      if caseworst > worst
        let worst = caseworst
      end
      echo -n start_b$&band
      echo -n _$side
      echo _ns = $&caseworst
      echo -n f_b$&band
      echo -n _$side
      echo _mhz = $&fnow

* VCO core current over the last 30 ns of the long sleep
      let sfrom = toffs[1] + 20n
      let sto   = tons[2] - 1n
      meas tran vsleep avg v(sup) from=$&sfrom to=$&sto
      meas tran vcoresleep avg v(core) from=$&sfrom to=$&sto
      let sleepua = (vsleep - vcoresleep)*1e6
      if sleepua > sleepmax
        let sleepmax = sleepua
      end
      let icase = icase + 1
    end
  end
end

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------
let fbest = fband[best]
echo "band_2g = $&best"
echo "f_band_2g_mhz = $&fbest"
echo "start_ns = $&worst"
echo "sleep_ua = $&sleepmax"
.endc

.end
