* ============================================================================
* comparator.spice        StrongARM slicer with SR output latch
* ============================================================================

.subckt comparator vdd vss clk in_p in_n data

* input isolation
* Each input reaches the latch through 20 kohm and 0.5 pF. The charge that
* the latch kicks back at a clock edge lands on the local capacitor and
* reaches the arm filter spread over 10 ns, where the bare latch moved the
* arm by 18 mV. The small capacitor keeps the load on the I arm's 30 MHz
* pole low.
XRI_p in_p gate_p vss rsil w=0.5u l=1460u                    $ 20 kohm, 10 ns with XCI_p
XRI_n in_n gate_n vss rsil w=0.5u l=1460u                    $ matches XRI_p
XCI_p gate_p vss cap_cmim w=18.3u l=18.3u                    $ 0.5 pF, takes the kicked charge at about 35 mV
XCI_n gate_n vss cap_cmim w=18.3u l=18.3u                    $ matches XCI_p

* StrongARM latch, evaluates with clk high
XMT   tail clk vss vss sg13_lv_nmos w=4u l=0.13u             $ fast evaluation, draws current only while deciding
XM1   node_p gate_p tail vss sg13_lv_nmos w=8u l=0.3u ng=2   $ 2.4 um2 per side: about 3 mV offset (1 sigma)
XM2   node_n gate_n tail vss sg13_lv_nmos w=8u l=0.3u ng=2   $ matches XM1
XM3   out_n out_p node_p vss sg13_lv_nmos w=2u l=0.13u       $ regenerative pair
XM4   out_p out_n node_n vss sg13_lv_nmos w=2u l=0.13u       $ matches XM3
XM5   out_n out_p vdd vdd sg13_lv_pmos w=2u l=0.13u          $ regenerative pair
XM6   out_p out_n vdd vdd sg13_lv_pmos w=2u l=0.13u          $ matches XM5
XP1   out_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u            $ reset of the outputs
XP2   out_p clk vdd vdd sg13_lv_pmos w=1u l=0.13u            $ matches XP1
XP3   node_p clk vdd vdd sg13_lv_pmos w=1u l=0.13u           $ reset of the inner nodes, no memory between bits
XP4   node_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u           $ matches XP3

* output inverters
* Equal, state-free loads on out_p and out_n. A latch hung on them directly
* loads the two sides by its own state and gives several mV of hysteresis.
XIP1  set   out_n vdd vdd sg13_lv_pmos w=1u l=0.13u        $ minimum inverter
XIP2  set   out_n vss vss sg13_lv_nmos w=0.5u l=0.13u      $ half the PMOS
XIN1  reset out_p vdd vdd sg13_lv_pmos w=1u l=0.13u        $ matches XIP1
XIN2  reset out_p vss vss sg13_lv_nmos w=0.5u l=0.13u      $ matches XIP2

* SR latch, NOR pair
XSA1  mid_a reset vdd vdd sg13_lv_pmos w=2u l=0.13u        $ two PMOS in series, twice the width
XSA2  set_q reset_q mid_a vdd sg13_lv_pmos w=2u l=0.13u    $ series PMOS
XSA3  set_q reset vss vss sg13_lv_nmos w=0.5u l=0.13u      $ minimum NOR
XSA4  set_q reset_q vss vss sg13_lv_nmos w=0.5u l=0.13u    $ minimum NOR
XSB1  mid_b set vdd vdd sg13_lv_pmos w=2u l=0.13u          $ matches XSA1
XSB2  reset_q set_q mid_b vdd sg13_lv_pmos w=2u l=0.13u    $ matches XSA2
XSB3  reset_q set vss vss sg13_lv_nmos w=0.5u l=0.13u      $ matches XSA3
XSB4  reset_q set_q vss vss sg13_lv_nmos w=0.5u l=0.13u    $ matches XSA4

* output buffer
XB1   data_b set_q vdd vdd sg13_lv_pmos w=1u l=0.13u         $ small first stage, light latch load
XB2   data_b set_q vss vss sg13_lv_nmos w=0.5u l=0.13u       $ half the PMOS
XB3   data data_b vdd vdd sg13_lv_pmos w=4u l=0.13u          $ drives the DATA pin and its wire
XB4   data data_b vss vss sg13_lv_nmos w=2u l=0.13u          $ half the PMOS

.ends comparator
