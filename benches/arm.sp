arm bench: front end and both mixers from the 50 ohm source

* ============================================================================
* arm.sp        front-end gain, arm amplitude, pole and headroom
* ============================================================================

.param frf   = 2e9
.param rfamp = 0.1
.param phi   = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* rx_input and the mixers run from their own sources, so their power reads
* apart from the bias and the modulator's inverters
Vsup    vdd     0  {vdd}
Vsup_rx vdd_rx  0  {vdd}
Vsup_i  vdd_i   0  {vdd}
Vsup_q  vdd_q   0  {vdd}

* ----------------------------------------------------------------------------
* Bias, enabled from the start
* ----------------------------------------------------------------------------
Xbias   vdd 0 vdd nbias pbias vmid vb_rf vb_lo vb_in ready release  bias

* ----------------------------------------------------------------------------
* RF source, 50 ohm, and FLIP through a resistor
* ----------------------------------------------------------------------------
Vrf     rfsrc   0  sin(0 {rfamp} {frf} 0 0 {phi})
Rrf     rfsrc   rfin  50
Vflip   flipsrc 0  0
Rflip   flipsrc flip  10k

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------
Xmod    vdd    0  rfin flip vb_in gate_p gate_n  test_modulator
Xrx     vdd_rx 0  gate_p gate_n nbias rf_p rf_n  rx_input

* ----------------------------------------------------------------------------
* Quadrature LO, 50 ps edges through 200 ohm
* ----------------------------------------------------------------------------
Vlo_ip  los_ip  0  pulse(0.05 {vdd-0.05} 350p 50p 50p 200p 500p)
Vlo_in  los_in  0  pulse(0.05 {vdd-0.05} 100p 50p 50p 200p 500p)
Vlo_qp  los_qp  0  pulse(0.05 {vdd-0.05} 475p 50p 50p 200p 500p)
Vlo_qn  los_qn  0  pulse(0.05 {vdd-0.05} 225p 50p 50p 200p 500p)
Rlo_ip  los_ip  lo_ip  200
Rlo_in  los_in  lo_in  200
Rlo_qp  los_qp  lo_qp  200
Rlo_qn  los_qn  lo_qn  200

* ----------------------------------------------------------------------------
* Mixers
* ----------------------------------------------------------------------------
Xmix_i  vdd_i  0  rf_p rf_n lo_ip lo_in vb_rf vb_lo arm_ip arm_in  gilbert
Xmix_q  vdd_q  0  rf_p rf_n lo_qp lo_qn vb_rf vb_lo arm_qp arm_qn  gilbert

* ----------------------------------------------------------------------------
* Arm loads
* ----------------------------------------------------------------------------
* multiplier gates
Cmul_ip arm_ip  0  30f
Cmul_in arm_in  0  30f
Cmul_qp arm_qp  0  30f
Cmul_qn arm_qn  0  30f

* comparator input network and gate, as in the comparator cell, which the
* loop_gain bench that runs this deck does not list
XRcmp_p arm_ip   cmp_gp  0  rsil w=0.5u l=1460u
XRcmp_n arm_in   cmp_gn  0  rsil w=0.5u l=1460u
XCcmp_p cmp_gp   0  cap_cmim w=18.3u l=18.3u
XCcmp_n cmp_gn   0  cap_cmim w=18.3u l=18.3u
Cgat_p  cmp_gp   0  20f
Cgat_n  cmp_gn   0  20f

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

.control
set noaskquit
save time v(rfsrc) v(arm_ip) v(arm_in) v(arm_qp) v(arm_qn) v(rf_p) v(rf_n) v(vdd) i(vsup_rx) i(vsup_i) i(vsup_q)

* Every figure starts at -999 and keeps it when its run fails, so one
* failed transient does not void the others.
let arm_mv         = -999
let rx_gain        = -999
let conv_gain      = -999
let load_drop_v    = -999
let power_mw       = -999
let rx_power_mw    = -999
let mixer_power_mw = -999
let arm_pole_mhz   = -999
let arm_pole_i_mhz = -999
let rf_peak = 0
let arm_peak = 0

* The 2 GHz components are taken over 60 to 70 ns, a whole number of
* periods. The comparator's input network adds a slow tail to the I arm's
* settling, which still takes 1% off the amplitude at 50 ns at slow_hot.
let w_rf = 2*pi*2e9

* ----------------------------------------------------------------------------
* Arm vector, rx gain, headroom and power
* ----------------------------------------------------------------------------
tran 1p 70n 0 4p
if time[length(time)-1] ge 69.9e-9
  let arm_i  = v(arm_ip) - v(arm_in)
  let arm_q  = v(arm_qp) - v(arm_qn)
  let rf_d   = v(rf_p) - v(rf_n)
  let rf_c   = rf_d*cos(w_rf*time)
  let rf_s   = rf_d*sin(w_rf*time)
  let src_c  = v(rfsrc)*cos(w_rf*time)
  let src_s  = v(rfsrc)*sin(w_rf*time)
  meas tran iarm   avg arm_i       from=60n to=70n
  meas tran qarm   avg arm_q       from=60n to=70n
  meas tran rfc    avg rf_c        from=60n to=70n
  meas tran rfs    avg rf_s        from=60n to=70n
  meas tran srcc   avg src_c       from=60n to=70n
  meas tran srcs   avg src_s       from=60n to=70n
  meas tran cm_ip  avg v(arm_ip)   from=60n to=70n
  meas tran cm_in  avg v(arm_in)   from=60n to=70n
  meas tran cm_qp  avg v(arm_qp)   from=60n to=70n
  meas tran cm_qn  avg v(arm_qn)   from=60n to=70n
  meas tran vsup   avg v(vdd)      from=60n to=70n
  meas tran isup_r avg i(vsup_rx)  from=60n to=70n
  meas tran isup_i avg i(vsup_i)   from=60n to=70n
  meas tran isup_q avg i(vsup_q)   from=60n to=70n

  let arm_peak       = sqrt(iarm^2 + qarm^2)
  let rf_peak        = 2*sqrt(rfc^2 + rfs^2)
  let arm_mv         = 1000*arm_peak
  let rx_gain        = rf_peak/(2*sqrt(srcc^2 + srcs^2))
  let conv_gain      = arm_peak/rf_peak
  let drop_i         = vsup - (cm_ip + cm_in)/2
  let drop_q         = vsup - (cm_qp + cm_qn)/2
  let load_drop_v    = (drop_i gt drop_q)*drop_i + (drop_i le drop_q)*drop_q
  let rx_power_mw    = -1000*vsup*isup_r
  let mixer_power_mw = -500*vsup*(isup_i + isup_q)
  let power_mw       = rx_power_mw + 2*mixer_power_mw
end
set arm_dc = "$&arm_peak"

* ----------------------------------------------------------------------------
* Arm pole from a 30 MHz beat
* ----------------------------------------------------------------------------
* Each arm's RMS over half a beat period, which holds a whole period of
* the squared beat, against the settled amplitude gives its single-pole
* corner. The loop's pole is the Q arm's. The I arm also carries the
* comparator's input network and is printed apart.
alterparam frf = 2.03e9
reset
tran 1p 71n 0 4p
if time[length(time)-1] ge 70.9e-9
  let arm_i2 = (v(arm_ip) - v(arm_in))^2
  let arm_q2 = (v(arm_qp) - v(arm_qn))^2
  meas tran beat_i2 avg arm_i2 from=54n to=70.667n
  meas tran beat_q2 avg arm_q2 from=54n to=70.667n
  let beat_i = sqrt(2*beat_i2)
  let beat_q = sqrt(2*beat_q2)
  if $arm_dc gt beat_q
    let attn_q = $arm_dc/beat_q
    let arm_pole_mhz = 30/sqrt(attn_q^2 - 1)
  end
  if $arm_dc gt beat_i
    let attn_i = $arm_dc/beat_i
    let arm_pole_i_mhz = 30/sqrt(attn_i^2 - 1)
  end
end

echo "arm_mv = $&arm_mv"
echo "rx_gain = $&rx_gain"
echo "conv_gain = $&conv_gain"
echo "load_drop_v = $&load_drop_v"
echo "power_mw = $&power_mw"
echo "rx_power_mw = $&rx_power_mw"
echo "mixer_power_mw = $&mixer_power_mw"
echo "arm_pole_mhz = $&arm_pole_mhz"
echo "arm_pole_i_mhz = $&arm_pole_i_mhz"

.endc
.end
