* DAPPLE-TRIP reconfigurable double-tail first stage
.subckt dt_comparator inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip din vdd vss
* tail and precharge
xtail tail clkc vss vss sg13_lv_nmos w=16u l=0.13u  ; a switch, the units set the current; 8 um cost 11 ps at slow_cold on the drawn tail wiring
xpre_p dip clkc vdd vdd sg13_lv_pmos w=1u l=0.13u   ; precharge within the 2 ns low phase
xpre_n din clkc vdd vdd sg13_lv_pmos w=1u l=0.13u

* Each unit drives its gate and drain switches from two equal local inverters, a_i to a_ib and
* a_ib to a_it. With the logic's buffer on one phase and a small inverter on the other, the
* falling dip and din kicked the weaker line further through the drain switches and left a
* nominal offset of -0.5 mV.

* The calibration counts are dithered by the kT/C of each unit's own gate, which sits behind a resistor
* between the gate switches (node gs_i) and the gate (g_i). Each unit's noise is independent, and its
* few fF give far more than the shared input node did. A longer resistor adds dither but holds the gate
* more loosely against the tail's fall and the drain's fall through Cgd, so the integration slows.
* The gate RC settles a word change well within 2 ns. The inputs have no shared resistors.

* unit 0
xinv0n a0b a0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv0p a0b a0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf0n a0t a0b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf0p a0t a0b vdd vdd sg13_lv_pmos w=1u l=0.13u
xg0pn inp a0t gs0 vss sg13_lv_nmos w=2u l=0.13u      ; 1 um held the gate too loosely and cost 50 ps at slow_cold
xg0pp inp a0b gs0 vdd sg13_lv_pmos w=2.4u l=0.13u    ; channel charge about equal to the NMOS at 0.6 V
xg0nn inn a0b gs0 vss sg13_lv_nmos w=2u l=0.13u
xg0np inn a0t gs0 vdd sg13_lv_pmos w=2.4u l=0.13u
xrg0 gs0 g0 vss rhigh w=0.5u l=4.2u    ; 14 kOhm (12 to 20 over the corners), an RC near the integration time; a 30 um rppd doubled the drawn core's height and its tail and clock wiring
xu0 d0 g0 tail vss sg13_lv_nmos w=1.6u l=0.25u     ; 0.4 um2 gives about 6.5 mV, a wider span of words
xd0p dip a0t d0 vss sg13_lv_nmos w=0.8u l=0.13u    ; half the unit width, less load on dip and din
xd0n din a0b d0 vss sg13_lv_nmos w=0.8u l=0.13u

* unit 1
xinv1n a1b a1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv1p a1b a1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf1n a1t a1b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf1p a1t a1b vdd vdd sg13_lv_pmos w=1u l=0.13u
xg1pn inp a1t gs1 vss sg13_lv_nmos w=2u l=0.13u
xg1pp inp a1b gs1 vdd sg13_lv_pmos w=2.4u l=0.13u
xg1nn inn a1b gs1 vss sg13_lv_nmos w=2u l=0.13u
xg1np inn a1t gs1 vdd sg13_lv_pmos w=2.4u l=0.13u
xrg1 gs1 g1 vss rhigh w=0.5u l=4.2u
xu1 d1 g1 tail vss sg13_lv_nmos w=1.6u l=0.25u
xd1p dip a1t d1 vss sg13_lv_nmos w=0.8u l=0.13u
xd1n din a1b d1 vss sg13_lv_nmos w=0.8u l=0.13u

* unit 2
xinv2n a2b a2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv2p a2b a2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf2n a2t a2b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf2p a2t a2b vdd vdd sg13_lv_pmos w=1u l=0.13u
xg2pn inp a2t gs2 vss sg13_lv_nmos w=2u l=0.13u
xg2pp inp a2b gs2 vdd sg13_lv_pmos w=2.4u l=0.13u
xg2nn inn a2b gs2 vss sg13_lv_nmos w=2u l=0.13u
xg2np inn a2t gs2 vdd sg13_lv_pmos w=2.4u l=0.13u
xrg2 gs2 g2 vss rhigh w=0.5u l=4.2u
xu2 d2 g2 tail vss sg13_lv_nmos w=1.6u l=0.25u
xd2p dip a2t d2 vss sg13_lv_nmos w=0.8u l=0.13u
xd2n din a2b d2 vss sg13_lv_nmos w=0.8u l=0.13u

* unit 3
xinv3n a3b a3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv3p a3b a3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf3n a3t a3b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf3p a3t a3b vdd vdd sg13_lv_pmos w=1u l=0.13u
xg3pn inp a3t gs3 vss sg13_lv_nmos w=2u l=0.13u
xg3pp inp a3b gs3 vdd sg13_lv_pmos w=2.4u l=0.13u
xg3nn inn a3b gs3 vss sg13_lv_nmos w=2u l=0.13u
xg3np inn a3t gs3 vdd sg13_lv_pmos w=2.4u l=0.13u
xrg3 gs3 g3 vss rhigh w=0.5u l=4.2u
xu3 d3 g3 tail vss sg13_lv_nmos w=1.6u l=0.25u
xd3p dip a3t d3 vss sg13_lv_nmos w=0.8u l=0.13u
xd3n din a3b d3 vss sg13_lv_nmos w=0.8u l=0.13u

* unit 4
xinv4n a4b a4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv4p a4b a4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf4n a4t a4b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf4p a4t a4b vdd vdd sg13_lv_pmos w=1u l=0.13u
xg4pn inp a4t gs4 vss sg13_lv_nmos w=2u l=0.13u
xg4pp inp a4b gs4 vdd sg13_lv_pmos w=2.4u l=0.13u
xg4nn inn a4b gs4 vss sg13_lv_nmos w=2u l=0.13u
xg4np inn a4t gs4 vdd sg13_lv_pmos w=2.4u l=0.13u
xrg4 gs4 g4 vss rhigh w=0.5u l=4.2u
xu4 d4 g4 tail vss sg13_lv_nmos w=1.6u l=0.25u
xd4p dip a4t d4 vss sg13_lv_nmos w=0.8u l=0.13u
xd4n din a4b d4 vss sg13_lv_nmos w=0.8u l=0.13u

* unit 5
xinv5n a5b a5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv5p a5b a5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf5n a5t a5b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf5p a5t a5b vdd vdd sg13_lv_pmos w=1u l=0.13u
xg5pn inp a5t gs5 vss sg13_lv_nmos w=2u l=0.13u
xg5pp inp a5b gs5 vdd sg13_lv_pmos w=2.4u l=0.13u
xg5nn inn a5b gs5 vss sg13_lv_nmos w=2u l=0.13u
xg5np inn a5t gs5 vdd sg13_lv_pmos w=2.4u l=0.13u
xrg5 gs5 g5 vss rhigh w=0.5u l=4.2u
xu5 d5 g5 tail vss sg13_lv_nmos w=1.6u l=0.25u
xd5p dip a5t d5 vss sg13_lv_nmos w=0.8u l=0.13u
xd5n din a5b d5 vss sg13_lv_nmos w=0.8u l=0.13u

* unit 6
xinv6n a6b a6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv6p a6b a6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf6n a6t a6b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf6p a6t a6b vdd vdd sg13_lv_pmos w=1u l=0.13u
xg6pn inp a6t gs6 vss sg13_lv_nmos w=2u l=0.13u
xg6pp inp a6b gs6 vdd sg13_lv_pmos w=2.4u l=0.13u
xg6nn inn a6b gs6 vss sg13_lv_nmos w=2u l=0.13u
xg6np inn a6t gs6 vdd sg13_lv_pmos w=2.4u l=0.13u
xrg6 gs6 g6 vss rhigh w=0.5u l=4.2u
xu6 d6 g6 tail vss sg13_lv_nmos w=1.6u l=0.25u
xd6p dip a6t d6 vss sg13_lv_nmos w=0.8u l=0.13u
xd6n din a6b d6 vss sg13_lv_nmos w=0.8u l=0.13u

* unit 7
xinv7n a7b a7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv7p a7b a7 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf7n a7t a7b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf7p a7t a7b vdd vdd sg13_lv_pmos w=1u l=0.13u
xg7pn inp a7t gs7 vss sg13_lv_nmos w=2u l=0.13u
xg7pp inp a7b gs7 vdd sg13_lv_pmos w=2.4u l=0.13u
xg7nn inn a7b gs7 vss sg13_lv_nmos w=2u l=0.13u
xg7np inn a7t gs7 vdd sg13_lv_pmos w=2.4u l=0.13u
xrg7 gs7 g7 vss rhigh w=0.5u l=4.2u
xu7 d7 g7 tail vss sg13_lv_nmos w=1.6u l=0.25u
xd7p dip a7t d7 vss sg13_lv_nmos w=0.8u l=0.13u
xd7n din a7b d7 vss sg13_lv_nmos w=0.8u l=0.13u
.ends
