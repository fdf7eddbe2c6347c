* ============================================================================
* gilbert.spice        tail-less Gilbert mixer with RC arm load
* ============================================================================
.subckt gilbert vdd vss rf_p rf_n lo_p lo_n vb_rf vb_lo out_p out_n

* RF pair
XCrf_p rf_p   rf_gp  cap_cmim w=14u l=14u          $ 300 fF against about 20 fF of gate and rsil, small enough for vb_rf to charge fast
XCrf_n rf_n   rf_gn  cap_cmim w=14u l=14u          $ matches XCrf_p
XRrf_p rf_gp  vb_rf  vss rsil w=0.5u l=230u        $ 3.2 kohm, 170 MHz high-pass, half the plate load of a longer one
XRrf_n rf_gn  vb_rf  vss rsil w=0.5u l=230u        $ matches XRrf_p
* The RF devices are longer than the 0.13 um vb_rf replica. At its gate
* voltage their lower threshold holds the conversion gain within 8% over
* the corners, where a 0.13 um copy of the replica loses 23% at slow_cold.
XMrf_p tail_p rf_gp  vss vss sg13_lv_nmos w=4u l=0.27u        $ 4 um finger as in the replica, 0.14 mA, 0.34 mW per mixer
XMrf_n tail_n rf_gn  vss vss sg13_lv_nmos w=4u l=0.27u        $ matches XMrf_p

* LO inputs
XClo_p lo_p   lo_gp  cap_cmim w=8u l=8u            $ 96 fF, copied by the VCO dummy load
XClo_n lo_n   lo_gn  cap_cmim w=8u l=8u            $ 96 fF, copied by the VCO dummy load
XRlo_p lo_gp  vb_lo  vss rsil w=0.5u l=1400u       $ 20 kohm, 80 MHz high-pass
XRlo_n lo_gn  vb_lo  vss rsil w=0.5u l=1400u       $ 20 kohm, 80 MHz high-pass

* Switch quad
XMsw_a out_n  lo_gp  tail_p vss sg13_lv_nmos w=4u l=0.13u ng=4  $ 1 um fingers as in the vb_lo replica
XMsw_b out_p  lo_gn  tail_p vss sg13_lv_nmos w=4u l=0.13u ng=4  $ 1 um fingers as in the vb_lo replica
XMsw_c out_p  lo_gp  tail_n vss sg13_lv_nmos w=4u l=0.13u ng=4  $ 1 um fingers as in the vb_lo replica
XMsw_d out_n  lo_gn  tail_n vss sg13_lv_nmos w=4u l=0.13u ng=4  $ 1 um fingers as in the vb_lo replica

* Arm load
XRl_p  vdd    out_p  vss rsil w=1u l=270u          $ 1.86 kohm, gain 1.0 within 0.25 V drop at slow_hot
XRl_n  vdd    out_n  vss rsil w=1u l=270u          $ matches XRl_p
XCl_p  vdd    out_p  cap_cmim w=23.8u l=23.8u      $ 0.85 pF, filters the 4 GHz common-mode ripple
XCl_n  vdd    out_n  cap_cmim w=23.8u l=23.8u      $ matches XCl_p
XCl_d  out_p  out_n  cap_cmim w=25.6u l=25.6u      $ 0.99 pF, with XCl_p and XRl_p sets the 30 MHz pole

.ends gilbert
