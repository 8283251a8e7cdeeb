* DAPPLE-TRIP reconfigurable double-tail first stage
.subckt dt_comparator inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip din vdd vss

* tail and precharge
xtail tail clkc vss vss sg13_lv_nmos w=8u l=0.13u  ; sets about 200 ps integration into dip/din
xpre_p dip clkc vdd vdd sg13_lv_pmos w=1u l=0.13u  ; precharge within the 2 ns low phase
xpre_n din clkc vdd vdd sg13_lv_pmos w=1u l=0.13u

* unit 0
xinv0n a0b a0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv0p a0b a0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg0pn inp a0 g0 vss sg13_lv_nmos w=1u l=0.13u    ; gate TG to inp, holds the gate under kickback with little switching charge
xg0pp inp a0b g0 vdd sg13_lv_pmos w=2u l=0.13u
xg0nn inn a0b g0 vss sg13_lv_nmos w=1u l=0.13u
xg0np inn a0 g0 vdd sg13_lv_pmos w=2u l=0.13u
xu0 d0 g0 tail vss sg13_lv_nmos w=2u l=0.5u        ; W*L of 1 um2 gives about 4 mV unit sigma
xd0p dip a0 d0 vss sg13_lv_nmos w=1u l=0.13u       ; drain switch, small drop in series with the unit
xd0n din a0b d0 vss sg13_lv_nmos w=1u l=0.13u

* unit 1
xinv1n a1b a1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv1p a1b a1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg1pn inp a1 g1 vss sg13_lv_nmos w=1u l=0.13u
xg1pp inp a1b g1 vdd sg13_lv_pmos w=2u l=0.13u
xg1nn inn a1b g1 vss sg13_lv_nmos w=1u l=0.13u
xg1np inn a1 g1 vdd sg13_lv_pmos w=2u l=0.13u
xu1 d1 g1 tail vss sg13_lv_nmos w=2u l=0.5u
xd1p dip a1 d1 vss sg13_lv_nmos w=1u l=0.13u
xd1n din a1b d1 vss sg13_lv_nmos w=1u l=0.13u

* unit 2
xinv2n a2b a2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv2p a2b a2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg2pn inp a2 g2 vss sg13_lv_nmos w=1u l=0.13u
xg2pp inp a2b g2 vdd sg13_lv_pmos w=2u l=0.13u
xg2nn inn a2b g2 vss sg13_lv_nmos w=1u l=0.13u
xg2np inn a2 g2 vdd sg13_lv_pmos w=2u l=0.13u
xu2 d2 g2 tail vss sg13_lv_nmos w=2u l=0.5u
xd2p dip a2 d2 vss sg13_lv_nmos w=1u l=0.13u
xd2n din a2b d2 vss sg13_lv_nmos w=1u l=0.13u

* unit 3
xinv3n a3b a3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv3p a3b a3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg3pn inp a3 g3 vss sg13_lv_nmos w=1u l=0.13u
xg3pp inp a3b g3 vdd sg13_lv_pmos w=2u l=0.13u
xg3nn inn a3b g3 vss sg13_lv_nmos w=1u l=0.13u
xg3np inn a3 g3 vdd sg13_lv_pmos w=2u l=0.13u
xu3 d3 g3 tail vss sg13_lv_nmos w=2u l=0.5u
xd3p dip a3 d3 vss sg13_lv_nmos w=1u l=0.13u
xd3n din a3b d3 vss sg13_lv_nmos w=1u l=0.13u

* unit 4
xinv4n a4b a4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv4p a4b a4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg4pn inp a4 g4 vss sg13_lv_nmos w=1u l=0.13u
xg4pp inp a4b g4 vdd sg13_lv_pmos w=2u l=0.13u
xg4nn inn a4b g4 vss sg13_lv_nmos w=1u l=0.13u
xg4np inn a4 g4 vdd sg13_lv_pmos w=2u l=0.13u
xu4 d4 g4 tail vss sg13_lv_nmos w=2u l=0.5u
xd4p dip a4 d4 vss sg13_lv_nmos w=1u l=0.13u
xd4n din a4b d4 vss sg13_lv_nmos w=1u l=0.13u

* unit 5
xinv5n a5b a5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv5p a5b a5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg5pn inp a5 g5 vss sg13_lv_nmos w=1u l=0.13u
xg5pp inp a5b g5 vdd sg13_lv_pmos w=2u l=0.13u
xg5nn inn a5b g5 vss sg13_lv_nmos w=1u l=0.13u
xg5np inn a5 g5 vdd sg13_lv_pmos w=2u l=0.13u
xu5 d5 g5 tail vss sg13_lv_nmos w=2u l=0.5u
xd5p dip a5 d5 vss sg13_lv_nmos w=1u l=0.13u
xd5n din a5b d5 vss sg13_lv_nmos w=1u l=0.13u

* unit 6
xinv6n a6b a6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv6p a6b a6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg6pn inp a6 g6 vss sg13_lv_nmos w=1u l=0.13u
xg6pp inp a6b g6 vdd sg13_lv_pmos w=2u l=0.13u
xg6nn inn a6b g6 vss sg13_lv_nmos w=1u l=0.13u
xg6np inn a6 g6 vdd sg13_lv_pmos w=2u l=0.13u
xu6 d6 g6 tail vss sg13_lv_nmos w=2u l=0.5u
xd6p dip a6 d6 vss sg13_lv_nmos w=1u l=0.13u
xd6n din a6b d6 vss sg13_lv_nmos w=1u l=0.13u

* unit 7
xinv7n a7b a7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv7p a7b a7 vdd vdd sg13_lv_pmos w=1u l=0.13u
xg7pn inp a7 g7 vss sg13_lv_nmos w=1u l=0.13u
xg7pp inp a7b g7 vdd sg13_lv_pmos w=2u l=0.13u
xg7nn inn a7b g7 vss sg13_lv_nmos w=1u l=0.13u
xg7np inn a7 g7 vdd sg13_lv_pmos w=2u l=0.13u
xu7 d7 g7 tail vss sg13_lv_nmos w=2u l=0.5u
xd7p dip a7 d7 vss sg13_lv_nmos w=1u l=0.13u
xd7n din a7b d7 vss sg13_lv_nmos w=1u l=0.13u
.ends
