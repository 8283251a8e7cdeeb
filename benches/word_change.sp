DAPPLE-TRIP word change settling in calibration
.include ../circuits/dt_divider.sp
.include ../circuits/dt_input_select.sp
.include ../circuits/dt_comparator.sp
.include ../circuits/dt_latch.sp
.include ../circuits/dt_clock_buffer.sp

* supplies, rail still at 0 V
vdd vdd 0 {vdd}
vss vss 0 0
vrail vrail 0 0
vrefsrc ref_source 0 {vref}
rref ref_source vref 1k
vcal cal 0 {vdd}

* clock, rising edges at 2 ns + 4k ns
vclk clk_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
rclk clk_source clk 200

* every unit changes side on the falling edge at 200 ns, before the edge at 202 ns
vword word_source 0 pwl(0 0 200n 0 200.05n {vdd})
xbw wordb word_source vdd vss sg13g2_inv_1
xa0 a0 wordb vdd vss sg13g2_buf_1
xa1 a1 wordb vdd vss sg13g2_buf_1
xa2 a2 wordb vdd vss sg13g2_buf_1
xa3 a3 wordb vdd vss sg13g2_buf_1
xa4 a4 word_source vdd vss sg13g2_buf_1
xa5 a5 word_source vdd vss sg13g2_buf_1
xa6 a6 word_source vdd vss sg13g2_buf_1
xa7 a7 word_source vdd vss sg13g2_buf_1

xdiv vrail vref vdiv vcalp vrefn vss dt_divider
xsel vdiv vcalp vrefn vref cal inp inn vdd vss dt_input_select
xcmp inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip din vdd vss dt_comparator
xlat dip din clkl outp outn vdd vss dt_latch
xclk clk clkc clkl vdd vss dt_clock_buffer
xbp outp_buf outp vdd vss sg13g2_buf_2
xbn outn_buf outn vdd vss sg13g2_buf_2

.option method=gear reltol=1e-4
.tran 20p 203n

* every unit gate against its input just before the edge at 202 ns, less the same one cycle earlier.
* The kickback of each decision leaves the gates a common 2 mV or so from the inputs at every edge,
* so the word change's own residue is the difference.
.meas tran before0 find par('v(xcmp.g0)-v(inp)') at=197.98n
.meas tran after0 find par('v(xcmp.g0)-v(inn)') at=201.98n
.meas tran before1 find par('v(xcmp.g1)-v(inp)') at=197.98n
.meas tran after1 find par('v(xcmp.g1)-v(inn)') at=201.98n
.meas tran before2 find par('v(xcmp.g2)-v(inp)') at=197.98n
.meas tran after2 find par('v(xcmp.g2)-v(inn)') at=201.98n
.meas tran before3 find par('v(xcmp.g3)-v(inp)') at=197.98n
.meas tran after3 find par('v(xcmp.g3)-v(inn)') at=201.98n
.meas tran before4 find par('v(xcmp.g4)-v(inn)') at=197.98n
.meas tran after4 find par('v(xcmp.g4)-v(inp)') at=201.98n
.meas tran before5 find par('v(xcmp.g5)-v(inn)') at=197.98n
.meas tran after5 find par('v(xcmp.g5)-v(inp)') at=201.98n
.meas tran before6 find par('v(xcmp.g6)-v(inn)') at=197.98n
.meas tran after6 find par('v(xcmp.g6)-v(inp)') at=201.98n
.meas tran before7 find par('v(xcmp.g7)-v(inn)') at=197.98n
.meas tran after7 find par('v(xcmp.g7)-v(inp)') at=201.98n
.meas tran residue_mv param='1000*max(max(max(max(max(max(max(abs(after0-before0),abs(after1-before1)),abs(after2-before2)),abs(after3-before3)),abs(after4-before4)),abs(after5-before5)),abs(after6-before6)),abs(after7-before7))'
.meas tran kick_mv param='1000*abs(before0)'
.end
