DAPPLE-TRIP first-stage integration time at 1 mV, both polarities
.include ../circuits/dt_comparator.sp
.include ../circuits/dt_latch.sp

.param vcm=0.6 vod=1m tper=4n tedge=50p

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* clkc and its complement for the latch stage, each through a real edge and source resistance
vclkc clkc_source 0 pulse(0 {vdd} 1n {tedge} {tedge} {tper/2-tedge} {tper})
rclkc clkc_source clkc 300
vclkl clkl_source 0 pulse({vdd} 0 1n {tedge} {tedge} {tper/2-tedge} {tper})
rclkl clkl_source clkl 300

* -1 mV on the first two edges, then +1 mV and -1 mV, changed while clkc is low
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

xcmp inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip din vdd vss dt_comparator

* next stage: the latch stage loads dip and din
xlat dip din clkl outp outn vdd vss dt_latch
xbp outp_buf outp vdd vss sg13g2_buf_2
xbn outn_buf outn vdd vss sg13g2_buf_2

* Commit level. A second latch stage, its tail on and din held at vdd, has dip swept down. Below
* the dip level where its lp passes half the supply, the input device has let go of lp and the
* latch regenerates on its own, so the first stage's work is done once dip or din reaches it.
vdipref dipref 0 {vdd}
vclklref clklref 0 0
vhalf half 0 {vdd/2}
xref dipref vdd clklref outpref outnref vdd vss dt_latch

.option method=gear reltol=1e-4

.control
dc vdipref 0 1.4 1m
meas dc commit_v find v(dipref) when v(xref.lp)=v(half) fall=1
let half_v = v(half)[0]
set commit = $&commit_v
set half = $&half_v
print commit_v

tran 5p 16n
* edges at 1, 5, 9 and 13 ns; +1 mV on the third, -1 mV on the fourth
meas tran pos_dip trig v(clkc) val=$half rise=1 td=8.5n targ v(dip) val=$commit fall=1 td=8.5n
meas tran pos_din trig v(clkc) val=$half rise=1 td=8.5n targ v(din) val=$commit fall=1 td=8.5n
meas tran neg_dip trig v(clkc) val=$half rise=1 td=12.5n targ v(dip) val=$commit fall=1 td=12.5n
meas tran neg_din trig v(clkc) val=$half rise=1 td=12.5n targ v(din) val=$commit fall=1 td=12.5n
meas tran decided_p find v(outp) at=10.9n
meas tran decided_n find v(outn) at=14.9n

* the first of dip and din at each edge, and the slower edge
let integration_pos = pos_dip
if pos_din lt integration_pos
  let integration_pos = pos_din
end
let integration_neg = neg_dip
if neg_din lt integration_neg
  let integration_neg = neg_din
end
let integration_ps = 1e12*integration_pos
if integration_neg gt integration_pos
  let integration_ps = 1e12*integration_neg
end
let first_side_ok = (pos_dip lt pos_din) * (neg_din lt neg_dip) * (decided_p gt $half) * (decided_n gt $half)
print integration_ps
print first_side_ok
.endc
.end
