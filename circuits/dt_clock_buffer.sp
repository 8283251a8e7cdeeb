* DAPPLE-TRIP clock buffer
.subckt dt_clock_buffer clk clkc clkl vdd vss
* in-phase path to the first-stage tail
* Drive doubled, because the drawn clkc line across the array carries about 25 fF beside the tail's
* 16 um of gate. Half of it cost 39 ps at slow_cold.
xn1 c1 clk vss vss sg13_lv_nmos w=2u l=0.13u
xp1 c1 clk vdd vdd sg13_lv_pmos w=4u l=0.13u
xn2 clkc c1 vss vss sg13_lv_nmos w=4u l=0.13u
xp2 clkc c1 vdd vdd sg13_lv_pmos w=8u l=0.13u
* complement for the latch-stage tail
xn3 l1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3 l1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xn4 l2 l1 vss vss sg13_lv_nmos w=1u l=0.13u
xp4 l2 l1 vdd vdd sg13_lv_pmos w=2u l=0.13u
* A weak last stage lets clkl fall after clkc has risen, so the latch tail opens once the first stage
* has a differential to amplify. With a 2 um stage the latch-stage offset's terms were 20 to 30 % larger
* on the drawn core, and the latch drew more current while dip and din still held lp and ln.
xn5 clkl l2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp5 clkl l2 vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
