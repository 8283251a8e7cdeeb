DAPPLE-TRIP delay at 1 mV, both polarities
.include ../circuits/dt_clock_buffer.sp
.include ../circuits/dt_comparator.sp
.include ../circuits/dt_latch.sp

.param vcm=0.6 vod=1m tper=4n

* supplies, the core on its own source for its power
vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd}
vss vss 0 0

* clock through a real edge and source resistance
vclk clksrc 0 pulse(0 {vdd} 1n 50p 50p {tper/2-50p} {tper})
rclk clksrc clk 200

* -1 mV on the first two edges to set outn, then +1 mV and -1 mV, changed while clk is low
vinp inpsrc 0 pwl(0 {vcm-vod/2} 6.9n {vcm-vod/2} 7.0n {vcm+vod/2} 10.9n {vcm+vod/2} 11.0n {vcm-vod/2})
vinn innsrc 0 pwl(0 {vcm+vod/2} 6.9n {vcm+vod/2} 7.0n {vcm-vod/2} 10.9n {vcm-vod/2} 11.0n {vcm+vod/2})
rinp inpsrc inp 1k
rinn innsrc inn 1k

* word 00001111 from logic drivers
vword1 one 0 {vdd}
xa0 a0 one vdd vss sg13g2_buf_1
xa1 a1 one vdd vss sg13g2_buf_1
xa2 a2 one vdd vss sg13g2_buf_1
xa3 a3 one vdd vss sg13g2_buf_1
xa4 a4 vss vdd vss sg13g2_buf_1
xa5 a5 vss vdd vss sg13g2_buf_1
xa6 a6 vss vdd vss sg13g2_buf_1
xa7 a7 vss vdd vss sg13g2_buf_1

xclk clk clkc clkl vdd_core vss dt_clock_buffer
xcmp inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip din vdd_core vss dt_comparator
xlat dip din clkl outp outn vdd_core vss dt_latch

* next stage
xbp outp_buf outp vdd vss sg13g2_buf_2
xbn outn_buf outn vdd vss sg13g2_buf_2

.option method=gear reltol=1e-4
.tran 20p 17n

* edges at 1, 5, 9 and 13 ns
.meas tran delay_p trig v(clk) val={vdd/2} rise=1 td=8.5n targ v(outp) val={vdd/2} rise=1 td=8.5n
.meas tran delay_n trig v(clk) val={vdd/2} rise=1 td=12.5n targ v(outn) val={vdd/2} rise=1 td=12.5n

.meas tran delay_ps param='1e12*max(delay_p, delay_n)'

* gain at commit: dip - din when the latch pair has split by 10 % of vdd, over the input
bsplit split 0 v=v(xlat.lp)-v(xlat.ln)
bfirst first 0 v=v(dip)-v(din)
.meas tran first_p find v(first) when v(split)={0.1*vdd} rise=1 td=8.5n
.meas tran first_n find v(first) when v(split)={-0.1*vdd} fall=1 td=12.5n
.meas tran gain_commit param='(first_n-first_p)/(2*vod)'

* The first stage's differential peaks while dip and din still fall and decays as both reach ground,
* so the latch pair's split lags the peak. Peak gain and that lag show how late the latch decides.
.meas tran peak_p min v(first) from=9n to=10.9n
.meas tran peak_n max v(first) from=13n to=14.9n
.meas tran peak_p_at min_at v(first) from=9n to=10.9n
.meas tran peak_n_at max_at v(first) from=13n to=14.9n
.meas tran split_p_at when v(split)={0.1*vdd} rise=1 td=8.5n
.meas tran split_n_at when v(split)={-0.1*vdd} fall=1 td=12.5n
.meas tran gain_peak param='(peak_n-peak_p)/(2*vod)'
.meas tran peak_lag_ps param='1e12*max(split_p_at-peak_p_at, split_n_at-peak_n_at)'

* core supply over the last two cycles, one decision of each polarity
.meas tran i_core avg i(vcore) from=8.5n to=16.5n
.meas tran core_power_uw param='-1e6*vdd*i_core'
.end
