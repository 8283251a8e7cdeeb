DAPPLE-TRIP word offsets of the comparator core
.include ../circuits/dt_clock_buffer.sp
.include ../circuits/dt_comparator.sp
.include ../circuits/dt_latch.sp

* Staircase, planted offset, word lines, stop time and temperature of one run.
* agree.py writes it into the run folder (python3 benches/agree.py --stimulus FOLDER for a sample).
.include agree_stimulus.inc

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* clock, rising edges at 2 ns + 4k ns
vclk clksrc 0 pulse(0 {vdd} 1.975n 50p 50p 1.95n 4n)
rclk clksrc clk 200

* differential staircase about the reference from 100 Ohm, planted offset in the inp line
rinp inpsrc inpline 100
rinn innsrc inn 100

* word lines through logic drivers
xword0 a0 word0 vdd vss sg13g2_buf_1
xword1 a1 word1 vdd vss sg13g2_buf_1
xword2 a2 word2 vdd vss sg13g2_buf_1
xword3 a3 word3 vdd vss sg13g2_buf_1
xword4 a4 word4 vdd vss sg13g2_buf_1
xword5 a5 word5 vdd vss sg13g2_buf_1
xword6 a6 word6 vdd vss sg13g2_buf_1
xword7 a7 word7 vdd vss sg13g2_buf_1

* core
xclk clk clkc clkl vdd vss dt_clock_buffer
xcmp inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip din vdd vss dt_comparator
xlat dip din clkl outp outn vdd vss dt_latch

* next stage
xbp outp_buf outp vdd vss sg13g2_buf_2
xbn outn_buf outn vdd vss sg13g2_buf_2

* Against 10 ps steps or reltol 1e-5, this setting moves every word's 50 % point by about the same
* 0.3 mV, which the fit takes into the latch offset, and word differences agree within 0.04 mV.
* Longer print steps, reltol 1e-3 or trap make the 50 % point wander from pass to pass. The internal
* step may grow to 200 ps where nothing switches. Against a 20 ps limit no decision of the 0.01 mV
* pass changed, and 50 % points read with 0.002 mV steps moved by 0.002 mV at most.
.options method=gear reltol=1e-4
.csparam t_stop={t_stop}
.csparam run_temp={run_temp}
.control
save clk outp outn
option temp=$&run_temp
tran 20p $&t_stop 0 200p
write agree.raw clk outp outn
quit 0
.endc
.end
