DAPPLE-TRIP rail trip point after calibration
.include ../circuits/dt_divider.sp
.include ../circuits/dt_input_select.sp
.include ../circuits/dt_comparator.sp
.include ../circuits/dt_latch.sp
.include ../circuits/dt_clock_buffer.sp

.param t_release=321n t_cal_end=1460n t_rail_up=1470n t_rail_set=1520n t_ramp=2270n t_stop=3920n
* The ramp starts 750 ns after the rail is set, ten vdiv time constants at slow (73 ns), which also
* covers the select's 25 mV kick on inp when cal falls. It starts 6.5 mV below the rail's nominal
* level, past the trip error limit, and a trip point below the ramp's start fails the run.
.param rail_start={vrail-6.5m} ramp_rate=10m

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vrefsrc ref_source 0 {vref}
rref ref_source vref 1k
* rail at 0 V while calibrating, as at power-up, then up, flat for the power window, and a 10 mV/us ramp
vrail rail_source 0 pwl(0 0 {t_rail_up} 0 {t_rail_set} {rail_start} {t_ramp} {rail_start} {t_stop} {rail_start+ramp_rate*(t_stop-t_ramp)*1e6})
rrail rail_source vrail 10

* bench clock and reset
vclk clk_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
rclk clk_source clk 200
* reset held for 80 cycles, so vcalp and inp settle after cal rises at the first edge
vreset reset_source 0 pwl(0 0 {t_release} 0 {t_release+50p} {vdd})
rreset reset_source rst_n 1k
creset rst_n 0 5f

* channel as dt_channel, with the bench noise source between the input select and the comparator
* trip_noise.inc holds that source, vnoise from inp_select to inp, written by trip.py for each run.
xdiv vrail vref vdiv vcalp vrefn vss dt_divider
xsel vdiv vcalp vrefn vref cal_i inp_select inn vdd vss dt_input_select
.include trip_noise.inc
xcmp inp inn clkc a0_i a1_i a2_i a3_i a4_i a5_i a6_i a7_i dip din vdd vss dt_comparator
xlat dip din clkl outp_l outn_l vdd vss dt_latch
xclk clk clkc clkl vdd vss dt_clock_buffer
xba0 a0_i a0 vdd vss sg13g2_buf_1
xba1 a1_i a1 vdd vss sg13g2_buf_1
xba2 a2_i a2 vdd vss sg13g2_buf_1
xba3 a3_i a3 vdd vss sg13g2_buf_1
xba4 a4_i a4 vdd vss sg13g2_buf_1
xba5 a5_i a5 vdd vss sg13g2_buf_1
xba6 a6_i a6 vdd vss sg13g2_buf_1
xba7 a7_i a7 vdd vss sg13g2_buf_1
xbcal cal_i cal vdd vss sg13g2_buf_1
xbp outp outp_l vdd vss sg13g2_buf_2
xbn outn outn_l vdd vss sg13g2_buf_2
xrun run done vdd vss sg13g2_inv_1
xgate gclk clk run vdd vss sg13g2_lgcp_1

* calibration logic at COUNT = 4
.model dtcal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dt_calibration_count4.vvp"] delay=10p
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
abridge_in [gclk rst_n outp outn] [gclk_d rst_n_d outp_d outn_d] to_logic
alogic [gclk_d rst_n_d outp_d outn_d] [a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d cal_d done_d resolved_d] dtcal
abridge_out [a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d cal_d done_d resolved_d] [a7 a6 a5 a4 a3 a2 a1 a0 cal done resolved] from_logic

* first high outp on the ramp ends the run
btrip trip_flag 0 v = (time > {t_ramp}) ? v(outp)/{vdd} : 0

.csparam vhalf={vdd/2}
.csparam t_stop={t_stop}
* power over the idle 100 ns before the ramp, levels read 30 ns into it
.csparam t_idle={t_ramp-100n}
.csparam t_read={t_ramp-70n}
.csparam t_ramp={t_ramp}
* input differential over ten cycles just before the ramp and ten cycles 100 ns earlier
.csparam t_early_from={t_ramp-140n}
.csparam t_early_to={t_ramp-100n}
.csparam t_late_from={t_ramp-40n}
* rshunt gives every node 1 TOhm to ground, under 1 pA, far less than the devices leak. Without it the
* extracted comparator stopped at slow_cold with a time step too small during reset.
.option method=gear reltol=1e-3 rshunt=1e12
.control
save clk vrail outp outn cal done resolved trip_flag a0 a1 a2 a3 a4 a5 a6 a7 inp inn vdd#branch vrail#branch
stop when v(trip_flag) > 0.5
* A 1 ns largest step lets the solver stride the quiet part of each cycle. Keep the trtol of 1 that
* ngspice sets for XSPICE circuits: at 7 the solver stepped back behind Icarus, which cannot follow.
tran 100p $&t_stop 0 1n
meas tran t_cal_fall when v(cal)=$&vhalf fall=1
meas tran t_done when v(done)=$&vhalf rise=1
meas tran t_trip when v(trip_flag)=0.5 rise=1
meas tran rail_trip find v(vrail) when v(trip_flag)=0.5 rise=1
meas tran i_vdd avg i(vdd) from=$&t_idle to=$&t_ramp
meas tran i_rail avg i(vrail) from=$&t_idle to=$&t_ramp
meas tran rail_power avg v(vrail) from=$&t_idle to=$&t_ramp
meas tran resolved_level find v(resolved) at=$&t_read
let pin_difference = v(inp) - v(inn)
meas tran diff_early avg pin_difference from=$&t_early_from to=$&t_early_to
meas tran diff_late avg pin_difference from=$&t_late_from to=$&t_ramp
meas tran bit0 find v(a0) at=$&t_read
meas tran bit1 find v(a1) at=$&t_read
meas tran bit2 find v(a2) at=$&t_read
meas tran bit3 find v(a3) at=$&t_read
meas tran bit4 find v(a4) at=$&t_read
meas tran bit5 find v(a5) at=$&t_read
meas tran bit6 find v(a6) at=$&t_read
meas tran bit7 find v(a7) at=$&t_read
write trip.raw clk cal outp outn a0 a1 a2 a3 a4 a5 a6 a7 vrail inp inn
quit
.endc
.end
