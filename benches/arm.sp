arm bench: front end, mixers and their loads as in the core, LO from the VCO core

* ============================================================================
* arm.sp        arm amplitude, poles, headroom and multiplier current in-core
* ============================================================================

* band below 0 searches for the band nearest 2 GHz in the run
.param band  = -1
.param rfamp = 0.1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* rx_input and the mixers run from their own sources, so their power reads
* apart from the rest
Vsup    vdd     0  {vdd}
Vsup_rx vdd_rx  0  {vdd}
Vsup_i  vdd_i   0  {vdd}
Vsup_q  vdd_q   0  {vdd}

* ----------------------------------------------------------------------------
* Bias from an enable step, VCO from READY
* ----------------------------------------------------------------------------
Ven     en_src  0  pulse(0 {vdd} 1n 100p 100p 1 2)
Ren     en_src  en 200
Xbias   vdd 0 en nbias pbias vmid vb_rf vb_lo vb_in ready release  bias

Vbsel   bsel    0  {band}
Vband0  b0_src  0  {vdd*max(band - 2*floor(band/2), 0)}
Vband1  b1_src  0  {vdd*max(floor(band/2) - 2*floor(band/4), 0)}
Vband2  b2_src  0  {vdd*max(floor(band/4), 0)}
Rband0  b0_src  band0  300
Rband1  b1_src  band1  300
Rband2  b2_src  band2  300

* ----------------------------------------------------------------------------
* Carrier from 50 ohm
* ----------------------------------------------------------------------------
* Off until the VCO's frequency is known. The control section then sets
* the frequency (GHz) and a phase (rad) that keeps the carrier continuous
* at each change.
Vgate   rf_gate 0  0
Vfset   fset    0  2
Vpset   pset    0  0
Brf     rfsrc   0  v = rfamp * v(rf_gate) * sin(2 * pi * v(fset) * 1e9 * time + v(pset))
Rrf     rfsrc   rfin  50
Rflip   flip    0  300

* ----------------------------------------------------------------------------
* Front end, mixers and VCO
* ----------------------------------------------------------------------------
Xmod    vdd    0  rfin flip vb_in gate_p gate_n  test_modulator
Xrx     vdd_rx 0  gate_p gate_n nbias rf_p rf_n  rx_input
Xmix_i  vdd_i  0  rf_p rf_n lo_ip lo_in vb_rf vb_lo arm_ip arm_in  gilbert
Xmix_q  vdd_q  0  rf_p rf_n lo_qp lo_qn vb_rf vb_lo arm_qp arm_qn  gilbert
Xvco    vdd    0  ready band2 band1 band0 vctrl vmid nbias lo_ip lo_in lo_qp lo_qn  vco_core

* ----------------------------------------------------------------------------
* Arm loads
* ----------------------------------------------------------------------------
* The multiplier drives the filter's summing node through a 0 V source
* that reads its current. The filter stays held, so sum sits at its core
* level and vctrl at vmid.
Xmult   vdd 0  arm_ip arm_in arm_qp arm_qn nbias pbias mult_out  multiplier
Vimult  mult_out sum  0
Xfilter vdd 0  sum sum vmid 0 nbias pbias vctrl  loop_filter

* slicer clocked at 25 Mb/s
Vclk    clk_src 0  pulse(0 {vdd} 12n 100p 100p 19.9n 40n)
Rclk    clk_src bitclk 200
Xslice  vdd 0  bitclk arm_ip arm_in data  comparator

* ----------------------------------------------------------------------------
* Wire loads, as estimated in sikloop_core
* ----------------------------------------------------------------------------
Cw_gp   gate_p  0  10f
Cw_gn   gate_n  0  10f
Cw_rfp  rf_p    0  20f
Cw_rfn  rf_n    0  20f
Cw_lip  lo_ip   0  20f
Cw_lin  lo_in   0  20f
Cw_lqp  lo_qp   0  20f
Cw_lqn  lo_qn   0  20f
Cw_aip  arm_ip  0  10f
Cw_ain  arm_in  0  10f
Cw_aqp  arm_qp  0  10f
Cw_aqn  arm_qn  0  10f
Cw_sum  sum     0  10f
Cw_ctl  vctrl   0  10f

.control
set noaskquit
save time v(lo_ip) v(lo_in) v(arm_ip) v(arm_in) v(arm_qp) v(arm_qn) v(rf_p) v(rf_n) v(rfsrc) v(vdd) i(vsup_rx) i(vsup_i) i(vsup_q) i(vimult)

* Every figure starts at -999 and keeps it when a step fails
let rx_gain        = -999
let rf_peak_mv     = -999
let load_drop_v    = -999
let power_mw       = -999
let rx_power_mw    = -999
let mixer_power_mw = -999
let lo_mhz         = -999
let on_ns          = -999
let slip_from_ns   = -999
let turn_ns        = -999
let beat_from_ns   = -999
let end_ns         = -999
let slip_mhz       = -999
let beat_mhz       = -999

* ----------------------------------------------------------------------------
* Timeline
* ----------------------------------------------------------------------------
* The VCO starts from READY about 15 ns after EN at typ and 23 ns at
* slow_hot, and runs at its final frequency some 10 ns later. A band search
* reads its first band over 33 to 41 ns and takes four more 8 ns steps,
* each read over its last 4 ns. Without a search the band is read over 65
* to 73 ns. The carrier comes on at 73 ns in both cases, as RELEASE rises
* at slow_hot, because at 41 ns the slow_hot front end had not settled
* (arm amplitude 7% low). The carrier then slips past the LO at f_slip
* for 8 ns and half a slip period, slips back as far at -f_slip, and beats
* at f_beat for 12 ns. The fits model the arms' settling, so neither waits
* for it. The slip runs both ways because the multiplier's lag reads as
* offset in a slip one way, by 0.3 uA at slow_hot.
let vdd_level = @vsup[dc]
let f_slip    = 15e6
let f_beat    = 30e6
let target    = 2e9
let search    = @vbsel[dc] lt 0
let steps     = 4*search
let t_first   = 41e-9 + 32e-9*(1 - search)
let t_on      = t_first + 8e-9*steps
let t_slip    = t_on + 8e-9
let t_turn    = t_slip + 0.5/f_slip
let t_beat    = t_turn + 0.5/f_slip
let t_stop    = t_beat + 12e-9
let t_end     = t_stop + 0.1e-9
let t_next    = t_first
let k = 0
while k le steps
  stop when time = $&t_next
  let t_next = t_next + 8e-9
  let k = k + 1
end
stop when time = $&t_turn
stop when time = $&t_beat

* bisection from band 4, as blocks::nearest_band, then the nearest of the
* last two
let fb   = vector(8)*0 - 1
let low  = 0
let high = 7
let cur  = 4
if search
  alter vband0 dc = 0
  alter vband1 dc = 0
  alter vband2 dc = $&vdd_level
end

* ----------------------------------------------------------------------------
* VCO frequency and band search
* ----------------------------------------------------------------------------
tran 1p $&t_end 0 4p
let k = 0
let f_lo = -1
while k le steps
  let now = time[length(time)-1]
  let lo = v(lo_ip) - v(lo_in)
  let span = 4e-9 + 4e-9*(k eq 0)
  let rises = 6 + 5*(k eq 0)
  let t_from = now - span
  let ta = -1
  let tb = -1
  meas tran ta when lo=0 rise=1 td=$&t_from
  meas tran tb when lo=0 rise=$&rises td=$&t_from
  if ta gt 0 and tb gt ta
    let f_lo = (rises - 1)/(tb - ta)
  else
    let f_lo = -1
  end
  if search and k lt steps
    let fb[cur] = f_lo
    if high - low gt 1
      if f_lo gt target
        let high = cur
      else
        let low = cur
      end
    end
    if high - low gt 1
      let cur = floor((low + high + 1)/2)
    else
      if fb[low] lt 0
        let cur = low
      else
        if fb[high] lt 0
          let cur = high
        else
          let cur = low
          if abs(fb[high] - target) lt abs(fb[low] - target)
            let cur = high
          end
        end
      end
    end
    let bit0 = cur - 2*floor(cur/2)
    let bit1 = floor(cur/2) - 2*floor(cur/4)
    let bit2 = floor(cur/4)
    let lv0 = vdd_level*bit0
    let lv1 = vdd_level*bit1
    let lv2 = vdd_level*bit2
    alter vband0 dc = $&lv0
    alter vband1 dc = $&lv1
    alter vband2 dc = $&lv2
  end
  let k = k + 1
  if k le steps
    resume
  end
end
if search
  echo "band = $&cur"
end
let lo_mhz = f_lo/1e6

* ----------------------------------------------------------------------------
* Slip, then beat
* ----------------------------------------------------------------------------
let f_one = (f_lo + f_slip)/1e9
alter vfset dc = $&f_one
alter vgate dc = 1
resume
let f_back = (f_lo - f_slip)/1e9
let p_back = 2*pi*(f_one - f_back)*1e9*t_turn
let p_back = p_back - 2*pi*floor(p_back/(2*pi))
alter vfset dc = $&f_back
alter vpset dc = $&p_back
resume
let f_two = (f_lo + f_beat)/1e9
let p_two = p_back + 2*pi*(f_back - f_two)*1e9*t_beat
let p_two = p_two - 2*pi*floor(p_two/(2*pi))
alter vfset dc = $&f_two
alter vpset dc = $&p_two
resume

* ----------------------------------------------------------------------------
* rx gain, headroom and power
* ----------------------------------------------------------------------------
* The amplitude the arms settle at, their poles and the multiplier's gain
* come from fits to the arms and the multiplier's current in the post
* script (benches/arm_post.tcl), which reads arm_slip.txt.
if f_lo gt 0 and time[length(time)-1] ge t_stop
  let w_rf   = 2*pi*f_one*1e9
  let t_rf   = t_slip + floor(25e-9*f_one*1e9)/(f_one*1e9)
  let rf_d   = v(rf_p) - v(rf_n)
  let rf_c   = rf_d*cos(w_rf*time)
  let rf_s   = rf_d*sin(w_rf*time)
  let src_c  = v(rfsrc)*cos(w_rf*time)
  let src_s  = v(rfsrc)*sin(w_rf*time)
  meas tran rfc    avg rf_c        from=$&t_slip to=$&t_rf
  meas tran rfs    avg rf_s        from=$&t_slip to=$&t_rf
  meas tran srcc   avg src_c       from=$&t_slip to=$&t_rf
  meas tran srcs   avg src_s       from=$&t_slip to=$&t_rf
  meas tran cm_ip  avg v(arm_ip)   from=$&t_slip to=$&t_beat
  meas tran cm_in  avg v(arm_in)   from=$&t_slip to=$&t_beat
  meas tran cm_qp  avg v(arm_qp)   from=$&t_slip to=$&t_beat
  meas tran cm_qn  avg v(arm_qn)   from=$&t_slip to=$&t_beat
  meas tran vsup   avg v(vdd)      from=$&t_slip to=$&t_beat
  meas tran isup_r avg i(vsup_rx)  from=$&t_slip to=$&t_beat
  meas tran isup_i avg i(vsup_i)   from=$&t_slip to=$&t_beat
  meas tran isup_q avg i(vsup_q)   from=$&t_slip to=$&t_beat

  let rf_peak        = 2*sqrt(rfc^2 + rfs^2)
  let rf_peak_mv     = 1000*rf_peak
  let rx_gain        = rf_peak/(2*sqrt(srcc^2 + srcs^2))
  let drop_i         = vsup - (cm_ip + cm_in)/2
  let drop_q         = vsup - (cm_qp + cm_qn)/2
  let load_drop_v    = (drop_i gt drop_q)*drop_i + (drop_i le drop_q)*drop_q
  let rx_power_mw    = -1000*vsup*isup_r
  let mixer_power_mw = -500*vsup*(isup_i + isup_q)
  let power_mw       = rx_power_mw + 2*mixer_power_mw
  let on_ns          = t_on*1e9
  let slip_from_ns   = t_slip*1e9
  let turn_ns        = t_turn*1e9
  let beat_from_ns   = t_beat*1e9
  let end_ns         = t_stop*1e9
  let slip_mhz       = f_slip/1e6
  let beat_mhz       = f_beat/1e6

  let arm_i   = v(arm_ip) - v(arm_in)
  let arm_q   = v(arm_qp) - v(arm_qn)
  let mult_ua = i(vimult)*1e6
  set wr_singlescale
  set wr_vecnames
  wrdata arm_slip.txt arm_i arm_q mult_ua
end

echo "rx_gain = $&rx_gain"
echo "rf_peak_mv = $&rf_peak_mv"
echo "load_drop_v = $&load_drop_v"
echo "power_mw = $&power_mw"
echo "rx_power_mw = $&rx_power_mw"
echo "mixer_power_mw = $&mixer_power_mw"
echo "lo_mhz = $&lo_mhz"
echo "on_ns = $&on_ns"
echo "slip_from_ns = $&slip_from_ns"
echo "turn_ns = $&turn_ns"
echo "beat_from_ns = $&beat_from_ns"
echo "end_ns = $&end_ns"
echo "slip_mhz = $&slip_mhz"
echo "beat_mhz = $&beat_mhz"
rusage all

.endc
.end
