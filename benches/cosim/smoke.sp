DAPPLE-TRIP calibration logic in d_cosim at COUNT = 4

* The comparator source decides P on every edge until 520 ns and then alternates N, P,
* so word 30 (8'b01101100) is the first with D = 0. Reset is released at 21 ns, and done
* must rise on the falling edge at 1160 ns.

.model dtcal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dt_calibration_count4.vvp"]
+ delay=10p

* in_low equals in_high so that an edge never passes through an unknown state, which
* the Verilog side would see as two rising edges
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p)

* sources
vclk clk_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
rclk clk_source clk 200
cclk clk 0 10f
vreset reset_source 0 pwl(0 0 21n 0 21.05n {vdd})
rreset reset_source rst_n 1k
creset rst_n 0 10f
voutp outp_source 0 pulse({vdd} 0 520n 50p 50p 3.95n 8n)
routp outp_source outp 1k
coutp outp 0 10f
voutn outn_source 0 pulse(0 {vdd} 520n 50p 50p 3.95n 8n)
routn outn_source outn 1k
coutn outn 0 10f

* logic
abridge_in [clk rst_n outp outn] [clk_d rst_n_d outp_d outn_d] to_logic
alogic [clk_d rst_n_d outp_d outn_d]
+ [a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d cal_d done_d resolved_d] dtcal
abridge_out [a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d cal_d done_d resolved_d]
+ [a7 a6 a5 a4 a3 a2 a1 a0 cal done resolved] from_logic

.csparam vhalf = {vdd/2}

.control
save clk rst_n done cal resolved a7 a6 a5 a4 a3 a2 a1 a0
tran 20p 1.2u
meas tran done_time when v(done)=$&vhalf rise=1
meas tran cal_time when v(cal)=$&vhalf fall=1
let last = length(time) - 1
let word = 0
foreach bit 7 6 5 4 3 2 1 0
  let word = 2 * word + (v(a$bit)[last] gt vhalf)
end
let resolved = v(resolved)[last] gt vhalf
let done_ns = done_time * 1e9
let done_cycles = (done_time - 21n) / 4n
let cal_ns = cal_time * 1e9
print done_ns done_cycles cal_ns word resolved
.endc

.end
