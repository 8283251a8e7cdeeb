DAPPLE-TRIP delay against overdrive, both polarities
.include ../circuits/dt_clock_buffer.sp
.include ../circuits/dt_comparator.sp
.include ../circuits/dt_latch.sp

* differential input on the edges at 1, 5, 9 and 13 ns, in volts
.param vfirst=-32m vsecond=1m vthird=32m vfourth=-1m tper=4n

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* clock through a real edge and source resistance
vclk clksrc 0 pulse(0 {vdd} 1n 50p 50p {tper/2-50p} {tper})
rclk clksrc clk 200

* levels change 200 ps after each falling edge
vinp inpsrc 0 pwl(0 {vref+vfirst/2} 3.2n {vref+vfirst/2} 3.3n {vref+vsecond/2} 7.2n {vref+vsecond/2}
+ 7.3n {vref+vthird/2} 11.2n {vref+vthird/2} 11.3n {vref+vfourth/2})
vinn innsrc 0 pwl(0 {vref-vfirst/2} 3.2n {vref-vfirst/2} 3.3n {vref-vsecond/2} 7.2n {vref-vsecond/2}
+ 7.3n {vref-vthird/2} 11.2n {vref-vthird/2} 11.3n {vref-vfourth/2})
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

xclk clk clkc clkl vdd vss dt_clock_buffer
xcmp inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip din vdd vss dt_comparator
xlat dip din clkl outp outn vdd vss dt_latch

* next stage
xbp outp_buf outp vdd vss sg13g2_buf_2
xbn outn_buf outn vdd vss sg13g2_buf_2

* At typ, KLU gave the same thresholds as the default solver and delays within 0.11 ps, in 10 % less run time
.option method=gear reltol=1e-4 klu
.csparam half={vdd/2}

.control
save clk outp outn

* The first edge after the operating point and the SR latch's last state each move the threshold
* by more than the smallest overdrive. So every run sets outn on the first edge and outp on the third,
* and the second and fourth edges are measured against their own thresholds.
* Vectors made before the first analysis sit in the constants plot and outlive every tran, so all are made here.
let rise_low = -24m
let rise_high = 24m
let fall_low = -24m
let fall_high = 24m
let rise_threshold = 0
let fall_threshold = 0
let below = 0
let above = 0
let trial = 0

* thresholds by bisection to 12 uV, the noiseless transient deciding the same way on every trial
while trial < 12
  let rise_threshold = 0.5*(rise_low + rise_high)
  let fall_threshold = 0.5*(fall_low + fall_high)
  alterparam vsecond = $&rise_threshold
  alterparam vfourth = $&fall_threshold
  reset
  tran 20p 15.5n
  meas tran second find v(outp) at=8.9n
  meas tran fourth find v(outp) at=15.4n
  if second gt $&half
    let rise_high = rise_threshold
  else
    let rise_low = rise_threshold
  end
  if fourth gt $&half
    let fall_high = fall_threshold
  else
    let fall_low = fall_threshold
  end
  let trial = trial + 1
end
let rise_threshold = 0.5*(rise_low + rise_high)
let fall_threshold = 0.5*(fall_low + fall_high)
echo "threshold $&rise_threshold $&fall_threshold"

* overdrive about each threshold, outp on the second edge and outn on the fourth
foreach overdrive 1e-4 3e-4 1e-3 3e-3 1e-2 3e-2 1e-1
  let above = rise_threshold + $overdrive
  let below = fall_threshold - $overdrive
  alterparam vsecond = $&above
  alterparam vfourth = $&below
  reset
  tran 20p 15.5n
  meas tran delay_p trig v(clk) val=$&half rise=1 td=4.5n targ v(outp) val=$&half rise=1 td=4.5n
  meas tran delay_n trig v(clk) val=$&half rise=1 td=12.5n targ v(outn) val=$&half rise=1 td=12.5n
  echo "point $overdrive $&delay_p $&delay_n"
end
quit 0
.endc
.end
