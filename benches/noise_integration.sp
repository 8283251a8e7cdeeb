DAPPLE-TRIP first-stage integration time and mid-integration level
.include ../circuits/dt_clock_buffer.sp
.include ../circuits/dt_comparator.sp
.include ../circuits/dt_latch.sp

* supplies and clock
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rclk clksrc clk 200

* 1 mV about the reference
vinp inp 0 {vref+0.5m}
vinn inn 0 {vref-0.5m}

* word 00001111 from logic drivers
xa0 a0 vdd vdd 0 sg13g2_buf_1
xa1 a1 vdd vdd 0 sg13g2_buf_1
xa2 a2 vdd vdd 0 sg13g2_buf_1
xa3 a3 vdd vdd 0 sg13g2_buf_1
xa4 a4 0 vdd 0 sg13g2_buf_1
xa5 a5 0 vdd 0 sg13g2_buf_1
xa6 a6 0 vdd 0 sg13g2_buf_1
xa7 a7 0 vdd 0 sg13g2_buf_1

* core and next stage
xclk clk clkc clkl vdd 0 dt_clock_buffer
xcmp inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip din vdd 0 dt_comparator
xlat dip din clkl outp outn vdd 0 dt_latch
xbp outp_buf outp vdd 0 sg13g2_buf_2
xbn outn_buf outn vdd 0 sg13g2_buf_2

.option method=gear reltol=1e-4
.control
save v(clkc) v(dip) v(din) v(xlat.lp) v(xlat.ln)
tran 5p 12n
write integration.raw v(clkc) v(dip) v(din) v(xlat.lp) v(xlat.ln)
.endc
.end
