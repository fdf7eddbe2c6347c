* ============================================================================
* rx_input.spice        degenerated input pair with replica tail
* ============================================================================

.subckt rx_input vdd vss in_p in_n nbias out_p out_n

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
* The reference device is long, so its threshold sits below that of the
* 0.5 um nbias diode and its current rises where nbias alone would fall at
* slow_cold.
XMref   ref     nbias   vss     vss  sg13_lv_nmos w=9.5u l=10u        $ 14 uA at typical, 16 uA at slow_cold
XMrefp  ref     ref     vdd     vdd  sg13_lv_pmos w=4u   l=0.5u       $ diode, 3.5 uA/um keeps ref above 0.4 V at 1.08 V

* input level
* Two reference units per input return through the test modulator's 2 kohm
* to vb_in and lift both gates by about 0.14 V, of which 0.08 V is vb_in
* itself. The tail gains that much headroom at 1.08 V, and the modulator's
* pmos switches gain overdrive, which halves their loss spread at 2 GHz.
XMlift_p in_p   ref     vdd     vdd  sg13_lv_pmos w=8u   l=0.5u ng=2  $ two units into in_p
XMlift_n in_n   ref     vdd     vdd  sg13_lv_pmos w=8u   l=0.5u ng=2  $ matches XMlift_p

* tail replica
* One pair finger over one tail finger sets the tail gate, so the tail
* carries the replica's current even where it runs in triode at slow_cold.
XMrep_p tgate   ref     vdd     vdd  sg13_lv_pmos w=20u  l=0.5u ng=5  $ five units, the current of one pair finger
XMrep_n tgate   ref     vdd     vdd  sg13_lv_pmos w=20u  l=0.5u ng=5  $ matches XMrep_p
XMrpp   tgate   in_p    rsrc_p  vss  sg13_lv_nmos w=2u   l=0.13u      $ one pair finger, gate on the input
XMrpn   tgate   in_n    rsrc_n  vss  sg13_lv_nmos w=2u   l=0.13u      $ matches XMrpp, one on each input for symmetry
XMrtp   rsrc_p  tgate   vss     vss  sg13_lv_nmos w=8u   l=0.5u       $ one tail finger
XMrtn   rsrc_n  tgate   vss     vss  sg13_lv_nmos w=8u   l=0.5u       $ matches XMrtp

* ----------------------------------------------------------------------------
* Pair
* ----------------------------------------------------------------------------
XM1     out_n   in_p    src_p   vss  sg13_lv_nmos w=24u  l=0.13u ng=12 $ 12 replica fingers, 0.86 mA; small for a low modulator load
XM2     out_p   in_n    src_n   vss  sg13_lv_nmos w=24u  l=0.13u ng=12 $ matches XM1
XMt1    src_p   tgate   vss     vss  sg13_lv_nmos w=96u  l=0.5u  ng=12 $ 12 replica tail fingers
XMt2    src_n   tgate   vss     vss  sg13_lv_nmos w=96u  l=0.5u  ng=12 $ matches XMt1

* degeneration
* RS sets the gain as a ratio to RL. CS puts a zero near 1 GHz that moves
* down with rsil, so the peaking at 2 GHz grows at slow_hot, where the
* modulator and the mixers lose most.
XRs     src_p   src_n   vss     rsil w=2u   l=47.4u                   $ 170 ohm, gm.RS/2 about 0.6
XCs     src_p   src_n   cap_cmim w=24.6u l=24.6u                      $ 0.91 pF, zero at 1 GHz with XRs

* loads
XRL1    vdd     out_n   vss     rsil w=2u   l=168u                    $ 580 ohm, 0.47 V drop at typical
XRL2    vdd     out_p   vss     rsil w=2u   l=168u                    $ matches XRL1

.ends rx_input
