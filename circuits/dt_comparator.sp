* DAPPLE-TRIP reconfigurable double-tail first stage
.subckt dt_comparator inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip din vdd vss
* input resistors: their thermal noise on the unit gates dithers the calibration counts
xrinp inp inpr vss rppd w=0.5u l=3.0u      ; 1.6 kOhm: near kT/C of the gate node, settled 2 ns after a word change
xrinn inn innr vss rppd w=0.5u l=3.0u

* tail and precharge
xtail tail clkc vss vss sg13_lv_nmos w=8u l=0.13u   ; a switch, the units set the current
xpre_p dip clkc vdd vdd sg13_lv_pmos w=1u l=0.13u   ; precharge within the 2 ns low phase
xpre_n din clkc vdd vdd sg13_lv_pmos w=1u l=0.13u

* Each unit drives its gate and drain switches from two equal local inverters, a_i to a_ib and
* a_ib to a_it. With the logic's buffer on one phase and a small inverter on the other, the
* falling dip and din kicked the weaker line further through the drain switches and left a
* nominal offset of -0.5 mV.

* Every unit gate g_i sits behind its own rppd from the switch node s_i. The unit, switch and
* resistor sizes are provisional, for the layout, until the first stage is re-sized.

* unit 0
xinv0n a0b a0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv0p a0b a0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf0n a0t a0b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf0p a0t a0b vdd vdd sg13_lv_pmos w=1u l=0.13u
xg0pn inpr a0t s0 vss sg13_lv_nmos w=2u l=0.13u      ; gate TG
xg0pp inpr a0b s0 vdd sg13_lv_pmos w=2.4u l=0.13u    ; channel charge about equal to the NMOS at 0.6 V
xg0nn innr a0b s0 vss sg13_lv_nmos w=2u l=0.13u
xg0np innr a0t s0 vdd sg13_lv_pmos w=2.4u l=0.13u
xrg0 s0 g0 vss rppd w=0.5u l=10u            ; 5.28 kOhm by the kit PCell
xu0 d0 g0 tail vss sg13_lv_nmos w=2u l=0.2u       ; W*L of 0.4 um2, W/L of 10
xd0p dip a0t d0 vss sg13_lv_nmos w=1u l=0.13u       ; keeps the unit in saturation to a lower dip
xd0n din a0b d0 vss sg13_lv_nmos w=1u l=0.13u

* unit 1
xinv1n a1b a1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv1p a1b a1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf1n a1t a1b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf1p a1t a1b vdd vdd sg13_lv_pmos w=1u l=0.13u
xg1pn inpr a1t s1 vss sg13_lv_nmos w=2u l=0.13u
xg1pp inpr a1b s1 vdd sg13_lv_pmos w=2.4u l=0.13u
xg1nn innr a1b s1 vss sg13_lv_nmos w=2u l=0.13u
xg1np innr a1t s1 vdd sg13_lv_pmos w=2.4u l=0.13u
xrg1 s1 g1 vss rppd w=0.5u l=10u
xu1 d1 g1 tail vss sg13_lv_nmos w=2u l=0.2u
xd1p dip a1t d1 vss sg13_lv_nmos w=1u l=0.13u
xd1n din a1b d1 vss sg13_lv_nmos w=1u l=0.13u

* unit 2
xinv2n a2b a2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv2p a2b a2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf2n a2t a2b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf2p a2t a2b vdd vdd sg13_lv_pmos w=1u l=0.13u
xg2pn inpr a2t s2 vss sg13_lv_nmos w=2u l=0.13u
xg2pp inpr a2b s2 vdd sg13_lv_pmos w=2.4u l=0.13u
xg2nn innr a2b s2 vss sg13_lv_nmos w=2u l=0.13u
xg2np innr a2t s2 vdd sg13_lv_pmos w=2.4u l=0.13u
xrg2 s2 g2 vss rppd w=0.5u l=10u
xu2 d2 g2 tail vss sg13_lv_nmos w=2u l=0.2u
xd2p dip a2t d2 vss sg13_lv_nmos w=1u l=0.13u
xd2n din a2b d2 vss sg13_lv_nmos w=1u l=0.13u

* unit 3
xinv3n a3b a3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv3p a3b a3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf3n a3t a3b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf3p a3t a3b vdd vdd sg13_lv_pmos w=1u l=0.13u
xg3pn inpr a3t s3 vss sg13_lv_nmos w=2u l=0.13u
xg3pp inpr a3b s3 vdd sg13_lv_pmos w=2.4u l=0.13u
xg3nn innr a3b s3 vss sg13_lv_nmos w=2u l=0.13u
xg3np innr a3t s3 vdd sg13_lv_pmos w=2.4u l=0.13u
xrg3 s3 g3 vss rppd w=0.5u l=10u
xu3 d3 g3 tail vss sg13_lv_nmos w=2u l=0.2u
xd3p dip a3t d3 vss sg13_lv_nmos w=1u l=0.13u
xd3n din a3b d3 vss sg13_lv_nmos w=1u l=0.13u

* unit 4
xinv4n a4b a4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv4p a4b a4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf4n a4t a4b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf4p a4t a4b vdd vdd sg13_lv_pmos w=1u l=0.13u
xg4pn inpr a4t s4 vss sg13_lv_nmos w=2u l=0.13u
xg4pp inpr a4b s4 vdd sg13_lv_pmos w=2.4u l=0.13u
xg4nn innr a4b s4 vss sg13_lv_nmos w=2u l=0.13u
xg4np innr a4t s4 vdd sg13_lv_pmos w=2.4u l=0.13u
xrg4 s4 g4 vss rppd w=0.5u l=10u
xu4 d4 g4 tail vss sg13_lv_nmos w=2u l=0.2u
xd4p dip a4t d4 vss sg13_lv_nmos w=1u l=0.13u
xd4n din a4b d4 vss sg13_lv_nmos w=1u l=0.13u

* unit 5
xinv5n a5b a5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv5p a5b a5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf5n a5t a5b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf5p a5t a5b vdd vdd sg13_lv_pmos w=1u l=0.13u
xg5pn inpr a5t s5 vss sg13_lv_nmos w=2u l=0.13u
xg5pp inpr a5b s5 vdd sg13_lv_pmos w=2.4u l=0.13u
xg5nn innr a5b s5 vss sg13_lv_nmos w=2u l=0.13u
xg5np innr a5t s5 vdd sg13_lv_pmos w=2.4u l=0.13u
xrg5 s5 g5 vss rppd w=0.5u l=10u
xu5 d5 g5 tail vss sg13_lv_nmos w=2u l=0.2u
xd5p dip a5t d5 vss sg13_lv_nmos w=1u l=0.13u
xd5n din a5b d5 vss sg13_lv_nmos w=1u l=0.13u

* unit 6
xinv6n a6b a6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv6p a6b a6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf6n a6t a6b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf6p a6t a6b vdd vdd sg13_lv_pmos w=1u l=0.13u
xg6pn inpr a6t s6 vss sg13_lv_nmos w=2u l=0.13u
xg6pp inpr a6b s6 vdd sg13_lv_pmos w=2.4u l=0.13u
xg6nn innr a6b s6 vss sg13_lv_nmos w=2u l=0.13u
xg6np innr a6t s6 vdd sg13_lv_pmos w=2.4u l=0.13u
xrg6 s6 g6 vss rppd w=0.5u l=10u
xu6 d6 g6 tail vss sg13_lv_nmos w=2u l=0.2u
xd6p dip a6t d6 vss sg13_lv_nmos w=1u l=0.13u
xd6n din a6b d6 vss sg13_lv_nmos w=1u l=0.13u

* unit 7
xinv7n a7b a7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv7p a7b a7 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf7n a7t a7b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf7p a7t a7b vdd vdd sg13_lv_pmos w=1u l=0.13u
xg7pn inpr a7t s7 vss sg13_lv_nmos w=2u l=0.13u
xg7pp inpr a7b s7 vdd sg13_lv_pmos w=2.4u l=0.13u
xg7nn innr a7b s7 vss sg13_lv_nmos w=2u l=0.13u
xg7np innr a7t s7 vdd sg13_lv_pmos w=2.4u l=0.13u
xrg7 s7 g7 vss rppd w=0.5u l=10u
xu7 d7 g7 tail vss sg13_lv_nmos w=2u l=0.2u
xd7p dip a7t d7 vss sg13_lv_nmos w=1u l=0.13u
xd7n din a7b d7 vss sg13_lv_nmos w=1u l=0.13u
.ends
