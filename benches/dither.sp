DAPPLE-TRIP bench noise source on one held word
.include ../circuits/dt_clock_buffer.sp
.include ../circuits/dt_comparator.sp
.include ../circuits/dt_latch.sp

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* clock, rising edges at 2 ns and every 4 ns after, as in the trip bench
vclk clksrc 0 pulse(0 {vdd} 1.975n 50p 50p 1.95n 4n)
rclk clksrc clk 200

* inputs about the reference through 1 kOhm each
* dither_stimulus.inc, written by dither.py, holds t_stop and two sources in the inp line:
* vlevel (inp_line to inp_level) sets the differential input, vnoise (inp_level to inp) the bench noise.
vcm cmsrc 0 {vref}
rinn cmsrc inn 1k
rinp cmsrc inp_line 1k
.include dither_stimulus.inc

* word 00001111 from logic drivers
xa0 a0 vdd vdd vss sg13g2_buf_1
xa1 a1 vdd vdd vss sg13g2_buf_1
xa2 a2 vdd vdd vss sg13g2_buf_1
xa3 a3 vdd vdd vss sg13g2_buf_1
xa4 a4 vss vdd vss sg13g2_buf_1
xa5 a5 vss vdd vss sg13g2_buf_1
xa6 a6 vss vdd vss sg13g2_buf_1
xa7 a7 vss vdd vss sg13g2_buf_1

* core
xclk clk clkc clkl vdd vss dt_clock_buffer
xcmp inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip din vdd vss dt_comparator
xlat dip din clkl outp outn vdd vss dt_latch

* next stage
xbp outp_buf outp vdd vss sg13g2_buf_2
xbn outn_buf outn vdd vss sg13g2_buf_2

.option method=gear reltol=1e-4
.control
save clk outp outn
tran 100p $&t_stop
write dither.raw clk outp outn
quit 0
.endc
.end
