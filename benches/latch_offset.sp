DAPPLE-TRIP latch-stage offset, sixteen copies of the core
.include ../circuits/dt_clock_buffer.sp
.include ../circuits/dt_comparator.sp
.include ../circuits/dt_latch.sp

* One core as in the delay bench, with its own clock resistor, word drivers and next stage.
* Every copy draws its own mismatch.
.subckt probe_core clksrc inpsrc innsrc word0 word1 word2 word3 word4 word5 word6 word7 outp outn vdd vss
rclk clksrc clk 200
rinp inpsrc inp 100
rinn innsrc inn 100
xa0 a0 word0 vdd vss sg13g2_buf_1
xa1 a1 word1 vdd vss sg13g2_buf_1
xa2 a2 word2 vdd vss sg13g2_buf_1
xa3 a3 word3 vdd vss sg13g2_buf_1
xa4 a4 word4 vdd vss sg13g2_buf_1
xa5 a5 word5 vdd vss sg13g2_buf_1
xa6 a6 word6 vdd vss sg13g2_buf_1
xa7 a7 word7 vdd vss sg13g2_buf_1
xclk clk clkc clkl vdd vss dt_clock_buffer
xcmp inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip din vdd vss dt_comparator
xlat dip din clkl outp outn vdd vss dt_latch
xbp outp_buf outp vdd vss sg13g2_buf_2
xbn outn_buf outn vdd vss sg13g2_buf_2
.ends

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* clock, rising edges at 2 ns and every 4 ns after
vclk clksrc 0 pulse(0 {vdd} 1.975n 50p 50p 1.95n 4n)

* word lines and each copy's differential staircase, with t_stop
.include latch_offset_stimulus.inc

xcore0 clksrc inpsrc0 innsrc0 word0 word1 word2 word3 word4 word5 word6 word7 outp0 outn0 vdd vss probe_core
* Copies 1 to 15 only where mismatch is drawn. On nominal models every copy is the same circuit.
.if (copies > 1)
xcore1 clksrc inpsrc1 innsrc1 word0 word1 word2 word3 word4 word5 word6 word7 outp1 outn1 vdd vss probe_core
xcore2 clksrc inpsrc2 innsrc2 word0 word1 word2 word3 word4 word5 word6 word7 outp2 outn2 vdd vss probe_core
xcore3 clksrc inpsrc3 innsrc3 word0 word1 word2 word3 word4 word5 word6 word7 outp3 outn3 vdd vss probe_core
xcore4 clksrc inpsrc4 innsrc4 word0 word1 word2 word3 word4 word5 word6 word7 outp4 outn4 vdd vss probe_core
xcore5 clksrc inpsrc5 innsrc5 word0 word1 word2 word3 word4 word5 word6 word7 outp5 outn5 vdd vss probe_core
xcore6 clksrc inpsrc6 innsrc6 word0 word1 word2 word3 word4 word5 word6 word7 outp6 outn6 vdd vss probe_core
xcore7 clksrc inpsrc7 innsrc7 word0 word1 word2 word3 word4 word5 word6 word7 outp7 outn7 vdd vss probe_core
xcore8 clksrc inpsrc8 innsrc8 word0 word1 word2 word3 word4 word5 word6 word7 outp8 outn8 vdd vss probe_core
xcore9 clksrc inpsrc9 innsrc9 word0 word1 word2 word3 word4 word5 word6 word7 outp9 outn9 vdd vss probe_core
xcore10 clksrc inpsrc10 innsrc10 word0 word1 word2 word3 word4 word5 word6 word7 outp10 outn10 vdd vss probe_core
xcore11 clksrc inpsrc11 innsrc11 word0 word1 word2 word3 word4 word5 word6 word7 outp11 outn11 vdd vss probe_core
xcore12 clksrc inpsrc12 innsrc12 word0 word1 word2 word3 word4 word5 word6 word7 outp12 outn12 vdd vss probe_core
xcore13 clksrc inpsrc13 innsrc13 word0 word1 word2 word3 word4 word5 word6 word7 outp13 outn13 vdd vss probe_core
xcore14 clksrc inpsrc14 innsrc14 word0 word1 word2 word3 word4 word5 word6 word7 outp14 outn14 vdd vss probe_core
xcore15 clksrc inpsrc15 innsrc15 word0 word1 word2 word3 word4 word5 word6 word7 outp15 outn15 vdd vss probe_core
.endif

* Against reltol 1e-4 and 20 ps steps this setting moved the nominal 50 % point by less than 0.01 mV and
* each device's offset sensitivity by less than 0.01 mV/mV, in about 55 % of the run time.
.options method=gear reltol=1e-3
* At typ, KLU took a quarter less time than the default solver with the same decisions of every copy.
* A 200 ps largest step took a fifth less again. It moved one of the 32 50 % points at slow, sample 2,
* by one 0.8 mV step of the fine staircase, and none at typ.
.options klu
.control
save clksrc outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 outp5 outn5 outp6 outn6 outp7 outn7 outp8 outn8 outp9 outn9 outp10 outn10 outp11 outn11 outp12 outn12 outp13 outn13 outp14 outn14 outp15 outn15
tran 50p $&t_stop 0 200p
write latch_offset.raw
quit 0
.endc
.end
