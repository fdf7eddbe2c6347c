* ============================================================================
* vco_core.spice       quadrature current-starved ring VCO with bands
* ============================================================================

* ----------------------------------------------------------------------------
* Delay stage
* ----------------------------------------------------------------------------
* The pull-ups take their gates from the stage before (skew_p, skew_n), which
* leads the stage's own input by one stage delay. The pull-up then turns on
* early, and the ring runs about 1.5 times faster at the same rail voltage,
* which is what lets the top band reach 2 GHz at 1.08 V. The PMOS bulks sit
* on the starved rail, so the pull-up keeps its threshold when the rail drops.
.subckt vco_stage rail vss in_p in_n skew_p skew_n out_p out_n

* inverters
XP1 out_n skew_p rail rail sg13_lv_pmos w=32u l=0.13u ng=8  $ 2x the NMOS: equal edges
XN1 out_n in_p   vss  vss  sg13_lv_nmos w=16u l=0.13u ng=4  $ reaches 2.1 GHz at slow with LO load
XP2 out_p skew_n rail rail sg13_lv_pmos w=32u l=0.13u ng=8  $ as XP1
XN2 out_p in_n   vss  vss  sg13_lv_nmos w=16u l=0.13u ng=4  $ as XN1

* cross-coupled inverters
* Weaker pairs let the skewed ring fall into a second mode with little swing.
XP3 out_n out_p  rail rail sg13_lv_pmos w=6u  l=0.13u ng=2  $ 0.19 of the inverter
XN3 out_n out_p  vss  vss  sg13_lv_nmos w=4u  l=0.13u       $ 0.25 of the inverter
XP4 out_p out_n  rail rail sg13_lv_pmos w=6u  l=0.13u ng=2  $ as XP3
XN4 out_p out_n  vss  vss  sg13_lv_nmos w=4u  l=0.13u       $ as XN3

* wire estimate, for the schematic runs of the whole core
C1  out_p vss 5f
C2  out_n vss 5f
.ends vco_stage

* ----------------------------------------------------------------------------
* Mixer LO input replica
* ----------------------------------------------------------------------------
.subckt vco_lo_dummy lo vss vmid
XC1 lo   gate cap_cmim w=8u l=8u                 $ same as the mixer coupling cap
XM1 vss  gate vss vss sg13_lv_nmos w=4u l=0.13u  $ same as one mixer switch gate
XM2 vss  gate vss vss sg13_lv_nmos w=4u l=0.13u  $ second switch gate
XR1 gate vmid vss rsil w=0.5u l=1470u            $ 20 kohm, as the mixer bias
C1  lo   vss  20f                                $ same wire estimate as the LO route
.ends vco_lo_dummy

* ----------------------------------------------------------------------------
* VCO core
* ----------------------------------------------------------------------------
.subckt vco_core vdd vss en band2 band1 band0 vctrl vmid nbias lo_i_p lo_i_n lo_q_p lo_q_n

* enable inverter
XMEP   en_b   en     vdd    vdd sg13_lv_pmos w=8u    l=0.13u ng=2  $ drives the kick cap
XMEN   en_b   en     vss    vss sg13_lv_nmos w=4u    l=0.13u       $ half the PMOS

* tuning V-to-I
* Both tails and the fixed current are two bias units, so ptune carries
* about 80 uA at VMID, and XRV plus 2/gm gives about 0.3 of it per volt at
* typ. Every band current is a copy of ptune, so K_v/f0 is the same in every
* band. Below about 0.4 V XMVA runs out of headroom and only XMF remains, so
* the low end of each band falls further than K_v predicts.
* This chain runs whenever nbias does and is not gated by EN, because
* charging ptune and ntune from zero took 3 ns of the start at slow_cold.
* EN stops the band and ring currents, and nbias is off while the IP sleeps.
XMVA   ptune  vctrl  srca   vss sg13_lv_nmos w=20u   l=0.5u  ng=4  $ low Vgs, 10 um2 on vctrl as before
XMVB   vdd    vmid   srcb   vss sg13_lv_nmos w=20u   l=0.5u  ng=4  $ as XMVA
XRV    srca   srcb   vss    rsil w=0.5u l=2640u                    $ 36 kohm, sets K_v/f0
XMTA   srca   nbias  vss    vss sg13_lv_nmos w=4u    l=0.5u  ng=2  $ two units: 42 uA
XMTB   srcb   nbias  vss    vss sg13_lv_nmos w=4u    l=0.5u  ng=2  $ as XMTA
XMF    ptune  nbias  vss    vss sg13_lv_nmos w=4u    l=0.5u  ng=2  $ fixed share, floor at low vctrl

* tuned unit current
XMPT   ptune  ptune  vdd    vdd sg13_lv_pmos w=20u   l=0.5u  ng=4  $ diode at 4 uA/um
XMPM   ntune  ptune  vdd    vdd sg13_lv_pmos w=20u   l=0.5u  ng=4  $ 1:1 into ntune
XMNT   ntune  ntune  vss    vss sg13_lv_nmos w=8u    l=0.5u  ng=2  $ same density as nbias

* band current
* The switches are L = 0.5 um, because at L = 0.13 um their threshold at
* slow_cold leaves them almost off with the source at pctl.
XMB0   dactop ntune  vss    vss sg13_lv_nmos w=6.8u  l=0.5u  ng=2  $ 4.5 units: band 0 covers at fast_cold
XMB1   dac0   ntune  vss    vss sg13_lv_nmos w=3.93u l=0.5u        $ 2.6 units: band 7 covers at slow_cold
XMS1   dactop band0  dac0   vss sg13_lv_nmos w=5u    l=0.5u        $ switch, low drop at slow_cold
XMB2   dac1   ntune  vss    vss sg13_lv_nmos w=7.85u l=0.5u  ng=2  $ two steps
XMS2   dactop band1  dac1   vss sg13_lv_nmos w=10u   l=0.5u  ng=2  $ switch, low drop at slow_cold
XMB3   dac2   ntune  vss    vss sg13_lv_nmos w=15.7u l=0.5u  ng=4  $ four steps
XMS3   dactop band2  dac2   vss sg13_lv_nmos w=20u   l=0.5u  ng=4  $ switch, low drop at slow_cold
XMED   pctl   en     dactop vss sg13_lv_nmos w=20u   l=0.5u  ng=4  $ enable, low drop at band 7

* control diode and rail sources
* The kick cap pulls pctl most of the way to its operating point when
* enable rises, because the diode current alone would take several ns to
* discharge the rail source gates.
XMD    pctl   pctl   vdd    vdd sg13_lv_pmos w=24u   l=0.13u ng=5  $ 1:26.7 to the rail
XCK    pctl   en_b   cap_cmim w=20u l=20u                          $ 0.60 pF: lands band 0 at 0.3 V on its final pctl at slow_cold
XMDO   pctl   en     vdd    vdd sg13_lv_pmos w=2u    l=0.13u       $ holds the sources off in sleep
XMR1   rail   pctl   vdd    vdd sg13_lv_pmos w=160u  l=0.13u ng=32 $ one per stage, 5u fingers
XMR2   rail   pctl   vdd    vdd sg13_lv_pmos w=160u  l=0.13u ng=32 $ as XMR1
XMR3   rail   pctl   vdd    vdd sg13_lv_pmos w=160u  l=0.13u ng=32 $ as XMR1
XMR4   rail   pctl   vdd    vdd sg13_lv_pmos w=160u  l=0.13u ng=32 $ as XMR1

* ring, swapped at the closure
X1 rail vss ring4_n ring4_p lo_q_n  lo_q_p  lo_i_p  lo_i_n  vco_stage
X2 rail vss lo_i_p  lo_i_n  ring4_n ring4_p ring2_p ring2_n vco_stage
X3 rail vss ring2_p ring2_n lo_i_p  lo_i_n  lo_q_p  lo_q_n  vco_stage
X4 rail vss lo_q_p  lo_q_n  ring2_p ring2_n ring4_p ring4_n vco_stage

* set state in sleep
XMSP   lo_i_p en     vdd    vdd sg13_lv_pmos w=1u    l=0.13u       $ minimum load on the LO
XMSN   lo_i_n en_b   vss    vss sg13_lv_nmos w=1u    l=0.13u       $ minimum load on the LO

* dummy LO loads
XD1 ring2_p vss vmid vco_lo_dummy
XD2 ring2_n vss vmid vco_lo_dummy
XD3 ring4_p vss vmid vco_lo_dummy
XD4 ring4_n vss vmid vco_lo_dummy
.ends vco_core
